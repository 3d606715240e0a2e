# LVS of every cell in ONE netgen session (netgen Tcl):
#   netgen -batch source checks/lvs.tcl
# then its verdict, cell by cell:
#   tclsh checks/lvsjudge.tcl
# environment: TS_ROOT, TS_BUILD, TS_CELLS, TS_SIZING (as gen/build.tcl),
#   TS_LAYOUT   directory of the extracted netlists (default <build>/lvs)
#   TS_CDL      directory of the schematics (default <root>/cdl)
#   TS_OUT      result directory (default <build>/lvs_out)
#
# Schematic: <cdl>/<cell>.cdl (written in this repository) with its {parameter} widths
# filled in from the sizing file (never from the layout), written to
# <out>/cdl/<cell>.cdl.  Output per cell: netgen's report <out>/<cell>.out,
# or <out>/<cell>.err naming why there is none (a CDL the filler refuses,
# no extracted netlist, netgen's error).  Each cell's earlier outputs are
# deleted first, so a report of an earlier run is never judged.  This
# script judges nothing: checks/lvsjudge.tcl reads what it leaves.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set sizing_dir [expr {[info exists env(TS_SIZING)] ? $env(TS_SIZING) : "$root/sizing"}]
set laydir [expr {[info exists env(TS_LAYOUT)] ? $env(TS_LAYOUT) : "$build/lvs"}]
set out   [expr {[info exists env(TS_OUT)] ? $env(TS_OUT) : "$build/lvs_out"}]
set cdl_dir [expr {[info exists env(TS_CDL)] ? $env(TS_CDL) : "$root/cdl"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names]}]
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
file mkdir $out $out/cdl

source $root/checks/lvslib.tcl

# netgen's own scripts use global variables (e.g. 'cell'), so the loop runs
# in a proc of its own.
proc lvs_all {cell_list sizing_dir laydir out cdl_dir setup} {
    file delete -force $out/summary.txt
    foreach cell $cell_list {
        file delete -force $out/$cell.out $out/$cell.err $out/cdl/$cell.cdl
    }
    set n 0
    foreach cell $cell_list {
        set cdl $out/cdl/$cell.cdl
        set lay $laydir/$cell.spice
        set rpt $out/$cell.out
        if {[catch {
            set params [cells::read_sizing $cell $sizing_dir/$cell.tcl]
            lvslib::fill_cdl $cdl_dir/$cell.cdl $cdl $params $cell
            if {![file exists $lay]} { error "no extracted netlist $lay" }
            lvs [list $lay $cell] [list $cdl $cell] $setup $rpt
        } err]} {
            set f [open $out/$cell.err w]; puts $f $err; close $f
            continue
        }
        incr n
    }
    puts "lvs: netgen compared [llength $cell_list] cells, [expr {[llength $cell_list] - $n}] not run (checks/lvsjudge.tcl judges them)"
}
lvs_all $cell_list $sizing_dir $laydir $out $cdl_dir $setup
