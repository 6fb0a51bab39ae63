mutex_1 grant handed over while the other request waits
* ======================================================================
* handover.sp    grant overlap when a held grant is handed over
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.param ramp = 60p
.include mutex_1.spice

* R1 is granted alone, R2 waits, R1 falls and G2 is granted; then R1
* waits and R2 falls, so both directions of handover are seen
vsup vpwr 0 {vdd}
vr1 r1 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 3n {vdd} {3n+ramp} 0 4.5n 0 {4.5n+ramp} {vdd})
vr2 r2 0 pwl(0 0 1.5n 0 {1.5n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)
xmutex r1 r2 g1 g2 vpwr 0 mutex_1
cg1 g1 0 5f
cg2 g2 0 5f

.options reltol=1e-4
.control
set noaskquit
set num_threads=1
* grant loads and request ramps
foreach ramp 20p 60p 1.5n
  alterparam ramp = $ramp
  reset
  foreach load 0 5f 50f 238f
    alter cg1 = $load
    alter cg2 = $load
    tran 1p 11n 0 2p
    let both  = (v(g1) lt v(g2)) * v(g1) + (v(g1) ge v(g2)) * v(g2)
    let apart = abs(v(xmutex.latch1) - v(xmutex.latch2))
    let high  = (v(g1) gt v(g2)) * v(g1) + (v(g1) le v(g2)) * v(g2)
    let open  = (apart lt 0.5) * high
    let both_max = vecmax(both)
    let open_max = vecmax(open)
    let overlap = integ(both gt 0.09)
    let overlap_time = vecmax(overlap)
    echo "both_r{$ramp}_c{$load} = $&both_max"
    echo "unresolved_r{$ramp}_c{$load} = $&open_max"
    echo "overlap_r{$ramp}_c{$load} = $&overlap_time"
  end
end
quit 0
.endc
.end
