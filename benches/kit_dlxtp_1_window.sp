kit dlxtp_1 setup and hold of D against the GATE fall on lat_1's criterion, tt
* ======================================================================
* kit_dlxtp_1_window.sp    kit dlxtp_1 window on lat_1's criterion
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include ../build/benches/kit_dlxtp_1/sky130_fd_sc_hs__dlxtp_1.spice

* ----------------------------------------------------------------------
* cell, supplies and load
* ----------------------------------------------------------------------
* The netlist comes from benches/kit_dlxtp_1.tcl, which checks its port
* order (VNB VPB VPWR VGND D Q GATE).
xdut  vgnd vpwr vpwr vgnd d q gate sky130_fd_sc_hs__dlxtp_1
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vd    d    0 pwl(0 0 1 0)
vgate gate 0 pwl(0 1.8 1 1.8)
cq    q    0 9f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* edges, figures and search state
* ----------------------------------------------------------------------
* ngspice keeps a let or meas inside the transient's plot only where the
* const plot already holds that name, so every vector read after a
* destroy all is made here.
let ramp      = 0.059e-9 / 0.6
let tg        = 2e-9
let g0        = tg - ramp / 2
let g1        = tg + ramp / 2
let settle    = 3.9e-9
let tend      = tg + 0.5e-9 + settle + 0.1e-9

let kit_setup_rise = 177.4e-12
let kit_setup_fall = 83.3e-12
let kit_hold_rise  = -65.8e-12
let kit_hold_fall  = 28.2e-12

let lowest    = -0.5e-9
let highest   = 0.5e-9
let low       = 0
let high      = 0
let offset    = 0
let n         = 0
let t0        = 0
let t1        = 0
let tcheck    = 0
let dq        = 1
let qend      = 0
let qheld     = 0
let qpeak     = 0
let pass      = 0
let bracket   = 0

let delay_rise_nominal   = 0
let delay_fall_nominal   = 0
let delay_rise_kit       = 0
let delay_fall_kit       = 0
let pushout_rise_kit_pct = 0
let pushout_fall_kit_pct = 0
let limit_rise           = 0
let limit_fall           = 0
let excursion_rise_kit   = 0
let excursion_fall_kit   = 0
let setup_rise           = 0
let setup_fall           = 0
let hold_rise            = 0
let hold_fall            = 0

alter @vgate[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0 ]

* ----------------------------------------------------------------------
* nominal delay, D 1 ns before the GATE fall
* ----------------------------------------------------------------------
let t0 = tg - 1e-9 - ramp / 2
let t1 = tg - 1e-9 + ramp / 2

alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
let dq = 1
tran 2e-12 $&tend 0 2e-12
meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
destroy all
let delay_rise_nominal = dq
let limit_rise = 1.1 * dq

alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
let dq = 1
tran 2e-12 $&tend 0 2e-12
meas tran dq trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
destroy all
let delay_fall_nominal = dq
let limit_fall = 1.1 * dq

* ----------------------------------------------------------------------
* delay at the kit's setup
* ----------------------------------------------------------------------
let t0 = tg - kit_setup_rise - ramp / 2
let t1 = tg - kit_setup_rise + ramp / 2
alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
let dq = 1
tran 2e-12 $&tend 0 2e-12
meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
destroy all
let delay_rise_kit = dq
let pushout_rise_kit_pct = 100 * (delay_rise_kit / delay_rise_nominal - 1)

let t0 = tg - kit_setup_fall - ramp / 2
let t1 = tg - kit_setup_fall + ramp / 2
alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
let dq = 1
tran 2e-12 $&tend 0 2e-12
meas tran dq trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
destroy all
let delay_fall_kit = dq
let pushout_fall_kit_pct = 100 * (delay_fall_kit / delay_fall_nominal - 1)

* ----------------------------------------------------------------------
* Q at the kit's hold
* ----------------------------------------------------------------------
* A negative hold moves D before the GATE fall. The excursion is taken
* from Q's level at 1 ns, with the latch open and D steady.
let t0 = tg + kit_hold_rise - ramp / 2
let t1 = tg + kit_hold_rise + ramp / 2
alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
tran 2e-12 $&tend 0 2e-12
meas tran qheld find v(q) at=1e-9
meas tran qpeak max v(q) from=$&t0 to=$&tend
destroy all
let excursion_rise_kit = qpeak - qheld

let t0 = tg + kit_hold_fall - ramp / 2
let t1 = tg + kit_hold_fall + ramp / 2
alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
tran 2e-12 $&tend 0 2e-12
meas tran qheld find v(q) at=1e-9
meas tran qpeak min v(q) from=$&t0 to=$&tend
destroy all
let excursion_fall_kit = qheld - qpeak

* ----------------------------------------------------------------------
* setup searches
* ----------------------------------------------------------------------
* Step 0 runs the low end of the bracket and must fail, step 1 the high
* end and must pass, and steps 2 to 17 bisect. Q's delay is measured
* only where Q ends at D's new level, because a measure that finds no
* crossing is an error in the log. Otherwise dq stays at 1 s and fails.

