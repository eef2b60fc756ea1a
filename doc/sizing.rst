Sizing
======

Sizing core
-----------

`finch size` (or `make size`) sizes the output stage of the channel, its quiescent point, the class-AB control, one first-stage slice and the bias block from the gm/ID tables at every corner of signoff/channel.limits.toml. The design choices are in designs/channel.toml. It writes build/size/channel.json (finger counts and lengths on the 5 nm grid, stack currents, bias ratios and the predictions), build/size/report.md (every candidate and choice with the corner that bound it) and two proof benches, build/size/output_stage_tb.spice and build/size/first_stage_tb.spice. Its last line gives its CPU and wall time.

The output stage is solved as a circuit from the tables: MP and MN, the control pair of every slice in parallel between their gates, and the two diode stacks, each an output-type diode under a control-type diode. The control devices are looked up with their drain-source voltage, body effect included, because the control NMOS falls into triode while MP drives from its gate floor. The unknown is the MP gate voltage. MP then carries the load and the MN current, the MN gate follows from the MN curve, and the control pair must pass the pair current from the MP gate to the MN gate. That residual rises with the MP gate voltage, so a Newton step on it, with a bisection whenever a step leaves the bracket, converges for every case. Where a control device is driven below VGS = 0 and the tables end, it carries no current, which gives the least idle current of the other output device and never more. Where that cut-off makes the residual jump across zero, the root is taken at the edge and the device carries what its partner leaves. Every case of a search (candidates, corners, WE potentials and drive states) is solved in one call on arrays, with the tables of all seven corners held in one array per device.

For each idle-device minimum of the designs file, in its order, the core finds the least control PMOS share that keeps the idle MP at its minimum fraction of the quiescent current at every corner. For each candidate (MP fingers and length, MN fingers) it then finds the least quiescent current on a 50 nA grid that keeps VSG of MP and VGS of MN at 0.2 V or more at ff_hot_high at their least currents, and the two stack currents that put that quiescent current and share at tt. The stack currents are held over the corners. At every corner the stage is solved at rest with WE at VDD/2, sourcing 100 uA with WE at VDD - 0.25 V and sinking 100 uA with WE at 0.25 V. At ss_cold_low the MP gate floor is the MN gate at its least idle current plus the least VDS at which the control NMOS still carries the whole pair current, and MP must carry 100 uA from it with 0.15 V across it. The MN ceiling is found the same way, with 0.1 V across MN. The supply current adds the output and replica currents to the plan's budget lines, with the nine dumped replica units cut at their gates at 10:1, and must stay within 15 uA at both ratios and every corner. Of the candidates that meet every requirement, the one with the least worst-corner supply current is chosen. Supply currents within 10 nA count as equal, and the smaller stage is then chosen (MN 3 fingers per unit at 11.921 uA against 4 fingers at 11.916 uA).

The report also gives the copy error per millivolt of regulation offset at 100 nA, and the supply current with the control PMOS of every slice ten times too wide. tests/test_sizing_proof.py runs the output stage bench at tt, ss_cold_low and ff_hot_high and compares seven predicted figures with it.

Results
~~~~~~~

The figures below and those of the output stage come from `make size` in the .ci/run of commit d17aa1b on a clean clone. Those of the first stage, the bias block, the supply current and the loop come from the .ci/run of 5c5be32, whose output stage figures are the same.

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
     - 2.30
     - 13.16
     - met. The first-cut MP with MN 10 x 3 x 2/2 also meets it, at 13.65 uA.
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

Solver
~~~~~~

The first output stage solver scanned the control PMOS share on a grid and found the gate voltages at each share by a fixed-point loop. It took 549 s of CPU for step 1. The Newton solver above gives the same chosen stage, and every figure of the output stage sections of the report is within 1e-4 of that solver's (report of commit 0b8ca6c), the seven proof figures included. Forty rows of the report's table of every candidate differ, because the scan found no operating point where the Newton step finds one: every MP of W/L 28, 37 and 112, and the first-cut MP at the minima 0.5 / 0.5, which now meets every requirement at 13.65 uA. The best candidate at 0.5 / 0.5 moved from 2.25 to 2.30 uA at tt and from 13.05 to 13.16 uA worst, with its control PMOS share from 0.506 to 0.500, for the same reason.

`finch size` for the output stage, the slice and the bias block takes 16.9 s of CPU on one core from warm tables in that CI run.

First stage
~~~~~~~~~~~

