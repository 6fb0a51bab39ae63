c2rn_1 longer RN pulses from Y high, light and heavy load
* ======================================================================
* rn_pulse_long.sp    c2rn_1 state after longer RN low pulses
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param vdd = 1.6
.include ../../../build/extracted/c2rn_1.spice

vsup vpwr 0 {vdd}
* Y set high with A and B high, then held with B falling at 1 ns
vb b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
* RN falls through VDD/2 at 3.05 ns and rises through it WIDTH ps later
vrn_light_w300 rn_light_w300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.300n 0 3.400n {vdd})
xdut_light_w300 vpwr b rn_light_w300 y_light_w300 vpwr 0 c2rn_1
cy_light_w300 y_light_w300 0 9f
vrn_light_w400 rn_light_w400 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.400n 0 3.500n {vdd})
xdut_light_w400 vpwr b rn_light_w400 y_light_w400 vpwr 0 c2rn_1
cy_light_w400 y_light_w400 0 9f
vrn_light_w500 rn_light_w500 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.500n 0 3.600n {vdd})
xdut_light_w500 vpwr b rn_light_w500 y_light_w500 vpwr 0 c2rn_1
cy_light_w500 y_light_w500 0 9f
vrn_light_w600 rn_light_w600 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.600n 0 3.700n {vdd})
xdut_light_w600 vpwr b rn_light_w600 y_light_w600 vpwr 0 c2rn_1
cy_light_w600 y_light_w600 0 9f
vrn_light_w700 rn_light_w700 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.700n 0 3.800n {vdd})
xdut_light_w700 vpwr b rn_light_w700 y_light_w700 vpwr 0 c2rn_1
cy_light_w700 y_light_w700 0 9f
vrn_light_w800 rn_light_w800 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.800n 0 3.900n {vdd})
xdut_light_w800 vpwr b rn_light_w800 y_light_w800 vpwr 0 c2rn_1
cy_light_w800 y_light_w800 0 9f
vrn_light_w900 rn_light_w900 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.900n 0 4.000n {vdd})
xdut_light_w900 vpwr b rn_light_w900 y_light_w900 vpwr 0 c2rn_1
cy_light_w900 y_light_w900 0 9f
vrn_light_w1000 rn_light_w1000 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.000n 0 4.100n {vdd})
xdut_light_w1000 vpwr b rn_light_w1000 y_light_w1000 vpwr 0 c2rn_1
cy_light_w1000 y_light_w1000 0 9f
vrn_light_w1100 rn_light_w1100 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.100n 0 4.200n {vdd})
xdut_light_w1100 vpwr b rn_light_w1100 y_light_w1100 vpwr 0 c2rn_1
cy_light_w1100 y_light_w1100 0 9f
vrn_light_w1200 rn_light_w1200 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.200n 0 4.300n {vdd})
xdut_light_w1200 vpwr b rn_light_w1200 y_light_w1200 vpwr 0 c2rn_1
cy_light_w1200 y_light_w1200 0 9f
vrn_light_w1300 rn_light_w1300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.300n 0 4.400n {vdd})
xdut_light_w1300 vpwr b rn_light_w1300 y_light_w1300 vpwr 0 c2rn_1
cy_light_w1300 y_light_w1300 0 9f
vrn_light_w1400 rn_light_w1400 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.400n 0 4.500n {vdd})
xdut_light_w1400 vpwr b rn_light_w1400 y_light_w1400 vpwr 0 c2rn_1
cy_light_w1400 y_light_w1400 0 9f
vrn_light_w1500 rn_light_w1500 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.500n 0 4.600n {vdd})
xdut_light_w1500 vpwr b rn_light_w1500 y_light_w1500 vpwr 0 c2rn_1
cy_light_w1500 y_light_w1500 0 9f
vrn_light_w1600 rn_light_w1600 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.600n 0 4.700n {vdd})
xdut_light_w1600 vpwr b rn_light_w1600 y_light_w1600 vpwr 0 c2rn_1
cy_light_w1600 y_light_w1600 0 9f
vrn_light_w1700 rn_light_w1700 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.700n 0 4.800n {vdd})
xdut_light_w1700 vpwr b rn_light_w1700 y_light_w1700 vpwr 0 c2rn_1
cy_light_w1700 y_light_w1700 0 9f
vrn_light_w1800 rn_light_w1800 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.800n 0 4.900n {vdd})
xdut_light_w1800 vpwr b rn_light_w1800 y_light_w1800 vpwr 0 c2rn_1
cy_light_w1800 y_light_w1800 0 9f
vrn_light_w1900 rn_light_w1900 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.900n 0 5.000n {vdd})
xdut_light_w1900 vpwr b rn_light_w1900 y_light_w1900 vpwr 0 c2rn_1
cy_light_w1900 y_light_w1900 0 9f
vrn_light_w2000 rn_light_w2000 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.000n 0 5.100n {vdd})
xdut_light_w2000 vpwr b rn_light_w2000 y_light_w2000 vpwr 0 c2rn_1
cy_light_w2000 y_light_w2000 0 9f
vrn_light_w2100 rn_light_w2100 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.100n 0 5.200n {vdd})
xdut_light_w2100 vpwr b rn_light_w2100 y_light_w2100 vpwr 0 c2rn_1
cy_light_w2100 y_light_w2100 0 9f
vrn_light_w2200 rn_light_w2200 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.200n 0 5.300n {vdd})
xdut_light_w2200 vpwr b rn_light_w2200 y_light_w2200 vpwr 0 c2rn_1
cy_light_w2200 y_light_w2200 0 9f
vrn_light_w2300 rn_light_w2300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.300n 0 5.400n {vdd})
xdut_light_w2300 vpwr b rn_light_w2300 y_light_w2300 vpwr 0 c2rn_1
cy_light_w2300 y_light_w2300 0 9f
vrn_light_w2400 rn_light_w2400 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.400n 0 5.500n {vdd})
xdut_light_w2400 vpwr b rn_light_w2400 y_light_w2400 vpwr 0 c2rn_1
cy_light_w2400 y_light_w2400 0 9f
vrn_light_w2500 rn_light_w2500 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.500n 0 5.600n {vdd})
xdut_light_w2500 vpwr b rn_light_w2500 y_light_w2500 vpwr 0 c2rn_1
cy_light_w2500 y_light_w2500 0 9f
vrn_light_w2600 rn_light_w2600 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.600n 0 5.700n {vdd})
xdut_light_w2600 vpwr b rn_light_w2600 y_light_w2600 vpwr 0 c2rn_1
cy_light_w2600 y_light_w2600 0 9f
vrn_light_w2700 rn_light_w2700 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.700n 0 5.800n {vdd})
xdut_light_w2700 vpwr b rn_light_w2700 y_light_w2700 vpwr 0 c2rn_1
cy_light_w2700 y_light_w2700 0 9f
vrn_light_w2800 rn_light_w2800 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.800n 0 5.900n {vdd})
xdut_light_w2800 vpwr b rn_light_w2800 y_light_w2800 vpwr 0 c2rn_1
cy_light_w2800 y_light_w2800 0 9f
vrn_light_w2900 rn_light_w2900 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.900n 0 6.000n {vdd})
xdut_light_w2900 vpwr b rn_light_w2900 y_light_w2900 vpwr 0 c2rn_1
cy_light_w2900 y_light_w2900 0 9f
vrn_light_w3000 rn_light_w3000 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6.000n 0 6.100n {vdd})
xdut_light_w3000 vpwr b rn_light_w3000 y_light_w3000 vpwr 0 c2rn_1
cy_light_w3000 y_light_w3000 0 9f
vrn_heavy_w300 rn_heavy_w300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.300n 0 3.400n {vdd})
xdut_heavy_w300 vpwr b rn_heavy_w300 y_heavy_w300 vpwr 0 c2rn_1
cy_heavy_w300 y_heavy_w300 0 238.1f
vrn_heavy_w400 rn_heavy_w400 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.400n 0 3.500n {vdd})
xdut_heavy_w400 vpwr b rn_heavy_w400 y_heavy_w400 vpwr 0 c2rn_1
cy_heavy_w400 y_heavy_w400 0 238.1f
vrn_heavy_w500 rn_heavy_w500 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.500n 0 3.600n {vdd})
xdut_heavy_w500 vpwr b rn_heavy_w500 y_heavy_w500 vpwr 0 c2rn_1
cy_heavy_w500 y_heavy_w500 0 238.1f
vrn_heavy_w600 rn_heavy_w600 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.600n 0 3.700n {vdd})
xdut_heavy_w600 vpwr b rn_heavy_w600 y_heavy_w600 vpwr 0 c2rn_1
cy_heavy_w600 y_heavy_w600 0 238.1f
vrn_heavy_w700 rn_heavy_w700 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.700n 0 3.800n {vdd})
xdut_heavy_w700 vpwr b rn_heavy_w700 y_heavy_w700 vpwr 0 c2rn_1
cy_heavy_w700 y_heavy_w700 0 238.1f
vrn_heavy_w800 rn_heavy_w800 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.800n 0 3.900n {vdd})
xdut_heavy_w800 vpwr b rn_heavy_w800 y_heavy_w800 vpwr 0 c2rn_1
cy_heavy_w800 y_heavy_w800 0 238.1f
vrn_heavy_w900 rn_heavy_w900 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 3.900n 0 4.000n {vdd})
xdut_heavy_w900 vpwr b rn_heavy_w900 y_heavy_w900 vpwr 0 c2rn_1
cy_heavy_w900 y_heavy_w900 0 238.1f
vrn_heavy_w1000 rn_heavy_w1000 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.000n 0 4.100n {vdd})
xdut_heavy_w1000 vpwr b rn_heavy_w1000 y_heavy_w1000 vpwr 0 c2rn_1
cy_heavy_w1000 y_heavy_w1000 0 238.1f
vrn_heavy_w1100 rn_heavy_w1100 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.100n 0 4.200n {vdd})
xdut_heavy_w1100 vpwr b rn_heavy_w1100 y_heavy_w1100 vpwr 0 c2rn_1
cy_heavy_w1100 y_heavy_w1100 0 238.1f
vrn_heavy_w1200 rn_heavy_w1200 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.200n 0 4.300n {vdd})
xdut_heavy_w1200 vpwr b rn_heavy_w1200 y_heavy_w1200 vpwr 0 c2rn_1
cy_heavy_w1200 y_heavy_w1200 0 238.1f
vrn_heavy_w1300 rn_heavy_w1300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.300n 0 4.400n {vdd})
xdut_heavy_w1300 vpwr b rn_heavy_w1300 y_heavy_w1300 vpwr 0 c2rn_1
cy_heavy_w1300 y_heavy_w1300 0 238.1f
vrn_heavy_w1400 rn_heavy_w1400 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.400n 0 4.500n {vdd})
xdut_heavy_w1400 vpwr b rn_heavy_w1400 y_heavy_w1400 vpwr 0 c2rn_1
cy_heavy_w1400 y_heavy_w1400 0 238.1f
vrn_heavy_w1500 rn_heavy_w1500 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.500n 0 4.600n {vdd})
xdut_heavy_w1500 vpwr b rn_heavy_w1500 y_heavy_w1500 vpwr 0 c2rn_1
cy_heavy_w1500 y_heavy_w1500 0 238.1f
vrn_heavy_w1600 rn_heavy_w1600 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.600n 0 4.700n {vdd})
xdut_heavy_w1600 vpwr b rn_heavy_w1600 y_heavy_w1600 vpwr 0 c2rn_1
cy_heavy_w1600 y_heavy_w1600 0 238.1f
vrn_heavy_w1700 rn_heavy_w1700 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.700n 0 4.800n {vdd})
xdut_heavy_w1700 vpwr b rn_heavy_w1700 y_heavy_w1700 vpwr 0 c2rn_1
cy_heavy_w1700 y_heavy_w1700 0 238.1f
vrn_heavy_w1800 rn_heavy_w1800 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.800n 0 4.900n {vdd})
xdut_heavy_w1800 vpwr b rn_heavy_w1800 y_heavy_w1800 vpwr 0 c2rn_1
cy_heavy_w1800 y_heavy_w1800 0 238.1f
vrn_heavy_w1900 rn_heavy_w1900 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 4.900n 0 5.000n {vdd})
xdut_heavy_w1900 vpwr b rn_heavy_w1900 y_heavy_w1900 vpwr 0 c2rn_1
cy_heavy_w1900 y_heavy_w1900 0 238.1f
vrn_heavy_w2000 rn_heavy_w2000 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.000n 0 5.100n {vdd})
xdut_heavy_w2000 vpwr b rn_heavy_w2000 y_heavy_w2000 vpwr 0 c2rn_1
cy_heavy_w2000 y_heavy_w2000 0 238.1f
vrn_heavy_w2100 rn_heavy_w2100 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.100n 0 5.200n {vdd})
xdut_heavy_w2100 vpwr b rn_heavy_w2100 y_heavy_w2100 vpwr 0 c2rn_1
cy_heavy_w2100 y_heavy_w2100 0 238.1f
vrn_heavy_w2200 rn_heavy_w2200 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.200n 0 5.300n {vdd})
xdut_heavy_w2200 vpwr b rn_heavy_w2200 y_heavy_w2200 vpwr 0 c2rn_1
cy_heavy_w2200 y_heavy_w2200 0 238.1f
vrn_heavy_w2300 rn_heavy_w2300 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.300n 0 5.400n {vdd})
xdut_heavy_w2300 vpwr b rn_heavy_w2300 y_heavy_w2300 vpwr 0 c2rn_1
cy_heavy_w2300 y_heavy_w2300 0 238.1f
vrn_heavy_w2400 rn_heavy_w2400 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.400n 0 5.500n {vdd})
xdut_heavy_w2400 vpwr b rn_heavy_w2400 y_heavy_w2400 vpwr 0 c2rn_1
cy_heavy_w2400 y_heavy_w2400 0 238.1f
vrn_heavy_w2500 rn_heavy_w2500 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.500n 0 5.600n {vdd})
xdut_heavy_w2500 vpwr b rn_heavy_w2500 y_heavy_w2500 vpwr 0 c2rn_1
cy_heavy_w2500 y_heavy_w2500 0 238.1f
vrn_heavy_w2600 rn_heavy_w2600 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.600n 0 5.700n {vdd})
xdut_heavy_w2600 vpwr b rn_heavy_w2600 y_heavy_w2600 vpwr 0 c2rn_1
cy_heavy_w2600 y_heavy_w2600 0 238.1f
vrn_heavy_w2700 rn_heavy_w2700 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.700n 0 5.800n {vdd})
xdut_heavy_w2700 vpwr b rn_heavy_w2700 y_heavy_w2700 vpwr 0 c2rn_1
cy_heavy_w2700 y_heavy_w2700 0 238.1f
vrn_heavy_w2800 rn_heavy_w2800 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.800n 0 5.900n {vdd})
xdut_heavy_w2800 vpwr b rn_heavy_w2800 y_heavy_w2800 vpwr 0 c2rn_1
cy_heavy_w2800 y_heavy_w2800 0 238.1f
vrn_heavy_w2900 rn_heavy_w2900 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.900n 0 6.000n {vdd})
xdut_heavy_w2900 vpwr b rn_heavy_w2900 y_heavy_w2900 vpwr 0 c2rn_1
cy_heavy_w2900 y_heavy_w2900 0 238.1f
vrn_heavy_w3000 rn_heavy_w3000 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6.000n 0 6.100n {vdd})
xdut_heavy_w3000 vpwr b rn_heavy_w3000 y_heavy_w3000 vpwr 0 c2rn_1
cy_heavy_w3000 y_heavy_w3000 0 238.1f

