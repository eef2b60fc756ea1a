Design review
=============

The channel plan had a design review before any design work. A second reading of the plan followed, then a review of the first cell as built, one of the plan as changed after it, one of the sizing plan for the steps after the output stage, one of the sized loop and the generator plan, one of the sized replica side, and one of the generated channel. Each finding below came with a failing case. The fixes of the plan's reviews stand in the plan, and those of the replica side's review in the sizing core. The fixes of the generated channel's review are not built yet, and its cases stand as listed misses. The last column names the test or run that covers the finding in this tree, or the later step that adds it. A pending key refers to a row of signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - At ss_cold_low with +100 uA at the upper window edge and ratio 10, the floating control holds the MP gate above about 0.5 V, where an MP of W/L = 20 carries only 36 to 65 uA at 0.15 V, so WE is dragged and no window is found.
     - serious (headroom, replica_error)
     - Gate floor in sizing step 1, MP W/L of 40 to 56, output quiescent current about 2 uA.
     - MP is drawn at W/L = 56 and carries 99 uA at the floor (benches/devices/output_on_ss.spice). The sizing core computes the floor from the least idle MN current and checks the MP drive from it at ss_cold_low (build/size/report.md, doc/sizing.rst), and tests/test_sizing.py holds a drive just past the best candidate's figure, which must fail. The headroom bench at ss_cold_low comes with the channel (channel:spec:headroom).
   * - D2
     - The quiescent current budget counted the P and N replicas twice, although they are in series through IOUT.
     - budget error
     - Budget recounted to 11.8 uA.
     - The iq bench at every corner, with the channel (channel:spec:quiescent_current).
   * - D3
     - At tt, ratio 10 and +100 uA, the regulated replica unit dumps to VSS while the IOUT unit drains to 0.75 V, so the IOUT unit's drain sits 9 to 32 mV off XP and the copy is 2 % to 19 % low.
     - serious (replica_error)
     - Regulate the centre unit, which feeds IOUT at both ratios.
     - The replica core's centre unit drain is YP (YN), which the replica_core bench holds at XP (XN). Row replica_core_error covers ratio 10 up to 100 uA at the upper edge at all seven corners after extraction. The sized regulating amplifiers hold the centre unit, and the replica bench (build/size/replica_tb.spice) reads the copy at 10:1 and 100 uA at both window edges at tt, ss_cold_low and ff_hot_high within 0.003 % (tests/test_replica_proof.py).
   * - D4
     - At ff_hot_high, ratio 1 and +-100 nA, ten off pfet_01v8_lvt N dump switches with their source at VDD leak 5.4 nA into IOUT (5.4 %).
     - serious (replica_error)
     - N dump switches are nfet_01v8_lvt, and no pfet_01v8_lvt that can be off with its source at VDD may reach WE, IOUT or a folding node.
     - Row replica_core_error at ratio 1, +-100 nA, ff_hot_high, after extraction. The sizing core counts the off N dump switches (nfet_01v8_lvt) in the copy error at every corner, and the replica bench at ff_hot_high reads 1:1 at +-100 nA within 0.013 percentage points of the prediction (tests/test_replica_proof.py).
   * - D5
     - Tables at two unit widths against the kit's width bins: pfet_01v8_lvt at tt, L = 1 um and VSG = 0.4 V carries 99, 63 and 35 nA/um at W = 0.8, 2 and 20 um, so weak-inversion predictions miss by 1.8 to 2.8 times.
     - moderate (proof tests)
     - One finger width per device type, tables at exactly that width, sizing by finger count, other widths refused.
     - The replica core uses 5.6 um pfet and 2 um nfet fingers only (doc/sizing.rst). The tables are swept at exactly these widths and 5 um for nfet_03v3_nvt, and tests/test_tables_lookup.py asks for a width of the next bin of each device, which the look-up refuses.
   * - D6
     - On the 1 MOhm load at ss_hot_low, plain Miller capacitors to the output gates let VSG of MP see 96 % of the ripple at 10 kHz, and the margin allows two slices, giving 38 dB.
     - serious (psrr)
     - Indirect compensation through the cascode sources, and a slice choice that checks a predicted rejection of at least 43 dB.
     - The psrr bench on load 2 at ss_hot_low and the sizing prediction, with the channel (channel:spec:psrr).
   * - D7
     - A control PMOS twice too wide gives about 11 uA, because the control pairs are in parallel and share the diode stacks, so class_ab_missized is not caught.
     - serious (faults)
     - Plant the control PMOS of every slice ten times too wide (about 19 uA), after the sizing core predicts the faulted current above 18 uA.
     - The sizing core predicts the supply current with every control PMOS ten times too wide at every corner (least 19.4 uA at 1:1, doc/sizing.rst), and tests/test_sizing_proof.py compares the faulted quiescent current with the output stage bench. The fault entry comes with the slices (finch:fault:class_ab_missized).
   * - D8
     - The aggressor alone took 87 s for 300 us, and with about 370 extracted transistors a psrr run takes 10 to 15 minutes.
     - serious (CI time)
     - Short psrr form in CI, the 300 us form outside it, one run timed on the first extraction.
     - .ci/run prints the time of the tests and of layout and sign-off. The psrr bench comes with the channel (channel:spec:psrr).
   * - D9
     - At tt, ratio 1 and 100 nA, each millivolt between XP and the replica drain moves the copy by 0.5 %, and no offset budget existed for the regulating amplifiers.
     - moderate (replica_error, mismatch row)
     - Regulation offset budgeted at 2 mV, the mismatch row measured and printed.
     - Case R9 below lowers the budget to 0.5 mV. The mismatch figure is predicted by the sizing core (41.5 % sigma at 100 nA, tt) and compared once with thirty samples of the replica bench (doc/sizing.rst). The transfer bench on the channel comes with step 4 (channel:spec:replica_error).
   * - D10
     - At ff_hot_high with VSET at VDD - 0.25 V, the idle native pair's source floats to the folding nodes and it conducts between them, costing 12 to 18 dB of first-stage gain.
     - moderate (headroom)
     - The idle pair's tail node is held at least 0.1 V below the folding nodes.
     - Shown insufficient by case R2 below. The headroom bench at ff_hot_high, with the channel (channel:spec:headroom).
   * - D11
     - At ff_hot_high an off folding source of a disabled slice leaks about 9 nA, 120 nA over seven slices, against 0.2 uA of branch current.
     - moderate (iq, loop gain)
     - Disabled slices cut by 0.42/2 um series switches.
     - iq and loopgain at ff_hot_high with one slice on, with the channel (channel:spec:quiescent_current, channel:spec:phase_margin).
   * - D12
     - At ff_hot_high an off 0.42/0.35 um pfet_01v8_lvt in the control logic leaks 0.14 uA, and 33 of them use up the current margin.
     - moderate (iq)
     - Logic devices at least 1 um long, their leakage counted in the budget.
     - The replica core's RANGE inverter is 0.42/1 um. The iq bench at ff_hot_high comes with the channel (channel:spec:quiescent_current).
   * - D13
     - Both tap kinds are drawn on one layer, so a check that finds any closed tap ring still passes on the n-well ring after the p+ ring is deleted.
     - moderate (faults)
     - The check requires a closed p+ ring (tap under psdm) outside the n-well ring, and the n+ ring alone is a case that must fail.
     - The guard ring check and its tests come with the amplifier layout (finch:fault:guard_ring_deleted).
   * - D14
     - sf and fs are sign-off corners, but the tables held only tt, ss and ff.
     - moderate (sizing)
     - Tables also at sf and fs, 45 sweeps in all.
     - The replica_core bench runs at all seven corners. The tables hold tt, ss, ff, sf and fs at -40, 27 and 85 C (45 sweeps, doc/tables.rst). The sizing report covers the seven corners (doc/sizing.rst).