Each slice holds a native nfet_03v3_nvt input pair for the lower part of the WE window, an nfet_01v8_lvt pair (the upper pair) for the upper part, and one tail current source. The upper pair and the tail switch, an nfet_01v8_lvt with as many fingers as the two upper devices together, share the tail node, and the native pair sits on the tail switch's drain. The tail switch gate (VSW) is two stacked diodes at 100 nA, so the tail current moves from the native pair to the upper pair where WE crosses VSW. The native drains reach the folding nodes through pfet_01v8_lvt series switches, which are closed (gate at VSS) while the native pair carries the tail and open (gate at VDD) above the handover, so that the idle native pair is cut from the folding nodes (review case R2). The folding sources carry the branch current (the control pair's 200 nA) plus half the 300 nA tail. The PMOS cascode of the output branch drains into GP, the control pair links GP and GN, and the NMOS cascode mirror closes both branches. The VSET devices drain into the output branch and the SENSE devices into the mirror side.

The slice is solved from the tables with the output gates where the output stage puts them, at WE of 0.25 V, VDD/2 and VDD - 0.25 V, at rest and driving 100 uA either way, at every corner. The tail node is the unknown: the upper pair carries what its gate voltage gives, the native pair carries the rest and sets its own source, and the tail switch must pass that rest at its gate voltage. Every active device must keep VDS at least 50 mV above VDSAT. The transconductance of one slice (one device of each pair) must stay within a factor of 1.5 over the window at each corner, sampled at 21 WE points and at the handover. The leakage of the cut native pair into a folding node at ff_hot_high with WE at VDD - 0.25 V must stay below 1 % of the branch current. The designs file lists native lengths of 0.5 to 0.7 um with two or four fingers, upper pairs of 0.5 or 1 um with one or two fingers, and VSW diode lengths of 0.5, 1 and 2 um, 72 choices in all, which are solved side by side.

The chosen slice has a native pair of 2 x 5/0.5 um per device, an upper pair and tail switch of 2 x 2/0.5 um per upper device, and VSW from two 2/1 um diodes. Its gm spread is at most 1.19 (ss_cold_low), the handover lies between 0.74 V (ff_hot_high) and 1.06 V (ss_cold_low), and the cut native pair leaks 1.1 pA into each folding node at ff_hot_high (at most 4.9 pA read at VGS = 0), against 2 nA. Longer native pairs keep more margin but spread the gm by up to 1.57.

.. list-table::
   :header-rows: 1

   * - device
     - least margin above VDSAT (mV)
     - where
   * - folding source, output branch
     - 42, missed
     - ff_hot_high, WE 0.25 V, sinking
   * - PMOS cascode, output branch
     - 31, missed
     - ff_hot_high, WE 0.25 V, sinking
   * - folding source and PMOS cascode, mirror side
     - 50 and 786
     - ss_cold_low, WE 0.25 V, at rest
   * - NMOS cascodes, output and mirror side
     - 57 and 173
     - ff_hot_high
   * - NMOS mirror, both sides
     - 56 and 57
     - ss_cold_low
   * - tail source
     - 290
     - ff_hot_high, WE 0.25 V
   * - upper pair and native pair
     - 532 and 134
     - ff_hot_high
   * - control PMOS and NMOS
     - 117 and 66
     - ss_cold_low

The folding source and the PMOS cascode of the output branch share VSG of MP, which falls to 0.2 V at ff_hot_high while the output sinks (review case R3). Each needs VDSAT plus 50 mV, and together they lack 27 mV. A least VSG of MP of 0.227 V would restore them, but MP then needs 1.54 times its idle current there, which raises the supply current at ff_hot_high and 1:1 by about 2.5 uA, to about 15.2 uA. This miss stands on signoff/pending under finch:sizing. The NMOS cascode gate diode runs at 300 nA, three times the other references, because at 100 nA its gate clears the mirror's VDSAT by too little at ss_cold_low.

Bias block
~~~~~~~~~~

IBIAS enters an NMOS master diode (fingers of 2/4 um), which feeds a PMOS master diode (fingers of 5.6/8 um) with 100 nA. NMOS outputs pull their loads from VDD: the PMOS master, the P diode stack, the folding source reference, the PMOS cascode gate diode and the P shift-device gate diode. PMOS outputs push theirs to VSS: the N diode stack, the tail reference, the NMOS cascode gate diode, the tail switch gate diodes and the N shift-device gate diode. The shift-device gates run at 100 nA a side (review case R16). An output sees most of the supply across it, while its master sees only its own VGS, so an output at the master's finger count reads 10 % to 17 % high at tt. Each branch's finger count is therefore chosen with its output VDS at tt taken in, and the masters take the fewest fingers (6 and 7) that bring both stacks within 2 % and every other branch within 5 % at tt. The PMOS master's count sets the voltage across its feed, so the search runs again until that count holds. The spread over the corners remains: the P stack reads 86.6 nA at ss_cold_low and 116.4 nA at ff_hot_high against 104.6 nA. The slices' folding and tail sources get their finger counts the same way (8 and 3).

