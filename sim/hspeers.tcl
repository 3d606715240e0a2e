# The row cells' sky130hs peers on our own bench: each peer's GDS (the
# platform's) extracted by Magic as ours are (parasitic R and C,
# sim/kitls_extract.tcl) and simulated by sim/bench.tcl at tt, 5 and 10 fF,
# 50 ps.  reports/rowcells.md sets it beside the peer's Liberty: what our
# bench and extraction say of the peer's own layout.
#   tclsh sim/hspeers.tcl        -> <build>/sim/hspeers.tcl (set res {peer {L {...}}})
# environment: TS_ROOT, TS_BUILD, FLOW_HOME, PDK_ROOT
set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl

set out $build/hspeers
file mkdir $out
set t0 [tpl::ms]
set peers [lsort -unique [lmap c [cells::names row] {cells::get $c peer}]]
foreach p $peers { file delete -force $out/$p.spice }
source $root/gen/magicrun.tcl
if {[catch {magicrun::run sim/kitls_extract.tcl $out -log $out/extract.log \
                -env [list TS_KITLS_OUT @OUT@ TS_KITLS_CELLS $peers \
                          TS_KITLS_GDS $env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds]} err]} {
    puts stderr "ERROR: the sky130hs peers: $err"
    exit 1
}
# the instances: pins by name (the platform's order), function as our cell's
set roles {A A X Y Y Y VPWR VPWR VGND VGND VPB VPB VNB VNB}
set insts {}
set cell_of [dict create]
foreach c [cells::names row] { dict set cell_of [cells::get $c peer] $c }
foreach p $peers {
    set nl $out/$p.spice
    set f [open $nl]; set text [read $f]; close $f
    if {![regexp -line "^\\.subckt $p (.*)\$" $text -> pins]} { puts stderr "ERROR: $nl: no .subckt $p"; exit 1 }
    set pr {}
    foreach n $pins {
        if {![dict exists $roles $n]} { puts stderr "ERROR: $nl: pin $n of $p has no bench role"; exit 1 }
        lappend pr [dict get $roles $n]
    }
    set in [fn::inst $root [dict get $cell_of $p] $nl]
    dict set in cell $p
    dict set in pins $pr
    lappend insts $in
}
set r [sim::run tt $insts $out/sim hspeers]
set res [dict create]
set i 0
foreach p $peers {
    dict set res $p [dict get $r $i]
    set why [fn::check $root [dict get $cell_of $p] [dict get $r $i] $sim::vddh]
    if {$why ne ""} { puts stderr "ERROR: peer $p on the bench: $why"; exit 1 }
    incr i
}
file mkdir $build/sim
set f [open $build/sim/hspeers.tcl w]; puts $f "set res {$res}"; close $f
puts "hspeers: [llength $peers] sky130hs cells extracted and simulated, [expr {[tpl::ms] - $t0}] ms"
