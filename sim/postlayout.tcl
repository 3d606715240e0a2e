# Post-layout bench of the cells of one kind (row cells, or converters): the
# Magic extraction of every cell (build/pex: parasitic R and C), at each corner,
# in one ngspice session per corner.  Checks the logic function against the
# Verilog model and the output swing (within 5% of VDDH, from a VDDL input
# for converters), and keeps every figure for the reports.
#
#   tclsh sim/postlayout.tcl row|ls [corner ...] [-report corner ...]
#           [-slew ps] [-loads {tag ...}] [-period ns]
#       (default corners: row tt ss; ls tt ss)
# -slew: the input slew (20-80 %) in ps instead of the conventions' 50 ps;
# -loads: the loads instead of 5 and 10 fF, each a number (fF) or foN: N
#   times the cell's own input capacitance as the 50 ps bench measured it
#   at tt (<build>/sim/<kind>cells.tt.tcl, run that first); each result
#   then also holds load_fF.  Use another TS_OUT for such runs.
# -period: the stimulus period in ns (default row 2, ls 10): long enough
#   for the slowest output to settle before the next input edge.
# Corners after -report are simulated and written like the others, but their
# function/swing result is reported only (the conventions ask converters to be
# reported at ss -40 C; the pass marks are tt and ss).
# environment: TS_ROOT, TS_BUILD, TS_CELLS, TS_PEX (netlist directory,
#   default <build>/pex), TS_OUT (default <build>/sim)
# Writes <out>/<kind>cells.<corner>.tcl (set res {cell {L {measure value}}})
# and <out>/<kind>cells.check.txt, one line per cell and corner:
#   <cell> <corner> PASS|FAIL <reason>
# Exit status 1 when any check fails.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set pex   [expr {[info exists env(TS_PEX)] ? $env(TS_PEX) : "$build/pex"}]
set out   [expr {[info exists env(TS_OUT)] ? $env(TS_OUT) : "$build/sim"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl

set kind [lindex $argv 0]
if {$kind ni {row ls}} {
    puts stderr "ERROR: sim/postlayout.tcl: kind '$kind' is not row or ls"
    exit 2
}
set corners {}
set report_only {}
set rep 0
set load_tags {}
set period ""
for {set k 1} {$k < [llength $argv]} {incr k} {
    set a [lindex $argv $k]
    if {$a eq "-report"} { set rep 1; continue }
    if {$a eq "-slew"} {
        set v [lindex $argv [incr k]]
        if {![string is double -strict $v] || $v <= 0 || $v > 2000} {
            puts stderr "ERROR: sim/postlayout.tcl: -slew '$v' is not a slew in ps (0..2000)"
            exit 2
        }
        set sim::slew [expr {$v * 1e-12}]
        continue
    }
    if {$a eq "-period"} {
        set period [lindex $argv [incr k]]
        if {![string is double -strict $period] || $period < 1 || $period > 100} {
            puts stderr "ERROR: sim/postlayout.tcl: -period '$period' is not a period in ns (1..100)"
            exit 2
        }
        continue
    }
    if {$a eq "-loads"} {
        set load_tags [lindex $argv [incr k]]
        foreach t $load_tags {
            if {![regexp {^fo[0-9]+$} $t] && !([string is double -strict $t] && $t > 0)} {
                puts stderr "ERROR: sim/postlayout.tcl: -loads: '$t' is neither a load in fF nor foN"
                exit 2
            }
        }
        continue
    }
    lappend corners $a
    if {$rep} { lappend report_only $a }
}
if {![llength $corners]} { set corners {tt ss} }
foreach c $corners {
    if {[catch {sim::corner $c} err]} { puts stderr "ERROR: $err"; exit 2 }
}
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names $kind]}]
# the period: long enough for the slowest cell of the kind to settle
set T [expr {$period ne "" ? $period * 1e-9 : $kind eq "row" ? 2e-9 : 10e-9}]
set tag ${kind}cells

# the loads of a cell for -loads: {tag fF ...}
proc loads_of {c} {
    global build kind load_tags
    set o {}
    foreach t $load_tags {
        if {[regexp {^fo([0-9]+)$} $t -> n]} {
            set p $build/sim/${kind}cells.tt.tcl
            if {![file exists $p]} { puts stderr "ERROR: cell $c: -loads $t needs $p (run the 50 ps bench first)"; exit 1 }
            source $p
            if {![dict exists $res $c]} { puts stderr "ERROR: cell $c: not in $p"; exit 1 }
            set cin [dict get [lindex [dict values [dict get $res $c]] 0] cin]
            lappend o $t [format %.2f [expr {$n * $cin * 1e15}]]
        } else {
            lappend o $t $t
        }
    }
    return $o
}

file mkdir $out
set chk [open $out/$tag.check.txt w]
set fails 0
foreach corner $corners {
    set t0 [tpl::ms]
    set insts {}
    foreach c $cell_list {
        set nl $pex/$c.spice
        if {![file exists $nl]} {
            puts stderr "ERROR: cell $c: no extracted netlist $nl (run make cells)"
            exit 1
        }
        set in [fn::inst $root $c $nl]
        if {[llength $load_tags]} { dict set in loads [loads_of $c] }
        lappend insts $in
    }
    set r [sim::run $corner $insts $out $tag $T]
    set res [dict create]
    set i 0
    foreach c $cell_list {
        foreach L [dict keys [dict get $r $i]] {
            dict set res $c $L [dict get $r $i $L]
        }
        set why [fn::check $root $c [dict get $res $c] $sim::vddh]
        if {$why eq ""} {
            puts $chk "$c $corner PASS"
        } elseif {$corner in $report_only} {
            puts $chk "$c $corner REPORT $why"
        } else {
            puts $chk "$c $corner FAIL $why"
            incr fails
        }
        incr i
    }
    set f [open $out/$tag.$corner.tcl w]
    puts $f "set res {$res}"
    close $f
    puts "sim $tag $corner: [llength $cell_list] cells, [expr {[tpl::ms] - $t0}] ms"
}
close $chk
puts "sim $tag: $fails failed"
exit [expr {$fails > 0}]
