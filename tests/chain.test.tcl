# The chain test (sim/chain.tcl) as a gate: its verdicts just past and just
# within each limit (an instance 3 %, a chain's total 2 %, a converter's
# VPWR and VDDL energy 3 % of its own) on figures built here, one failing
# item among several chains, chain::worst in both orders; the OpenSTA log
# read whole (cut, garbled, a row or a trace missing, and the real log as
# the control); chain::judge on a chain OpenSTA lacks and on internal power
# booked to no supply of the cell; the `-sta` command line without its
# results file or its Liberty; the specification's stimulus, load, period,
# limits, chains and twin corners; the driven edge (sim/edgeshape.tcl)
# against its committed table sim::edge; the results file of the build's
# run (build/sim/chain/tt_025C_1v80.tcl) complete.  No test here runs the
# chain's simulation: the build's run is read.

source $root/sim/chain.tcl
namespace eval chaint {
    variable corner tt_025C_1v80
}

# ---- helpers ----------------------------------------------------------------

# the build's run at tt: its results file and its OpenSTA folder
proc chaint::results_path {} { return $::build/sim/chain/tt_025C_1v80.tcl }
proc chaint::sta_dir {} { return $::build/sim/chain/run/tt_025C_1v80/sta }

# OpenSTA's figures of a row-cell instance of `total` fJ: a quarter
# internal (all of it on VPWR), the rest the switching of its output net
proc chaint::sta_row {total} {
    set i [expr {0.25 * $total}]
    return [dict create internal $i switching [expr {$total - $i}] leakage 0.0 total $total pg [dict create VPWR $i]]
}

# a row-cell chain {sim sta}: simulated energies d and c (fJ), OpenSTA's off
# them by the fractions ed and ec
proc chaint::row_chain {d c ed ec} {
    set sim [dict create driver [dict create VPWR $d] cell [dict create VPWR $c]]
    set sta [dict create driver [sta_row [expr {$d * (1 + $ed)}]] cell [sta_row [expr {$c * (1 + $ec)}]]]
    return [list $sim $sta]
}

# a converter chain {sim sta}: driver d fJ (OpenSTA equal), the converter
# vp fJ from VPWR and vl fJ from VDDL; OpenSTA's VPWR energy (internal on
# VPWR + switching + leakage) off by dp, its VDDL energy off by dl, both as
# fractions of the converter's simulated energy vp + vl; its total is the
# sum of the two, as OpenSTA's report is
proc chaint::ls_chain {d vp vl dp dl} {
    set e [expr {$vp + $vl}]
    set tp [expr {$vp + $dp * $e}]
    set tl [expr {$vl + $dl * $e}]
    set sw 22.68; set lk 0.5
    set ip [expr {$tp - $sw - $lk}]
    set cell [dict create internal [expr {$ip + $tl}] switching $sw leakage $lk total [expr {$tp + $tl}] \
                  pg [dict create VPWR $ip VDDL $tl]]
    set sim [dict create driver [dict create VPWR $d] cell [dict create VPWR $vp VDDL $vl]]
    set sta [dict create driver [sta_row $d] cell $cell]
    return [list $sim $sta]
}

# chain::judge on chains {name {sim sta} ...}: its rows
proc chaint::judge {chains} {
    set sims [dict create]; set stas [dict create]
    foreach {n c} $chains { dict set sims $n [lindex $c 0]; dict set stas $n [lindex $c 1] }
    return [chain::judge $sims $stas]
}

# the rows of a verdict that failed, as "chain item"
proc chaint::bad {rows} {
    return [lmap r $rows {expr {[lindex $r 6] ? [continue] : "[lindex $r 0] [lindex $r 1]"}}]
}

# the row of one chain and item
proc chaint::row {rows n item} {
    foreach r $rows { if {[lindex $r 0] eq $n && [lindex $r 1] eq $item} { return $r } }
    error "no row for chain $n item $item among: $rows"
}

