# ======================================================================
# corners.test    bench runner at the kit's process corners
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set bench_run [file join $root benches run.sh]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-corners-[pid]-[clock clicks]]
file mkdir $scratch
set ::env(BENCH_RUNS) [file join $scratch runs]

source [file join $root tests benchrun.tcl]

# ----------------------------------------------------------------------
# process corners
# ----------------------------------------------------------------------
# The deck as written loads tt. Each skewed run must move the saturated
# currents the way its section names them (sf: fast nfet, slow pfet).
set devices   [file join $root tests cases pn_start_linear.sp]
set linear    [start $devices]
set slow_fast [start $devices sf 1.8 25]
set fast_slow [start $devices fs 1.8 25]
set low_vdd   [start $devices tt 1.6 25]
set hot       [start $devices tt 1.8 125]
set linear    [finish $linear]
set slow_fast [finish $slow_fast]
set fast_slow [finish $fast_slow]
set low_vdd   [finish $low_vdd]
set hot       [finish $hot]

proc moves {run} {
    set moved {}
    foreach name {nmos_sat_ua pmos_sat_ua} {
        set value     [figure $run $name]
        set reference [figure $::linear $name]
        lappend moved [expr {$value > $reference ? "up" : $value < $reference ? "down" : "same"}]
    }
    return $moved
}

test corners-1.1 {sf run gives more nfet and less pfet current than tt} -body {
    moves $slow_fast
} -result {up down}

test corners-1.2 {fs run gives less nfet and more pfet current than tt} -body {
    moves $fast_slow
} -result {down up}

# The supply and the temperature are rewritten too. At 1.6 V both
# currents fall (367 and 134 uA against 477 and 183 uA at 1.8 V). At
# 125 C the nfet current falls to 417 uA while the pfet current rises to
# 200 uA, because the pfet's threshold drop outweighs its mobility loss
# at this gate drive.
test corners-1.3 {a run at 1.6 V gives less current in both devices} -body {
    moves $low_vdd
} -result {down down}

test corners-1.4 {a run at 125 C gives less nfet and more pfet current} -body {
    moves $hot
} -result {down up}

file delete -force $scratch
cleanupTests
