# The corners: the ONE table of every process, temperature and supply the
# project simulates, characterises or checks.  sim/bench.tcl reads its
# models, temperature and supplies from here (sim::corner), the Liberty
# writers their corners, the Makefile which Liberty files `make` and `make
# signoff` build, sim/postlayout.tcl the function checks.
#
# A Liberty file per corner whose `lib` is set, lib/trimsizer__<corner>.lib,
# named as the kit names its corners (sky130_fd_sc_hd__<corner>.lib):
#   lib ci       built by `make` (and checked byte for byte in `make test`)
#   lib corners  built by `make signoff` only (characterised outside CI,
#                committed in lib/, which `make signoff` writes; its record
#                reports/signoff.md holds their re-simulation)
#   lib ""       no Liberty: a function check only
# The VDDH corners hold every cell under its own name.  The 1.26 V corners
# (VDDL islands, VDDL's own +-10 % tolerance) hold the row cells only, each
# under the name <cell>_1v26 (trimsizer__inv_1 -> trimsizer__inv_1_1v26),
# with a LEF macro of the same name and geometry: OpenSTA binds one Liberty
# cell per name to every instance (the last library read wins, set_voltage
# changes no delay), so a cell in a 1.26 V island is a different cell.  The
# converters are not in them: they span both supplies.  A converter corner
# runs VDDL at the same process and temperature, at VDDL's own tolerance
# (tt 1.26, ss 1.13, ff 1.39 V); its Liberty states that VDDL.
#
#   fet      model corner of the kit (parameters_fet_<fet>.spice)
#   temp     C
#   vdd      VPWR = VPB of every cell (VDDH), the row cells' input swing
#   vddl     converters: VDDL, their input swing (corners holding ls only);
#            "min": each converter's own stated minimum (gen/cells.tcl
#            vddl_min), a function check of the converters that state one
#   lv       1: a low-VDDL corner (the converters below 1.26 V, named as
#            the VDDH corner with its VDDL appended, ..._lv<VDDL>): it holds and
#            checks only the converters whose floor (corners::vddl_floor:
#            their stated minimum VDDL) is at or below its VDDL, tt and the
#            converters' slow corner (ss -40 C) at 1.0 and 0.8 V.  No row at
#            0.6 V: no released converter converts there at every sweep
#            corner (lsmirror_1, out of the release, does)
#   kinds    which cells of gen/cells.tcl the corner holds (row, ls)
#   suffix   appended to the cell name ("" = the cell's own name)
#   process  for the Liberty header
#   unreleased  1: the corner's Liberty also holds the cells out of the
#            release (gen/cells.tcl release 0), marked dont_use, at the
#            corners where they work (the block times them at tt); absent
#            or 0: only released cells
#   settle   time (s) the characterisation allows the output to settle
#            after each input ramp, per kind (the pass-gate converters pull
#            up through a weak feedback pfet: nanoseconds)
#   ci       the kinds whose function check every landing (CI, `make`)
#            runs at this corner: the typical and the slow corner of the
#            request (tt, ss), ss at -40 C for converters (the
#            conventions), and tt at each converter's own minimum VDDL
#            (where the loop sized it: tests/loop.test.tcl compares);
#            absent: the check runs in `make signoff` only
#   period   the function check's bench period (s) per kind, where it
#            differs from corners::period's default (row 2 ns, ls 10 ns);
#            at a _vmin row a converter may state its own (gen/cells.tcl
#            period_vmin), which its checks and the loop's steps there use
#
# Short names the benches and reports have always used (tt, ss, ss_m40)
# are aliases of rows of this table (corners::alias).