# the verdict on chains is exactly the failure of `want` ("chain item", or
# "" for none): its row fails with the signed error err, chain::failures
# names it in its one line, and every other row passes
proc chaint::expect {chains want {err ""}} {
    set rows [judge $chains]
    set bad [bad $rows]
    set fl [chain::failures $rows]
    if {$want eq ""} {
        t::assert {$bad eq {}} "expected every row within its limit, failing: $bad ($fl)"
        t::assert {$fl eq {}} "chain::failures names a failure where none is: $fl"
        return $rows
    }
    t::assert {$bad eq [list $want]} "expected only '$want' to fail, failing: {$bad} (rows $rows)"
    lassign $want n item
    set r [row $rows $n $item]
    t::assert {abs([lindex $r 4] - $err) < 1e-9} "$want: error [lindex $r 4], expected $err"
    t::assert {[llength $fl] == 1 && [string match "chain $n $item: *" [lindex $fl 0]]} "chain::failures does not name only $want: $fl"
    return $rows
}

# chain::parse_sta on a text as the build's log at tt: {0 result} or {1
# message}
proc chaint::parse {text} {
    set code [catch {chain::parse_sta $text $chaint::corner [chain::of $chaint::corner] [sta_dir]/sta.log} r]
    return [list $code $r]
}

# the build's OpenSTA log at tt, as lines
proc chaint::log_lines {} {
    return [split [t::read [sta_dir]/sta.log] "\n"]
}

# the index of the first line matching re; an error when none
proc chaint::find {lines re} {
    set i [lsearch -regexp $lines $re]
    if {$i < 0} { error "the OpenSTA log has no line matching '$re'" }
    return $i
}

# parse_sta on a damaged log fails naming the problem: `damaged` differs
# from the log, parse_sta raises an error, and its message holds `says`
proc chaint::parse_fails {lines damaged says} {
    t::assert {$damaged ne $lines} "the damage left the log unchanged"
    lassign [parse [join $damaged "\n"]] code msg
    t::assert {$code == 1} "chain::parse_sta read the damaged log without an error"
    t::assert {[string first $says $msg] >= 0} "chain::parse_sta failed, not for the damage: '$msg' (expected '$says')"
}

# the points of an edge table {rise {x f ...} fall {...}} that lie off the
# committed one by more than tol in x, or do not line up with it; one line
# each, naming the sense and the fraction
proc chaint::edge_off {got want tol} {
    set out {}
    foreach s {rise fall} {
        if {![dict exists $got $s]} { lappend out "$s: no measured edge"; continue }
        set g [dict get $got $s]; set w [dict get $want $s]
        if {[llength $g] != [llength $w]} { lappend out "$s: [expr {[llength $g] / 2}] points measured, [expr {[llength $w] / 2}] committed"; continue }
        foreach {xg fg} $g {xw fw} $w {
            if {![string is double -strict $xg] || $fg != $fw} { lappend out "$s: point ($xg, $fg) measured where the table has fraction $fw"; continue }
            if {abs($xg - $xw) > $tol} {
                lappend out [format "%s at fraction %s: x %s measured, %s committed (%+.3f, tolerance %s)" $s $fw $xg $xw [expr {$xg - $xw}] $tol]
            }
        }
    }
    return $out
}

# the results file of a run read in a safe interpreter: {corner sims stas rows}
proc chaint::results {path} {
    set i [interp create -safe]
    if {[catch {$i invokehidden source $path} err]} { interp delete $i; error "$path: $err" }
    set r [dict create]
    foreach v {corner sims stas rows} {
        if {![$i eval [list info exists $v]]} { interp delete $i; error "$path: sets no '$v'" }
        dict set r $v [$i eval [list set $v]]
    }
    interp delete $i
    return $r
}

proc chaint::num {x} { return [string is double -strict $x] }

# ---- the limits -----------------------------------------------------------

# an instance at 3.1 % off fails, at 2.9 % passes, each sign, the driver and
# the cell; the other instance equal and three times the energy, so the
# chain's total moves by a quarter of it (0.78 %, within its 2 %)
test chain_an_instance_just_past_3_percent_fails_naming_it_and_just_within_passes {
    foreach e {0.031 -0.031} {
        chaint::expect [list ch [chaint::row_chain 100.0 300.0 $e 0.0]] "ch driver" $e
        chaint::expect [list ch [chaint::row_chain 300.0 100.0 0.0 $e]] "ch cell" $e
    }
    foreach e {0.029 -0.029} {
        chaint::expect [list ch [chaint::row_chain 100.0 300.0 $e 0.0]] ""
        chaint::expect [list ch [chaint::row_chain 300.0 100.0 0.0 $e]] ""
    }
}