Second review
-------------

These cases were found by reading the plan and the specification. Each was checked with the shortest run that could show it, where a run was possible before the channel exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - id
     - case
     - run and result
     - rule and status
   * - R1
     - WE is the channel's only output and the feedback to the inverting inputs is inside the cell, so a Tian probe at the WE pin sits between two one-ports and reads a loop gain of zero at every frequency.
     - No run: the result follows from the probe's equations for two one-ports.
     - The channel gets a port SENSE that feeds only the inverting input gates. The bench ties it to WE outside the cell and breaks the loop there, and the compensation capacitors stay on WE. The sizing core's loop model and build/size/amplifier_tb.spice break the loop at SENSE in this way (tests/test_loop_proof.py). The channel and its loopgain bench are not built yet (channel:spec:phase_margin).
   * - R2
     - At ff_hot_high with WE at VDD - 0.25 V, the idle native pair's tail held 0.1 V below the folding nodes has VGS near -0.05 V, above its threshold, so the pair conducts between the folding nodes.
     - benches/devices/nfet_03v3_nvt_idle_ff.spice: a 5/0.5 um device with its tail at 1.375 V carries 16.3 uA, against a working current of 50 to 100 nA. At L = 0.9 um it carries 17.5 nA. The 0.5 to 0.6 um model bin is steep.
     - Holds at L = 0.5 um. The idle pair is cut from the folding nodes by pfet_01v8_lvt series switches that open once the tail current has been handed over, and its tail is not pulled down. The sizing core sizes the slice with these switches and predicts 1.1 pA into each folding node through the open switches at ff_hot_high with WE at VDD - 0.25 V, against a limit of 2 nA (doc/sizing.rst, First stage). The headroom bench comes with the channel (channel:spec:headroom).
   * - R3
     - At ff and 85 C, MP must keep VSG at 0.2 V or more at half its quiescent current, and its leakage at VSG = 0 leaves too little room below 1 uA.
     - benches/devices/pfet_01v8_lvt_leak_ff.spice: the first-cut MP (ten units of 2 x 5.6/2 um) leaks 38 nA at VSG = 0 and needs 1.63 uA for VSG = 0.2 V. The case's own size (W/L = 40, L = 2 um) leaks 21 nA, not 68 nA, and needs 0.98 uA.
     - Holds for the first cut in a weaker form: the output quiescent current must be about 3.3 uA, or the class-AB control must keep 1.63 uA in the idle device. The sizing core takes the second way, with minima of 0.8 for MP and 0.2 for MN, and predicts 1.70 uA of output quiescent current at tt and a worst supply current of 11.9 uA with the plan's budget lines (doc/sizing.rst). With the slice sized, the folding source and the PMOS cascode above the MP gate keep 42 and 31 mV above VDSAT at ff_hot_high while the output sinks, against 50 mV; the report gives the lever and its cost (about 2.5 uA of supply), and the miss stands under channel:spec:quiescent_current. iq comes with the channel (channel:spec:quiescent_current).
   * - R4
     - loopgain and psrr name no WE potential. First-stage gm varies by 1.5 over the window, so both rows can pass at VDD/2 and fail at an electrode potential inside the window.
     - No run: the channel is not built.
     - loopgain runs at WE of 0.25 V, VDD/2 and VDD - 0.25 V and reports the worst. psrr runs at the potential where an AC sweep finds the least rejection, and the sizing core sizes the slice counts over the same potentials, which it does (doc/sizing.rst, Loop). The benches are not built yet (channel:spec:phase_margin, channel:spec:psrr).
   * - R5
     - A replica regulation loop that oscillates at 100 uA passes every row, because transfer and headroom are DC sweeps and psrr reads WE with no sensor current.
     - No run: the regulating amplifiers are not built. The replica_core bench holds the replica drains with ideal bench amplifiers and cannot show it.
     - The transfer bench also steps the sensor current across each range in a transient, in both directions and at the window edges, and error_pct fails unless IOUT settles within 2 %. Not built yet (channel:spec:replica_error).

