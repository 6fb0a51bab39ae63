# ======================================================================
# benches.test    bench runner, P/N ratio and keeper ratio decks
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set bench_run [file join $root benches run.sh]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-benches-[pid]-[clock clicks]]
file mkdir $scratch
set ::env(BENCH_RUNS) [file join $scratch runs]

source [file join $root tests benchrun.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc deck {name text} {
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Returns ok, or both values and their difference.
proc near {value reference fraction} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $fraction} {
        return ok
    }
    return [format "%g against %g, %.2f%% apart" $value $reference [expr {100 * $difference}]]
}

# Model, L and W of every sky130 device line, keyed by the instance
# name less the suffix given.
proc devices {path {suffix ""}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(X\S+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\s+L=(\S+)\s+W=(\S+)} \
                $line -> name model length width]} {
            if {$suffix ne ""} {
                if {![string match -nocase *$suffix $name]} {
                    continue
                }
                set name [string range $name 0 end-[string length $suffix]]
            }
            dict set found [string toupper $name] [list $model [expr {$length}] [expr {$width}]]
        }
    }
    return [lsort -stride 2 -index 0 $found]
}

# ----------------------------------------------------------------------
# decks for the failure cases
# ----------------------------------------------------------------------
set resistor {
v1 a 0 1
r1 a y 1k
r2 y 0 1k
}
set resistor_control {
.control
set noaskquit
op
let ia = -i(v1)
echo "ia = $&ia"
.endc
.end
}
set ramp {
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a b 1k
c1 b 0 1p
}
set nfet_op {
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
vd d 0 {vdd}
vg g 0 {vdd}
XMN d g 0 0 sky130_fd_pr__nfet_01v8 W=%s L=0.15 nf=1 m=1
.control
set noaskquit
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
}

# ----------------------------------------------------------------------
# runner failures
# ----------------------------------------------------------------------
test benches-1.1 {a missing deck fails} -body {
    bench [file join $scratch absent.sp]
} -result "1\nrun.sh: no deck [file join $scratch absent.sp]"

test benches-1.2 {a garbled source line fails} -body {
    set path [deck garbled "garbled source\n${resistor}v2 a\n$resistor_control"]
    bench $path
} -match regexp -result "^1\n.*Error in line +v2 a\n.*\nrun.sh: garbled failed, log in \[^\n\]*/runs/garbled/as_written/run.log\$"

# ngspice drops a device line with too few nodes and only warns, so the
# deck runs on without its load.
test benches-1.3 {a device line that ngspice drops fails} -body {
    set path [deck dropped "dropped capacitor\n${resistor}cload y\n$resistor_control"]
    bench $path
} -match regexp -result "^1\n(.*\n)?\[^\n\]*cload y.*\$"

test benches-1.4 {a failing .meas card fails} -body {
    set text "meas card\n$ramp.tran 10p 20n\n"
    append text ".meas tran tcross trig v(b) val=0.5 rise=1 targ v(b) val=2.0 rise=1\n.end\n"
    bench [deck meas_card $text]
} -match regexp -result "^1\nError: measure +tcross +trig\\(TARG\\) : out of interval\n\[^\n\]*failed!\nrun.sh: meas_card failed, log in \[^\n\]*\$"

test benches-1.5 {a failing meas command in .control fails} -body {
    set text "meas command\n$ramp.control\nset noaskquit\ntran 10p 20n\n"
    append text "meas tran vlate find v(b) when v(b)=2\necho \"vlate = \$&vlate\"\n.endc\n.end\n"
    bench [deck meas_command $text]
} -match regexp -result "^1\nError: measure +vlate +find\\(AT\\) : out of interval\n.*\nrun.sh: meas_command failed, log in \[^\n\]*\$"

test benches-1.6 {a deck that prints no figure fails} -body {
    bench [deck quiet "prints nothing\n$resistor.control\nset noaskquit\nop\n.endc\n.end\n"]
} -result "1\nrun.sh: quiet printed no figures"

test benches-1.7 {a corner naming the nokit section fails} -body {
    bench [deck corner "nfet at W=0.42\n[format $nfet_op 0.42]"] nokit 1.8 25
} -result "2\nrun.sh: unknown process nokit"

test benches-1.8 {an nfet 0.01 um narrower than its smallest bin fails} -body {
    bench [deck narrow "nfet at W=0.41\n[format $nfet_op 0.41]"]
} -match regexp -result "^1\n(.*\n)?could not find a valid modelname\n.*\nrun.sh: narrow failed, log in \[^\n\]*\$"

test benches-1.9 {an nfet at its smallest bin runs} -body {
    bench [deck smallest "nfet at W=0.42\n[format $nfet_op 0.42]"]
} -match regexp -result {^0\nid = [0-9.]+(e-[0-9]+)?$}

# ----------------------------------------------------------------------
# keeper ratio against series sources
# ----------------------------------------------------------------------
set keeper [start [file join $root benches c2_1_keeper_ratio.sp]]
set split  [start [file join $root tests cases c2_1_keeper_split.sp]]
set keeper [finish $keeper]
set split  [finish $split]

