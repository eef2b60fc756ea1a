gm/ID tables
============

FINCH sizes every device from gm/ID tables of one finger, swept by ngspice at each process corner and temperature of the specification. The tables are generated data. They are written to build/tables/ and never committed.

Devices and grid
----------------

The kit's models are binned by finger width, and the current density at a fixed VGS changes by up to 2.8 times between bins (finding D5 of doc/design_review.rst). Each device is therefore tabled at one finger width only, and devices are sized by finger count.

.. list-table::
   :header-rows: 1

   * - device
     - finger width (um)
     - lengths (um)
     - VGS (V)
   * - nfet_01v8_lvt
     - 2
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4
     - 0 to 1.58
   * - pfet_01v8_lvt
     - 5.6
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8
     - 0 to 1.58
   * - nfet_03v3_nvt
     - 5
     - 0.5 to 0.9 in 0.05 steps
     - -0.5 to 1.58

The two low-threshold widths are those of the replica core. The native device has 5 um fingers because that width lies inside the model's widest bin (4 um to 101 um), 1 um clear of its lower edge, so process shrink of the drawn width never moves it into the next bin. The lower input pair needs tens of micrometres per side, which five to twenty fingers give. Every length that the replica core uses (0.5, 1 and 2 um) is tabled.

VGS runs in 10 mV steps up to 1.58 V, just above the highest supply of 1.575 V. VDS runs from 0.05 V to 1.6 V in 50 mV steps, and VSB from 0 to 1.2 V in 0.2 V steps (seven points). The drain current vanishes at VDS = 0, where its logarithm has no value, so the grid starts at 50 mV. Every device is swept at tt, ss, ff, sf and fs and at -40, 27 and 85 C, which gives 15 tables per device and 45 in all. The pfet is tabled in magnitudes (VSG, VSD, VBS and the current out of its drain).

Sweeps
------

One ngspice deck builds one table. It places one instance per length and source-bulk voltage on a common gate and drain, each with its own bulk source and a zero-volt source in its drain, and runs a nested DC sweep of VGS and VDS. The deck of a low-threshold device also holds one logic-width device per logic length (see Logic-width current below). ngspice starts with the sign-off's settings for sky130 (HSPICE compatibility mode, one thread), so the kit's scale and model bins apply exactly as in the sign-off runs. A sweep is read from ngspice's binary output, and a missing vector, a short vector, a non-finite value or a drain current that is not positive stops the build.

.. list-table::
   :header-rows: 1

   * - field
     - contents
   * - ID
     - drain terminal current (A), junction leakage included
   * - GM, GDS, GMB
     - small-signal conductances (S)
   * - VT, VDSAT
     - threshold and saturation voltage from the model (V)
   * - CGG, CGS, CGD, CDD
     - terminal capacitances (F), overlap and drain junction included

ngspice reports the overlap capacitances apart from the intrinsic ones, so CGG is the sum of cgg, cgso and cgdo, and CDD the sum of cdd, cgdo and capbd. The gate-bulk overlap is below 1e-20 F and is left out. A 1 MHz AC run of one device gives the same CGG from its gate current (tests/test_tables_simulation.py).

The sweeps keep ngspice's default gmin of 1 pS, as the sign-off runs do. It sits in parallel with the junctions, so no drain current in the tables falls below VDS x 1 pS (0.75 pA at 0.75 V). The floor is reached only at -40 C and at VGS near 0, far below any current that the channel biases a device at.

The sweeps run on as many workers as there are cores, each ngspice in its own run folder under build/tables/run/ with one thread. A line per finished sweep gives the count done and left, and the build ends with its wall time and the sum of the sweep times.

Tables that CI builds
---------------------

The sizing reads each device only at the process and temperature of the corners of signoff/channel.limits.toml: tt at 27 C, ss and ff at -40 and 85 C, and sf and fs at 27 C. These seven pairs give 21 tables. `make corner-tables` runs `finch tables --limits signoff/channel.limits.toml`, which reads the ``[[corner]]`` entries of the limits file and sweeps every device at each pair once. `make size` and `make` depend on these 21 only, and so does CI (.ci/run), which thus sweeps less than half as much as for the 45. `make tables` still builds all 45, and `make plots` needs them. A limits file that is missing, is not TOML, lists no corner, or names a corner or temperature without a table stops the command with a one-line error before any sweep. The look-up tests read tt at 27 C and ff at 85 C, both among the 21.

