# The goals: the ONE table of every figure the project aims for, each with
# the command that measures it and a body that reads the measurement from
# build/ and returns what it found.  reports/shortfalls.tcl evaluates every
# goal and writes SHORTFALLS.md, the list of figures not yet met (one row
# per goal and subject not met); .ci/run prints it, `make release` refuses
# while it holds a row.
#
#   goal <id> <figure> <goal> <command> <body>
#
# <body> runs in namespace goals with ::root and ::build set; it returns a
# list of rows {subject measured met}: subject names the cell (or "-"),
# measured is the figure as printed, met is 1 or 0.  A body that cannot
# find its measurement raises an error naming the file: the goal is then
# listed as "not measured" (a goal is never met by default).

namespace eval goals {
    variable G {}
}
proc goals::goal {id figure goal cmd body} {
    variable G
    foreach {i f g c b} $G { if {$i eq $id} { error "reports/goals.tcl: goal '$id' declared twice" } }
    lappend G $id $figure $goal $cmd $body
}
# read a build result file that sets 'res' (and maybe more); error names it
proc goals::res {path {var res}} {
    if {![file exists $path]} { error "$path missing" }
    source $path
    return [set $var]
}
proc goals::width {c} {
    set g $::build/geom/$c.tcl
    if {![file exists $g]} { error "$g missing" }
    source $g
    return [dict get $geom width]
}

# ---- up-converters against the kit's level shifter (tt, 10 fF) --------------
# Reference: the kit's extracted sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
# (sim/kitls.tcl), as reports/levelshifters.md tabulates.
proc goals::kit1 {} {
    set p $::build/kitls/results.tcl
    if {![file exists $p]} { error "$p missing" }
    source $p
    set k sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
    return [list [dict get $res kit_extracted $k tt 10] [dict get $area $k area]]
}
proc goals::ls_ratio {what} {
    lassign [kit1] kg karea
    set ours [res $::build/sim/lscells.tt.tcl]
    set rows {}
    foreach c [cells::names ls] {
        if {![string match *lsdcvs* $c]} continue
        set g [dict get $ours $c 10]
        switch $what {
            rise   { set r [expr {[dict get $kg tpd_rise] / [dict get $g tpd_rise]}]; set ok [expr {$r >= 2}] }
            fall   { set r [expr {[dict get $kg tpd_fall] / [dict get $g tpd_fall]}]; set ok [expr {$r >= 2}] }
            energy { set r [expr {[dict get $g e_total] / [dict get $kg e_total]}]; set ok [expr {$r <= 0.5}] }
            area   { set r [expr {[width $c] * [tpl::get platform row_h] / $karea}]; set ok [expr {$r <= 1.0/3}] }
        }
        lappend rows [list $c [format %.2f $r] $ok]
    }
    return $rows
}
goals::goal ls_rise "DCVS converter rise speed-up over the kit lsbuf_1 (extracted), tt, 10 fF" ">= 2.00" \
    "make sim reports" { ls_ratio rise }
goals::goal ls_fall "DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF" ">= 2.00" \
    "make sim reports" { ls_ratio fall }
goals::goal ls_energy "DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF" "<= 0.50" \
    "make sim reports" { ls_ratio energy }
goals::goal ls_area "DCVS converter area / kit lsbuf_1" "<= 0.33" \
    "make sim reports" { ls_ratio area }

# ---- every converter converts at ss -40 C (full swing, correct logic) -------
goals::goal ls_ss_m40 "converter function and full swing at ss, -40 C, from VDDL 1.26 V" "PASS" \
    "make sim" {
    set p $::build/sim/lscells.check.txt
    if {![file exists $p]} { error "$p missing" }
    set f [open $p]; set lines [split [read $f] "\n"]; close $f
    set rows {}
    foreach c [cells::names ls] {
        set st "not run"
        foreach l $lines {
            if {[lindex $l 0] eq $c && [lindex $l 1] eq "ss_m40"} {
                # the verdict and its first reason, as the check file words it
                regexp {^\S+ \S+ (.*)$} $l -> st
                set st [lindex [split $st ";"] 0]
            }
        }
        lappend rows [list $c $st [string match PASS* $st]]
    }
    return $rows
}

