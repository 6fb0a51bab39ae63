c2_1 A to Y delays at tt, 1.80 V, 25 C, slew 0.059 ns, load 0.009 pF
* ======================================================================
* char_c2_1_delay.sp    second simulation of two c2_1 table entries
* ======================================================================
* Written apart from the characteriser: .meas in the netlist,
* ngspice's default integration and tolerances, and a 1 ps step limit.
* Both input ramps run rail to rail in 0.059 / 0.6 = 98.33 ps, which is
* 0.059 ns from 20% to 80%.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include ../../build/extracted/c2_1.spice

* ----------------------------------------------------------------------
* cell, supplies and load
* ----------------------------------------------------------------------
xdut   a b y vpwr vgnd c2_1
vvpwr  vpwr 0 1.8
vvgnd  vgnd 0 0
cload  y    0 9f

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------
* B rises at 2 ns with A low, so Y stays low. A rises at 6 ns and Y
* rises (A to Y rise when B). B falls at 10 ns with A high, so Y stays
* high. A falls at 14 ns and Y falls (A to Y fall when !B).
va  a 0 pwl(0 0  6n 0  6.09833n 1.8  14n 1.8  14.09833n 0)
vb  b 0 pwl(0 0  2n 0  2.05n    1.8  10n 1.8  10.05n    0)

.tran 1p 18n 0 1p

* ----------------------------------------------------------------------
* measures, 50% of 1.80 V in and out
* ----------------------------------------------------------------------
.meas tran rise_delay  trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.meas tran fall_delay  trig v(a) val=0.9 fall=1 targ v(y) val=0.9 fall=1
.meas tran rise_slew   trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.meas tran fall_slew   trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1

.control
run
quit
.endc

.end
