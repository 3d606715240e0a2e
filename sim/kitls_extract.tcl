# Magic extraction of the kit level shifter (peer measurement, see
# docs/conventions.md "peers"): reads the kit's GDS in place from
# $PDK_ROOT, extracts the three lpflow_lsbuf_lh_hl_isowell_tap cells with
# parasitic R and C, as gen/build.tcl extracts ours, and writes
# <out>/<cell>.spice.
#
#   run by gen/magicrun.tcl (sim/kitls.tcl, sim/hspeers.tcl), as gen/build.tcl
# environment: TS_ROOT (default cwd), TS_KITLS_OUT (default <root>/build/kitls),
#   TS_KITLS_CELLS (default the _1, _2 and _4 cells), TS_KITLS_GDS (default
#   the sky130_fd_sc_hd GDS; sim/hspeers.tcl gives the sky130hs platform GDS)
# Everything (.ext, .spice) is written under the output directory only.

set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set out  [expr {[info exists env(TS_KITLS_OUT)] ? $env(TS_KITLS_OUT) : "$root/build/kitls"}]
set cells [expr {[info exists env(TS_KITLS_CELLS)] && $env(TS_KITLS_CELLS) ne "" ? $env(TS_KITLS_CELLS) : {
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4}}]
source $root/gen/pexcheck.tcl
set gds [expr {[info exists env(TS_KITLS_GDS)] && $env(TS_KITLS_GDS) ne "" ? $env(TS_KITLS_GDS) : "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"}]

file mkdir $out/ext
cd $out/ext
drc off
crashbackups stop
set t0 [::tcl::clock::milliseconds]
# read only the cells' hierarchy; keep the GDS cells read-only in memory
gds readonly true
gds flatten false
gds read $gds
puts "kitls_extract: read GDS [expr {[::tcl::clock::milliseconds] - $t0}] ms"
foreach cell $cells {
    set t1 [::tcl::clock::milliseconds]
    if {[catch {load $cell -silent} err]} { puts stderr "ERROR: load $cell: $err"; exit 1 }
    select top cell
    extract path $out/ext
    # default extractor options (capacitance, coupling, adjust all on).
    # NB: "extract no all" followed by "extract do capacitance/coupling/..."
    # gives node capacitances 40-70x too large in Magic 8.3.629: leave the
    # options at their defaults.
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $out/$cell.spice
    ext2spice extresist off
    pexcheck::order $out/$cell.spice $cell
    set why [pexcheck::check $out/$cell.spice $cell]
    if {$why ne ""} { puts stderr "ERROR: $why"; exit 1 }
    if {![file exists $out/$cell.spice]} { puts stderr "ERROR: no netlist for $cell"; exit 1 }
    puts "kitls_extract: $cell [expr {[::tcl::clock::milliseconds] - $t1}] ms"
}
quit -noprompt
