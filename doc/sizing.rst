Sizing
======

Sizing core
-----------

`finch size` (or `make size`) sizes every device of the channel from the gm/ID tables at every corner of signoff/channel.limits.toml: the output stage, its quiescent point, the class-AB control, one first-stage slice, the bias block, the compensation capacitor and the slice count per load, and the replica side (shift devices, regulating amplifiers, replica cascodes and switches, and the gate cut). The logic, the slice enables and the switch-control comparator were designed with the generators, and their sizes are in the ``[logic]`` tables of designs/channel.toml (doc/channel.rst). The design choices are in designs/channel.toml. It writes build/size/channel.json (finger counts and lengths on the 5 nm grid, stack currents, bias ratios and the predictions), build/size/report.md (every candidate and choice with the corner that bound it), build/size/settings.spice and the proof benches output_stage_tb.spice, first_stage_tb.spice, amplifier_tb.spice, replica_tb.spice and replica_mismatch_tb.spice. Its last line gives its CPU and wall time.

The output stage is solved as a circuit from the tables: MP and MN, the control pair of every slice in parallel between their gates, and the two diode stacks, each an output-type diode under a control-type diode. The control devices are looked up with their drain-source voltage, body effect included, because the control NMOS falls into triode while MP drives from its gate floor. The unknown is the MP gate voltage. MP then carries the load and the MN current, the MN gate follows from the MN curve, and the control pair must pass the pair current from the MP gate to the MN gate. That residual rises with the MP gate voltage, so a Newton step on it, with a bisection whenever a step leaves the bracket, converges for every case. Where a control device is driven below VGS = 0 and the tables end, it carries no current, which gives the least idle current of the other output device and never more. Where that cut-off makes the residual jump across zero, the root is taken at the edge and the device carries what its partner leaves. Every case of a search (candidates, corners, WE potentials and drive states) is solved in one call on arrays, with the tables of all seven corners held in one array per device.

For each idle-device minimum of the designs file, in its order, the core finds the least control PMOS share that keeps the idle MP at its minimum fraction of the quiescent current at every corner. For each candidate (MP fingers and length, MN fingers) it then finds the least quiescent current on a 50 nA grid that keeps VSG of MP and VGS of MN at 0.2 V or more at ff_hot_high at their least currents, and the two stack currents that put that quiescent current and share at tt. The stack currents are held over the corners. At every corner the stage is solved at rest with WE at VDD/2, sourcing 100 uA with WE at VDD - 0.25 V and sinking 100 uA with WE at 0.25 V. At ss_cold_low the MP gate floor is the MN gate at its least idle current plus the least VDS at which the control NMOS still carries the whole pair current, and MP must carry 100 uA from it with 0.15 V across it. The MN ceiling is found the same way, with 0.1 V across MN. The supply current adds the output and replica currents to the plan's budget lines, with the nine dumped replica units cut at their gates at 10:1, and must stay within 15 uA at both ratios and every corner. Of the candidates that meet every requirement, the one with the least worst-corner supply current is chosen. Supply currents within 10 nA count as equal, and the smaller stage is then chosen (MN 3 fingers per unit at 11.921 uA against 4 fingers at 11.916 uA).

The report also gives the copy error per millivolt of regulation offset at 100 nA, and the supply current with the control PMOS of every slice ten times too wide. tests/test_sizing_proof.py runs the output stage bench at tt, ss_cold_low and ff_hot_high and compares seven predicted figures with it.

Results
~~~~~~~

The figures below and those of the output stage come from `make size` in the .ci/run of commit d17aa1b on a clean clone. Those of the first stage, the bias block and the supply current come from the .ci/run of 5c5be32, whose output stage figures are the same. Those of the loop and its proof come from `finch size` at commit 5c80828 and the amplifier bench on that build, run outside CI with ngspice-45 on one thread.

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

