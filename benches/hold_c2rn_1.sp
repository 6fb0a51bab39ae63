c2rn_1 held state after 1 s with the inputs at their hold levels and RN high
* ======================================================================
* hold_c2rn_1.sp    c2rn_1 state node droop over a 1 s hold
* ======================================================================

* ----------------------------------------------------------------------
* held states
* ----------------------------------------------------------------------
* Each copy sets its state with both inputs equal at t = 0, then moves
* one input over 100 ps at 1 ns to reach a hold vector, and holds it.
* The name gives the state of X and the input left high. RN is held at
* VPWR, where MPR only leaks onto X.
vsup  vpwr 0 {vdd}

vhigh_a_a  high_a_a  0 pwl(0 0 1n 0 1.1n {vdd})
vhigh_b_b  high_b_b  0 pwl(0 0 1n 0 1.1n {vdd})
vlow_a_b   low_a_b   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vlow_b_a   low_b_a   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

XDUT_HIGH_A  high_a_a  0         vpwr  y_high_a  vpwr 0 c2rn_1
XDUT_HIGH_B  0         high_b_b  vpwr  y_high_b  vpwr 0 c2rn_1
XDUT_LOW_A   vpwr      low_a_b   vpwr  y_low_a   vpwr 0 c2rn_1
XDUT_LOW_B   low_b_a   vpwr      vpwr  y_low_b   vpwr 0 c2rn_1

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* 1 s hold, 10 ms maximum step
* ----------------------------------------------------------------------
tran 1m 1 0 10m

meas tran x_high_a find v(xdut_high_a.x) at=1
meas tran x_high_b find v(xdut_high_b.x) at=1
meas tran x_low_a  find v(xdut_low_a.x)  at=1
meas tran x_low_b  find v(xdut_low_b.x)  at=1
meas tran supply   find v(vpwr)          at=1

* ----------------------------------------------------------------------
* droop from each rail, in percent of VDD
* ----------------------------------------------------------------------
let droop_high_a_pct = 100 * abs(supply - x_high_a) / supply
let droop_high_b_pct = 100 * abs(supply - x_high_b) / supply
let droop_low_a_pct  = 100 * abs(x_low_a) / supply
let droop_low_b_pct  = 100 * abs(x_low_b) / supply

let droop_pct = droop_high_a_pct
if droop_high_b_pct > droop_pct
  let droop_pct = droop_high_b_pct
end
if droop_low_a_pct > droop_pct
  let droop_pct = droop_low_a_pct
end
if droop_low_b_pct > droop_pct
  let droop_pct = droop_low_b_pct
end

echo "droop_high_a_pct = $&droop_high_a_pct"
echo "droop_high_b_pct = $&droop_high_b_pct"
echo "droop_low_a_pct = $&droop_low_a_pct"
echo "droop_low_b_pct = $&droop_low_b_pct"
echo "droop_pct = $&droop_pct"
quit 0
.endc

.end
