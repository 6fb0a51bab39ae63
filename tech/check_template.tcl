# ======================================================================
# check_template.tcl    row template against the sky130hs platform
# ======================================================================

source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval check {

    variable kit sky130hs

    variable files {
        lef      lef/sky130_fd_sc_hs.tlef
        tracks   make_tracks.tcl
        pdn      pdn.tcl
        tapcell  tapcell.tcl
    }

    # ------------------------------------------------------------------
    # input helpers
    # ------------------------------------------------------------------
    proc fail {message} {
        throw {TEMPLATE CHECK} $message
    }

    proc read_lines {path} {
        if {![file isfile $path]} {
            fail "missing platform file $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return [split $text \n]
    }

    proc number {where what value} {
        if {![regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]} {
            fail "$where: cannot parse $what value '$value'"
        }
        return $value
    }

    # Commands are joined across backslash-newlines and open braces the
    # way Tcl reads them, so a wrapped tapcell call keeps its options.
    proc commands {path names} {
        set found  {}
        set buffer ""
        set number 0
        foreach text [read_lines $path] {
            incr number
            if {$buffer eq ""} {
                if {[regexp {^\s*(#|$)} $text]} {
                    continue
                }
                set start $number
            }
            append buffer $text \n
            if {![info complete $buffer]} {
                continue
            }

            set command [regsub -all {\\\n\s*} $buffer " "]
            set buffer ""
            regexp {^\s*(\S+)} $command -> name
            if {$name ni $names} {
                continue
            }
            if {![string is list $command]} {
                fail "$path:$start: cannot parse $name command"
            }
            lappend found $start $command
        }
        if {$buffer ne ""} {
            fail "$path:$start: cannot parse, command never ends"
        }
        return $found
    }

    proc option {where words name} {
        set index [lsearch -exact $words $name]
        if {$index < 0} {
            return ""
        }
        if {[lsearch -exact -start [expr {$index + 1}] $words $name] >= 0} {
            fail "$where: cannot parse, $name given twice"
        }
        if {$index + 1 >= [llength $words]} {
            fail "$where: cannot parse, no value after $name"
        }
        return [lindex $words $index+1]
    }

    # ------------------------------------------------------------------
    # technology LEF site
    # ------------------------------------------------------------------
    proc read_site {path} {
        set name [template::get site name]
        set site {}
        set number 0
        foreach text [read_lines $path] {
            incr number
            regsub {#.*} $text "" text
            set where $path:$number

            set heading [expr {[regexp {^\s*SITE\s+(\S+)\s*$} $text -> found] && $found eq $name}]
            if {![dict exists $site start] || [dict exists $site END]} {
                if {$heading && [dict exists $site start]} {
                    fail "$where: second SITE $name"
                }
                if {$heading} {
                    dict set site start $number
                    dict set site name  $found
                }
                continue
            }

            if {[regexp {^\s*(SITE|END|SIZE|SYMMETRY)\M} $text -> keyword]
                    && [dict exists $site $keyword]} {
                fail "$where: cannot parse, second $keyword in SITE $name"
            }
            if {[regexp {^\s*SITE\M} $text]} {
                fail "$where: cannot parse, SITE inside SITE $name"
            } elseif {[regexp {^\s*END\M} $text]} {
                if {!([regexp {^\s*END\s+(\S+)\s*$} $text -> found] && $found eq $name)} {
                    fail "$where: cannot parse END of SITE $name"
                }
                dict set site END $number
            } elseif {[regexp {^\s*SIZE\M} $text]} {
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $text -> width height]} {
                    fail "$where: cannot parse SIZE"
                }
                dict set site SIZE   $number
                dict set site width  [number $where "SIZE width" $width]
                dict set site height [number $where "SIZE height" $height]
            } elseif {[regexp {^\s*SYMMETRY\M} $text]} {
                if {![regexp {^\s*SYMMETRY((\s+(X|Y|R90))+)\s*;\s*$} $text -> symmetry]} {
                    fail "$where: cannot parse SYMMETRY"
                }
                dict set site SYMMETRY $number
                dict set site symmetry [lsort $symmetry]
            }
        }

        if {![dict exists $site start]} {
            fail "$path: no SITE $name"
        }
        set start [dict get $site start]
        foreach keyword {END SIZE SYMMETRY} {
            if {![dict exists $site $keyword]} {
                fail "$path:$start: cannot parse SITE $name, no $keyword"
            }
        }
        return $site
    }

    # ------------------------------------------------------------------
    # technology LEF layer directions
    # ------------------------------------------------------------------
    # A LAYER heading has no semicolon, so the LAYER statements inside
    # VIA and VIARULE blocks are passed over.
    proc read_directions {path} {
        set layers [dict keys $template::tracks]
        set found  {}
        set layer  ""
        set number 0
        foreach text [read_lines $path] {
            incr number
            regsub {#.*} $text "" text
            set where $path:$number
            set heading [regexp {^\s*LAYER\s+(\S+)\s*$} $text -> name]

            if {$layer eq ""} {
                if {$heading && $name in $layers} {
                    if {[dict exists $found $name]} {
                        fail "$where: second LAYER $name"
                    }
                    set layer $name
                    dict set found $layer start $number
                }
                continue
            }

            if {$heading} {
                fail "$where: cannot parse, LAYER inside LAYER $layer"
            } elseif {[regexp {^\s*END\M} $text]} {
                if {!([regexp {^\s*END\s+(\S+)\s*$} $text -> name] && $name eq $layer)} {
                    fail "$where: cannot parse END of LAYER $layer"
                }
                if {![dict exists $found $layer direction]} {
                    fail "$path:[dict get $found $layer start]: cannot parse LAYER $layer, no DIRECTION"
                }
                set layer ""
            } elseif {[regexp {^\s*DIRECTION\M} $text]} {
                if {![regexp {^\s*DIRECTION\s+(HORIZONTAL|VERTICAL|DIAG45|DIAG135)\s*;\s*$} \
                        $text -> direction]} {
                    fail "$where: cannot parse DIRECTION"
                }
                if {[dict exists $found $layer direction]} {
                    fail "$where: cannot parse, second DIRECTION in LAYER $layer"
                }
                dict set found $layer direction [string tolower $direction]
                dict set found $layer line $number
            }
        }

        if {$layer ne ""} {
            fail "$path:[dict get $found $layer start]: cannot parse LAYER $layer, no END"
        }
        foreach layer $layers {
            if {![dict exists $found $layer]} {
                fail "$path: no LAYER $layer"
            }
        }
        return $found
    }

    # ------------------------------------------------------------------
    # routing tracks
    # ------------------------------------------------------------------
    proc read_tracks {path} {
        set layers [dict keys $template::tracks]
        set tracks {}
        foreach {line words} [commands $path make_tracks] {
            set where $path:$line
            set layer [lindex $words 1]
            if {$layer eq "" || [string match -* $layer]} {
                fail "$where: cannot parse make_tracks, no layer"
            }
            if {$layer ni $layers} {
                continue
            }
            if {[dict exists $tracks $layer]} {
                fail "$where: second make_tracks line for $layer"
            }

            set values {}
            set options [lrange $words 2 end]
            if {[llength $options] % 2} {
                fail "$where: cannot parse make_tracks $layer options"
            }
            foreach {name value} $options {
                if {$name ni {-x_offset -x_pitch -y_offset -y_pitch}} {
                    fail "$where: cannot parse make_tracks $layer option $name"
                }
                dict set values $name [number $where "make_tracks $layer $name" $value]
            }

            set axis [expr {[template::get tracks $layer direction] eq "vertical" ? "x" : "y"}]
            foreach key {pitch offset} {
                if {![dict exists $values -${axis}_$key]} {
                    fail "$where: cannot parse make_tracks $layer, no -${axis}_$key"
                }
                dict set tracks $layer $key [dict get $values -${axis}_$key]
            }
            dict set tracks $layer line $line
        }

        foreach layer $layers {
            if {![dict exists $tracks $layer]} {
                fail "$path: no make_tracks line for $layer"
            }
        }
        return $tracks
    }

    # ------------------------------------------------------------------
    # power grid: followpins rails and stripes
    # ------------------------------------------------------------------
    # One pass over add_pdn_stripe gives the rail (the followpins stripe
    # on the rail layer) and the stripes of the table's layers.
    proc read_grid {path} {
        set rail    [template::get rails layer]
        set layers  [dict keys $template::stripes]
        set rails   {}
        set stripes {}
        foreach {line words} [commands $path add_pdn_stripe] {
            set where $path:$line
            set layer [option $where $words -layer]
            if {$layer eq ""} {
                fail "$where: cannot parse add_pdn_stripe, no -layer"
            }
            if {"-followpins" in $words} {
                if {$layer ne $rail} {
                    continue
                }
                if {[dict exists $rails line]} {
                    fail "$where: second followpins stripe on $layer"
                }
            } else {
                if {$layer ni $layers} {
                    continue
                }
                if {[dict exists $stripes $layer]} {
                    fail "$where: second stripe on $layer"
                }
            }
            set found [dict create line $line]
            foreach key {width pitch offset} {
                set value [option $where $words -$key]
                if {$value eq ""} {
                    fail "$where: cannot parse add_pdn_stripe on $layer, no -$key"
                }
                dict set found $key [number $where "add_pdn_stripe -$key" $value]
            }
            if {"-followpins" in $words} {
                set rails $found
            } else {
                dict set stripes $layer $found
            }
        }

        if {![dict exists $rails line]} {
            fail "$path: no followpins stripe on $rail"
        }
        foreach layer $layers {
            if {![dict exists $stripes $layer]} {
                fail "$path: no stripe on $layer"
            }
        }
        return [list $rails $stripes]
    }

    # ------------------------------------------------------------------
    # tap cells
    # ------------------------------------------------------------------
    proc read_taps {path} {
        set taps {}
        foreach {line words} [commands $path tapcell] {
            set where $path:$line
            if {[dict exists $taps line]} {
                fail "$where: second tapcell command"
            }
            set distance [option $where $words -distance]
            if {$distance eq ""} {
                fail "$where: tapcell has no -distance"
            }
            dict set taps distance [number $where "tapcell -distance" $distance]
            dict set taps line $line
        }

        if {![dict exists $taps line]} {
            fail "$path: no tapcell command"
        }
        return $taps
    }

    # ------------------------------------------------------------------
    # comparison
    # ------------------------------------------------------------------
    # Lengths must agree to float noise, so a value 1 nm off fails.
    proc same {kind expected found} {
        if {$kind eq "length"} {
            return [expr {abs($expected - $found) < 1e-6}]
        }
        return [expr {$expected eq $found}]
    }

    proc run {platform} {
        variable kit
        variable files

        if {![file isdirectory $platform]} {
            fail "missing platform folder $platform"
        }
        set folder [file tail [file normalize $platform]]
        if {$folder ne $kit} {
            fail "platform kit $folder is not $kit ($platform)"
        }

        dict for {key file} $files {
            set path($key) [file join $platform $file]
        }
        set site        [read_site        $path(lef)]
        set directions  [read_directions  $path(lef)]
        set tracks      [read_tracks      $path(tracks)]
        lassign [read_grid $path(pdn)] rails stripes
        set taps        [read_taps        $path(tapcell)]

        set lef       [dict get $files lef]
        set make      [dict get $files tracks]
        set pdn       [dict get $files pdn]
        set symmetry  [lsort [template::get site symmetry]]
        set items [list \
            "site name"      text    [template::get site name]   [dict get $site name] \
                $lef:[dict get $site start] \
            "site width"     length  [template::get site width]  [dict get $site width] \
                $lef:[dict get $site SIZE] \
            "site height"    length  [template::get site height] [dict get $site height] \
                $lef:[dict get $site SIZE] \
            "site symmetry"  text    $symmetry                   [dict get $site symmetry] \
                $lef:[dict get $site SYMMETRY]]

        foreach layer [dict keys $template::tracks] {
            set direction [dict get $directions $layer direction]
            lappend items "$layer direction" text [template::get tracks $layer direction] \
                $direction $lef:[dict get $directions $layer line]
            foreach key {pitch offset} {
                lappend items "$layer $key" length \
                    [template::get tracks $layer $key] [dict get $tracks $layer $key] \
                    $make:[dict get $tracks $layer line]
            }
        }

        # Rows alternate in orientation, so each rail recurs every second
        # row, starting at the lower edge of the core.
        set rail_pitch [expr {2 * [template::get site height]}]
        set rail_line  $pdn:[dict get $rails line]
        lappend items "rail width"   length [template::get rails width] [dict get $rails width]  $rail_line
        lappend items "rail pitch"   length $rail_pitch                 [dict get $rails pitch]  $rail_line
        lappend items "rail offset"  length 0                           [dict get $rails offset] $rail_line

        foreach layer [dict keys $template::stripes] {
            foreach key {width pitch offset} {
                lappend items "$layer stripe $key" length \
                    [template::get stripes $layer $key] [dict get $stripes $layer $key] \
                    $pdn:[dict get $stripes $layer line]
            }
        }

        lappend items \
            "tap distance"   length  $template::tap_distance     [dict get $taps distance] \
                [dict get $files tapcell]:[dict get $taps line]

        set differences 0
        foreach {label kind expected found where} $items {
            if {[same $kind $expected $found]} {
                set status ok
            } else {
                set status mismatch
                incr differences
            }
            puts [format "%-9s %-18s template %-10s platform %-10s %s" \
                $status $label $expected $found $where]
        }
        return $differences
    }

    # ------------------------------------------------------------------
    # command line
    # ------------------------------------------------------------------
    proc main {arguments} {
        variable kit
        if {[catch {
            if {[llength $arguments] > 1} {
                fail "usage: check_template.tcl ?PLATFORM_DIR?"
            } elseif {[llength $arguments] == 1} {
                set platform [lindex $arguments 0]
            } elseif {[info exists ::env(FLOW_HOME)]} {
                set platform [file join $::env(FLOW_HOME) platforms $kit]
            } else {
                fail "FLOW_HOME is not set and no platform folder was given"
            }
            set differences [run $platform]
        } message options]} {
            if {[dict get $options -errorcode] ne {TEMPLATE CHECK}} {
                puts stderr [dict get $options -errorinfo]
            }
            puts stderr "template: ERROR $message"
            exit 2
        }

        if {$differences} {
            puts "template: FAIL ($differences differences)"
            exit 1
        }
        puts "template: PASS"
        exit 0
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    check::main $::argv
}
