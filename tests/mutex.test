# ======================================================================
# mutex.test    mutex sweep bench search, figures, runs and tau
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases mutex]
set mutex_script [file join $root benches mutex.tcl]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-mutex-[pid]-[clock clicks]]
file mkdir $scratch

source $mutex_script
source [file join $root tests benchrun.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
# mutex.tcl as signoff starts it at 1.80 V, on the stand-in header.
proc launch {netlist folder args} {
    file mkdir $folder
    set command [list env SIGNOFF_HEADER=[file join $::cases header.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        {*}$args [info nameofexecutable] $::mutex_script mutex_1]
    return [open |[concat $command [list 2>@1]] r]
}

# A copy of the stand-in with some of its parameters changed.
proc standin {name changes} {
    set channel [open [file join $::cases standin.spice] r]
    set text [read $channel]
    close $channel
    dict for {key value} $changes {
        if {![regsub "(\\s)$key=\\S+" $text "\\1$key=$value" text]} {
            error "the stand-in has no parameter $key"
        }
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The search as the sweep must run it, written out here once more, with
# G1 winning above balance, and delays and grant voltages from options.
proc synthetic {balance args} {
    set options [dict merge {tau 40e-12 intercept -700e-12 both 1e-4 unresolved 1e-4 swapped 0} $args]
    set runs {}
    set add {{skew} {
        upvar runs runs balance balance options options
        set above [expr {$skew > $balance}]
        if {[dict get $options swapped]} {
            set above [expr {!$above}]
        }
        set distance [expr {abs($skew - $balance)}]
        lappend runs [dict create skew $skew winner [expr {$above ? 1 : 2}] \
            delay [expr {[dict get $options intercept] - [dict get $options tau] * log($distance)}] \
            both [dict get $options both] unresolved [dict get $options unresolved]]
        return $above
    }}
    set size $mutex::first
    set low  0.0
    set high 0.0
    for {set level 0} {$level < $mutex::levels} {incr level} {
        set up   [apply $add $size]
        set down [apply $add [expr {-$size}]]
        if {$up == $down} {
            if {$level == 0} {
                return [list runs $runs bracket {0 0}]
            }
            if {$up} {
                lassign [list [expr {-2.0 * $size}] [expr {-$size}]] low high
            } else {
                lassign [list $size [expr {2.0 * $size}]] low high
            }
            break
        }
        if {!$up} {
            return [list runs $runs bracket {0 0}]
        }
        if {$level == $mutex::levels - 1} {
            lassign [list [expr {-$size}] $size] low high
            break
        }
        set size [expr {$size / 2.0}]
    }
    for {set step 0} {$step < $mutex::steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $add $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list runs $runs bracket [list $low $high]]
}

# The ngspice output that a set of runs gives.
proc output {results} {
    set text "Circuit: mutex_1 request skew sweep\n"
    set index 0
    foreach run [dict get $results runs] {
        incr index
        append text "final1              =  1.800000e+00\n"
        set values [list $index [dict get $run skew] [dict get $run winner] \
            [dict get $run delay] [dict get $run both] [dict get $run unresolved]]
        append text "mutex_run = (  [join [lmap value $values {format %.17e $value}] \t]\t)\n"
    }
    lassign [dict get $results bracket] low high
    append text [format "mutex_bracket = (  %.17e\t%.17e\t)\n" $low $high]
    append text "mutex_bench_end\nngspice-45 done\n"
    return $text
}

proc near {value reference fraction} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $fraction} {
        return ok
    }
    return [format "%g against %g, %.4f%% apart" $value $reference [expr {100 * $difference}]]
}

# Runs with the given {distance winner delay} from balance 0.
proc runs_at {triples} {
    lmap triple $triples {
        lassign $triple distance winner delay
        dict create skew $distance winner $winner delay $delay both 0 unresolved 0
    }
}

# ----------------------------------------------------------------------
# stand-in runs, started two at a time and read where they are judged
# ----------------------------------------------------------------------
set base_run [launch [standin base {}] [file join $scratch base]]
set swapped_run [launch [standin swapped {balance -0.4e-15 bump1 0.05 bump2 0.09 lead1 0.07 lead2 0.03}] \
    [file join $scratch swapped]]

# ----------------------------------------------------------------------
# netlist and deck
# ----------------------------------------------------------------------
test mutex-1.1 {ports are read without the stand-in's parameters} -body {
    mutex::ports [file join $cases standin.spice] mutex_1
} -result {R1 R2 G1 G2 VPWR VGND}

test mutex-1.2 {the instance follows the netlist's port order} -body {
    mutex::instance {VGND G2 R2 VPWR R1 G1} mutex_1
} -result {xdut 0 g2 r2 vpwr r1 g1 mutex_1}

test mutex-1.3 {a cell without a G2 port fails} -body {
    mutex::instance {R1 R2 G1 VPWR VGND} mutex_1
} -returnCodes error -result {mutex_1 has no port G2}

test mutex-1.4 {a cell with a port of another name fails} -body {
    mutex::instance {R1 R2 G1 G2 VPWR VGND EN} mutex_1
} -returnCodes error -result {mutex_1 has a port EN, where R1 R2 G1 G2 VPWR VGND are expected}

test mutex-1.5 {a netlist without the cell fails} -body {
    mutex::ports [file join $cases standin.spice] mutex_2
} -returnCodes error -result "[file join $cases standin.spice] has no .subckt mutex_2"

test mutex-1.6 {a missing netlist fails} -body {
    mutex::ports [file join $cases absent.spice] mutex_1
} -returnCodes error -result "no netlist [file join $cases absent.spice]"

set deck [mutex::deck mutex_1 {R1 R2 G1 G2 VPWR VGND} 1.8 h.spice n.spice]

test mutex-1.7 {requests: equal 100 ps ramps from 1.1 ns, R2 later by the skew, 5 fF on each grant} -body {
    lmap line [split $deck \n] {
        if {![regexp {^(br|vskew|cg|xdut)} $line]} continue
        set line
    }
} -result [list \
    {vskew skew_ns 0 dc 0} \
    {br1 r1 0 v = 1.8 * min(max((time - 1.0999999999999999e-09) / 1e-10, 0), 1)} \
    {br2 r2 0 v = 1.8 * min(max(((time - 1.0999999999999999e-09) - v(skew_ns) * 1e-9) / 1e-10, 0), 1)} \
    {xdut r1 r2 g1 g2 vpwr 0 mutex_1} \
    {cg1 g1 0 5e-15} \
    {cg2 g2 0 5e-15}]

test mutex-1.8 {each run: the skew set at full precision, 20 ns transient, 4 ps steps, one line printed} -body {
    lmap line [split $deck \n] {
        if {![regexp {^\s*(alter|tran|print|let (levels|steps|size) = \d)} $line]} continue
        string trim $line
    }
} -result [list {let levels = 24} {let steps = 26} {let size = 1.0000000000000001e-09} \
    {alter vskew dc = nanoseconds} {tran 1e-12 2e-08 0 3.9999999999999999e-12} \
    {print line mutex_run} {print line mutex_bracket}]

# The widest bracket the halving leaves is 0.5 ns (1 ns to 0.5 ns on one
# side); a full halving leaves 2 ns / 2^23.
test mutex-1.9 {26 bisection steps are the fewest that bring the widest bracket to 0.01 fs} -body {
    set widest [expr {$mutex::first / 2.0}]
    list [expr {$widest / 2.0 ** $mutex::steps <= $mutex::bracket}] \
        [expr {$widest / 2.0 ** ($mutex::steps - 1) > $mutex::bracket}] \
        [expr {2.0 * $mutex::first / 2.0 ** ($mutex::levels - 1) <= $widest}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------
set good [output [synthetic 0.731e-15]]

test mutex-2.1 {every run line and the bracket are read} -body {
    set results [mutex::results $good]
    list [llength [dict get $results runs]] [dict get [lindex [dict get $results runs] 0] winner] \
        [llength [dict get $results bracket]]
} -result {70 1 2}

test mutex-2.2 {a run line with a value missing fails} -body {
    mutex::results [regsub {(mutex_run = \(  3\.0+e\+00\t\S+\t)\S+\t} $good {\1}]
} -returnCodes error -match glob -result {line 7 of the ngspice output is a garbled mutex_run line: *}

test mutex-2.3 {a value that is no number fails} -body {
    mutex::results [regsub {e-10\t} $good "e-1O\t"]
} -returnCodes error -match glob -result {line * of the ngspice output holds '*e-1O', which is no number}

test mutex-2.4 {output cut off inside a run line fails} -body {
    mutex::results [string range $good 0 [expr {[string first "mutex_run = (  5" $good] + 30}]]
} -returnCodes error -match glob -result {line 11 of the ngspice output is a garbled mutex_run line: *}

test mutex-2.5 {output cut off between runs fails} -body {
    mutex::results [string range $good 0 [expr {[string first "mutex_run = (  5" $good] - 1}]]
} -returnCodes error -result {the ngspice output ends before its end mark}

test mutex-2.6 {output without the bracket line fails} -body {
    mutex::results [regsub -line {^mutex_bracket.*$} $good ""]
} -returnCodes error -result {the ngspice output holds no bracket line}

test mutex-2.7 {an ngspice error line fails} -body {
    mutex::results "doAnalyses: TRAN:  Timestep too small; time = 1.1e-09\ntran simulation(s) aborted\n$good"
} -returnCodes error -result {ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 1.1e-09'}

test mutex-2.8 {a run out of order fails} -body {
    mutex::results [regsub {mutex_run = \(  4\.0+e\+00} $good "mutex_run = (  5.00000000000000000e+00"]
} -returnCodes error -match glob -result {line 9 of the ngspice output is run 5, where run 4 is due}

test mutex-2.9 {a winner other than 0 to 3 fails} -body {
    mutex::results [regsub {(mutex_run = \(  2\.0+e\+00\t\S+\t)\S+} $good {\14.00000000000000000e+00}]
} -returnCodes error -result {run 2 has winner 4.00000000000000000e+00, which is none of 0 1 2 3}

test mutex-2.10 {empty output fails} -body {
    mutex::results ""
} -returnCodes error -result {the ngspice output ends before its end mark}

# ----------------------------------------------------------------------
# search replay
# ----------------------------------------------------------------------
test mutex-3.1 {a balance point at zero runs all 24 levels and 26 steps} -body {
    set found [mutex::search [dict get [synthetic 0.0] runs]]
    list [llength [dict get [synthetic 0.0] runs]] [dict get $found halving] \
        [expr {[dict get $found low] <= 0 && [dict get $found high] >= 0}]
} -result {74 24 1}

test mutex-3.2 {a balance point of 0.731 fs stops the halving at level 21, 0.477 fs} -body {
    set runs [dict get [synthetic 0.731e-15] runs]
    set found [mutex::search $runs]
    list [llength $runs] [dict get $found halving] \
        [expr {[dict get $found low] < 0.731e-15 && [dict get $found high] > 0.731e-15}] \
        [expr {[dict get $found high] - [dict get $found low] <= 1e-17}]
} -result {70 21 1 1}

test mutex-3.3 {a balance point of -0.3 ns is bracketed on the R2 side at level 2} -body {
    set runs [dict get [synthetic -0.3e-9] runs]
    set found [mutex::search $runs]
    list [llength $runs] [dict get $found halving] \
        [expr {[dict get $found low] < -0.3e-9 && [dict get $found high] > -0.3e-9}] \
        [expr {[dict get $found high] - [dict get $found low] <= 1e-17}]
} -result {32 2 1 1}

test mutex-3.4 {a balance point of 0.7 ns gives the widest bracket, still 0.01 fs at the end} -body {
    set runs [dict get [synthetic 0.7e-9] runs]
    set found [mutex::search $runs]
    list [llength $runs] [dict get $found halving] \
        [format %.3g [expr {[dict get $found high] - [dict get $found low]}]]
} -result {30 1 7.45e-18}

test mutex-3.5 {a balance point beyond 1 ns fails} -body {
    mutex::search [dict get [synthetic 1.2e-9] runs]
} -returnCodes error -result {R1 first and R2 first by 1e-09 s give the same winner, so the balance point lies beyond the sweep}

test mutex-3.6 {grants that answer the other request fail} -body {
    mutex::search [dict get [synthetic 0.0 swapped 1] runs]
} -returnCodes error -result {R1 first by 1e-09 s gives G2 and R2 first gives G1, so the grants are swapped}

test mutex-3.7 {one run short fails} -body {
    mutex::search [lrange [dict get [synthetic 0.731e-15] runs] 0 end-1]
} -returnCodes error -result {the search needs more than the 69 runs that ngspice printed}

test mutex-3.8 {one run more fails} -body {
    set runs [dict get [synthetic 0.731e-15] runs]
    mutex::search [concat $runs [lrange $runs end end]]
} -returnCodes error -result {the search ends after 70 runs, but ngspice printed 71}

test mutex-3.9 {a run at another skew fails} -body {
    set runs [dict get [synthetic 0.731e-15] runs]
    set run [lindex $runs 40]
    dict set run skew [expr {[dict get $run skew] * (1 + 1e-9)}]
    mutex::search [lreplace $runs 40 40 $run]
} -returnCodes error -match glob -result {run 41 has a skew of * s, where the search gives * s}

test mutex-3.10 {a bracket line that the search does not give fails} -body {
    set results [synthetic 0.731e-15]
    dict set results bracket [list 0.7e-15 [lindex [dict get $results bracket] 1]]
    mutex::figures $results 1.8
} -returnCodes error -match glob -result {ngspice ends with the bracket 0.7e-15 to * s, where the search gives * s}

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
test mutex-4.1 {both-grant voltage: the greatest, in either order} -body {
    set first  [dict create skew 0 winner 1 delay 1e-10 both 0.02 unresolved 0.01]
    set second [dict create skew 0 winner 2 delay 1e-10 both 0.05 unresolved 0.01]
    list [dict get [mutex::extremes [list $first $second]] both] \
        [dict get [mutex::extremes [list $second $first]] both]
} -result {0.05 0.05}

test mutex-4.2 {unresolved grant voltage: the greatest, in either order} -body {
    set first  [dict create skew 0 winner 1 delay 1e-10 both 0.01 unresolved 0.03]
    set second [dict create skew 0 winner 2 delay 1e-10 both 0.01 unresolved 0.07]
    list [dict get [mutex::extremes [list $first $second]] unresolved] \
        [dict get [mutex::extremes [list $second $first]] unresolved]
} -result {0.07 0.07}

test mutex-4.3 {a run whose latch outputs never come within 0.5 V fails} -body {
    mutex::extremes [list [dict create skew 0 winner 1 delay 1e-10 both 0 unresolved -1000]]
} -returnCodes error -result {in run 1 the latch outputs are never within 0.5 V of each other}

# delay = -700 ps - 40 ps ln(distance), so the line is known exactly.
set line_runs [runs_at [lmap distance {2e-15 1e-14 5e-14 1e-13} {
    list $distance 1 [expr {-700e-12 - 40e-12 * log($distance)}]
}]]

test mutex-4.4 {the fit returns the slope and intercept of an exact line} -body {
    set line [mutex::fit $line_runs 0.0]
    list [near [dict get $line tau] 40e-12 1e-9] [near [dict get $line intercept] -700e-12 1e-9] \
        [dict get $line count]
} -result {ok ok 4}

test mutex-4.5 {three runs in the fit range fail} -body {
    mutex::fit [lrange $line_runs 0 2] 0.0
} -returnCodes error -result {3 resolved runs lie 1e-15 to 1e-13 s from the balance point, and the fit needs 4}

test mutex-4.6 {a run just inside 1e-15 s counts, one just outside does not} -body {
    set inside  [runs_at [list [list 1.01e-15 2 [expr {-700e-12 - 40e-12 * log(1.01e-15)}]]]]
    set outside [runs_at [list [list 0.99e-15 2 [expr {-700e-12 - 40e-12 * log(0.99e-15)}]]]]
    list [dict get [mutex::fit [concat [lrange $line_runs 1 end] $inside] 0.0] count] \
        [catch {mutex::fit [concat [lrange $line_runs 1 end] $outside] 0.0}]
} -result {4 1}

test mutex-4.7 {a run just inside 1e-13 s counts, one just outside does not} -body {
    set inside  [runs_at [list [list 0.99e-13 1 [expr {-700e-12 - 40e-12 * log(0.99e-13)}]]]]
    set outside [runs_at [list [list 1.01e-13 1 [expr {-700e-12 - 40e-12 * log(1.01e-13)}]]]]
    list [dict get [mutex::fit [concat [lrange $line_runs 0 2] $inside] 0.0] count] \
        [catch {mutex::fit [concat [lrange $line_runs 0 2] $outside] 0.0}]
} -result {4 1}

test mutex-4.8 {an unresolved run 0.0099 fs from the balance point is taken} -body {
    dict get [mutex::fit [concat $line_runs [runs_at {{0.99e-17 0 0}}]] 0.0] open
} -result 1

test mutex-4.9 {an unresolved run 0.0101 fs from the balance point fails} -body {
    mutex::fit [concat $line_runs [runs_at {{1.01e-17 0 0}}]] 0.0
} -returnCodes error -result {run 5 is unresolved at the end of its transient, 1.01e-17 s from the balance point}

test mutex-4.10 {a run with both grants high at the end gives no delay} -body {
    dict get [mutex::fit [concat $line_runs [runs_at {{5e-15 3 0}}]] 0.0] count
} -result 4

test mutex-4.11 {a resolved run with a delay that is not positive fails} -body {
    mutex::fit [concat $line_runs [runs_at {{1e-9 1 -2e-12}}]] 0.0
} -returnCodes error -result {run 5 has a grant delay that is not positive (-2e-12 s)}

# Hand calculation: window = 2 exp(-700 / 40) s = 5.0335e-8 s.
test mutex-4.12 {figures of an exact search: tau, window, balance and run count} -body {
    set results [synthetic 0.731e-15 both 0.09 unresolved 0.07]
    set found [mutex::figures $results 1.8]
    list [near [dict get $found tau_ps] 40 1e-6] \
        [near [dict get $found window_fs] [expr {1e15 * 2 * exp(-700.0 / 40)}] 1e-6] \
        [expr {abs([dict get $found balance_fs] - 0.731) <= 0.01}] \
        [format %.4f [dict get $found both_pct]] [format %.4f [dict get $found unresolved_pct]] \
        [dict get $found runs]
} -result {ok ok 1 5.0000 3.8889 70}

# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------
test mutex-5.1 {a missing header variable fails} -body {
    finish [open |[list env -u SIGNOFF_HEADER SIGNOFF_NETLIST=x SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.8 \
        [info nameofexecutable] $mutex_script mutex_1 2>@1] r]
} -result "1\nmutex.tcl: SIGNOFF_HEADER is not set"

test mutex-5.2 {a missing supply variable fails} -body {
    finish [open |[list env -u SIGNOFF_VDD SIGNOFF_HEADER=x SIGNOFF_NETLIST=x SIGNOFF_DIR=$scratch \
        [info nameofexecutable] $mutex_script mutex_1 2>@1] r]
} -result "1\nmutex.tcl: SIGNOFF_VDD is not set"

test mutex-5.3 {a missing netlist file fails} -body {
    finish [launch [file join $cases absent.spice] [file join $scratch absent]]
} -result "1\nmutex.tcl: no file [file join $cases absent.spice]"

test mutex-5.4 {a header whose models ngspice cannot load fails} -body {
    finish [launch [file join $cases standin.spice] [file join $scratch nokit] \
        SIGNOFF_HEADER=[file join $cases nokit_header.spice]]
} -result "1\nmutex.tcl: ngspice exited with status 1 (log [file join $scratch nokit mutex_mutex_1.log])"

# ----------------------------------------------------------------------
# stand-in sweeps
# ----------------------------------------------------------------------
# Hand calculation for the stand-in: both_pct = 100 x 0.09 / 1.8 = 5.0,
# unresolved_pct = 100 x 0.07 / 1.8 = 3.8889, window = 2 exp(-855 / 40)
# s = 1.0431e-9 s. The fit is the second calculation of tau and T0.
set base    [finish $base_run]
set swapped [finish $swapped_run]
set sep_low_run  [launch [standin sep_low {sep0 0.49}] [file join $scratch sep_low]]
set sep_high_run [launch [standin sep_high {sep0 0.51}] [file join $scratch sep_high]]

test mutex-6.1 {stand-in: the balance point within 0.01 fs} -body {
    expr {abs([figure $base balance_fs] - 0.731) <= 0.01}
} -result 1

test mutex-6.2 {stand-in: tau within 0.1% and the window within 0.2%} -body {
    list [near [figure $base tau_ps] 40 0.001] \
        [near [figure $base window_fs] [expr {1e15 * 2 * exp(-855.0 / 40)}] 0.002]
} -result {ok ok}

test mutex-6.3 {stand-in: both grants and the unresolved grant, the greater half each} -body {
    list [figure $base both_pct] [figure $base unresolved_pct] \
        [figure $swapped both_pct] [figure $swapped unresolved_pct]
} -result {5 3.88889 5 3.88889}

test mutex-6.4 {stand-in: the balance point on the R2 side, and the run counts} -body {
    list [expr {abs([figure $swapped balance_fs] + 0.4) <= 0.01}] \
        [figure $base runs] [llength [dict get [synthetic 0.731e-15] runs]] \
        [figure $swapped runs] [llength [dict get [synthetic -0.4e-15] runs]] \
        [figure $base unresolved_runs]
} -result {1 70 70 72 72 0}

set sep_low  [finish $sep_low_run]
set sep_high [finish $sep_high_run]
set open_run   [launch [standin open {open 3e-18}] [file join $scratch open]]
set closed_run [launch [standin closed {open 5e-17}] [file join $scratch closed]]

test mutex-6.5 {a grant while the latch outputs are 0.49 V apart counts, at 0.51 V it does not} -body {
    list [figure $sep_low unresolved_pct] [figure $sep_high unresolved_pct]
} -result {3.88889 0}

set open   [finish $open_run]
set closed [finish $closed_run]

test mutex-6.6 {runs within 0.003 fs of the balance point may stay unresolved} -body {
    list [expr {[figure $open unresolved_runs] > 0}] \
        [expr {abs([figure $open balance_fs] - 0.731) <= 0.01}]
} -result {1 1}

test mutex-6.7 {runs unresolved farther than 0.01 fs from the balance point fail} -body {
    set closed
} -match glob -result "1\nmutex.tcl: run * is unresolved at the end of its transient, * s from the balance point"

# ----------------------------------------------------------------------
# sweep tau against the small-signal tau, schematic at tt
# ----------------------------------------------------------------------
# The sweep's fit and the metastable point's C / (gm - g) agree to 17%
# at tt (31.8 ps and 26.4 ps). The allowance is 35%, so that a factor of
# 2 either way fails.
set signoff_out [file join $scratch signoff]
set signoff_failed [catch {
    exec sh -c {cd "$1" && signoff sim signoff/cells.toml mutex_1 mutex_1_tau --corner tt_025C_1v80 --schematic -j 2 --out "$2"} \
        sh $root $signoff_out 2>@1
} signoff_text]

proc printed {text bench name} {
    if {![regexp -line "^$bench tt_025C_1v80: (.*)\$" $text -> values]} {
        error "signoff printed no line for $bench:\n$text"
    }
    foreach pair [split $values ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value] && $key eq $name} {
            return $value
        }
    }
    error "signoff printed no $name for $bench"
}

test mutex-7.1 {the sweep's tau and the small-signal tau agree within 35%} -body {
    if {$signoff_failed} {
        error "signoff sim failed:\n$signoff_text"
    }
    near [printed $signoff_text mutex_1_tau tau_small_signal_ps] [printed $signoff_text mutex_1 tau_ps] 0.35
} -result ok

# ----------------------------------------------------------------------
# cleanup
# ----------------------------------------------------------------------
file delete -force $scratch
cleanupTests
