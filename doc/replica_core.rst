Replica core
============

The replica core is the part of the channel that sets its copy accuracy. It holds the class-AB output devices MP and MN with their shift devices, and the P and N replica arrays that copy them into IOUT. The output gates (GP, GN), the shift-device gates (SP, SN) and the cascode gate lines (CP, CN) come from outside the cell. The WE amplifier, the bias block and the regulating amplifiers are later cells.

Each output device is an array of ten units. A constant-bias shift device sits between each array and WE, so the output drains XP and XN stay in a range that the replicas can follow. Each replica array holds ten units identical to the output units, each unit with its own cascode and a pair of steering switches. A regulating amplifier drives the cascode gate line of each polarity so that the drain of the centre replica unit (YP, YN) equals XP (XN). The other units follow because they match. The P replica sources into IOUT and the N replica sinks from it, so IOUT carries the difference, which is the copy of the sensor current in both directions.

Sizes and the reasons for them are in doc/sizing.rst.

Ports
-----
.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply and ground
   * - WE
     - working electrode, the drains of both shift devices
   * - IOUT
     - replica output, held at 0.75 V by the ADC input
   * - RANGE
     - low for 1:1, high for 10:1
   * - GP, GN
     - gates of MP and MN and of their replicas
   * - SP, SN
     - shift-device gates
   * - CP, CN
     - cascode gate lines, driven by the regulating amplifiers
   * - XP, XN
     - output drains (MP and MN side of the shift devices)
   * - YP, YN
     - drains of the centre replica units

Steering
--------

With RANGE low, all ten replica units of each polarity feed IOUT and the copy is 1:1. With RANGE high, only unit 0 of each polarity feeds IOUT and the other nine feed the dump node (VSS for P, VDD for N), so the copy is 10:1. Unit 0 sits at the centre of its common-centroid array and its drain is the port YP (YN), which the regulating amplifier holds at XP (XN) at both ratios.

.. list-table::
   :header-rows: 1

   * - switch
     - device
     - gate, units 1 to 9
     - gate, unit 0
   * - P to IOUT
     - pfet_01v8_lvt
     - RANGE
     - VSS
   * - P to VSS
     - pfet_01v8_lvt
     - RANGEB
     - VDD
   * - N to IOUT
     - nfet_01v8_lvt
     - RANGEB
     - VDD
   * - N to VDD
     - nfet_01v8_lvt
     - RANGE
     - VSS

Layout
------

layout/replica_core.tcl draws the cell in Magic with the kit's transistor generators, and ``make layout`` writes build/gds/replica_core.gds. The P half (in its n-well) lies above the N half. Each half holds one common-centroid array of its 10 output and 10 replica units, with the switch row, the shift device and the inverter beside it.

Each unit's two fingers are placed point-symmetrically about the array centre, so every unit has its centroid there. The array has two unit rows, the inner row being the outer row reversed and shifted by half a column. Unit 0 of the replica is the pair next to the centre. M stands for an output unit, R for a replica unit and D for a dummy in the map of the P array below, and the N array mirrors it below the cell's middle.

.. code-block:: text

   outer dummy row   D D D ... (22 fingers)
   outer unit row    D M9 R8 M7 R6 M5 R4 M3 R2 M1 R0 M0 R1 M2 R3 M4 R5 M6 R7 M8 R9 D
   routing channel   VDD, XP, YP, DP1 to DP9 on metal2 tracks
   inner unit row    D R9 M8 R7 M6 R5 M4 R3 M2 R1 M0 R0 M1 R2 M3 R4 M5 R6 M7 R8 M9 D
   inner dummy row   D D D ... (22 fingers)

Dummies have the unit's size, with gate, source and drain tied to VDD (VSS on the N side). An n-tap ring (VDD) surrounds the P half and a p-tap ring (VSS) the N half, with tap strips between the arrays and the switch rows. Every port is labelled on metal in the top cell. The variable centre_width at the top of the script sets the width of the outer-row finger of the P replica's centre unit, so that the planted fault finger_widened changes one line of the layout.

Bench
-----

benches/replica_core.sp runs on the extracted cell, one polarity at a time. A bench current source forces the sensor current out of WE, a bench amplifier drives the active output gate so that WE stays at its setpoint, and the other output gate is held at its rail. Two more bench amplifiers hold YP at XP and YN at XN through CP and CN. IOUT is held at 0.75 V and RANGE selects the ratio. The shift-device gates are biased as the bias block will bias them, each by one finger of its shift device as a diode at 0.5 uA. These sources are in benches/replica_core.inc, which benches/devices/replica_core_edges.spice includes as well.

.. list-table::
   :header-rows: 1

   * - bench amplifier
     - input
     - output
     - gain
   * - follower
     - WE - VSET
     - GP (sourcing) or GN (sinking)
     - 1000
   * - P regulator
     - XP - YP
     - CP
     - 10000
   * - N regulator
     - XN - YN
     - CN
     - 10000

