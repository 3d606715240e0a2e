# The well plan's measurement: the DCVS converters put their VDDL pfet (the
# input inverter's) in the cell's VDDH well, so its body sits at VPB = 1.8 V
# over a 1.26 V source.  The alternative, a VDDL well of its own, removes
# that body bias.  This bench measures what the bias costs: the extracted
# netlist as built, and the same netlist with that pfet's body moved to VDDL
# (the only difference a VDDL well would make to the devices), at tt.
#   tclsh sim/wellplan.tcl        -> <build>/sim/wellplan.tcl
set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl
set out $build/sim/wellplan
file mkdir $out
set insts {}
set names {}
foreach c [cells::names ls] {
    if {[cells::get $c topology] ne "lsdcvs"} continue
    set src $build/pex/$c.spice
    set f [open $src]; set text [read $f]; close $f
    # the pfet with VDDL on a diffusion terminal: its body (4th node) to VDDL
    # (nodes of the R and C extraction are <net>.t<i>: compared by net)
    set n 0
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+VPB(\.t\d+)?\s+(sky130_fd_pr__pfet_01v8(?:_hvt|_lvt)?\s.*)$} $line -> x d g s - rest]
            && ([regexp {^VDDL(\.t\d+)?$} $d] || [regexp {^VDDL(\.t\d+)?$} $s])} {
            set line "$x $d $g $s VDDL $rest"
            incr n
        }
        lappend lines [string map [list "subckt $c " "subckt ${c}__vddlwell "] $line]
    }
    if {$n == 0} { puts stderr "ERROR: $src: no VDDL pfet found"; exit 1 }
    set alt $out/${c}__vddlwell.spice
    set f [open $alt w]; puts $f [join $lines "\n"]; close $f
    lappend insts [fn::inst $root $c $src]
    set i [fn::inst $root $c $alt]
    dict set i cell ${c}__vddlwell
    lappend insts $i
    lappend names $c
}
set r [sim::run tt $insts $out wellplan 10e-9]
set res [dict create]
set i 0
foreach c $names {
    dict set res $c vddh_well [dict get $r $i]
    dict set res $c vddl_well [dict get $r [expr {$i + 1}]]
    incr i 2
}
set f [open $build/sim/wellplan.tcl w]; puts $f "set wellplan {$res}"; close $f
puts "wellplan: [llength $names] cells measured"
