pfet_01v8_lvt subthreshold at tt 27 C, VSD 0.75 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* bias
VS s 0 1.575
VSG s g 0
VD50 d50 0 0.825
VD5X10 d5 0 0.825

* devices
XW50L1 d50 g s s sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1
XW5L1 d5 g s s sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 m=10

.control
dc VSG 0 0.5 0.005

* slope is taken over 0.5 to 2 uA, so it includes some moderate inversion
foreach source vd50 vd5x10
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
