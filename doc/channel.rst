Channel schematic
=================

The channel is one potentiostat channel: a unity-gain WE amplifier whose class-AB output devices are copied into IOUT by 1:1 and 10:1 replica mirrors. cells/channel.spice holds its schematic, which `finch netlist` generates from the sizes in build/size/channel.json (doc/netlist.rst). Every device is a sky130_fd_pr__nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt or cap_mim_m3_1, and the cell holds no ideal element. Sizes and figures below are those of cells/channel.spice as of commit 7293c5b, which later commits leave unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.5 V supply and ground
   * - VSET
     - input
     - WE setpoint, the non-inverting input gates of every slice and the gates of the switch control's replica
   * - WE
     - inout
     - working electrode: the drains of both shift devices and the compensation capacitor
   * - SENSE
     - input
     - inverting input gates of every slice only, tied to WE outside the cell
   * - IOUT
     - output
     - replica of the WE current divided by the ratio, into a node held at 0.75 V
   * - IBIAS
     - input
     - 100 nA into the NMOS master of the bias part
   * - SLICE_2, SLICE_1, SLICE_0
     - input
     - active slices minus one; slice k conducts when k is at most SLICE
   * - RANGE
     - input
     - low selects 1:1, high 10:1

The sensor current is positive out of WE. Digital inputs swing between VSS and VDD.

Parts
-----

.. list-table::
   :header-rows: 1

   * - subcircuit
     - instances
     - contents
   * - bias
     - xbias
     - NMOS master on IBIAS, PMOS master, one branch for each bias line, the diode stacks of the control pairs and the shift-device gate chains
   * - slice
     - xslice0 to xslice7
     - native and low-threshold input pairs, tail source and tail switch, the native pair's series switches and sn pull-up, folded cascode with its NMOS mirror, floating control pair, and the links and pulls that disable the slice
   * - output
     - xoutput
     - MP and MN arrays of ten units with the shift devices SP and SN to WE
   * - replica
     - xreplica
     - P and N replica arrays of ten units, one cascode and two steering switches per unit, the gate cut of units 1 to 9 with its pulls, and both regulating amplifiers
   * - control
     - xcontrol
     - SLICE decoder, RANGE logic with the slow close of the gate cut, and the switch control of the native pair
   * - channel
     - top
     - the parts and the compensation capacitor, two MIM units from WE to so

.. list-table:: Channel-level nets
   :header-rows: 1

   * - net
     - function
   * - vbp, vbn
     - gates of the floating control pairs, from the diode stacks
   * - vbfp, vbcp
     - gates of the folding sources and of the PMOS cascodes
   * - vbt, vbcn
     - gates of the tail sources and of the NMOS cascodes
   * - vsw
     - tail-switch gate level, which the switch control passes to hold while the native pair is in use
   * - vsp, vsn
     - gates of the shift devices
   * - gp, gn
     - output gate lines
   * - so
     - NMOS cascode source of the output branch of every slice, the compensation capacitor's return
   * - xp, xn
     - output drains, which the regulating amplifiers copy onto the centre replica units
   * - swg, hold
     - gates of the native pair's series switches (low closes them) and of the tail switches
   * - en0 to en7, enb0 to enb7
     - slice enables
   * - steer, steerb, cutp, cutn, pullp, pulln
     - steering switch gates, gate-cut switch gates and pull gates

Amplifier
---------

Each slice is one eighth of the first stage of the sizing core (doc/sizing.rst): a native nfet_03v3_nvt pair (2 x 5/0.5 um) for the lower part of the window and an nfet_01v8_lvt pair (2 x 2/0.5 um) for the upper part share a tail source (3 x 2/4 um on vbt), with a tail switch (4 x 2/0.5 um) that hands the tail to the upper pair near mid-supply. Both pairs fold into pfet folding sources (8 x 5.6/4 um) and PMOS cascodes (4 x 5.6/2 um), and the output branch ends in an NMOS cascode (16 x 2/1 um) over a mirror (2 x 2/4 um). The floating control pair (5.6/1 um pfet, 2/1 um nfet) sits between GP and GN in each slice.

