#!/usr/bin/env tclsh
# ======================================================================
# mutex.tcl    mutex request skew sweep and resolution fit
# ======================================================================

source [file join [file dirname [file normalize [info script]]] keeper.tcl]

namespace eval mutex {
    variable end_mark mutex_bench_end

    # requests and load
    # One straight ramp over the whole swing (60 ps from 20% to 80%),
    # R1 from 1.1 ns and R2 later by the skew. Every run ends at 20 ns:
    # at ss_n40C_1v60 on the extracted netlist, where tau is near
    # 0.57 ns, a run 0.01 fs from the balance point resolves by 9.3 ns.
    variable start    1.1e-9
    variable ramp     100e-12
    variable load     5e-15
    variable stop     20e-9
    variable step     4e-12

    # search
    # The skew halves from 1 ns, both signs at each level, for at most
    # 24 levels. The widest bracket it can leave lies between 1 ns and
    # 0.5 ns on one side, and 0.5 ns / 2^26 = 7.45e-3 fs, so 26
    # bisection steps reach 0.01 fs from any bracket. 24 levels leave
    # +-1 ns / 2^23, 0.24 fs in all.
    variable first    1e-9
    variable levels   24
    variable steps    26
    variable bracket  1e-17

    # latch outputs closer than this are unresolved, V
    variable balanced 0.5

    # fit range from the balance point, s
    # The near end is 100 times the widest final bracket, so that the
    # balance point's error moves no distance by more than 1%. The far
    # end keeps inside the log-linear region, which at tt on the
    # schematic reaches out to about 0.25 ps.
    variable nearest  1e-15
    variable farthest 1e-13
    variable fitted   4

    # ------------------------------------------------------------------
    # netlist
    # ------------------------------------------------------------------
    # The stand-in's .subckt line carries parameters, which are no ports.
    proc ports {path cell} {
        set found [lsearch -all -inline -not [dict get [keeper::read_subckt $path $cell] ports] *=*]
        if {![llength $found]} {
            error "$path: $cell has no ports"
        }
        return $found
    }

    proc instance {ports cell} {
        set nets {R1 r1 R2 r2 G1 g1 G2 g2 VPWR vpwr VGND 0}
        set words xdut
        foreach port $ports {
            set key [lsearch -inline -nocase -exact [dict keys $nets] $port]
            if {$key eq ""} {
                error "$cell has a port $port, where R1 R2 G1 G2 VPWR VGND are expected"
            }
            lappend words [dict get $nets $key]
            set nets [dict remove $nets $key]
        }
        if {[dict size $nets]} {
            error "$cell has no port [join [dict keys $nets] {, }]"
        }
        lappend words $cell
        return [join $words]
    }

    # ------------------------------------------------------------------
    # deck
    # ------------------------------------------------------------------
    proc number {value} {
        return [format %.17g $value]
    }