The bias block draws 1.24 uA at tt and 1.30 uA at ff_hot_high, IBIAS included, against the plan's 1.4 uA line. A slice draws 0.71 uA at tt and 0.75 uA at ff_hot_high against the plan's 0.7 uA.

With the mirrored stack and pair currents, the output quiescent current is 1.71 uA at tt, 1.07 uA at ss_cold_low and 2.29 uA at ff_hot_high. The idle MP falls to 0.772 of it at ss_cold_low and the idle MN to 0.194 at fs, against minima of 0.8 and 0.2. These misses come from the bias mirrors' spread over the corners, not from the output stage's solution, and stand on signoff/pending under channel:spec:quiescent_current.

Supply current
~~~~~~~~~~~~~~

With the slices and the bias block sized, and only the regulating amplifiers (0.5 uA) and the logic (0.3 uA at 1:1, 0.4 uA at 10:1) still as budget lines:

.. list-table::
   :header-rows: 1

   * - corner
     - eight slices (uA)
     - bias block (uA)
     - output quiescent (uA)
     - supply at 1:1 (uA)
     - supply at 10:1 (uA)
   * - ---
     - ---
     - ---
     - ---
     - ---
     - ---
   * - tt
     - 5.67
     - 1.24
     - 1.71
     - 11.13
     - 9.69
   * - ss_cold_low
     - 5.07
     - 1.15
     - 1.07
     - 9.15
     - 8.29
   * - ss_hot_low
     - 5.56
     - 1.21
     - 1.68
     - 10.94
     - 9.53
   * - ff_cold_high
     - 5.67
     - 1.27
     - 1.71
     - 11.17
     - 9.73
   * - ff_hot_high
     - 6.02
     - 1.30
     - 2.29
     - 12.70
     - 10.77
   * - sf
     - 5.48
     - 1.21
     - 1.46
     - 10.42
     - 9.20
   * - fs
     - 5.88
     - 1.27
     - 2.00
     - 11.95
     - 10.26

The worst is 12.70 uA at ff_hot_high and 1:1, 2.30 uA below the 15 uA limit.

Proof of the first stage
~~~~~~~~~~~~~~~~~~~~~~~~

build/size/first_stage_tb.spice holds the bias block, eight slices and the output stage at the chosen sizes, with WE held by a bench source and SENSE tied to it. A bench servo moves VSET until no current flows into WE, so that the output gates are at rest, and 1 F capacitors hold GP and GN for AC. The transconductance of the eight slices is the AC current into those capacitors per volt on VSET. tests/test_first_stage_proof.py runs the bench at tt, ss_cold_low and ff_hot_high and compares fifteen figures with the predictions (predicted / bench below, from the bench run on the build/size of that CI run): the transconductance at three WE potentials, the ten bias branch currents, the supply current of one slice and that of the eight slices with the bias block. Each must agree within 30 %.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_low
     - ff_hot_high
   * - gm of eight slices at WE 0.25 V (uS)
     - 32.23 / 27.94
     - 39.36 / 33.18
     - 28.14 / 24.39
   * - gm at VDD/2 (uS)
     - 33.33 / 27.71
     - 40.95 / 33.81
     - 28.70 / 25.00
   * - gm at VDD - 0.25 V (uS)
     - 31.90 / 29.86
     - 35.23 / 32.41
     - 29.14 / 27.51
   * - supply of one slice (uA)
     - 0.71 / 0.71
     - 0.63 / 0.64
     - 0.75 / 0.76
   * - eight slices and bias block (uA)
     - 6.91 / 6.92
     - 6.22 / 6.31
     - 7.32 / 7.37
   * - PMOS master feed (nA)
     - 97.59 / 97.59
     - 92.00 / 92.00
     - 101.33 / 101.33
   * - P diode stack (nA)
     - 106.00 / 106.00
     - 86.57 / 87.68
     - 116.44 / 116.44
   * - folding source reference (nA)
     - 97.21 / 97.21
     - 91.65 / 91.65
     - 100.95 / 100.95
   * - PMOS cascode gate (nA)
     - 95.46 / 95.46
     - 89.81 / 89.81
     - 99.28 / 99.28
   * - P shift device gate (nA)
     - 99.70 / 99.71
     - 94.39 / 94.39
     - 103.11 / 103.14
   * - N diode stack (nA)
     - 42.43 / 42.43
     - 38.95 / 38.96
     - 45.06 / 45.05
   * - tail reference (nA)
     - 100.85 / 100.85
     - 93.77 / 93.77
     - 106.37 / 106.35
   * - NMOS cascode gate (nA)
     - 301.83 / 301.84
     - 280.55 / 280.55
     - 318.41 / 318.34
   * - tail switch gate (nA)
     - 98.70 / 98.70
     - 90.51 / 90.52
     - 104.87 / 104.84
   * - N shift device gate (nA)
     - 100.93 / 100.93
     - 93.77 / 93.77
     - 106.51 / 106.49