Review of the first cell
------------------------

The replica core was built with its layout and sign-off, and its sign-off was run again from a clean clone with an empty HOME. These cases came from that cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R6
     - The iq row was written for ratio 1 only. At 10:1 the nine dumped units of each polarity still carry their share of the output quiescent current, so the first-cut replica core draws 1.91 uA at 1:1 and 2.67 uA at 10:1 at tt. With 3.3 uA of output quiescent current the channel would exceed 15 uA at 10:1.
     - serious (quiescent_current)
     - Row quiescent_current runs at ratios 1 and 10. At 10:1 the dumped units are turned off at their gates, and their drains stay steered to the dump.
     - The replica core as drawn does not cut the gates of its dumped units yet, because the gate cut is part of the channel. The sizing report predicts the supply current at both ratios and every corner with the gates cut (doc/sizing.rst). iq at ratio 10 comes with the channel (channel:spec:quiescent_current).
   * - R7
     - The DC sweeps of the replica_core bench fell back on gmin stepping at almost every point. The channel adds transfer, headroom and 30 mismatch samples of the same kind, which would not fit in the 60-minute CI.
     - serious (CI time)
     - Find why the Newton steps fail and fix the bench, with the same points and figures. The cause and the fix are in doc/replica_core.rst.
     - The sign-off on commit 8cfd761 ran the bench in 16 s to 35 s a corner on the extracted cell (doc/replica_core.rst, Sign-off results). tests/test_replica_core_bench.py fails when more than half of the dc points step gmin on the schematic at tt, and lists a bench that never steps gmin as a miss.
   * - R8
     - The specification's fault widens one finger, but the first patch widened both fingers of the centre unit.
     - moderate (faults)
     - tests/faults/finger_widened.patch widens exactly one finger of the centre P replica unit, in the schematic and in the layout. The copy at 10:1 is then expected to read about 5 % high.
     - [[fault]] finger_widened, which must fail spec:replica_core_error at every corner.