    proc deck {cell ports vdd header netlist} {
        variable start
        variable ramp
        variable stop
        variable step
        variable load
        variable first
        variable levels
        variable steps
        variable balanced
        variable end_mark

        set half [number [expr {$vdd / 2.0}]]
        set rise "min(max(%s / [number $ramp], 0), 1)"

        # Both requests are the same straight ramp, written as sources
        # with no breakpoints, because ngspice aborts on two breakpoints
        # closer than its least step. vskew holds the skew in ns, and
        # alter sets it at full precision.
        set text "$cell request skew sweep\n"
        append text ".include $header\n"
        append text ".include $netlist\n\n"
        append text "vsup vpwr 0 [number $vdd]\n"
        append text "vskew skew_ns 0 dc 0\n"
        append text "br1 r1 0 v = [number $vdd] * [format $rise "(time - [number $start])"]\n"
        append text "br2 r2 0 v = [number $vdd] * [format $rise "((time - [number $start]) - v(skew_ns) * 1e-9)"]\n"
        append text "[instance $ports $cell]\n"
        append text "cg1 g1 0 [number $load]\n"
        append text "cg2 g2 0 [number $load]\n\n"

        append text [string map [list \
            @HALF@ $half @START@ [number $start] @RAMP@ [number $ramp] \
            @STOP@ [number $stop] @STEP@ [number $step] @FIRST@ [number $first] \
            @LEVELS@ $levels @STEPS@ $steps @BALANCED@ [number $balanced] @END@ $end_mark] {
.control
set noaskquit
set num_threads=1
set numdgt=17
set width=400

* search state
* Every vector that outlives a run is kept in the const plot, because
* each tran plot is destroyed after its run is read.
let start = @START@
let ramp = @RAMP@
let levels = @LEVELS@
let steps = @STEPS@
let size = @FIRST@
let level = 0
let side = 1
let upper = 0
let phase = 0
let bisected = 0
let index = 0
let low = 0
let high = 0

* phase 0 halves the skew on both sides, phase 1 bisects the bracket
* that G2 wins at low and G1 at high, phase 2 ends
while phase lt 2
  if phase eq 0
    let skew = side * size
  else
    let skew = (low + high) / 2
  end
  let index = index + 1

  let nanoseconds = skew * 1e9
  alter vskew dc = nanoseconds
  tran 1e-12 @STOP@ 0 @STEP@

  * winner: the grant above VDD/2 at the end, 0 for neither, 3 for both
  meas tran final1 find v(g1) at=@STOP@
  meas tran final2 find v(g2) at=@STOP@
  let winner = (final1 gt @HALF@) + 2 * (final2 gt @HALF@)
  let delay = 0
  if winner eq 1
    meas tran crossing when v(g1)=@HALF@ rise=last
    let delay = crossing - start - ramp / 2
  end
  if winner eq 2
    meas tran crossing when v(g2)=@HALF@ rise=last
    let delay = crossing - start - skew - ramp / 2
  end

  * the lower grant at its highest, and the higher grant at its highest
  * while the latch outputs are within @BALANCED@ V (else -1000)
  let lower = (v(g1) + v(g2) - abs(v(g1) - v(g2))) / 2
  let higher = (v(g1) + v(g2) + abs(v(g1) - v(g2))) / 2
  let close = abs(v(xdut.latch1) - v(xdut.latch2)) lt @BALANCED@
  let both = vecmax(lower)
  let unresolved = vecmax(close * higher - (1 - close) * 1000)

  let mutex_run = vector(6)
  let mutex_run[0] = index
  let mutex_run[1] = skew
  let mutex_run[2] = winner
  let mutex_run[3] = delay
  let mutex_run[4] = both
  let mutex_run[5] = unresolved
  print line mutex_run

  set run = "$curplot"
  setplot const
  let won = {$run}.winner
  destroy $run
  let decision = won eq 1

  if phase eq 0
    if side gt 0
      let upper = decision
      let side = -1
    else
      let side = 1
      if upper eq decision
        * same winner on both sides
        if level eq 0
          let phase = 2
        else
          if decision eq 1
            let low = -2 * size
            let high = -size
          else
            let low = size
            let high = 2 * size
          end
          let phase = 1
        end
      else
        if upper eq 0
          * R1 first gave G2: the search stops and the bench fails
          let phase = 2
        else
          let level = level + 1
          if level eq levels
            let low = -size
            let high = size
            let phase = 1
          else
            let size = size / 2
          end
        end
      end
    end
  else
    if decision eq 1
      let high = skew
    else
      let low = skew
    end
    let bisected = bisected + 1
    if bisected eq steps
      let phase = 2
    end
  end
end

let mutex_bracket = vector(2)
let mutex_bracket[0] = low
let mutex_bracket[1] = high
print line mutex_bracket
echo @END@
quit 0
.endc
.end
}]
        return $text
    }

    # ------------------------------------------------------------------
    # ngspice output
    # ------------------------------------------------------------------
    proc real {text} {
        return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
    }

    # Run lines and the bracket line, after the log has been searched for
    # anything that voids the run.
    proc results {text} {
        variable end_mark
        set problems {^\s*error|error:|failed|not available|could not|line, ignored|too small|singular|aborted}
        set runs    {}
        set bracket {}
        set ended   0
        set number  0
        foreach line [split $text \n] {
            incr number
            if {[regexp -nocase $problems $line]} {
                error "ngspice reported '[string trim $line]'"
            }
            if {[string trim $line] eq $end_mark} {
                set ended 1
                continue
            }
            foreach {name size} {mutex_run 6 mutex_bracket 2} {
                if {![regexp "^$name\\s" $line]} {
                    continue
                }
                if {![regexp "^$name = \\((.*)\\)\\s*\$" $line -> inside]
                        || [llength $inside] != $size} {
                    error "line $number of the ngspice output is a garbled $name line: '[string trim $line]'"
                }
                foreach value $inside {
                    if {![real $value]} {
                        error "line $number of the ngspice output holds '$value', which is no number"
                    }
                }
                if {$name eq "mutex_run"} {
                    lassign $inside index skew winner delay both unresolved
                    if {$index != [llength $runs] + 1} {
                        error "line $number of the ngspice output is run [format %g $index], where run [expr {[llength $runs] + 1}] is due"
                    }
                    if {$winner != int($winner) || $winner < 0 || $winner > 3} {
                        error "run [format %g $index] has winner $winner, which is none of 0 1 2 3"
                    }
                    lappend runs [dict create skew $skew winner [expr {int($winner)}] \
                        delay $delay both $both unresolved $unresolved]
                } else {
                    if {[llength $bracket]} {
                        error "the ngspice output holds two bracket lines"
                    }
                    set bracket $inside
                }
            }
        }
        if {!$ended} {
            error "the ngspice output ends before its end mark"
        }
        if {![llength $runs]} {
            error "the ngspice output holds no run"
        }
        if {![llength $bracket]} {
            error "the ngspice output holds no bracket line"
        }
        return [list runs $runs bracket $bracket]
    }