# both instances off by 2.1 % the same way: each within 3 %, the total
# 2.1 % off fails alone; at 1.9 % every row passes
test chain_a_total_just_past_2_percent_fails_alone_with_each_instance_within {
    foreach e {0.021 -0.021} {
        set rows [chaint::expect [list ch [chaint::row_chain 100.0 200.0 $e $e]] "ch total" $e]
        foreach it {driver cell} {
            set r [chaint::row $rows ch $it]
            t::assert {abs([lindex $r 4] - $e) < 1e-9 && [lindex $r 6]} "ch $it: [lindex $r 4] should be $e and pass: $r"
        }
    }
    foreach e {0.019 -0.019} {
        chaint::expect [list ch [chaint::row_chain 100.0 200.0 $e $e]] ""
    }
}

# a converter (90 fJ from VPWR, 10 fJ from VDDL, driver 20 fJ): one supply
# 3.1 % of the converter's 100 fJ off, the other 2 % the other way, so the
# converter is 1.1 % off and the chain 0.9 %; only that supply fails.  At
# 2.9 % every row passes.
test chain_a_converter_supply_just_past_3_percent_of_its_energy_fails_alone {
    foreach {g dp dl} {VDDL -0.020 0.031  VDDL 0.020 -0.031  VPWR 0.031 -0.020  VPWR -0.031 0.020} {
        set rows [chaint::expect [list ls [chaint::ls_chain 20.0 90.0 10.0 $dp $dl]] "ls $g" [expr {$g eq "VPWR" ? $dp : $dl}]]
        set c [chaint::row $rows ls cell]
        t::assert {abs([lindex $c 4] - ($dp + $dl)) < 1e-9} "ls cell: error [lindex $c 4], expected [expr {$dp + $dl}]"
    }
    foreach {dp dl} {-0.020 0.029  0.020 -0.029  0.029 -0.020  -0.029 0.020} {
        chaint::expect [list ls [chaint::ls_chain 20.0 90.0 10.0 $dp $dl]] ""
    }
}

# among four chains (two row chains, two converters) one item 3.1 % off:
# chain::failures holds that chain and item and nothing else
test chain_one_failing_item_among_several_chains_is_the_only_failure {
    set ok [list a [chaint::row_chain 100.0 300.0 0.01 -0.01] \
                 b [chaint::row_chain 50.0 150.0 -0.02 0.012] \
                 c [chaint::ls_chain 20.0 90.0 10.0 0.01 -0.01] \
                 d [chaint::ls_chain 15.0 100.0 5.0 -0.005 0.005]]
    chaint::expect $ok ""
    chaint::expect [dict replace $ok b [chaint::row_chain 50.0 150.0 -0.02 0.031]] "b cell" 0.031
    chaint::expect [dict replace $ok c [chaint::ls_chain 20.0 90.0 10.0 -0.01 0.031]] "c VDDL" 0.031
}

# chain::worst: the row of the largest |error|, whichever order the rows
# come in, a negative error larger than a positive one included
test chain_worst_is_the_largest_error_in_either_order_and_sign {
    set small {a driver 100 101 0.01 0.03 1}
    set large {b driver 100 102 0.02 0.03 1}
    set neg   {c cell 100 95 -0.05 0.03 0}
    set pos   {d cell 100 103 0.03 0.03 1}
    foreach rows [list [list $small $large] [list $large $small]] {
        t::assert {[chain::worst $rows driver] eq $large} "worst driver of ($rows): [chain::worst $rows driver], not $large"
    }
    foreach rows [list [list $neg $pos] [list $pos $neg]] {
        t::assert {[chain::worst $rows cell] eq $neg} "worst cell of ($rows): [chain::worst $rows cell], not $neg"
    }
    # "instance" takes driver and cell; an item takes only its own rows
    set all [list $small $pos $large $neg]
    t::assert {[chain::worst $all instance] eq $neg} "worst instance: [chain::worst $all instance], not $neg"
    t::assert {[chain::worst $all driver] eq $large} "worst driver among cells: [chain::worst $all driver], not $large"
    t::assert {[chain::worst $all total] eq ""} "worst total of rows without one: [chain::worst $all total]"
}

# ---- the OpenSTA log --------------------------------------------------------

