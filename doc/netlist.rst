Channel netlist
===============

The channel is generated whole from the sizes in build/size/channel.json. `finch netlist` (or `make netlist`) builds it twice. The Hdl21 generators in finch/generators/ write build/netlist/channel.spice, and the plain writer finch/netlist.py, which imports no Hdl21, writes build/netlist/channel.plain.spice. Both hold the same subcircuits, port orders, instance names, devices and parameters. cells/channel.spice is the committed copy of the Hdl21 netlist, and the ``[[rebuilt]]`` entry of signoff/channel.toml compares it with the build. The first line of each file names the tool and the sizes file. Neither file holds a date or an absolute path, so a rebuild from the same sizes gives the same text.

The circuit is the one of the sized benches (build/size/amplifier_tb.spice and regulation_tb.spice), with eight slice instances of one slice each, the compensation capacitor as its MIM units from WE to the shared cascode source, and the bench's meters, sources and stand-ins left out. The only devices are sky130_fd_pr__nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt and cap_mim_m3_1.

doc/channel.rst describes the circuit: its ports, parts, channel-level nets and device sizes.

Sizes
-----
Every device takes its finger count, length and finger width from channel.json. Finger widths come from the devices table, which `finch size` writes from designs/channel.toml. The bias part's reference diodes and shift-device gate chains are under bias.references, bias.shift_p_chain and bias.shift_n_chain, and each bias branch names the line it feeds. The control part and the slice disable are sized by the logic section, which `finch size` copies unchanged from the ``[logic]`` tables of designs/channel.toml.

Every fet instance carries nf, ad, As, pd, ps, nrd, nrs, sa, sb, sd, mult and m beside w and l, as sky130-hdl21 writes them. The kit's fet subcircuits default to zero diffusion area, so these values are what gives each finger its junction capacitance. They are sky130-hdl21's default expressions (ad = int((nf+1)/2) * w/nf * 0.29 and so on) evaluated at nf = 1 for the finger's width, and every plain number is written without quotes. ngspice evaluates each quoted value as an expression, and the expressions with their quotes took 10.8 s of every load of the channel against 1.6 s for plain numbers (tt, ngspice 45). The amplifier and regulation benches leave the diffusion out.

Control part and slice disable
------------------------------
The device lists of the slice disable and of the control part are in finch/generators/logic.py, and each device takes its size from the entry of the same name in channel.json's logic section. Both writers draw the lists as they stand.

Checks
------
tests/test_netlist.py builds both netlists with `finch netlist` from build/size/channel.json and checks that:

* the two netlists are the same statements after continuation lines, comments, quotes, spacing and case are made uniform;
* every node voltage of the operating point at tt agrees between the two within 10 uV on the bench below. The Hdl21 netlist's op converges from cold without ngspice's fallback transient op, and the plain netlist's starts from a nodeset of that solution;
* WE lies within 5 mV of VSET and the supply current between 5 and 20 uA on that bench, with slice 7 cut;
* a finger count changed in a copy of channel.json (the slice's folding sources, and the MP fingers of a unit, which the replica units follow) reaches both netlists;
* a missing, garbled or incomplete channel.json, one with a count that is not a whole number, and one whose logic section lacks a device of the lists or names one that is not there, each stop the command with a one-line error naming the file and the key, and nothing is written;
* every statement is a subcircuit bound or an instance of one of the four kit devices or a part, and the scan flags a planted resistor, source, capacitor, behavioural source, other kit device or include;
* cells/channel.spice equals the netlist built from build/size/channel.json, and the plain writer loads no Hdl21 module.

The operating point bench holds VDD at 1.5 V and VSET at 0.75 V, ties WE to SENSE, loads WE with 10 kOhm to a 0.75 V source, holds IOUT at 0.75 V, sinks 100 nA from VDD into IBIAS, sets SLICE to 6 (seven slices) and RANGE low.

ngspice reaches the operating point only through true gmin stepping (dynamic gmin stepping fails), which takes about 20 s of CPU on this bench. The test fails when ngspice falls back to its transient op instead, because that one may stop before swg and hold settle.

.. list-table:: Operating point at tt, both netlists of the sizes in build/size/channel.json
   :header-rows: 1

   * - figure
     - value
   * - WE
     - 0.751241 V
   * - supply current
     - 10.007 uA
   * - XP, YP
     - 0.997118 V, 0.997123 V
   * - XN, YN
     - 0.432130 V, 0.432132 V
   * - swg, hold, vsw
     - 30 uV, 0.898764 V, 0.898745 V
   * - greatest difference of a node voltage between the two netlists (299 nodes)
     - 0.3 nV