    # ------------------------------------------------------------------
    # search replay
    # ------------------------------------------------------------------
    # The skews and the bracket follow from the winners, so the search is
    # repeated here and every run is held to the skew it must have had.
    proc same {value expected} {
        return [expr {abs($value - $expected) <= 1e-12 * abs($expected) + 1e-40}]
    }

    proc search {runs} {
        variable first
        variable levels
        variable steps

        set size  $first
        set level 0
        set side  1
        set upper 0
        set phase 0
        set done  0
        set low   0.0
        set high  0.0
        set index 0
        while {$phase < 2} {
            if {$index >= [llength $runs]} {
                error "the search needs more than the [llength $runs] runs that ngspice printed"
            }
            set run [lindex $runs $index]
            incr index
            set skew [expr {$phase == 0 ? $side * $size : ($low + $high) / 2.0}]
            if {![same [dict get $run skew] $skew]} {
                error "run $index has a skew of [dict get $run skew] s, where the search gives [format %.17g $skew] s"
            }
            set decision [expr {[dict get $run winner] == 1}]
            if {$phase == 0} {
                if {$side > 0} {
                    set upper $decision
                    set side -1
                    continue
                }
                set side 1
                if {$upper == $decision} {
                    if {$level == 0} {
                        error "R1 first and R2 first by [format %g $first] s give the same winner, so the balance point lies beyond the sweep"
                    }
                    if {$decision} {
                        set low  [expr {-2.0 * $size}]
                        set high [expr {-$size}]
                    } else {
                        set low  $size
                        set high [expr {2.0 * $size}]
                    }
                    set phase 1
                } elseif {!$upper} {
                    error "R1 first by [format %g $size] s gives G2 and R2 first gives G1, so the grants are swapped"
                } else {
                    incr level
                    if {$level == $levels} {
                        set low  [expr {-$size}]
                        set high $size
                        set phase 1
                    } else {
                        set size [expr {$size / 2.0}]
                    }
                }
            } else {
                if {$decision} {
                    set high $skew
                } else {
                    set low $skew
                }
                incr done
                if {$done == $steps} {
                    set phase 2
                }
            }
        }
        if {$index != [llength $runs]} {
            error "the search ends after $index runs, but ngspice printed [llength $runs]"
        }
        return [list low $low high $high halving $level]
    }

    # ------------------------------------------------------------------
    # figures
    # ------------------------------------------------------------------
    # Greatest both-grant and unresolved-grant voltages over every run.
    # Both grants sit a few uV above VGND before the requests rise, and
    # that is the floor of both_pct. An undershoot of one grant below
    # VGND lowers the lower grant only at that moment, so both_pct goes
    # negative only if both grants stay below VGND for a whole run, and
    # it is reported as measured.
    proc extremes {runs} {
        variable balanced
        set both       ""
        set unresolved ""
        set number 0
        foreach run $runs {
            incr number
            if {[dict get $run unresolved] < -1} {
                error "in run $number the latch outputs are never within $balanced V of each other"
            }
            if {$both eq "" || [dict get $run both] > $both} {
                set both [dict get $run both]
            }
            if {$unresolved eq "" || [dict get $run unresolved] > $unresolved} {
                set unresolved [dict get $run unresolved]
            }
        }
        return [list both $both unresolved $unresolved]
    }

