.param regulator_gain=1e4
.param follower_gain=1e3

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
bgp gp 0 v = v(dir) > 0 ? {vdd}/2 * (1 + tanh(2 * follower_gain * (v(we) - v(set)) / {vdd})) : {vdd}
bgn gn 0 v = v(dir) < 0 ? {vdd}/2 * (1 + tanh(2 * follower_gain * (v(we) - v(set)) / {vdd})) : 0

* centre replica drains held at the output drains through the cascode gate lines
bcp cp 0 v = {vdd}/2 * (1 - tanh(2 * regulator_gain * (v(yp) - v(xp)) / {vdd}))
bcn cn 0 v = {vdd}/2 * (1 - tanh(2 * regulator_gain * (v(yn) - v(xn)) / {vdd}))

* shift-device gate bias as the bias block will give it, one finger of each shift device as a diode
* XP sits near VREFP with 0.5 uA in each finger, which keeps the P cascode above IOUT at 100 nA
vrefp refp 0 1.05
xdp sp sp refp vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
ibp sp 0 0.5u
vrefn refn 0 0.45
xdn sn sn refn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
ibn vdd sn 0.5u
