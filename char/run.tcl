# Characterise cells at one corner, one ngspice session per cell (make runs
# one process per cell and corner, in parallel under make -j).
#
#   tclsh char/run.tcl <corner> <cell> ...
# environment: TS_ROOT, TS_BUILD, TS_PEX (netlists, default <build>/pex)
# Writes <build>/char/<corner>/<cell>.tcl (set res {...}, see char::run);
# the decks and logs in <build>/char/<corner>/run/<cell>/.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set pex   [expr {[info exists env(TS_PEX)] ? $env(TS_PEX) : "$build/pex"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl
source $root/char/corners.tcl
source $root/char/char.tcl

if {[llength $argv] < 2} { puts stderr "usage: tclsh char/run.tcl <corner> <cell> ..."; exit 2 }
set corner [lindex $argv 0]
corners::get $corner
foreach c [lrange $argv 1 end] {
    if {$c ni [corners::cells $corner]} {
        puts stderr "ERROR: cell $c is not characterised at $corner (char/corners.tcl kinds)"
        exit 1
    }
    set nl $pex/$c.spice
    if {![file exists $nl]} { puts stderr "ERROR: $nl: no extracted netlist (run make cells)"; exit 1 }
    set dir $build/char/$corner
    # the cell's decks in a run folder of its own (make -j runs the cells
    # side by side)
    if {[catch {char::run $c $corner $nl $dir/run/$c} res]} {
        puts stderr "ERROR: $res"
        exit 1
    }
    set tmp $dir/$c.tcl.tmp
    set f [open $tmp w]
    puts $f "set res {$res}"
    close $f
    file rename -force $tmp $dir/$c.tcl
    puts "char $corner $c: [format %.1f [dict get $res wall_s]] s"
}
