mutex_1 held grant after 1 s, with and without the other request waiting
* ======================================================================
* hold_mutex_1.sp    mutex_1 grant and latch droop over a 1 s hold
* ======================================================================

* ----------------------------------------------------------------------
* held grants
* ----------------------------------------------------------------------
* Each copy raises its first request over 100 ps at 1 ns and, where
* the other request waits, raises that one at 2 ns, once the grant is
* out. The name gives the grant held. With G1 held, latch1 and G2 sit
* at VGND and latch2 and G1 at VPWR; G2 held is the mirror.
vsup  vpwr 0 {vdd}

vfirst  first  0 pwl(0 0 1n 0 1.1n {vdd})
vsecond second 0 pwl(0 0 2n 0 2.1n {vdd})

XDUT_G1_ALONE    first  0       g1_alone_g1    g1_alone_g2    vpwr 0 mutex_1
XDUT_G1_WAITING  first  second  g1_waiting_g1  g1_waiting_g2  vpwr 0 mutex_1
XDUT_G2_ALONE    0      first   g2_alone_g1    g2_alone_g2    vpwr 0 mutex_1
XDUT_G2_WAITING  second first   g2_waiting_g1  g2_waiting_g2  vpwr 0 mutex_1

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* 1 s hold, 10 ms maximum step
* ----------------------------------------------------------------------
tran 1m 1 0 10m

meas tran supply find v(vpwr) at=1
meas tran end_g1_alone_g1        find v(g1_alone_g1) at=1
meas tran end_g1_alone_g2        find v(g1_alone_g2) at=1
meas tran end_g1_alone_latch1    find v(xdut_g1_alone.latch1) at=1
meas tran end_g1_alone_latch2    find v(xdut_g1_alone.latch2) at=1
meas tran end_g1_waiting_g1      find v(g1_waiting_g1) at=1
meas tran end_g1_waiting_g2      find v(g1_waiting_g2) at=1
meas tran end_g1_waiting_latch1  find v(xdut_g1_waiting.latch1) at=1
meas tran end_g1_waiting_latch2  find v(xdut_g1_waiting.latch2) at=1
meas tran end_g2_alone_g1        find v(g2_alone_g1) at=1
meas tran end_g2_alone_g2        find v(g2_alone_g2) at=1
meas tran end_g2_alone_latch1    find v(xdut_g2_alone.latch1) at=1
meas tran end_g2_alone_latch2    find v(xdut_g2_alone.latch2) at=1
meas tran end_g2_waiting_g1      find v(g2_waiting_g1) at=1
meas tran end_g2_waiting_g2      find v(g2_waiting_g2) at=1
meas tran end_g2_waiting_latch1  find v(xdut_g2_waiting.latch1) at=1
meas tran end_g2_waiting_latch2  find v(xdut_g2_waiting.latch2) at=1

* ----------------------------------------------------------------------
* droop from each rail, in percent of VDD
* ----------------------------------------------------------------------
let droop_g1_alone_g1_pct            = 100 * abs(supply - end_g1_alone_g1) / supply
let droop_g1_alone_g2_pct            = 100 * abs(end_g1_alone_g2) / supply
let droop_g1_alone_latch1_pct        = 100 * abs(end_g1_alone_latch1) / supply
let droop_g1_alone_latch2_pct        = 100 * abs(supply - end_g1_alone_latch2) / supply
let droop_g1_waiting_g1_pct          = 100 * abs(supply - end_g1_waiting_g1) / supply
let droop_g1_waiting_g2_pct          = 100 * abs(end_g1_waiting_g2) / supply
let droop_g1_waiting_latch1_pct      = 100 * abs(end_g1_waiting_latch1) / supply
let droop_g1_waiting_latch2_pct      = 100 * abs(supply - end_g1_waiting_latch2) / supply
let droop_g2_alone_g1_pct            = 100 * abs(end_g2_alone_g1) / supply
let droop_g2_alone_g2_pct            = 100 * abs(supply - end_g2_alone_g2) / supply
let droop_g2_alone_latch1_pct        = 100 * abs(supply - end_g2_alone_latch1) / supply
let droop_g2_alone_latch2_pct        = 100 * abs(end_g2_alone_latch2) / supply
let droop_g2_waiting_g1_pct          = 100 * abs(end_g2_waiting_g1) / supply
let droop_g2_waiting_g2_pct          = 100 * abs(supply - end_g2_waiting_g2) / supply
let droop_g2_waiting_latch1_pct      = 100 * abs(supply - end_g2_waiting_latch1) / supply
let droop_g2_waiting_latch2_pct      = 100 * abs(end_g2_waiting_latch2) / supply

