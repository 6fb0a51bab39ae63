# ======================================================================
# grid.tcl    characterisation grid, reference point and corners
# ======================================================================

namespace eval grid {

    # ------------------------------------------------------------------
    # index points
    # ------------------------------------------------------------------
    # Points follow the kit's sky130hs inv_1 tables, every other slew and
    # every fourth load. 0.059 ns and 0.009 pF replace the kit's 0.0586 ns
    # and 0.00894 pF, so that the reference point is a grid point. The
    # first load is 2.5 fF where the kit has 0, just under the smallest
    # input of the library (A of inv_1, about 2.7 fF). This does not keep
    # every delay positive, because a fast output can still lead a slow
    # input at a light load, and a negative delay is written as it is.
    variable slews  {0.01    0.026   0.059   0.1317  0.2963  0.6667  1.5}
    variable loads  {0.0025  0.009   0.0185  0.0385  0.0797  0.1653  0.2381}

    variable reference {
        slew   0.059
        load   0.009
    }

    # ------------------------------------------------------------------
    # thresholds
    # ------------------------------------------------------------------
    # Shares of the supply. A 20-80% slew maps to a straight rail-to-rail
    # ramp of slew / (upper - lower) * derate.
    variable thresholds {
        input        0.5
        output       0.5
        slew_lower   0.2
        slew_upper   0.8
        derate       1.0
    }

    # ------------------------------------------------------------------
    # timing of each transient
    # ------------------------------------------------------------------
    # Settling after an edge grows with the load, so that a rise at the
    # heaviest load is complete to well under 0.1% of its CV^2 at the
    # slow corner before the supply charge is read.
    variable timing {
        quick          0.05
        settle_ns      3.0
        settle_ns_pf   100.0
        hold_s         1e-3
    }

    # ------------------------------------------------------------------
    # setup, hold and pulse width searches
    # ------------------------------------------------------------------
    # Each search is a bisection of a fixed number of steps after both
    # ends of its bracket have been tried. A setup or hold bracket spans
    # half of both ramps plus the margin on either side of the related
    # edge, so the widest (1.5 ns on both pins, 6.0 ns) is cut to
    # 1.46 ps. The pulse bracket runs from no pulse to one ramp plus
    # pulse_ns at the reference slew, 1.098 ns cut to 0.27 ps. A step
    # passes only where every output is within pass (a share of the
    # supply) of the level it must capture, one settling time of the
    # reference load after the latest edge that the bracket allows, so a
    # store still in the middle fails. Setup and pulse steps must also
    # bring the output to 50% within push_out (a share of the delay)
    # over its delay at the passing end of the bracket. Hold keeps the
    # capture test alone.
    variable search {
        steps       12
        margin_ns   0.5
        pulse_ns    1.0
        pass        0.1
        push_out    0.1
    }

    # ------------------------------------------------------------------
    # corners with Liberty
    # ------------------------------------------------------------------
    variable corners {
        tt_025C_1v80  {process tt  vdd 1.80  temp 25}
        ss_125C_1v60  {process ss  vdd 1.60  temp 125}
        ff_n40C_1v95  {process ff  vdd 1.95  temp -40}
    }
}
