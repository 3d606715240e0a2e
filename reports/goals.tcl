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

# ---- the Liberty against an independent re-simulation ------------------------
# every arc (delay, transition, internal energy, input capacitance) of every
# cell at every committed corner, at three points off the index
# (char/libcheck.tcl; the test holds them within 10 %, the goal is 3 %): one
# row per cell, corner and arc, its worst point
goals::goal lib_accuracy "Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc" "<= 3 %" \
    "make libcheck" {
    set rows {}
    set w [dict create]
    foreach r [res $::build/libcheck/errors.tcl] {
        lassign $r k c key pt tbl sm err
        set s "$c $k $key"
        if {![dict exists $w $s] || $err > [lindex [dict get $w $s] 1]} { dict set w $s [list $pt $err] }
    }
    dict for {s v} $w {
        lassign $v pt err
        lappend rows [list $s [format "%.1f %% at %s" [expr {100 * $err}] $pt] [expr {$err <= 0.03}]]
    }
    return $rows
}

# ---- a converter switches when our weakest 1.26 V cell drives its input -------
# (sim/lsdrive.tcl: trimsizer__inv_1 at VDDL driving A; the pass-gate
# converters' input fights their keeper)
goals::goal ls_drive "converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss" "PASS" \
    "make sim" {
    set rows {}
    foreach k {tt ss} {
        set r [res $::build/sim/lsdrive.$k.tcl]
        foreach c [cells::names ls] {
            set ok [dict get $r $c trimsizer__inv_1 ok]
            lappend rows [list "$c $k" [expr {$ok ? "PASS" : "FAIL: X [format %.2f [dict get $r $c trimsizer__inv_1 lo]] V with A low, [format %.2f [dict get $r $c trimsizer__inv_1 hi]] V with A high"}] $ok]
        }
    }
    return $rows
}
