# The routed block's merged GDS, in Magic (sky130A tech):
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> block/gds.tcl
# environment: TS_ROOT, TS_BUILD, FLOW_HOME
#
# Reads the sky130hs GDS and our cells' GDS (build/gds, as make cells wrote
# them) as read-only cells, the tech LEF for the vias, then the routed DEF
# (build/block/block_lvs.def: island cells under the names of the cells
# they are drawn as).  Writes build/block/block.gds: routing, power grid
# and special wiring over the unchanged cell layouts.  Magic's own layer
# map writes every routing layer on its sky130 GDS number (met1 68/20, ...),
# so no KLayout layer map is involved here (block/gdslayers.tcl checks the
# result).

set t0 [::tcl::clock::milliseconds]
set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
source $root/block/plan.tcl
set B [plan::build]
set gdsdir [expr {[info exists env(TS_BUILD)] ? "$env(TS_BUILD)/gds" : "$root/build/gds"}]
file mkdir $B/mag
cd $B/mag
foreach f [glob -nocomplain $B/mag/*.mag] { file delete $f }

drc off
crashbackups stop
gds readonly true
gds flatten false
gds rescale false
gds read [plan::hs gds]
set ours 0
foreach g [lsort [glob $gdsdir/trimsizer__*.gds]] { gds read $g; incr ours }
puts "block gds: read sky130hs and $ours cells of ours ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"

lef read [plan::hs tlef]
def read $B/block_lvs.def
load [plan::get top]
select top cell
set bb [box values]
puts "block gds: def read, top [plan::get top] bbox $bb ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"
save [plan::get top]
gds write $B/block.gds
puts "block gds: wrote $B/block.gds ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"
quit -noprompt
