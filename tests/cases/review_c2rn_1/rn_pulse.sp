c2rn_1 short RN pulses from Y high
* ======================================================================
* rn_pulse.sp    c2rn_1 state after an RN low pulse of each width
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include ../../../build/extracted/c2rn_1.spice

vsup vpwr 0 {vdd}
* Y set high with A and B high, then held with B falling at 1 ns
vb b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
* RN falls through VDD/2 at 3.05 ns and rises through it WIDTH ps later,
* with 100 ps ramps as the reset bench has
vrn_w40 rn_w40 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.040n 0 3.140n {vdd})
xdut_w40 vpwr b rn_w40 y_w40 vpwr 0 c2rn_1
cy_w40 y_w40 0 9f
vrn_w60 rn_w60 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.060n 0 3.160n {vdd})
xdut_w60 vpwr b rn_w60 y_w60 vpwr 0 c2rn_1
cy_w60 y_w60 0 9f
vrn_w80 rn_w80 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.080n 0 3.180n {vdd})
xdut_w80 vpwr b rn_w80 y_w80 vpwr 0 c2rn_1
cy_w80 y_w80 0 9f
vrn_w100 rn_w100 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.100n 0 3.200n {vdd})
xdut_w100 vpwr b rn_w100 y_w100 vpwr 0 c2rn_1
cy_w100 y_w100 0 9f
vrn_w120 rn_w120 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.120n 0 3.220n {vdd})
xdut_w120 vpwr b rn_w120 y_w120 vpwr 0 c2rn_1
cy_w120 y_w120 0 9f
vrn_w140 rn_w140 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.140n 0 3.240n {vdd})
xdut_w140 vpwr b rn_w140 y_w140 vpwr 0 c2rn_1
cy_w140 y_w140 0 9f
vrn_w160 rn_w160 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.160n 0 3.260n {vdd})
xdut_w160 vpwr b rn_w160 y_w160 vpwr 0 c2rn_1
cy_w160 y_w160 0 9f
vrn_w180 rn_w180 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.180n 0 3.280n {vdd})
xdut_w180 vpwr b rn_w180 y_w180 vpwr 0 c2rn_1
cy_w180 y_w180 0 9f
vrn_w200 rn_w200 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.200n 0 3.300n {vdd})
xdut_w200 vpwr b rn_w200 y_w200 vpwr 0 c2rn_1
cy_w200 y_w200 0 9f
vrn_w220 rn_w220 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.220n 0 3.320n {vdd})
xdut_w220 vpwr b rn_w220 y_w220 vpwr 0 c2rn_1
cy_w220 y_w220 0 9f
vrn_w240 rn_w240 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.240n 0 3.340n {vdd})
xdut_w240 vpwr b rn_w240 y_w240 vpwr 0 c2rn_1
cy_w240 y_w240 0 9f
vrn_w260 rn_w260 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.260n 0 3.360n {vdd})
xdut_w260 vpwr b rn_w260 y_w260 vpwr 0 c2rn_1
cy_w260 y_w260 0 9f
vrn_w280 rn_w280 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.280n 0 3.380n {vdd})
xdut_w280 vpwr b rn_w280 y_w280 vpwr 0 c2rn_1
cy_w280 y_w280 0 9f
vrn_w300 rn_w300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.300n 0 3.400n {vdd})
xdut_w300 vpwr b rn_w300 y_w300 vpwr 0 c2rn_1
cy_w300 y_w300 0 9f

