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

* bench amplifiers, 1 MOhm loads with soft clamps to the rails
* signoff runs ngspice in HSPICE mode, where every dc point is solved from a cold
* start. A tanh amplifier is flat beyond +-75 uV (regulators) or +-0.75 mV
* (follower), and Newton flips it between its rails, so these keep a slope there.
.model bench_clamp d(is=1n n=2)
.subckt bench_amplifier plus minus out high low centre gain=1
gin 0 out plus minus {gain * 1u}
rload out centre 1meg
dhigh out high bench_clamp
dlow low out bench_clamp
.ends
vcentre centre 0 {vdd/2}

* active gate held by a bench amplifier, the other device held off
xfollower we set drive vdd vss centre bench_amplifier gain={follower_gain}
bgp gp 0 v = v(dir) > 0 ? v(drive) : {vdd}
bgn gn 0 v = v(dir) < 0 ? v(drive) : 0

* centre replica drains held at the output drains through the cascode gate lines
xregulator_p xp yp cp vdd vss centre bench_amplifier gain={regulator_gain}
xregulator_n xn yn cn vdd vss centre bench_amplifier gain={regulator_gain}

* shift-device gate bias as the bias block will give it, one finger of each shift device as a diode
* XP sits near VREFP with 0.5 uA in each finger, which keeps the P cascode above IOUT at 100 nA
vrefp refp 0 1.05
xdp sp sp refp vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
ibp sp 0 0.5u
vrefn refn 0 0.45
xdn sn sn refn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
ibn vdd sn 0.5u