namespace eval corners {
    variable C {
        tt_025C_1v80 {fet tt temp 25  vdd 1.80 vddl 1.26 lib ci      unreleased 1 kinds {row ls} ci {row ls} suffix ""    process 1.0 settle {row 3.0e-9 ls 5.0e-9}}
        ss_100C_1v60 {fet ss temp 100 vdd 1.60 vddl 1.13 lib corners kinds {row ls} suffix ""    process 1.0 settle {row 4.0e-9 ls 10.0e-9}}
        tt_025C_1v26 {fet tt temp 25  vdd 1.26           lib corners kinds {row}    suffix _1v26 process 1.0 settle {row 4.0e-9}}
        tt_100C_1v80 {fet tt temp 100 vdd 1.80 vddl 1.26 lib corners unreleased 1 kinds {row ls} suffix ""    process 1.0 settle {row 3.0e-9 ls 6.0e-9}}
        ss_n40C_1v60 {fet ss temp -40 vdd 1.60 vddl 1.13 lib corners kinds {row ls} suffix ""    process 1.0 settle {row 4.0e-9 ls 10.0e-9}}
        ff_n40C_1v95 {fet ff temp -40 vdd 1.95 vddl 1.39 lib corners unreleased 1 kinds {row ls} suffix ""    process 1.0 settle {row 2.0e-9 ls 4.0e-9}}
        ff_100C_1v95 {fet ff temp 100 vdd 1.95 vddl 1.39 lib corners unreleased 1 kinds {row ls} suffix ""    process 1.0 settle {row 2.0e-9 ls 4.0e-9}}
        ss_100C_1v13 {fet ss temp 100 vdd 1.13           lib corners kinds {row}    suffix _1v26 process 1.0 period {row 4.0e-9} settle {row 5.0e-9}}
        ss_n40C_1v13 {fet ss temp -40 vdd 1.13           lib corners kinds {row}    suffix _1v26 process 1.0 period {row 4.0e-9} settle {row 12.0e-9}}
        ff_n40C_1v39 {fet ff temp -40 vdd 1.39           lib corners kinds {row}    suffix _1v26 process 1.0 settle {row 3.0e-9}}
        ss_100C_1v80 {fet ss temp 100 vdd 1.80 vddl 1.26 lib ""      kinds {row ls} ci {row ls}}
        ss_n40C_1v80 {fet ss temp -40 vdd 1.80 vddl 1.26 lib ""      kinds {row ls} ci {ls}}
        sf_n40C_1v80 {fet sf temp -40 vdd 1.80 vddl 1.26 lib ""      kinds {row ls}}
        sf_100C_1v80 {fet sf temp 100 vdd 1.80 vddl 1.26 lib ""      kinds {row ls}}
        fs_n40C_1v80 {fet fs temp -40 vdd 1.80 vddl 1.26 lib ""      kinds {row ls}}
        fs_100C_1v80 {fet fs temp 100 vdd 1.80 vddl 1.26 lib ""      kinds {row ls}}
        ss_n40C_1v98_1v13 {fet ss temp -40 vdd 1.98 vddl 1.13 lib "" kinds {ls}}
        fs_n40C_1v98_1v13 {fet fs temp -40 vdd 1.98 vddl 1.13 lib "" kinds {ls}}
        tt_025C_1v80_vmin {fet tt temp 25  vdd 1.80 vddl min lib "" kinds {ls} ci {ls} period {ls 20e-9}}
        ss_n40C_1v80_vmin {fet ss temp -40 vdd 1.80 vddl min lib "" kinds {ls} period {ls 20e-9}}
        ss_100C_1v80_vmin {fet ss temp 100 vdd 1.80 vddl min lib "" kinds {ls} period {ls 20e-9}}
        fs_n40C_1v80_vmin {fet fs temp -40 vdd 1.80 vddl min lib "" kinds {ls} period {ls 20e-9}}
        sf_n40C_1v80_vmin {fet sf temp -40 vdd 1.80 vddl min lib "" kinds {ls} period {ls 20e-9}}
        tt_025C_1v80_lv1v00 {fet tt temp 25  vdd 1.80 vddl 1.00 lv 1 lib corners kinds {ls} suffix "" process 1.0 period {ls 20e-9} settle {ls 10.0e-9}}
        ss_n40C_1v80_lv1v00 {fet ss temp -40 vdd 1.80 vddl 1.00 lv 1 lib corners kinds {ls} suffix "" process 1.0 period {ls 40e-9} settle {ls 20.0e-9}}
        tt_025C_1v80_lv0v80 {fet tt temp 25  vdd 1.80 vddl 0.80 lv 1 lib corners kinds {ls} suffix "" process 1.0 period {ls 20e-9} settle {ls 10.0e-9}}
        ss_n40C_1v80_lv0v80 {fet ss temp -40 vdd 1.80 vddl 0.80 lv 1 lib corners kinds {ls} suffix "" process 1.0 period {ls 40e-9} settle {ls 20.0e-9}}
    }
    # The VDDL sweep's corners (sim/vddl.tcl, make vddl): where a converter
    # must convert at a VDDL for that VDDL to count as its range; the loop's
    # guard for a converter that states a minimum VDDL (its _vmin rows above)
    variable sweep {tt_025C_1v80 ss_n40C_1v80 ss_100C_1v80 fs_n40C_1v80 sf_n40C_1v80}
    # the conventions' short names (docs/conventions.md: tt, ss, and ss
    # at -40 C for converters)
    variable alias {tt tt_025C_1v80 ss ss_100C_1v80 ss_m40 ss_n40C_1v80}
    # The extraction a corner's function check simulates.  The corners the
    # reports and goals read (the aliases: tt, ss, ss_m40) run on the flow's
    # extraction with parasitic R and C (build/pex); every other function
    # check on the C-only extraction (build/pexc), five times faster: it
    # checks settled levels and swing, which the resistance does not move
    # (the R and C delays are in the reports and the Liberty).  The checks
    # at a cell's own minimum VDDL (the _vmin rows) run on R and C, the
    # extraction the loop sized the cell on: there a converter works near
    # the edge of its fight, and the C-only view moves the outcome
    # (README, "Low VDDL"); so do those at the low-VDDL Liberty corners.
    variable rc_checks {tt_025C_1v80 ss_100C_1v80 ss_n40C_1v80
        tt_025C_1v80_vmin ss_n40C_1v80_vmin ss_100C_1v80_vmin fs_n40C_1v80_vmin sf_n40C_1v80_vmin
        tt_025C_1v80_lv1v00 ss_n40C_1v80_lv1v00 tt_025C_1v80_lv0v80 ss_n40C_1v80_lv0v80}
}