Review of the changed plan
--------------------------

A reader who had no part in the changes above read the changed plan and the first cell, and checked five cases with single-device and sub-circuit runs. None of the parts that these fixes touch is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - The 2 mV regulation offset budget was written for 2 uA of output quiescent current. At 3.3 uA with 0.25 V across MP, each millivolt moves the copy at 100 nA by 0.92 to 1.08 % (tt and ss_cold_low), so 2 mV on each polarity reads about 3.7 %.
     - serious (replica_error)
     - Offset budget of 0.5 mV, which the sizing core checks from the tables at every corner and WE potential. The regulating amplifiers are auto-zeroed if it cannot be met.
     - The sizing core sizes two-stage regulating amplifiers and computes their systematic offset from the tables at every corner, WE potential and current of both ratios: at most 8.1 uV (P) and 6.8 uV (N), costing at most 0.01 % at 100 nA with up to 0.64 %/mV there (doc/sizing.rst). tests/test_replica.py holds the 0.5 mV limit just past and just inside the chosen amplifier's offset. The replica bench reads both offsets at three corners within the floor of the proof (tests/test_replica_proof.py). The transfer bench at +-100 nA comes with the channel (channel:spec:replica_error).
   * - R10
     - At ff_hot_high the gate cut's off pull-up leaks 0.48 nA through a 0.42/2 um P series switch (about 79 kOhm), so the nine gates sit 36 uV high and the copy at 1:1 and 100 nA is 1.7 % low.
     - serious (replica_error)
     - The P series switch is one 5.6/2 um finger, which leaves 0.14 nA of error, and its leakage at 10:1 is counted on GP. The pull-up is 0.42/2 um or stacked.
     - The sizing core predicts the cut's error at 1:1 and 100 nA from the logic-width leakage tables: 0.093 % at ff_hot_high with one 0.42/2 um pull-up, within the 0.1 % before it stacks the pulls (doc/sizing.rst, tests/test_replica.py). The replica bench reads 1:1 at ff_hot_high within 0.013 percentage points of the prediction (tests/test_replica_proof.py). Transfer at ratio 1, +-100 nA, ff_hot_high, and loopgain at both ratios come with the channel (channel:spec:replica_error, channel:spec:phase_margin).
   * - R11
     - Raising the idle MN current from 1 uA to 1.65 uA raises the MP gate floor by 18 mV at ss_cold_low, so MP needs 0.22 V for 100 uA and the headroom reaches about 0.52 V.
     - serious (headroom)
     - The floor is computed from the chosen idle current. The control's minima may differ by polarity, or MN is made wider (twice the W/L gives 0.464 V at 1.65 uA).
     - The sizing core computes the floor from the least idle MN current that the control's minimum allows (0.455 V at ss_cold_low with 0.2 of the quiescent current), and the minima differ by polarity (doc/sizing.rst). The headroom bench comes with the channel (channel:spec:headroom).
   * - R12
     - Closing the gate cut while current flows joins about 1.7 pF held at the rail to GP. GP rises 0.19 V at tt and 3 uA (0.33 V at ss_cold_low and 10 uA), which nearly turns MP off for 0.3 to 0.5 us.
     - moderate (range change)
     - The cut gate line is precharged from a copy of the output gate voltage, or the switch is closed slowly. Transfer changes range while current flows, and loopgain runs at both ratios.
     - The switch is closed slowly: the sizing core sets its gate slope (0.41 V/us) so that the cut line draws at most 100 nA from GP, and predicts from the loop model a GP move of at most 6.8 mV (10 kOhm), 6.7 mV (1 MOhm) and 54 mV (Randles cell) with 1 uA and 10 uA flowing, against 86 to 305 mV for joining at once (doc/sizing.rst). The tables give the cut gates at 0.24 pF, not 1.7 pF, because they are off. The gate drive is designed with the control logic in the generator step. Transfer with range changes at 1 and 10 uA in both directions, and loopgain at both ratios, come with the channel (channel:spec:replica_error, channel:spec:phase_margin).
   * - R13
     - With three source-bulk points and linear interpolation, an nfet_01v8_lvt at tt and VGS = 0.5 V falls from 0.724 uA to 0.076 uA between 0 and 0.6 V, and the look-up at 0.3 V reads 0.40 uA against 0.229 uA.
     - moderate (proof tests, iq prediction)
     - At least five source-bulk points from 0 to 1.2 V, and interpolation in log(ID) and in quantities per unit of ID.
     - The tables hold seven source-bulk points (0 to 1.2 V in 0.2 V steps), and tests/test_tables_simulation.py repeats this case at VSB = 0.3 V, halfway between two of them. The look-up must agree with an ngspice operating point within 5 %.

