# ======================================================================
# template.test    row template check against sky130hs
# ======================================================================

package require tcltest
namespace import ::tcltest::*

set checker   [file join [file dirname [file dirname [file normalize [info script]]]] \
                   tech check_template.tcl]
set flow      [file join $::env(FLOW_HOME) platforms sky130hs]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary throughfifo-template-[pid]-[clock clicks]]

set lef   lef/sky130_fd_sc_hs.tlef
set files [list $lef make_tracks.tcl pdn.tcl tapcell.tcl]

# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------
proc platform {case {kit sky130hs}} {
    set folder [file join $::scratch $case $kit]
    foreach name $::files {
        file mkdir [file dirname [file join $folder $name]]
        file copy [file join $::flow $name] [file join $folder $name]
    }
    return $folder
}

# The text must occur exactly once, so that a case can never pass
# because its edit missed.
proc edit {folder name old new} {
    set path [file join $folder $name]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set shorter [string map [list $old ""] $text]
    set count [expr {([string length $text] - [string length $shorter]) / [string length $old]}]
    if {$count != 1} {
        error "edit of $name: '$old' found $count times"
    }

    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $folder
}

# Returns the exit code and the whole output, one line each.
proc check {args} {
    set pipe [open |[list [info nameofexecutable] $::checker {*}$args 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set code [expr {[catch {close $pipe} message options]
                    ? [lindex [dict get $options -errorcode] 2] : 0}]
    return "$code\n$output"
}

# ----------------------------------------------------------------------
# platform as installed
# ----------------------------------------------------------------------
test template-1.1 {the installed platform passes} -body {
    check $flow
} -match regexp -result {^0\n(ok [^\n]*\n){32}template: PASS$}

test template-1.2 {FLOW_HOME is read without an argument} -body {
    check
} -match regexp -result {^0\n(ok [^\n]*\n){32}template: PASS$}

test template-1.3 {an unchanged copy passes} -body {
    check [platform 1.3]
} -match regexp -result {^0\n(ok [^\n]*\n){32}template: PASS$}

test template-1.4 {met1 offset across its direction is not compared} -body {
    check [edit [platform 1.4] make_tracks.tcl \
        "make_tracks met1 -x_offset 0.185" "make_tracks met1 -x_offset 0.19"]
} -match regexp -result {^0\n(ok [^\n]*\n){32}template: PASS$}

# ----------------------------------------------------------------------
# one value off
# ----------------------------------------------------------------------
set cases {
    2.1   "site height 0.005 high"     lef/sky130_fd_sc_hs.tlef
          "SIZE 0.48 BY 3.33 ;"        "SIZE 0.48 BY 3.335 ;"
          {site height +template 3.33 +platform 3.335 +lef/sky130_fd_sc_hs.tlef:40}
    2.2   "site height 0.005 low"      lef/sky130_fd_sc_hs.tlef
          "SIZE 0.48 BY 3.33 ;"        "SIZE 0.48 BY 3.325 ;"
          {site height +template 3.33 +platform 3.325 }
    2.3   "site width 0.005 high"      lef/sky130_fd_sc_hs.tlef
          "SIZE 0.48 BY 3.33 ;"        "SIZE 0.485 BY 3.33 ;"
          {site width +template 0.48 +platform 0.485 }
    2.4   "site symmetry differs"      lef/sky130_fd_sc_hs.tlef
          "SITE unit\n  SYMMETRY Y ;"  "SITE unit\n  SYMMETRY X Y ;"
          {site symmetry +template Y +platform X Y }
    2.5   "li1 pitch 0.005 high"       make_tracks.tcl
          "make_tracks li1 -x_offset 0.24 -x_pitch 0.48"
          "make_tracks li1 -x_offset 0.24 -x_pitch 0.485"
          {li1 pitch +template 0.48 +platform 0.485 +make_tracks.tcl:1}
    2.6   "li1 pitch 0.005 low"        make_tracks.tcl
          "make_tracks li1 -x_offset 0.24 -x_pitch 0.48"
          "make_tracks li1 -x_offset 0.24 -x_pitch 0.475"
          {li1 pitch +template 0.48 +platform 0.475 }
    2.7   "li1 offset 1 nm high"       make_tracks.tcl
          "make_tracks li1 -x_offset 0.24"
          "make_tracks li1 -x_offset 0.241"
          {li1 offset +template 0.24 +platform 0.241 }
    2.8   "met1 offset 0.005 high"     make_tracks.tcl
          "-x_pitch 0.37 -y_offset 0.185"
          "-x_pitch 0.37 -y_offset 0.19"
          {met1 offset +template 0.185 +platform 0.19 +make_tracks.tcl:2}
    2.9   "met1 offset 0.005 low"      make_tracks.tcl
          "-x_pitch 0.37 -y_offset 0.185"
          "-x_pitch 0.37 -y_offset 0.18"
          {met1 offset +template 0.185 +platform 0.18 }
    2.10  "met2 offset 0.005 low"      make_tracks.tcl
          "make_tracks met2 -x_offset 0.24"
          "make_tracks met2 -x_offset 0.235"
          {met2 offset +template 0.24 +platform 0.235 +make_tracks.tcl:3}
    2.11  "met2 offset 0.005 high"     make_tracks.tcl
          "make_tracks met2 -x_offset 0.24"
          "make_tracks met2 -x_offset 0.245"
          {met2 offset +template 0.24 +platform 0.245 }
    2.12  "rail width 0.005 high"      pdn.tcl
          "-layer {met1} -width {0.48}" "-layer {met1} -width {0.485}"
          {rail width +template 0.48 +platform 0.485 +pdn.tcl:22}
    2.13  "rail width 0.005 low"       pdn.tcl
          "-layer {met1} -width {0.48}" "-layer {met1} -width {0.475}"
          {rail width +template 0.48 +platform 0.475 }
    2.14  "tap distance 0.005 high"    tapcell.tcl
          "-distance 14 "              "-distance 14.005 "
          {tap distance +template 14.0 +platform 14.005 +tapcell.tcl:1}
    2.15  "tap distance 0.005 low"     tapcell.tcl
          "-distance 14 "              "-distance 13.995 "
          {tap distance +template 14.0 +platform 13.995 }
    2.17  "met4 pitch 0.005 high"      make_tracks.tcl
          "make_tracks met4 -x_offset 0.48 -x_pitch 0.96"
          "make_tracks met4 -x_offset 0.48 -x_pitch 0.965"
          {met4 pitch +template 0.96 +platform 0.965 +make_tracks.tcl:5}
    2.18  "met4 pitch 0.005 low"       make_tracks.tcl
          "make_tracks met4 -x_offset 0.48 -x_pitch 0.96"
          "make_tracks met4 -x_offset 0.48 -x_pitch 0.955"
          {met4 pitch +template 0.96 +platform 0.955 }
    2.19  "met5 stripe offset 0.005 high"  pdn.tcl
          "-pitch {27.200} -offset {13.600}" "-pitch {27.200} -offset {13.605}"
          {met5 stripe offset +template 13.6 +platform 13.605 +pdn.tcl:24}
    2.20  "met5 stripe offset 0.005 low"   pdn.tcl
          "-pitch {27.200} -offset {13.600}" "-pitch {27.200} -offset {13.595}"
          {met5 stripe offset +template 13.6 +platform 13.595 }
    2.21  "met2 direction horizontal"  lef/sky130_fd_sc_hs.tlef
          "LAYER met2\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;"
          "LAYER met2\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;"
          {met2 direction +template vertical +platform horizontal +lef/sky130_fd_sc_hs.tlef:126}
    2.22  "met3 direction vertical"    lef/sky130_fd_sc_hs.tlef
          "LAYER met3\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;"
          "LAYER met3\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;"
          {met3 direction +template horizontal +platform vertical +lef/sky130_fd_sc_hs.tlef:164}
    2.23  "rail pitch 0.005 high"      pdn.tcl
          "-pitch {6.66} -offset {0}"  "-pitch {6.665} -offset {0}"
          {rail pitch +template 6.66 +platform 6.665 +pdn.tcl:22}
    2.24  "rail pitch 0.005 low"       pdn.tcl
          "-pitch {6.66} -offset {0}"  "-pitch {6.655} -offset {0}"
          {rail pitch +template 6.66 +platform 6.655 }
    2.25  "rail offset 0.005 high"     pdn.tcl
          "-pitch {6.66} -offset {0}"  "-pitch {6.66} -offset {0.005}"
          {rail offset +template 0 +platform 0.005 +pdn.tcl:22}
    2.26  "rail offset 0.005 low"      pdn.tcl
          "-pitch {6.66} -offset {0}"  "-pitch {6.66} -offset {-0.005}"
          {rail offset +template 0 +platform -0.005 }
}

foreach {case title name old new pattern} $cases {
    test template-$case "$title fails" -body {
        check [edit [platform $case] $name $old $new]
    } -match regexp -result "^1\n(ok \[^\n\]*\n)*mismatch +$pattern\[^\n\]*\n(ok \[^\n\]*\n)*template: FAIL \\(1 differences\\)\$"
}

test template-2.16 {two values off are both counted} -body {
    set folder [platform 2.16]
    edit $folder tapcell.tcl "-distance 14 " "-distance 13.995 "
    check [edit $folder $lef "SIZE 0.48 BY 3.33 ;" "SIZE 0.48 BY 3.335 ;"]
} -match regexp -result {^1\n.*\nmismatch +site height .*\nmismatch +tap distance .*\ntemplate: FAIL \(2 differences\)$}

# ----------------------------------------------------------------------
# missing platform or item
# ----------------------------------------------------------------------
test template-3.1 {a missing platform folder fails} -body {
    check [file join $scratch 3.1 sky130hs]
} -match regexp -result {^2\ntemplate: ERROR missing platform folder [^\n]*/3\.1/sky130hs$}

set number 1
foreach name $files {
    incr number
    test template-3.$number "missing $name fails" -body {
        set folder [platform 3.$number]
        file delete [file join $folder $name]
        check $folder
    } -match regexp -result "^2\ntemplate: ERROR missing platform file \[^\n\]*/3\\.$number/sky130hs/$name\$"
}

test template-3.6 {no make_tracks line for met2 fails} -body {
    check [edit [platform 3.6] make_tracks.tcl \
        "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48\n" ""]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/make_tracks\.tcl: no make_tracks line for met2$}

test template-3.7 {no followpins stripe on met1 fails} -body {
    check [edit [platform 3.7] pdn.tcl "-offset {0} -followpins" "-offset {0}"]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/pdn\.tcl: no followpins stripe on met1$}

test template-3.8 {tapcell without -distance fails} -body {
    check [edit [platform 3.8] tapcell.tcl "  -distance 14 \\\n" ""]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/tapcell\.tcl:1: tapcell has no -distance$}

test template-3.9 {no SITE unit fails} -body {
    set folder [platform 3.9]
    edit $folder $lef "SITE unit\n" "SITE unitx\n"
    check [edit $folder $lef "END unit\n" "END unitx\n"]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/sky130_fd_sc_hs\.tlef: no SITE unit$}

test template-3.10 {no stripe on met5 fails} -body {
    check [edit [platform 3.10] pdn.tcl \
        "add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}\n" ""]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/pdn\.tcl: no stripe on met5$}

test template-3.11 {no make_tracks line for met4 fails} -body {
    check [edit [platform 3.11] make_tracks.tcl \
        "make_tracks met4 -x_offset 0.48 -x_pitch 0.96 -y_offset 0.48 -y_pitch 0.96\n" ""]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/make_tracks\.tcl: no make_tracks line for met4$}

test template-3.12 {no LAYER met5 fails} -body {
    set folder [platform 3.12]
    edit $folder $lef "LAYER met5\n" "LAYER met5x\n"
    check [edit $folder $lef "END met5\n" "END met5x\n"]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/sky130_fd_sc_hs\.tlef: no LAYER met5$}

test template-3.13 {LAYER met4 without DIRECTION fails} -body {
    check [edit [platform 3.13] $lef \
        "LAYER met4\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n" "LAYER met4\n  TYPE ROUTING ;\n"]
} -match regexp -result {^2\ntemplate: ERROR [^\n]*/sky130_fd_sc_hs\.tlef:197: cannot parse LAYER met4, no DIRECTION$}

# ----------------------------------------------------------------------
# garbled lines
# ----------------------------------------------------------------------
set cases {
    4.1   "malformed li1 pitch"        make_tracks.tcl
          "-x_pitch 0.48 -y_offset 0.185"  "-x_pitch 0.4.8 -y_offset 0.185"
          {make_tracks\.tcl:1: cannot parse make_tracks li1 -x_pitch value '0\.4\.8'}
    4.2   "li1 option without value"   make_tracks.tcl
          "-x_pitch 0.48 -y_offset 0.185"  "-x_pitch -y_offset 0.185"
          {make_tracks\.tcl:1: cannot parse make_tracks li1 options}
    4.3   "unknown met2 option"        make_tracks.tcl
          "make_tracks met2 -x_offset"     "make_tracks met2 -x_ofset"
          {make_tracks\.tcl:3: cannot parse make_tracks met2 option -x_ofset}
    4.4   "SITE without SIZE"          lef/sky130_fd_sc_hs.tlef
          "  SIZE 0.48 BY 3.33 ;\n"        ""
          {sky130_fd_sc_hs\.tlef:37: cannot parse SITE unit, no SIZE}
    4.5   "SIZE without BY"            lef/sky130_fd_sc_hs.tlef
          "SIZE 0.48 BY 3.33 ;"            "SIZE 0.48 3.33 ;"
          {sky130_fd_sc_hs\.tlef:40: cannot parse SIZE}
    4.6   "malformed rail width"       pdn.tcl
          "-width {0.48}"                  "-width {0,48}"
          {pdn\.tcl:22: cannot parse add_pdn_stripe -width value '0,48'}
    4.7   "unclosed brace in pdn"      pdn.tcl
          "-width {0.48}"                  "-width \{0.48"
          {pdn\.tcl:22: cannot parse, command never ends}
    4.8   "malformed tap distance"     tapcell.tcl
          "-distance 14 "                  "-distance 14x "
          {tapcell\.tcl:1: cannot parse tapcell -distance value '14x'}
    4.9   "second li1 track line"      make_tracks.tcl
          "make_tracks met3"               "make_tracks li1 -x_offset 0.24 -x_pitch 0.48\nmake_tracks met3"
          {make_tracks\.tcl:4: second make_tracks line for li1}
    4.10  "malformed met4 stripe pitch"  pdn.tcl
          "-pitch {27.140}"                "-pitch {27.1.40}"
          {pdn\.tcl:23: cannot parse add_pdn_stripe -pitch value '27\.1\.40'}
    4.11  "met5 stripe without offset"   pdn.tcl
          "-pitch {27.200} -offset {13.600}"  "-pitch {27.200}"
          {pdn\.tcl:24: cannot parse add_pdn_stripe on met5, no -offset}
    4.12  "second met4 stripe"           pdn.tcl
          "add_pdn_stripe -grid {grid} -layer {met5}"
          "add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}\nadd_pdn_stripe -grid {grid} -layer {met5}"
          {pdn\.tcl:24: second stripe on met4}
    4.13  "malformed li1 direction"    lef/sky130_fd_sc_hs.tlef
          "LAYER li1\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;"
          "LAYER li1\n  TYPE ROUTING ;\n  DIRECTION VERTICL ;"
          {sky130_fd_sc_hs\.tlef:52: cannot parse DIRECTION}
    4.14  "second direction in met1"   lef/sky130_fd_sc_hs.tlef
          "  DIRECTION HORIZONTAL ;\n\n  PITCH 0.37 ;"
          "  DIRECTION HORIZONTAL ;\n  DIRECTION VERTICAL ;\n  PITCH 0.37 ;"
          {sky130_fd_sc_hs\.tlef:87: cannot parse, second DIRECTION in LAYER met1}
    4.15  "LAYER met2 without END"     lef/sky130_fd_sc_hs.tlef
          "END met2\n"                    ""
          {sky130_fd_sc_hs\.tlef:151: cannot parse, LAYER inside LAYER met2}
    4.16  "second LAYER li1"           lef/sky130_fd_sc_hs.tlef
          "LAYER mcon\n"                  "LAYER li1\n  DIRECTION VERTICAL ;\nEND li1\nLAYER mcon\n"
          {sky130_fd_sc_hs\.tlef:71: second LAYER li1}
    4.17  "rail without pitch"         pdn.tcl
          "-pitch {6.66} -offset {0}"      "-offset {0}"
          {pdn\.tcl:22: cannot parse add_pdn_stripe on met1, no -pitch}
    4.18  "LAYER met3 ended by another name"  lef/sky130_fd_sc_hs.tlef
          "END met3\n"                    "END met3x\n"
          {sky130_fd_sc_hs\.tlef:185: cannot parse END of LAYER met3}
}

foreach {case title name old new pattern} $cases {
    test template-$case "$title fails" -body {
        check [edit [platform $case] $name $old $new]
    } -match regexp -result "^2\ntemplate: ERROR \[^\n\]*/$pattern\$"
}

# ----------------------------------------------------------------------
# wrong kit
# ----------------------------------------------------------------------
test template-5.1 {the platform under a nokit folder fails} -body {
    check [platform 5.1 nokit]
} -match regexp -result {^2\ntemplate: ERROR platform kit nokit is not sky130hs [^\n]*$}

file delete -force $scratch
cleanupTests