The output stage has ten MP units of two 5.6/2 um fingers and ten MN units of three 2/2 um fingers. MP drains into XP and MN into XN, and the shift devices SP (12 x 5.6/0.5 um) and SN (8 x 2/0.5 um) join them to WE. The compensation capacitor is two 22.21 um MIM units (2 pF at typical) from WE to so.

Replica side
------------

Each replica array holds ten units identical to the output units. Unit 0, at the centre, sits on GP (GN) and feeds IOUT at both ratios. Units 1 to 9 sit on the cut gate lines, which a series switch (5.6/2 um pfet, 2/2 um nfet) joins to GP (GN) at 1:1 and a 0.42/2 um pull holds at the rail at 10:1. Every unit has its own cascode and two steering switches, one to IOUT and one to the dump (VSS for the P units, VDD for the N units). A two-stage regulating amplifier per polarity holds the centre unit's drain at XP (XN) by driving the cascode gate line, compensated by one 9.85 um MIM unit.

Switch control
--------------

The switch control opens the native pair's series switches while the pair still has drain room, and closes them again with hysteresis. A replica of half a slice sets the trip. Its tail (five stacked 2/4 um nfets on vbt) feeds an upper-pair copy on VSET and two tail-switch copies on vsw in the slice's finger ratio, so the replica's native share follows the slices through the handover. Each tail-switch copy feeds a native device of the pair's length (4 x 5/0.5 um) with its gate on VSET. Native A draws from a copy of the folding node made by two stacked folding-source fingers on vbfp and a cascode copy on vbcp, which runs at about a tenth of the slice cascode's current density. That copy sits below the real folding node, so native A runs out of room while the pair still has about 0.1 V above VDSAT. Native B has its drain on VDD. Once native A runs out of room its source stops following VSET while native B's keeps rising.

A weak-inversion nfet pair compares the two native sources. The native A side has 12 fingers against 2 while the switches are closed and 6 against 2 while they are open, which sets the two thresholds and so the hysteresis. The six fingers that leave the comparison are steered to VDD, so the common source sees no step at a change of state. A second stage with a latching sink and a gate capacitor drives a Schmitt inverter, whose outputs (closed, opened) are the control's logic signals.

A driver moves swg with currents of a few nanoamperes from local diodes into the gates of the 16 series switches and the eight sn pull-ups, so both edges take more than 20 us. No limiter hangs on vbfp or vbt, because a limiter on vbfp kicked the folding-source line at every event and moved WE by up to 3 mV.

While the switches are open, the tail switches are off, so the whole tail of every slice flows in the upper pair and the cut pair carries nothing. Their gates take hold instead of vsw. Hold is an inverter supplied from vsw and driven by swg, charged through a mirror of a few nanoamperes, because a plain pass device took the charge of the eight tail-switch gates from the 100 nA vsw branch at once and dipped vsw by 0.1 V. Hold follows swg through its own thresholds, so the tail switches turn off before the series switches open and turn on after they have closed. A 0.42/1 um nfet in each slice, with its gate on swg, pulls sn up to VDD less a threshold while the switches are open.

