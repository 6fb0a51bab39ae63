# ======================================================================
# template.tcl    row template of the throughfifo library
# ======================================================================

namespace eval template {

    # ------------------------------------------------------------------
    # site and rows
    # ------------------------------------------------------------------
    variable site {
        name      unit
        width     0.48
        height    3.33
        symmetry  Y
    }

    # ------------------------------------------------------------------
    # routing tracks
    # ------------------------------------------------------------------
    variable tracks {
        li1   {direction vertical    pitch 0.48   offset 0.24}
        met1  {direction horizontal  pitch 0.37   offset 0.185}
        met2  {direction vertical    pitch 0.48   offset 0.24}
        met3  {direction horizontal  pitch 0.74   offset 0.37}
        met4  {direction vertical    pitch 0.96   offset 0.48}
        met5  {direction horizontal  pitch 3.33   offset 1.85}
    }

    # ------------------------------------------------------------------
    # supply rails
    # ------------------------------------------------------------------
    variable rails {
        layer   met1
        width   0.48
        power   VPWR
        ground  VGND
    }

    # ------------------------------------------------------------------
    # power grid stripes
    # ------------------------------------------------------------------
    variable stripes {
        met4  {width 1.6   pitch 27.14   offset 13.57}
        met5  {width 1.6   pitch 27.2    offset 13.6}
    }

    # ------------------------------------------------------------------
    # pins
    # ------------------------------------------------------------------
    variable pins {
        layer      li1
        via        mcon
        crossings  2
    }

    # ------------------------------------------------------------------
    # wells
    # ------------------------------------------------------------------
    # The N-well runs 0.19 um past the top edge and both sides, as in
    # sky130hs, so that it merges with the flipped row above and with
    # every neighbour.
    variable nwell {
        bottom    1.66
        overhang  0.19
    }

    # ------------------------------------------------------------------
    # taps
    # ------------------------------------------------------------------
    variable tap_distance 14.0

    # ------------------------------------------------------------------
    # accessors
    # ------------------------------------------------------------------
    proc get {table args} {
        variable $table
        return [dict get [set $table] {*}$args]
    }

    proc track {layer index} {
        variable tracks
        set pitch  [dict get $tracks $layer pitch]
        set offset [dict get $tracks $layer offset]
        return [expr {$offset + $index * $pitch}]
    }

    proc sites {width} {
        variable site
        return [expr {round($width / [dict get $site width])}]
    }
}
