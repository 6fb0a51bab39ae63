lat_1 shared write launched by G rising onto eight latches
* ======================================================================
* shared_reopen.sp    eight latches reopened onto one inv_1
* ======================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include lat_1.spice
.include ../../../build/extracted/inv_1.spice

vsup vpwr 0 {vdd}

* ----------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------
* Every latch stores the level that D leaves while it is closed, so G
* rising at 5 ns and 10 ns writes against the stored level, as when a
* FIFO stage empties with its predecessor's word already waiting.
va a 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0)
vg g 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 10n 0 10.1n {vdd})

* ----------------------------------------------------------------------
* bank with keepers
* ----------------------------------------------------------------------
xdriver_k a d_k vpwr 0 inv_1
xk1 d_k g q_k vpwr 0 lat_1
xk2 d_k g q_k2 vpwr 0 lat_1
xk3 d_k g q_k3 vpwr 0 lat_1
xk4 d_k g q_k4 vpwr 0 lat_1
xk5 d_k g q_k5 vpwr 0 lat_1
xk6 d_k g q_k6 vpwr 0 lat_1
xk7 d_k g q_k7 vpwr 0 lat_1
xk8 d_k g q_k8 vpwr 0 lat_1
cq_k q_k 0 5f

* ----------------------------------------------------------------------
* bank with the keeper drains lifted
* ----------------------------------------------------------------------
xdriver_l a d_l vpwr 0 inv_1
xl1 d_l g q_l vpwr 0 lat_1_lifted
xl2 d_l g q_l2 vpwr 0 lat_1_lifted
xl3 d_l g q_l3 vpwr 0 lat_1_lifted
xl4 d_l g q_l4 vpwr 0 lat_1_lifted
xl5 d_l g q_l5 vpwr 0 lat_1_lifted
xl6 d_l g q_l6 vpwr 0 lat_1_lifted
xl7 d_l g q_l7 vpwr 0 lat_1_lifted
xl8 d_l g q_l8 vpwr 0 lat_1_lifted
cq_l q_l 0 5f

* ----------------------------------------------------------------------
* keeper inverter ten times wider, with and without its drains
* ----------------------------------------------------------------------
xdriver_s a d_s vpwr 0 inv_1
xs1 d_s g q_s vpwr 0 lat_1_strong
xs2 d_s g q_s2 vpwr 0 lat_1_strong
xs3 d_s g q_s3 vpwr 0 lat_1_strong
xs4 d_s g q_s4 vpwr 0 lat_1_strong
xs5 d_s g q_s5 vpwr 0 lat_1_strong
xs6 d_s g q_s6 vpwr 0 lat_1_strong
xs7 d_s g q_s7 vpwr 0 lat_1_strong
xs8 d_s g q_s8 vpwr 0 lat_1_strong
cq_s q_s 0 5f

xdriver_t a d_t vpwr 0 inv_1
xt1 d_t g q_t vpwr 0 lat_1_strong_lifted
xt2 d_t g q_t2 vpwr 0 lat_1_strong_lifted
xt3 d_t g q_t3 vpwr 0 lat_1_strong_lifted
xt4 d_t g q_t4 vpwr 0 lat_1_strong_lifted
xt5 d_t g q_t5 vpwr 0 lat_1_strong_lifted
xt6 d_t g q_t6 vpwr 0 lat_1_strong_lifted
xt7 d_t g q_t7 vpwr 0 lat_1_strong_lifted
xt8 d_t g q_t8 vpwr 0 lat_1_strong_lifted
cq_t q_t 0 5f

.control
set noaskquit
set num_threads=1
tran 1p 12n

* ----------------------------------------------------------------------
* G to Q, both edges
* ----------------------------------------------------------------------
meas tran supply find v(vpwr) at=1n
let half = supply / 2
meas tran keeper_fall trig v(g) val=$&half rise=1 targ v(q_k) val=$&half fall=1
meas tran lifted_fall trig v(g) val=$&half rise=1 targ v(q_l) val=$&half fall=1
meas tran keeper_rise trig v(g) val=$&half rise=2 targ v(q_k) val=$&half rise=1
meas tran lifted_rise trig v(g) val=$&half rise=2 targ v(q_l) val=$&half rise=1

meas tran strong_fall trig v(g) val=$&half rise=1 targ v(q_s) val=$&half fall=1
meas tran strlif_fall trig v(g) val=$&half rise=1 targ v(q_t) val=$&half fall=1
meas tran strong_rise trig v(g) val=$&half rise=2 targ v(q_s) val=$&half rise=1
meas tran strlif_rise trig v(g) val=$&half rise=2 targ v(q_t) val=$&half rise=1

* ----------------------------------------------------------------------
* D disturbed by the opening banks
* ----------------------------------------------------------------------
meas tran d_keeper_peak  max v(d_k) from=5n  to=6n
meas tran d_keeper_dip   min v(d_k) from=10n to=11n
meas tran d_lifted_peak  max v(d_l) from=5n  to=6n
meas tran d_lifted_dip   min v(d_l) from=10n to=11n

let fall_slowdown = keeper_fall / lifted_fall
let rise_slowdown = keeper_rise / lifted_rise
let slowdown = fall_slowdown
if rise_slowdown > slowdown
  let slowdown = rise_slowdown
end
let strong_slowdown = strong_fall / strlif_fall
if strong_rise / strlif_rise > strong_slowdown
  let strong_slowdown = strong_rise / strlif_rise
end
let keeper_fall_ps = 1e12 * keeper_fall
let lifted_fall_ps = 1e12 * lifted_fall
let keeper_rise_ps = 1e12 * keeper_rise
let lifted_rise_ps = 1e12 * lifted_rise
let d_peak_pct = 100 * d_keeper_peak / supply
let d_dip_pct  = 100 * (supply - d_keeper_dip) / supply
echo "keeper_fall_ps = $&keeper_fall_ps"
echo "lifted_fall_ps = $&lifted_fall_ps"
echo "keeper_rise_ps = $&keeper_rise_ps"
echo "lifted_rise_ps = $&lifted_rise_ps"
echo "fall_slowdown = $&fall_slowdown"
echo "rise_slowdown = $&rise_slowdown"
echo "slowdown = $&slowdown"
echo "strong_slowdown = $&strong_slowdown"
echo "d_peak_pct = $&d_peak_pct"
echo "d_dip_pct = $&d_dip_pct"
quit 0
.endc
.end
