# The corner set (char/corners.tcl): every cell is checked after extraction
# at every corner of the table (the corners outside CI by make signoff, its
# record reports/signoff.md), the released cells pass everywhere, a
# Liberty holds a cell only where it works, the committed Liberty files say
# the corner they were made at (the non-CI corners are not regenerated in
# CI: their headers are checked against the table), the DONT_USE list is the
# one gen/cells.tcl gives, and every failure of a cell out of the release is
# a row of the goal corner_function.  Damaged copies: a missing check line,
# a released cell failing, a Liberty made at another VDDL, a failure not in
# the list.

source $root/sim/bench.tcl
source $root/char/libread.tcl
source $root/checks/signoff.tcl

namespace eval corners_t {}

# the verdicts of every corner of a kind as check-file lines: the corners
# every landing checks from this build (build/sim/<kind>cells.check.txt),
# the others from the sign-off record (reports/signoff.md, whose digests
# tests/signoff.test.tcl holds to this build)
proc corners_t::merged {kind {report ""}} {
    if {$report eq ""} { set report $::root/reports/signoff.md }
    set ci [split [string trim [t::read $::build/sim/${kind}cells.check.txt]] "\n"]
    return [join [concat $ci [signoff::check_lines $kind [signoff::parse $report]]] "\n"]
}

# short name (tt, ss, ss_m40) of a corner, as the check files name it
proc corners_t::short {k} {
    dict for {a r} $corners::alias { if {$r eq $k} { return $a } }
    return $k
}

# problems of a check file's text for one kind: every cell at every corner
# holding the kind has a line; a released cell passes
proc corners_t::verify {text kind} {
    set v [dict create]
    foreach l [split $text "\n"] {
        if {[regexp {^(\S+) (\S+) (\S+)} $l -> c k st]} { dict set v "$c $k" $st }
    }
    set bad {}
    foreach k [corners::checks $kind] {
        set kn [short $k]
        foreach c [cells::names $kind] {
            if {![corners::checks_cell $k $c]} continue
            if {![dict exists $v "$c $kn"]} { lappend bad "$c at $kn: not checked"; continue }
            set st [dict get $v "$c $kn"]
            if {$st ni {PASS FAIL}} { lappend bad "$c at $kn: verdict '$st'" }
            if {$st ne "PASS" && [cells::released $c]} { lappend bad "$c at $kn: $st, and it is released" }
        }
    }
    return $bad
}

test corners_every_cell_checked_at_every_corner_released_cells_pass {
    set n 0
    foreach kind {row ls} {
        set text [corners_t::merged $kind]
        set bad [corners_t::verify $text $kind]
        t::assert {![llength $bad]} "${kind}cells.check.txt and reports/signoff.md:\n[join $bad \n]"
        incr n [llength [corners::checks $kind]]
    }
    # the table's corners: the kit's names, sf/fs, and the converters' cross cases
    foreach k {tt_025C_1v80 tt_100C_1v80 ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95
               tt_025C_1v26 ss_100C_1v13 ss_n40C_1v13 ff_n40C_1v39
               sf_n40C_1v80 sf_100C_1v80 fs_n40C_1v80 fs_100C_1v80 ss_n40C_1v98_1v13 fs_n40C_1v98_1v13
               tt_025C_1v80_vmin ss_n40C_1v80_vmin ss_100C_1v80_vmin fs_n40C_1v80_vmin sf_n40C_1v80_vmin} {
        t::assert {$k in [corners::checks]} "corner $k is not in char/corners.tcl"
    }
    # damaged: a line removed, a released cell failing
    set text [corners_t::merged row]
    set lines [split [string trim $text] "\n"]
    set gone [lindex $lines 3]
    set dam [lreplace $lines 3 3]
    set i [lsearch -regexp $dam {^trimsizer__inv_2 ss_n40C_1v13 PASS}]
    t::assert {$i >= 0} "no inv_2 ss_n40C_1v13 line"
    set dam [lreplace $dam $i $i "trimsizer__inv_2 ss_n40C_1v13 FAIL 10fF: input 1 gives 0.9 V"]
    set bad [corners_t::verify [join $dam \n] row]
    t::assert {[llength $bad] == 2} "damaged check file: expected 2 problems, got:\n[join $bad \n]"
    t::assert {[string match "[lindex $gone 0] at [lindex $gone 1]: not checked" [lindex $bad 0]] ||
               [string match "[lindex $gone 0] at [lindex $gone 1]: not checked" [lindex $bad 1]]} "the removed line was not missed: $bad"
    t::assert {[lsearch -glob $bad "trimsizer__inv_2 at ss_n40C_1v13: FAIL, and it is released"] >= 0} "the released failure was not caught: $bad"
}