# the extraction directory name of a corner's function check: pex | pexc
proc corners::pex_view {corner} {
    variable rc_checks
    return [expr {[resolve $corner] in $rc_checks ? "pex" : "pexc"}]
}

# the Liberty corners (lib ci or corners), in table order
proc corners::names {} {
    variable C
    set out {}
    dict for {k v} $C { if {[dict get $v lib] ne ""} { lappend out $k } }
    return $out
}
# the Liberty corners `make` builds (lib ci) / only `make signoff` builds
proc corners::ci {} {
    variable C
    set out {}
    dict for {k v} $C { if {[dict get $v lib] eq "ci"} { lappend out $k } }
    return $out
}
proc corners::extra {} {
    variable C
    set out {}
    dict for {k v} $C { if {[dict get $v lib] eq "corners"} { lappend out $k } }
    return $out
}
# every corner the function check runs (every row of the table), optionally
# only those holding cells of one kind
proc corners::checks {{kind ""}} {
    variable C
    set out {}
    dict for {k v} $C { if {$kind eq "" || $kind in [dict get $v kinds]} { lappend out $k } }
    return $out
}

# the function check's bench period (s) of a kind at a corner: long enough
# for the slowest cell of the kind to settle; given a cell, at a corner whose
# vddl is "min" the cell's own (gen/cells.tcl period_vmin) where it states one
proc corners::period {corner kind {cell ""}} {
    set k [get $corner]
    if {$cell ne "" && [dict exists $k vddl] && [dict get $k vddl] eq "min" && [cells::get $cell period_vmin] ne ""} {
        return [cells::get $cell period_vmin]
    }
    if {[dict exists $k period $kind]} { return [dict get $k period $kind] }
    return [dict get {row 2e-9 ls 10e-9} $kind]
}

# the function-check corners of one set: ci (every landing), signoff
# (`make signoff`: the rest of the table), all; of one kind, or any
proc corners::checks_in {set {kind ""}} {
    variable C
    if {$set ni {ci signoff all}} { error "corners: no check set '$set' (ci, signoff, all)" }
    set out {}
    foreach k [checks $kind] {
        set ci [expr {[dict exists $C $k ci] ? [dict get $C $k ci] : {}}]
        foreach kd [expr {$kind eq "" ? [dict get $C $k kinds] : [list $kind]}] {
            if {$set eq "all" || ($set eq "ci") == ($kd in $ci)} { lappend out $k; break }
        }
    }
    return $out
}
# 1 when every landing runs the function check of a kind at a corner
proc corners::ci_check {corner kind} {
    set k [get $corner]
    return [expr {[dict exists $k ci] && $kind in [dict get $k ci]}]
}
# the short name of a corner (tt, ss, ss_m40) where it has one: the name
# the function check's files use
proc corners::short {corner} {
    variable alias
    set k [resolve $corner]
    dict for {a r} $alias { if {$r eq $k} { return $a } }
    return $k
}

