c2rn_1 RN released while A falls with B high, near the balance point
* ======================================================================
* rn_release_balance.sp    RN rising against a falling A, fine skews
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include ../../../build/extracted/c2rn_1.spice

vsup vpwr 0 {vdd}
* RN crosses VDD/2 at 2.05 ns; A crosses VDD/2 SKEW ps later
vrn rn 0 pwl(0 0 2n 0 2.1n {vdd})
va_p120 a_p120 0 pwl(0 {vdd} 2.12000n {vdd} 2.22000n 0)
xdut_p120 a_p120 vpwr rn y_p120 vpwr 0 c2rn_1
cy_p120 y_p120 0 9f
va_p120_5 a_p120_5 0 pwl(0 {vdd} 2.12050n {vdd} 2.22050n 0)
xdut_p120_5 a_p120_5 vpwr rn y_p120_5 vpwr 0 c2rn_1
cy_p120_5 y_p120_5 0 9f
va_p121 a_p121 0 pwl(0 {vdd} 2.12100n {vdd} 2.22100n 0)
xdut_p121 a_p121 vpwr rn y_p121 vpwr 0 c2rn_1
cy_p121 y_p121 0 9f
va_p121_5 a_p121_5 0 pwl(0 {vdd} 2.12150n {vdd} 2.22150n 0)
xdut_p121_5 a_p121_5 vpwr rn y_p121_5 vpwr 0 c2rn_1
cy_p121_5 y_p121_5 0 9f
va_p122 a_p122 0 pwl(0 {vdd} 2.12200n {vdd} 2.22200n 0)
xdut_p122 a_p122 vpwr rn y_p122 vpwr 0 c2rn_1
cy_p122 y_p122 0 9f
va_p122_5 a_p122_5 0 pwl(0 {vdd} 2.12250n {vdd} 2.22250n 0)
xdut_p122_5 a_p122_5 vpwr rn y_p122_5 vpwr 0 c2rn_1
cy_p122_5 y_p122_5 0 9f
va_p123 a_p123 0 pwl(0 {vdd} 2.12300n {vdd} 2.22300n 0)
xdut_p123 a_p123 vpwr rn y_p123 vpwr 0 c2rn_1
cy_p123 y_p123 0 9f
va_p123_5 a_p123_5 0 pwl(0 {vdd} 2.12350n {vdd} 2.22350n 0)
xdut_p123_5 a_p123_5 vpwr rn y_p123_5 vpwr 0 c2rn_1
cy_p123_5 y_p123_5 0 9f
va_p124 a_p124 0 pwl(0 {vdd} 2.12400n {vdd} 2.22400n 0)
xdut_p124 a_p124 vpwr rn y_p124 vpwr 0 c2rn_1
cy_p124 y_p124 0 9f
va_p124_5 a_p124_5 0 pwl(0 {vdd} 2.12450n {vdd} 2.22450n 0)
xdut_p124_5 a_p124_5 vpwr rn y_p124_5 vpwr 0 c2rn_1
cy_p124_5 y_p124_5 0 9f
va_p125 a_p125 0 pwl(0 {vdd} 2.12500n {vdd} 2.22500n 0)
xdut_p125 a_p125 vpwr rn y_p125 vpwr 0 c2rn_1
cy_p125 y_p125 0 9f
va_p125_5 a_p125_5 0 pwl(0 {vdd} 2.12550n {vdd} 2.22550n 0)
xdut_p125_5 a_p125_5 vpwr rn y_p125_5 vpwr 0 c2rn_1
cy_p125_5 y_p125_5 0 9f
va_p126 a_p126 0 pwl(0 {vdd} 2.12600n {vdd} 2.22600n 0)
xdut_p126 a_p126 vpwr rn y_p126 vpwr 0 c2rn_1
cy_p126 y_p126 0 9f
va_p126_5 a_p126_5 0 pwl(0 {vdd} 2.12650n {vdd} 2.22650n 0)
xdut_p126_5 a_p126_5 vpwr rn y_p126_5 vpwr 0 c2rn_1
cy_p126_5 y_p126_5 0 9f
va_p127 a_p127 0 pwl(0 {vdd} 2.12700n {vdd} 2.22700n 0)
xdut_p127 a_p127 vpwr rn y_p127 vpwr 0 c2rn_1
cy_p127 y_p127 0 9f
va_p127_5 a_p127_5 0 pwl(0 {vdd} 2.12750n {vdd} 2.22750n 0)
xdut_p127_5 a_p127_5 vpwr rn y_p127_5 vpwr 0 c2rn_1
cy_p127_5 y_p127_5 0 9f
va_p128 a_p128 0 pwl(0 {vdd} 2.12800n {vdd} 2.22800n 0)
xdut_p128 a_p128 vpwr rn y_p128 vpwr 0 c2rn_1
cy_p128 y_p128 0 9f
va_p128_5 a_p128_5 0 pwl(0 {vdd} 2.12850n {vdd} 2.22850n 0)
xdut_p128_5 a_p128_5 vpwr rn y_p128_5 vpwr 0 c2rn_1
cy_p128_5 y_p128_5 0 9f
va_p129 a_p129 0 pwl(0 {vdd} 2.12900n {vdd} 2.22900n 0)
xdut_p129 a_p129 vpwr rn y_p129 vpwr 0 c2rn_1
cy_p129 y_p129 0 9f
va_p129_5 a_p129_5 0 pwl(0 {vdd} 2.12950n {vdd} 2.22950n 0)
xdut_p129_5 a_p129_5 vpwr rn y_p129_5 vpwr 0 c2rn_1
cy_p129_5 y_p129_5 0 9f
va_p130 a_p130 0 pwl(0 {vdd} 2.13000n {vdd} 2.23000n 0)
xdut_p130 a_p130 vpwr rn y_p130 vpwr 0 c2rn_1
cy_p130 y_p130 0 9f