test corners_liberty_holds_a_cell_only_where_it_works {
    set chk [dict create]
    foreach kind {row ls} {
        foreach l [split [corners_t::merged $kind] "\n"] {
            if {[regexp {^(\S+) (\S+) (\S+)} $l -> c k st]} { dict set chk "$c $k" $st }
        }
    }
    foreach k [corners::names] {
        set h [libr::open $root/lib/trimsizer__$k.lib]
        set have [libr::cells $h]
        set want [lmap c [corners::cells $k] {corners::lib_name $c $k}]
        t::assert {[lsort $have] eq [lsort $want]} "lib/trimsizer__$k.lib holds {$have}, the table says {$want}"
        foreach c [corners::cells $k] {
            t::assert {[dict get $chk "$c [corners_t::short $k]"] eq "PASS"} "lib/trimsizer__$k.lib holds $c, which fails its function check there"
        }
        # every released cell of the corner's kinds made for its VDDL is there
        foreach c [cells::names] {
            if {[cells::released $c] && [cells::get $c kind] in [corners::get $k kinds] && [corners::vddl_ok $k $c]} {
                t::assert {$c in [corners::cells $k]} "$k: released $c missing"
            }
        }
    }
}

# the header of a Liberty against the table: problems
proc corners_t::header {text k} {
    set kc [corners::get $k]
    set bad {}
    foreach {re want} [list \
        {nom_voltage : ([0-9.]+);} [dict get $kc vdd] \
        {nom_temperature : ([-0-9.]+);} [dict get $kc temp] \
        {voltage_map \("VPWR", ([0-9.]+)\)} [dict get $kc vdd]] {
        if {![regexp $re $text -> got] || abs($got - $want) > 1e-9} { lappend bad "$re: [expr {[info exists got] ? $got : "none"}], table $want" }
    }
    if {![regexp "operating_conditions \\(\"$k\"\\)" $text]} { lappend bad "operating_conditions not $k" }
    if {"ls" in [dict get $kc kinds]} {
        set want [dict get $kc vddl]
        if {![regexp {voltage_map \("VDDL", ([0-9.]+)\)} $text -> got] || abs($got - $want) > 1e-9} {
            lappend bad "voltage_map VDDL [expr {[info exists got] ? $got : "none"}], table $want"
        }
        if {![regexp "converters from VDDL [format %.4f $want] V" $text]} { lappend bad "header does not state VDDL $want V" }
    }
    return $bad
}

test corners_committed_liberty_states_its_corner_and_dont_use {
    foreach k [corners::names] {
        set p $root/lib/trimsizer__$k.lib
        t::assert {[file exists $p]} "$p is not committed (make signoff)"
        set text [t::read $p]
        set bad [corners_t::header $text $k]
        t::assert {![llength $bad]} "$p:\n[join $bad \n]"
        set h [libr::open $p]
        foreach c [corners::cells $k] {
            set du [libr::attr [libr::cell $h [corners::lib_name $c $k]] dont_use]
            t::assert {($du eq "true") == ![cells::released $c]} "$k $c: dont_use '$du', released [cells::released $c]"
        }
    }
    # the DONT_USE list
    t::assert {[string trim [t::read $root/lib/trimsizer.dont_use]] eq [string trim [t::sh tclsh gen/list.tcl -dont-use]]} \
        "lib/trimsizer.dont_use differs from tclsh gen/list.tcl -dont-use (make update-views)"
    # damaged: a converter Liberty made at another VDDL
    set k ss_100C_1v60
    set text [t::read $root/lib/trimsizer__$k.lib]
    set dam [regsub {voltage_map \("VDDL", [0-9.]+\)} $text {voltage_map ("VDDL", 1.2600)}]
    t::assert {$dam ne $text} "the damage changed nothing"
    set bad [corners_t::header $dam $k]
    t::assert {[llength $bad] == 1 && [string match "voltage_map VDDL 1.26*, table 1.13" [lindex $bad 0]]} "a $k Liberty at VDDL 1.26 V was not caught: $bad"
}

# a cell out of the release that fails a corner is written FAIL and does
# not stop the run (it is a goal row); a released one stops it
test corners_unreleased_failure_is_written_and_does_not_stop_the_run {
    set c [lindex [cells::dont_use] 0]
    t::assert {$c ne ""} "no cell out of the release"
    set d [t::scratch corners_unreleased]
    set env(TS_OUT) $d; set env(TS_CELLS) $c
    set out [t::sh -status st tclsh sim/postlayout.tcl ls ss_m40]
    unset env(TS_OUT) env(TS_CELLS)
    t::assert {$st == 0} "the run stopped on $c, which is not released:\n$out"
    t::assert {[regexp "(?n)^$c ss_m40 FAIL .*model says 1" [t::read $d/lscells.check.txt]]} "$c at ss_m40 not written FAIL:\n[t::read $d/lscells.check.txt]"
}

