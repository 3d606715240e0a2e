# Magic sign-off of the block's merged GDS (build/block/block.gds):
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> block/magic.tcl
# environment: TS_ROOT, TS_BUILD, FLOW_HOME
#
# 1. DRC, style drc(full), on a flattened copy of the block: the count goes
#    to build/block/magic_drc.txt ("total N", then the reasons).
# 2. Extraction for LVS of the block as read from the GDS, hierarchical
#    (every cell, ours and sky130hs, a subcircuit):
#    build/block/lvs/trimsizer_block.spice.
# 3. The schematic side of the sky130hs cells (the platform has no CDL for
#    them): each hs cell the block uses, extracted by Magic on its own from
#    the hs GDS, build/block/lvs/hs_cells.spice.  These models are checked
#    for connectivity only (a cell is compared with an extraction of
#    itself); our cells are compared with the CDL of cdl/ (written in this
#    repository, not derived from the layout).

set t0 [::tcl::clock::milliseconds]
set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
source $root/block/plan.tcl
set B [plan::build]
# TS_TOP, TS_GDS: another routed design signed off the same way (orfs/)
set top [expr {[info exists env(TS_TOP)] ? $env(TS_TOP) : [plan::get top]}]
set gds [expr {[info exists env(TS_GDS)] ? $env(TS_GDS) : "$B/block.gds"}]
proc ms {} { return [expr {[::tcl::clock::milliseconds] - $::t0}] }

file mkdir $B/signoff $B/lvs
cd $B/signoff
foreach f [glob -nocomplain $B/signoff/*] { file delete -force $f }
drc off
crashbackups stop
gds readonly true
gds flatten false
gds read $gds
load $top
puts "block magic: read [file tail $gds] ([ms] ms)"

# ------------------------------------------------------------- DRC
source $root/checks/drclib.tcl
lassign [drclib::count_flat $top] n why
set f [open $B/magic_drc.txt w]
puts $f "total $n"
foreach {reason boxes} $why {
    puts $f "[llength $boxes] $reason"
    foreach b [lrange $boxes 0 4] { puts $f "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]" }
}
close $f
puts "block magic: drc(full) on the flattened block: $n errors ([ms] ms)"

# ------------------------------------------------------------- extraction
# every cell's .ext next to the block's, in this directory
extract path $B/signoff
load $top
select top cell
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -o $B/lvs/$top.spice $top
puts "block magic: extracted $top ([ms] ms)"

# the hs cells the block uses, each extracted on its own from the hs GDS
set used {}
foreach c [cellname list children $top] {
    if {[string match sky130_fd_sc_hs__* $c] && $c ni $used} { lappend used $c }
}
set out [open $B/lvs/hs_cells.spice w]
puts $out "* sky130hs cells used by $top: Magic extraction of each cell's own GDS"
puts $out "* (connectivity models: the platform ships no CDL for sky130hs)"
foreach c [lsort $used] {
    load $c
    extract path $B/signoff
    extract all
    ext2spice lvs
    ext2spice -o $B/signoff/$c.spice $c
    set f [open $B/signoff/$c.spice]; puts $out [read $f]; close $f
}
close $out
puts "block magic: [llength $used] hs cells extracted on their own: [lsort $used] ([ms] ms)"
quit -noprompt
