# Post-layout bench of the cells of one kind (row cells, or converters): the
# Magic extraction with parasitic capacitance of every cell, at each corner,
# in one ngspice session per corner.  Checks the logic function against the
# Verilog model and the output swing (within 5% of VDDH, from a VDDL input
# for converters), and keeps every figure for the reports.
#
#   tclsh sim/postlayout.tcl row|ls [corner ...] [-report corner ...]
#       (default corners: row tt ss; ls tt ss)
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
foreach a [lrange $argv 1 end] {
    if {$a eq "-report"} { set rep 1; continue }
    lappend corners $a
    if {$rep} { lappend report_only $a }
}
if {![llength $corners]} { set corners {tt ss} }
foreach c $corners {
    if {[catch {sim::corner $c} err]} { puts stderr "ERROR: $err"; exit 2 }
}
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names $kind]}]
# the period: long enough for the slowest cell of the kind to settle
set T [expr {$kind eq "row" ? 2e-9 : 10e-9}]
set tag ${kind}cells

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
        lappend insts [fn::inst $root $c $nl]
    }
    set r [sim::run $corner $insts $out $tag $T]
    set res [dict create]
    set i 0
    foreach c $cell_list {
        foreach L $sim::loads {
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