# a corner's row name, an alias resolved
proc corners::resolve {corner} {
    variable alias
    if {[dict exists $alias $corner]} { return [dict get $alias $corner] }
    return $corner
}

proc corners::get {corner {key ""}} {
    variable C
    set k [resolve $corner]
    if {![dict exists $C $k]} {
        error "no corner '$corner' (known: [join [dict keys $C] {, }]; char/corners.tcl)"
    }
    # the bench corner of a Liberty corner is the corner itself
    if {$key eq "sim"} { return $k }
    if {$key eq ""} { return [dict get $C $k] }
    if {![dict exists $C $k $key]} { error "corner $k has no '$key' (char/corners.tcl)" }
    return [dict get $C $k $key]
}

# The lowest VDDL (V) a converter is made for: its stated minimum
# (gen/cells.tcl vddl_min), else the lowest VDDL of the corners that are
# not low-VDDL ones (VDDL's own -10 %, 1.13 V)
proc corners::vddl_floor {c} {
    variable C
    if {[cells::get $c vddl_min] ne ""} { return [cells::get $c vddl_min] }
    set lo ""
    dict for {k v} $C {
        if {![dict exists $v vddl] || [dict get $v vddl] eq "min"} continue
        if {[dict exists $v lv] && [dict get $v lv]} continue
        if {$lo eq "" || [dict get $v vddl] < $lo} { set lo [dict get $v vddl] }
    }
    return $lo
}
# 1 when a corner's VDDL is one a converter is made for (always for a row
# cell, and at a corner without VDDL or at each cell's own minimum)
proc corners::vddl_ok {corner c} {
    if {[cells::get $c kind] ne "ls"} { return 1 }
    set k [get $corner]
    if {![dict exists $k vddl] || [dict get $k vddl] eq "min"} { return 1 }
    return [expr {[dict get $k vddl] >= [vddl_floor $c] - 1e-9}]
}
# 1 when a corner's function check runs a cell: a corner at each cell's
# stated minimum VDDL runs the cells that state one; a low-VDDL corner the
# converters made for its VDDL
proc corners::checks_cell {corner c} {
    if {[cells::get $c kind] ni [get $corner kinds]} { return 0 }
    set k [get $corner]
    if {[dict exists $k vddl] && [dict get $k vddl] eq "min"} { return [expr {[cells::get $c vddl_min] ne ""}] }
    return [vddl_ok $corner $c]
}
# the corner with its VDDL at min (a _vmin row) of a sweep corner
proc corners::vmin_of {corner} { return [resolve $corner]_vmin }

# 1 when a corner's Liberty holds a cell
proc corners::holds {corner c} {
    if {[cells::get $c kind] ni [get $corner kinds]} { return 0 }
    if {![vddl_ok $corner $c]} { return 0 }
    if {[cells::released $c]} { return 1 }
    set k [get $corner]
    return [expr {[dict exists $k unreleased] && [dict get $k unreleased]}]
}

# cells of gen/cells.tcl that a corner('s Liberty) holds
proc corners::cells {corner} {
    set out {}
    foreach c [cells::names] { if {[holds $corner $c]} { lappend out $c } }
    return $out
}

# Liberty corners that hold a cell
proc corners::of_cell {c} {
    set out {}
    foreach k [names] { if {[holds $k $c]} { lappend out $k } }
    return $out
}

# distinct name suffixes of a cell over the corners ("" first)
proc corners::variants {c} {
    set out {}
    foreach k [of_cell $c] {
        set s [get $k suffix]
        if {$s ni $out} { lappend out $s }
    }
    return [lsort $out]
}

proc corners::cell_name {c suffix} { return $c$suffix }

# the library cell name of a cell at a corner
proc corners::lib_name {c corner} { return $c[get $corner suffix] }
