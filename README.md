# FINCH

FINCH is a Python sizing tool for SKY130 low-threshold and native devices at a 1.5 V supply. It reads a block's specification table, looks devices up in gm/ID tables built from ngspice sweeps, and writes device sizes. Generators turn the sizes into netlists and Magic layouts, and the sign-off command `signoff` judges the result after extraction.

Two blocks of an electrochemical sensor chip prove the tool: one channel of a bidirectional current-mirror potentiostat, whose class-AB working-electrode amplifier copies its output current into 1:1 and 10:1 replica mirrors, and a sub-1 V reference. The first cell in the tree is the channel's replica core (cells/replica_core.spice, layout/replica_core.tcl), described in doc/replica_core.rst. Its sizes are a first cut, taken from the channel plan and single-device runs, and recorded in doc/sizing.rst. `finch tables` sweeps the three devices at every process corner and temperature and writes the gm/ID tables, and `finch lookup` reads them (doc/tables.rst). `finch size` sizes every device of the channel from the tables at every corner (doc/sizing.rst): the output stage and its class-AB control, the first-stage slice, the bias block, the compensation and the slice count per load, and the replica side with its shift devices, regulating amplifiers and gate cut. Compensation capacitors are drawn as MIM units that the kit's generator can draw, and each corner takes them at its own capacitor setting. It predicts the first-stage gm, the loop's phase margin and supply rejection, the copy error, its mismatch sigma and the supply current, and writes benches that the proof tests run with the sign-off's model header for each corner and compare with the predictions. `finch netlist` generates the channel netlist from the sizes, with Hdl21 and with a plain writer (doc/netlist.rst).

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the 21 gm/ID tables that the sizing reads, sizes the channel, writes its netlist, draws every cell into build/ and runs `signoff run signoff/channel.toml` on it |
| `make test` | runs the unit, look-up and bench tests (pytest, in parallel), all but the thirty-sample mismatch run |
| `make proof-mismatch` | runs the replica bench's thirty-sample mismatch comparison (about seven core-minutes, outside CI) |
| `make tables` | builds all 45 gm/ID tables into build/tables/, or does nothing when they are current |
| `make corner-tables` | builds only the 21 tables that the sizing reads, or does nothing when they are current |
| `make plots` | builds all 45 tables and draws their charts into build/tables/plots/ |
| `make size` | builds the 21 tables and sizes the channel from designs/channel.toml into build/size/ (channel.json, report.md, settings.spice with the slice count per load and the capacitor's units, and the output stage, first-stage, amplifier, replica and regulation benches) |
| `make netlist` | writes the channel netlist from build/size/channel.json into build/netlist/ (channel.spice from Hdl21, channel.plain.spice from the plain writer) |
| `make layout` | draws the layouts only (build/gds/) |
| `build/venv/bin/finch lookup DEVICE QUANTITY ...` | one value from a table (doc/tables.rst) |
| `bash .ci/run` | the CI job: installs what it uses, runs `make corner-tables`, `make size`, `make netlist`, `make test` and `make`, prints the wall and CPU time of each stage and of the job, and signoff/pending |

`PDK_ROOT` must name the folder that holds sky130A.

The sizing reads the tables only at the process and temperature of the seven corners of signoff/channel.limits.toml, 21 tables of the 45. `make size`, `make` and CI build these 21 only, with `finch tables --limits signoff/channel.limits.toml` (`make corner-tables`), which sweeps less than half as much as the 45. `make tables` builds all 45, which `make plots` needs. build/tables/manifest.json lists whatever set the folder holds, so either build after the other sweeps only the missing tables (doc/tables.rst).

## Tools

| tool | use |
| --- | --- |
| ngspice | gm/ID sweeps, benches and tests |
| Magic | layout scripts, extraction |
| Netgen, KLayout | LVS and DRC, run by `signoff` |
| `signoff` | the sign-off: DRC, LVS, extraction and the specification rows at every corner |
| Python 3.11 with NumPy, SciPy and Matplotlib | the finch package, bench post scripts and charts (installed into build/venv) |
| Hdl21 and sky130-hdl21 7.0.0 | the channel generators (installed into build/venv) |
| pytest, pytest-xdist, pygmid | tests (installed into build/venv) |

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item stands on signoff/pending, which lists what is not met or not built yet with its reason.

## Layout of the tree

| path | contents |
| --- | --- |
| finch/ | the Python package: device list (pdk.py), sweeps (sweep.py), tables and look-up (tables.py), charts (plots.py), sizing core (sizing/), channel generators (generators/), plain netlist writer (netlist.py), command line (cli.py) |
| designs/ | design choices per block (channel.toml) |
| cells/ | schematic netlists; channel.spice is generated by `finch netlist` |
| layout/ | Magic Tcl scripts, one per cell, with procedures in layout/lib/ |
| benches/ | ngspice decks and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | sizing notes, the gm/ID tables, the replica core, the channel schematic and its netlist, and the design review table |
| tests/ | pytest tests, cases written here (cases/), planted faults (faults/) |
