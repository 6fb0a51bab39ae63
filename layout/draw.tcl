# ======================================================================
# draw.tcl    Magic drawing procedures for row cells
# ======================================================================

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval draw {
    variable cell   ""
    variable width  0.0
    variable height [template::get site height]

    # contact and spacing rules of sky130A used by the procedures
    variable rule {
        cut           0.17
        gate_space    0.055
        diff_enclose  0.04
        diff_end      0.06
        li_enclose    0.08
        poly_enclose  0.05
        poly_end      0.08
        poly_overhang 0.13
        mcon          0.17
    }

    proc r {name} {
        variable rule
        return [dict get $rule $name]
    }

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
        variable twin
        if {$twin} {
            variable width
            box [um [expr {$width - $x2}]] [um $y1] [um [expr {$width - $x1}]] [um $y2]
            paint $layer
        }
    }

    # Shapes drawn inside body are painted again mirrored about the
    # cell's vertical centre line, so that two halves match exactly.
    variable twin 0
    proc twin {body} {
        variable twin 1
        try {
            uplevel 1 $body
        } finally {
            set twin 0
        }
    }

    # Plain label on an internal net, for probes; not a port
    proc name {net layer x y} {
        box [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    # ------------------------------------------------------------------
    # cell frame
    # ------------------------------------------------------------------
    # Implants default to NSDM under the lower half and PSDM under the
    # upper; a cell with other needs gives its own {MASK boxes} dict, or
    # none.
    proc begin {name sites {implants ""}} {
        variable cell   $name
        variable width  [expr {$sites * [template::get site width]}]
        variable height

        load $name -force
        select top cell
        erase *

        rails
        well
        if {$implants eq ""} {
            implants
        } elseif {$implants ne "none"} {
            dict for {mask boxes} $implants {
                hint $mask $boxes
            }
        }
        # Magic keeps this property in lambda, two internal units here
        box 0um 0um [um $width] [um $height]
        property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]
        property LEFclass CORE
        property LEFsite [template::get site name]
        property LEFsymmetry "X Y"
    }

    proc rails {} {
        variable width
        variable height
        set half [expr {[template::get rails width] / 2.0}]

        # met1 rails centred on the edges
        rect metal1 0 [expr {-$half}] $width $half
        rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

        # li rails, one mcon on every li track
        set c [expr {[r mcon] / 2.0}]
        rect locali 0 [expr {-$c}] $width $c
        rect locali 0 [expr {$height - $c}] $width [expr {$height + $c}]
        for {set i 0} {[template::track li1 $i] < $width} {incr i} {
            set x [template::track li1 $i]
            rect mcon [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c
            rect mcon [expr {$x - $c}] [expr {$height - $c}] [expr {$x + $c}] [expr {$height + $c}]
        }

        label_port [template::get rails ground] metal1 [expr {$width / 2.0}] 0 ground
        label_port [template::get rails power] metal1 [expr {$width / 2.0}] $height power
    }

    proc well {} {
        variable width
        variable height
        set over [template::get nwell overhang]
        rect nwell [expr {-$over}] [template::get nwell bottom] \
            [expr {$width + $over}] [expr {$height + $over}]
    }

    # Implants and NPC are given as mask hints across the whole width,
    # so that they merge with every neighbour instead of leaving gaps.
    # Hints are in lambda (0.01 um); an edge off that grid would leave a
    # notch against the generated layer, so it is refused.
    proc hint {mask boxes} {
        set values {}
        foreach {x1 y1 x2 y2} $boxes {
            foreach value [list $x1 $y1 $x2 $y2] {
                set lambda [expr {$value / 0.01}]
                if {abs($lambda - round($lambda)) > 1e-6} {
                    error "$mask hint edge $value is off the 0.01 um grid"
                }
                lappend values [expr {round($lambda)}]
            }
        }
        property MASKHINTS_$mask $values
    }

    proc implants {} {
        variable width
        variable height
        set over   [template::get nwell overhang]
        set middle [template::get nwell bottom]
        hint NSDM [list 0 [expr {-$over}] $width $middle]
        hint PSDM [list 0 $middle $width [expr {$height + $over}]]
    }

    proc npc {boxes} {
        hint NPC $boxes
    }

    # ------------------------------------------------------------------
    # devices
    # ------------------------------------------------------------------
    # A diffusion strip is described left to right as a list of
    # {contact NET ?X?} and {gate NAME LENGTH WIDTH ?X?} items, aligned on
    # the edge y (bottom for ndiff, top for pdiff). A contact or a gate may
    # be pushed right to X. Each gate's width runs to the middle of its
    # neighbours; a contact's enclosure takes the wider of them. Returns
    # the x extent of each item, keyed by index, and the strip's end.
    proc strip {type x0 edge items} {
        set sign [expr {$type eq "pdiff" ? -1 : 1}]
        set places {}
        set widths {}
        set x [expr {$x0 + [r diff_enclose]}]
        set previous ""
        set index 0
        foreach item $items {
            lassign $item kind name value width at
            if {$kind eq "contact"} {
                if {$previous eq "gate"} {
                    set mine [dict get $widths [expr {$index - 1}]]
                    set x [expr {$x + [space $mine [lindex $items [expr {$index + 1}] 3]]}]
                }
                if {$value ne ""} {
                    if {$value < $x - 1e-9} {
                        error "contact $name at $value overlaps the gate before it"
                    }
                    set x $value
                }
                dict set places $index [list $x [expr {$x + [r cut]}]]
                set x [expr {$x + [r cut]}]
            } else {
                if {$previous eq "contact"} {
                    set other ""
                    if {[dict exists $widths [expr {$index - 2}]]} {
                        set other [dict get $widths [expr {$index - 2}]]
                    }
                    set x [expr {$x + [space $width $other]}]
                } elseif {$previous eq "gate"} {
                    set x [expr {$x + 0.21}]
                }
                if {$at ne ""} {
                    if {$at < $x - 1e-9} {
                        error "gate $name at $at overlaps the item before it"
                    }
                    set x $at
                }
                dict set places $index [list $x [expr {$x + $value}]]
                dict set widths $index $width
                set x [expr {$x + $value}]
            }
            set previous $kind
            incr index
        }
        set last [expr {$index - 1}]
        set x2 [expr {$x + [r diff_enclose]}]

        # gates, each with its width out to its neighbours: over a whole
        # contact beside it, or to the middle of the gap to the next gate
        for {set i 0} {$i <= $last} {incr i} {
            if {![dict exists $widths $i]} {
                continue
            }
            lassign [dict get $places $i] g1 g2
            set w [dict get $widths $i]
            set before [expr {$i - 1}]
            set after  [expr {$i + 1}]
            if {$i == 0} {
                set left $x0
            } elseif {[dict exists $widths $before]} {
                set left [expr {([lindex [dict get $places $before] 1] + $g1) / 2.0}]
            } else {
                set left [expr {[lindex [dict get $places $before] 0] - [r diff_enclose]}]
            }
            if {$i == $last} {
                set right $x2
            } elseif {[dict exists $widths $after]} {
                set right [expr {($g2 + [lindex [dict get $places $after] 0]) / 2.0}]
            } else {
                set right [expr {[lindex [dict get $places $after] 1] + [r diff_enclose]}]
            }
            rect $type $left [expr {min($edge, $edge + $sign * $w)}] \
                $right [expr {max($edge, $edge + $sign * $w)}]
        }

        # contact enclosures, as wide as the wider neighbour
        for {set i 0} {$i <= $last} {incr i} {
            if {[dict exists $widths $i]} {
                continue
            }
            set w 0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {[dict exists $widths $j]} {
                    set w [expr {max($w, [dict get $widths $j])}]
                }
            }
            lassign [dict get $places $i] c1 c2
            rect $type [expr {$c1 - [r diff_enclose]}] [expr {min($edge, $edge + $sign * $w)}] \
                [expr {$c2 + [r diff_enclose]}] [expr {max($edge, $edge + $sign * $w)}]
        }
        dict set places end $x2
        return $places
    }

    # Gate to contact space. Where the contact's diffusion is wider than
    # the gate, the wider part must clear the gate's poly by 0.075.
    proc space {mine other} {
        if {$other ne "" && $other > $mine} {
            return [expr {[r diff_enclose] + 0.075}]
        }
        return [r gate_space]
    }

    proc gate {x1 x2 y1 y2} {
        rect poly $x1 [expr {$y1 - [r poly_overhang]}] $x2 [expr {$y2 + [r poly_overhang]}]
    }

    # Contact column in a diffusion; li covers the cuts with its end
    # enclosure above and below, or left and right where axis is x.
    proc column {type x1 y1 y2 {axis y}} {
        set x2 [expr {$x1 + [r cut]}]
        rect $type $x1 $y1 $x2 $y2
        if {$axis eq "x"} {
            rect locali [expr {$x1 - [r li_enclose]}] $y1 [expr {$x2 + [r li_enclose]}] $y2
        } else {
            rect locali $x1 [expr {$y1 - [r li_enclose]}] $x2 [expr {$y2 + [r li_enclose]}]
        }
    }

    # Poly contact centred on (x, y). The poly pad is longer in y; the
    # li pad is longer in y too, or in x where axis is x.
    proc polycontact {x y {axis y}} {
        set c [expr {[r cut] / 2.0}]
        set px [expr {$c + [r poly_enclose]}]
        set py [expr {$c + [r poly_end]}]
        rect poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        rect pc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        set lx [expr {$axis eq "x" ? $c + [r li_enclose] : $c}]
        set ly [expr {$axis eq "x" ? $c : $c + [r li_enclose]}]
        rect locali [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    }

    proc li {x1 y1 x2 y2} {
        rect locali $x1 $y1 $x2 $y2
    }

    # met1 strap along y over mcons centred on each x of xs
    proc strap {y xs} {
        set c [expr {[r mcon] / 2.0}]
        foreach x $xs {
            rect mcon [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $c - 0.06}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $c + 0.06}]
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }

    proc poly {x1 y1 x2 y2} {
        rect poly $x1 $y1 $x2 $y2
    }

    # ------------------------------------------------------------------
    # pins
    # ------------------------------------------------------------------
    proc label_port {name layer x y use} {
        box [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        select area label
        port make
        port use $use
        port class inout
        select clear
    }

    # Signal pin on li1 track number index, from y1 to y2.
    proc pin {name direction index y1 y2} {
        set x [template::track li1 $index]
        set c [expr {[r cut] / 2.0}]
        rect locali [expr {$x - $c}] $y1 [expr {$x + $c}] $y2
        box [um [expr {$x - $c}]] [um $y1] [um [expr {$x + $c}]] [um $y2]
        label $name c locali
        select area label
        port make
        port use signal
        port class $direction
        select clear
    }

    # Port numbers follow the schematic's .subckt line, so that the LEF
    # lists its pins in the same order.
    proc order {names} {
        set index 1
        foreach name $names {
            select clear
            findlabel $name
            select area label
            port index $index
            incr index
        }
        select clear
    }

    # ------------------------------------------------------------------
    # output
    # ------------------------------------------------------------------
    proc finish {folder} {
        variable cell
        select top cell
        foreach sub {mag gds lef} {
            file mkdir [file join $folder $sub]
        }
        set here [pwd]
        cd [file join $folder mag]
        save $cell
        cd [file join $folder gds]
        gds write $cell

        # The technology LEF has no well layer, so the abstract is written
        # after the saved views with the N-well taken off.
        variable width
        variable height
        set over [template::get nwell overhang]
        box [um [expr {-$over}]] [um [expr {-$over}]] \
            [um [expr {$width + $over}]] [um [expr {$height + $over}]]
        erase nwell
        cd [file join $folder lef]
        lef write $cell
        cd $here
    }

    # LEF class of a cell other than a plain core cell
    proc class {name} {
        property LEFclass $name
    }
}
