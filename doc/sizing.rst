Sizing
======

Sizing core
-----------

`finch size` (or `make size`) sizes the output stage of the channel, its quiescent point and the class-AB control from the gm/ID tables at every corner of signoff/channel.limits.toml. The design choices are in designs/channel.toml. It writes build/size/channel.json (finger counts and lengths on the 5 nm grid, stack currents and the predictions), build/size/report.md (every candidate and choice with the corner that bound it) and build/size/output_stage_tb.spice.

The output stage is solved as a circuit from the tables: MP and MN, the control pair of every slice in parallel between their gates, and the two diode stacks, each an output-type diode under a control-type diode. The control devices are looked up with their drain-source voltage, body effect included, because the control NMOS falls into triode while MP drives from its gate floor. Where a control device is driven below VGS = 0 and the tables end, it is taken to carry no current, which gives the least idle current of the other output device and never more.

For each idle-device minimum of the designs file, in its order, the core finds the least control PMOS share that keeps the idle MP at its minimum fraction of the quiescent current at every corner. For each candidate (MP fingers and length, MN fingers) it then finds the least quiescent current on a 50 nA grid that keeps VSG of MP and VGS of MN at 0.2 V or more at ff_hot_high at their least currents, and the two stack currents that put that quiescent current and share at tt. The stack currents are held over the corners. At every corner the stage is solved at rest with WE at VDD/2, sourcing 100 uA with WE at VDD - 0.25 V and sinking 100 uA with WE at 0.25 V. At ss_cold_low the MP gate floor is the MN gate at its least idle current plus the least VDS at which the control NMOS still carries the whole pair current, and MP must carry 100 uA from it with 0.15 V across it. The MN ceiling is found the same way, with 0.1 V across MN. The supply current adds the output and replica currents to the plan's budget lines, with the nine dumped replica units cut at their gates at 10:1, and must stay within 15 uA at both ratios and every corner. Of the candidates that meet every requirement, the one with the least worst-corner supply current is chosen. Supply currents within 10 nA count as equal, and the smaller stage is then chosen (MN 3 fingers per unit at 11.921 uA against 4 fingers at 11.916 uA).

The report also gives the copy error per millivolt of regulation offset at 100 nA, and the supply current with the control PMOS of every slice ten times too wide. tests/test_sizing_proof.py runs the output stage bench at tt, ss_cold_low and ff_hot_high and compares seven predicted figures with it.

Results
~~~~~~~

The figures below come from `make size` in the .ci/run of commit 7b8a36f on a clean clone.

.. list-table::
   :header-rows: 1

   * - choice
     - value
     - bound at
     - figure there
     - margin
   * - idle minimum, MP / MN
     - 0.8 / 0.2 of the quiescent current
     - ss_cold_low / fs
     - 0.803 / 0.208
     - +0.003 / +0.008
   * - MP unit, ten units
     - 2 x 5.6/2 um (W/L 56 in all)
     - ss_cold_low
     - 130.9 uA from the floor at 0.455 V
     - +30.9 %
   * - MN unit, ten units
     - 3 x 2/2 um (W/L 30 in all)
     - ss_cold_low
     - 115.3 uA below the ceiling at 0.698 V
     - +15.3 %
   * - output quiescent current
     - 1.70 uA at tt
     - ff_hot_high
     - VSG of MP 0.201 V at 1.80 uA
     - +1.1 mV
   * - supply current
     - 11.20 uA at tt and 1:1
     - ff_hot_high, 1:1
     - 11.92 uA
     - 3.08 uA
   * - diode stacks
     - P 104.6 nA, N 42.5 nA
     - tt
     - control PMOS share 0.812
     -

MP keeps the first-cut size. MN has 1.5 times the first-cut W/L, because with the first-cut MN the stage carries only 96.6 uA below the MN ceiling at ss_cold_low and leaves MN 0.185 of the quiescent current at fs. The replica core is redrawn from these sizes in the generator step.

.. list-table::
   :header-rows: 1

   * - idle minimum MP / MN
     - best candidate
     - quiescent at tt (uA)
     - worst supply (uA)
     - result
   * - 0.5 / 0.5
     - MP 10 x 4 x 5.6/4, MN 10 x 3 x 2/2
     - 2.25
     - 13.05
     - met. With the first-cut MP, the stage carries 92.3 uA from the floor at ss_cold_low, or finds no operating point while sourcing at fs.
   * - 0.8 / 0.8
     - none
     - 
     - 
     - not met. With MP held at 0.8, the floating pair leaves MN 0.13 to 0.24 of the quiescent current, because the shares of the two control devices add up to the pair current.
   * - 0.8 / 0.2
     - MP 10 x 2 x 5.6/2, MN 10 x 3 x 2/2
     - 1.70
     - 11.92
     - met and chosen
   * - 0.7 / 0.3
     - MP 10 x 3 x 5.6/3, MN 10 x 4 x 2/2
     - 1.80
     - 12.10
     - met

