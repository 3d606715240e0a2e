# LVS of every cell in ONE netgen session (netgen Tcl):
#   netgen -batch source checks/lvs.tcl
# environment: TS_ROOT, TS_BUILD, TS_CELLS, TS_SIZING (as gen/build.tcl),
#   TS_LAYOUT   directory of the extracted netlists (default <build>/lvs)
#   TS_OUT      result directory (default <build>/lvs_out)
#
# Schematic: cdl/<cell>.cdl (written in this repository) with its {parameter} widths
# filled in from the sizing file (never from the layout).  A cell passes only
# when netgen reports a unique match AND no property errors (a width
# mismatch is printed after "Circuits match uniquely").
# Result: <out>/summary.txt, one line per cell "<cell> PASS|FAIL <reason>".

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set sizing_dir [expr {[info exists env(TS_SIZING)] ? $env(TS_SIZING) : "$root/sizing"}]
set laydir [expr {[info exists env(TS_LAYOUT)] ? $env(TS_LAYOUT) : "$build/lvs"}]
set out   [expr {[info exists env(TS_OUT)] ? $env(TS_OUT) : "$build/lvs_out"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names]}]
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
file mkdir $out $out/cdl

source $root/checks/lvslib.tcl

# netgen's own scripts use global variables (e.g. 'cell'), so the loop runs
# in a proc of its own.
proc lvs_all {cell_list sizing_dir laydir out root setup} {
    set summary [open $out/summary.txt w]
    set fails 0
    foreach cell $cell_list {
        set params [cells::read_sizing $cell $sizing_dir/$cell.tcl]
        set cdl $out/cdl/$cell.cdl
        if {[catch {lvslib::fill_cdl $root/cdl/$cell.cdl $cdl $params $cell} err]} {
            puts $summary "$cell FAIL $err"
            incr fails
            continue
        }
        set lay $laydir/$cell.spice
        set rpt $out/$cell.out
        if {![file exists $lay]} {
            puts $summary "$cell FAIL no extracted netlist $lay"
            incr fails
            continue
        }
        if {[catch {lvs [list $lay $cell] [list $cdl $cell] $setup $rpt} err]} {
            puts $summary "$cell FAIL netgen: $err"
            incr fails
            continue
        }
        set f [open $rpt]; set text [read $f]; close $f
        set why [lvslib::verdict $text]
        if {$why eq ""} {
            puts $summary "$cell PASS"
        } else {
            puts $summary "$cell FAIL $why (see $rpt)"
            incr fails
        }
    }
    close $summary
    puts "lvs: [llength $cell_list] cells, $fails failed"
    return $fails
}
lvs_all $cell_list $sizing_dir $laydir $out $root $setup