Review of the sizing plan for the first stage, the loop and the replica side
----------------------------------------------------------------------------

After the output stage was sized, the plan gained the sized budget, hand estimates of the loop, the remaining sizing steps and a CI budget in core-minutes. A reader who had no part in these changes checked the cases below with small-signal models built from the tables at tt and with one transistor-level run of the aggressor.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - On the 1 MOhm load at tt with two slices (Gm1 of 7.4 uS) and 2 pF per compensation capacitor, the P-side capacitor returns to a PMOS cascode source that follows VDD and injects 2 pi f Cc times the ripple into the gate lines, so the rejection at 10 kHz reads 35.4 dB. With that node referenced to VSS it reads 57.4 dB.
     - serious (psrr)
     - Every compensation capacitor returns to a node referenced to VSS, and the loop model holds each capacitor with its reference rail.
     - The compensation capacitor returns to the NMOS cascode source of the output branch, and the loop model holds it there. The model predicts at least 55.3 dB at 10 kHz on every load, with 2 slices on 1 MOhm. The amplifier bench reads up to 5.9 dB more at tt, ss_cold_low and ss_hot_low and 5.4 to 14.3 dB less at ff_hot_high (doc/sizing.rst, Loop; tests/test_loop_proof.py, where the ff_hot_high cases are listed misses of the model). The psrr bench with the aggressor is not built yet (channel:spec:psrr).
   * - R15
     - The aggressor alone of the psrr bench takes 127 s of CPU against 90 core-seconds for a whole psrr run, and tables, tests and sizing were outside the CI budget.
     - serious (CI time)
     - The whole CI is budgeted at 110 core-minutes, CI builds only the 21 tables that the sizing reads, the sizing stays within a core-minute, and .ci/run prints the CPU time of each stage.
     - .ci/run prints the wall and CPU time of each stage and of the job, and builds the 21 tables (`make corner-tables`). `finch size` prints its CPU time on its last line. The psrr bench's first timing comes with the channel (channel:spec:psrr).
   * - R16
     - The 1.4 uA bias line already holds the two shift-device diodes at 0.5 uA each, IBIAS and the diode stacks, 1.247 uA in all, before the slices' references are counted.
     - moderate (budget)
     - The bias line is built up from its branches in the sizing report, with the shift-device gates at 0.1 to 0.2 uA a side.
     - The sizing report builds the bias block up from IBIAS and ten branches, with the shift-device gates at 100 nA a side: 1.24 uA at tt and 1.30 uA at ff_hot_high (doc/sizing.rst, Bias block). tests/test_first_stage_proof.py compares each branch and the bias supply with the first-stage bench.