Every bias branch and supply current agrees within 2 %. The predicted transconductance reads 6 % to 21 % high, most where the native pair carries the tail (WE of 0.25 V and VDD/2). The predicted gm of the slices uses the mirrored tail current at each corner.

Loop
~~~~

The loop is solved as a linear network over frequency (finch/sizing/network.py, nodal analysis with numpy), built from the tables at the operating points that steps 1 and 2 solve. It holds the active slices lumped into one (every conductance and capacitance times the slice count, which is exact for identical slices in parallel), the gate lines GP and GN with the output arrays, the replica arrays (all ten units at 1:1, and at 10:1 the centre unit and the nine cut units behind their open series switches), the control pairs and the diode stacks, the bias lines with their diodes and the mirror outputs that feed them, the PMOS master that those outputs share, the output stage and the load with 5 pF on WE. Each element stands between the nodes it joins, so a device whose source or gate follows VDD carries the supply into the network as it does in the circuit. A closed series switch sits at a few millivolts, so it enters as a conductance with no transconductance. The return ratio is -v(WE) with SENSE driven by 1 V and VSET held. The rejection is VDD over WE at 10 kHz with SENSE joined to WE. The shift devices and the regulating amplifiers are not in the model yet, and the MIM capacitance is taken at its typical 2 fF/um2 at every corner, although the kit's capacitor corners move it by -11 % and +12 %.

The conditions are the seven corners, WE at 0.25 V, VDD/2 and VDD - 0.25 V, no DC sensor current and the current that 0.5 V across the load drives in either direction (50 uA on 10 kOhm, 0.5 uA on 1 MOhm, 45.5 uA on the Randles cell), and both ratios: 126 conditions per load. The compensation capacitor runs from WE to the NMOS cascode source of the output branch, a node referenced to VSS (review case R14). The capacitors of the designs file are tried from the least up, 0.5, 1, 2 and 4 pF, and every slice count from 1 to 8 at each. A load's count must keep a phase margin of 50 degrees and a rejection of 43 dB in every condition, and of the counts that do, the one with the most loop gain at 10 kHz is chosen. The least capacitor for which every load has a count is kept.

.. list-table::
   :header-rows: 1

   * - load
     - slices
     - worst phase margin (deg)
     - where
     - least rejection at 10 kHz (dB)
   * - 10k
     - 8
     - 53.8
     - ff_cold_high, WE 0.250 V, +0 uA, 10:1
     - 53.4
   * - 1M
     - 2
     - 55.6
     - ss_cold_low, WE 0.713 V, +0.5 uA, 1:1
     - 53.6
   * - randles
     - 8
     - 64.0
     - ff_cold_high, WE 0.787 V, -45.5 uA, 1:1
     - 53.4

The compensation capacitor is 2 pF of sky130_fd_pr__cap_mim_m3_1, 31.625 x 31.625 um. With 1 pF or 0.5 pF no count of the 1 MOhm load keeps 50 degrees. On that load the output pole sits low, so three slices already leave 35 degrees at ss_cold_low. build/size/settings.spice gives the slice count of each load and the capacitor as parameters for the benches.

Proof of the loop
~~~~~~~~~~~~~~~~~

