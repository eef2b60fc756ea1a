nfet_03v3_nvt idle input device at ff 85 C, gate 1.325 V, drain 1.475 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85

* bias
VG g 0 1.325
VS s 0 1.375
VDL05 d05 0 1.475
VDL09 d09 0 1.475

* devices
XW5L05 d05 g s 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 nf=1
XW5L09 d09 g s 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1

.control
* tail sweep, gate and drain fixed
dc VS 1.2 1.475 0.005
foreach source vdl05 vdl09
  let id = -i($source)
  meas dc id_1375 find id at=1.375
  meas dc id_1425 find id at=1.425
  meas dc tail_50n when id=50n
  meas dc tail_100n when id=100n
  let vgs_50n = 1.325-tail_50n
  let vgs_100n = 1.325-tail_100n
  echo "$source id_1375 $&id_1375 id_1425 $&id_1425 vgs_50n $&vgs_50n vgs_100n $&vgs_100n"
end

* gate sweep with the tail held at 1.375 V, 50 nA is 10 nA/um
dc VG 0 2 0.005
foreach source vdl05 vdl09
  let id = -i($source)
  meas dc gate_50n when id=50n
  meas dc gate_100n when id=100n
  let vgs_50n = gate_50n-1.375
  let vgs_100n = gate_100n-1.375
  echo "$source fixed_tail vgs_50n $&vgs_50n vgs_100n $&vgs_100n"
end
.endc

.end
