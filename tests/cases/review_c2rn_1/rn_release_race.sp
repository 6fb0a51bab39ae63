c2rn_1 RN released while A falls with B high
* ======================================================================
* rn_release_race.sp    RN rising against a falling A, B high
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include ../../../build/extracted/c2rn_1.spice

vsup vpwr 0 {vdd}
* RN crosses VDD/2 at 2.05 ns; A crosses VDD/2 SKEW ps later
vrn rn 0 pwl(0 0 2n 0 2.1n {vdd})
va_m60 a_m60 0 pwl(0 {vdd} 1.940n {vdd} 2.040n 0)
xdut_m60 a_m60 vpwr rn y_m60 vpwr 0 c2rn_1
cy_m60 y_m60 0 9f
va_m50 a_m50 0 pwl(0 {vdd} 1.950n {vdd} 2.050n 0)
xdut_m50 a_m50 vpwr rn y_m50 vpwr 0 c2rn_1
cy_m50 y_m50 0 9f
va_m40 a_m40 0 pwl(0 {vdd} 1.960n {vdd} 2.060n 0)
xdut_m40 a_m40 vpwr rn y_m40 vpwr 0 c2rn_1
cy_m40 y_m40 0 9f
va_m30 a_m30 0 pwl(0 {vdd} 1.970n {vdd} 2.070n 0)
xdut_m30 a_m30 vpwr rn y_m30 vpwr 0 c2rn_1
cy_m30 y_m30 0 9f
va_m20 a_m20 0 pwl(0 {vdd} 1.980n {vdd} 2.080n 0)
xdut_m20 a_m20 vpwr rn y_m20 vpwr 0 c2rn_1
cy_m20 y_m20 0 9f
va_m10 a_m10 0 pwl(0 {vdd} 1.990n {vdd} 2.090n 0)
xdut_m10 a_m10 vpwr rn y_m10 vpwr 0 c2rn_1
cy_m10 y_m10 0 9f
va_p0 a_p0 0 pwl(0 {vdd} 2.000n {vdd} 2.100n 0)
xdut_p0 a_p0 vpwr rn y_p0 vpwr 0 c2rn_1
cy_p0 y_p0 0 9f
va_p10 a_p10 0 pwl(0 {vdd} 2.010n {vdd} 2.110n 0)
xdut_p10 a_p10 vpwr rn y_p10 vpwr 0 c2rn_1
cy_p10 y_p10 0 9f
va_p20 a_p20 0 pwl(0 {vdd} 2.020n {vdd} 2.120n 0)
xdut_p20 a_p20 vpwr rn y_p20 vpwr 0 c2rn_1
cy_p20 y_p20 0 9f
va_p30 a_p30 0 pwl(0 {vdd} 2.030n {vdd} 2.130n 0)
xdut_p30 a_p30 vpwr rn y_p30 vpwr 0 c2rn_1
cy_p30 y_p30 0 9f
va_p40 a_p40 0 pwl(0 {vdd} 2.040n {vdd} 2.140n 0)
xdut_p40 a_p40 vpwr rn y_p40 vpwr 0 c2rn_1
cy_p40 y_p40 0 9f
va_p50 a_p50 0 pwl(0 {vdd} 2.050n {vdd} 2.150n 0)
xdut_p50 a_p50 vpwr rn y_p50 vpwr 0 c2rn_1
cy_p50 y_p50 0 9f
va_p60 a_p60 0 pwl(0 {vdd} 2.060n {vdd} 2.160n 0)
xdut_p60 a_p60 vpwr rn y_p60 vpwr 0 c2rn_1
cy_p60 y_p60 0 9f
va_p70 a_p70 0 pwl(0 {vdd} 2.070n {vdd} 2.170n 0)
xdut_p70 a_p70 vpwr rn y_p70 vpwr 0 c2rn_1
cy_p70 y_p70 0 9f
va_p80 a_p80 0 pwl(0 {vdd} 2.080n {vdd} 2.180n 0)
xdut_p80 a_p80 vpwr rn y_p80 vpwr 0 c2rn_1
cy_p80 y_p80 0 9f
va_p90 a_p90 0 pwl(0 {vdd} 2.090n {vdd} 2.190n 0)
xdut_p90 a_p90 vpwr rn y_p90 vpwr 0 c2rn_1
cy_p90 y_p90 0 9f
va_p100 a_p100 0 pwl(0 {vdd} 2.100n {vdd} 2.200n 0)
xdut_p100 a_p100 vpwr rn y_p100 vpwr 0 c2rn_1
cy_p100 y_p100 0 9f
va_p110 a_p110 0 pwl(0 {vdd} 2.110n {vdd} 2.210n 0)
xdut_p110 a_p110 vpwr rn y_p110 vpwr 0 c2rn_1
cy_p110 y_p110 0 9f
va_p120 a_p120 0 pwl(0 {vdd} 2.120n {vdd} 2.220n 0)
xdut_p120 a_p120 vpwr rn y_p120 vpwr 0 c2rn_1
cy_p120 y_p120 0 9f
va_p130 a_p130 0 pwl(0 {vdd} 2.130n {vdd} 2.230n 0)
xdut_p130 a_p130 vpwr rn y_p130 vpwr 0 c2rn_1
cy_p130 y_p130 0 9f
va_p140 a_p140 0 pwl(0 {vdd} 2.140n {vdd} 2.240n 0)
xdut_p140 a_p140 vpwr rn y_p140 vpwr 0 c2rn_1
cy_p140 y_p140 0 9f
va_p150 a_p150 0 pwl(0 {vdd} 2.150n {vdd} 2.250n 0)
xdut_p150 a_p150 vpwr rn y_p150 vpwr 0 c2rn_1
cy_p150 y_p150 0 9f
va_p160 a_p160 0 pwl(0 {vdd} 2.160n {vdd} 2.260n 0)
xdut_p160 a_p160 vpwr rn y_p160 vpwr 0 c2rn_1
cy_p160 y_p160 0 9f
va_p170 a_p170 0 pwl(0 {vdd} 2.170n {vdd} 2.270n 0)
xdut_p170 a_p170 vpwr rn y_p170 vpwr 0 c2rn_1
cy_p170 y_p170 0 9f
va_p180 a_p180 0 pwl(0 {vdd} 2.180n {vdd} 2.280n 0)
xdut_p180 a_p180 vpwr rn y_p180 vpwr 0 c2rn_1
cy_p180 y_p180 0 9f
va_p190 a_p190 0 pwl(0 {vdd} 2.190n {vdd} 2.290n 0)
xdut_p190 a_p190 vpwr rn y_p190 vpwr 0 c2rn_1
cy_p190 y_p190 0 9f
va_p200 a_p200 0 pwl(0 {vdd} 2.200n {vdd} 2.300n 0)
xdut_p200 a_p200 vpwr rn y_p200 vpwr 0 c2rn_1
cy_p200 y_p200 0 9f
va_p210 a_p210 0 pwl(0 {vdd} 2.210n {vdd} 2.310n 0)
xdut_p210 a_p210 vpwr rn y_p210 vpwr 0 c2rn_1
cy_p210 y_p210 0 9f
va_p220 a_p220 0 pwl(0 {vdd} 2.220n {vdd} 2.320n 0)
xdut_p220 a_p220 vpwr rn y_p220 vpwr 0 c2rn_1
cy_p220 y_p220 0 9f
va_p230 a_p230 0 pwl(0 {vdd} 2.230n {vdd} 2.330n 0)
xdut_p230 a_p230 vpwr rn y_p230 vpwr 0 c2rn_1
cy_p230 y_p230 0 9f
va_p240 a_p240 0 pwl(0 {vdd} 2.240n {vdd} 2.340n 0)
xdut_p240 a_p240 vpwr rn y_p240 vpwr 0 c2rn_1
cy_p240 y_p240 0 9f
va_p250 a_p250 0 pwl(0 {vdd} 2.250n {vdd} 2.350n 0)
xdut_p250 a_p250 vpwr rn y_p250 vpwr 0 c2rn_1
cy_p250 y_p250 0 9f
va_p260 a_p260 0 pwl(0 {vdd} 2.260n {vdd} 2.360n 0)
xdut_p260 a_p260 vpwr rn y_p260 vpwr 0 c2rn_1
cy_p260 y_p260 0 9f
va_p270 a_p270 0 pwl(0 {vdd} 2.270n {vdd} 2.370n 0)
xdut_p270 a_p270 vpwr rn y_p270 vpwr 0 c2rn_1
cy_p270 y_p270 0 9f
va_p280 a_p280 0 pwl(0 {vdd} 2.280n {vdd} 2.380n 0)
xdut_p280 a_p280 vpwr rn y_p280 vpwr 0 c2rn_1
cy_p280 y_p280 0 9f
va_p290 a_p290 0 pwl(0 {vdd} 2.290n {vdd} 2.390n 0)
xdut_p290 a_p290 vpwr rn y_p290 vpwr 0 c2rn_1
cy_p290 y_p290 0 9f
va_p300 a_p300 0 pwl(0 {vdd} 2.300n {vdd} 2.400n 0)
xdut_p300 a_p300 vpwr rn y_p300 vpwr 0 c2rn_1
cy_p300 y_p300 0 9f

