replica core operating points at the window edges, schematic at ss -40 C
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.425
.include @ROOT@/cells/replica_core.spice
.include @ROOT@/benches/replica_core.inc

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
