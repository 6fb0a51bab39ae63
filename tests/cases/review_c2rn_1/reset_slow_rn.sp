c2rn_1 reset bench with RN falling at the Liberty's slowest slew
* ======================================================================
* reset_slow_rn.sp    reset bench, RN at 1.5 ns slew, ss_125C_1v60
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd = 1.6
.include ../../../build/extracted/c2rn_1.spice

* Copy of benches/reset_c2rn_1.sp with two lines changed: RN ramps over
* 2.5 ns (1.5 ns from 20% to 80%), still through VDD/2 at 3.05 ns, and
* the start check moves before the ramp.

vsup  vpwr 0 {vdd}

* ----------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------
* RN falls over 100 ps from 3 ns and passes VDD/2 at 3.05 ns. Y is read
* 5 ns later, at 8.05 ns, which is the stated reset time.
vrn  rn 0 pwl(0 {vdd} 1.8n {vdd} 4.3n 0)

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------
* Each start sets its state with both inputs equal at t = 0 and reaches
* a holding pair at 1 ns. From 8.05 ns the inputs step every 1 ns, one
* 100 ps ramp a step, through a closed walk that takes each of the
* twelve changes between the four pairs once (00 01 00 10 00 11 01 10
* 01 11 10 11), begun at the start's own pair. The names give the state
* of Y and the pair AB held when RN falls.

* high 11: 11, then 01 10 01 11 10 11 00 01 00 10 00 11
va_high_11  a_high_11  0 pwl(0 {vdd}
+  8.05n {vdd}   8.15n 0
+  9.05n 0       9.15n {vdd}
+ 10.05n {vdd}  10.15n 0
+ 11.05n 0      11.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 17.05n 0      17.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ 19.05n 0      19.15n {vdd}
+ )
vb_high_11  b_high_11  0 pwl(0 {vdd}
+  9.05n {vdd}   9.15n 0
+ 10.05n 0      10.15n {vdd}
+ 12.05n {vdd}  12.15n 0
+ 13.05n 0      13.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 15.05n 0      15.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 19.05n 0      19.15n {vdd}
+ )

* high 10: 11, 10 at 1 ns, then 00 11 01 10 01 11 10 11 00 01 00 10
va_high_10  a_high_10  0 pwl(0 {vdd}
+  8.05n {vdd}   8.15n 0
+  9.05n 0       9.15n {vdd}
+ 10.05n {vdd}  10.15n 0
+ 11.05n 0      11.15n {vdd}
+ 12.05n {vdd}  12.15n 0
+ 13.05n 0      13.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 19.05n 0      19.15n {vdd}
+ )
vb_high_10  b_high_10  0 pwl(0 {vdd}
+     1n {vdd}    1.1n 0
+  9.05n 0       9.15n {vdd}
+ 11.05n {vdd}  11.15n 0
+ 12.05n 0      12.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 15.05n 0      15.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 17.05n 0      17.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ )

* high 01: 11, 01 at 1 ns, then 00 10 00 11 01 10 01 11 10 11 00 01
va_high_01  a_high_01  0 pwl(0 {vdd}
+     1n {vdd}    1.1n 0
+  9.05n 0       9.15n {vdd}
+ 10.05n {vdd}  10.15n 0
+ 11.05n 0      11.15n {vdd}
+ 12.05n {vdd}  12.15n 0
+ 13.05n 0      13.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 15.05n 0      15.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ )
vb_high_01  b_high_01  0 pwl(0 {vdd}
+  8.05n {vdd}   8.15n 0
+ 11.05n 0      11.15n {vdd}
+ 13.05n {vdd}  13.15n 0
+ 14.05n 0      14.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 17.05n 0      17.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ 19.05n 0      19.15n {vdd}
+ )

