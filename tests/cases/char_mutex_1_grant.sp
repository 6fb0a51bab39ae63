mutex_1 request to grant delays at tt, 1.80 V, 25 C, slew 0.059 ns, load 0.009 pF
* ======================================================================
* char_mutex_1_grant.sp    second simulation of mutex_1's grant arcs
* ======================================================================
* Written apart from the characteriser: .meas in the netlist, ngspice's
* default integration and tolerances, and a 1 ps step limit. Every ramp
* runs rail to rail in 0.059 / 0.6 = 98.33 ps, which is 0.059 ns from 20%
* to 80%. Both grants carry 9 fF. The netlist is the cell's schematic
* netlist, copied beside this deck by the test that runs it.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include mutex_1.spice

* ----------------------------------------------------------------------
* cell, supplies and loads
* ----------------------------------------------------------------------
xdut   r1 r2 g1 g2 vpwr vgnd mutex_1
vvpwr  vpwr 0 1.8
vvgnd  vgnd 0 0
cload1 g1   0 9f
cload2 g2   0 9f

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------
*  2 ns  R1 rises alone and G1 rises (R1 to G1 rise when !R2)
*  6 ns  R1 falls and G1 falls (R1 to G1 fall when !R2)
* 10 ns  R1 rises and G1 rises again
* 14 ns  R2 rises and waits
* 18 ns  R1 falls, G1 falls and G2 rises (the hand-over)
* 22 ns  R2 falls and G2 falls
vr1  r1 0 pwl(0 0  2n 0  2.09833n 1.8  6n 1.8  6.09833n 0  10n 0  10.09833n 1.8
+              18n 1.8  18.09833n 0)
vr2  r2 0 pwl(0 0  14n 0  14.09833n 1.8  22n 1.8  22.09833n 0)

.tran 1p 26n 0 1p

* ----------------------------------------------------------------------
* measures, 50% of 1.80 V in and out, 20% to 80% slews
* ----------------------------------------------------------------------
.meas tran rise_delay      trig v(r1) val=0.9 rise=1 targ v(g1) val=0.9 rise=1
.meas tran rise_slew       trig v(g1) val=0.36 rise=1 targ v(g1) val=1.44 rise=1
.meas tran fall_delay      trig v(r1) val=0.9 fall=1 targ v(g1) val=0.9 fall=1
.meas tran fall_slew       trig v(g1) val=1.44 fall=1 targ v(g1) val=0.36 fall=1
.meas tran handover_delay  trig v(r1) val=0.9 fall=2 targ v(g2) val=0.9 rise=1
.meas tran handover_slew   trig v(g2) val=0.36 rise=1 targ v(g2) val=1.44 rise=1
.meas tran held_fall_delay trig v(r1) val=0.9 fall=2 targ v(g1) val=0.9 fall=2
.meas tran g2_waits        max v(g2) from=14n to=18n
.meas tran g2_granted      find v(g2) at=21.9n

.control
run
quit
.endc

.end