Review of the sized loop and the generator plan
-----------------------------------------------

The sizing core's loop landed with its amplifier bench. Runs of copies of that bench found R17, and a reader who had no part in the changes that followed found R18 to R22. The fixes stand in the plan. The sizing core's part of R18, R20 and R21 is built, and the rest waits for the generator step and the channel's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - Nothing drives the native pair's series switches, and the amplifier bench holds them closed. At tt with WE at 1.25 V the loop gain at 10 kHz reads 22.4 dB against 38.6 dB in the model, and the supply-to-WE gain -7.8 dB against -59.2 dB.
     - serious (psrr, phase_margin, headroom)
     - A comparator inside the channel drives the switches.
     - A comparator in the generated channel's control part opens the switches from a replica of the native pair's drain room (doc/channel.rst, Switch control). tests/test_switch_control.py ramps VSET across the trip on cells/channel.spice at tt, ss_hot_low and ff_hot_high on 10 kOhm and 1 MOhm: one toggle each way, the opening 22 to 44 mV before the switch limit. Loopgain and psrr at VDD - 0.25 V come with the channel's benches (channel:spec:phase_margin, channel:spec:psrr).
   * - R18
     - At ss_hot_low a trip 0.15 to 0.2 V above VSW comes after the native pair reaches triode, and the supply-to-WE gain reads -39.4 dB at WE 0.985 V.
     - serious (psrr)
     - The trip is taken from a native replica under a copy of the folding source, saturation is checked across the whole window, and psrr reads both sides of the trip.
     - The sizing core checks every device above 1 % of its branch current at the 21 WE points and the handover in all three output states, and gives the native pair's switch limit at each corner in the report and channel.json (tests/test_first_stage.py; tests/test_first_stage_proof.py reads the pair's margin on the first-stage bench at the ss_hot_low limit). The loop model predicts the supply gain with the switches held closed at 0.90 V and 0.985 V, and tests/test_loop_proof.py compares it with the amplifier bench, three cases at 0.90 V listed as misses (doc/sizing.rst, Proof of the loop). The generated channel's comparator opens 22 to 44 mV before the switch limit at tt, ss_hot_low and ff_hot_high (tests/test_switch_control.py), and psrr on both sides of the trip comes with the channel's benches (channel:spec:psrr).
   * - R19
     - A switch event with the cut pair's tail left to fall moves WE by 74 mV with a 50 ns edge and 6.9 mV with a 5 us edge on 10 kOhm.
     - serious (replica_error)
     - The cut pair's tail is held at its working level, and the switch gates move in at least 20 us.
     - The generated channel turns the tail switches off through the hold line while the switches are open and pulls sn up, instead of holding sn at its working level, because a follower of VSET would carry the native share of the tail (doc/channel.rst, Switch control). tests/test_switch_control.py reads the WE move at each event (0.14 to 0.52 mV against 1 mV) and the swg edges (18.9 to 53.1 us against 20 us, the 18.9 us with two slices at ff_hot_high a listed miss). The VSET ramp of the headroom bench comes with the channel (channel:spec:headroom).
   * - R20
     - The limits file sets the capacitors low at the ff corners, while the model and the proof benches use the typical MIM, so the bench's margin on 10 kOhm at ff_cold_high falls from 49.8 to 46.5 degrees.
     - serious (phase_margin)
     - Each corner's capacitor setting in the model and the proof benches.
     - Every proof run builds its model header from the corner's process, resistor and capacitor files (tests/conftest.py), and the loop and regulation models take the MIM at each corner's setting from the kit's parameter files (tests/test_mim.py). The loop model must show the bench's 50 degrees plus the 4.8 degrees by which it has read high, so 10 kOhm runs seven slices, and tests/test_loop_proof.py runs the amplifier bench at each load's worst predicted condition and fails below 50 degrees (doc/sizing.rst, Loop). On the generated schematic the first runs of the channel proof read 49.2 degrees (10 kOhm) and 39.5 degrees (1 MOhm) at those conditions, so the rule is not met yet, and that module is not in CI yet (finch:proof, doc/channel.rst).
   * - R21
     - The 31.625 um square MIM of the loop exceeds the kit generator's 30 um, which Magic clamps with only a message, and LVS then fails.
     - serious (phase_margin, lvs)
     - The capacitor is a count of units no larger than 30 um on a side.
     - The sizing core draws every compensation capacitor as equal units no larger than the side that the kit's Magic script allows (tests/test_mim.py), writes them to channel.json and settings.spice, and the benches draw the same units (tests/test_loop_proof.py). The Hdl21 generator and the plain writer draw the same two 22.21 um units from channel.json (tests/test_netlist.py), and LVS of the channel covers the layout when it is drawn.
   * - R22
     - A headroom sweep from 0 to VDD and back with both signs is about 604 dc points, and the amplifier bench alone took 94 s of CPU at tt with gmin stepping at 603 of them.
     - moderate (CI time)
     - One dc sweep upward and a transient VSET ramp across the trip.
     - The headroom bench's CPU time in the CI log, with the channel (channel:spec:headroom).

