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
# All figures: post-layout (Magic extraction with parasitic R and C), tt 25 C,
# one ngspice session per step (sim/bench.tcl).

namespace eval loopcfg {
    # delay 0.80 of the total: delay dominates
    variable weights {d_worst 0.45 d_mean 0.35 energy 0.12 area 0.08}

    # Clock buffers and clock inverters are tuned for balanced edges: their
    # cost adds skew = sum over the cost loads of |tpd_rise - tpd_fall|,
    # taken over the seed's d_mean (so it reads as a fraction of the delay).
    variable weights_clock {d_worst 0.35 d_mean 0.25 skew 0.25 energy 0.10 area 0.05}

    # Up-converters: the same weights as the row cells; their steps run a
    # period long enough for the pass-gate converters (10 ns) and must also
    # work at the ss corner (function and full swing), so that the sized cell
    # passes its sign-off at tt and ss.  A converter that states a minimum
    # VDDL (gen/cells.tcl vddl_min) is costed at tt with VDDL at that
    # minimum and guarded at every sweep corner at it as well (char/
    # corners.tcl: sweep and the _vmin rows, with their own period).
    variable ls_period 10e-9
    variable ls_guard_corners {ss}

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
    # refused before painting.  Row cells: the larger of the sky130hs peer's
    # width (SIZE read from sky130_fd_sc_hs_merged.lef) and the seed's.
    # Up-converters (no single-height peer): the seed's width.
    variable bound_rule {row: max(sky130hs peer sites, seed sites); ls: seed sites}

    # Input guard of the row cells (a point that fails it is not accepted,
    # whatever its cost): the cell's input capacitance (the bench's charge
    # into A over both edges, as the Liberty's is measured) is at most the
    # larger of its sky130hs peer's pin capacitance (platform Liberty,
    # tt_025C_1v80) and its seed's.  The cost sees an ideal input, so without
    # the guard a bigger input stage is always faster: inv_1 came out as
    # inv_2.  Converters have no guard (their input figure is reported): the
    # pass-gate converters' input charge is mostly the keeper's current
    # fought through the pass device (10.9 fF at the lspass_1 seed, against
    # the kit level shifter's 6.0 fF pin capacitance), so a bound at the
    # seed's froze them at their seed.
    variable cin_rule {row: max(sky130hs peer's pin A capacitance at tt_025C_1v80, seed's); ls: none}
}

# the weights of a cell
proc loopcfg::weights_of {cell} {
    variable weights; variable weights_clock
    if {[string match *__clk* $cell]} { return $weights_clock }
    return $weights
}

# sites of a cell's sky130hs peer, read from the platform's merged LEF
proc loopcfg::peer_sites {cell} {
    global env
    set peer [cells::get $cell peer]
    set lef $env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
    set f [open $lef]; set text [read $f]; close $f
    if {![regexp "MACRO $peer\\s.*?SIZE\\s+(\\S+)\\s+BY" $text -> w]} {
        error "loop/weights.tcl: no MACRO $peer in $lef"
    }
    return [expr {int(round($w / [tpl::get platform site_w]))}]
}

# pin A capacitance (F) of a row cell's sky130hs peer, read from the
# platform Liberty
proc loopcfg::peer_cin {cell} {
    global env
    set peer [cells::get $cell peer]
    set lib [libr::hs_tt]
    set f [open $lib]; set head [read $f 4096]; close $f
    if {![regexp {capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)} $head]} {
        error "loop/weights.tcl: $lib: capacitive_load_unit is not 1 pF"
    }
    set node [libr::cell [libr::open $lib] $peer]
    if {$node eq ""} { error "loop/weights.tcl: no cell $peer in $lib" }
    set pin [libr::pin $node A]
    set c [expr {$pin eq "" ? "" : [libr::attr $pin capacitance]}]
    if {![string is double -strict $c]} { error "loop/weights.tcl: no capacitance of pin A of $peer in $lib" }
    return [expr {$c * 1e-12}]
}

# the input capacitance bound of a cell (F), given the seed's; "" for none
proc loopcfg::cin_bound {cell seed_cin} {
    if {[cells::get $cell kind] eq "ls"} { return "" }
    return [expr {max([peer_cin $cell], $seed_cin)}]
}

# the area bound of a cell, given the seed's sites
proc loopcfg::bound {cell seed_sites} {
    if {[cells::get $cell kind] eq "ls"} { return $seed_sites }
    return [expr {max([peer_sites $cell], $seed_sites)}]
}

# The table as one dict, as written into every result.
proc loopcfg::table {cell} {
    variable cost_loads; variable drive_load; variable drive_tol; variable tie; variable steps; variable max_passes
    variable ls_period; variable ls_guard_corners
    variable cin_rule
    set t [dict create weights [weights_of $cell] cost_loads $cost_loads drive_load $drive_load drive_tol $drive_tol cin_rule $cin_rule tie $tie steps $steps max_passes $max_passes]
    if {[cells::get $cell kind] eq "ls"} {
        dict set t period $ls_period
        dict set t guard_corners [guards $cell]
        if {[cells::get $cell vddl_min] ne ""} {
            dict set t vddl_min [cells::get $cell vddl_min]
            dict set t cost_corner [corners::vmin_of tt]
        }
    }
    return $t
}

# the guard corners of a converter: ls_guard_corners, and for one that
# states a minimum VDDL every other sweep corner at that VDDL (_vmin rows)
proc loopcfg::guards {cell} {
    variable ls_guard_corners
    set g $ls_guard_corners
    if {[cells::get $cell vddl_min] ne ""} {
        foreach k $corners::sweep {
            if {$k ne [corners::resolve tt]} { lappend g [corners::vmin_of $k] }
        }
    }
    return $g
}
