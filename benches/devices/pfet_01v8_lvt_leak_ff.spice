pfet_01v8_lvt subthreshold at ff 85 C, VSD 0.75 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85

* bias
VS s 0 1.575
VSG s g 0
VD80 d80 0 0.825
VD40 d40 0 0.825
VD50 d50 0 0.825
VD5X10 d5 0 0.825
VDMP dmp 0 0.825
VD28 d28 0 0.825

* devices
XW80L2 d80 g s s sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=1
XW40L1 d40 g s s sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1
XW50L1 d50 g s s sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1
XW5L1 d5 g s s sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 m=10
XMP dmp g s s sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=20
XW28L1 d28 g s s sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 m=20

.control
dc VSG 0 0.5 0.005

* slope is taken over 0.5 to 2 uA, so it includes some moderate inversion
foreach source vd80 vd40 vd50 vd5x10 vdmp vd28
  let id = i($source)
  meas dc id_zero find id at=0
  meas dc vsg_1u when id=1u
  meas dc id_200m find id at=0.2
  meas dc vsg_low when id=0.5u
  meas dc vsg_high when id=2u
  let slope = 1000*(vsg_high-vsg_low)/log10(4)
  echo "$source id_zero $&id_zero vsg_1u $&vsg_1u id_200m $&id_200m slope_mv $&slope"
end
.endc

.end