* low 00: 00, then 01 00 10 00 11 01 10 01 11 10 11 00
va_low_00   a_low_00   0 pwl(0 0
+ 10.05n 0      10.15n {vdd}
+ 11.05n {vdd}  11.15n 0
+ 12.05n 0      12.15n {vdd}
+ 13.05n {vdd}  13.15n 0
+ 14.05n 0      14.15n {vdd}
+ 15.05n {vdd}  15.15n 0
+ 16.05n 0      16.15n {vdd}
+ 19.05n {vdd}  19.15n 0
+ )
vb_low_00   b_low_00   0 pwl(0 0
+  8.05n 0       8.15n {vdd}
+  9.05n {vdd}   9.15n 0
+ 12.05n 0      12.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 15.05n 0      15.15n {vdd}
+ 17.05n {vdd}  17.15n 0
+ 18.05n 0      18.15n {vdd}
+ 19.05n {vdd}  19.15n 0
+ )

* low 10: 00, 10 at 1 ns, then 00 11 01 10 01 11 10 11 00 01 00 10
va_low_10   a_low_10   0 pwl(0 0
+     1n 0        1.1n {vdd}
+  8.05n {vdd}   8.15n 0
+  9.05n 0       9.15n {vdd}
+ 10.05n {vdd}  10.15n 0
+ 11.05n 0      11.15n {vdd}
+ 12.05n {vdd}  12.15n 0
+ 13.05n 0      13.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 19.05n 0      19.15n {vdd}
+ )
vb_low_10   b_low_10   0 pwl(0 0
+  9.05n 0       9.15n {vdd}
+ 11.05n {vdd}  11.15n 0
+ 12.05n 0      12.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 15.05n 0      15.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 17.05n 0      17.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ )

* low 01: 00, 01 at 1 ns, then 00 10 00 11 01 10 01 11 10 11 00 01
va_low_01   a_low_01   0 pwl(0 0
+  9.05n 0       9.15n {vdd}
+ 10.05n {vdd}  10.15n 0
+ 11.05n 0      11.15n {vdd}
+ 12.05n {vdd}  12.15n 0
+ 13.05n 0      13.15n {vdd}
+ 14.05n {vdd}  14.15n 0
+ 15.05n 0      15.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ )
vb_low_01   b_low_01   0 pwl(0 0
+     1n 0        1.1n {vdd}
+  8.05n {vdd}   8.15n 0
+ 11.05n 0      11.15n {vdd}
+ 13.05n {vdd}  13.15n 0
+ 14.05n 0      14.15n {vdd}
+ 16.05n {vdd}  16.15n 0
+ 17.05n 0      17.15n {vdd}
+ 18.05n {vdd}  18.15n 0
+ 19.05n 0      19.15n {vdd}
+ )

* ----------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------
* Every start drives the lightest and the heaviest load of the Liberty
* tables. The heavy load sets the reset time, because Y falls slowly
* there and keeps the NMOS keeper on against MPR for longer. The light
* load shows the glitches of the moves best.
XDUT_HIGH_11_LIGHT  a_high_11  b_high_11  rn  y_high_11_light  vpwr 0 c2rn_1
XDUT_HIGH_11_HEAVY  a_high_11  b_high_11  rn  y_high_11_heavy  vpwr 0 c2rn_1
XDUT_HIGH_10_LIGHT  a_high_10  b_high_10  rn  y_high_10_light  vpwr 0 c2rn_1
XDUT_HIGH_10_HEAVY  a_high_10  b_high_10  rn  y_high_10_heavy  vpwr 0 c2rn_1
XDUT_HIGH_01_LIGHT  a_high_01  b_high_01  rn  y_high_01_light  vpwr 0 c2rn_1
XDUT_HIGH_01_HEAVY  a_high_01  b_high_01  rn  y_high_01_heavy  vpwr 0 c2rn_1
XDUT_LOW_00_LIGHT   a_low_00   b_low_00   rn  y_low_00_light   vpwr 0 c2rn_1
XDUT_LOW_00_HEAVY   a_low_00   b_low_00   rn  y_low_00_heavy   vpwr 0 c2rn_1
XDUT_LOW_10_LIGHT   a_low_10   b_low_10   rn  y_low_10_light   vpwr 0 c2rn_1
XDUT_LOW_10_HEAVY   a_low_10   b_low_10   rn  y_low_10_heavy   vpwr 0 c2rn_1
XDUT_LOW_01_LIGHT   a_low_01   b_low_01   rn  y_low_01_light   vpwr 0 c2rn_1
XDUT_LOW_01_HEAVY   a_low_01   b_low_01   rn  y_low_01_heavy   vpwr 0 c2rn_1

