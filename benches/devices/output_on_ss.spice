pfet_01v8_lvt and nfet_01v8_lvt drive at ss -40 C, gates 0.5 V from the rail
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

* bias
VS s 0 1.425
VG g 0 0.5
VD50 d50 0 1.275
VD5X10 d5 0 1.275
VDMP dmp 0 1.275

* devices
XW50L1 d50 g s s sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1
XW5L1 d5 g s s sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 m=10
XMP dmp g s s sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=20
VGN gn 0 0.925
VDN dn 0 0.1
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=20

.control
op
let mn = -i(vdn)
print i(vd50) i(vd5x10) i(vdmp) mn
.endc

.end