Each bench amplifier is a transconductance into 1 MOhm, centred at VDD/2, with soft diode clamps to the rails. The sign-off runs ngspice in its HSPICE compatibility mode for sky130, in which every point of a dc sweep is solved as a new operating point from the device start values, not from the point before. The first bench amplifiers were tanh sources, which are flat beyond +-75 uV of input (regulators) and +-0.75 mV (follower), so Newton flipped them between the rails and gmin stepping was needed at every point. The clamped amplifiers have the same gain inside the rails and keep a slope beyond them, so most points converge directly. At tt on the extracted cell, 34 of the 132 points still step gmin (59 on the schematic), and a bench that never steps gmin is listed as a miss in tests/test_replica_core_bench.py.

The sensor current is swept at five points per decade, 100 nA to 10 uA at ratio 1 and 1 uA to 100 uA at ratio 10, in both directions, with WE at 0.25 V, VDD/2 and VDD - 0.25 V. benches/replica_core.py reads the data and prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - error_pct
     - worst of abs(I_OUT x ratio / I_WE - 1) x 100 over all points
   * - we_offset_mv
     - worst distance of WE from its setpoint, which the follower's finite gain leaves

The post script fails when the data is missing, unreadable or does not cover every ratio, direction, setpoint and current. Its figure was compared with a hand calculation on tests/cases/replica_core_12_10.spice, whose replica units have six fingers against five in each output unit. The copy is then 12/10 of the sensor current, and the bench reads 20.0 % at tt.

Sign-off results
----------------

The figures below come from the sign-off run that .ci/run made on a clean clone of commit 8cfd761 (2026-12-20), on the netlist extracted from the layout. The row replica_core_error (at most 2 %) holds at every corner, and drc, lvs and pex pass. Each bench run took the time in the last column, read from its run folder, with eight runs sharing eight cores.

.. list-table::
   :header-rows: 1

   * - corner
     - error_pct (%)
     - finger_widened (%)
     - bench run (s)
   * - tt
     - 0.0119
     - 4.93
     - 20
   * - ss_cold_low
     - 0.0126
     - 3.69
     - 31
   * - ss_hot_low
     - 0.0450
     - 5.22
     - 18
   * - ff_cold_high
     - 0.0113
     - 4.35
     - 35
   * - ff_hot_high
     - 0.0352
     - 5.65
     - 16
   * - sf
     - 0.0120
     - 4.36
     - 18
   * - fs
     - 0.0099
     - 5.53
     - 19

The third column is the same row with the planted fault finger_widened, whose centre P replica unit has one finger 10 % wider. Rounded to three decimals, each error_pct equals the figure that the earlier tanh bench amplifiers gave on commit d934b14, which took about 7 minutes per corner. In .ci/run, layout and sign-off took 160 s on 8 cores with the fault and the 30 mismatch samples, against 871 s for the earlier sign-off without the samples. The cell measures 69.96 um by 78.31 um (5478 um2) and carries 912.5 fF of extracted wiring capacitance.

Mismatch
--------

The stretch row replica_core_error_mc runs the same bench on 30 mismatch samples at tt with the sign-off's fixed seeds. In the run above, the worst error of a sample ranged from 1.08 % to 10.67 %, with a mean of 5.40 % and a standard deviation of 2.33 %. The row's figure, the mean plus three standard deviations, is 12.40 % against 2 %, so the row is missed. The worst point of 24 samples is at ratio 10 and 1 uA, where the centre unit alone feeds IOUT, and that of the other 6 at ratio 1 and 100 nA. The row gates nothing. Dynamic element matching of the replica units is expected to bring it down.

Wiring resistance
-----------------

The sign-off extracts wiring capacitance only (parasitics "c"), so its extracted run checks the drawn devices and their connections but not the wiring resistance. An extraction with resistance (parasitics = "rc" in a copy of signoff/channel.toml) gives 12,200 resistors. With the clamped bench amplifiers, the bench ran on it at tt in 1325 s on commit 8cfd761, outside CI, and read an error_pct of 0.108 % at ratio 10, 100 uA and WE at VDD - 0.25 V, against 0.012 % without resistance. The row still holds there, but resistance is now the largest systematic term at full scale.

A hand estimate gives half of that increase. In the 10:1 range at 100 uA, about 200 uA leaves each array through its source track, a metal2 line 1 um wide and 70 um long that is fed from both ends. Its largest drop, at the centre, is I R / 8 = 0.22 mV, and the output units see 2/3 of that on average. The centre replica unit's source-gate voltage therefore differs by about 0.07 mV from the mean of the output units, which moves the copy by about 0.05 % at the unit's gm/ID of 6.7 per volt at 10 uA (benches/devices/unit_gm_over_id.spice). The estimate counts the source track only, and leaves out the rest of the supply and drain wiring that the extraction includes.
