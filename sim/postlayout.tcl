# Post-layout bench of the cells of one kind (row cells, or converters): the
# Magic extraction of each cell (build/pex: parasitic R and C; build/pexc
# at the corners char/corners.tcl runs on C only), at each corner, one
# ngspice session per cell and corner, each in a run folder of its own.
# Checks the logic function against the Verilog model and the output swing
# (within 5% of the corner's VDDH, from the corner's VDDL input for
# converters), and keeps every figure for the reports.
#
#   tclsh sim/postlayout.tcl -cell <corner> <cell>
#       one cell at one corner (make runs one such job per cell and corner,
#       in parallel under make -j): <out>/cell/<corner>/<cell>.tcl
#   tclsh sim/postlayout.tcl row|ls -collect ci|signoff|all|<corner ...>
#       the per-corner and the kind's check files from the per-cell files
#       of a set of corners (char/corners.tcl checks_in) or of the named
#       corners
#   tclsh sim/postlayout.tcl row|ls <corner ...> [-slew ps] [-loads {tag ...}] [-period ns]
#       every cell of the kind at the named corners, one session per cell
#       in turn (the reports' extra points, the tests)
# Corners are named as char/corners.tcl names them or by their short names
# (tt, ss, ss_m40); the files use the short names.
# -slew: the input slew (20-80 %) in ps instead of the conventions' 50 ps;
# -loads: the loads instead of 5 and 10 fF, each a number (fF) or foN: N
#   times the cell's own input capacitance as the 50 ps bench measured it
#   at tt (<build>/sim/<kind>cells.tt.tcl, run that first); each result
#   then also holds load_fF.  Use another TS_OUT for such runs.
# -period: the stimulus period in ns instead of the corner's: long enough
#   for the slowest output to settle before the next input edge.
# Every corner is a pass mark.  A cell that gen/cells.tcl marks not released
# (release 0) is simulated and checked like the others; its failures are
# written FAIL too, but do not fail the run: they are rows of the goal
# corner_function (reports/goals.tcl), the list of figures not yet met.
# environment: TS_ROOT, TS_BUILD, TS_CELLS, TS_PEX (netlist directory,
#   default <build>/pex), TS_OUT (default <build>/sim)
# Writes <out>/<kind>cells.<corner>.tcl (set res {cell {L {measure value}}})
# <out>/<kind>cells.<corner>.check.txt and <out>/<kind>cells.check.txt (the
# corners of the run, or of -collect ci; -collect signoff writes
# <kind>cells.signoff.check.txt), one line per cell and corner:
#   <cell> <corner> PASS|FAIL <reason>
# Exit status 1 when any released cell fails (-cell: only when the cell
# could not be simulated; its verdict is judged where it is collected).

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set pex   [expr {[info exists env(TS_PEX)] ? $env(TS_PEX) : "$build/pex"}]
set out   [expr {[info exists env(TS_OUT)] ? $env(TS_OUT) : "$build/sim"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl

set t00 [tpl::ms]
set single ""
if {[lindex $argv 0] eq "-cell"} {
    if {[llength $argv] != 3} { puts stderr "usage: tclsh sim/postlayout.tcl -cell <corner> <cell>"; exit 2 }
    lassign $argv - corner c
    if {[catch {sim::corner $corner} err]} { puts stderr "ERROR: sim/postlayout.tcl: $err"; exit 2 }
    if {$c ni [cells::names]} { puts stderr "ERROR: sim/postlayout.tcl: no cell '$c' (gen/cells.tcl)"; exit 2 }
    set single $c
    set kind [cells::get $c kind]
    set argv [list $kind [corners::short $corner]]
    if {![corners::checks_cell $corner $c]} {
        puts stderr "ERROR: sim/postlayout.tcl: cell $c is not checked at $corner (char/corners.tcl)"
        exit 2
    }
}
set kind [lindex $argv 0]
if {$kind ni {row ls}} {
    puts stderr "ERROR: sim/postlayout.tcl: kind '$kind' is not row or ls"
    exit 2
}
set args [lrange $argv 1 end]
set collect [expr {[lindex $args 0] eq "-collect"}]
# the kind's check file of a collection: <tag>.check.txt (the CI corners,
# or named ones), <tag>.<set>.check.txt for the signoff or all set
set setname ""
if {$collect} { set args [lrange $args 1 end] }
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
    if {$collect && $a in {ci signoff all}} {
        lappend corners {*}[lmap x [corners::checks_in $a $kind] {corners::short $x}]
        if {$a ne "ci"} { set setname $a }
        continue
    }
    lappend corners $a
}
if {![llength $corners]} {
    puts stderr "ERROR: sim/postlayout.tcl $kind: no corner named (usage in the file's header)"
    exit 2
}
foreach c $corners {
    if {[catch {sim::corner $c} err]} { puts stderr "ERROR: $err"; exit 2 }
    if {$kind ni [corners::get $c kinds]} {
        puts stderr "ERROR: corner $c holds no $kind cells (char/corners.tcl kinds)"
        exit 2
    }
}
set cell_list [expr {$single ne "" ? [list $single] : [info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names $kind]}]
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

proc write_file {p text} {
    file mkdir [file dirname $p]
    set f [open $p.tmp w]; puts $f $text; close $f
    file rename -force $p.tmp $p
}

file mkdir $out
if {$collect} {
    # the per-cell files (-cell) of each corner, merged
    set lines {}
    foreach corner $corners {
        set kn [corners::short $corner]
        set res [dict create]
        set cl {}
        foreach c $cell_list {
            if {![corners::checks_cell $corner $c]} continue
            set p $out/cell/$kn/$c.tcl
            if {![file exists $p]} { puts stderr "ERROR: cell $c at $kn: $p missing (sim/postlayout.tcl -cell $kn $c)"; exit 1 }
            unset -nocomplain cres check
            source $p
            if {![info exists cres] || ![info exists check] || [lindex $check 0] ne $c} {
                puts stderr "ERROR: cell $c at $kn: $p holds no result of $c"
                exit 1
            }
            dict set res $c $cres
            lappend cl $check
        }
        write_file $out/$tag.$kn.tcl "set res {$res}"
        write_file $out/$tag.$kn.check.txt [join $cl \n]
        lappend lines {*}$cl
    }
    set cf $out/$tag[expr {$setname ne "" ? ".$setname" : ""}].check.txt
    write_file $cf [join $lines \n]
    puts "sim $tag: [llength $corners] corners collected in $cf"
    # a released cell that fails stops the run
    set fails [lmap l $lines {expr {[lindex $l 2] eq "FAIL" && [cells::released [lindex $l 0]] ? $l : [continue]}}]
    foreach l $fails { puts "FAIL $l" }
    exit [expr {[llength $fails] > 0}]
}

# One cell at one corner in a session of its own, in its own run folder:
# {res line}, res the bench's figures per load, line the check line
proc run_cell {corner c} {
    global root build pex out period tag load_tags env
    # the corner's extraction (char/corners.tcl pex_view), unless TS_PEX names one
    set nl [expr {[info exists env(TS_PEX)] ? $pex : "$build/[corners::pex_view $corner]"}]/$c.spice
    if {![file exists $nl]} {
        puts stderr "ERROR: cell $c: no extracted netlist $nl (run make cells)"
        exit 1
    }
    set in [fn::inst $root $c $nl $corner]
    if {[llength $load_tags]} { dict set in loads [loads_of $c] }
    # the period: the corner's for the kind, or the cell's own at the
    # corner (gen/cells.tcl period_vmin), with the step it needs
    # (sim::tmax_of)
    set T [expr {$period ne "" ? $period * 1e-9 : [corners::period $corner [cells::get $c kind] $c]}]
    set sim::tmax [sim::tmax_of $T]
    set r [sim::run $corner [list $in] $out/run/$corner/$c $tag $T]
    set sim::tmax ""
    set res [dict get $r 0]
    set why [fn::check $root $c $res [sim::vdd $corner]]
    return [list $res [expr {$why eq "" ? "$c $corner PASS" : "$c $corner FAIL $why"}]]
}

set lines {}
set fails 0
set unrel 0
foreach corner [lmap x $corners {corners::short $x}] {
    set t0 [tpl::ms]
    set clist [lmap c $cell_list {expr {[corners::checks_cell $corner $c] ? $c : [continue]}}]
    set res [dict create]
    set cl {}
    foreach c $clist {
        lassign [run_cell $corner $c] r line
        dict set res $c $r
        lappend cl $line
        if {[lindex $line 2] eq "FAIL"} {
            set why [lrange $line 3 end]
            if {[cells::released $c]} {
                incr fails
                puts "FAIL $c at $corner: [lindex [split $why ";"] 0]"
            } else {
                incr unrel
                puts "fails $c at $corner (not released; goal corner_function): [lindex [split $why ";"] 0]"
            }
        }
        if {$single ne ""} {
            write_file $out/cell/$corner/$c.tcl "set cres {$r}\nset check {$line}"
        }
    }
    if {$single eq ""} {
        write_file $out/$tag.$corner.tcl "set res {$res}"
        write_file $out/$tag.$corner.check.txt [join $cl \n]
    }
    lappend lines {*}$cl
    puts "sim $tag $corner: [llength $clist] cells, [expr {[tpl::ms] - $t0}] ms"
}
if {$single eq ""} {
    write_file $out/$tag.check.txt [join $lines \n]
}
puts "sim $tag: [llength $corners] corners, [llength $cell_list] cells, $fails failed, $unrel failures of cells not released, [expr {([tpl::ms] - $t00) / 1000.0}] s"
# -cell: the verdict is written; -collect judges it
exit [expr {$single eq "" && $fails > 0}]