test benches-2.1 {split deck devices have the c2_1 models, L and W} -body {
    set netlist [devices [file join $root build netlist c2_1.spice]]
    set path [file join $root tests cases c2_1_keeper_split.sp]
    list [expr {[llength $netlist] / 2}] \
        [expr {[devices $path _UP] eq $netlist}] [expr {[devices $path _DN] eq $netlist}]
} -result {19 1 1}

test benches-2.2 {NMOS keeper to PMOS stack agrees with the split deck} -body {
    near [figure $keeper nmos_keeper_to_pmos_stack] [figure $split nmos_keeper_to_pmos_stack] 0.02
} -result ok

test benches-2.3 {PMOS keeper to NMOS stack agrees with the split deck} -body {
    near [figure $keeper pmos_keeper_to_nmos_stack] [figure $split pmos_keeper_to_nmos_stack] 0.02
} -result ok

test benches-2.4 {both ratios are keeper over stack} -body {
    list [expr {[figure $keeper nmos_keeper_to_pmos_stack] < 1}] \
         [expr {[figure $keeper pmos_keeper_to_nmos_stack] < 1}]
} -result {1 1}

test benches-2.5 {NMOS keeper ratio is the larger at tt} -body {
    expr {[figure $keeper nmos_keeper_to_pmos_stack] > [figure $keeper pmos_keeper_to_nmos_stack]}
} -result 1

# ----------------------------------------------------------------------
# P/N ratio against a linear interpolation
# ----------------------------------------------------------------------
set devices [file join $root tests cases pn_start_linear.sp]
set ratio   [start [file join $root benches inv_1_ratio.sp]]
set linear  [start $devices]
set ratio   [finish $ratio]
set linear  [finish $linear]

# Fall and rise delays are taken as straight lines between the two swept
# widths that bracket the sign change of tphl - tplh, and Wn is where
# the lines cross.
proc equal_width {run} {
    set widths {}
    foreach name [dict keys [figures $run]] {
        if {[regexp {^tphl_ps_wn(\S+)$} $name -> width]} {
            lappend widths $width
        }
    }
    set widths [lsort -real $widths]
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        set skew_low  [expr {[figure $run tphl_ps_wn$low]  - [figure $run tplh_ps_wn$low]}]
        set skew_high [expr {[figure $run tphl_ps_wn$high] - [figure $run tplh_ps_wn$high]}]
        if {$skew_low * $skew_high <= 0} {
            return [expr {$low + ($high - $low) * $skew_low / ($skew_low - $skew_high)}]
        }
    }
    error "no sign change of tphl - tplh over $widths"
}

test benches-3.1 {equal-delay Wn matches a linear interpolation} -body {
    near [figure $ratio wn_equal_um] [equal_width $ratio] 0.01
} -result ok

test benches-3.2 {P/N ratio is the inv_1 Wp over the equal-delay Wn} -body {
    set wp [lindex [dict get [devices [file join $root build netlist inv_1.spice]] XMP] 2]
    near [figure $ratio pn_ratio_equal] [expr {$wp / [equal_width $ratio]}] 0.01
} -result ok

test benches-3.3 {fall is slower than rise at Wn 0.42} -body {
    expr {[figure $ratio tphl_ps_wn0.42] > [figure $ratio tplh_ps_wn0.42]}
} -result 1

test benches-3.4 {fall is faster than rise at Wn 0.74} -body {
    expr {[figure $ratio tphl_ps_wn0.74] < [figure $ratio tplh_ps_wn0.74]}
} -result 1

# The formula sheet's b' against the linear-region current ratio, which
# is b' when both devices are at full gate drive. Mobility falls off
# differently at that field, and the tt runs give 4.985 against 4.406,
# 13.1% apart. The allowance is 15%, the measured gap rounded up to the
# next 5%, so that a factor of 2 or a swapped pair still fails.
test benches-3.5 {starting ratio agrees with the linear current ratio} -body {
    set second [expr {abs([figure $linear pn_ratio_linear])}]
    near [figure $ratio pn_ratio_start] $second 0.15
} -result ok

# ----------------------------------------------------------------------
# kit dlxtp_1 extraction
# ----------------------------------------------------------------------
# The GDS is looked for under FLOW_HOME, here a folder without one.
test benches-4.1 {the dlxtp_1 extraction fails without the sky130hs GDS} -body {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set command [list env FLOW_HOME=$scratch magic -dnull -noconsole -rcfile $magicrc \
                     [file join $root benches kit_dlxtp_1.tcl]]
    set code [catch {exec {*}$command < /dev/null 2>@1} output]
    list $code [regexp -line "^kit_dlxtp_1.tcl: no GDS [file join $scratch platforms sky130hs gds sky130_fd_sc_hs.gds]\$" $output]
} -result {1 1}

# ----------------------------------------------------------------------
# cleanup
# ----------------------------------------------------------------------
file delete -force $scratch
cleanupTests
