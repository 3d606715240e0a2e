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
# the sign-off record (reports/signoff.md, make signoff): the figures of
# the corners every landing leaves out; TS_SIGNOFF names another copy
proc goals::signoff {} {
    global env
    if {![namespace exists ::signoff]} {
        # at the global level: the parser calls ::corners and ::signoff
        uplevel #0 [list source $::root/char/corners.tcl]
        uplevel #0 [list source $::root/checks/signoff.tcl]
    }
    set p [expr {[info exists env(TS_SIGNOFF)] ? $env(TS_SIGNOFF) : "$::root/reports/signoff.md"}]
    return [signoff::parse $p]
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
        if {[cells::get $c family] ne "dcvs"} continue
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

# ---- every cell works at every corner (full swing, correct logic) ---------
# The function check of sim/postlayout.tcl at every corner of
# char/corners.tcl that holds the cell's kind: one row per cell and corner,
# subject "<cell> <corner>", measured the output swing at 10 fF against the
# corner's VDDH and the verdict.  A released cell that fails stops `make
# sim`; a cell out of the release (gen/cells.tcl release 0) that fails is a
# row here.
proc goals::corner_function {} {
    source $::root/char/corners.tcl
    set short [dict create]
    dict for {a k} $corners::alias { dict set short $k $a }
    set rows {}
    # the corners outside CI: the sign-off record's verdicts
    set so [signoff]
    set sf [dict get $so function]
    foreach kind {row ls} {
        foreach k [corners::checks_in signoff $kind] {
            if {$k ni [dict get $sf corners]} { error "reports/signoff.md: no column $k in its function check" }
            foreach c [cells::names $kind] {
                if {![corners::checks_cell $k $c]} continue
                set subj "$c $k"
                if {![dict exists $sf verdicts $subj] || [dict get $sf verdicts $subj] eq "-"} {
                    lappend rows [list $subj "not run (reports/signoff.md)" 0]
                    continue
                }
                set v [dict get $sf verdicts $subj]
                if {$v eq "PASS"} { lappend rows [list $subj PASS 1]; continue }
                if {![dict exists $so failures $subj]} { error "reports/signoff.md: $subj FAIL with no row in its failures" }
                lassign [dict get $so failures $subj] sw why
                lappend rows [list $subj "swing $sw: FAIL[expr {$why ne "" ? " ($why)" : ""}] (make signoff)" 0]
            }
        }
    }
    foreach kind {row ls} {
        set p $::build/sim/${kind}cells.check.txt
        if {![file exists $p]} { error "$p missing" }
        set f [open $p]; set lines [split [read $f] "\n"]; close $f
        set verdict [dict create]
        foreach l $lines {
            if {[regexp {^(\S+) (\S+) (PASS|FAIL)(.*)$} $l -> c k v why]} {
                dict set verdict "$c $k" [list $v [string trim [lindex [split $why ";"] 0]]]
            }
        }
        foreach k [corners::checks_in ci $kind] {
            set kn [expr {[dict exists $short $k] ? [dict get $short $k] : $k}]
            set rp $::build/sim/${kind}cells.$kn.tcl
            set res [expr {[file exists $rp] ? [res $rp] : {}}]
            set vdd [corners::get $k vdd]
            foreach c [cells::names $kind] {
                if {![corners::checks_cell $k $c]} continue
                set subj "$c $k"
                if {![dict exists $verdict "$c $kn"] || ![dict exists $res $c 10]} {
                    lappend rows [list $subj "not run" 0]
                    continue
                }
                lassign [dict get $verdict "$c $kn"] v why
                set g [dict get $res $c 10]
                set sw [expr {[dict get $g vmin] eq "" ? "no swing" : [format "swing %.3f..%.3f V of %.2f V" [dict get $g vmin] [dict get $g vmax] $vdd]}]
                set m "$sw: $v[expr {$why ne "" ? " ($why)" : ""}]"
                lappend rows [list $subj $m [expr {$v eq "PASS"}]]
            }
        }
    }
    return $rows
}

goals::goal corner_function "function and full swing after extraction, at every corner of char/corners.tcl, 10 fF" "PASS" \
    "make sim (CI corners), make signoff (the rest)" { corner_function }

# ---- ORFS sees our gates: antenna gate area on every input pin --------------
# (make orfs reads our LEF back from ORFS's final database; without
# ANTENNAGATEAREA the antenna checker and repair see no gate on our pins)
goals::goal orfs_antenna_gate "our LEF input pins with an antenna model in ORFS (ANTENNAGATEAREA, or ANTENNADIFFAREA on a diffusion input)" "all" \
    "make orfs" {
    set p $::build/orfs/ours/result.txt
    if {![file exists $p]} { error "$p missing" }
    set f [open $p]; set t [read $f]; close $f
    if {![regexp -line {^our_input_pins (\d+)$} $t -> n] || ![regexp -line {^our_input_pins_without_gate_area (\d+)$} $t -> m]} {
        error "$p: no our_input_pins"
    }
    return [list [list - "[expr {$n - $m}] of $n" [expr {$n > 0 && $m == 0}]]]
}

# ---- next release: converters from low VDDL (make vddl) --------------------
# Read from the committed reports/vddl.md (written by reports/vddl.tcl from
# the sweep, which runs outside `make`: an hour of ngspice): the table of the
# lowest VDDL converting at every corner, and the tt delay table.
proc goals::vddl_table {} {
    set p $::root/reports/vddl.md
    if {![file exists $p]} { error "$p missing" }
    set f [open $p]; set t [read $f]; close $f
    set low [dict create]; set tt [dict create]; set sec ""
    foreach l [split $t "\n"] {
        if {[string match "## Lowest VDDL*" $l]} { set sec low; continue }
        if {[string match "## tt_025C_1v80: worst-edge delay*" $l]} { set sec tt; continue }
        if {[string match "## *" $l]} { set sec ""; continue }
        if {$sec eq "" || ![string match "| *" $l] || [string match "|---*" $l] || [string match "| cell *" $l]} continue
        set cols [lmap x [split [string trim $l |] |] {string trim $x}]
        if {$sec eq "low"} { dict set low [lindex $cols 0] [lindex $cols 1] }
        if {$sec eq "tt"}  { dict set tt  [lindex $cols 0] [lrange $cols 1 end] }
    }
    if {![dict size $low]} { error "$p: no table of the lowest VDDL" }
    # a sweep that predates a converter measures nothing of it
    set missing [lmap c [cells::names ls] {
        set n [string map {trimsizer__ ""} $c]
        expr {[dict exists $low $n] ? [continue] : $n}
    }]
    if {[llength $missing]} { error "reports/vddl.md holds no sweep of [join $missing {, }]" }
    return [list $low $tt]
}
# the best of our converters (of family fam, "" any) converting at every
# corner from v, with its worst tt delay there (ns) under limit
proc goals::vddl_goal {fam v limit} {
    lassign [vddl_table] low tt
    set pts {1.26 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4}
    set best ""; set bestv ""
    dict for {c l} $low {
        if {[string match kit* $c] || $l eq "none"} continue
        if {$fam ne "" && [cells::get trimsizer__$c family] ne $fam} continue
        if {$bestv eq "" || $l < $bestv} { set bestv $l; set best $c }
    }
    if {$best eq ""} { return [list [list - "no converter converts at every corner" 0]] }
    set d [lindex [dict get $tt $best] [lsearch $pts $v]]
    set ok [expr {$bestv <= $v && $d ne "-" && $d ne "" && $d < $limit}]
    return [list [list $best "lowest VDDL $bestv V at every corner; [expr {$bestv <= $v ? "$d ns at tt" : "not at $v V"}]" $ok]]
}
goals::goal vddl_dcvs_0v8 "a DCVS-family converter converts from VDDL 0.8 V at every sweep corner, worst edge at tt, 10 fF" "0.8 V, < 1 ns" \
    "make vddl" { vddl_goal dcvs 0.8 1.0 }
goals::goal vddl_any_0v5 "a converter converts from VDDL 0.5 V at every sweep corner, worst edge at tt, 10 fF" "0.5 V, < 10 ns" \
    "make vddl" { vddl_goal "" 0.5 10.0 }

# ---- the best converter at 1.26 V against the kit (worst edge, tt, 10 fF) ---
goals::goal ls_half_kit "best converter's worst-edge delay / the kit lsbuf_1's (extracted), tt, 10 fF" "<= 0.50" \
    "make sim reports" {
    lassign [kit1] kg karea
    set ours [res $::build/sim/lscells.tt.tcl]
    set kw [expr {max([dict get $kg tpd_rise], [dict get $kg tpd_fall])}]
    set best ""; set br ""
    foreach c [cells::names ls] {
        set g [dict get $ours $c 10]
        if {[dict get $g tpd_rise] eq "" || [dict get $g tpd_fall] eq ""} continue
        set r [expr {max([dict get $g tpd_rise], [dict get $g tpd_fall]) / $kw}]
        if {$br eq "" || $r < $br} { set br $r; set best $c }
    }
    return [list [list $best [format %.2f $br] [expr {$br <= 0.5}]]]
}

# the whole record of a cell's sizing file (sizing/<cell>.tcl), read in a
# safe interpreter as the loop writes it
proc goals::sizing {c} {
    set i [interp create -safe]
    $i invokehidden source $::root/sizing/$c.tcl
    set s [$i eval {set sizing}]
    interp delete $i
    return $s
}

# ---- every cell sized by a search that ran to its end --------------------
# A search stopped by an evaluation budget (loop/size.tcl -budget: the
# sizing file's 'stopped') is a best point so far, not the loop's result
# (the request: "the loop's result beats its seed"; a rerun with the same
# budget gives the same widths, one without it may go further).
goals::goal loop_converged "sizing loop ran to its end (no evaluation budget stopped it)" "converged" \
    "make size CELL=<cell>" {
    set rows {}
    foreach c [cells::names] {
        set sz [sizing $c]
        if {[dict exists $sz stopped] && ![string match "no:*" [dict get $sz stopped]]} {
            lappend rows [list $c "stopped: [dict get $sz stopped]" 0]
        } else {
            lappend rows [list $c converged 1]
        }
    }
    return $rows
}

# ---- the Liberty against an independent re-simulation ------------------------
# every arc (delay, transition, internal energy, input capacitance) of every
# cell at every committed corner, at three points off the index
# (char/libcheck.tcl; the test holds them within 10 %, the goal is 3 %): one
# row per cell, corner and arc, its worst point
goals::goal lib_accuracy "Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc" "<= 3 %" \
    "make libcheck (CI corners), make signoff (the rest)" {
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
    # the corners outside CI: the sign-off record, each arc of each cell
    # its Liberty holds; the arcs outside the goal are listed there
    set so [signoff]
    set over [dict create]
    foreach a [dict get $so arcs_over] {
        lassign $a c k key e pt
        dict set over "$c $k $key" "$e % at $pt (make signoff)"
    }
    set lw [dict get $so libcheck]
    foreach k [corners::extra] {
        if {$k ni [dict get $lw corners]} { error "reports/signoff.md: no column $k in its Liberty re-simulation" }
        foreach c [corners::cells $k] {
            if {![dict exists $lw worst "$c $k"] || [dict get $lw worst "$c $k"] eq "-"} { error "reports/signoff.md: no Liberty re-simulation of $c at $k" }
            foreach key $signoff::arcs {
                set s "$c $k $key"
                if {[dict exists $over $s]} { lappend rows [list $s [dict get $over $s] 0] } else { lappend rows [list $s "<= 3 % (make signoff)" 1] }
            }
        }
    }
    return $rows
}

# ---- the power a flow reports against the simulated circuit -----------------
# The chain test (sim/chain.tcl): one chain per cell family (driver -> cell
# -> 7 fF, 0.07 ns, one cycle per 10 ns) at each of its corners, OpenSTA
# report_power with the committed Liberty against ngspice on the
# extraction.  One row per chain, corner and item.  A driver whose cell's
# input pin holds unequal rise and fall capacitance gets both beside its
# figure: OpenSTA books the net's switching energy from the larger one.
proc goals::chain_rows {items} {
    if {![namespace exists ::chain]} { uplevel #0 [list source $::root/sim/chain.tcl] }
    if {![namespace exists ::libr]} { uplevel #0 [list source $::root/char/libread.tcl] }
    set out {}
    foreach k $chain::corners {
        set p $::build/sim/chain/$k.tcl
        if {![file exists $p]} { error "$p missing" }
        set rows [res $p rows]
        set chs [chain::of $k]
        foreach {n ch} $chs {
            set seen 0
            foreach r $rows {
                lassign $r rn item es et err lim ok
                if {$rn ne $n || $item ni $items} continue
                incr seen
                set m [format "%+.2f %% (OpenSTA %.2f fJ, simulated %.2f fJ)" [expr {100 * $err}] $et $es]
                if {$item eq "driver" && !$ok} {
                    set c [dict get $ch cell]
                    set h [libr::open $::root/lib/trimsizer__$k.lib]
                    set pin [libr::pin [libr::cell $h [corners::lib_name $c $k]] [cells::get $c in]]
                    set cr [libr::attr $pin rise_capacitance]; set cf [libr::attr $pin fall_capacitance]
                    if {abs($cr - $cf) > 0.1 * min($cr, $cf)} {
                        append m [format "; %s's input: rise_capacitance %.1f fF, fall_capacitance %.1f fF" $c [expr {$cr * 1e3}] [expr {$cf * 1e3}]]
                    }
                }
                lappend out [list "$n $k $item" $m $ok]
            }
            if {!$seen && ([lsearch -exact $items total] >= 0 || [dict get $ch ls])} { error "$p: no verdict {$items} of chain $n" }
        }
    }
    return $out
}
goals::goal chain_instance "energy per cycle of each instance of a chain (driver -> cell -> 7 fF): OpenSTA report_power with the committed Liberty against ngspice on the extraction" \
    "within 3 %" "make sim reports" { chain_rows {driver cell} }
goals::goal chain_total "energy per cycle of a chain (driver -> cell -> 7 fF), OpenSTA against ngspice" \
    "within 2 %" "make sim reports" { chain_rows total }
goals::goal chain_supply "a converter's energy per cycle from VPWR and from VDDL in a chain, OpenSTA against ngspice, over the converter's energy" \
    "within 3 %" "make sim reports" { chain_rows {VPWR VDDL} }

# ---- a converter switches when our weakest 1.26 V cell drives its input -------
# (sim/lsdrive.tcl: trimsizer__inv_1 at VDDL driving A; the pass-gate
# converters' input fights their keeper)
goals::goal ls_drive "converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss" "PASS" \
    "make signoff" {
    set rows {}
    set dr [dict get [signoff] drive]
    foreach k {tt ss} {
        foreach c [cells::names ls] {
            if {![dict exists $dr "$c $k"]} { error "reports/signoff.md: no input drive of $c at $k" }
            lassign [dict get $dr "$c $k"] v lo hi
            set ok [expr {$v eq "PASS"}]
            lappend rows [list "$c $k" [expr {$ok ? "PASS" : "FAIL: X $lo V with A low, $hi V with A high"}] $ok]
        }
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
    if {![file exists $::root/sizing/$c.tcl]} { return "" }
    set s [sizing $c]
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

# ---- the proof of a landing within the time the request allows -------------
# reports/citime.md (reports/citime.tcl, from the output of .ci/run on a
# clean clone held to two cores, empty HOME; TS_CITIME names another copy):
# its first column.  A run counts only when every stage and test passed.
namespace eval goals { variable citime_limit 2400 }
proc goals::citime {p} {
    variable citime_limit
    if {![file exists $p]} { error "$p missing" }
    set f [open $p]; set t [read $f]; close $f
    if {[string trim $t] eq ""} { error "$p is empty" }
    # the first column of a row
    set col1 [dict create]
    foreach l [split $t "\n"] {
        if {[regexp {^\| ([^|]+) \| ([^|]*) \|} $l -> k v]} { dict set col1 [string trim $k] [string trim $v] }
    }
    foreach k {commit {parallel jobs (nproc)} {.ci/run wall time} {test results}} {
        if {![dict exists $col1 $k]} { error "$p: no row '$k'" }
    }
    if {![regexp {^(\d+) \((\d+)\)$} [dict get $col1 {parallel jobs (nproc)}] -> j n] || $j != 2 || $n != 2} {
        error "$p: its first run was not held to two cores ('[dict get $col1 {parallel jobs (nproc)}]')"
    }
    if {![regexp {^(\d+) s \(([0-9.]+) min\)$} [dict get $col1 {.ci/run wall time}] -> secs mins]} { error "$p: unparsed .ci/run wall time '[dict get $col1 {.ci/run wall time}]'" }
    if {![regexp {^([0-9a-f]{7,})} [dict get $col1 commit] -> c]} { error "$p: unparsed commit '[dict get $col1 commit]'" }
    if {![regexp {^(\d+) passed, (\d+) failed$} [dict get $col1 {test results}] -> np nf]} { error "$p: unparsed test results '[dict get $col1 {test results}]'" }
    if {$np == 0} { error "$p: no test passed in its first run" }
    set failed {}
    dict for {k v} $col1 { if {[string match "*ended at" $k] && [string match "*(failed)*" $v]} { lappend failed [lindex $k 0] } }
    set m "$mins min ($secs s), commit $c"
    set ok [expr {$secs <= $citime_limit}]
    if {$nf > 0} { append m ", $nf tests failed"; set ok 0 }
    if {[llength $failed]} { append m ", stage [join $failed {, }] failed"; set ok 0 }
    return [list [list - $m $ok]]
}
goals::goal ci_time "the proof of a landing (.ci/run on a clean clone, empty HOME) held to two cores, every stage and test passing" \
    "<= 40 min (the request: 60; a third kept for the cells still to come)" \
    "HOME=\$(mktemp -d) taskset -c 0,1 bash .ci/run > ci2.log; tclsh reports/citime.tcl '2 cores'=ci2.log" {
    global env
    return [citime [expr {[info exists env(TS_CITIME)] ? $env(TS_CITIME) : "$::root/reports/citime.md"}]]
}
