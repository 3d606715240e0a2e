# netgen LVS of the routed block:
#   netgen -batch source block/lvs.tcl
# environment: TS_ROOT, TS_BUILD, PDK_ROOT
#
# layout:    Magic's extraction of the merged GDS, hierarchical
#            (build/block/lvs/trimsizer_block.spice, block/magic.tcl)
# schematic: the routed netlist with power pins (build/block/block_lvs.v,
#            block/flow.tcl), with
#            - our cells: cdl/<cell>.cdl (written in this repository, not
#              derived from the layout), widths filled
#              from sizing/<cell>.tcl exactly as checks/lvs.tcl does (never
#              from the layout), so each of our cells is checked device by
#              device with its properties;
#            - sky130hs cells: Magic's extraction of each cell's own GDS
#              (build/block/lvs/hs_cells.spice): the platform ships no CDL,
#              so their insides are checked for connectivity only.
# Pass: netgen's report read whole (lvslib::report: "Circuits match
# uniquely", no property errors, pins matched, every line of a form it
# knows), and each of our cells' .subckt lines, in its filled CDL and in
# the extraction of the merged GDS, in the port order the library states
# (lvslib::port_order): the routed netlist instantiates by name, but a
# netlist that instantiates the CDL by position needs that order.
# Result: build/block/lvs.txt ("result PASS|FAIL ..." and the reasons),
# report build/block/lvs.out.
# TS_CDL: the directory of the schematics (default <root>/cdl).

set t0 [clock milliseconds]
set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
source $root/block/plan.tcl
source $root/tech/template.tcl
source $root/gen/cells.tcl
set B [plan::build]
# TS_TOP: another routed design checked the same way (orfs/)
set top [expr {[info exists env(TS_TOP)] ? $env(TS_TOP) : [plan::get top]}]
set sizing_dir [expr {[info exists env(TS_SIZING)] ? $env(TS_SIZING) : "$root/sizing"}]
set cdl_dir [expr {[info exists env(TS_CDL)] ? $env(TS_CDL) : "$root/cdl"}]
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
file mkdir $B/lvs/cdl

source $root/checks/lvslib.tcl

# our cells used by the routed netlist
set f [open $B/block_lvs.v]; set vtext [read $f]; close $f
set ours [lsort -unique [regexp -all -inline {trimsizer__[a-z]+_[0-9]+} $vtext]]

proc run_lvs {} {
    global B top ours cdl_dir sizing_dir setup
    set lay [readnet spice $B/lvs/$top.spice]
    set sch [readnet spice $B/lvs/hs_cells.spice]
    foreach c $ours {
        lvslib::fill_cdl $cdl_dir/$c.cdl $B/lvs/cdl/$c.cdl [cells::read_sizing $c $sizing_dir/$c.tcl] $c
        readnet spice $B/lvs/cdl/$c.cdl $sch
    }
    readnet verilog $B/block_lvs.v $sch
    lvs [list $lay $top] [list $sch $top] $setup $B/lvs.out
}
# an earlier run's report and result are never read as this run's
file delete -force $B/lvs.out $B/lvs.txt {*}[glob -nocomplain $B/lvs/cdl/*.cdl]
if {[catch run_lvs err]} {
    set why [list "netgen: $err"]
} else {
    set why [lvslib::report $B/lvs.out $top]
}
foreach c $ours {
    set p [lvslib::port_order $c [list "the schematic $B/lvs/cdl/$c.cdl" $B/lvs/cdl/$c.cdl \
                                      "the extraction $B/lvs/$top.spice" $B/lvs/$top.spice]]
    if {$p ne ""} { lappend why $p }
}
set why [join $why "; "]
set final [expr {$why eq ""}]
set n_ours [llength $ours]
set o [open $B/lvs.txt w]
if {$final} {
    puts $o "result PASS"
} else {
    puts $o "result FAIL $why"
}
puts $o "our_cells $n_ours"
puts $o "wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]"
close $o
puts "block lvs: [expr {$final ? "PASS" : "FAIL $why"}] ($n_ours cells of ours against their CDL; [expr {([clock milliseconds] - $t0) / 1000.0}] s)"
