c2rn_1 power-up with RN following the supply
* ======================================================================
* power_up.sp    c2rn_1 state after the supply ramps with RN high
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include ../../../build/extracted/c2rn_1.spice

* supplies ramp from 0 over 10 ns and over 1 us
vfast fast 0 pwl(0 0 10n {vdd})
vslow slow 0 pwl(0 0 1u {vdd})

* holding pairs, the high input tied to its own supply
xfast_10 fast 0    fast y_fast_10 fast 0 c2rn_1
xfast_01 0    fast fast y_fast_01 fast 0 c2rn_1
xslow_10 slow 0    slow y_slow_10 slow 0 c2rn_1
xslow_01 0    slow slow y_slow_01 slow 0 c2rn_1
cfast_10 y_fast_10 0 9f
cfast_01 y_fast_01 0 9f
cslow_10 y_slow_10 0 9f
cslow_01 y_slow_01 0 9f

.control
set noaskquit
set num_threads=1
tran 100p 1.2u 0 1n
meas tran supply find v(slow) at=1.2u
foreach name fast_10 fast_01 slow_10 slow_01
  meas tran y_{$name} find v(y_{$name}) at=1.2u
  let part = 100 * y_{$name} / supply
  echo "y_{$name}_pct = $&part"
end
quit 0
.endc
.end