* D rising, Q must end high
let low = lowest
let high = highest
let n = 0
while n < 18
  let offset = (low + high) / 2
  if n = 0
    let offset = lowest
  end
  if n = 1
    let offset = highest
  end
  let t0 = tg - offset - ramp / 2
  let t1 = tg - offset + ramp / 2
  let tcheck = tg + settle
  if offset < 0
    let tcheck = tg - offset + settle
  end
  alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
  let dq = 1
  tran 2e-12 $&tend 0 2e-12
  meas tran qend find v(q) at=$&tcheck
  if qend > 1.62
    meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 cross=last
  end
  destroy all
  let pass = (qend gt 1.62) and (dq le limit_rise)
  if (n = 0) & pass
    let bracket = 1
  end
  if (n = 1) & ~pass
    let bracket = 1
  end
  if n > 1
    if pass
      let high = offset
    else
      let low = offset
    end
  end
  let n = n + 1
end
let setup_rise = high

* D falling, Q must end low
let low = lowest
let high = highest
let n = 0
while n < 18
  let offset = (low + high) / 2
  if n = 0
    let offset = lowest
  end
  if n = 1
    let offset = highest
  end
  let t0 = tg - offset - ramp / 2
  let t1 = tg - offset + ramp / 2
  let tcheck = tg + settle
  if offset < 0
    let tcheck = tg - offset + settle
  end
  alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
  let dq = 1
  tran 2e-12 $&tend 0 2e-12
  meas tran qend find v(q) at=$&tcheck
  if qend < 0.18
    meas tran dq trig v(d) val=0.9 fall=1 targ v(q) val=0.9 cross=last
  end
  destroy all
  let pass = (qend lt 0.18) and (dq le limit_fall)
  if (n = 0) & pass
    let bracket = 1
  end
  if (n = 1) & ~pass
    let bracket = 1
  end
  if n > 1
    if pass
      let high = offset
    else
      let low = offset
    end
  end
  let n = n + 1
end
let setup_fall = high

* ----------------------------------------------------------------------
* hold searches
* ----------------------------------------------------------------------
* D moves offset after the GATE fall, and a hold passes where Q ends
* within 10% of VDD of its old level.

* D rising, Q must stay low
let low = lowest
let high = highest
let n = 0
while n < 18
  let offset = (low + high) / 2
  if n = 0
    let offset = lowest
  end
  if n = 1
    let offset = highest
  end
  let t0 = tg + offset - ramp / 2
  let t1 = tg + offset + ramp / 2
  let tcheck = tg + settle
  if offset > 0
    let tcheck = tg + offset + settle
  end
  alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
  tran 2e-12 $&tend 0 2e-12
  meas tran qend find v(q) at=$&tcheck
  destroy all
  let pass = qend lt 0.18
  if (n = 0) & pass
    let bracket = 1
  end
  if (n = 1) & ~pass
    let bracket = 1
  end
  if n > 1
    if pass
      let high = offset
    else
      let low = offset
    end
  end
  let n = n + 1
end
let hold_rise = high

* D falling, Q must stay high
let low = lowest
let high = highest
let n = 0
while n < 18
  let offset = (low + high) / 2
  if n = 0
    let offset = lowest
  end
  if n = 1
    let offset = highest
  end
  let t0 = tg + offset - ramp / 2
  let t1 = tg + offset + ramp / 2
  let tcheck = tg + settle
  if offset > 0
    let tcheck = tg + offset + settle
  end
  alter @vd[pwl] = [ 0 1.8 $&t0 1.8 $&t1 0 ]
  tran 2e-12 $&tend 0 2e-12
  meas tran qend find v(q) at=$&tcheck
  destroy all
  let pass = qend gt 1.62
  if (n = 0) & pass
    let bracket = 1
  end
  if (n = 1) & ~pass
    let bracket = 1
  end
  if n > 1
    if pass
      let high = offset
    else
      let low = offset
    end
  end
  let n = n + 1
end
let hold_fall = high

* ----------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------
if bracket
  echo "error: a search bracket end gave the wrong result"
  quit 1
end

echo "delay_rise_nominal = $&delay_rise_nominal"
echo "delay_fall_nominal = $&delay_fall_nominal"
echo "delay_rise_kit = $&delay_rise_kit"
echo "delay_fall_kit = $&delay_fall_kit"
echo "pushout_rise_kit_pct = $&pushout_rise_kit_pct"
echo "pushout_fall_kit_pct = $&pushout_fall_kit_pct"
echo "excursion_rise_kit = $&excursion_rise_kit"
echo "excursion_fall_kit = $&excursion_fall_kit"
echo "setup_rise = $&setup_rise"
echo "setup_fall = $&setup_fall"
echo "hold_rise = $&hold_rise"
echo "hold_fall = $&hold_fall"
quit 0
.endc
.end
