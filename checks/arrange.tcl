# Build the DRC arrangements of the cells and count Magic DRC errors
# (style drc(full), on flattened copies) in ONE Magic session.
#
# Arrangements (all written to <build>/drc/arrangements.gds for KLayout):
#   tb_<cell>   sky130hs tap | cell | sky130hs tap
#   array       every cell side by side in one row with sky130hs taps at the
#               row ends (and often enough for the latch-up rule), a second
#               row flipped (MX) and abutted above, plus the hs peer cells of
#               the same functions so our cells also abut the kit's
# Result: <build>/drc/magic.txt, one line per arrangement: "<name> <count>",
# and the first few error reasons.
#
# environment: TS_ROOT, TS_BUILD, TS_CELLS (as gen/build.tcl), TS_MAGDIR
# (directory of the .mag cells, default <build>/mag), TS_OUT (default
# <build>/drc).  The array holds the cells TS_CELLS names (every cell by
# default) and the peers.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set magdir [expr {[info exists env(TS_MAGDIR)] ? $env(TS_MAGDIR) : "$build/mag"}]
set out   [expr {[info exists env(TS_OUT)] ? $env(TS_OUT) : "$build/drc"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names]}]
set extra_peers [expr {[info exists env(TS_PEERS)] ? $env(TS_PEERS) : "sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__clkbuf_4"}]

file mkdir $out
cd $out
# arrangements are built afresh: a stale array.mag on the search path would
# be loaded and added to
foreach f [glob -nocomplain $out/*.mag] { file delete $f }
drc off
crashbackups stop
gds readonly true
gds flatten false
set hs_gds $env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
gds read $hs_gds
path search "$magdir [path search]"

set tap [tpl::get platform tap_cell]
set H   [tpl::get platform row_h]

proc um {v} { return [format %.3fum $v] }

# width of a loaded cell from its FIXED_BBOX or bounding box, in um
proc cell_w {c} {
    load $c -silent
    set fb [property FIXED_BBOX]
    if {$fb ne ""} {
        lassign $fb x1 y1 x2 y2
    } else {
        select top cell
        lassign [box values] x1 y1 x2 y2
    }
    # internal units: 0.005 um
    return [expr {($x2 - $x1) * 0.005}]
}

# place an instance of cell c with its origin at (x, y); flipped (MX) cells
# hang below y, so a flipped row on top of row 0 is placed at y = 2*H
proc place {c x y {flip 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        return [getcell $c v child 0 0]
    }
    return [getcell $c child 0 0]
}

source $root/checks/drclib.tcl

set report [open $out/magic.txt w]
set total 0
set tops {}
set tapw [tpl::get platform tap_w]
foreach c $cell_list {
    set w [cell_w $c]
    set tb tb_$c
    catch {cellname delete $tb}
    load $tb -silent
    place $tap 0 0
    place $c $tapw 0
    place $tap [expr {$tapw + $w}] 0
    save $tb
    lassign [drclib::count_flat $tb] n why
    puts $report "$tb $n"
    if {$n > 0} { puts $report "  [lrange $why 0 5]" }
    puts "magic drc(full) $tb: $n"
    incr total $n
    lappend tops $tb
}

catch {cellname delete array}
load array -silent
set row [concat $cell_list $extra_peers]
# row 0 normal, row 1 flipped and abutted above
foreach {r y flip} [list 0 0 0 1 [expr {2 * $H}] 1] {
    set x 0
    set since 0
    place $tap $x $y $flip
    set x [expr {$x + $tapw}]
    foreach c $row {
        set w [cell_w $c]
        load array -silent
        # a tap often enough for LU.2 (15 um) in every row
        if {$since + $w > 12.0} {
            place $tap $x $y $flip
            set x [expr {$x + $tapw}]
            set since 0
        }
        place $c $x $y $flip
        set x [expr {$x + $w}]
        set since [expr {$since + $w}]
    }
    place $tap $x $y $flip
}
save array
lassign [drclib::count_flat array] n why
puts $report "array $n"
if {$n > 0} { puts $report "  [lrange $why 0 5]" }
puts "magic drc(full) array: $n"
incr total $n
lappend tops array
puts $report "total $total"
close $report

# one GDS holding every arrangement for the KLayout deck
catch {cellname delete arrangements}
load arrangements -silent
set y 0
foreach t $tops {
    box values 0um [um $y] 0um [um $y]
    getcell $t child 0 0
    set y [expr {$y + 4 * $H + 5.0}]
}
save arrangements
gds write $out/arrangements.gds
puts "magic drc(full) total: $total"
quit -noprompt
