lat_1 stored level after a 1 s hold with D at the opposite level
* ======================================================================
* hold.sp    lat_1 store droop over a 1 s hold
* ======================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
.param vdd = 1.8
.include lat_1.spice
.include ../../../build/extracted/inv_1.spice

vsup vpwr 0 {vdd}

* ----------------------------------------------------------------------
* held states
* ----------------------------------------------------------------------
* Each latch takes its level while G is high until 1 ns, and its D
* driver moves to the opposite level at 2 ns and stays there.
vg   g   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vhi  hi  0 pwl(0 0 2n 0 2.1n {vdd})
vlo  lo  0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

xdriver_high hi d_high vpwr 0 inv_1
xdriver_low  lo d_low  vpwr 0 inv_1
xhigh d_high g q_high vpwr 0 lat_1
xlow  d_low  g q_low  vpwr 0 lat_1
xopen_high d_high g q_open_high vpwr 0 lat_1_lifted
xopen_low  d_low  g q_open_low  vpwr 0 lat_1_lifted

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* 1 s hold, 10 ms maximum step
* ----------------------------------------------------------------------
tran 1m 1 0 10m

meas tran supply     find v(vpwr)                at=1
meas tran store_high find v(xhigh.store)         at=1
meas tran store_low  find v(xlow.store)          at=1
meas tran open_high  find v(xopen_high.store)    at=1
meas tran open_low   find v(xopen_low.store)     at=1

let droop_high_pct      = 100 * (supply - store_high) / supply
let droop_low_pct       = 100 * store_low / supply
let open_droop_high_pct = 100 * (supply - open_high) / supply
let open_droop_low_pct  = 100 * open_low / supply
echo "droop_high_pct = $&droop_high_pct"
echo "droop_low_pct = $&droop_low_pct"
echo "open_droop_high_pct = $&open_droop_high_pct"
echo "open_droop_low_pct = $&open_droop_low_pct"
quit 0
.endc
.end
