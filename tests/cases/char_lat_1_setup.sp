lat_1 setup of D against G falling at one point, separate deck
* ======================================================================
* char_lat_1_setup.sp    lat_1 setup of D, both edges, second calculation
* ======================================================================
* tt, 1.80 V, 25 C. D and G ramp rail to rail in 0.059 / 0.6 ns, so
* 0.059 ns from 20% to 80%. G falls with its 50% point at 2 ns, and D
* moves with its 50% point setup earlier. A setup passes where Q ends
* within 10% of VDD of D's new level 3.9 ns after the later edge, and
* its D to Q delay (50% to Q's last crossing) is at most 1.1 times the
* delay with D 1 ns ahead. Each edge is bisected over -0.3 to 0.5 ns in
* 16 steps, to 0.012 ps. dq is set to 1 s before each run, so that a
* delay that ngspice cannot measure fails.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include lat_1.spice

xdut d g q vpwr vgnd lat_1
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
let tg = 2e-9
let tend = 2.5e-9 + 3.9e-9 + ramp

* D rising, Q must end high
let g0 = tg - ramp / 2
let g1 = tg + ramp / 2
let t0 = tg - 1e-9 - ramp / 2
let t1 = tg - 1e-9 + ramp / 2
alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
alter @vg[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0 ]
let dq = 1
let limit = 0
tran 2e-12 $&tend 0 20e-12
meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
let limit = 1.1 * dq
destroy all
echo "wide_rise = $&dq"
let low = -0.3e-9
let high = 0.5e-9
let n = 0
while n < 16
  let setup = (low + high) / 2
  let t0 = tg - setup - ramp / 2
  let t1 = tg - setup + ramp / 2
  alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
  let dq = 1
  tran 2e-12 $&tend 0 20e-12
  meas tran qend find v(q) at=6.4e-9
  meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
  if (qend > 1.62) & (dq <= limit)
    let high = setup
  else
    let low = setup
  end
  destroy all
  let n = n + 1
end
echo "setup_rise = $&high"

* D falling, Q must end low
let g0 = tg - ramp / 2
let g1 = tg + ramp / 2
let t0 = tg - 1e-9 - ramp / 2
let t1 = tg - 1e-9 + ramp / 2
alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
alter @vg[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0 ]
let dq = 1
let limit = 0
tran 2e-12 $&tend 0 20e-12
meas tran dq trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
let limit = 1.1 * dq
destroy all
echo "wide_fall = $&dq"
let low = -0.3e-9
let high = 0.5e-9
let n = 0
while n < 16
  let setup = (low + high) / 2
  let t0 = tg - setup - ramp / 2
  let t1 = tg - setup + ramp / 2
  alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
  let dq = 1
  tran 2e-12 $&tend 0 20e-12
  meas tran qend find v(q) at=6.4e-9
  meas tran dq trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
  if (qend < 0.18) & (dq <= limit)
    let high = setup
  else
    let low = setup
  end
  destroy all
  let n = n + 1
end
echo "setup_fall = $&high"
quit
.endc
.end