The tail switches are turned off because a follower of VSET that held sn at its working level with the tail switches on would carry the native share of the tail, 8 x 300 nA times the share, which is 34 nA to 1.1 uA at the opening potentials, against 0.1 uA for the whole control. The same cut with the tail switches on would also take the native share out of the first stage and lose up to 45 % of its gm at the opening potential. With the tail switches off the first-stage gm changes by -3.0 to +1.2 % at the trips (design runs of first_stage_tb.spice with the control's slice lines).

tests/test_switch_control.py ramps VSET slowly across the trip on the channel, with the loop closed on 10 kOhm (seven slices) and then on 1 MOhm (two slices) and the counter electrode following VSET, at 0.1 mV/us near each trip (gear integration, time step at most 0.5 us). Every pass toggles the switches exactly once each way. Figures of the run on commit 584ea47:

.. list-table::
   :header-rows: 1

   * - corner
     - load (slices)
     - opens at (V)
     - switch limit (V)
     - closes at (V)
     - hysteresis (mV)
     - swg edge up, down (us)
     - WE move up, down (mV)
     - native VDS - VDSAT at opening (mV)
     - control supply closed, open (nA)
   * - tt
     - 10 kOhm (7)
     - 0.9699
     - 0.997
     - 0.9236
     - 46.3
     - 34.4, 44.0
     - 0.144, 0.279
     - 107.0
     - 53.5, 67.9
   * - tt
     - 1 MOhm (2)
     - 0.9683
     - 0.997
     - 0.9238
     - 44.5
     - 20.4, 25.2
     - 0.248, 0.335
     - 107.9
     - 53.5, 67.8
   * - ss_hot_low
     - 10 kOhm (7)
     - 0.8576
     - 0.900
     - 0.7963
     - 61.3
     - 37.5, 53.1
     - 0.376, 0.520
     - 115.5
     - 46.2, 61.4
   * - ss_hot_low
     - 1 MOhm (2)
     - 0.8559
     - 0.900
     - 0.7965
     - 59.4
     - 22.8, 31.2
     - 0.486, 0.524
     - 116.3
     - 46.2, 61.4
   * - ff_hot_high
     - 10 kOhm (7)
     - 0.8422
     - 0.864
     - 0.7976
     - 44.6
     - 35.8, 50.9
     - 0.186, 0.390
     - 110.3
     - 76.3, 80.3
   * - ff_hot_high
     - 1 MOhm (2)
     - 0.8407
     - 0.864
     - 0.7982
     - 42.5
     - 18.9, 26.4
     - 0.306, 0.386
     - 111.8
     - 76.1, 80.1

The requirements are an opening before the switch limit of the sizing report, at least 50 mV of VDS - VDSAT on the native pair at the opening, at least 20 mV of hysteresis, swg edges of at least 20 us, a WE move below 1 mV at each event and at most 0.1 uA for the control and the sn pull-ups. Every figure meets them but one. With two slices at ff_hot_high, swg rises in 18.9 us, a listed miss of the test. The disabled slices' folding nodes are pulled to VSS, so their series switches stay off and load swg with less gate charge than enabled slices do, and the edge with two slices is about 40 % shorter than with seven. The control's supply current is the current into its VDD pins, summed from the model's channel and junction currents of every control device on VDD.

The opening lies 22 to 44 mV ahead of the switch limit, where the native pair still carries up to 46 % of the tail at ss_hot_low. Handing that share to the upper pair moves the first-stage gm by -3.0 to +1.2 % at the trips. Most of the WE move at a closing is a step of about 0.45 mV, because the native and the upper pair do not share the same systematic offset.

The tail node sn is not held at its working level while the switches are open, as the plan asks. It sits at VDD less an lvt threshold, 50 mV above the working level at ss_hot_low and 156 mV below it at ss_cold_low. The pair's tail is off at the closing, so the event still moves WE by less than 0.53 mV. Two more weaknesses are known from the review of the generated channel (doc/design_review.rst, R27 and R28). On 10 kOhm with seven slices, a fast setpoint step down across the trip and start-up with VSET low both leave the switches open for tens of microseconds, so WE is 28.7 mV (tt) and 229.7 mV (ss_cold_low) from VSET 20 us after the event (tests/test_setpoint_steps.py, listed misses). On 1 MOhm with two slices at ss_cold_low, start-up with VSET at 0.25 V is far slower, and WE stays well below VSET for much longer. Design runs of the control with thirty-sample mismatch at four corners opened every sample before the switch limit, but one sample at ss_cold_low had 14.7 mV of hysteresis and three of 80 toggled twice at one event. These runs are outside the tree.

Slice enables
-------------

A disabled slice is cut from every shared line that it would load, and its own copy of each line is pulled to the rail that turns its devices off.

.. list-table::
   :header-rows: 1

   * - shared line
     - link to the slice's copy
     - pull when disabled
   * - vbt, vbcn
     - nfet 0.42/2 um on en
     - nfet 0.42/2 um to VSS
   * - vbn
     - transmission gate of 0.42/2 um devices
     - nfet 0.42/2 um to VSS
   * - vbp
     - transmission gate of 0.42/2 um devices
     - pfet 0.42/2 um to VDD
   * - vbfp, vbcp
     - pfet 0.42/2 um on enb
     - pfet 0.42/2 um to VDD

vbp spans 0.08 V (ss_cold_low) to 1.12 V (ff_hot_high) and vbn reaches 1.0 V, so neither passes a lone nfet or pfet at every corner. Each pfet pull-up is the size of its pfet link, so every slice leaks the same into the shared line whether it is on or off. The folding nodes and the mirror gate of a disabled slice are pulled to VSS by 0.42/1 um nfets, so that its PMOS cascode stays off. The output branch reaches gp and gn through transmission gates (0.42/0.15 um nfet, 0.42/0.35 um pfet) and so through a 0.42/0.15 um nfet, which carry branch current and are therefore short. Without these links the junctions of six disabled slices cost 3.9 degrees of phase margin on the 1 MOhm load at ss_cold_low. The control pair of a disabled slice stays on gp and gn with its gates pulled off.

The SLICE decoder is one static gate per slice (NOR3, NOR2, AOI21, inverter, OAI21, NAND2 and NAND3 for slices 1 to 7), each followed by an inverter. Slice 0 is tied on and carries the same disable devices, so all eight slices load the lines alike. Every decoder pfet is 0.42/4 um and every nfet 0.42/1 um.

tests/test_slices.py reads MP's current at rest (VSET at VDD/2, no sensor current) with eight slices and with one at every corner. Figures of the run on commit 584ea47, against a limit of 5 %:

.. list-table::
   :header-rows: 1

   * - corner
     - eight slices (uA)
     - one slice (uA)
     - move (%)
   * - tt
     - 1.6195
     - 1.6199
     - 0.025
   * - ss_cold_low
     - 1.0056
     - 1.0059
     - 0.030
   * - ss_hot_low
     - 1.6085
     - 1.6087
     - 0.012
   * - ff_cold_high
     - 1.5769
     - 1.5772
     - 0.019
   * - ff_hot_high
     - 2.1592
     - 2.1575
     - 0.079
   * - sf
     - 1.3743
     - 1.3743
     - 0.000
   * - fs
     - 1.9137
     - 1.9136
     - 0.005

Seven disabled slices draw 118.5 nA at ff_hot_high, 16.9 nA each, almost all of it the leakage of their folding sources into the pulled-down folding nodes. The decoder draws at most 2.1 nA and the RANGE logic 5.1 nA there. With the switch control's 80.3 nA, the logic line of the supply budget reads about 0.21 uA at ff_hot_high with one slice, against the plan's 0.3 uA at 1:1 and 0.4 uA at 10:1. These logic figures come from design runs of the parts with the bias block (outside the tree), the switch control's from the test above.

RANGE logic
-----------

The RANGE logic buffers RANGE and drives the steering lines at once. The cut switches open fast and close slowly. Each closing edge is a current-starved stage, a 2/4 um nfet on vbt for cutp and a 5.6/4 um pfet on vbfp for cutn, into a MIM unit (12.3 um and 7.6 um). The nine cut gates of each side then charge from GP and GN at about 0.1 uA while the switch follows its gate. Each pull is a NAND (NOR) of the range signal and its own cut gate, with a starved stack in the pull-down (pull-up) that puts the gate's threshold close to the far rail. A pull therefore begins to close only once its cut gate is within about 0.3 V of the rail and the switch is off, so the order does not rest on delays. At a change to 1:1 the pulls are released within 30 ns, long before the switches conduct.

The stages are sized for the charge current rather than for the close slopes that the sizing core writes into channel.json (0.41 V/us for the P switch and 1.14 V/us for the N switch). Those slopes assume 0.24 pF and 0.09 pF for the nine cut gates of each side, where design runs of the RANGE logic read 0.32 pF and 0.28 pF, and at the written slopes the charge current reached 0.15 uA (P) and 0.39 uA (N). The cut gates now close at 0.25 to 0.43 V/us and reach the rail 4 to 5.4 us after the change, at tt, ss_cold_low and ff_hot_high. The sizing core's cut-gate capacitance, and with it the GP, GN and WE moves of its report, is therefore low by up to three times on the N side.

.. list-table::
   :header-rows: 1

   * - line
     - at 1:1
     - at 10:1
     - drives
   * - steer
     - VSS
     - VDD
     - gates of the P steering switches to IOUT and of the N steering switches to the dump, units 1 to 9
   * - steerb
     - VDD
     - VSS
     - gates of the P steering switches to the dump and of the N steering switches to IOUT, units 1 to 9
   * - cutp, cutn
     - VSS, VDD
     - VDD, VSS
     - the P and N cut switches
   * - pullp, pulln
     - VDD, VSS
     - VSS, VDD
     - the P and N pulls

Devices
-------

Widths are those of one finger. The counts are fingers, per slice for the slice and in all for the other parts.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - kind
     - W/L (um)
     - fingers
   * - slice
     - native input pair (n1, n2)
     - nfet_03v3_nvt
     - 5/0.5
     - 2 each
   * - slice
     - upper input pair (u1, u2)
     - nfet_01v8_lvt
     - 2/0.5
     - 2 each
   * - slice
     - tail source (t), tail switch (sw)
     - nfet_01v8_lvt
     - 2/4, 2/0.5
     - 3, 4
   * - slice
     - series switches (s1, s2)
     - pfet_01v8_lvt
     - 5.6/1
     - 1 each
   * - slice
     - folding sources (f1, f2), PMOS cascodes (c1, c2)
     - pfet_01v8_lvt
     - 5.6/4, 5.6/2
     - 8 each, 4 each
   * - slice
     - NMOS cascodes (k1, k2), mirror (m1, m2)
     - nfet_01v8_lvt
     - 2/1, 2/4
     - 16 each, 2 each
   * - slice
     - control pair (mcp, mcn)
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 5.6/1, 2/1
     - 1 each
   * - slice
     - sn pull-up (h), disable links and pulls
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.42/0.15 to 0.42/2
     - 1 each, 23 devices
   * - output
     - MP, MN
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 5.6/2, 2/2
     - 10 x 2, 10 x 3
   * - output
     - shift devices SP, SN
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 5.6/0.5, 2/0.5
     - 12, 8
   * - replica
     - P and N units
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 5.6/2, 2/2
     - 10 x 2, 10 x 3
   * - replica
     - unit cascodes, steering switches
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 5.6/0.5, 2/0.5
     - 1 a unit and side each
   * - replica
     - cut switches, pulls
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 5.6/2 and 2/2, 0.42/2
     - 1 each
   * - replica
     - regulating amplifiers (input pairs lvt 2/2 on the P side, native 5/0.9 on the N side), compensation
     - all three, cap_mim_m3_1
     - as channel.json replica.regulator_p and regulator_n
     - 9.85 um unit each
   * - bias
     - NMOS master, PMOS master, branches, stacks, references, shift-device gate chains
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2/4 and 5.6/8 masters
     - as channel.json bias
   * - control
     - SLICE decoder
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.42/1, 0.42/4
     - 50 devices
   * - control
     - RANGE logic
     - nfet_01v8_lvt, pfet_01v8_lvt, cap_mim_m3_1
     - 0.42/0.5 to 0.42/2, sources 2/4 and 5.6/4
     - 27 fets, MIM units of 12.3 and 7.6 um
   * - control
     - switch control
     - all three
     - natives 5/0.5, replica and comparator 2/0.5 to 2/4 and 5.6/2 to 5.6/4, logic 0.42
     - 51 devices
   * - channel
     - compensation capacitor
     - cap_mim_m3_1
     - 22.21 um square
     - 2 units

The SLICE decoder's, the RANGE logic's and the switch control's sizes are in the ``[logic]`` tables of designs/channel.toml, which `finch size` copies into channel.json. Every pfet that can be off with its source at VDD is 0.42 um wide and at least 1 um long, but for the analog devices of the switch control at table widths. Of these, the second-stage load of its comparator (xp3, 5.6/2 um) is off with its source at VDD while the switches are open, and its leakage at ff_hot_high is part of the control's 80.3 nA.

Proof on the generated channel
------------------------------

The sizing core's predictions are being compared with runs of cells/channel.spice itself: the supply current at both ratios with two and eight slices, the first-stage gm at three WE potentials, the loop on the three loads at both ratios, the copy error at 100 nA and 10 uA (1:1) and 10 uA and 100 uA (10:1), and the loop at each load's worst predicted condition. That module is not in CI yet, because every operating point of the channel needs gmin stepping (10 to 20 s of CPU each) and a corner's deck took 2 to 9 minutes of CPU. A first run at tt, ss_cold_low and ff_hot_high (cells/channel.spice of commit 7293c5b) passed 119 of 136 checks. At tt every figure agreed within its tolerance: the supply current read 0.92 to 0.96 of the prediction, the first-stage gm 0.996 to 1.005, and the unity-gain frequency 0.83 to 1.07.

.. list-table:: Misses of the first run
   :header-rows: 1

   * - figure
     - corner
     - predicted
     - channel
   * - supply gain at 10 kHz, every load and ratio
     - ff_hot_high
     - -77.5 to -80.7 dB
     - -63.7 to -69.9 dB
   * - phase margin, 1 MOhm, 1:1 and 10:1
     - ss_cold_low
     - 69.6, 84.3 deg
     - 55.4, 71.4 deg
   * - unity-gain frequency, Randles cell, 1:1 and 10:1
     - ss_cold_low
     - 155.5, 243 kHz
     - 107.6, 164.9 kHz
   * - copy error at +-100 nA, 1:1
     - ff_hot_high
     - +-0.085 %
     - +-0.12 %
   * - phase margin at the worst predicted condition, 10 kOhm (WE 0.25 V, 10:1)
     - ff_cold_high
     - 54.9 deg
     - 49.2 deg
   * - phase margin at the worst predicted condition, 1 MOhm (WE 0.787 V, +0.5 uA, 1:1)
     - ff_cold_high
     - 56.0 deg
     - 39.5 deg

The margins in these notes are taken with no sensor current or with the current that 0.5 V across the load drives, and with more current the channel oscillates: on 1 MOhm with two slices from a few microamperes (tt), on 10 kOhm with seven slices at 10:1 near 100 uA in either direction (tt, ss_cold_low), and after a RANGE change under current on 1 MOhm. The local loop from WE through the compensation capacitors into so and back through the gate lines and the output devices becomes unstable as the output stage carries current, which a return ratio at SENSE does not show, so the channel misses the replica error row and, with 39.5 degrees on 1 MOhm at ff_cold_high, the 45-degree phase margin row as well.

Two copy cases at -10 uA at ss_cold_low read -99 % and +21 % after their operating points fell back to a transient, so they say nothing about the copy yet. The supply-gain misses at ff_hot_high are those of the amplifier bench (doc/sizing.rst). On 1 MOhm the channel keeps 11 to 16 degrees less margin than the amplifier bench, which has no shift devices, no real regulating amplifiers and no disabled slices on the gate lines.

The generated channel must keep 50 degrees at each load's worst condition, and it does not. Raising the model's required excess (loop.model_margin_excess_deg in designs/channel.toml) from 4.8 to 16.5 degrees makes `finch size` choose four slices on 10 kOhm, one on 1 MOhm and five on the Randles cell, for 4.5, 6.0 and 3.4 dB less loop gain at 10 kHz at tt and a least predicted rejection of 53.3 dB. That change is not taken yet.
