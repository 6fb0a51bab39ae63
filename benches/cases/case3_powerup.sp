c2_1 held state with A low and B high
* ======================================================================
* case3_powerup.sp    both states of c2_1 stable with A=0, B=1
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.80

.include benches/c2_1_provisional.spice

* ----------------------------------------------------------------------
* copies of the cell
* ----------------------------------------------------------------------
* The first two start in opposite states from a settled supply.
vsup  vpwr 0 {vdd}
va    a    0 0
vb    b    0 {vdd}
xlow  a b y_low  vpwr 0 c2_1
xhigh a b y_high vpwr 0 c2_1
clow  y_low  0 5f
chigh y_high 0 5f

* third copy on a supply that ramps up from 0 in 1 us
vramp  vramp 0 pwl(0 0 1u {vdd})
xramp  a vramp y_ramp vramp 0 c2_1
cramp  y_ramp 0 5f

.nodeset v(y_low)=0 v(y_high)={vdd}
.ic      v(y_low)=0 v(y_high)={vdd}

.control
set noaskquit

setplot const
let op_y_low  = 0
let op_y_high = 0
let op_x_low  = 0
let op_x_high = 0

* ----------------------------------------------------------------------
* operating points
* ----------------------------------------------------------------------
* The node sets are released once the solution is found, so each result
* is a DC solution of the cell and not a forced value.
op
let const.op_y_low  = v(y_low)
let const.op_y_high = v(y_high)
let const.op_x_low  = v(xlow.x)
let const.op_x_high = v(xhigh.x)
echo "op_y_start_low = $&const.op_y_low"
echo "op_x_start_low = $&const.op_x_low"
echo "op_y_start_high = $&const.op_y_high"
echo "op_x_start_high = $&const.op_x_high"

* ----------------------------------------------------------------------
* held for 20 ns
* ----------------------------------------------------------------------
tran 10p 20n
let end_low  = v(y_low)[length(v(y_low)) - 1]
let end_high = v(y_high)[length(v(y_high)) - 1]
let max_low  = vecmax(v(y_low))
let min_high = vecmin(v(y_high))
echo "tran_y_end_start_low = $&end_low"
echo "tran_y_max_start_low = $&max_low"
echo "tran_y_end_start_high = $&end_high"
echo "tran_y_min_start_high = $&min_high"

let vdd = v(vpwr)[0]
let both_stable = 0
if max_low < 0.1*vdd & min_high > 0.9*vdd & const.op_y_low < 0.1*vdd & const.op_y_high > 0.9*vdd
  let both_stable = 1
end
echo "both_states_stable = $&both_stable"

* ----------------------------------------------------------------------
* power-up on a ramped supply
* ----------------------------------------------------------------------
tran 1n 2u
let end_ramp = v(y_ramp)[length(v(y_ramp)) - 1]
echo "powerup_y_ramp = $&end_ramp"

echo "done = 1"
quit 0
.endc

.end