test corners_every_failure_is_a_row_of_the_goal {
    set fails {}
    foreach kind {row ls} {
        foreach l [split [corners_t::merged $kind] "\n"] {
            if {[regexp {^(\S+) (\S+) FAIL} $l -> c k]} { lappend fails "$c [corners::resolve $k]" }
        }
    }
    set out [t::sh -status st tclsh reports/shortfalls.tcl -check]
    set rows [regexp -all -inline -line {^not met: corner_function (\S+ \S+):} $out]
    set rows [lmap {- s} $rows {set s}]
    t::assert {[lsort $rows] eq [lsort $fails]} "goal rows {$rows}\nfailures {$fails}"
    # damaged: a released cell failing at one corner appears as a row, at a
    # corner of this build (ss) and at one of the sign-off record
    set d [t::scratch corners_goal]
    file mkdir $d/sim
    foreach f [glob $build/sim/*cells.*] { if {[file isfile $f]} { file copy $f $d/sim/ } }
    set p $d/sim/rowcells.check.txt
    set text [t::read $p]
    set dam [regsub -line {^trimsizer__buf_4 ss PASS$} $text "trimsizer__buf_4 ss FAIL 10fF: swing"]
    t::assert {$dam ne $text} "no buf_4 ss PASS line"
    set f [open $p w]; puts -nonewline $f $dam; close $f
    set out [t::sh -status st env TS_BUILD=$d tclsh reports/shortfalls.tcl -check]
    t::assert {[regexp -line {^not met: corner_function trimsizer__buf_4 ss_100C_1v80: .*FAIL} $out]} "a failure of buf_4 at ss is not a goal row:\n[string range $out 0 2000]"
    set rep [t::read $root/reports/signoff.md]
    set k fs_100C_1v80
    set i [lsearch [dict get [signoff::parse $root/reports/signoff.md] function corners] $k]
    set dam {}
    set sec ""
    foreach l [split $rep "\n"] {
        if {[string match "## *" $l]} { set sec $l }
        if {$sec eq "## Function check" && [string match "| trimsizer__buf_4 |*" $l]} {
            set cols [split $l |]
            set l [join [lreplace $cols [expr {$i + 2}] [expr {$i + 2}] " FAIL "] |]
        }
        lappend dam $l
        if {$sec eq "## Function check failures" && $l eq "|---|---|---|---|"} {
            lappend dam "| trimsizer__buf_4 | $k | 0.000..1.700 V of 1.80 V | 10fF: swing |"
        }
    }
    set dam [join $dam "\n"]
    t::assert {$dam ne $rep} "the sign-off damage changed nothing"
    set f [open $d/signoff.md w]; puts -nonewline $f $dam; close $f
    set out [t::sh -status st env TS_SIGNOFF=$d/signoff.md tclsh reports/shortfalls.tcl -check]
    t::assert {[regexp -line "^not met: corner_function trimsizer__buf_4 $k: .*measured swing 0.000..1.700 V of 1.80 V: FAIL \\(10fF: swing\\)" $out]} "a failure of buf_4 at $k in the sign-off record is not a goal row:\n[string range $out 0 2000]"
}

# The low-VDDL corners (lv 1): each holds the converters made for its VDDL
# (floor at or below it) and no other; every converter's Liberty states the
# input range from its floor.  Damaged: a converter made for 1.13 V is
# refused at 0.8 V.
test corners_low_vddl_liberty_holds_only_converters_made_for_it {
    set lv [lmap k [corners::names] {expr {[dict exists [corners::get $k] lv] ? $k : [continue]}}]
    t::assert {[llength $lv] >= 2} "no low-VDDL Liberty corner in char/corners.tcl"
    foreach k $lv {
        set v [corners::get $k vddl]
        foreach c [cells::names ls] {
            set made [expr {[corners::vddl_floor $c] <= $v + 1e-9}]
            t::assert {[corners::holds $k $c] == ($made && [cells::released $c])} "$k (VDDL $v V) and $c (floor [corners::vddl_floor $c] V): holds [corners::holds $k $c]"
        }
    }
    t::assert {[corners::vddl_floor trimsizer__lsdcvs_1] == 1.13} "lsdcvs_1's floor is [corners::vddl_floor trimsizer__lsdcvs_1] V, not the 1.13 V of VDDL's -10 %"
    t::assert {![corners::holds tt_025C_1v80_lv0v80 trimsizer__lsdcvs_1]} "lsdcvs_1 held at VDDL 0.8 V"
    t::assert {![corners::checks_cell tt_025C_1v80_lv0v80 trimsizer__lsdcvs_1]} "lsdcvs_1 checked at VDDL 0.8 V"
    # a released converter's Liberty covers every corner down to its floor
    set h [libr::open $root/lib/trimsizer__tt_025C_1v80.lib]
    foreach c [cells::names ls] {
        if {![cells::released $c]} continue
        set r [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 [lindex [libr::cell $h $c] 2] cattr] input_voltage_range] 2]
        t::assert {[llength $r] == 2} "$c: input_voltage_range '$r'"
        lassign $r a b
        set lo [corners::vddl_floor $c]
        t::assert {abs($a - $lo) < 1e-6} "$c: input_voltage_range starts at $a V, its floor is $lo V"
    }
}