A longer MP of the same W/L carries about the same current at VSG = 0.2 V at ff_hot_high, so it lowers the quiescent current only slightly, while it adds gate capacitance. The worst copy error per millivolt of regulation offset at 100 nA is 0.68 % (ff_cold_high, 0.25 V across the output device), so the 0.5 mV offset budget costs up to 0.34 %. With the control PMOS of every slice ten times too wide, the supply current at 1:1 is at least 19.4 uA (ss_cold_low) and 21.8 uA at tt, so the class_ab_missized fault needs no larger factor. At 10:1 it is only 14.3 uA (ss_cold_low) to 16.9 uA (ff_hot_high), because the replica pair then copies a tenth of the output current, so the fault is caught by the runs at 1:1.

The seven predicted bench figures (quiescent current and gm of MP and MN, the least idle current while sourcing and while sinking, and the faulted quiescent current) agree with the output stage bench within 0.3 % at tt, ss_cold_low and ff_hot_high, against the 30 % that the proof tests allow. Both sides hold the same stand-ins for the first stage, so this checks the solution of the tables, not the stand-ins.

Still unsized: the mirror length, the slices, the compensation capacitors, the shift devices, the regulating amplifiers and the bias block. Their supply currents stand in the budget lines above.

Replica core
------------

The replica core holds the class-AB output devices MP and MN, their shift devices, and the P and N replica arrays with their cascodes and steering switches. Its sizes are a first cut, taken from the channel plan and single-device ngspice runs. The sizing core keeps MP and widens MN (see above); the generator step will redraw the cell.

Every analog pfet_01v8_lvt has fingers 5.6 um wide and every analog nfet_01v8_lvt has fingers 2 um wide, so that the gm/ID tables can be swept at exactly these two widths (finding D5). A size below is finger width / length x fingers.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - chosen by
   * - MP unit, P replica unit (ten each)
     - 5.6/2 x 2
     - MP, all ten units at W/L = 56, carries 99 uA at ss and -40 C with its gate at the 0.5 V floor and 0.15 V across it (1.425 V supply). The plan allows W/L of 40 to 56, and less than 56 misses 100 uA.
   * - unit length
     - 2
     - At ff and 85 C, MP leaks 38 nA at VSG = 0 and reaches VSG = 0.2 V at 1.63 uA. Ten 2.8/1 um pairs of fingers at the same W/L leak 100 nA and reach 0.2 V only at 2.9 uA.
   * - MN unit, N replica unit (ten each)
     - 2/2 x 2
     - MN, all ten units at W/L = 20, carries 247 uA at ss and -40 C with VGS = 0.925 V and 0.1 V across it, 2.5 times the 100 uA that the lower window edge needs.
   * - P shift device
     - 5.6/0.5 x 9
     - W/L = 101. At ss and -40 C, +100 uA and WE at VDD - 0.25 V, it drops 96 mV in triode, and MP with its shift device uses the whole 0.25 V of the upper edge budget.
   * - N shift device
     - 2/0.5 x 8
     - W/L = 32. At ss and -40 C, -100 uA and WE at 0.25 V, XN sits at 0.21 V, 43 mV below WE.
   * - P and N cascodes
     - 5.6/0.5 x 1, 2/0.5 x 1
     - One finger per replica unit. At most 10 uA flows in the centre unit. At +100 nA with WE at 0.25 V, XP sits at 0.92 V at ss and -40 C, so the P cascode keeps 0.17 V above IOUT.
   * - steering switches
     - 5.6/0.5 x 1, 2/0.5 x 1
     - One finger each. An off switch has its source at the cascode drain or at IOUT, never at VDD, so its VSG or VGS is -0.75 V when off.
   * - RANGE inverter
     - 0.42/1 (both)
     - The logic rule for a pfet_01v8_lvt that can be off with its source at VDD: at most 0.42 um wide and at least 1 um long.

The figures above come from the schematic and single devices in the decks of benches/devices/, which benches/devices/run.sh runs from the top of the tree. No figure here comes from a sign-off run.
