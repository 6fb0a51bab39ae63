lat_1 Q and store at G edges with D steady, and closed latches under a moving D
* ======================================================================
* edges.sp    lat_1 disturbance at G edges and from D
* ======================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include lat_1.spice
.include ../../../build/extracted/inv_1.spice

vsup vpwr 0 {vdd}

* ----------------------------------------------------------------------
* G toggling with D steady
* ----------------------------------------------------------------------
* G falls at 2 ns and 6 ns and rises at 4 ns and 8 ns with a 60 ps 20-80
* ramp. One latch holds D high and one D low.
vg g 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 5.95n {vdd} 6.05n 0 7.95n 0 8.05n {vdd})
xhigh vpwr g q_high vpwr 0 lat_1
xlow  0    g q_low  vpwr 0 lat_1
cq_high q_high 0 5f
cq_low  q_low  0 5f

* ----------------------------------------------------------------------
* eight closed latches on one inv_1 with D moving
* ----------------------------------------------------------------------
* Four latches close on D high at 1 ns and four on D low at 2.5 ns, and
* D then toggles four times while every gate is low.
va       a        0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0 5n 0 5.1n {vdd} 6.5n {vdd} 6.6n 0 8n 0 8.1n {vdd})
vg_high  g_high   0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0)
vg_low   g_low    0 pwl(0 {vdd} 2.45n {vdd} 2.55n 0)
xdriver  a d_bank vpwr 0 inv_1
xh1 d_bank g_high q_h1 vpwr 0 lat_1
xh2 d_bank g_high q_h2 vpwr 0 lat_1
xh3 d_bank g_high q_h3 vpwr 0 lat_1
xh4 d_bank g_high q_h4 vpwr 0 lat_1
xl1 d_bank g_low  q_l1 vpwr 0 lat_1
xl2 d_bank g_low  q_l2 vpwr 0 lat_1
xl3 d_bank g_low  q_l3 vpwr 0 lat_1
xl4 d_bank g_low  q_l4 vpwr 0 lat_1

.control
set noaskquit
set num_threads=1
tran 1p 10n

meas tran supply find v(vpwr) at=1n

* ----------------------------------------------------------------------
* G edges, D steady
* ----------------------------------------------------------------------
meas tran q_high_min     min v(q_high)       from=1.5n to=10n
meas tran q_low_max      max v(q_low)        from=1.5n to=10n
meas tran store_high_min min v(xhigh.store)  from=1.5n to=10n
meas tran store_high_max max v(xhigh.store)  from=1.5n to=10n
meas tran store_low_min  min v(xlow.store)   from=1.5n to=10n
meas tran store_low_max  max v(xlow.store)   from=1.5n to=10n

* ----------------------------------------------------------------------
* closed latches, D toggling
* ----------------------------------------------------------------------
meas tran bank_high_min  min v(xh1.store)    from=3n to=10n
meas tran bank_low_max   max v(xl1.store)    from=3n to=10n
meas tran bank_qh_min    min v(q_h1)         from=3n to=10n
meas tran bank_ql_max    max v(q_l1)         from=3n to=10n

let q_high_dip_pct  = 100 * (supply - q_high_min) / supply
let q_low_peak_pct  = 100 * q_low_max / supply
let store_high_dip_mv  = 1000 * (supply - store_high_min)
let store_high_over_mv = 1000 * (store_high_max - supply)
let store_low_under_mv = -1000 * store_low_min
let store_low_peak_mv  = 1000 * store_low_max
let bank_high_dip_mv   = 1000 * (supply - bank_high_min)
let bank_low_peak_mv   = 1000 * bank_low_max
let bank_q_dip_pct     = 100 * (supply - bank_qh_min) / supply
let bank_q_peak_pct    = 100 * bank_ql_max / supply
echo "q_high_dip_pct = $&q_high_dip_pct"
echo "q_low_peak_pct = $&q_low_peak_pct"
echo "store_high_dip_mv = $&store_high_dip_mv"
echo "store_high_over_mv = $&store_high_over_mv"
echo "store_low_under_mv = $&store_low_under_mv"
echo "store_low_peak_mv = $&store_low_peak_mv"
echo "bank_high_dip_mv = $&bank_high_dip_mv"
echo "bank_low_peak_mv = $&bank_low_peak_mv"
echo "bank_q_dip_pct = $&bank_q_dip_pct"
echo "bank_q_peak_pct = $&bank_q_peak_pct"
quit 0
.endc
.end