# the control: the build's log as it is, read through the same path as the
# damaged ones below; every chain's instances, each total the report row's
# total power x 10 ns, a converter's internal energy split over VPWR and VDDL
test chain_parse_sta_reads_the_real_log {
    set lines [chaint::log_lines]
    lassign [chaint::parse [join $lines "\n"]] code r
    t::assert {$code == 0} "chain::parse_sta fails on the build's own log: $r"
    set chs [chain::of $chaint::corner]
    t::assert {[lsort [dict keys $r]] eq [lsort [dict keys $chs]]} "parsed chains [lsort [dict keys $r]], expected [lsort [dict keys $chs]]"
    foreach {n ch} $chs {
        foreach {role i} [list driver d_$n cell c_$n] {
            set k [chaint::find $lines "^\\s*\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+$i\$"]
            set want [expr {[lindex [lindex $lines $k] 3] * 10e-9 * 1e15}]
            set got [dict get $r $n $role total]
            t::assert {abs($got - $want) <= 1e-9 * $want} "$n $role: total $got fJ, the report's row gives $want fJ"
            set pg [dict get $r $n $role pg]
            set want [expr {[dict get $ch ls] && $role eq "cell" ? {VDDL VPWR} : {VPWR}}]
            t::assert {[lsort [dict keys $pg]] eq $want} "$n $role: internal power on ([dict keys $pg]), expected ($want)"
            set s 0.0
            dict for {g e} $pg { set s [expr {$s + $e}] }
            set in [dict get $r $n $role internal]
            t::assert {abs($s - $in) <= 1e-9 * abs($in)} "$n $role: internal power per supply sums to $s fJ, the report's internal is $in fJ"
        }
    }
}

test chain_parse_sta_fails_on_a_log_cut_before_its_end {
    set lines [chaint::log_lines]
    set end [chaint::find $lines {^chain: end of report$}]
    # cut just before the marker (every row there), and in the middle of
    # the report's rows
    chaint::parse_fails $lines [lrange $lines 0 $end-1] {ended before its report}
    set top [chaint::find $lines {^-{20,}$}]
    chaint::parse_fails $lines [lrange $lines 0 [expr {($top + $end) / 2}]] {ended before its report}
}

test chain_parse_sta_fails_on_a_garbled_internal_power_line {
    set lines [chaint::log_lines]
    set i [chaint::find $lines {^power: internal output c_lsdcvs/}]
    set g [chaint::find [lrange $lines $i end] {^power: A -> }]
    set g [expr {$i + $g}]
    set line [lindex $lines $g]
    t::assert {[regexp {^power: A -> X\s.*\sVPWR$} $line]} "c_lsdcvs's first internal power group: '$line'"
    # its power (the last number) replaced by x, then its energy
    set p [regsub {\S+(\s+\S+)$} $line {x\1}]
    chaint::parse_fails $lines [lreplace $lines $g $g $p] "unparsed OpenSTA trace line '$p'"
    set e [regsub {\S+(\s+\S+\s+\S+)$} $line {x\1}]
    chaint::parse_fails $lines [lreplace $lines $g $g $e] "unparsed OpenSTA trace line '$e'"
}

test chain_parse_sta_fails_on_a_missing_report_row {
    set lines [chaint::log_lines]
    set re {^\s*\S+\s+\S+\s+\S+\s+\S+\s+c_lsnres$}
    set cut [lsearch -all -inline -not -regexp $lines $re]
    t::assert {[llength $cut] == [llength $lines] - 1} "the log has not exactly one report row of c_lsnres"
    chaint::parse_fails $lines $cut {no report_power row for c_lsnres}
}

test chain_parse_sta_fails_on_an_instance_without_traced_internal_power {
    set lines [chaint::log_lines]
    set i [chaint::find $lines {^power: internal output c_clkinv/}]
    set j [expr {$i + [chaint::find [lrange $lines $i end] {^power: switching }]}]
    # c_clkinv's internal power groups taken out, its header kept
    set keep [lrange $lines 0 $i]
    foreach l [lrange $lines $i+1 $j-1] { if {![regexp {^power: A -> } $l]} { lappend keep $l } }
    lappend keep {*}[lrange $lines $j end]
    t::assert {[llength $keep] < [llength $lines]} "c_clkinv has no internal power group in the log"
    chaint::parse_fails $lines $keep {no internal power traced for c_clkinv}
}

# ---- chain::judge's own errors ---------------------------------------------