build/size/amplifier_tb.spice holds the bias block, the slices (one instance with every device count times the slice count of the load), the class-AB control, the output stage and the replica arrays as devices, with the series switches and pull-ups of the gate cut set by the ratio. SENSE reaches WE through 1 GH and an AC volt enters SENSE through 1 F, so the DC loop is closed and the return ratio is -v(we)/v(sense). For the supply gain the inductor is shorted and the AC volt moves to VDD. tests/test_loop_proof.py runs it at tt, ss_cold_low and ff_hot_high on the three loads, and at ss_hot_low on 1 MOhm, at both ratios with no DC current and WE at VDD/2, and compares the unity-gain frequency (within 30 %), the phase margin (within 10 degrees), the gain at 10 kHz (within 3 dB) and the supply gain at 10 kHz (within 6 dB). Below, each cell gives the prediction and the bench at 1:1.

.. list-table::
   :header-rows: 1

   * - corner and load
     - UGF (kHz)
     - phase margin (deg)
     - gain at 10 kHz (dB)
     - supply gain at 10 kHz (dB)
   * - tt, 10 kOhm
     - 861 / 829
     - 61.7 / 60.9
     - 38.6 / 38.2
     - -55.4 / -67.1
   * - tt, 1 MOhm
     - 625 / 621
     - 72.8 / 71.0
     - 34.6 / 34.6
     - -55.2 / -62.2
   * - tt, Randles cell
     - 138 / 128
     - 81.8 / 81.2
     - 27.7 / 27.2
     - -55.2 / -66.9
   * - ss_cold_low, 10 kOhm
     - 1035 / 858
     - 57.4 / 59.7
     - 40.1 / 38.4
     - -55.8 / -60.0
   * - ss_cold_low, 1 MOhm
     - 840 / 755
     - 59.4 / 57.8
     - 36.9 / 36.3
     - -55.7 / -59.9
   * - ss_cold_low, Randles cell
     - 160 / 123
     - 82.5 / 81.7
     - 28.9 / 26.9
     - -55.6 / -59.9
   * - ff_hot_high, 10 kOhm
     - 731 / 795
     - 64.9 / 61.5
     - 34.5 / 36.1
     - -59.2 / -68.8
   * - ff_hot_high, 1 MOhm
     - 499 / 549
     - 78.4 / 75.9
     - 32.9 / 33.7
     - -58.7 / -62.7
   * - ff_hot_high, Randles cell
     - 118 / 127
     - 86.6 / 84.6
     - 21.7 / 23.9
     - -59.2 / -68.7
   * - ss_hot_low, 1 MOhm
     - 498 / 492
     - 76.0 / 74.3
     - 32.8 / 32.7
     - -53.7 / -61.3

The unity-gain frequency agrees within 30 %, the phase margin within 5 degrees and the gain within 2.6 dB in every case, both ratios included. The model reads the unity-gain frequency up to 29.8 % high at ss_cold_low on the Randles cell, close to the allowance. The supply gain of the model is 4 to 13 dB above the bench's, so the predicted rejection is the lower of the two, and 13 of the 20 cases miss the 6 dB allowance. They stay in tests/test_loop_proof.py as listed misses with both figures. The small-signal figures of the folded cascode, the control pair and the output stage, read at the bench's operating point (tt, 10 kOhm, eight slices) and swapped into the model one by one, moved its open-loop supply gain at 10 kHz by at most 2 dB, and so did bias lines held ideal in both. With WE at VDD - 0.25 V, where the native pair is cut, the open-loop supply gain of the model is within 2 dB of the bench's, so the difference comes with the native pair and its series switches carrying the tail. The native drains follow the folding nodes, which follow VDD, while the pair's source does not, so the pair's drain conductance draws a common-mode current from the folding nodes with the supply. In the model, setting that conductance to zero takes the open-loop supply gain at 10 kHz from 0.145 to 0.090, its value with the native pair cut, so the model turns more of that common-mode current into output current than the bench does. Why is not found yet. A longer native pair or a cascode on its drains would shrink the current in both.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - part
     - um2
     - state
   * - compensation capacitor, 2 pF of sky130_fd_pr__cap_mim_m3_1
     - 1000
     - sized
   * - eight slices
     - 4800
     - plan
   * - output and replica arrays with dummies
     - 3000
     - plan
   * - bias, regulating amplifiers, switches
     - 2000
     - plan
   * - guard ring, deep n-well and routing
     - 5000
     - plan
   * - total, against a limit of 30000
     - 15800
     -

The plan budgeted two 2 pF capacitors (2500 um2); the loop needs one.

Still unsized: the mirror length, the shift devices, the regulating amplifiers and the gate cut. The regulating amplifiers and the logic stand in the budget lines above.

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
