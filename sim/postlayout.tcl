# Post-layout bench of the cells of one kind (row cells, or converters): the
# Magic extraction of every cell (build/pex: parasitic R and C), at each corner,
# in one ngspice session per corner.  Checks the logic function against the
# Verilog model and the output swing (within 5% of the corner's VDDH, from
# the corner's VDDL input for converters), and keeps every figure for the
# reports.
#
#   tclsh sim/postlayout.tcl row|ls [-part] [corner ...]
#       (default: every corner of char/corners.tcl that holds the kind, each
#       under its short name where it has one: tt, ss, ss_m40)
#   tclsh sim/postlayout.tcl row|ls -collect
#       the check file of every corner, from the per-corner check files
#   tclsh sim/postlayout.tcl row|ls <corner ...> [-slew ps] [-loads {tag ...}] [-period ns]
# -slew: the input slew (20-80 %) in ps instead of the conventions' 50 ps;
# -loads: the loads instead of 5 and 10 fF, each a number (fF) or foN: N
#   times the cell's own input capacitance as the 50 ps bench measured it
#   at tt (<build>/sim/<kind>cells.tt.tcl, run that first); each result
#   then also holds load_fF.  Use another TS_OUT for such runs.
# -period: the stimulus period in ns instead of the corner's: long enough
#   for the slowest output to settle before the next input edge.
# -part: write the per-corner files only (make runs one process per kind
# and corner, in parallel under make -j, then -collect).
# Every corner is a pass mark.  A cell that gen/cells.tcl marks not released
# (release 0) is simulated and checked like the others; its failures are
# written FAIL too, but do not fail the run: they are rows of the goal
# corner_function (reports/goals.tcl), the list of figures not yet met.
# environment: TS_ROOT, TS_BUILD, TS_CELLS, TS_PEX (netlist directory,
#   default <build>/pex), TS_OUT (default <build>/sim)
# Writes <out>/<kind>cells.<corner>.tcl (set res {cell {L {measure value}}})
# <out>/<kind>cells.<corner>.check.txt and <out>/<kind>cells.check.txt (the
# corners of the run, or of -collect), one line per cell and corner:
#   <cell> <corner> PASS|FAIL <reason>
# Exit status 1 when any released cell fails.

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
set args [lrange $argv 1 end]
set part [expr {[lindex $args 0] eq "-part"}]
set collect [expr {[lindex $args 0] eq "-collect"}]
if {$part || $collect} { set args [lrange $args 1 end] }
set corners {}
set load_tags {}
set period ""
for {set k 0} {$k < [llength $args]} {incr k} {
    set a [lindex $args $k]
    if {$a eq "-slew"} {
        set v [lindex $args [incr k]]
        if {![string is double -strict $v] || $v <= 0 || $v > 2000} {
            puts stderr "ERROR: sim/postlayout.tcl: -slew '$v' is not a slew in ps (0..2000)"
            exit 2
        }
        set sim::slew [expr {$v * 1e-12}]
        continue
    }
    if {$a eq "-period"} {
        set period [lindex $args [incr k]]
        if {![string is double -strict $period] || $period < 1 || $period > 100} {
            puts stderr "ERROR: sim/postlayout.tcl: -period '$period' is not a period in ns (1..100)"
            exit 2
        }
        continue
    }
    if {$a eq "-loads"} {
        set load_tags [lindex $args [incr k]]
        foreach t $load_tags {
            if {![regexp {^fo[0-9]+$} $t] && !([string is double -strict $t] && $t > 0)} {
                puts stderr "ERROR: sim/postlayout.tcl: -loads: '$t' is neither a load in fF nor foN"
                exit 2
            }
        }
        continue
    }
    lappend corners $a
}
if {![llength $corners]} {
    set short [dict create]
    dict for {a k} $corners::alias { dict set short $k $a }
    foreach k [corners::checks $kind] {
        lappend corners [expr {[dict exists $short $k] ? [dict get $short $k] : $k}]
    }
}
foreach c $corners {
    if {[catch {sim::corner $c} err]} { puts stderr "ERROR: $err"; exit 2 }
    if {$kind ni [corners::get $c kinds]} {
        puts stderr "ERROR: corner $c holds no $kind cells (char/corners.tcl kinds)"
        exit 2
    }
}
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names $kind]}]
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
if {$collect} {
    set text ""
    foreach corner $corners {
        set p $out/$tag.$corner.check.txt
        if {![file exists $p]} { puts stderr "ERROR: $p missing (sim/postlayout.tcl $kind -part $corner)"; exit 1 }
        set f [open $p]; append text [read $f]; close $f
    }
    set f [open $out/$tag.check.txt w]; puts -nonewline $f $text; close $f
    puts "sim $tag: [llength $corners] corners collected in $out/$tag.check.txt"
    exit 0
}
set lines {}
set fails 0
set unrel 0
set t00 [tpl::ms]
foreach corner $corners {
    set t0 [tpl::ms]
    set insts {}
    set clist [lmap c $cell_list {expr {[corners::checks_cell $corner $c] ? $c : [continue]}}]
    foreach c $clist {
        # the corner's extraction (char/corners.tcl pex_view), unless TS_PEX names one
        set nl [expr {[info exists env(TS_PEX)] ? $pex : "$build/[corners::pex_view $corner]"}]/$c.spice
        if {![file exists $nl]} {
            puts stderr "ERROR: cell $c: no extracted netlist $nl (run make cells)"
            exit 1
        }
        set in [fn::inst $root $c $nl $corner]
        if {[llength $load_tags]} { dict set in loads [loads_of $c] }
        lappend insts $in
    }
    # the period: long enough for the slowest cell of the kind to settle.
    # A cell with a period of its own at the corner (gen/cells.tcl
    # period_vmin) runs in a session of its own, with the step its period
    # needs (sim::tmax_of); the others in one session as before.
    set T0 [expr {$period ne "" ? $period * 1e-9 : [corners::period $corner $kind]}]
    set groups [dict create]
    foreach c $clist in $insts {
        dict lappend groups [expr {$period ne "" ? $T0 : [corners::period $corner $kind $c]}] $c $in
    }
    set byc [dict create]
    dict for {T members} $groups {
        set gtag [expr {$T == $T0 ? $tag : "${tag}_[format %g [expr {$T * 1e9}]]ns"}]
        set sim::tmax [sim::tmax_of $T]
        set r [sim::run $corner [dict values $members] $out $gtag $T]
        set sim::tmax ""
        set i 0
        foreach c [dict keys $members] { dict set byc $c [dict get $r $i]; incr i }
    }
    set res [dict create]
    set cl {}
    foreach c $clist {
        foreach L [dict keys [dict get $byc $c]] {
            dict set res $c $L [dict get $byc $c $L]
        }
        set why [fn::check $root $c [dict get $res $c] [sim::vdd $corner]]
        if {$why eq ""} {
            lappend cl "$c $corner PASS"
        } else {
            lappend cl "$c $corner FAIL $why"
            if {[cells::released $c]} {
                incr fails
                puts "FAIL $c at $corner: [lindex [split $why ";"] 0]"
            } else {
                incr unrel
                puts "fails $c at $corner (not released; goal corner_function): [lindex [split $why ";"] 0]"
            }
        }
    }
    set f [open $out/$tag.$corner.tcl w]
    puts $f "set res {$res}"
    close $f
    set f [open $out/$tag.$corner.check.txt w]
    puts $f [join $cl \n]
    close $f
    lappend lines {*}$cl
    puts "sim $tag $corner: [llength $clist] cells, [expr {[tpl::ms] - $t0}] ms"
}
if {!$part} {
    set f [open $out/$tag.check.txt w]
    puts $f [join $lines \n]
    close $f
}
puts "sim $tag: [llength $corners] corners, $fails failed, $unrel failures of cells not released, [expr {([tpl::ms] - $t00) / 1000.0}] s"
exit [expr {$fails > 0}]
