# The VDDL sweep: every up-converter (and the kit's level shifter, from a
# Magic extraction of its GDS) from a VDDL input at one corner and one VDDL,
# on the extracted layout, with the bench (sim/bench.tcl); VDDH 1.80 V.
# One ngspice session per corner and VDDL (make runs them in parallel).
#
#   tclsh sim/vddl.tcl <corner> <vddl>
# environment: TS_ROOT, TS_BUILD, TS_PEX (default <build>/pex)
# Reads build/kitls/pex/<kit cell>__pex.spice (make sim).
# Writes build/vddl/<corner>_<vddl>.tcl:
#   set res {cell {converts 0|1 why ... L {measures}}}
#
# The bench period grows as VDDL falls (an nfet gated at 0.5 V at -40 C
# gives nanoamperes): sweep::period.  A converter "converts" when the
# function check of sim/function.tcl passes: the model's logic and full
# swing (within 5 % of 0..VDDH) at 5 and 10 fF, every delay measured.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set pex   [expr {[info exists env(TS_PEX)] ? $env(TS_PEX) : "$build/pex"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl

namespace eval sweep {
    # the sweep's VDDL points (V) and corners (char/corners.tcl): the one
    # list make and the report read (tclsh sim/vddl.tcl -points / -corners)
    variable vddls   {1.26 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4}
    variable corners $corners::sweep
    variable kit     {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4}
}
# bench period (s) at a VDDL: an edge must settle within half a period.
# Below 0.8 V the period stays at 1 us: a converter that needs more than
# 500 ns for an edge is reported as not converting (the bench's leakage
# windows need steps of 30 ps or less, and a 10 us period at that step costs
# half an hour per session)
proc sweep::period {v} {
    if {$v >= 1.0} { return 20e-9 }
    if {$v >= 0.8} { return 100e-9 }
    return 1e-6
}

if {[lindex $argv 0] eq "-points"}  { puts $sweep::vddls; exit 0 }
if {[lindex $argv 0] eq "-corners"} { puts $sweep::corners; exit 0 }
if {[llength $argv] != 2} { puts stderr "usage: tclsh sim/vddl.tcl <corner> <vddl>"; exit 2 }
lassign $argv corner v
if {[catch {sim::corner $corner} err]} { puts stderr "ERROR: sim/vddl.tcl: $err"; exit 2 }
if {![string is double -strict $v] || $v <= 0 || $v > $sim::vddh} {
    puts stderr "ERROR: sim/vddl.tcl: vddl '$v' is not a voltage in (0, $sim::vddh] V"
    exit 2
}

set t0 [tpl::ms]
set insts {}
set names {}
foreach c [cells::names ls] {
    set nl $pex/$c.spice
    if {![file exists $nl]} { puts stderr "ERROR: cell $c: no extracted netlist $nl (run make cells)"; exit 1 }
    set in [fn::inst $root $c $nl]
    dict set in vin $v
    dict set in vddl $v
    lappend insts $in
    lappend names $c
}
foreach k $sweep::kit {
    set nl $build/kitls/pex/${k}__pex.spice
    if {![file exists $nl]} { puts stderr "ERROR: $nl: no extraction of the kit's $k (run make sim)"; exit 1 }
    lappend insts [dict create cell ${k}__pex netlist $nl pins [sim::subckt_pins $nl ${k}__pex] \
                       inv 0 vin $v vddl $v kit 1]
    lappend names $k
}
set out $build/vddl
file mkdir $out
set tag vddl_[string map {. p} $v]
# the largest step scales with the period (the edges are resolved by the
# truncation-error control; at 1.26 V tt every delay agrees with the 1 ps
# bench within 0.2 ps), and stays within the bench's 130 ps leakage windows
set sim::tmax [expr {min([sweep::period $v] / 4000.0, 30e-12)}]
# each session in a run folder of its own (make -j runs them side by side)
set r [sim::run $corner $insts $out/run/${corner}_$v $tag [sweep::period $v]]
set res [dict create]
set i 0
set nconv 0
foreach c $names {
    set g [dict create]
    foreach L $sim::loads { dict set g $L [dict get $r $i $L] }
    # the kit's cell has no Verilog model of ours: it is a buffer
    set model [expr {[string match sky130_* $c] ? "trimsizer__lsdcvs_1" : $c}]
    set why [fn::check $root $model $g $sim::vddh]
    dict set res $c [dict merge $g [dict create converts [expr {$why eq ""}] why $why]]
    if {$why eq ""} { incr nconv }
    incr i
}
set f [open $out/${corner}_$v.tcl.tmp w]
puts $f "set res {$res}"
close $f
file rename -force $out/${corner}_$v.tcl.tmp $out/${corner}_$v.tcl
puts "vddl $corner $v V: $nconv of [llength $names] convert, [expr {([tpl::ms] - $t0) / 1000.0}] s"