Each slice holds a native nfet_03v3_nvt input pair for the lower part of the WE window, an nfet_01v8_lvt pair (the upper pair) for the upper part, and one tail current source. The upper pair and the tail switch, an nfet_01v8_lvt with as many fingers as the two upper devices together, share the tail node, and the native pair sits on the tail switch's drain. The tail switch gate (VSW) is two stacked diodes at 100 nA, so the tail current moves from the native pair to the upper pair where WE crosses VSW. The native drains reach the folding nodes through pfet_01v8_lvt series switches, which are closed (gate at VSS) in the lower part of the window and open (gate at VDD) in the upper part, so that the idle native pair is cut from the folding nodes (review case R2). The switch-control comparator must open them before WE reaches the native pair's switch limit below (review case R18). The folding sources carry the branch current (the control pair's 200 nA) plus half the 300 nA tail. The PMOS cascode of the output branch drains into GP, the control pair links GP and GN, and the NMOS cascode mirror closes both branches. The VSET devices drain into the output branch and the SENSE devices into the mirror side.

The slice is solved from the tables at every corner. The tail node is the unknown: the upper pair carries what its gate voltage gives, the native pair carries the rest and sets its own source, and the tail switch must pass that rest at its gate voltage. A closed series switch is taken as a resistor below the tables' first VDS of 50 mV, because its drop at a few hundred nanoamperes is well under a millivolt. The transconductance of one slice is the current that its two PMOS cascodes pass to GP and GN per volt on VSET, with both gates held. It is the gm of one device of each pair times the share of the signal current that leaves each folding node through the cascode's source, whose admittance (gm + gmb + gds) is about 5 uS at tt. The rest is lost in the folding source, whose VDS of about 0.1 V leaves it at the edge of triode, and in the output conductance of the pair devices on the node. The folding source's gds is read between the tables' VDS points on a log scale, because it falls almost exponentially over the first 100 mV and a linear read overstates it by up to half. The transconductance must stay within a factor of 1.5 over the window at each corner, sampled at 21 WE points and at the handover. The leakage of the cut native pair into a folding node at ff_hot_high with WE at VDD - 0.25 V must stay below 1 % of the branch current. The designs file lists native lengths of 0.5 to 0.7 um with two or four fingers, upper pairs of 0.5 or 1 um with one or two fingers, and VSW diode lengths of 0.5, 1 and 2 um, 72 choices in all, which are solved side by side.

Every device that carries more than 1 % of its branch current must keep VDS at least 50 mV above VDSAT at every corner, at the 21 WE points and at the handover, with the output at rest and driving 100 uA either way. The output gates at each of these points come from the output stage solved there. The native pair counts only up to its switch limit, because its series switches are open above it. The tail switch and the series switches conduct in triode when closed and are not checked. The choices are screened at rest, with the drains of both pairs at the lower folding node of any output state, because an output state reaches the input side only through the folding nodes. At rest the mirror-side folding node sits 3 to 12 mV below the output side. The chosen slice is then checked in every output state with the bias block's tail current, and a device that misses only there is still reported as a miss.

The chosen slice has a native pair of 2 x 5/0.5 um per device, an upper pair and tail switch of 2 x 2/0.5 um per upper device, and VSW from two 2/0.5 um diodes. Its gm spread is at most 1.16 (ss_cold_low), the handover lies between 0.73 V (ff_hot_high) and 1.08 V (ss_cold_low), and the cut native pair leaks 1.1 pA into each folding node at ff_hot_high (at most 4.9 pA read at VGS = 0), against 2 nA. Longer native pairs spread the gm by up to 1.56. While the closed series switch was taken at the tables' first VDS, the native drains sat 50 mV low and VSW from 2/1 um diodes gave the least spread (1.19).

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
     - 282
     - ff_hot_high, WE 0.25 V, sourcing
   * - upper pair
     - 530
     - ff_hot_high, WE 1.325 V
   * - native pair
     - 54
     - ss_hot_low, WE 0.897 V, below its switch limit
   * - control PMOS and NMOS
     - 117 and 66
     - ss_cold_low

Apart from the native pair's, every least margin lies at WE of 0.25 V or VDD - 0.25 V, so the wider window finds no miss that the three points of the earlier check did not.

The switch limit is the WE potential at which the native pair's VDS, with its series switches closed, falls to VDSAT plus 50 mV, in the output state where that margin is least. It is found between the 21 grid points, where the margin falls as WE rises, and refined by cutting that interval into eight twice, with the output stage solved at the new points. Above the limit the native VDS falls below 50 mV, the tables' first VDS, where the look-up reads VDSAT at 50 mV and the current falls linearly to zero. Those points lie on the failing side whatever their VDSAT, and the crossing itself, at VDSAT plus 50 mV, lies inside the tables. The share is the native pair's part of the bias block's tail current at the limit. The limits below come from finch size on commit 6cf7d94 (build/size/report.md), and channel.json holds them under slice.native_switch_limit for the comparator's design.

.. list-table::
   :header-rows: 1

   * - corner
     - switch limit (V)
     - native share of the tail (%)
     - handover (V)
   * - tt
     - 0.997
     - 6.2
     - 0.898
   * - ss_cold_low
     - 1.143
     - 10.9
     - 1.083
   * - ss_hot_low
     - 0.900
     - 22.9
     - 0.849
   * - ff_cold_high
     - 1.112
     - 0.6
     - 0.968
   * - ff_hot_high
     - 0.864
     - 4.6
     - 0.731
   * - sf
     - 0.928
     - 4.6
     - 0.818
   * - fs
     - 1.065
     - 8.4
     - 0.978

tests/test_first_stage_proof.py holds WE of the first-stage bench at the ss_hot_low limit with the switches closed. The lesser VDS - VDSAT of the two native devices must be within 20 mV of 50 mV. On the build/size of that run the bench reads 55.4 mV on the mirror side and 60.6 mV on the output side, and the pair carries 22.9 % of the tail.

The folding source and the PMOS cascode of the output branch share VSG of MP, which falls to 0.2 V at ff_hot_high while the output sinks (review case R3). Each needs VDSAT plus 50 mV, and together they lack 27 mV. A least VSG of MP of 0.227 V would restore them, but MP then needs 1.54 times its idle current there, which raises the supply current at ff_hot_high and 1:1 by about 2.5 uA, to about 15.2 uA. This miss stands on signoff/pending under channel:spec:quiescent_current, whose row it would break. The NMOS cascode gate diode runs at 300 nA, three times the other references, because at 100 nA its gate clears the mirror's VDSAT by too little at ss_cold_low.

Bias block
~~~~~~~~~~

IBIAS enters an NMOS master diode (fingers of 2/4 um), which feeds a PMOS master diode (fingers of 5.6/8 um) with 100 nA. NMOS outputs pull their loads from VDD: the PMOS master, the P diode stack, the folding source reference, the PMOS cascode gate diode and the SP chain (a 5.6/1 um pfet diode from VDD, then a 2/4 um nfet diode down to SP). PMOS outputs push theirs to VSS: the N diode stack, the tail reference, the NMOS cascode gate diode, the tail switch gate diodes and the SN chain (two stacked 2/4 um nfet diodes). The shift-device gates run at 100 nA a side (review case R16). An output sees most of the supply across it, while its master sees only its own VGS, so an output at the master's finger count reads 10 % to 17 % high at tt. Each branch's finger count is therefore chosen with its output VDS at tt taken in, and the masters take the fewest fingers (6 and 7) that bring both stacks within 2 %, the two shift-device gate lines within 20 % and every other branch within 5 % at tt. The shift lines get the looser allowance because they only place XP and XN, whose margins the replica step checks with the currents that the block gives at each corner; with 5 % the search needs masters of 21 and 10 fingers. The PMOS master's count sets the voltage across its feed, so the search runs again until that count holds. The spread over the corners remains: the P stack reads 86.6 nA at ss_cold_low and 116.4 nA at ff_hot_high against 104.6 nA. The slices' folding and tail sources get their finger counts the same way (8 and 3).

The bias block draws 1.24 uA at tt and 1.31 uA at ff_hot_high, IBIAS included, against the plan's 1.4 uA line. A slice draws 0.71 uA at tt and 0.75 uA at ff_hot_high against the plan's 0.7 uA.

With the mirrored stack and pair currents, the output quiescent current is 1.71 uA at tt, 1.07 uA at ss_cold_low and 2.29 uA at ff_hot_high. The idle MP falls to 0.772 of it at ss_cold_low and the idle MN to 0.194 at fs, against minima of 0.8 and 0.2. These misses come from the bias mirrors' spread over the corners, not from the output stage's solution, and stand on signoff/pending under channel:spec:quiescent_current.

Supply current
~~~~~~~~~~~~~~

With every part sized and only the logic line (0.3 uA at 1:1, 0.4 uA at 10:1, for the logic, the switch-control comparator, the slice enables and the gate pulls' drive) still a budget line, in uA:

.. list-table::
   :header-rows: 1

   * - corner
     - eight slices
     - bias block
     - output and replicas, 1:1
     - regulating amplifiers
     - supply at 1:1
     - supply at 10:1
   * - tt
     - 5.67
     - 1.24
     - 3.41
     - 0.46
     - 11.09
     - 9.65
   * - ss_cold_low
     - 5.07
     - 1.15
     - 2.13
     - 0.42
     - 9.07
     - 8.21
   * - ss_hot_low
     - 5.56
     - 1.22
     - 3.37
     - 0.45
     - 10.90
     - 9.48
   * - ff_cold_high
     - 5.67
     - 1.27
     - 3.42
     - 0.47
     - 11.14
     - 9.70
   * - ff_hot_high
     - 6.02
     - 1.31
     - 4.58
     - 0.49
     - 12.70
     - 10.78
   * - sf
     - 5.48
     - 1.21
     - 2.93
     - 0.45
     - 10.37
     - 9.15
   * - fs
     - 5.88
     - 1.27
     - 4.00
     - 0.48
     - 11.93
     - 10.24

The output and replica column is the output quiescent current with the bias block's mirrored stack currents, once for the output stage and once for the replica pair, which at 10:1 carries a tenth of it. The regulating amplifiers count at their largest current over the conditions. The gate cut adds at most 0.04 uA (ff_hot_high, 10:1: the off series switches and the nine cut units of each polarity) and is left out of the table. The worst is 12.70 uA at ff_hot_high and 1:1, 2.30 uA below the 15 uA limit.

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
     - 27.82 / 27.97
     - 33.54 / 33.19
     - 23.75 / 24.37
   * - gm at VDD/2 (uS)
     - 27.82 / 27.72
     - 34.76 / 33.93
     - 24.73 / 25.02
   * - gm at VDD - 0.25 V (uS)
     - 29.74 / 29.86
     - 32.06 / 32.41
     - 27.28 / 27.51
   * - supply of one slice (uA)
     - 0.71 / 0.71
     - 0.63 / 0.64
     - 0.75 / 0.76
   * - eight slices and bias block (uA)
     - 6.92 / 6.92
     - 6.22 / 6.31
     - 7.33 / 7.37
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
     - 105.33 / 105.33
     - 95.51 / 95.52
     - 111.62 / 111.62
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
     - 98.66 / 98.66
     - 90.38 / 90.38
     - 104.89 / 104.87
   * - N shift device gate (nA)
     - 98.43 / 98.43
     - 90.29 / 90.30
     - 104.54 / 104.52

Every bias branch and supply current agrees within 2 %. The transconductance agrees within 2.5 %, and tests/test_first_stage_proof.py also holds it to 10 %. The table comes from the first-stage bench of the build of 1c74d7e, with VSW from 2/0.5 um diodes. At the other four corners the bench was run once outside the tests, on the build of 1ebcbac with 2/1 um diodes, and agreed within 1.5 %. It uses the tail current mirrored at each WE potential's own tail node, which at VDD - 0.25 V sits about 0.3 V higher than at VDD/2 and passes 5 % more current.

Before the folding nodes were modelled, the prediction was the gm of the pair devices alone and read 6 % to 21 % high, most where the native pair carries the tail. The bench was taken apart at tt with meters on every device of one slice, per volt on VSET:

.. list-table::
   :header-rows: 1

   * - figure, one slice at tt
     - WE 0.25 V
     - VDD/2
     - VDD - 0.25 V
   * - gm of one pair device, model / bench (uS)
     - 4.02 / 4.04
     - 4.17 / 4.14
     - 4.19 / 4.19
   * - AC drain current of the VSET devices (uA)
     - 1.94
     - 1.93
     - 2.09
   * - into the folding source (uA)
     - 0.21
     - 0.21
     - 0.22
   * - through the cascode to GP, and through the mirror to GN (uA)
     - 1.74, 1.76
     - 1.72, 1.74
     - 1.87, 1.87
   * - folding source gds, model / bench (uS)
     - 0.57 / 0.59
     - 0.57 / 0.59
     - 0.57 / 0.56
   * - PMOS cascode gm + gmb + gds, model / bench (uS)
     - 4.85 / 4.95
     - 4.85 / 4.94
     - 4.85 / 4.78
   * - native device gds, model / bench (uS)
     - 0.22 / 0.21
     - 0.44 / 0.39
     - cut
   * - share at the folding node, model
     - 0.860
     - 0.828
     - 0.887

The folding nodes are far from virtual grounds. Each swings by 0.35 V to 0.39 V per volt on VSET, so the folding source takes 10 % to 11 % of the signal current on either side. The native device loses about 4 % more at WE 0.25 V and 7 % at VDD/2, where its VDS falls to 0.39 V and its gds doubles. The upper device loses about 1 %. The device gm itself agrees within 1 %, so the native pair's body effect and its current are modelled correctly. A closed series switch has a conductance of 385 uS and 0.4 mV across it, which costs under 0.1 %, so the switches are left out of the model. The old prediction also took the tail current at VDD/2 for all three points, which made the upper pair's gm 5 % low at VDD - 0.25 V and hid part of the loss there.

Small errors remain. The folded cascode is solved at the designed 200 nA branch current, while the bench branch carries 184 nA at ss_cold_low and 220 nA at ff_hot_high, so the cascode's admittance reads 8 % high at ss_cold_low and 7 % low at ff_hot_high. The folding source's gds reads 9 % high and 8 % low at those corners. The mirror side is taken to lose the same share as the output side, although the bench shows about one point less loss there. The gm sweep over the window still uses the designed 300 nA tail at every WE potential, without the tail source's own gds.

Loop
~~~~

The loop is solved as a linear network over frequency (finch/sizing/network.py, nodal analysis with numpy), built from the tables at the operating points that steps 1 and 2 solve. It holds the active slices lumped into one (every conductance and capacitance times the slice count, which is exact for identical slices in parallel), the gate lines GP and GN with the output arrays, the replica arrays (all ten units at 1:1, and at 10:1 the centre unit and the nine cut units behind their open series switches), the control pairs and the diode stacks, the bias lines with their diodes and the mirror outputs that feed them, the PMOS master that those outputs share, the output stage and the load with 5 pF on WE. Each element stands between the nodes it joins, so a device whose source or gate follows VDD carries the supply into the network as it does in the circuit. A closed series switch drops a few microvolts, so it enters as a conductance with no transconductance, and the native drains sit at the folding nodes. The native pair's source is solved so that both devices, each at its own drain potential, carry what the tail switch passes. Near the top of the window this leaves the pair a few millivolts, below the 50 mV floor of the tables' VDS axis. There the drain current is taken as I_sat (1 - exp(-VDS / V_x)), with V_x fitted to the table's first two VDS points (64 mV for the native pair at ss_hot_low), and gm and gmb scale with that current. At ss_hot_low with 15.4 and 10.3 mV across a native device, this form reads gds per drain current 3.9 % and 2.2 % above ngspice. The return ratio is -v(WE) with SENSE driven by 1 V and VSET held, from 1 kHz to 100 MHz at seven points a decade. A loop that still has gain at 100 MHz, or none at 1 kHz, reads no margin and fails. The rejection is VDD over WE at 10 kHz with SENSE joined to WE. The shift devices and the regulating amplifiers are not in the model yet.

The compensation capacitor is drawn as equal square units of sky130_fd_pr__cap_mim_m3_1, as few as the kit's Magic generator allows (at most 30 um on a side, read from its sky130_fd_pr__cap_mim_m3_1 defaults), so that the layout draws exactly what is sized (review case R21). A candidate of the designs file is its typical value. Each corner takes the capacitance of the same units at its own capacitor setting of the limits file, C = Ca (w + dw)(l + dw) per unit with Ca and dw read from the kit's parameters_cap_nom, _low and _high files (review case R20).

.. list-table::
   :header-rows: 1

   * - setting
     - corners
     - Ca (fF/um2)
     - dw (um)
     - 2 x 22.21 um units (pF)
   * - typical
     - tt, sf, fs
     - 2.00
     - 0.150
     - 2.000
   * - high
     - ss_cold_low, ss_hot_low
     - 2.23
     - 0.245
     - 2.249
   * - low
     - ff_cold_high, ff_hot_high
     - 1.78
     - 0.055
     - 1.765

The conditions are the seven corners, WE at 0.25 V, VDD/2 and VDD - 0.25 V, no DC sensor current and the current that 0.5 V across the load drives in either direction (50 uA on 10 kOhm, 0.5 uA on 1 MOhm, 45.5 uA on the Randles cell), and both ratios: 126 conditions per load. The compensation capacitor runs from WE to the NMOS cascode source of the output branch, a node referenced to VSS (review case R14). The capacitors of the designs file are tried from the least up, 0.5, 1, 2 and 4 pF, and every slice count from 1 to 8 at each. The bench must keep a phase margin of 50 degrees, and the model has read up to 4.8 degrees more than the amplifier bench, so a load's count must show 54.8 degrees in the model in every condition and a rejection of 43 dB. Of the counts that do, the one with the most loop gain at 10 kHz is chosen. The least capacitor for which every load has a count is kept.

.. list-table::
   :header-rows: 1

   * - load
     - slices
     - worst phase margin, model (deg)
     - amplifier bench there (deg)
     - where
     - least rejection at 10 kHz (dB)
   * - 10k
     - 7
     - 54.9
     - 50.8
     - ff_cold_high, WE 0.250 V, +0 uA, 10:1
     - 55.3
   * - 1M
     - 2
     - 56.0
     - 50.9
     - ff_cold_high, WE 0.787 V, +0.5 uA, 1:1
     - 56.4
   * - randles
     - 8
     - 62.0
     - 58.9
     - ff_cold_high, WE 0.787 V, -45.5 uA, 1:1
     - 55.4

The compensation capacitor is 2 pF typical, two units of 22.21 x 22.21 um (1.765 pF at the ff corners, 2.249 pF at the ss corners). With 1 pF or 0.5 pF no count of the 1 MOhm load keeps the margin, because the output pole sits low on that load. The bench figures come from build/size/amplifier_worst_tb.spice, which finch size writes with each load at its worst predicted condition, run by tests/test_loop_proof.py with the corner's model header, on the build of 1c74d7e. On 1 MOhm the model reads 5.1 degrees above the bench there, slightly more than the 4.8 degrees allowed for, and the bench still keeps 50.9 degrees. Eight slices on 10 kOhm show 50.8 degrees in the model there and 46.2 degrees in the bench, below the 50 degrees that the bench must keep, so the margin's excess costs one slice on that load, 0.5 dB of the least loop gain at 10 kHz in the model (34.6 against 34.1 dB) and 1.0 dB in the bench at the worst condition (44.3 against 43.3 dB). build/size/settings.spice gives the slice count of each load and the capacitor's units as parameters for the benches.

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
     - 768 / 741
     - 65.0 / 64.4
     - 37.5 / 37.2
     - -63.0 / -66.8
   * - tt, 1 MOhm
     - 624 / 628
     - 72.8 / 70.5
     - 34.6 / 34.6
     - -62.6 / -62.2
   * - tt, Randles cell
     - 138 / 128
     - 81.8 / 81.2
     - 27.7 / 27.3
     - -62.8 / -67.0
   * - ss_cold_low, 10 kOhm
     - 872 / 742
     - 62.7 / 64.4
     - 38.6 / 37.1
     - -57.0 / -60.1
   * - ss_cold_low, 1 MOhm
     - 727 / 694
     - 69.5 / 65.1
     - 35.7 / 35.4
     - -56.9 / -59.9
   * - ss_cold_low, Randles cell
     - 156 / 123
     - 82.3 / 81.5
     - 28.7 / 26.8
     - -56.9 / -59.9
   * - ff_hot_high, 10 kOhm
     - 693 / 745
     - 65.9 / 63.3
     - 34.4 / 35.8
     - -80.7 / -70.8
   * - ff_hot_high, 1 MOhm
     - 585 / 635
     - 71.5 / 68.9
     - 34.1 / 34.8
     - -77.5 / -63.1
   * - ff_hot_high, Randles cell
     - 121 / 128
     - 86.5 / 84.7
     - 22.1 / 24.0
     - -79.2 / -70.8
   * - ss_hot_low, 1 MOhm
     - 446 / 441
     - 80.5 / 78.8
     - 31.9 / 31.8
     - -61.0 / -61.2

The unity-gain frequency agrees within 27 %, the phase margin within 4.4 degrees and the gain within 2.4 dB in every case, both ratios included. The model reads the unity-gain frequency up to 26.6 % high at ss_cold_low on the Randles cell. The supply gain agrees within 6 dB at tt, ss_cold_low and ss_hot_low, where the model reads between 0.4 dB less and 5.9 dB more coupling than the bench. At ff_hot_high the model reads 5.4 to 14.3 dB less, and the five cases beyond 6 dB stay in tests/test_loop_proof.py as listed misses with both figures. There the supply gain is the small difference of currents of tens of nanoamperes per volt of ripple that the two sides of the folded cascode draw, and it moves by up to 16 dB when the figures of any one slice device are taken from the bench's operating point. With every slice device's gm, gds and gmb from the bench, the model read -66.8 dB against -68.8 dB (10 kOhm, 1:1, eight slices on the build of 5c80828), so the rest of the miss is in the operating point. The model puts FO 0.104 V above GP against 0.114 V in the bench, which raises the gds of the output-side PMOS cascode by 22 %.

The bench holds the series switches closed at every potential. With VSET at 0.90 V and 0.985 V at ss_hot_low, the same bench measures the supply gain where the native pair reaches triode (review case R18). At 0.985 V the pair still carries 3.2 % of the tail with 15.4 and 10.3 mV across its two devices, and the 5 mV between FO and FD gives them different gm and gds, which turns the folding nodes' ripple into a differential current. `finch size` predicts both potentials with the switches held closed (loop_predictions_closed in channel.json) and writes them as cases of build/size/amplifier_closed_tb.spice, and tests/test_loop_proof.py compares them with the bench within 6 dB. Each cell gives the prediction and the bench.

.. list-table::
   :header-rows: 1

   * - WE and load
     - supply gain at 10 kHz, 1:1 (dB)
     - supply gain at 10 kHz, 10:1 (dB)
   * - 0.900 V, 10 kOhm
     - -63.0 / -68.7
     - -63.0 / -70.5
   * - 0.900 V, 1 MOhm
     - -62.5 / -61.7
     - -62.5 / -68.2
   * - 0.900 V, Randles cell
     - -62.8 / -69.0
     - -62.9 / -70.7
   * - 0.985 V, 10 kOhm
     - -38.2 / -39.4
     - -38.2 / -39.4
   * - 0.985 V, 1 MOhm
     - -38.2 / -39.3
     - -38.2 / -39.3
   * - 0.985 V, Randles cell
     - -38.0 / -39.0
     - -38.1 / -39.2

The bench's supply gain rises by 22 to 31 dB from 0.90 V to 0.985 V, and the model meets it within 1.1 dB at 0.985 V. At 0.90 V the model misses three of the six cases by 6.2 to 7.7 dB, and they are listed misses with both figures. Both tables come from the amplifier bench of the build of 1c74d7e, with the corner's model header, seven slices on 10 kOhm and 2 pF as two 22.21 um units.

Replica side
~~~~~~~~~~~~

Each output device reaches WE through a shift device. The replica arrays copy the output units, each replica unit with its own cascode and a pair of steering switches (the replica core below). One regulating amplifier per polarity holds the drain of the centre replica unit (YP, YN) at the output drain (XP, XN) by driving the cascode gate line (CP, CN). At 10:1 the nine dumped units of each polarity are cut at their gates. The step solves the output stage with its shift devices, the regulation and the copy at every corner, WE at 0.25 V, VDD/2 and VDD - 0.25 V, the sensor currents that each ratio serves (100 nA, 1 uA and 10 uA at 1:1, 1 uA, 10 uA and 100 uA at 10:1) in both directions, with the bias block's currents at each corner. The figures below come from `make size` in the CI run of 3f36c00 and from the replica benches on that build.

Shift devices
^^^^^^^^^^^^^

XP must sit where the P replica cascode keeps its VSD above VDSAT over IOUT (0.75 V), and low enough that MP stays in saturation at the least current of each ratio. At the upper window edge the shift device must pass 100 uA with only what MP leaves of the 0.25 V edge. A gate line that follows VDD or VSS through diodes of one kind cannot meet all three: the pfet_01v8_lvt's VSG at 100 nA runs from 0.09 V (ff_hot_high) to 0.51 V (ss_cold_low), and SP must fall by the same amount to hold XP still. SP is therefore VDD less a pfet diode and an nfet diode, so it follows the pfet threshold down from a level that moves with VDD and the nfet threshold only. SN is two stacked nfet diodes.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - least margin over its requirement
   * - P shift device
     - 12 x 5.6/0.5
     - cascode +22 mV (ss_cold_low, WE 0.25 V, +100 uA); unit +124 mV; edge drive +21 % (ss_hot_low)
   * - N shift device
     - 8 x 2/0.5
     - cascode +152 mV; unit +136 mV; edge drive +65 % (ff_hot_high)
   * - replica cascodes, steering switches
     - 5.6/0.5 and 2/0.5, one finger each
     - as the replica core

SP runs from 0.29 V (ss_cold_low) to 0.87 V (ff_hot_high). Sixteen P fingers leave the cascode 2 mV over its requirement and twenty miss it, while eight fail the edge drive by 19 %.

Regulating amplifiers
^^^^^^^^^^^^^^^^^^^^^

A one-stage folded cascode is balanced only where its output equals its own mirror node, and the cascode gate lines sit 0.2 V to 0.8 V from that node. An earlier form of this step with one-stage amplifiers, on the same build, read gains of 47 to 62 dB and systematic offsets of up to 1.8 mV against the 0.5 mV budget. Each regulating amplifier is therefore two-stage. The first stage is a folded cascode on the slices' bias lines (VBT, VBFP, VBCP, VBCN). The second is an nfet common source at the mirror's length and current density with a pfet source on the folding-source line, so the first stage's output sits at its mirror node and the offset is set by the remaining VDS difference. It is compensated by a MIM capacitor from the cascode gate line to the first stage's NMOS cascode source. Because the second stage inverts, the replica drain drives the diode-side input device. The P amplifier has an nfet_01v8_lvt input pair (XP near VDD) and the N amplifier an nfet_03v3_nvt pair (XN near VSS).

.. list-table::
   :header-rows: 1

   * - device
     - P amplifier
     - N amplifier
   * - input pair, per side
     - 1 x 2/2 nfet_01v8_lvt
     - 1 x 5/0.9 nfet_03v3_nvt
   * - tail, folding sources, PMOS cascodes
     - 1 x 2/4, 2 x 5.6/4, 1 x 5.6/2
     - the same
   * - NMOS cascodes, mirror
     - 3 x 2/1, 1 x 2/4
     - the same
   * - second stage, its source
     - 1 x 2/4, 1 x 5.6/4
     - the same
   * - compensation
     - 0.2 pF, 10 x 10 um
     - the same
   * - worst systematic offset
     - +8.1 uV
     - +6.8 uV
   * - least phase margin of the regulation loop
     - 76.1 deg
     - 64.3 deg
   * - least gain margin of the regulation loop, model
     - 13.3 dB
     - 14.8 dB
   * - supply current, worst corner
     - 246 nA
     - 246 nA

The margins hold at 1:1 and 10:1, at the largest current of each ratio in both directions, where the replica current is least and greatest, with the cascode, the replica drain node with 50 fF of wiring and the other nine units on the gate line. The designs file asks for a phase margin of 45 degrees and a gain margin of 10 dB, and the least capacitor of 0.1, 0.2, 0.5 and 1 pF that gives both is kept. The gain margin and the wiring allowance came from the review of the replica side (doc/design_review.rst, R24): with 0.1 pF the model read 54.7 degrees, while the bench's loops read 51.9 degrees and a gain margin of only 5.4 dB. Of the 24 amplifiers of the designs file, a larger first stage (three folding fingers) reaches 110 uV, because its mirror then runs at twice the second stage's density. Together the two amplifiers draw 0.42 uA (ss_cold_low) to 0.49 uA (ff_hot_high) against the plan's 0.5 uA line. Each millivolt of offset moves the copy at 100 nA by up to 0.64 %, so the offsets cost at most 0.01 %, and no auto-zero is needed.

Gate cut
^^^^^^^^

The series switches are one finger each, 5.6/2 um (P) and 2/2 um (N) (review case R10). The pulls to the rail are single 0.42/2 um devices, whose off current comes from the logic-width data of the tables (doc/tables.rst). At 1:1 the P pull leaks into the nine gates through the closed switch and moves the copy at 100 nA by 0.093 % at ff_hot_high, within the 0.1 % that the designs file allows before it stacks the pulls.

The cut lines charge from GP and GN when the switches close (review case R12). The pulls must be released with a fast edge before the series switches start to close, and the switches opened before the pulls close, because a pull and a half-closed switch together pass current straight from an output gate line to the rail (review case R23). The switches then close slowly: the P switch's gate falls at 0.41 V/us and the N switch's rises at 1.14 V/us, and each switch follows its gate as a source follower, so its nine gates (0.24 pF on the P side and 0.09 pF on the N side at most) draw at most 100 nA from the gate line for about 1.7 us. The loop holds GP and GN against those currents. With 1 uA and 10 uA flowing either way, the loop model moves GP by at most 3.3, 11.5 and 9.0 mV, GN by 4.8, 12.1 and 13.3 mV and WE by 0.83, 4.03 and 0.69 mV on 10 kOhm (seven slices), 1 MOhm and the Randles cell (ff_hot_high, -10 uA). The two lines pull WE in opposite directions, so WE moves less than either gate line would move it alone. Joining the lines at once would move GP by up to 305 mV and GN by up to 136 mV. The RANGE logic of the generated channel gives the order by an interlock. Its cut stages are sized for the charge current instead of these slopes, because design runs read 0.32 pF and 0.28 pF on the nine cut gates rather than 0.24 pF and 0.09 pF, so the model's gate capacitance, and with it the moves above, is low by up to three times on the N side (doc/channel.rst, RANGE logic).

Copy error
^^^^^^^^^^

The systematic copy error comes from the regulation offsets through the units' output conductance, from the cut's leakage at 1:1, and from the off steering and dump switches. Each polarity carries its share of the quiescent current, so its error counts in full. The worst is 0.097 % at 1:1 (ff_hot_high, WE 0.25 V, +100 nA, of which the cut is 0.092 %) and 0.012 % at 10:1 (fs, -1 uA, the off N steering switches), against the 2 % of the replica_error row. The unit length of 2 um is kept: it leaves that margin, and no longer MP meets step 1's requirements at the chosen idle minimum.

Under mismatch (tt, WE at VDD/2), the sigma of the copy error is 41.5 % at +100 nA and 42.9 % at -100 nA at 1:1, 4.0 % and 5.2 % at 1 uA, 1.5 % and 1.7 % at 10 uA, and at 10:1 9.4 % and 12.1 % at 1 uA and 3.6 % and 3.9 % at 10 uA. It comes from the kit's threshold mismatch of every finger (finch/mismatch.py): the mean of the replica fingers against that of the output fingers, the regulating amplifier's input offset, and at 1:1 the nine unregulated cascodes. The quiescent current multiplies it at the least currents, so replica_error_mc (3 sigma within 2 %) is not met, as the plan expects before the chopped mirrors of later work.

Supply current
^^^^^^^^^^^^^^

The supply current with every part sized is in the table of the supply current section above.

Proof of the replica side
^^^^^^^^^^^^^^^^^^^^^^^^^

build/size/replica_tb.spice holds the bias block fed from IBIAS, the output stage with ideal stack and pair currents holding WE at VSET, the shift devices, both replica arrays with their cascodes, steering switches and gate cut, and both regulating amplifiers. Output units, replica units and the amplifiers' input devices are drawn one instance per finger, so a mismatch run draws each finger on its own. tests/test_replica_proof.py runs it at tt, ss_cold_low and ff_hot_high, in both directions at 100 nA (1:1) and 100 uA (10:1) with WE at 0.25 V, VDD/2 and VDD - 0.25 V, and at 10 uA (both ratios) with WE at VDD/2, 16 cases a corner, and compares the copy error and both offsets with the predictions made with the same stand-ins. An error must agree within 30 %, or within 0.03 percentage points where the prediction is below 0.1 %. An offset must agree within 30 %, or within the offset that moves the copy by 0.03 percentage points. All 48 cases pass. Some cases, predicted / bench, from the bench on the build of commit fc3448e:

.. list-table::
   :header-rows: 1

   * - corner and case
     - copy error (%)
     - offset P (uV)
     - offset N (uV)
   * - tt, 1:1, +100 nA, VDD/2
     - +0.0074 / -0.0071
     - +4.77 / +5.24
     - +2.16 / +1.85
   * - tt, 1:1, -100 nA, 0.25 V
     - -0.0069 / +0.0180
     - +4.90 / +5.40
     - +2.82 / +2.79
   * - tt, 10:1, +100 uA, VDD - 0.25 V
     - -0.0015 / -0.0015
     - +5.22 / +5.55
     - +2.45 / +2.13
   * - ss_cold_low, 1:1, +100 nA, VDD/2
     - -0.0053 / -0.0150
     - +5.13 / +8.53
     - -0.42 / -1.14
   * - ss_cold_low, 1:1, +10 uA, VDD/2
     - -0.0053 / -0.0053
     - +5.46 / +8.96
     - -0.21 / -0.87
   * - ff_hot_high, 1:1, +100 nA, VDD/2
     - -0.0867 / -0.0853
     - +4.36 / +3.98
     - +4.65 / +4.18
   * - ff_hot_high, 1:1, +100 nA, 0.25 V
     - -0.0874 / -0.0962
     - +4.49 / +4.12
     - +6.09 / +4.89
   * - ff_hot_high, 10:1, +100 uA, VDD - 0.25 V
     - -0.0021 / -0.0018
     - +4.90 / +4.47
     - +4.99 / +4.52

The largest difference in the copy error is 0.025 percentage points (tt, 1:1, 100 nA, WE at 0.25 V), near the 0.03 allowance. Most of it is ngspice's gmin: with the default 1e-12 S across every device the bench reads -0.0179 % at +100 nA there, and with gmin at 1e-15 S -0.0038 %. At ss_cold_low the P offset reads up to 65 % above the prediction, 3.6 uV, which is far inside the floor of about 60 uV.

build/size/regulation_tb.spice breaks both regulation loops at their cascode gate lines and takes the return ratio by double injection (a voltage in series with the gate line, then a current into the amplifier's output) at the largest current each way of each ratio. tests/test_replica_proof.py runs it at tt and compares the unity-gain frequency (within 30 %), the phase margin (within 10 degrees) and the gain margin (within 3 dB) with the model at the same points, without the wiring allowance. The unity-gain frequency agrees within 6 % and the phase margin within 3 degrees, with the bench at 832 to 862 kHz and 85 to 87 degrees (P) and 1.00 to 1.05 MHz and 84 to 88 degrees (N). The gain margin misses: the model reads 18.9 to 28.2 dB (P) and 20.0 to 30.6 dB (N), the bench 8.3 to 9.7 dB and 11.5 to 14.5 dB. All eight stay in the test as listed misses with both figures. Near 4 MHz the bench's loop has a resonance on the first stage's cascode sources (on the build of 3f36c00, with its 10 x 10 um capacitor, 50 fF added to the NMOS cascode source of the P amplifier took its gain margin from 8.4 to 3.0 dB, at the folding node to 4.0 dB), while the tables hold no source-side or transcapacitance of a device, so the model damps it. The P loop therefore keeps less than the 10 dB that the designs file asks for. The levers are the source capacitances in the tables and, in the circuit, three folding fingers in place of two, which gives 10.4 dB in the bench at tt for 60 nA more per amplifier; a larger capacitor does not help (0.5 pF gives 9.6 dB). The figures with added capacitance, three folding fingers and 0.5 pF come from copies of the regulation bench at tt on the build of 3f36c00. The bench figures above come from the regulation bench at tt on the build of 1c74d7e, whose capacitor is one 9.85 um unit (0.2 pF typical).

build/size/replica_mismatch_tb.spice draws the same replica side thirty times on one bias block. At tt with the kit's mismatch switch on (tt_mm) and ngspice's seed fixed at 1, the sigma of the thirty copies at 100 nA and 1:1 is compared with the prediction made with the bench's stand-ins, within 30 %. The run of `make proof-mismatch` on the build of commit fc3448e read 40.84 % at +100 nA against 41.35 % predicted, and 42.83 % at -100 nA against 42.72 %, with means of -2.67 % and +2.33 %. The run takes about seven core-minutes, more than the tests may take in CI, so it runs outside CI with `make proof-mismatch` (pytest -m mismatch), and this comparison is the one on record.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - part
     - um2
     - state
   * - compensation capacitor, 2 pF of sky130_fd_pr__cap_mim_m3_1 as two 22.21 um units
     - 987
     - sized
   * - eight slices
     - 4800
     - plan
   * - output and replica arrays with dummies
     - 3000
     - plan
   * - regulating amplifiers' compensation, 2 x 0.2 pF of sky130_fd_pr__cap_mim_m3_1, one 9.85 um unit each
     - 194
     - sized
   * - bias, regulating amplifiers, switches
     - 2000
     - plan
   * - guard ring, deep n-well and routing
     - 5000
     - plan
   * - total, against a limit of 30000
     - 16000
     -

The plan budgeted two 2 pF capacitors (2500 um2); the loop needs one. The areas are the drawn units without their spacing.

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
