lat_1 least high pulse of G that writes, separate deck
* ======================================================================
* char_lat_1_pulse.sp    lat_1 pulse width of G, second calculation
* ======================================================================
* tt, 1.80 V, 25 C, 9 fF on Q. G first sets Q to 0 with D low, then
* falls, and D rises with G low. The G pulse is a ramp of 0.059 / 0.6 ns
* each way with its 50% points width apart, cut to a triangle where the
* width is under one ramp. The pulse writes where Q ends above 90% of
* VDD 3.9 ns after it, and its G to Q delay (50% to Q's last crossing)
* is at most 1.1 times the delay of a 1 ns pulse. The width is bisected
* over 0 to 0.5 ns in 16 steps, to 0.008 ps. dq is set to 1 s before
* each run, so that a delay that ngspice cannot measure fails.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include lat_1.spice

xdut d g q vpwr vgnd lat_1
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vd    d    0 pwl(0 0 2e-9 0 2.05e-9 1.8)
vg    g    0 pwl(0 1.8 1e-9 1.8 1.05e-9 0)
cq    q    0 9f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.control
set noaskquit
set num_threads=1
let ramp = 0.059e-9 / 0.6
let tp = 4e-9
let tend = 4e-9 + 1e-9 + ramp + 3.9e-9
let g0 = tp - ramp / 2
let g1 = tp + ramp / 2
let g2 = tp + 1e-9 - ramp / 2
let g3 = tp + 1e-9 + ramp / 2
alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&g0 0 $&g1 1.8 $&g2 1.8 $&g3 0 ]
let dq = 1
let limit = 0
tran 2e-12 $&tend 0 20e-12
meas tran dq trig v(g) val=0.9 rise=last targ v(q) val=0.9 cross=last
let limit = 1.1 * dq
destroy all
echo "wide_rise = $&dq"
let low = 0
let high = 0.5e-9
let n = 0
while n < 16
  let width = (low + high) / 2
  let g0 = tp - ramp / 2
  let g3 = tp + width + ramp / 2
  if width < ramp
    let g1 = tp + width / 2
    let peak = 1.8 * (0.5 + width / (2 * ramp))
    alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&g0 0 $&g1 $&peak $&g3 0 ]
  else
    let g1 = tp + ramp / 2
    let g2 = tp + width - ramp / 2
    alter @vg[pwl] = [ 0 1.8 1e-9 1.8 1.05e-9 0 $&g0 0 $&g1 1.8 $&g2 1.8 $&g3 0 ]
  end
  let dq = 1
  tran 2e-12 $&tend 0 20e-12
  meas tran qend find v(q) at=8.4e-9
  meas tran dq trig v(g) val=0.9 rise=last targ v(q) val=0.9 cross=last
  if (qend > 1.62) & (dq <= limit)
    let high = width
  else
    let low = width
  end
  destroy all
  let n = n + 1
end
echo "pulse_rise = $&high"
quit
.endc
.end