    # Unresolved runs: a run that neither grant has won by the end of its
    # transient counts as a G2 win in the search, gives no delay, and
    # still counts toward both_pct and unresolved_pct. It can only lie on
    # the balance point within the simulator's resolution. One farther
    # than the bracket limit from it means that the transient is too
    # short for the corner, and the bench fails.
    #
    # delay = intercept - tau ln|skew - balance|, fitted over the resolved
    # runs from nearest to farthest from the balance point.
    proc fit {runs balance} {
        variable bracket
        variable nearest
        variable farthest
        variable fitted

        set x {}
        set y {}
        set open 0
        set number 0
        foreach run $runs {
            incr number
            set winner   [dict get $run winner]
            set delay    [dict get $run delay]
            set distance [expr {abs([dict get $run skew] - $balance)}]
            if {$winner == 0} {
                incr open
                if {$distance > $bracket} {
                    error "run $number is unresolved at the end of its transient, [format %g $distance] s from the balance point"
                }
                continue
            }
            if {$winner == 3} {
                continue
            }
            if {$delay <= 0} {
                error "run $number has a grant delay that is not positive ($delay s)"
            }
            if {$distance >= $nearest && $distance <= $farthest} {
                lappend x [expr {log($distance)}]
                lappend y $delay
            }
        }

        set count [llength $x]
        if {$count < $fitted} {
            error "$count resolved runs lie [format %g $nearest] to [format %g $farthest] s from the balance point, and the fit needs $fitted"
        }
        set mean_x [expr {[tcl::mathop::+ {*}$x] / $count}]
        set mean_y [expr {[tcl::mathop::+ {*}$y] / $count}]
        set sxx 0.0
        set sxy 0.0
        foreach u $x v $y {
            set sxx [expr {$sxx + ($u - $mean_x) ** 2}]
            set sxy [expr {$sxy + ($u - $mean_x) * ($v - $mean_y)}]
        }
        if {$sxx <= 0} {
            error "the runs in the fit range all lie at one distance from the balance point"
        }
        set tau [expr {-$sxy / $sxx}]
        if {$tau <= 0} {
            error "the grant delay does not grow toward the balance point (slope [format %g [expr {-$tau}]] s)"
        }
        set intercept [expr {$mean_y + $tau * $mean_x}]
        set residual 0.0
        foreach u $x v $y {
            set residual [expr {$residual + ($v - ($intercept - $tau * $u)) ** 2}]
        }
        return [list tau $tau intercept $intercept rms [expr {sqrt($residual / $count)}] \
            count $count open $open]
    }

    # The window T0 of MTBF = exp(t_s / tau) / (T0 f1 f2), with t_s from
    # the winner's own request at 50% to its grant at 50%, is the skew
    # range that leaves the grant later than t_s, times exp(t_s / tau):
    # both sides of the balance point, 2 exp(intercept / tau).
    proc figures {results vdd} {
        variable bracket

        set runs [dict get $results runs]
        set found [search $runs]
        set low  [dict get $found low]
        set high [dict get $found high]
        lassign [dict get $results bracket] printed_low printed_high
        if {![same $printed_low $low] || ![same $printed_high $high]} {
            error "ngspice ends with the bracket $printed_low to $printed_high s, where the search gives [format %.17g $low] to [format %.17g $high] s"
        }
        if {$high - $low > $bracket} {
            error "the final bracket is [format %g [expr {$high - $low}]] s wide, more than [format %g $bracket] s"
        }
        set balance [expr {($low + $high) / 2.0}]
        set greatest [extremes $runs]
        set line [fit $runs $balance]
        set tau [dict get $line tau]

        return [list \
            both_pct        [expr {100.0 * [dict get $greatest both] / $vdd}] \
            unresolved_pct  [expr {100.0 * [dict get $greatest unresolved] / $vdd}] \
            tau_ps          [expr {1e12 * $tau}] \
            window_fs       [expr {1e15 * 2.0 * exp([dict get $line intercept] / $tau)}] \
            balance_fs      [expr {1e15 * $balance}] \
            fit_rms_ps      [expr {1e12 * [dict get $line rms]}] \
            fit_runs        [dict get $line count] \
            unresolved_runs [dict get $line open] \
            runs            [llength $runs]]
    }

    # ------------------------------------------------------------------
    # run
    # ------------------------------------------------------------------
    proc main {words} {
        if {[catch {
            if {[llength $words] != 1} {
                error "usage: mutex.tcl CELL"
            }
            set cell    [lindex $words 0]
            set header  [file normalize [keeper::environment SIGNOFF_HEADER]]
            set netlist [file normalize [keeper::environment SIGNOFF_NETLIST]]
            set folder  [file normalize [keeper::environment SIGNOFF_DIR]]
            set vdd     [keeper::environment SIGNOFF_VDD]
            if {![string is double -strict $vdd] || $vdd <= 0} {
                error "SIGNOFF_VDD is '$vdd', not a positive voltage"
            }
            foreach path [list $header $netlist] {
                if {![file isfile $path]} {
                    error "no file $path"
                }
            }
            set ports [ports $netlist $cell]
            set deck  [file join $folder mutex_$cell.sp]
            keeper::write $deck [deck $cell $ports $vdd $header $netlist]
            set log   [file join $folder mutex_$cell.log]
            set found [figures [results [keeper::simulate $folder $deck $log]] $vdd]
        } message]} {
            puts stderr "mutex.tcl: $message"
            return 1
        }
        foreach {name value} $found {
            puts "$name = [format %.6g $value]"
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [mutex::main $argv]
}
