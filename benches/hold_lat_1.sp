lat_1 held state after 1 s with the latch closed and D at the opposite level
* ======================================================================
* hold_lat_1.sp    lat_1 store and Q droop over a 1 s hold
* ======================================================================

* ----------------------------------------------------------------------
* held states
* ----------------------------------------------------------------------
* Each copy is written through the open latch, G falls over 100 ps at
* 1 ns to close it, and D moves to the opposite level over 100 ps at
* 2 ns, so that the input gate leaks against the held state. The name
* gives the level held on store and Q.
vsup  vpwr 0 {vdd}

vgate    gate    0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vd_high  d_high  0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vd_low   d_low   0 pwl(0 0     2n 0     2.1n {vdd})

XDUT_HIGH  d_high  gate  q_high  vpwr 0 lat_1
XDUT_LOW   d_low   gate  q_low   vpwr 0 lat_1

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* 1 s hold, 10 ms maximum step
* ----------------------------------------------------------------------
tran 1m 1 0 10m

meas tran store_high find v(xdut_high.store) at=1
meas tran store_low  find v(xdut_low.store)  at=1
meas tran q_high     find v(q_high)          at=1
meas tran q_low      find v(q_low)           at=1
meas tran supply     find v(vpwr)            at=1

* ----------------------------------------------------------------------
* droop from each rail, in percent of VDD
* ----------------------------------------------------------------------
let droop_store_high_pct = 100 * abs(supply - store_high) / supply
let droop_q_high_pct     = 100 * abs(supply - q_high) / supply
let droop_store_low_pct  = 100 * abs(store_low) / supply
let droop_q_low_pct      = 100 * abs(q_low) / supply

let droop_pct = droop_store_high_pct
if droop_q_high_pct > droop_pct
  let droop_pct = droop_q_high_pct
end
if droop_store_low_pct > droop_pct
  let droop_pct = droop_store_low_pct
end
if droop_q_low_pct > droop_pct
  let droop_pct = droop_q_low_pct
end

echo "droop_store_high_pct = $&droop_store_high_pct"
echo "droop_q_high_pct = $&droop_q_high_pct"
echo "droop_store_low_pct = $&droop_store_low_pct"
echo "droop_q_low_pct = $&droop_q_low_pct"
echo "droop_pct = $&droop_pct"
quit 0
.endc

.end
