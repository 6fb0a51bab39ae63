lat_1 shared write launched by D with G high
* ======================================================================
* shared_write.sp    one inv_1 writing eight open latches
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
* The input of inv_1 rises at 3 ns and falls at 6 ns. Closed latches
* take the old level while their gate is high until 1 ns.
va      a      0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0)
vopen   open   0 {vdd}
vclosed closed 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* ----------------------------------------------------------------------
* eight open latches
* ----------------------------------------------------------------------
xdriver_k a d_k vpwr 0 inv_1
xk1 d_k open q_k vpwr 0 lat_1
xk2 d_k open q_k2 vpwr 0 lat_1
xk3 d_k open q_k3 vpwr 0 lat_1
xk4 d_k open q_k4 vpwr 0 lat_1
xk5 d_k open q_k5 vpwr 0 lat_1
xk6 d_k open q_k6 vpwr 0 lat_1
xk7 d_k open q_k7 vpwr 0 lat_1
xk8 d_k open q_k8 vpwr 0 lat_1
cq_k q_k 0 5f

xdriver_l a d_l vpwr 0 inv_1
xl1 d_l open q_l vpwr 0 lat_1_lifted
xl2 d_l open q_l2 vpwr 0 lat_1_lifted
xl3 d_l open q_l3 vpwr 0 lat_1_lifted
xl4 d_l open q_l4 vpwr 0 lat_1_lifted
xl5 d_l open q_l5 vpwr 0 lat_1_lifted
xl6 d_l open q_l6 vpwr 0 lat_1_lifted
xl7 d_l open q_l7 vpwr 0 lat_1_lifted
xl8 d_l open q_l8 vpwr 0 lat_1_lifted
cq_l q_l 0 5f

xdriver_s a d_s vpwr 0 inv_1
xs1 d_s open q_s vpwr 0 lat_1_strong
xs2 d_s open q_s2 vpwr 0 lat_1_strong
xs3 d_s open q_s3 vpwr 0 lat_1_strong
xs4 d_s open q_s4 vpwr 0 lat_1_strong
xs5 d_s open q_s5 vpwr 0 lat_1_strong
xs6 d_s open q_s6 vpwr 0 lat_1_strong
xs7 d_s open q_s7 vpwr 0 lat_1_strong
xs8 d_s open q_s8 vpwr 0 lat_1_strong
cq_s q_s 0 5f

xdriver_t a d_t vpwr 0 inv_1
xt1 d_t open q_t vpwr 0 lat_1_strong_lifted
xt2 d_t open q_t2 vpwr 0 lat_1_strong_lifted
xt3 d_t open q_t3 vpwr 0 lat_1_strong_lifted
xt4 d_t open q_t4 vpwr 0 lat_1_strong_lifted
xt5 d_t open q_t5 vpwr 0 lat_1_strong_lifted
xt6 d_t open q_t6 vpwr 0 lat_1_strong_lifted
xt7 d_t open q_t7 vpwr 0 lat_1_strong_lifted
xt8 d_t open q_t8 vpwr 0 lat_1_strong_lifted
cq_t q_t 0 5f

* ----------------------------------------------------------------------
* one open latch and seven closed on the old level
* ----------------------------------------------------------------------
xdriver_m a d_m vpwr 0 inv_1
xm1 d_m open   q_m  vpwr 0 lat_1
xm2 d_m closed q_m2 vpwr 0 lat_1
xm3 d_m closed q_m3 vpwr 0 lat_1
xm4 d_m closed q_m4 vpwr 0 lat_1
xm5 d_m closed q_m5 vpwr 0 lat_1
xm6 d_m closed q_m6 vpwr 0 lat_1
xm7 d_m closed q_m7 vpwr 0 lat_1
xm8 d_m closed q_m8 vpwr 0 lat_1
cq_m q_m 0 5f

xdriver_n a d_n vpwr 0 inv_1
xn1 d_n open   q_n  vpwr 0 lat_1_lifted
xn2 d_n closed q_n2 vpwr 0 lat_1
xn3 d_n closed q_n3 vpwr 0 lat_1
xn4 d_n closed q_n4 vpwr 0 lat_1
xn5 d_n closed q_n5 vpwr 0 lat_1
xn6 d_n closed q_n6 vpwr 0 lat_1
xn7 d_n closed q_n7 vpwr 0 lat_1
xn8 d_n closed q_n8 vpwr 0 lat_1
cq_n q_n 0 5f

.control
set noaskquit
set num_threads=1
tran 1p 9n

meas tran supply find v(vpwr) at=1n
let half = supply / 2

* ----------------------------------------------------------------------
* inv_1 input to Q, both edges
* ----------------------------------------------------------------------
meas tran open_fall   trig v(a) val=$&half rise=1 targ v(q_k) val=$&half fall=1
meas tran open_rise   trig v(a) val=$&half fall=1 targ v(q_k) val=$&half rise=1
meas tran lifted_fall trig v(a) val=$&half rise=1 targ v(q_l) val=$&half fall=1
meas tran lifted_rise trig v(a) val=$&half fall=1 targ v(q_l) val=$&half rise=1
meas tran strlif_fall  trig v(a) val=$&half rise=1 targ v(q_t) val=$&half fall=1
meas tran strlif_rise  trig v(a) val=$&half fall=1 targ v(q_t) val=$&half rise=1
meas tran strong_fall trig v(a) val=$&half rise=1 targ v(q_s) val=$&half fall=1
meas tran strong_rise trig v(a) val=$&half fall=1 targ v(q_s) val=$&half rise=1
meas tran mixed_fall  trig v(a) val=$&half rise=1 targ v(q_m) val=$&half fall=1
meas tran mixed_rise  trig v(a) val=$&half fall=1 targ v(q_m) val=$&half rise=1
meas tran mixlif_fall trig v(a) val=$&half rise=1 targ v(q_n) val=$&half fall=1
meas tran mixlif_rise trig v(a) val=$&half fall=1 targ v(q_n) val=$&half rise=1

* ----------------------------------------------------------------------
* closed latches after D has moved
* ----------------------------------------------------------------------
meas tran closed_low  find v(q_m2) at=5.9n
meas tran closed_high find v(q_m2) at=8.9n

let open_slowdown = open_fall / lifted_fall
if open_rise / lifted_rise > open_slowdown
  let open_slowdown = open_rise / lifted_rise
end
let strong_slowdown = strong_fall / strlif_fall
if strong_rise / strlif_rise > strong_slowdown
  let strong_slowdown = strong_rise / strlif_rise
end
let mixed_slowdown = mixed_fall / mixlif_fall
if mixed_rise / mixlif_rise > mixed_slowdown
  let mixed_slowdown = mixed_rise / mixlif_rise
end

let open_fall_ps = 1e12 * open_fall
let open_rise_ps = 1e12 * open_rise
echo "open_fall_ps = $&open_fall_ps"
echo "open_rise_ps = $&open_rise_ps"
echo "open_slowdown = $&open_slowdown"
echo "strong_slowdown = $&strong_slowdown"
echo "mixed_slowdown = $&mixed_slowdown"
echo "closed_low = $&closed_low"
echo "closed_high = $&closed_high"
quit 0
.endc
.end