# ---- row cells against their sky130hs peer, at several points -------------
# Our post-layout bench (the extraction of build/pex) against the peer's
# Liberty (sky130hs tt), worst edge (max of rise and fall delay).  Points:
# {name slew_ps load result-file key}; a load foN is N times the cell's own
# input capacitance (ours: the bench's; the peer's: its Liberty pin A
# capacitance), so a fanout point compares each cell at its own fanout.
namespace eval goals {
    variable points {
        5fF@50ps    50  5    rowcells.tt.tcl      5
        10fF@50ps   50  10   rowcells.tt.tcl      10
        10fF@70ps   70  10   s70/rowcells.tt.tcl  10
        FO4@70ps    70  fo4  s70/rowcells.tt.tcl  fo4
        FO16@70ps   70  fo16 s70/rowcells.tt.tcl  fo16
        10fF@300ps  300 10   s300/rowcells.tt.tcl 10
        FO4@300ps   300 fo4  s300/rowcells.tt.tcl fo4
        FO16@300ps  300 fo16 s300/rowcells.tt.tcl fo16
    }
}
# {point {cell {ratio ours_s peer_s load_fF}}} and {cell area_ratio}
proc goals::row_points {} {
    variable points
    if {![namespace exists ::libr]} { source $::root/char/libread.tcl }
    set lh [libr::open [libr::hs_tt]]
    set out [dict create]
    set area [dict create]
    foreach {pt slew L file key} $points {
        set R [res $::build/sim/$file]
        foreach c [cells::names row] {
            set pn [cells::get $c peer]
            set node [libr::cell $lh $pn]
            if {$node eq ""} { error "no cell $pn in [libr::hs_tt]" }
            set pin [libr::pin $node [expr {[string match *inv* $pn] ? "Y" : "X"}]]
            set tg [libr::timing $pin A]
            set g [dict get $R $c $key]
            if {[regexp {^fo([0-9]+)$} $L -> n]} {
                set pl [expr {$n * [libr::attr [libr::pin $node A] capacitance]}]
                set ol [dict get $g load_fF]
            } else {
                set pl [expr {$L * 1e-3}]
                set ol $L
            }
            set s [expr {$slew * 1e-3}]
            set pr [libr::lookup [libr::table [libr::group1 $tg cell_rise]] $s $pl]
            set pf [libr::lookup [libr::table [libr::group1 $tg cell_fall]] $s $pl]
            set theirs [expr {max($pr, $pf) * 1e-9}]
            set ours [expr {max([dict get $g tpd_rise], [dict get $g tpd_fall])}]
            dict set out $pt $c [list [expr {$ours / $theirs}] $ours $theirs $ol]
            if {![dict exists $area $c]} {
                dict set area $c [expr {[width $c] * [tpl::get platform row_h] / [libr::attr $node area]}]
            }
        }
    }
    return [list $out $area]
}
# what bounds a row cell's sizing, as its loop record shows it at the
# result: the area bound reached, the input capacitance at its bound
proc goals::binding {c} {
    set f $::root/sizing/$c.tcl
    if {![file exists $f]} { return "" }
    set i [interp create -safe]
    $i invokehidden source $f
    set s [$i eval {set sizing}]
    interp delete $i
    set b {}
    if {[dict get $s result_eval sites] >= [dict get $s bound_sites]} {
        lappend b "area bound [dict get $s bound_sites] sites reached"
    }
    set cb [dict get $s cin_bound_fF]
    set cr [dict get $s result_eval post_layout 10fF cin_fF]
    if {$cb ne "none" && $cr >= 0.98 * $cb} {
        lappend b "input capacitance $cr fF at its bound $cb fF"
    }
    return [join $b ", "]
}
goals::goal row_vs_hs "row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area" \
    "<= 0.90, area <= 1.00" "make sim reports" {
    lassign [row_points] P A
    set rows {}
    foreach {pt slew L file key} $goals::points {
        foreach c [cells::names row] {
            set r [lindex [dict get $P $pt $c] 0]
            set a [dict get $A $c]
            set ok [expr {$r <= 0.9 && $a <= 1.0 + 1e-9}]
            set m [format %.2f $r]
            if {$a > 1.0 + 1e-9} { append m [format " (area %.2f)" $a] }
            if {!$ok} {
                set b [binding $c]
                if {$b ne ""} { append m "; $b" }
            }
            lappend rows [list $c@$pt $m $ok]
        }
    }
    return $rows
}