cy_high_11_light  y_high_11_light  0  2.5f
cy_high_11_heavy  y_high_11_heavy  0  238.1f
cy_high_10_light  y_high_10_light  0  2.5f
cy_high_10_heavy  y_high_10_heavy  0  238.1f
cy_high_01_light  y_high_01_light  0  2.5f
cy_high_01_heavy  y_high_01_heavy  0  238.1f
cy_low_00_light   y_low_00_light   0  2.5f
cy_low_00_heavy   y_low_00_heavy   0  238.1f
cy_low_10_light   y_low_10_light   0  2.5f
cy_low_10_heavy   y_low_10_heavy   0  238.1f
cy_low_01_light   y_low_01_light   0  2.5f
cy_low_01_heavy   y_low_01_heavy   0  238.1f

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* transient, 10 ps maximum step
* ----------------------------------------------------------------------
tran 1p 20.05n 0 10p

meas tran supply find v(vpwr) at=8.05n
let limit   = 0.1 * supply
let setting = (time ge 1.5e-9) and (time le 1.8e-9)
let falling = (time gt 3.05e-9) and (time le 8.05e-9)
let moving  = time ge 8.05e-9

* ----------------------------------------------------------------------
* starting states
* ----------------------------------------------------------------------
* A start that misses its state would pass the row without a fight, so
* the run is voided instead.
foreach load light heavy
  foreach start high_11 high_10 high_01
    let lowest = vecmin(v(y_{$start}_{$load}) + 10 * (1 - setting))
    if lowest < 0.9 * supply
      echo "Error: Y of {$start} {$load} is not high before RN falls"
      quit 1
    end
  end
  foreach start low_00 low_10 low_01
    let highest = vecmax(abs(v(y_{$start}_{$load})) * setting)
    if highest > limit
      echo "Error: Y of {$start} {$load} is not low before RN falls"
      quit 1
    end
  end
end

* ----------------------------------------------------------------------
* Y at the reset time and while the inputs move, in percent of VDD
* ----------------------------------------------------------------------
let reset_pct = 0
foreach load light heavy
  foreach start high_11 high_10 high_01 low_00 low_10 low_01
    meas tran y_read_{$start}_{$load} find v(y_{$start}_{$load}) at=8.05n
    let part = 100 * abs(y_read_{$start}_{$load}) / supply
    echo "{$start}_{$load}_read_pct = $&part"
    if part > reset_pct
      let reset_pct = part
    end
    let part = 100 * vecmax(abs(v(y_{$start}_{$load})) * moving) / supply
    echo "{$start}_{$load}_moving_pct = $&part"
    if part > reset_pct
      let reset_pct = part
    end
  end
end
echo "reset_pct = $&reset_pct"

* ----------------------------------------------------------------------
* time from RN at VDD/2 to Y under 10% of VDD
* ----------------------------------------------------------------------
* The crossing is found between the last sample above the limit and
* the next. A Y still above the limit at 8.05 ns gives the whole 5 ns.
let reset_time_ps = 0
let sample = vector(length(time))
foreach load light heavy
  foreach start high_11 high_10 high_01
    let y = abs(v(y_{$start}_{$load}))
    let index = vecmax(sample * falling * (y gt limit))
    let early = time[index]
    let late  = time[index + 1]
    let above = y[index]
    let below = y[index + 1]
    if below > limit
      let part = 5000
    else
      let part = 1e12 * (early + (above - limit) * (late - early) / (above - below) - 3.05e-9)
    end
    echo "{$start}_{$load}_reset_ps = $&part"
    if part > reset_time_ps
      let reset_time_ps = part
    end
  end
end
echo "reset_time_ps = $&reset_time_ps"
quit 0
.endc

.end
