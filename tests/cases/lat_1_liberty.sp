lat_1 Q delay at the Liberty's setup and G pulse width, tt, extracted netlist
* ======================================================================
* lat_1_liberty.sp    lat_1 push-out at its Liberty constraints
* ======================================================================
* tt, 1.80 V, 25 C, 9 fF on Q. D and G ramp rail to rail in
* 0.059 / 0.6 ns, so 0.059 ns from 20% to 80%. figures.spice, written
* beside the deck, gives the Liberty's setup of each D edge and G's
* minimum high pulse in seconds. Each delay is taken at 50% to Q's last
* crossing, first with a wide separation or pulse, then at the figure.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include lat_1.spice
.include figures.spice
.csparam setup_rise = {setup_rise}
.csparam setup_fall = {setup_fall}
.csparam pulse      = {pulse}

* ----------------------------------------------------------------------
* cell, supplies and load
* ----------------------------------------------------------------------
xdut  d g q vpwr vgnd lat_1
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vd    d    0 pwl(0 0 1 0)
vg    g    0 pwl(0 1.8 1 1.8)
cq    q    0 9f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.control
set noaskquit
set num_threads=1
let ramp = 0.059e-9 / 0.6
let wide = 1e-9

* ----------------------------------------------------------------------
* setup: D moves lead before the G fall at 2 ns, G high from the start
* ----------------------------------------------------------------------
let tg = 2e-9
let g0 = tg - ramp / 2
let g1 = tg + ramp / 2
let tend = tg + 4e-9
alter @vg[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0 ]

* D rising, wide
let t0 = tg - wide - ramp / 2
let t1 = tg - wide + ramp / 2
alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
tran 1e-12 $&tend 0 2e-12
meas tran setup_rise_wide trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
destroy all

* D rising, at the Liberty setup
let t0 = tg - setup_rise - ramp / 2
let t1 = tg - setup_rise + ramp / 2
alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
tran 1e-12 $&tend 0 2e-12
meas tran setup_rise_figure trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
destroy all

* D falling, wide
let t0 = tg - wide - ramp / 2
let t1 = tg - wide + ramp / 2
alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
tran 1e-12 $&tend 0 2e-12
meas tran setup_fall_wide trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
destroy all

* D falling, at the Liberty setup
let t0 = tg - setup_fall - ramp / 2
let t1 = tg - setup_fall + ramp / 2
alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
tran 1e-12 $&tend 0 2e-12
meas tran setup_fall_figure trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
destroy all

* ----------------------------------------------------------------------
* G pulse: G closes at 1 ns, D moves at 2 ns, the pulse rises at 4 ns
* ----------------------------------------------------------------------
* A pulse under one ramp is a triangle that turns back before the rail.
let tp = 4e-9
let p0 = tp - ramp / 2
let p1 = tp + ramp / 2
let w3 = tp + wide + ramp / 2
let w2 = tp + wide - ramp / 2
let f1 = tp + pulse / 2
let f2 = tp + pulse - ramp / 2
let f3 = tp + pulse + ramp / 2
let peak = 1.8 * (0.5 + pulse / (2 * ramp))
let tend = tp + wide + 4e-9

* Q rising, wide
alter @vd[pwl] = [ 0 0 2e-9 0 2.05e-9 1.8 ]
alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&p0 0 $&p1 1.8 $&w2 1.8 $&w3 0 ]
tran 1e-12 $&tend 0 2e-12
meas tran pulse_rise_wide trig v(g) val=0.9 rise=last targ v(q) val=0.9 cross=last
destroy all

* Q rising, at the Liberty width
if pulse < ramp
  alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&p0 0 $&f1 $&peak $&f3 0 ]
else
  alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&p0 0 $&p1 1.8 $&f2 1.8 $&f3 0 ]
end
tran 1e-12 $&tend 0 2e-12
meas tran pulse_rise_figure trig v(g) val=0.9 rise=last targ v(q) val=0.9 cross=last
destroy all

* Q falling, wide
alter @vd[pwl] = [ 0 1.8 2e-9 1.8 2.05e-9 0 ]
alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&p0 0 $&p1 1.8 $&w2 1.8 $&w3 0 ]
tran 1e-12 $&tend 0 2e-12
meas tran pulse_fall_wide trig v(g) val=0.9 rise=last targ v(q) val=0.9 cross=last
destroy all

* Q falling, at the Liberty width
if pulse < ramp
  alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&p0 0 $&f1 $&peak $&f3 0 ]
else
  alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&p0 0 $&p1 1.8 $&f2 1.8 $&f3 0 ]
end
tran 1e-12 $&tend 0 2e-12
meas tran pulse_fall_figure trig v(g) val=0.9 rise=last targ v(q) val=0.9 cross=last
destroy all

echo "@end"
quit
.endc
.end
