# ======================================================================
# compare_netlist.tcl    routed database against the source netlist
# ======================================================================

namespace eval compare {

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # openroad passes no arguments to its script, so the two files are
    # named in the environment, with these defaults.
    variable defaults {
        BLOCK_ODB      build/block/6_final.odb
        BLOCK_VERILOG  block/muller_pipeline.v
    }

    # physical-only cells that the flow adds to every row
    variable extras {tap fill_1 fill_2 fill_4 fill_8}

    # ------------------------------------------------------------------
    # helpers
    # ------------------------------------------------------------------
    proc fail {message} {
        return -code error -errorcode {COMPARE FAIL} $message
    }

    proc setting {name} {
        variable root
        variable defaults
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            set path $::env($name)
        } else {
            set path [file join $root [dict get $defaults $name]]
        }
        return [file normalize $path]
    }

    # ------------------------------------------------------------------
    # structural Verilog
    # ------------------------------------------------------------------
    # Names are plain identifiers with an optional bit select, so an
    # escaped identifier is a line that cannot be parsed.
    variable name {[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\s*[0-9]+\s*\])?}

    proc clean_name {text} {
        regsub -all {\s+} [string trim $text] "" text
        return $text
    }

    proc parse_connections {where text} {
        variable name
        set pins {}
        set text [string trim $text]
        if {$text eq ""} {
            return $pins
        }
        foreach item [split $text ,] {
            if {![regexp "^\\s*\\.($name)\\s*\\(\\s*($name)?\\s*\\)\\s*\$" $item -> pin net]} {
                fail "$where: cannot parse connection '[string trim $item]'"
            }
            set pin [clean_name $pin]
            if {[dict exists $pins $pin]} {
                fail "$where: pin $pin connected twice"
            }
            dict set pins $pin [clean_name $net]
        }
        return $pins
    }

    # Returns the modules of the file, each with its ports and instances.
    proc read_verilog_file {path} {
        variable name
        if {![file isfile $path]} {
            fail "missing netlist $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        regsub -all {/\*.*?\*/} $text " " text
        regsub -all -line {//.*$} $text "" text
        regsub -all -line {^\s*`.*$} $text "" text

        set modules {}
        set module ""
        foreach statement [split $text ";"] {
            set statement [string trim $statement]
            if {$statement eq ""} {
                continue
            }
            if {[regexp {^endmodule\M\s*(.*)$} $statement -> rest]} {
                if {$module eq ""} {
                    fail "$path: cannot parse, endmodule outside a module"
                }
                dict set modules $module [dict create ports $ports instances $instances]
                set module ""
                set statement [string trim $rest]
                if {$statement eq ""} {
                    continue
                }
            }
            set where "$path: [string range [regsub -all {\s+} $statement " "] 0 60]"

            if {$module eq ""} {
                if {![regexp "^module\\s+($name)\\s*(?:\\((.*)\\))?\$" $statement -> module list]} {
                    fail "$where: cannot parse, expected a module"
                }
                if {[dict exists $modules $module]} {
                    fail "$where: second module $module"
                }
                set ports {}
                set instances {}
                foreach item [split $list ,] {
                    set item [string trim $item]
                    if {$item eq ""} {
                        continue
                    }
                    if {![regexp "^(?:(input|output|inout)\\s+(?:wire\\s+)?)?($name)\$" $item -> direction port]} {
                        fail "$where: cannot parse port '$item'"
                    }
                    lappend ports [clean_name $port]
                }
                continue
            }

            if {[regexp {^(input|output|inout|wire)\M\s*(.*)$} $statement -> kind list]} {
                regsub {^wire\M\s*} $list "" list
                foreach item [split $list ,] {
                    if {![regexp "^\\s*($name)\\s*\$" $item -> declared]} {
                        fail "$where: cannot parse declaration '[string trim $item]'"
                    }
                    if {$kind ne "wire" && [clean_name $declared] ni $ports} {
                        lappend ports [clean_name $declared]
                    }
                }
                continue
            }

            if {![regexp "^($name)\\s+($name)\\s*\\((.*)\\)\$" $statement -> master instance list]} {
                fail "$where: cannot parse statement"
            }
            set instance [clean_name $instance]
            if {$master in {module assign}} {
                fail "$where: cannot parse statement"
            }
            if {[dict exists $instances $instance]} {
                fail "$where: second instance $instance"
            }
            dict set instances $instance master $master
            dict set instances $instance pins [parse_connections $where $list]
        }
        if {$module ne ""} {
            fail "$path: cannot parse, module $module has no endmodule"
        }
        return $modules
    }

    # ------------------------------------------------------------------
    # routed database
    # ------------------------------------------------------------------
    proc read_database {path} {
        if {![file isfile $path]} {
            fail "missing database $path"
        }
        if {[catch {read_db $path} message]} {
            fail "cannot read database $path: $message"
        }
        set block [ord::get_db_block]
        if {$block eq "NULL"} {
            fail "$path: no block in the database"
        }

        set ports {}
        foreach term [$block getBTerms] {
            if {[$term getSigType] ni {POWER GROUND}} {
                lappend ports [$term getName]
            }
        }

        set instances {}
        foreach inst [$block getInsts] {
            set pins {}
            set supplies {}
            foreach iterm [$inst getITerms] {
                set pin [[$iterm getMTerm] getName]
                set net [$iterm getNet]
                dict set pins $pin [expr {$net eq "NULL" ? "" : [$net getName]}]
                if {[$iterm getSigType] in {POWER GROUND}} {
                    lappend supplies $pin
                }
            }
            dict set instances [$inst getName] [dict create \
                master [[$inst getMaster] getName] pins $pins supplies $supplies]
        }
        return [list [$block getName] $ports $instances]
    }

    # ------------------------------------------------------------------
    # comparison
    # ------------------------------------------------------------------
    proc differ {message} {
        variable differences
        lappend differences $message
    }

    proc run {odb verilog} {
        variable extras
        variable differences {}

        lassign [read_database $odb] top ports instances
        set modules [read_verilog_file $verilog]
        if {![dict exists $modules $top]} {
            fail "$verilog: no module $top, the database's top"
        }
        set source [dict get $modules $top]

        # ports
        foreach port [lsort [dict get $source ports]] {
            if {$port ni $ports} {
                differ "removed port $port"
            }
        }
        foreach port [lsort $ports] {
            if {$port ni [dict get $source ports]} {
                differ "added port $port"
            }
        }

        # instances and connections
        set connections 0
        dict for {name wanted} [dict get $source instances] {
            set master [dict get $wanted master]
            if {![dict exists $instances $name]} {
                differ "removed instance $name ($master)"
                continue
            }
            set found [dict get $instances $name]
            if {[dict get $found master] ne $master} {
                differ "resized instance $name: $master in the netlist, [dict get $found master] in the database"
                continue
            }
            set pins [dict get $found pins]
            dict for {pin net} [dict get $wanted pins] {
                incr connections
                if {![dict exists $pins $pin]} {
                    differ "changed connection $name/$pin: $master has no pin $pin in the database"
                } elseif {[dict get $pins $pin] ne $net} {
                    set shown [expr {[dict get $pins $pin] eq "" ? "no net" : [dict get $pins $pin]}]
                    differ "changed connection $name/$pin: [expr {$net eq "" ? "no net" : $net}] in the netlist, $shown in the database"
                }
            }
            dict for {pin net} $pins {
                if {$net ne "" && ![dict exists $wanted pins $pin]
                        && $pin ni [dict get $found supplies]} {
                    differ "changed connection $name/$pin: open in the netlist, $net in the database"
                }
            }
        }

        set added 0
        dict for {name found} $instances {
            set master [dict get $found master]
            if {![dict exists $source instances $name]} {
                if {$master in $extras} {
                    incr added
                } else {
                    differ "added instance $name ($master)"
                }
            }
            foreach pin [dict get $found supplies] {
                if {[dict get $found pins $pin] eq ""} {
                    differ "unconnected supply pin $name/$pin"
                }
            }
        }

        foreach difference $differences {
            puts "compare: $difference"
        }
        set count [dict size [dict get $source instances]]
        puts "compare: $count instances, $connections connections, $added tap and fill instances"
        return [llength $differences]
    }

    # ------------------------------------------------------------------
    # command line
    # ------------------------------------------------------------------
    proc main {} {
        if {[catch {
            set differences [run [setting BLOCK_ODB] [setting BLOCK_VERILOG]]
        } message options]} {
            if {[dict get $options -errorcode] ne {COMPARE FAIL}} {
                puts stderr [dict get $options -errorinfo]
            }
            puts "compare_netlist: ERROR $message"
            exit 2
        }
        if {$differences} {
            puts "compare_netlist: FAIL ($differences differences)"
            exit 1
        }
        puts "compare_netlist: PASS"
        exit 0
    }
}

compare::main