let droop_pct = droop_g1_alone_g1_pct
if droop_g1_alone_g2_pct gt droop_pct
  let droop_pct = droop_g1_alone_g2_pct
end
if droop_g1_alone_latch1_pct gt droop_pct
  let droop_pct = droop_g1_alone_latch1_pct
end
if droop_g1_alone_latch2_pct gt droop_pct
  let droop_pct = droop_g1_alone_latch2_pct
end
if droop_g1_waiting_g1_pct gt droop_pct
  let droop_pct = droop_g1_waiting_g1_pct
end
if droop_g1_waiting_g2_pct gt droop_pct
  let droop_pct = droop_g1_waiting_g2_pct
end
if droop_g1_waiting_latch1_pct gt droop_pct
  let droop_pct = droop_g1_waiting_latch1_pct
end
if droop_g1_waiting_latch2_pct gt droop_pct
  let droop_pct = droop_g1_waiting_latch2_pct
end
if droop_g2_alone_g1_pct gt droop_pct
  let droop_pct = droop_g2_alone_g1_pct
end
if droop_g2_alone_g2_pct gt droop_pct
  let droop_pct = droop_g2_alone_g2_pct
end
if droop_g2_alone_latch1_pct gt droop_pct
  let droop_pct = droop_g2_alone_latch1_pct
end
if droop_g2_alone_latch2_pct gt droop_pct
  let droop_pct = droop_g2_alone_latch2_pct
end
if droop_g2_waiting_g1_pct gt droop_pct
  let droop_pct = droop_g2_waiting_g1_pct
end
if droop_g2_waiting_g2_pct gt droop_pct
  let droop_pct = droop_g2_waiting_g2_pct
end
if droop_g2_waiting_latch1_pct gt droop_pct
  let droop_pct = droop_g2_waiting_latch1_pct
end
if droop_g2_waiting_latch2_pct gt droop_pct
  let droop_pct = droop_g2_waiting_latch2_pct
end

echo "droop_g1_alone_g1_pct = $&droop_g1_alone_g1_pct"
echo "droop_g1_alone_g2_pct = $&droop_g1_alone_g2_pct"
echo "droop_g1_alone_latch1_pct = $&droop_g1_alone_latch1_pct"
echo "droop_g1_alone_latch2_pct = $&droop_g1_alone_latch2_pct"
echo "droop_g1_waiting_g1_pct = $&droop_g1_waiting_g1_pct"
echo "droop_g1_waiting_g2_pct = $&droop_g1_waiting_g2_pct"
echo "droop_g1_waiting_latch1_pct = $&droop_g1_waiting_latch1_pct"
echo "droop_g1_waiting_latch2_pct = $&droop_g1_waiting_latch2_pct"
echo "droop_g2_alone_g1_pct = $&droop_g2_alone_g1_pct"
echo "droop_g2_alone_g2_pct = $&droop_g2_alone_g2_pct"
echo "droop_g2_alone_latch1_pct = $&droop_g2_alone_latch1_pct"
echo "droop_g2_alone_latch2_pct = $&droop_g2_alone_latch2_pct"
echo "droop_g2_waiting_g1_pct = $&droop_g2_waiting_g1_pct"
echo "droop_g2_waiting_g2_pct = $&droop_g2_waiting_g2_pct"
echo "droop_g2_waiting_latch1_pct = $&droop_g2_waiting_latch1_pct"
echo "droop_g2_waiting_latch2_pct = $&droop_g2_waiting_latch2_pct"
echo "droop_pct = $&droop_pct"
quit 0
.endc

.end