test chain_judge_fails_on_a_simulated_chain_opensta_lacks {
    set a [chaint::row_chain 100.0 300.0 0.0 0.0]
    set b [chaint::row_chain 50.0 150.0 0.0 0.0]
    set sims [dict create a [lindex $a 0] b [lindex $b 0]]
    # the control: both chains in OpenSTA's figures
    chain::judge $sims [dict create a [lindex $a 1] b [lindex $b 1]]
    set code [catch {chain::judge $sims [dict create a [lindex $a 1]]} msg]
    t::assert {$code == 1} "chain::judge judged a chain OpenSTA has no figures of"
    t::assert {[regexp {^chain b: .*OpenSTA has no such chain} $msg]} "chain::judge failed, not naming chain b's missing OpenSTA figures: $msg"
}

test chain_judge_fails_on_internal_power_booked_to_no_supply_of_a_converter {
    lassign [chaint::ls_chain 20.0 90.0 10.0 0.0 0.0] sim sta
    # the control: VPWR and VDDL only
    chain::judge [dict create ls $sim] [dict create ls $sta]
    dict set sta cell pg VGND 1.0
    set code [catch {chain::judge [dict create ls $sim] [dict create ls $sta]} msg]
    t::assert {$code == 1} "chain::judge took internal power booked to VGND"
    t::assert {[regexp {^chain ls: OpenSTA books the cell's internal power to 'VGND'} $msg]} "chain::judge failed, not naming the supply VGND: $msg"
}

test chain_judge_fails_on_internal_power_booked_to_no_supply_of_a_row_cell_or_driver {
    lassign [chaint::row_chain 100.0 300.0 0.0 0.0] sim sta
    # the control: VPWR only
    chain::judge [dict create r $sim] [dict create r $sta]
    foreach role {driver cell} g {VGND VDDL} {
        set bad $sta
        dict set bad $role pg [dict create $g [dict get $sta $role internal]]
        set code [catch {chain::judge [dict create r $sim] [dict create r $bad]} msg]
        t::assert {$code == 1} "chain::judge took a row chain's $role internal power booked to $g"
        t::assert {[regexp "^chain r: OpenSTA books the $role's internal power to '$g'" $msg]} "chain::judge failed, not naming the $role and $g: $msg"
    }
}

test chain_parse_sta_fails_on_a_trace_line_without_its_supply {
    set lines [chaint::log_lines]
    set i [chaint::find $lines {^power: internal output c_inv/}]
    set g [expr {$i + [chaint::find [lrange $lines $i end] {^power: A -> }]}]
    set line [lindex $lines $g]
    t::assert {[regexp {\sVPWR$} $line]} "c_inv's first internal power group: '$line'"
    set cut [regsub {\s+VPWR$} $line ""]
    chaint::parse_fails $lines [lreplace $lines $g $g $cut] "unparsed OpenSTA trace line '$cut'"
}

test chain_parse_sta_fails_on_a_warning_of_opensta {
    set lines [chaint::log_lines]
    set i [chaint::find $lines {^power: find power }]
    set w "Warning: chains.v line 3, module trimsizer__nokit not found."
    chaint::parse_fails $lines [linsert $lines $i $w] "OpenSTA says '$w'"
}

test chain_parse_sta_fails_on_a_garbled_report_row {
    set lines [chaint::log_lines]
    set i [chaint::find $lines {^\s*\S+\s+\S+\s+\S+\s+\S+\s+c_buf$}]
    set line [lindex $lines $i]
    set bad [regsub {^(\s*)\S+} $line {\1x}]
    chaint::parse_fails $lines [lreplace $lines $i $i $bad] "unparsed report line '$bad'"
}

test chain_sta_rerun_without_out_exits_and_writes_nothing {
    set d [t::scratch chain_sta_noout]
    file copy [chaint::results_path] $d/in.tcl
    file mkdir $d/build/sim
    set out [t::sh -status st env TS_BUILD=$d/build tclsh $::root/sim/chain.tcl -sta $d/in.tcl -libdir $::root/lib]
    t::assert {$st != 0} "sim/chain.tcl -sta without -out exited 0:\n$out"
    t::assert {[string first "-sta needs -out" $out] >= 0} "the message does not ask for -out:\n$out"
    t::assert {![file exists $d/build/sim/chain]} "sim/chain.tcl -sta without -out wrote $d/build/sim/chain"
}

# ---- the command line's -sta path -------------------------------------------

test chain_sta_rerun_without_its_results_file_exits_naming_it {
    set d [t::scratch chain_sta_nofile]
    set out [t::sh -status st tclsh $::root/sim/chain.tcl -sta $d/none.tcl -libdir $::root/lib -out $d/out.tcl]
    t::assert {$st != 0} "sim/chain.tcl -sta on a missing file exited 0:\n$out"
    t::assert {[string first "$d/none.tcl: no results of an earlier run" $out] >= 0} "the message does not name $d/none.tcl:\n$out"
    t::assert {![file exists $d/out.tcl]} "sim/chain.tcl wrote results from no results"
}

test chain_sta_rerun_without_its_liberty_exits_naming_it {
    set d [t::scratch chain_sta_nolib]
    file copy [chaint::results_path] $d/in.tcl
    file mkdir $d/nolib
    set out [t::sh -status st tclsh $::root/sim/chain.tcl -sta $d/in.tcl -libdir $d/nolib -out $d/out.tcl]
    t::assert {$st != 0} "sim/chain.tcl -sta with no Liberty exited 0:\n$out"
    t::assert {[string first "$d/nolib/trimsizer__tt_025C_1v80.lib: no Liberty of corner tt_025C_1v80" $out] >= 0} "the message does not name the missing Liberty:\n$out"
    t::assert {![file exists $d/out.tcl]} "sim/chain.tcl wrote results without a Liberty"
    # the control: the same copy with the committed Liberty runs through
    set out [t::sh -status st tclsh $::root/sim/chain.tcl -sta $d/in.tcl -libdir $::root/lib -out $d/ctl.tcl]
    t::assert {$st == 0} "sim/chain.tcl -sta with lib/ exited $st:\n$out"
    t::assert {[file exists $d/ctl.tcl]} "sim/chain.tcl -sta with lib/ wrote no $d/ctl.tcl:\n$out"
}

# ---- the specification -------------------------------------------------------

test chain_stimulus_load_period_and_limits_are_the_specification {
    foreach {v want} {slew 0.07 load 7 period 10 lim_inst 0.03 lim_total 0.02 lim_supply 0.03} {
        set got [set chain::$v]
        t::assert {[chaint::num $got] && $got == $want} "chain::$v is $got, the specification $want"
    }
    # and they reach the deck: the ramp's 20-80 % time 0.07 ns (its whole
    # 0.07 / 0.6 ns), a rise every 10 ns from the first, a fall 5 ns after
    # each, 7 fF; each time as the deck prints it (6 digits), compared
    # whole
    set d [t::scratch chain_spec_deck]
    set ch [dict get [chain::of $chaint::corner] inv]
    set text [t::read [chain::deck $chaint::corner inv $ch $d]]
    if {![regexp -line {^Cl y 0 (\S+)$} $text -> c]} { set c none }
    t::assert {$c eq [format %.6g 7e-15]} "the deck's load: $c F, not 7 fF"
    t::assert {[regexp -line {^Va a 0 pwl\((.*)\)$} $text -> pwl]} "the deck has no input source"
    set pts [lrange $pwl 2 end]
    t::assert {[llength $pts] % 8 == 0 && [llength $pts] >= 16} "the input's points: $pwl"
    set r [expr {0.07e-9 / 0.6}]
    set t0 [lindex $pts 0]
    set k 0
    foreach {a0 v0 a1 v1 a2 v2 a3 v3} $pts {
        set tr [expr {$t0 + $k * 10e-9}]; set tf [expr {$tr + 5e-9}]
        set want [lmap x [list $tr [expr {$tr + $r}] $tf [expr {$tf + $r}]] {format %.6g $x}]
        t::assert {[list $a0 $a1 $a2 $a3] eq $want} "cycle $k of the input at ($a0 $a1 $a2 $a3) s, expected ($want)"
        t::assert {$v0 == 0 && $v1 == 1.8 && $v2 == 1.8 && $v3 == 0} "cycle $k of the input swings ($v0 $v1 $v2 $v3), not 0 to 1.8 V"
        incr k
    }
}

# one chain per footprint of the tt Liberty's cells (the kit's four row
# families, one per converter topology), each chain's cell of its own
# footprint; every converter family (gen/cells.tcl `family`) among them
test chain_one_chain_per_family_of_the_tt_liberty {
    set cnames [lmap {n d c} $chain::chains {set n}]
    t::assert {[llength $cnames] == [llength [lsort -unique $cnames]]} "chain::chains names a chain twice: $cnames"
    set fps {}; set fams {}
    foreach c [corners::cells $chaint::corner] {
        lappend fps [cells::get $c footprint]
        if {[cells::get $c kind] eq "ls"} { lappend fams [cells::get $c family] }
    }
    set fps [lsort -unique $fps]
    t::assert {[lsort $cnames] eq $fps} "chains ([lsort $cnames]), footprints of the tt Liberty's cells ($fps)"
    foreach w {inv buf clkbuf clkinv} { t::assert {$w in $cnames} "no chain $w" }
    set chs [chain::of $chaint::corner]
    t::assert {[lsort [dict keys $chs]] eq $fps} "chain::of $chaint::corner gives ([lsort [dict keys $chs]]), not one per footprint ($fps)"
    set covered {}
    foreach {n ch} $chs {
        set c [dict get $ch cell]
        t::assert {[cells::get $c footprint] eq $n} "chain $n runs $c, of footprint [cells::get $c footprint]"
        t::assert {[dict get $ch ls] == ([cells::get $c kind] eq "ls")} "chain $n: ls [dict get $ch ls] for a cell of kind [cells::get $c kind]"
        if {[dict get $ch ls]} { lappend covered [cells::get $c family] }
    }
    foreach f [lsort -unique $fams] { t::assert {$f in $covered} "no chain of the converter family $f" }
}

test chain_twin_corners_are_the_row_corners_at_vddl {
    foreach {k want} {tt_025C_1v80 tt_025C_1v26 ss_100C_1v60 ss_100C_1v13} {
        set got [chain::twin $k]
        t::assert {$got eq $want} "chain::twin $k is $got, not $want"
    }
    foreach {n ch} [chain::of $chaint::corner] {
        set want [expr {[dict get $ch ls] ? "tt_025C_1v26" : $chaint::corner}]
        t::assert {[dict get $ch dcorner] eq $want} "chain $n's driver at [dict get $ch dcorner], not $want"
    }
}

# the OpenSTA script of the build's run and the one chain::sta writes now
# (with the committed Liberty, into a scratch folder)
test chain_opensta_script_states_period_slew_load_and_activity {
    set d [t::scratch chain_spec_sta]
    chain::sta $chaint::corner [chain::of $chaint::corner] $::root/lib $d
    foreach p [list [chaint::sta_dir]/chains.tcl $d/chains.tcl] {
        set s [t::read $p]
        foreach re [list {^create_clock -name period -period 10\.0$} {^set_input_transition 0\.07 } {^set_load 0\.007 } \
                        {^set_power_activity -input_ports .* -activity 2 -duty 0\.5$}] {
            t::assert {[regexp -line -- $re $s]} "$p: no line /$re/:\n$s"
        }
    }
}

# ---- the driven edge -------------------------------------------------------

test chain_driven_edge_measured_again_is_the_committed_table {
    set d [t::scratch chain_edge]
    set out [t::sh tclsh $::root/sim/edgeshape.tcl $d]
    set got [dict create]
    foreach l [split $out "\n"] { if {[regexp {^(rise|fall) \{(.*)\}$} $l -> s pts]} { dict set got $s $pts } }
    foreach s {rise fall} {
        t::assert {[dict exists $got $s] && [lmap {x f} [dict get $got $s] {set f}] eq $sim::edge_fractions} "the $s edge of sim/edgeshape.tcl is not at sim::edge_fractions:\n$out"
    }
    set off [chaint::edge_off $got $sim::edge 0.002]
    t::assert {$off eq {}} "the driven edge measured again is off sim::edge (sim/bench.tcl):\n[join $off \n]"
    # a table with one x moved by 0.01 is reported, naming sense and fraction
    foreach {s k dx} {rise 24 0.01 fall 16 -0.01} {
        set bad $sim::edge
        set pts [dict get $bad $s]
        set f [lindex $pts $k+1]
        dict set bad $s [lreplace $pts $k $k [format %.3f [expr {[lindex $pts $k] + $dx}]]]
        set off [chaint::edge_off $got $bad 0.002]
        t::assert {[llength $off] == 1 && [string match "$s at fraction $f: *" [lindex $off 0]]} "a committed $s x at fraction $f moved by $dx: reported ($off)"
    }
}

# ---- the results file of the build's run -------------------------------------

test chain_results_file_of_the_tt_run_is_complete {
    set p [chaint::results_path]
    set r [chaint::results $p]
    t::assert {[dict get $r corner] eq $chaint::corner} "$p: corner [dict get $r corner]"
    set chs [chain::of $chaint::corner]
    set sims [dict get $r sims]; set stas [dict get $r stas]; set rows [dict get $r rows]
    foreach {v x} [list sims $sims stas $stas] {
        t::assert {[lsort [dict keys $x]] eq [lsort [dict keys $chs]]} "$p: $v of ([lsort [dict keys $x]]), chains ([lsort [dict keys $chs]])"
    }
    set lim [dict create driver 0.03 cell 0.03 total 0.02 VPWR 0.03 VDDL 0.03]
    foreach {n ch} $chs {
        set ls [dict get $ch ls]
        # simulated: a VPWR energy per instance, a VDDL one per converter
        foreach role {driver cell} {
            set want [expr {$ls && $role eq "cell" ? {VDDL VPWR} : {VPWR}}]
            set s [dict get $sims $n $role]
            t::assert {[lsort [dict keys $s]] eq $want} "$p: $n $role simulated on ([dict keys $s]), expected ($want)"
            dict for {g e} $s { t::assert {[chaint::num $e] && $e > 0} "$p: $n $role $g simulated '$e'" }
            # OpenSTA: the report's four figures and the internal power per supply
            set ts [dict get $stas $n $role]
            foreach k {internal switching leakage total} { t::assert {[dict exists $ts $k] && [chaint::num [dict get $ts $k]]} "$p: $n $role: OpenSTA's $k missing or no number ($ts)" }
            set sum [expr {[dict get $ts internal] + [dict get $ts switching] + [dict get $ts leakage]}]
            t::assert {abs($sum - [dict get $ts total]) <= 1e-6 * [dict get $ts total]} "$p: $n $role: OpenSTA's figures sum to $sum, its total [dict get $ts total]"
            t::assert {[dict exists $ts pg] && [lsort [dict keys [dict get $ts pg]]] eq $want} "$p: $n $role: OpenSTA's internal power on ([expr {[dict exists $ts pg] ? [dict keys [dict get $ts pg]] : {}}]), expected ($want)"
            dict for {g e} [dict get $ts pg] { t::assert {[chaint::num $e]} "$p: $n $role: OpenSTA's $g internal '$e'" }
        }
        # the rows: each instance, the total, a converter's VPWR and VDDL
        set mine [lmap x $rows {expr {[lindex $x 0] eq $n ? $x : [continue]}}]
        set items [lmap x $mine {lindex $x 1}]
        set want [expr {$ls ? {VDDL VPWR cell driver total} : {cell driver total}}]
        t::assert {[lsort $items] eq $want} "$p: chain $n has rows ($items), expected one each of ($want)"
        foreach x $mine {
            lassign $x - item es et err l ok
            t::assert {[llength $x] == 7 && [chaint::num $es] && [chaint::num $et] && [chaint::num $err]} "$p: row without its numbers: $x"
            t::assert {$l == [dict get $lim $item]} "$p: $n $item judged at limit $l, the specification's is [dict get $lim $item]"
            t::assert {$ok == (abs($err) <= $l)} "$p: $n $item: error $err at limit $l marked ok $ok"
        }
    }
    t::assert {[llength $rows] == [llength [lsort -unique [lmap x $rows {lrange $x 0 1}]]]} "$p: a row twice"
    set extra [lmap x $rows {expr {[dict exists $chs [lindex $x 0]] ? [continue] : $x}}]
    t::assert {$extra eq {}} "$p: rows of no chain of $chaint::corner: $extra"
    # the rows are chain::judge's on the file's own figures
    set again [chain::judge $sims $stas]
    t::assert {[llength $again] == [llength $rows]} "$p: [llength $rows] rows, chain::judge gives [llength $again] on its figures"
    foreach a $again b $rows {
        t::assert {[lrange $a 0 1] eq [lrange $b 0 1] && [lindex $a 6] == [lindex $b 6] && abs([lindex $a 4] - [lindex $b 4]) < 1e-12} "$p: row ($b), chain::judge on its figures gives ($a)"
    }
}