.control
set noaskquit
set num_threads=1
tran 1p 12n 0 5p
meas tran supply find v(vpwr) at=12n
meas tran peak_m60 max v(y_m60) from=2n to=12n
meas tran end_m60 find v(y_m60) at=12n
meas tran x_m60 find v(xdut_m60.x) at=12n
let peak_pct_m60 = 100 * peak_m60 / supply
let end_pct_m60 = 100 * end_m60 / supply
let x_pct_m60 = 100 * x_m60 / supply
echo "skew_m60_peak_pct = $&peak_pct_m60"
echo "skew_m60_end_pct = $&end_pct_m60"
echo "skew_m60_x_pct = $&x_pct_m60"
meas tran peak_m50 max v(y_m50) from=2n to=12n
meas tran end_m50 find v(y_m50) at=12n
meas tran x_m50 find v(xdut_m50.x) at=12n
let peak_pct_m50 = 100 * peak_m50 / supply
let end_pct_m50 = 100 * end_m50 / supply
let x_pct_m50 = 100 * x_m50 / supply
echo "skew_m50_peak_pct = $&peak_pct_m50"
echo "skew_m50_end_pct = $&end_pct_m50"
echo "skew_m50_x_pct = $&x_pct_m50"
meas tran peak_m40 max v(y_m40) from=2n to=12n
meas tran end_m40 find v(y_m40) at=12n
meas tran x_m40 find v(xdut_m40.x) at=12n
let peak_pct_m40 = 100 * peak_m40 / supply
let end_pct_m40 = 100 * end_m40 / supply
let x_pct_m40 = 100 * x_m40 / supply
echo "skew_m40_peak_pct = $&peak_pct_m40"
echo "skew_m40_end_pct = $&end_pct_m40"
echo "skew_m40_x_pct = $&x_pct_m40"
meas tran peak_m30 max v(y_m30) from=2n to=12n
meas tran end_m30 find v(y_m30) at=12n
meas tran x_m30 find v(xdut_m30.x) at=12n
let peak_pct_m30 = 100 * peak_m30 / supply
let end_pct_m30 = 100 * end_m30 / supply
let x_pct_m30 = 100 * x_m30 / supply
echo "skew_m30_peak_pct = $&peak_pct_m30"
echo "skew_m30_end_pct = $&end_pct_m30"
echo "skew_m30_x_pct = $&x_pct_m30"
meas tran peak_m20 max v(y_m20) from=2n to=12n
meas tran end_m20 find v(y_m20) at=12n
meas tran x_m20 find v(xdut_m20.x) at=12n
let peak_pct_m20 = 100 * peak_m20 / supply
let end_pct_m20 = 100 * end_m20 / supply
let x_pct_m20 = 100 * x_m20 / supply
echo "skew_m20_peak_pct = $&peak_pct_m20"
echo "skew_m20_end_pct = $&end_pct_m20"
echo "skew_m20_x_pct = $&x_pct_m20"
meas tran peak_m10 max v(y_m10) from=2n to=12n
meas tran end_m10 find v(y_m10) at=12n
meas tran x_m10 find v(xdut_m10.x) at=12n
let peak_pct_m10 = 100 * peak_m10 / supply
let end_pct_m10 = 100 * end_m10 / supply
let x_pct_m10 = 100 * x_m10 / supply
echo "skew_m10_peak_pct = $&peak_pct_m10"
echo "skew_m10_end_pct = $&end_pct_m10"
echo "skew_m10_x_pct = $&x_pct_m10"
meas tran peak_p0 max v(y_p0) from=2n to=12n
meas tran end_p0 find v(y_p0) at=12n
meas tran x_p0 find v(xdut_p0.x) at=12n
let peak_pct_p0 = 100 * peak_p0 / supply
let end_pct_p0 = 100 * end_p0 / supply
let x_pct_p0 = 100 * x_p0 / supply
echo "skew_p0_peak_pct = $&peak_pct_p0"
echo "skew_p0_end_pct = $&end_pct_p0"
echo "skew_p0_x_pct = $&x_pct_p0"
meas tran peak_p10 max v(y_p10) from=2n to=12n
meas tran end_p10 find v(y_p10) at=12n
meas tran x_p10 find v(xdut_p10.x) at=12n
let peak_pct_p10 = 100 * peak_p10 / supply
let end_pct_p10 = 100 * end_p10 / supply
let x_pct_p10 = 100 * x_p10 / supply
echo "skew_p10_peak_pct = $&peak_pct_p10"
echo "skew_p10_end_pct = $&end_pct_p10"
echo "skew_p10_x_pct = $&x_pct_p10"
meas tran peak_p20 max v(y_p20) from=2n to=12n
meas tran end_p20 find v(y_p20) at=12n
meas tran x_p20 find v(xdut_p20.x) at=12n
let peak_pct_p20 = 100 * peak_p20 / supply
let end_pct_p20 = 100 * end_p20 / supply
let x_pct_p20 = 100 * x_p20 / supply
echo "skew_p20_peak_pct = $&peak_pct_p20"
echo "skew_p20_end_pct = $&end_pct_p20"
echo "skew_p20_x_pct = $&x_pct_p20"
meas tran peak_p30 max v(y_p30) from=2n to=12n
meas tran end_p30 find v(y_p30) at=12n
meas tran x_p30 find v(xdut_p30.x) at=12n
let peak_pct_p30 = 100 * peak_p30 / supply
let end_pct_p30 = 100 * end_p30 / supply
let x_pct_p30 = 100 * x_p30 / supply
echo "skew_p30_peak_pct = $&peak_pct_p30"
echo "skew_p30_end_pct = $&end_pct_p30"
echo "skew_p30_x_pct = $&x_pct_p30"
meas tran peak_p40 max v(y_p40) from=2n to=12n
meas tran end_p40 find v(y_p40) at=12n
meas tran x_p40 find v(xdut_p40.x) at=12n
let peak_pct_p40 = 100 * peak_p40 / supply
let end_pct_p40 = 100 * end_p40 / supply
let x_pct_p40 = 100 * x_p40 / supply
echo "skew_p40_peak_pct = $&peak_pct_p40"
echo "skew_p40_end_pct = $&end_pct_p40"
echo "skew_p40_x_pct = $&x_pct_p40"
meas tran peak_p50 max v(y_p50) from=2n to=12n
meas tran end_p50 find v(y_p50) at=12n
meas tran x_p50 find v(xdut_p50.x) at=12n
let peak_pct_p50 = 100 * peak_p50 / supply
let end_pct_p50 = 100 * end_p50 / supply
let x_pct_p50 = 100 * x_p50 / supply
echo "skew_p50_peak_pct = $&peak_pct_p50"
echo "skew_p50_end_pct = $&end_pct_p50"
echo "skew_p50_x_pct = $&x_pct_p50"
meas tran peak_p60 max v(y_p60) from=2n to=12n
meas tran end_p60 find v(y_p60) at=12n
meas tran x_p60 find v(xdut_p60.x) at=12n
let peak_pct_p60 = 100 * peak_p60 / supply
let end_pct_p60 = 100 * end_p60 / supply
let x_pct_p60 = 100 * x_p60 / supply
echo "skew_p60_peak_pct = $&peak_pct_p60"
echo "skew_p60_end_pct = $&end_pct_p60"
echo "skew_p60_x_pct = $&x_pct_p60"
meas tran peak_p70 max v(y_p70) from=2n to=12n
meas tran end_p70 find v(y_p70) at=12n
meas tran x_p70 find v(xdut_p70.x) at=12n
let peak_pct_p70 = 100 * peak_p70 / supply
let end_pct_p70 = 100 * end_p70 / supply
let x_pct_p70 = 100 * x_p70 / supply
echo "skew_p70_peak_pct = $&peak_pct_p70"
echo "skew_p70_end_pct = $&end_pct_p70"
echo "skew_p70_x_pct = $&x_pct_p70"
meas tran peak_p80 max v(y_p80) from=2n to=12n
meas tran end_p80 find v(y_p80) at=12n
meas tran x_p80 find v(xdut_p80.x) at=12n
let peak_pct_p80 = 100 * peak_p80 / supply
let end_pct_p80 = 100 * end_p80 / supply
let x_pct_p80 = 100 * x_p80 / supply
echo "skew_p80_peak_pct = $&peak_pct_p80"
echo "skew_p80_end_pct = $&end_pct_p80"
echo "skew_p80_x_pct = $&x_pct_p80"
meas tran peak_p90 max v(y_p90) from=2n to=12n
meas tran end_p90 find v(y_p90) at=12n
meas tran x_p90 find v(xdut_p90.x) at=12n
let peak_pct_p90 = 100 * peak_p90 / supply
let end_pct_p90 = 100 * end_p90 / supply
let x_pct_p90 = 100 * x_p90 / supply
echo "skew_p90_peak_pct = $&peak_pct_p90"
echo "skew_p90_end_pct = $&end_pct_p90"
echo "skew_p90_x_pct = $&x_pct_p90"
meas tran peak_p100 max v(y_p100) from=2n to=12n
meas tran end_p100 find v(y_p100) at=12n
meas tran x_p100 find v(xdut_p100.x) at=12n
let peak_pct_p100 = 100 * peak_p100 / supply
let end_pct_p100 = 100 * end_p100 / supply
let x_pct_p100 = 100 * x_p100 / supply
echo "skew_p100_peak_pct = $&peak_pct_p100"
echo "skew_p100_end_pct = $&end_pct_p100"
echo "skew_p100_x_pct = $&x_pct_p100"
meas tran peak_p110 max v(y_p110) from=2n to=12n
meas tran end_p110 find v(y_p110) at=12n
meas tran x_p110 find v(xdut_p110.x) at=12n
let peak_pct_p110 = 100 * peak_p110 / supply
let end_pct_p110 = 100 * end_p110 / supply
let x_pct_p110 = 100 * x_p110 / supply
echo "skew_p110_peak_pct = $&peak_pct_p110"
echo "skew_p110_end_pct = $&end_pct_p110"
echo "skew_p110_x_pct = $&x_pct_p110"
meas tran peak_p120 max v(y_p120) from=2n to=12n
meas tran end_p120 find v(y_p120) at=12n
meas tran x_p120 find v(xdut_p120.x) at=12n
let peak_pct_p120 = 100 * peak_p120 / supply
let end_pct_p120 = 100 * end_p120 / supply
let x_pct_p120 = 100 * x_p120 / supply
echo "skew_p120_peak_pct = $&peak_pct_p120"
echo "skew_p120_end_pct = $&end_pct_p120"
echo "skew_p120_x_pct = $&x_pct_p120"
meas tran peak_p130 max v(y_p130) from=2n to=12n
meas tran end_p130 find v(y_p130) at=12n
meas tran x_p130 find v(xdut_p130.x) at=12n
let peak_pct_p130 = 100 * peak_p130 / supply
let end_pct_p130 = 100 * end_p130 / supply
let x_pct_p130 = 100 * x_p130 / supply
echo "skew_p130_peak_pct = $&peak_pct_p130"
echo "skew_p130_end_pct = $&end_pct_p130"
echo "skew_p130_x_pct = $&x_pct_p130"
meas tran peak_p140 max v(y_p140) from=2n to=12n
meas tran end_p140 find v(y_p140) at=12n
meas tran x_p140 find v(xdut_p140.x) at=12n
let peak_pct_p140 = 100 * peak_p140 / supply
let end_pct_p140 = 100 * end_p140 / supply
let x_pct_p140 = 100 * x_p140 / supply
echo "skew_p140_peak_pct = $&peak_pct_p140"
echo "skew_p140_end_pct = $&end_pct_p140"
echo "skew_p140_x_pct = $&x_pct_p140"
meas tran peak_p150 max v(y_p150) from=2n to=12n
meas tran end_p150 find v(y_p150) at=12n
meas tran x_p150 find v(xdut_p150.x) at=12n
let peak_pct_p150 = 100 * peak_p150 / supply
let end_pct_p150 = 100 * end_p150 / supply
let x_pct_p150 = 100 * x_p150 / supply
echo "skew_p150_peak_pct = $&peak_pct_p150"
echo "skew_p150_end_pct = $&end_pct_p150"
echo "skew_p150_x_pct = $&x_pct_p150"
meas tran peak_p160 max v(y_p160) from=2n to=12n
meas tran end_p160 find v(y_p160) at=12n
meas tran x_p160 find v(xdut_p160.x) at=12n
let peak_pct_p160 = 100 * peak_p160 / supply
let end_pct_p160 = 100 * end_p160 / supply
let x_pct_p160 = 100 * x_p160 / supply
echo "skew_p160_peak_pct = $&peak_pct_p160"
echo "skew_p160_end_pct = $&end_pct_p160"
echo "skew_p160_x_pct = $&x_pct_p160"
meas tran peak_p170 max v(y_p170) from=2n to=12n
meas tran end_p170 find v(y_p170) at=12n
meas tran x_p170 find v(xdut_p170.x) at=12n
let peak_pct_p170 = 100 * peak_p170 / supply
let end_pct_p170 = 100 * end_p170 / supply
let x_pct_p170 = 100 * x_p170 / supply
echo "skew_p170_peak_pct = $&peak_pct_p170"
echo "skew_p170_end_pct = $&end_pct_p170"
echo "skew_p170_x_pct = $&x_pct_p170"
meas tran peak_p180 max v(y_p180) from=2n to=12n
meas tran end_p180 find v(y_p180) at=12n
meas tran x_p180 find v(xdut_p180.x) at=12n
let peak_pct_p180 = 100 * peak_p180 / supply
let end_pct_p180 = 100 * end_p180 / supply
let x_pct_p180 = 100 * x_p180 / supply
echo "skew_p180_peak_pct = $&peak_pct_p180"
echo "skew_p180_end_pct = $&end_pct_p180"
echo "skew_p180_x_pct = $&x_pct_p180"
meas tran peak_p190 max v(y_p190) from=2n to=12n
meas tran end_p190 find v(y_p190) at=12n
meas tran x_p190 find v(xdut_p190.x) at=12n
let peak_pct_p190 = 100 * peak_p190 / supply
let end_pct_p190 = 100 * end_p190 / supply
let x_pct_p190 = 100 * x_p190 / supply
echo "skew_p190_peak_pct = $&peak_pct_p190"
echo "skew_p190_end_pct = $&end_pct_p190"
echo "skew_p190_x_pct = $&x_pct_p190"
meas tran peak_p200 max v(y_p200) from=2n to=12n
meas tran end_p200 find v(y_p200) at=12n
meas tran x_p200 find v(xdut_p200.x) at=12n
let peak_pct_p200 = 100 * peak_p200 / supply
let end_pct_p200 = 100 * end_p200 / supply
let x_pct_p200 = 100 * x_p200 / supply
echo "skew_p200_peak_pct = $&peak_pct_p200"
echo "skew_p200_end_pct = $&end_pct_p200"
echo "skew_p200_x_pct = $&x_pct_p200"
meas tran peak_p210 max v(y_p210) from=2n to=12n
meas tran end_p210 find v(y_p210) at=12n
meas tran x_p210 find v(xdut_p210.x) at=12n
let peak_pct_p210 = 100 * peak_p210 / supply
let end_pct_p210 = 100 * end_p210 / supply
let x_pct_p210 = 100 * x_p210 / supply
echo "skew_p210_peak_pct = $&peak_pct_p210"
echo "skew_p210_end_pct = $&end_pct_p210"
echo "skew_p210_x_pct = $&x_pct_p210"
meas tran peak_p220 max v(y_p220) from=2n to=12n
meas tran end_p220 find v(y_p220) at=12n
meas tran x_p220 find v(xdut_p220.x) at=12n
let peak_pct_p220 = 100 * peak_p220 / supply
let end_pct_p220 = 100 * end_p220 / supply
let x_pct_p220 = 100 * x_p220 / supply
echo "skew_p220_peak_pct = $&peak_pct_p220"
echo "skew_p220_end_pct = $&end_pct_p220"
echo "skew_p220_x_pct = $&x_pct_p220"
meas tran peak_p230 max v(y_p230) from=2n to=12n
meas tran end_p230 find v(y_p230) at=12n
meas tran x_p230 find v(xdut_p230.x) at=12n
let peak_pct_p230 = 100 * peak_p230 / supply
let end_pct_p230 = 100 * end_p230 / supply
let x_pct_p230 = 100 * x_p230 / supply
echo "skew_p230_peak_pct = $&peak_pct_p230"
echo "skew_p230_end_pct = $&end_pct_p230"
echo "skew_p230_x_pct = $&x_pct_p230"
meas tran peak_p240 max v(y_p240) from=2n to=12n
meas tran end_p240 find v(y_p240) at=12n
meas tran x_p240 find v(xdut_p240.x) at=12n
let peak_pct_p240 = 100 * peak_p240 / supply
let end_pct_p240 = 100 * end_p240 / supply
let x_pct_p240 = 100 * x_p240 / supply
echo "skew_p240_peak_pct = $&peak_pct_p240"
echo "skew_p240_end_pct = $&end_pct_p240"
echo "skew_p240_x_pct = $&x_pct_p240"
meas tran peak_p250 max v(y_p250) from=2n to=12n
meas tran end_p250 find v(y_p250) at=12n
meas tran x_p250 find v(xdut_p250.x) at=12n
let peak_pct_p250 = 100 * peak_p250 / supply
let end_pct_p250 = 100 * end_p250 / supply
let x_pct_p250 = 100 * x_p250 / supply
echo "skew_p250_peak_pct = $&peak_pct_p250"
echo "skew_p250_end_pct = $&end_pct_p250"
echo "skew_p250_x_pct = $&x_pct_p250"
meas tran peak_p260 max v(y_p260) from=2n to=12n
meas tran end_p260 find v(y_p260) at=12n
meas tran x_p260 find v(xdut_p260.x) at=12n
let peak_pct_p260 = 100 * peak_p260 / supply
let end_pct_p260 = 100 * end_p260 / supply
let x_pct_p260 = 100 * x_p260 / supply
echo "skew_p260_peak_pct = $&peak_pct_p260"
echo "skew_p260_end_pct = $&end_pct_p260"
echo "skew_p260_x_pct = $&x_pct_p260"
meas tran peak_p270 max v(y_p270) from=2n to=12n
meas tran end_p270 find v(y_p270) at=12n
meas tran x_p270 find v(xdut_p270.x) at=12n
let peak_pct_p270 = 100 * peak_p270 / supply
let end_pct_p270 = 100 * end_p270 / supply
let x_pct_p270 = 100 * x_p270 / supply
echo "skew_p270_peak_pct = $&peak_pct_p270"
echo "skew_p270_end_pct = $&end_pct_p270"
echo "skew_p270_x_pct = $&x_pct_p270"
meas tran peak_p280 max v(y_p280) from=2n to=12n
meas tran end_p280 find v(y_p280) at=12n
meas tran x_p280 find v(xdut_p280.x) at=12n
let peak_pct_p280 = 100 * peak_p280 / supply
let end_pct_p280 = 100 * end_p280 / supply
let x_pct_p280 = 100 * x_p280 / supply
echo "skew_p280_peak_pct = $&peak_pct_p280"
echo "skew_p280_end_pct = $&end_pct_p280"
echo "skew_p280_x_pct = $&x_pct_p280"
meas tran peak_p290 max v(y_p290) from=2n to=12n
meas tran end_p290 find v(y_p290) at=12n
meas tran x_p290 find v(xdut_p290.x) at=12n
let peak_pct_p290 = 100 * peak_p290 / supply
let end_pct_p290 = 100 * end_p290 / supply
let x_pct_p290 = 100 * x_p290 / supply
echo "skew_p290_peak_pct = $&peak_pct_p290"
echo "skew_p290_end_pct = $&end_pct_p290"
echo "skew_p290_x_pct = $&x_pct_p290"
meas tran peak_p300 max v(y_p300) from=2n to=12n
meas tran end_p300 find v(y_p300) at=12n
meas tran x_p300 find v(xdut_p300.x) at=12n
let peak_pct_p300 = 100 * peak_p300 / supply
let end_pct_p300 = 100 * end_p300 / supply
let x_pct_p300 = 100 * x_p300 / supply
echo "skew_p300_peak_pct = $&peak_pct_p300"
echo "skew_p300_end_pct = $&end_pct_p300"
echo "skew_p300_x_pct = $&x_pct_p300"
quit 0
.endc
.end
