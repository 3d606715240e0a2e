# netgen LVS of the routed block:
#   netgen -batch source block/lvs.tcl
# environment: TS_ROOT, TS_BUILD, PDK_ROOT
#
# layout:    Magic's extraction of the merged GDS, hierarchical
#            (build/block/lvs/trimsizer_block.spice, block/magic.tcl)
# schematic: the routed netlist with power pins (build/block/block_lvs.v,
#            block/flow.tcl), with
#            - our cells: the hand-written cdl/<cell>.cdl, widths filled
#              from sizing/<cell>.tcl exactly as checks/lvs.tcl does (never
#              from the layout), so each of our cells is checked device by
#              device with its properties;
#            - sky130hs cells: Magic's extraction of each cell's own GDS
#              (build/block/lvs/hs_cells.spice): the platform ships no CDL,
#              so their insides are checked for connectivity only.
# Pass: "Circuits match uniquely", no property errors, pins matched.
# Result: build/block/lvs.txt ("result PASS|FAIL ..." and the reasons),
# report build/block/lvs.out.

set t0 [clock milliseconds]
set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
source $root/block/plan.tcl
source $root/tech/template.tcl
source $root/gen/cells.tcl
set B [plan::build]
set top [plan::get top]
set sizing_dir [expr {[info exists env(TS_SIZING)] ? $env(TS_SIZING) : "$root/sizing"}]
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
file mkdir $B/lvs/cdl

# the {name} placeholders of a hand-written CDL, filled from the sizing
# (the same substitution as checks/lvs.tcl's fill_cdl)
proc fill_cdl {src dst params cell} {
    set f [open $src]; set text [read $f]; close $f
    set map {}
    foreach {m k} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
        if {![dict exists $params $k]} {
            error "$src: cell $cell: the CDL asks for parameter '$k', which the sizing does not set"
        }
        lappend map $m [dict get $params $k]
    }
    set f [open $dst w]; puts -nonewline $f [string map $map $text]; close $f
}

# our cells used by the routed netlist
set f [open $B/block_lvs.v]; set vtext [read $f]; close $f
set ours [lsort -unique [regexp -all -inline {trimsizer__[a-z]+_[0-9]+} $vtext]]

proc run_lvs {} {
    global B top ours root sizing_dir setup
    set lay [readnet spice $B/lvs/$top.spice]
    set sch [readnet spice $B/lvs/hs_cells.spice]
    foreach c $ours {
        fill_cdl $root/cdl/$c.cdl $B/lvs/cdl/$c.cdl [cells::read_sizing $c $sizing_dir/$c.tcl] $c
        readnet spice $B/lvs/cdl/$c.cdl $sch
    }
    readnet verilog $B/block_lvs.v $sch
    lvs [list $lay $top] [list $sch $top] $setup $B/lvs.out
}
run_lvs

set f [open $B/lvs.out]; set text [read $f]; close $f
# the top cell's verdict is the last "Circuits match" / "do not match" line
set unique [regexp {Circuits match uniquely\.\s*\n(?:.*\n)*?.*Final result:} $text]
set final  [regexp {Final result: Circuits match uniquely\.} $text]
set prop   [regexp {Property errors were found|with property errors|cells had property errors} $text]
set bad    [regexp {Netlists do not match|Top level cell failed pin matching|Cell pin lists .* altered} $text]
set why {}
if {!$final} { lappend why "no unique match" }
if {$prop} { lappend why "property errors" }
if {$bad} { lappend why "netlists or pins differ" }
set n_ours [llength $ours]
set o [open $B/lvs.txt w]
if {$final && !$prop && !$bad} {
    puts $o "result PASS"
} else {
    puts $o "result FAIL [join $why {, }]"
}
puts $o "our_cells $n_ours"
puts $o "wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]"
close $o
puts "block lvs: [expr {$final && !$prop && !$bad ? "PASS" : "FAIL [join $why {, }]"}] ($n_ours cells of ours against their CDL; [expr {([clock milliseconds] - $t0) / 1000.0}] s)"
