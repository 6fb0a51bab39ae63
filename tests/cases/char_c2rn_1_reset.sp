c2rn_1 RN to Y delays at tt, 1.80 V, 25 C, slew 0.059 ns, load 0.009 pF
* ======================================================================
* char_c2rn_1_reset.sp    second simulation of c2rn_1's RN arcs
* ======================================================================
* Written apart from the characteriser: .meas in the netlist, ngspice's
* default integration and tolerances, and a 1 ps step limit. Every ramp
* runs rail to rail in 0.059 / 0.6 = 98.33 ps, which is 0.059 ns from 20%
* to 80%. RN falls once from each state that holds Y high.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include c2rn_1_provisional.spice

* ----------------------------------------------------------------------
* cell, supplies and load
* ----------------------------------------------------------------------
xdut   a b rn y vpwr vgnd c2rn_1
vvpwr  vpwr 0 1.8
vvgnd  vgnd 0 0
cload  y    0 9f

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------
*  2 ns  A and B rise in reset, so Y stays low
*  6 ns  RN rises and Y rises (RN to Y rise when A&B)
* 10 ns  RN falls from A&B&Y (first fall)
* 14 ns  RN rises and Y rises again
* 18 ns  B falls, Y holds high
* 22 ns  RN falls from A&!B&Y (second fall)
* 26 ns  RN rises, Y stays low
* 30 ns  B rises and Y rises
* 34 ns  A falls, Y holds high
* 38 ns  RN falls from !A&B&Y (third fall)
va   a  0 pwl(0 0  2n 0  2.09833n 1.8  34n 1.8  34.09833n 0)
vb   b  0 pwl(0 0  2n 0  2.09833n 1.8  18n 1.8  18.09833n 0  30n 0  30.09833n 1.8)
vrn  rn 0 pwl(0 0  6n 0  6.09833n 1.8  10n 1.8  10.09833n 0  14n 0  14.09833n 1.8
+              22n 1.8  22.09833n 0  26n 0  26.09833n 1.8  38n 1.8  38.09833n 0)

.tran 1p 42n 0 1p

* ----------------------------------------------------------------------
* measures, 50% of 1.80 V in and out, 20% to 80% slews
* ----------------------------------------------------------------------
.meas tran rise_delay   trig v(rn) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.meas tran rise_slew    trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.meas tran fall_ab      trig v(rn) val=0.9 fall=1 targ v(y) val=0.9 fall=1
.meas tran fall_ab_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran fall_a       trig v(rn) val=0.9 fall=2 targ v(y) val=0.9 fall=2
.meas tran fall_a_slew  trig v(y) val=1.44 fall=2 targ v(y) val=0.36 fall=2
.meas tran fall_b       trig v(rn) val=0.9 fall=3 targ v(y) val=0.9 fall=3
.meas tran fall_b_slew  trig v(y) val=1.44 fall=3 targ v(y) val=0.36 fall=3
.meas tran y_end        find v(y) at=41.9n

.control
run
quit
.endc

.end