Review of the replica side
--------------------------

The replica side landed with its bench (build/size/replica_tb.spice). A reader who had no part in it ran copies of that bench at conditions that the proof does not use, each ngspice run on one thread in HSPICE mode (38 runs, 19 core-minutes), and found R23 to R26. The bench's class-AB stand-in holds WE through a transconductance into GP, so for transients and loop gains the reader gave it a dominant pole and a load, and the WE figures of those runs depend on that stand-in.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - At tt with +10 uA, a change from 10:1 to 1:1 with RANGE and its complement ramped at the sized 0.41 V/us: each pull conducts while its series switch is half closed, so up to 1.54 uA flows from GN through the N pull and 0.42 uA from GP through the P pull, and GP moves 20 mV, GN 29 mV and WE 35 mV (64 mV at ff_hot_high, -10 uA). The slope is then worse than a 10 ns edge. The sizing core modelled the P side's charge only.
     - moderate (replica_error at range changes)
     - Break before make: the pulls are released with a fast edge before the switches ramp, and the switches open before the pulls close. The sizing core predicts both gate lines together. In the same copy this moved GP by 3.7 mV, GN by 2.9 mV and WE by 5.2 mV.
     - The sizing core predicts GP, GN and WE moves for both sides (at most 2.9, 4.2 and 0.73 mV on 10 kOhm) and writes the order and the two slopes to build/size/channel.json for the control logic (doc/sizing.rst, Gate cut). Transfer with range changes comes with the channel (channel:spec:replica_error).
   * - R24
     - With 0.1 pF of compensation the P regulation loop reads a phase margin of 51.9 degrees at ff_cold_high and a gain margin of only 5.4 dB at tt, its offset rings at about 2.8 MHz, and about 40 fF of wiring on the replica drain takes the margin below 45 degrees. The model read 54.7 degrees and had no gain margin.
     - moderate (replica_error after extraction)
     - A gain margin of 10 dB and 50 fF of wiring on the replica drain in the model, which then takes 0.2 pF.
     - tests/test_replica_proof.py compares both loops at four points at tt with a double-injection bench (build/size/regulation_tb.spice): the unity-gain frequency within 3 % and the phase margin within 1 degree. The gain margin is a listed miss of the model in all eight cases: 8.4 to 9.8 dB (P) and 11.6 to 14.6 dB (N) in the bench, so the P loop keeps less than 10 dB (doc/sizing.rst, Proof of the replica side; finch:proof).
   * - R25
     - The replica bench's stand-in swings WE from -0.01 V to 1.53 V in a transient with no step applied, so it cannot back a claim about transients.
     - minor (bench)
     - The replica bench is a DC bench, and the regulation bench an AC bench. Settling and range changes are judged by the transfer bench on the channel.
     - The transfer bench with the channel (channel:spec:replica_error).
   * - R26
     - With ngspice's default trapezoidal integration, IOUT alternates by 3.5 % from point to point for more than 25 us after a range change at tt while every node has settled, and reads 2.5 % 20 us after it. With gear integration the same case reads 0.000 %.
     - minor (replica_error, a false failure)
     - The transfer bench's transients use gear integration, or average IOUT.
     - The transfer bench with the channel (channel:spec:replica_error).

