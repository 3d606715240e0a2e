# The block's floorplan and file plan: the one table every block script
# reads (OpenROAD, OpenSTA, Magic, netgen and tclsh alike).  Lengths in um.
#
# Plan (x to the right):
#
#   | island PD_ISL (VDDL rows) | gap | converter column | VDDH rows ...      |
#   x0                          isl_x1 (rows resume at col_x)               x1
#
# - the island is a full-height voltage area (create_power_domain +
#   set_domain_area), its rows on VDDL (VPWR and VPB of every cell in it);
# - initialize_floorplan -gap cuts the VDDH rows short of the island so the
#   two nwells (VDDL / VDDH) stay nwell.2a (1.27) apart: island nwell ends
#   at isl_x1 + 0.19, the VDDH nwell starts at col_x - 0.19;
# - the nineteen converters stand in a column at the first site after the
#   gap, one per row (rows alternate R0/MX; the VDDL strap stays at x = 0.24
#   of each cell, so the straps line up); each strap is joined to the
#   island's VDDL met4 stripe by a met3 bar (special wiring, block/flow.tcl).

namespace eval plan {
    variable root [file normalize [file dirname [info script]]/..]
    variable P
    array set P {
        top         trimsizer_block
        island      u_isl
        die         {0 0 69.60 76.59}
        core        {4.80 6.66 64.80 69.93}
        isl_x1      17.28
        gap         1.90
        col_x       19.20
        col_rows    {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18}
        converters  {ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15 ls16 ls17 ls18}
        isl_tap_x   {4.80 16.80}
        m4_w        1.60
        h_m4_pitch  13.92
        h_m4_off    4.00
        h_m5_pitch  13.32
        h_m5_off    4.00
        l_m4_pitch  6.00
        l_m4_off    2.00
        bar_w       0.48
        period      5.0
    }
}

proc plan::get {k} { variable P; return $P($k) }

# the block's directory: <TS_BUILD>/block, else build/block
proc plan::build {} {
    variable root
    if {[info exists ::env(TS_BUILD)]} { return $::env(TS_BUILD)/block }
    return $root/build/block
}

# Views of our cells.  LEF: always the one char/lef.tcl writes from the
# cells being merged (build/block/views/trimsizer.lef; block/views.tcl
# compares it with lib/trimsizer.lef), because placement must see exactly
# the geometry the GDS holds.  Liberty: the committed lib/ files when they
# exist (TS_BLOCK_VIEWS=build forces the writers' output), else
# char/liberty.tcl's output under build/block/views.
proc plan::view {kind} {
    variable root
    set force [expr {[info exists ::env(TS_BLOCK_VIEWS)] && $::env(TS_BLOCK_VIEWS) eq "build"}]
    set name [dict get {
        lef       trimsizer.lef
        tt        trimsizer__tt_025C_1v80.lib
        tt_1v26   trimsizer__tt_025C_1v26.lib
        ss        trimsizer__ss_100C_1v60.lib
    } $kind]
    if {$kind ne "lef" && !$force && [file exists $root/lib/$name]} { return $root/lib/$name }
    return [plan::build]/views/$name
}

proc plan::hs {kind} {
    set p $::env(FLOW_HOME)/platforms/sky130hs
    return [dict get [list \
        tlef $p/lef/sky130_fd_sc_hs.tlef \
        lef  $p/lef/sky130_fd_sc_hs_merged.lef \
        gds  $p/gds/sky130_fd_sc_hs.gds \
        lib  $p/lib/sky130_fd_sc_hs__tt_025C_1v80.lib \
        rcx  $p/rcx_patterns.rules \
        tracks $p/make_tracks.tcl \
        setrc  $p/setRC.tcl] $kind]
}

# island cell name <cell>_1v26 -> library cell it is drawn as
proc plan::base_cell {m} {
    if {[regexp {^(trimsizer__.*)_1v26$} $m -> b]} { return $b }
    return $m
}