.control
set noaskquit
set num_threads=1
tran 1p 10n 0 5p
meas tran supply find v(vpwr) at=10n
meas tran low_w40 min v(y_w40) from=3n to=10n
meas tran end_w40 find v(y_w40) at=10n
let low_pct_w40 = 100 * low_w40 / supply
let end_pct_w40 = 100 * end_w40 / supply
echo "w40_lowest_pct = $&low_pct_w40"
echo "w40_end_pct = $&end_pct_w40"
meas tran low_w60 min v(y_w60) from=3n to=10n
meas tran end_w60 find v(y_w60) at=10n
let low_pct_w60 = 100 * low_w60 / supply
let end_pct_w60 = 100 * end_w60 / supply
echo "w60_lowest_pct = $&low_pct_w60"
echo "w60_end_pct = $&end_pct_w60"
meas tran low_w80 min v(y_w80) from=3n to=10n
meas tran end_w80 find v(y_w80) at=10n
let low_pct_w80 = 100 * low_w80 / supply
let end_pct_w80 = 100 * end_w80 / supply
echo "w80_lowest_pct = $&low_pct_w80"
echo "w80_end_pct = $&end_pct_w80"
meas tran low_w100 min v(y_w100) from=3n to=10n
meas tran end_w100 find v(y_w100) at=10n
let low_pct_w100 = 100 * low_w100 / supply
let end_pct_w100 = 100 * end_w100 / supply
echo "w100_lowest_pct = $&low_pct_w100"
echo "w100_end_pct = $&end_pct_w100"
meas tran low_w120 min v(y_w120) from=3n to=10n
meas tran end_w120 find v(y_w120) at=10n
let low_pct_w120 = 100 * low_w120 / supply
let end_pct_w120 = 100 * end_w120 / supply
echo "w120_lowest_pct = $&low_pct_w120"
echo "w120_end_pct = $&end_pct_w120"
meas tran low_w140 min v(y_w140) from=3n to=10n
meas tran end_w140 find v(y_w140) at=10n
let low_pct_w140 = 100 * low_w140 / supply
let end_pct_w140 = 100 * end_w140 / supply
echo "w140_lowest_pct = $&low_pct_w140"
echo "w140_end_pct = $&end_pct_w140"
meas tran low_w160 min v(y_w160) from=3n to=10n
meas tran end_w160 find v(y_w160) at=10n
let low_pct_w160 = 100 * low_w160 / supply
let end_pct_w160 = 100 * end_w160 / supply
echo "w160_lowest_pct = $&low_pct_w160"
echo "w160_end_pct = $&end_pct_w160"
meas tran low_w180 min v(y_w180) from=3n to=10n
meas tran end_w180 find v(y_w180) at=10n
let low_pct_w180 = 100 * low_w180 / supply
let end_pct_w180 = 100 * end_w180 / supply
echo "w180_lowest_pct = $&low_pct_w180"
echo "w180_end_pct = $&end_pct_w180"
meas tran low_w200 min v(y_w200) from=3n to=10n
meas tran end_w200 find v(y_w200) at=10n
let low_pct_w200 = 100 * low_w200 / supply
let end_pct_w200 = 100 * end_w200 / supply
echo "w200_lowest_pct = $&low_pct_w200"
echo "w200_end_pct = $&end_pct_w200"
meas tran low_w220 min v(y_w220) from=3n to=10n
meas tran end_w220 find v(y_w220) at=10n
let low_pct_w220 = 100 * low_w220 / supply
let end_pct_w220 = 100 * end_w220 / supply
echo "w220_lowest_pct = $&low_pct_w220"
echo "w220_end_pct = $&end_pct_w220"
meas tran low_w240 min v(y_w240) from=3n to=10n
meas tran end_w240 find v(y_w240) at=10n
let low_pct_w240 = 100 * low_w240 / supply
let end_pct_w240 = 100 * end_w240 / supply
echo "w240_lowest_pct = $&low_pct_w240"
echo "w240_end_pct = $&end_pct_w240"
meas tran low_w260 min v(y_w260) from=3n to=10n
meas tran end_w260 find v(y_w260) at=10n
let low_pct_w260 = 100 * low_w260 / supply
let end_pct_w260 = 100 * end_w260 / supply
echo "w260_lowest_pct = $&low_pct_w260"
echo "w260_end_pct = $&end_pct_w260"
meas tran low_w280 min v(y_w280) from=3n to=10n
meas tran end_w280 find v(y_w280) at=10n
let low_pct_w280 = 100 * low_w280 / supply
let end_pct_w280 = 100 * end_w280 / supply
echo "w280_lowest_pct = $&low_pct_w280"
echo "w280_end_pct = $&end_pct_w280"
meas tran low_w300 min v(y_w300) from=3n to=10n
meas tran end_w300 find v(y_w300) at=10n
let low_pct_w300 = 100 * low_w300 / supply
let end_pct_w300 = 100 * end_w300 / supply
echo "w300_lowest_pct = $&low_pct_w300"
echo "w300_end_pct = $&end_pct_w300"
quit 0
.endc
.end