The same runs held at DC at all seven corners with 36 cases a corner (the bench's cases and 1 uA at both ratios): the worst copy error was -0.096 % (ff_hot_high, 1:1, 100 nA, WE 0.25 V, against -0.087 to -0.097 % predicted), 10:1 stayed within 0.003 % everywhere, the offsets within 9.9 uV (P) and 5.6 uV (N), the P cascode kept 47 mV above VDSAT at ss_cold_low (22 mV over its requirement, as predicted), and the bias block and the regulating amplifiers drew what the supply table gives within 0.01 uA. Sensor-current steps of a decade at both ratios settled within 2 % in 0.4 to 2.6 us. The reader did not run AC or transients at sf, fs or ss_hot_low (but one range change), range changes at 1 uA, the 1 MOhm and Randles loads, the real first stage or mismatch.

Review of the generated channel
-------------------------------

The generated channel (cells/channel.spice of commit 7293c5b) departs from the plan in one place: while the native pair's series switches are open, the tail switches are turned off through the hold line and sn is pulled up to VDD less a threshold, instead of a follower of VSET holding sn at its working level (doc/channel.rst, Switch control). A reader who had no part in the switch control, the slice disable or the RANGE logic ran that schematic at conditions that their own benches did not use (decks with the loop closed on 10 kOhm or the Randles cell, gear integration, one thread, 14 runs) and found R27 to R29.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - VSET steps in 1 us from VDD - 0.25 V to 0.25 V on 10 kOhm. The switches are still open and the tail switches off, so the low-threshold pair carries the whole tail at 0.25 V and runs out of room until the comparator decides (20 to 40 us) and swg has fallen at its limited slope. WE sits 28.6 mV above VSET at tt and 95.8 mV at ss_cold_low over 10 to 40 us after the step, and is back within 1 mV only after 114 us (tt). The step up leaves WE 14.7 mV low for 43 us at tt.
     - serious (headroom and replica_error during setpoint steps; no row steps VSET)
     - A second, coarse threshold on the room replica that closes the switches and drives hold to vsw without the slope limit when VSET is far below the closing trip.
     - tests/test_setpoint_steps.py, a listed miss: 28.7 mV 20 us after the step at tt.
   * - R28
     - Start-up with a 10 us supply ramp and VSET fixed: swg rises with VDD, so the switches come up open and the tail switches off whatever the decision. At ss_cold_low with VSET at 0.25 V, WE is 235 mV below VSET over 10 to 40 us and within 1 mV only 177 us after the supply is up.
     - moderate (headroom in the first 0.2 ms after power-up)
     - A power-on reset that holds the latch closed, swg at VSS and hold at vsw until the bias lines are up.
     - tests/test_setpoint_steps.py, a listed miss: 229.7 mV 20 us after the supply is up at ss_cold_low.
   * - R29
     - An operating point at tt with VSET 3 mV below the opening and a nodeset on the closed state finds a second DC solution: WE 1.2001 V, swg 1.18 V (neither rail), hold 0.105 V, 57.2 uA of supply and a dead loop (unity gain at 2 kHz).
     - to be settled (any bench that starts from an operating point near the trip)
     - A transient from the same start at tt (WE tied to SENSE, gear) leaves it: after 400 us WE is 0.8 mV from VSET with swg at VDD and hold at VSS, so the point is an unstable solution of the latch and the driver, not a state the channel holds. Benches near the trip must set the state, as the switch-control test does with its stored start points.
     - tests/test_switch_control.py starts every run from a stored operating point of its own bench. The psrr bench's potential search comes with step 4b (channel:spec:psrr).
   * - R30
     - WE oscillates with sensor current, on 1 MOhm (two slices) from a few microamperes at tt and on 10 kOhm (seven slices) near 100 uA at 10:1.
     - serious (replica_error, phase_margin)
     - Not settled.
     - The transfer and loopgain benches (channel:spec:replica_error, channel:spec:phase_margin).

