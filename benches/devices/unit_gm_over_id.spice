pfet_01v8_lvt replica unit gm/ID at 10 uA and 1 uA, tt 27 C
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
vs s 0 1.5
vd d 0 1.2
xp d g s s sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=2
bg g 0 v = 1.5 - v(ctl)
vctl ctl 0 0.5
.control
dc vctl 0.2 1.0 0.002
let id = i(vd)
let gm = deriv(id)
let ratio = gm / id
meas dc r10 find ratio when id=10u
meas dc r1 find ratio when id=1u
.endc
.end
