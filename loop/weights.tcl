# The sizing loop's ONE table: cost weights, search steps, acceptance rule
# and the per-cell area bounds.  Read by loop/loop.tcl, the tests and
# reports/sizing.tcl; printed with every result.  Plain Tcl.
#
# Cost of a point p (every term is the point's figure over the seed's, so the
# seed costs exactly 1.0 and the weights are dimensionless):
#   d_worst   sum over 5 and 10 fF of max(tpd_rise, tpd_fall)
#   d_mean    sum over 5 and 10 fF of (tpd_rise + tpd_fall) / 2
#   energy    sum over 5 and 10 fF of e_total (J per cycle, leakage out)
#   area      cell width in whole sites (topology's width proc)
#   cost = sum of weight * term
# All figures: post-layout (Magic extraction with parasitic C), tt 25 C,
# one ngspice session per step (sim/bench.tcl).

namespace eval loopcfg {
    # delay 0.80 of the total: delay dominates
    variable weights {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}

    # Loads of the cost terms (fF): the bench's 5 and 10 fF.
    variable cost_loads {5 10}

    # Drive load: the same ngspice session also drives a load of
    # drive_load x (the cell's drive) fF (15 fF for a drive 1, 240 fF for a
    # drive 16).  It is not in the cost; it only feeds the drive guard.  At
    # 5 and 10 fF a drive-16 cell is self-loaded and the cost alone would
    # shrink it into a drive-4 one (smaller is faster at 10 fF).
    variable drive_load 15

    # Drive guard (a point that fails it is not accepted, whatever its
    # cost): at the drive load, tr_rise and tr_fall are each at most
    # (1 + drive_tol) x the seed's.  The output transition at a heavy load
    # measures the pull-up and the pull-down drive; the tolerance lets a
    # stage's drain capacitance grow a little when its other device widens.
    variable drive_tol 0.03

    # Strict improvement: a candidate replaces the current point only when
    # cost < current * (1 - tie); otherwise it is a tie and the current point
    # stays.  Among the candidates of one parameter the lowest cost wins;
    # equal costs go to the earlier candidate (up before down).
    variable tie 1e-4

    # Width steps, coarse to fine: relative steps on the width per finger,
    # then "grid" = one manufacturing-grid step per finger.  At each level
    # the passes over the parameters repeat until a pass accepts nothing (at
    # most max_passes passes).
    variable steps {0.20 0.10 0.05 grid}
    variable max_passes 8

    # Area bound in sites (0.48 um), never exceeded: points over it are
    # refused before painting.  Rule: the larger of the sky130hs peer's
    # width (SIZE in sky130_fd_sc_hs_merged.lef) and the seed's width; the
    # seed is wider than the peer only for clkbuf 2/4/8/16.
    #           cell             bound  peer  seed
    variable bounds {
        trimsizer__inv_1         3     ;# 3     2
        trimsizer__inv_2         3     ;# 3     3
        trimsizer__inv_4         5     ;# 5     5
        trimsizer__inv_8         9     ;# 9     9
        trimsizer__inv_16       17     ;# 17    16
        trimsizer__buf_1         4     ;# 4     4
        trimsizer__buf_2         5     ;# 5     5
        trimsizer__buf_4         7     ;# 7     7
        trimsizer__buf_8        12     ;# 12    12
        trimsizer__buf_16       22     ;# 22    21
        trimsizer__clkbuf_2      5     ;# 4     5
        trimsizer__clkbuf_4      7     ;# 6     7
        trimsizer__clkbuf_8     12     ;# 11    12
        trimsizer__clkbuf_16    21     ;# 20    21
        trimsizer__clkinv_4      7     ;# 7     5
        trimsizer__clkinv_8     13     ;# 13    9
    }
    variable bound_rule "max(sky130hs peer sites, seed sites)"
}

# strip the ';#' comments of the bounds table
proc loopcfg::_clean {} {
    variable bounds
    set out [dict create]
    foreach line [split $bounds "\n"] {
        set i [string first ";#" $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
        set line [string trim $line]
        if {$line eq ""} continue
        dict set out [lindex $line 0] [lindex $line 1]
    }
    set bounds $out
}
loopcfg::_clean

proc loopcfg::bound {cell} {
    variable bounds
    if {![dict exists $bounds $cell]} {
        error "loop/weights.tcl: no area bound for cell $cell"
    }
    return [dict get $bounds $cell]
}

# The table as one dict, as written into every result.
proc loopcfg::table {} {
    variable weights; variable cost_loads; variable drive_load; variable drive_tol; variable tie; variable steps; variable max_passes
    return [dict create weights $weights cost_loads $cost_loads drive_load $drive_load drive_tol $drive_tol tie $tie steps $steps max_passes $max_passes]
}