.control
set noaskquit
set num_threads=1
tran 1p 12n 0 10p
meas tran supply find v(vpwr) at=12n
meas tran end_light_w300 find v(y_light_w300) at=12n
let end_pct_light_w300 = 100 * end_light_w300 / supply
echo "light_w300_end_pct = $&end_pct_light_w300"
meas tran end_light_w400 find v(y_light_w400) at=12n
let end_pct_light_w400 = 100 * end_light_w400 / supply
echo "light_w400_end_pct = $&end_pct_light_w400"
meas tran end_light_w500 find v(y_light_w500) at=12n
let end_pct_light_w500 = 100 * end_light_w500 / supply
echo "light_w500_end_pct = $&end_pct_light_w500"
meas tran end_light_w600 find v(y_light_w600) at=12n
let end_pct_light_w600 = 100 * end_light_w600 / supply
echo "light_w600_end_pct = $&end_pct_light_w600"
meas tran end_light_w700 find v(y_light_w700) at=12n
let end_pct_light_w700 = 100 * end_light_w700 / supply
echo "light_w700_end_pct = $&end_pct_light_w700"
meas tran end_light_w800 find v(y_light_w800) at=12n
let end_pct_light_w800 = 100 * end_light_w800 / supply
echo "light_w800_end_pct = $&end_pct_light_w800"
meas tran end_light_w900 find v(y_light_w900) at=12n
let end_pct_light_w900 = 100 * end_light_w900 / supply
echo "light_w900_end_pct = $&end_pct_light_w900"
meas tran end_light_w1000 find v(y_light_w1000) at=12n
let end_pct_light_w1000 = 100 * end_light_w1000 / supply
echo "light_w1000_end_pct = $&end_pct_light_w1000"
meas tran end_light_w1100 find v(y_light_w1100) at=12n
let end_pct_light_w1100 = 100 * end_light_w1100 / supply
echo "light_w1100_end_pct = $&end_pct_light_w1100"
meas tran end_light_w1200 find v(y_light_w1200) at=12n
let end_pct_light_w1200 = 100 * end_light_w1200 / supply
echo "light_w1200_end_pct = $&end_pct_light_w1200"
meas tran end_light_w1300 find v(y_light_w1300) at=12n
let end_pct_light_w1300 = 100 * end_light_w1300 / supply
echo "light_w1300_end_pct = $&end_pct_light_w1300"
meas tran end_light_w1400 find v(y_light_w1400) at=12n
let end_pct_light_w1400 = 100 * end_light_w1400 / supply
echo "light_w1400_end_pct = $&end_pct_light_w1400"
meas tran end_light_w1500 find v(y_light_w1500) at=12n
let end_pct_light_w1500 = 100 * end_light_w1500 / supply
echo "light_w1500_end_pct = $&end_pct_light_w1500"
meas tran end_light_w1600 find v(y_light_w1600) at=12n
let end_pct_light_w1600 = 100 * end_light_w1600 / supply
echo "light_w1600_end_pct = $&end_pct_light_w1600"
meas tran end_light_w1700 find v(y_light_w1700) at=12n
let end_pct_light_w1700 = 100 * end_light_w1700 / supply
echo "light_w1700_end_pct = $&end_pct_light_w1700"
meas tran end_light_w1800 find v(y_light_w1800) at=12n
let end_pct_light_w1800 = 100 * end_light_w1800 / supply
echo "light_w1800_end_pct = $&end_pct_light_w1800"
meas tran end_light_w1900 find v(y_light_w1900) at=12n
let end_pct_light_w1900 = 100 * end_light_w1900 / supply
echo "light_w1900_end_pct = $&end_pct_light_w1900"
meas tran end_light_w2000 find v(y_light_w2000) at=12n
let end_pct_light_w2000 = 100 * end_light_w2000 / supply
echo "light_w2000_end_pct = $&end_pct_light_w2000"
meas tran end_light_w2100 find v(y_light_w2100) at=12n
let end_pct_light_w2100 = 100 * end_light_w2100 / supply
echo "light_w2100_end_pct = $&end_pct_light_w2100"
meas tran end_light_w2200 find v(y_light_w2200) at=12n
let end_pct_light_w2200 = 100 * end_light_w2200 / supply
echo "light_w2200_end_pct = $&end_pct_light_w2200"
meas tran end_light_w2300 find v(y_light_w2300) at=12n
let end_pct_light_w2300 = 100 * end_light_w2300 / supply
echo "light_w2300_end_pct = $&end_pct_light_w2300"
meas tran end_light_w2400 find v(y_light_w2400) at=12n
let end_pct_light_w2400 = 100 * end_light_w2400 / supply
echo "light_w2400_end_pct = $&end_pct_light_w2400"
meas tran end_light_w2500 find v(y_light_w2500) at=12n
let end_pct_light_w2500 = 100 * end_light_w2500 / supply
echo "light_w2500_end_pct = $&end_pct_light_w2500"
meas tran end_light_w2600 find v(y_light_w2600) at=12n
let end_pct_light_w2600 = 100 * end_light_w2600 / supply
echo "light_w2600_end_pct = $&end_pct_light_w2600"
meas tran end_light_w2700 find v(y_light_w2700) at=12n
let end_pct_light_w2700 = 100 * end_light_w2700 / supply
echo "light_w2700_end_pct = $&end_pct_light_w2700"
meas tran end_light_w2800 find v(y_light_w2800) at=12n
let end_pct_light_w2800 = 100 * end_light_w2800 / supply
echo "light_w2800_end_pct = $&end_pct_light_w2800"
meas tran end_light_w2900 find v(y_light_w2900) at=12n
let end_pct_light_w2900 = 100 * end_light_w2900 / supply
echo "light_w2900_end_pct = $&end_pct_light_w2900"
meas tran end_light_w3000 find v(y_light_w3000) at=12n
let end_pct_light_w3000 = 100 * end_light_w3000 / supply
echo "light_w3000_end_pct = $&end_pct_light_w3000"
meas tran end_heavy_w300 find v(y_heavy_w300) at=12n
let end_pct_heavy_w300 = 100 * end_heavy_w300 / supply
echo "heavy_w300_end_pct = $&end_pct_heavy_w300"
meas tran end_heavy_w400 find v(y_heavy_w400) at=12n
let end_pct_heavy_w400 = 100 * end_heavy_w400 / supply
echo "heavy_w400_end_pct = $&end_pct_heavy_w400"
meas tran end_heavy_w500 find v(y_heavy_w500) at=12n
let end_pct_heavy_w500 = 100 * end_heavy_w500 / supply
echo "heavy_w500_end_pct = $&end_pct_heavy_w500"
meas tran end_heavy_w600 find v(y_heavy_w600) at=12n
let end_pct_heavy_w600 = 100 * end_heavy_w600 / supply
echo "heavy_w600_end_pct = $&end_pct_heavy_w600"
meas tran end_heavy_w700 find v(y_heavy_w700) at=12n
let end_pct_heavy_w700 = 100 * end_heavy_w700 / supply
echo "heavy_w700_end_pct = $&end_pct_heavy_w700"
meas tran end_heavy_w800 find v(y_heavy_w800) at=12n
let end_pct_heavy_w800 = 100 * end_heavy_w800 / supply
echo "heavy_w800_end_pct = $&end_pct_heavy_w800"
meas tran end_heavy_w900 find v(y_heavy_w900) at=12n
let end_pct_heavy_w900 = 100 * end_heavy_w900 / supply
echo "heavy_w900_end_pct = $&end_pct_heavy_w900"
meas tran end_heavy_w1000 find v(y_heavy_w1000) at=12n
let end_pct_heavy_w1000 = 100 * end_heavy_w1000 / supply
echo "heavy_w1000_end_pct = $&end_pct_heavy_w1000"
meas tran end_heavy_w1100 find v(y_heavy_w1100) at=12n
let end_pct_heavy_w1100 = 100 * end_heavy_w1100 / supply
echo "heavy_w1100_end_pct = $&end_pct_heavy_w1100"
meas tran end_heavy_w1200 find v(y_heavy_w1200) at=12n
let end_pct_heavy_w1200 = 100 * end_heavy_w1200 / supply
echo "heavy_w1200_end_pct = $&end_pct_heavy_w1200"
meas tran end_heavy_w1300 find v(y_heavy_w1300) at=12n
let end_pct_heavy_w1300 = 100 * end_heavy_w1300 / supply
echo "heavy_w1300_end_pct = $&end_pct_heavy_w1300"
meas tran end_heavy_w1400 find v(y_heavy_w1400) at=12n
let end_pct_heavy_w1400 = 100 * end_heavy_w1400 / supply
echo "heavy_w1400_end_pct = $&end_pct_heavy_w1400"
meas tran end_heavy_w1500 find v(y_heavy_w1500) at=12n
let end_pct_heavy_w1500 = 100 * end_heavy_w1500 / supply
echo "heavy_w1500_end_pct = $&end_pct_heavy_w1500"
meas tran end_heavy_w1600 find v(y_heavy_w1600) at=12n
let end_pct_heavy_w1600 = 100 * end_heavy_w1600 / supply
echo "heavy_w1600_end_pct = $&end_pct_heavy_w1600"
meas tran end_heavy_w1700 find v(y_heavy_w1700) at=12n
let end_pct_heavy_w1700 = 100 * end_heavy_w1700 / supply
echo "heavy_w1700_end_pct = $&end_pct_heavy_w1700"
meas tran end_heavy_w1800 find v(y_heavy_w1800) at=12n
let end_pct_heavy_w1800 = 100 * end_heavy_w1800 / supply
echo "heavy_w1800_end_pct = $&end_pct_heavy_w1800"
meas tran end_heavy_w1900 find v(y_heavy_w1900) at=12n
let end_pct_heavy_w1900 = 100 * end_heavy_w1900 / supply
echo "heavy_w1900_end_pct = $&end_pct_heavy_w1900"
meas tran end_heavy_w2000 find v(y_heavy_w2000) at=12n
let end_pct_heavy_w2000 = 100 * end_heavy_w2000 / supply
echo "heavy_w2000_end_pct = $&end_pct_heavy_w2000"
meas tran end_heavy_w2100 find v(y_heavy_w2100) at=12n
let end_pct_heavy_w2100 = 100 * end_heavy_w2100 / supply
echo "heavy_w2100_end_pct = $&end_pct_heavy_w2100"
meas tran end_heavy_w2200 find v(y_heavy_w2200) at=12n
let end_pct_heavy_w2200 = 100 * end_heavy_w2200 / supply
echo "heavy_w2200_end_pct = $&end_pct_heavy_w2200"
meas tran end_heavy_w2300 find v(y_heavy_w2300) at=12n
let end_pct_heavy_w2300 = 100 * end_heavy_w2300 / supply
echo "heavy_w2300_end_pct = $&end_pct_heavy_w2300"
meas tran end_heavy_w2400 find v(y_heavy_w2400) at=12n
let end_pct_heavy_w2400 = 100 * end_heavy_w2400 / supply
echo "heavy_w2400_end_pct = $&end_pct_heavy_w2400"
meas tran end_heavy_w2500 find v(y_heavy_w2500) at=12n
let end_pct_heavy_w2500 = 100 * end_heavy_w2500 / supply
echo "heavy_w2500_end_pct = $&end_pct_heavy_w2500"
meas tran end_heavy_w2600 find v(y_heavy_w2600) at=12n
let end_pct_heavy_w2600 = 100 * end_heavy_w2600 / supply
echo "heavy_w2600_end_pct = $&end_pct_heavy_w2600"
meas tran end_heavy_w2700 find v(y_heavy_w2700) at=12n
let end_pct_heavy_w2700 = 100 * end_heavy_w2700 / supply
echo "heavy_w2700_end_pct = $&end_pct_heavy_w2700"
meas tran end_heavy_w2800 find v(y_heavy_w2800) at=12n
let end_pct_heavy_w2800 = 100 * end_heavy_w2800 / supply
echo "heavy_w2800_end_pct = $&end_pct_heavy_w2800"
meas tran end_heavy_w2900 find v(y_heavy_w2900) at=12n
let end_pct_heavy_w2900 = 100 * end_heavy_w2900 / supply
echo "heavy_w2900_end_pct = $&end_pct_heavy_w2900"
meas tran end_heavy_w3000 find v(y_heavy_w3000) at=12n
let end_pct_heavy_w3000 = 100 * end_heavy_w3000 / supply
echo "heavy_w3000_end_pct = $&end_pct_heavy_w3000"
quit 0
.endc
.end
