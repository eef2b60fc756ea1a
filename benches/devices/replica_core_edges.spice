replica core operating points at the window edges, schematic at ss -40 C
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.425
.include @ROOT@/cells/replica_core.spice

.param gain=1e4
.param loop=1e3

vdd vdd 0 {vdd}
vss vss 0 0
viout iout 0 0.75

xdut vdd vss we iout range gp gn sp sn cp cn xp xn yp yn replica_core

* sweep and condition sources, changed from the control block
vlog lg 0 -7
vdir dir 0 1
vset set 0 0.75
vrange range 0 0

* forced sensor current, positive out of WE into the electrode
bwe we 0 i = v(dir) * pwr(10, v(lg))

* active gate held by a bench amplifier, the other device held off
bgp gp 0 v = v(dir) > 0 ? {vdd}/2 * (1 + tanh(2 * loop * (v(we) - v(set)) / {vdd})) : {vdd}
bgn gn 0 v = v(dir) < 0 ? {vdd}/2 * (1 + tanh(2 * loop * (v(we) - v(set)) / {vdd})) : 0

* centre replica drains held at the output drains through the cascode gate lines
bcp cp 0 v = {vdd}/2 * (1 - tanh(2 * gain * (v(yp) - v(xp)) / {vdd}))
bcn cn 0 v = {vdd}/2 * (1 - tanh(2 * gain * (v(yn) - v(xn)) / {vdd}))

* shift-device gate bias, one finger of the shift device as a diode
vrefp refp 0 1.05
xdp sp sp refp vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
ibp sp 0 0.5u
vrefn refn 0 0.45
xdn sn sn refn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
ibn vdd sn 0.5u

.control
* +100 uA at ratio 10, WE at VDD - 0.25 V
alter vrange dc=1.425
alter vlog dc=-4
alter vset dc=1.175
op
print v(we) v(xp) v(gp) v(yp)

* -100 uA at ratio 10, WE at 0.25 V
alter vdir dc=-1
alter vset dc=0.25
op
print v(we) v(xn) v(gn) v(yn)

* +100 nA at ratio 1, WE at 0.25 V
alter vrange dc=0
alter vdir dc=1
alter vlog dc=-7
op
print v(we) v(xp) v(yp)
.endc

.end