Build time
----------

CI builds the 21 tables of the sign-off corners. The FINCH architecture (CI and run time) gives them 9.5 core-minutes of the 110 that a CI run may use on a machine with 2 cores.

.. list-table::
   :header-rows: 1

   * - run
     - workers
     - wall time (s)
     - sum of sweeps (s)
     - CPU time (core-min)
   * - `bash .ci/run` on a clean clone of 031ffcd, empty HOME
     - 8
     - 86.6
     - 630
     - not measured
   * - `taskset -c 0,1 finch tables --jobs 2` with the same decks
     - 2
     - 271.9
     - 526
     - 8.9
   * - `finch tables --limits signoff/channel.limits.toml` into an empty folder, 21 sweeps
     - 8
     - 52.0
     - 364
     - not measured
   * - `bash .ci/run` on a clean clone of d17aa1b, empty HOME, 21 sweeps
     - 8
     - 50.3
     - 344.5
     - 5.9 (356 s, tables stage of .ci/run)

The tests of the same CI run took 39 s on 8 cores, and `make test` used 3.1 core-minutes in a separate run, so tables and tests together came to about 12 core-minutes when CI built all 45. .ci/run prints the wall time and the CPU time (user and system time of the stage's processes) of each stage and of the whole job.

Storage
-------

Each table is written through SciPy as a MATLAB structure in the layout of the gm/ID starter kit, in build/tables/DEVICE/CORNER_TEMP.mat (for example build/tables/pfet_01v8_lvt/ff_85.mat). The structure is named after the device. It holds INFO, CORNER, TEMP (C), W and L (um), NFING, the axes VGS, VDS and VSB, and every quantity on the (L, VGS, VDS, VSB) grid, and for the two low-threshold devices the logic-width fields LOGIC_W, LOGIC_L and LOGIC_ID, so pygmid's Lookup and the starter kit's look_up read it unchanged. A table is written to a temporary name and renamed when complete, so a failed build leaves no half-written file.

build/tables/manifest.json describes the set of tables that the folder holds, whatever it is: the checksum of the model files, the ngspice version, the grid of each device, and for each table its device, process corner, temperature, the checksum of its deck and the checksum of its file. `finch tables` sweeps only the asked tables that the manifest does not list as current, keeps the others, and rewrites the manifest after each sweep. Building the 21 after the 45, or the 45 after the 21, therefore sweeps only what is missing, and asking for a set that the folder already holds does nothing and leaves the manifest untouched. ``finch.tables.current`` answers for any set of devices and pairs, whatever else the folder holds. A change of the models or of the ngspice version rebuilds every asked table, and a change of a device's grid, of a deck or of a table file rebuilds the tables it touches. A listed table that is no longer current and not asked for is removed, so that the folder holds only what its manifest lists.

Look-up
-------

finch/tables.py interpolates linearly on the grid, in log(ID), in GM, GDS and GMB per unit of ID, and in the voltages and capacitances as they are. In weak inversion, log(ID) is nearly linear in VGS and in VSB, while ID itself is not. At tt, L = 0.5 um and VGS = 0.5 V, an nfet_01v8_lvt carries 0.334 uA at VSB = 0.2 V and 0.158 uA at 0.4 V. Linear interpolation of ID would read 0.246 uA at 0.3 V, where ngspice gives 0.229 uA (finding R13), and the look-up reads 0.2297 uA.

A look-up gives a quantity or a ratio (GM_ID, GM_GDS, ID_W in A/um, FT) at a point, and VGS at a given gm/ID or current density. VGS at a given gm/ID is taken on the branch above the gm/ID peak. The look-up refuses, with a one-line error, a finger width other than the tabled one, a length or voltage outside the grid, a gm/ID or current density that the table does not reach at that bias, a corner or temperature without a table, a device or kit that is not in the device list, and a file that is missing, truncated or lacks a quantity. It never extrapolates and never returns NaN. The logic-width current is the one exception, described below.

``finch.tables.worst_corner`` returns the table whose value of a quantity at a point is the least or the greatest, with that value. The sizing core uses it at every step.

Agreement with ngspice
----------------------

tests/test_tables_simulation.py compares the look-up with an ngspice operating point of one finger at points off the VGS or VSB grid. ID, gm and gds come from the operating point, and CGG from the gate current of a 1 MHz AC run. The test limits are 2 % for ID and gm, 10 % for gds and CGG, 10 % for the leakage and 5 % at the source-bulk point.

.. list-table::
   :header-rows: 1

   * - device, L (um)
     - bias (V)
     - ngspice
     - look-up error
   * - nfet_01v8_lvt, 0.5
     - VGS 0.615, VDS 0.5, tt 27 C
     - ID 6.29 uA, gm/ID 15.0
     - ID -0.09 %, gm -0.08 %, gds -0.04 %, CGG +0.23 %
   * - pfet_01v8_lvt, 1
     - VSG 0.485, VSD 0.5, tt 27 C
     - ID 0.823 uA, gm/ID 15.0
     - ID -0.05 %, gm -0.06 %, gds -0.02 %, CGG +0.05 %
   * - nfet_03v3_nvt, 0.7
     - VGS 0.055, VDS 0.5, tt 27 C
     - ID 8.69 uA, gm/ID 15.2
     - ID -0.08 %, gm -0.07 %, gds -0.09 %, CGG +0.09 %
   * - nfet_01v8_lvt, 0.5
     - VGS 0, VDS 0.5, ff 85 C
     - ID 52.1 pA
     - below 0.001 %
   * - pfet_01v8_lvt, 2
     - VSG 0, VSD 0.5, ff 85 C
     - ID 1.81 nA
     - below 0.001 %
   * - nfet_03v3_nvt, 0.7
     - VGS 0, VDS 0.5, ff 85 C
     - ID 12.0 uA
     - below 0.001 %
   * - nfet_01v8_lvt, 0.5
     - VGS 0.5, VDS 0.5, VSB 0.3, tt 27 C
     - ID 0.229 uA, gm/ID 24.3
     - ID +0.29 %

The leakage points lie on the grid, so they check the terminals and signs of the sweep rather than the interpolation.

Leakage
-------

Of the sign-off corners, ff at 85 C leaks most. The 45 tables also hold sf and fs at 85 C, which are not sign-off corners and leak more. At L = 0.35 um a pfet_01v8_lvt finger leaks 1.2 uA at fs and 85 C against 0.53 uA at ff and 85 C, and an nfet_01v8_lvt of 0.18 um or longer leaks most at sf and 85 C. The nfet_03v3_nvt conducts at VGS = 0 (12 uA per finger at L = 0.7 um, ff and 85 C) and must be cut off with a negative VGS.

Logic-width current
-------------------

Logic-size pfet_01v8_lvt devices that can be off with their source at VDD (the gate-cut pull-up of the replica mirrors, the switches of disabled slices and the logic) are at most 0.42 um wide and at least 1 um long. Their width lies in another model bin than the tabled fingers, so their off current cannot be scaled from the tables. A 0.42/2 um pfet_01v8_lvt at ff, 85 C, VSG = 0 and VSD = 0.3 V carries 0.484 nA in ngspice, while the 5.6 um table scaled by width gives 0.130 nA.

The deck of each low-threshold device therefore also holds one 0.42 um device per logic length (1, 2 and 4 um) on the swept gate and drain, with source and bulk at 0 V. Only the current of its drain meter is saved, which keeps the sweep cheap. The new instances changed the decks of the two low-threshold devices, so their tables built before them are no longer current and are swept again. The table stores three more fields.

.. list-table::
   :header-rows: 1

   * - field
     - contents
   * - LOGIC_W
     - logic width (um), 0.42
   * - LOGIC_L
     - logic lengths (um), a column
   * - LOGIC_ID
     - drain current magnitude (A) at VSB = 0 on the (LOGIC_L, VGS, VDS) grid

The native device has no logic-width data. A table of a low-threshold device whose LOGIC_ID is missing, of the wrong shape, not finite or not positive, or whose LOGIC_W differs from the device list, is refused with a one-line error.

``Table.logic_current(length, vgs, vds)`` and ``Bank.logic_current(corner, length, vgs, vds)`` give the current of one logic-width device at a tabled logic length only. They interpolate linearly in log(ID) over VGS and VDS. Below the first VGS grid point the current follows the subthreshold slope of the first two grid steps (0 to 20 mV) down to VGS = -1.6 V. Below the first VDS grid point it falls linearly to zero at VDS = 0. Any other length, a VGS or VDS above the grid, a VGS below -1.6 V, a negative VDS and a value that is not a number are refused. The bank takes arrays of corner indices and voltages and returns an array.

tests/test_tables_simulation.py (test_logic_width_ff_hot) compares the look-up with an ngspice operating point of one logic-width device at ff and 85 C. The limit is 2 % on the grid and between grid points, and 25 % at the extrapolated point. The figures below were read from the same operating points and look-ups, on tables built by the test session.

.. list-table::
   :header-rows: 1

   * - device, L (um)
     - bias (V)
     - ngspice
     - look-up error
   * - pfet_01v8_lvt, 2
     - VSG 0, VSD 0.3
     - ID 0.484 nA
     - below 0.001 %
   * - nfet_01v8_lvt, 1
     - VGS 0, VDS 0.75
     - ID 9.88 pA
     - below 0.001 %
   * - pfet_01v8_lvt, 2
     - VSG 0.055, VSD 0.325
     - ID 1.38 nA
     - -0.04 %
   * - pfet_01v8_lvt, 2
     - VSG -0.1, VSD 0.75
     - ID 70.0 pA
     - +12.5 %

The first two points lie on the grid (VSD = 0.3 V is a grid point), so they check the terminals and signs of the logic-width devices. The third lies between grid points on both axes.

The extrapolation leaves out the floor that gmin and the junctions set. Below about VGS = -0.3 V the ngspice current of both devices settles at 0.76 pA at VDS = 0.75 V, while the extrapolated current keeps falling (0.037 pA for the pfet at VSG = -0.5 V). The error is therefore below 1 pA per device there, which is small against the 0.484 nA at VSG = 0. The nfet_01v8_lvt leaks only 13 times the floor at VGS = 0, so the missing floor already shows at VGS = -0.1 V, where its extrapolated current is 40 % below ngspice (0.86 pA against 1.43 pA).

Charts
------

`finch plot` draws four charts per device, each with all 15 corners and temperatures overlaid (colour by process corner, line style by temperature) at VDS = 0.75 V and VSB = 0: gm/ID against current density, gm/gds and fT against gm/ID at each length, and ID at VGS = 0 against length with ff at 85 C drawn heaviest. A chart is named KIND_DEVICE and written to build/tables/plots/KIND_DEVICE.png. A missing table stops the command before any chart is drawn.

.. code-block:: sh

   make plots
   build/venv/bin/finch plot --chart gm_id_density_nfet_01v8_lvt --chart leakage_pfet_01v8_lvt

The first command draws every chart after `make tables`, and the second redraws the gm/ID chart of nfet_01v8_lvt and the leakage chart of pfet_01v8_lvt.

Commands
--------

.. code-block:: sh

   make tables
   make corner-tables
   build/venv/bin/finch tables --limits signoff/channel.limits.toml --device nfet_03v3_nvt
   build/venv/bin/finch tables --jobs 4 --device nfet_01v8_lvt --corner tt --temp 27 --folder build/tables_tt
   build/venv/bin/finch lookup nfet_01v8_lvt GM_ID --corner ss --temp -40 --L 0.5 --VGS 0.45 --VDS 0.75 --VSB 0.2
   build/venv/bin/finch lookup pfet_01v8_lvt VGS --corner ff --temp 85 --L 2 --VDS 0.3 --gm-id 20

The first command builds all 45 tables, the second the 21 of the sign-off corners, and the third the seven tables of nfet_03v3_nvt at those corners. `--limits` takes no `--corner` or `--temp`. A command prints its error on one line and exits with status 1 (2 for a malformed command line).
