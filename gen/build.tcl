# Batch cell builder (Magic Tcl).  One Magic session paints, saves, writes
# GDS and extracts every cell it is given.
#
#   tclsh gen/magicrun.tcl gen/build.tcl <build> TS_BUILD=@OUT@ [NAME=value ...]
# (Magic run where its extraction is the same on every machine: see
# gen/magicrun.tcl; the make target `cells` and the loop run it so)
# environment:
#   TS_ROOT    project root (default: cwd)
#   TS_BUILD   build directory (default: $TS_ROOT/build)
#   TS_CELLS   cells to build (default: all in gen/cells.tcl)
#   TS_SIZING  sizing directory (default: $TS_ROOT/sizing); a file
#              TS_SIZING/<cell>.tcl per cell
#   TS_EXTRACT 0 to skip extraction (default 1)
#   TS_PEX_VIEW the extraction the flow simulates, written to <build>/pex:
#              rc (parasitic R and C, Magic extresist; the default) or c
#              (parasitic C only)
#   TS_PEX_BOTH 1 to write both views as well, <build>/pexc and
#              <build>/pexrc (make cells: the extraction report compares
#              them); the loop leaves it 0 and extracts its one view
#
# Per cell it writes  <build>/mag/<cell>.mag, <build>/gds/<cell>.gds,
# <build>/geom/<cell>.tcl (pins/obstructions for the LEF writer),
# <build>/lvs/<cell>.spice (extracted, for LVS) and
# <build>/pex/<cell>.spice (extracted with the TS_PEX_VIEW parasitics,
# in the canonical order of pexcheck::order).
# A bad parameter stops with the file, cell and value named, before anything
# is written for that cell.

set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set sizing_dir [expr {[info exists env(TS_SIZING)] ? $env(TS_SIZING) : "$root/sizing"}]
set do_extract [expr {[info exists env(TS_EXTRACT)] ? $env(TS_EXTRACT) : 1}]
set pex_view [expr {[info exists env(TS_PEX_VIEW)] && $env(TS_PEX_VIEW) ne "" ? $env(TS_PEX_VIEW) : "rc"}]
set pex_both [expr {[info exists env(TS_PEX_BOTH)] && $env(TS_PEX_BOTH) ne "" ? $env(TS_PEX_BOTH) : 0}]

source $root/tech/template.tcl
foreach f [lsort [glob $root/gen/*.tcl]] {
    if {[file tail $f] ni {build.tcl list.tcl magicrun.tcl}} { source $f }
}

set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names]}]

proc ts_fail {msg} {
    puts stderr "ERROR: $msg"
    flush stderr
    exit 1
}
if {$pex_view ni {c rc}} { ts_fail "gen/build.tcl: TS_PEX_VIEW '$pex_view' is not c or rc" }
if {$pex_both ni {0 1}} { ts_fail "gen/build.tcl: TS_PEX_BOTH '$pex_both' is not 0 or 1" }

foreach d {mag gds geom lvs pex} { file mkdir $build/$d }
if {$pex_both} { file mkdir $build/pexc $build/pexrc }

# Draw one cell into the current (new, empty) Magic cell.
proc ts_draw {cell params} {
    return [[cells::get $cell topology]::_draw $cell $params]
}
proc ts_check {cell src params} {
    [cells::get $cell topology]::_check $cell $src $params
}

# Check every cell before painting any: a bad file changes nothing.
set todo {}
foreach cell $cell_list {
    set src $sizing_dir/$cell.tcl
    if {[catch {
        set params [cells::read_sizing $cell $src]
        ts_check $cell $src $params
    } err]} { ts_fail $err }
    lappend todo $cell $params
}

drc off
crashbackups stop
cd $build/mag
foreach {cell params} $todo {
    set t0 [tpl::ms]
    file delete -force $build/mag/$cell.mag
    load $cell -silent
    paint::rec_reset $cell
    if {[catch {ts_draw $cell $params} W]} { ts_fail "$sizing_dir/$cell.tcl: cell $cell: $W\n$::errorInfo" }
    paint::rec_set width $W
    paint::rec_set height [tpl::get platform row_h]
    paint::rec_set params $params
    select top cell
    save $cell
    gds write $build/gds/$cell.gds
    set fh [open $build/geom/$cell.tcl w]
    puts $fh "set geom {$paint::rec}"
    close $fh
    if {$do_extract} {
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o $build/lvs/$cell.spice
        # parasitic C: every coupling and ground capacitance
        ext2spice lvs
        ext2spice cthresh 0
        set out {}
        if {$pex_view eq "c"} { lappend out $build/pex/$cell.spice }
        if {$pex_both} { lappend out $build/pexc/$cell.spice }
        foreach o $out { ext2spice -o $o; pexcheck::order $o $cell }
        # parasitic R and C: Magic's extresist splits every net into its
        # li1/poly/metal/contact/well resistor network, the C above kept on
        # the split nodes.  No 'extresist threshold': with it a port lost its
        # only resistor (lsdcvs_2 simulated unpowered); pexcheck::check
        # refuses a netlist with an open net.
        set out {}
        if {$pex_view eq "rc"} { lappend out $build/pex/$cell.spice }
        if {$pex_both} { lappend out $build/pexrc/$cell.spice }
        if {[llength $out]} {
            ext2sim labels on
            ext2sim
            extresist tolerance 10
            extresist all
            ext2spice lvs
            ext2spice cthresh 0
            ext2spice extresist on
            foreach o $out {
                ext2spice -o $o
                pexcheck::order $o $cell
                set why [pexcheck::check $o $cell]
                if {$why ne ""} { ts_fail $why }
            }
            ext2spice extresist off
        }
    }
    puts "built $cell  W=[format %.2f $W] um  [expr {[tpl::ms] - $t0}] ms"
}
quit -noprompt