.control
set noaskquit
set num_threads=1
tran 0.1p 12n 0 1p
meas tran supply find v(vpwr) at=12n
meas tran peak_p120 max v(y_p120) from=2n to=12n
meas tran end_p120 find v(y_p120) at=12n
let peak_pct_p120 = 100 * peak_p120 / supply
let end_pct_p120 = 100 * end_p120 / supply
echo "skew_p120_peak_pct = $&peak_pct_p120"
echo "skew_p120_end_pct = $&end_pct_p120"
meas tran peak_p120_5 max v(y_p120_5) from=2n to=12n
meas tran end_p120_5 find v(y_p120_5) at=12n
let peak_pct_p120_5 = 100 * peak_p120_5 / supply
let end_pct_p120_5 = 100 * end_p120_5 / supply
echo "skew_p120_5_peak_pct = $&peak_pct_p120_5"
echo "skew_p120_5_end_pct = $&end_pct_p120_5"
meas tran peak_p121 max v(y_p121) from=2n to=12n
meas tran end_p121 find v(y_p121) at=12n
let peak_pct_p121 = 100 * peak_p121 / supply
let end_pct_p121 = 100 * end_p121 / supply
echo "skew_p121_peak_pct = $&peak_pct_p121"
echo "skew_p121_end_pct = $&end_pct_p121"
meas tran peak_p121_5 max v(y_p121_5) from=2n to=12n
meas tran end_p121_5 find v(y_p121_5) at=12n
let peak_pct_p121_5 = 100 * peak_p121_5 / supply
let end_pct_p121_5 = 100 * end_p121_5 / supply
echo "skew_p121_5_peak_pct = $&peak_pct_p121_5"
echo "skew_p121_5_end_pct = $&end_pct_p121_5"
meas tran peak_p122 max v(y_p122) from=2n to=12n
meas tran end_p122 find v(y_p122) at=12n
let peak_pct_p122 = 100 * peak_p122 / supply
let end_pct_p122 = 100 * end_p122 / supply
echo "skew_p122_peak_pct = $&peak_pct_p122"
echo "skew_p122_end_pct = $&end_pct_p122"
meas tran peak_p122_5 max v(y_p122_5) from=2n to=12n
meas tran end_p122_5 find v(y_p122_5) at=12n
let peak_pct_p122_5 = 100 * peak_p122_5 / supply
let end_pct_p122_5 = 100 * end_p122_5 / supply
echo "skew_p122_5_peak_pct = $&peak_pct_p122_5"
echo "skew_p122_5_end_pct = $&end_pct_p122_5"
meas tran peak_p123 max v(y_p123) from=2n to=12n
meas tran end_p123 find v(y_p123) at=12n
let peak_pct_p123 = 100 * peak_p123 / supply
let end_pct_p123 = 100 * end_p123 / supply
echo "skew_p123_peak_pct = $&peak_pct_p123"
echo "skew_p123_end_pct = $&end_pct_p123"
meas tran peak_p123_5 max v(y_p123_5) from=2n to=12n
meas tran end_p123_5 find v(y_p123_5) at=12n
let peak_pct_p123_5 = 100 * peak_p123_5 / supply
let end_pct_p123_5 = 100 * end_p123_5 / supply
echo "skew_p123_5_peak_pct = $&peak_pct_p123_5"
echo "skew_p123_5_end_pct = $&end_pct_p123_5"
meas tran peak_p124 max v(y_p124) from=2n to=12n
meas tran end_p124 find v(y_p124) at=12n
let peak_pct_p124 = 100 * peak_p124 / supply
let end_pct_p124 = 100 * end_p124 / supply
echo "skew_p124_peak_pct = $&peak_pct_p124"
echo "skew_p124_end_pct = $&end_pct_p124"
meas tran peak_p124_5 max v(y_p124_5) from=2n to=12n
meas tran end_p124_5 find v(y_p124_5) at=12n
let peak_pct_p124_5 = 100 * peak_p124_5 / supply
let end_pct_p124_5 = 100 * end_p124_5 / supply
echo "skew_p124_5_peak_pct = $&peak_pct_p124_5"
echo "skew_p124_5_end_pct = $&end_pct_p124_5"
meas tran peak_p125 max v(y_p125) from=2n to=12n
meas tran end_p125 find v(y_p125) at=12n
let peak_pct_p125 = 100 * peak_p125 / supply
let end_pct_p125 = 100 * end_p125 / supply
echo "skew_p125_peak_pct = $&peak_pct_p125"
echo "skew_p125_end_pct = $&end_pct_p125"
meas tran peak_p125_5 max v(y_p125_5) from=2n to=12n
meas tran end_p125_5 find v(y_p125_5) at=12n
let peak_pct_p125_5 = 100 * peak_p125_5 / supply
let end_pct_p125_5 = 100 * end_p125_5 / supply
echo "skew_p125_5_peak_pct = $&peak_pct_p125_5"
echo "skew_p125_5_end_pct = $&end_pct_p125_5"
meas tran peak_p126 max v(y_p126) from=2n to=12n
meas tran end_p126 find v(y_p126) at=12n
let peak_pct_p126 = 100 * peak_p126 / supply
let end_pct_p126 = 100 * end_p126 / supply
echo "skew_p126_peak_pct = $&peak_pct_p126"
echo "skew_p126_end_pct = $&end_pct_p126"
meas tran peak_p126_5 max v(y_p126_5) from=2n to=12n
meas tran end_p126_5 find v(y_p126_5) at=12n
let peak_pct_p126_5 = 100 * peak_p126_5 / supply
let end_pct_p126_5 = 100 * end_p126_5 / supply
echo "skew_p126_5_peak_pct = $&peak_pct_p126_5"
echo "skew_p126_5_end_pct = $&end_pct_p126_5"
meas tran peak_p127 max v(y_p127) from=2n to=12n
meas tran end_p127 find v(y_p127) at=12n
let peak_pct_p127 = 100 * peak_p127 / supply
let end_pct_p127 = 100 * end_p127 / supply
echo "skew_p127_peak_pct = $&peak_pct_p127"
echo "skew_p127_end_pct = $&end_pct_p127"
meas tran peak_p127_5 max v(y_p127_5) from=2n to=12n
meas tran end_p127_5 find v(y_p127_5) at=12n
let peak_pct_p127_5 = 100 * peak_p127_5 / supply
let end_pct_p127_5 = 100 * end_p127_5 / supply
echo "skew_p127_5_peak_pct = $&peak_pct_p127_5"
echo "skew_p127_5_end_pct = $&end_pct_p127_5"
meas tran peak_p128 max v(y_p128) from=2n to=12n
meas tran end_p128 find v(y_p128) at=12n
let peak_pct_p128 = 100 * peak_p128 / supply
let end_pct_p128 = 100 * end_p128 / supply
echo "skew_p128_peak_pct = $&peak_pct_p128"
echo "skew_p128_end_pct = $&end_pct_p128"
meas tran peak_p128_5 max v(y_p128_5) from=2n to=12n
meas tran end_p128_5 find v(y_p128_5) at=12n
let peak_pct_p128_5 = 100 * peak_p128_5 / supply
let end_pct_p128_5 = 100 * end_p128_5 / supply
echo "skew_p128_5_peak_pct = $&peak_pct_p128_5"
echo "skew_p128_5_end_pct = $&end_pct_p128_5"
meas tran peak_p129 max v(y_p129) from=2n to=12n
meas tran end_p129 find v(y_p129) at=12n
let peak_pct_p129 = 100 * peak_p129 / supply
let end_pct_p129 = 100 * end_p129 / supply
echo "skew_p129_peak_pct = $&peak_pct_p129"
echo "skew_p129_end_pct = $&end_pct_p129"
meas tran peak_p129_5 max v(y_p129_5) from=2n to=12n
meas tran end_p129_5 find v(y_p129_5) at=12n
let peak_pct_p129_5 = 100 * peak_p129_5 / supply
let end_pct_p129_5 = 100 * end_p129_5 / supply
echo "skew_p129_5_peak_pct = $&peak_pct_p129_5"
echo "skew_p129_5_end_pct = $&end_pct_p129_5"
meas tran peak_p130 max v(y_p130) from=2n to=12n
meas tran end_p130 find v(y_p130) at=12n
let peak_pct_p130 = 100 * peak_p130 / supply
let end_pct_p130 = 100 * end_p130 / supply
echo "skew_p130_peak_pct = $&peak_pct_p130"
echo "skew_p130_end_pct = $&end_pct_p130"
quit 0
.endc
.end
