# Magic drc(full) on a flattened copy of a cell (drc list count skips
# subcells, so every count in the project is taken this way).  Magic Tcl.
# Used by checks/arrange.tcl (cells between taps, abutment array) and
# block/magic.tcl (the routed block).

namespace eval drclib {}

# count errors of cell top in style drc(full) on a flattened copy; returns
# {count {reason boxes reason boxes ...}}; top stays loaded afterwards
proc drclib::count_flat {top} {
    set flat ${top}_flat
    load $top -silent
    select top cell
    catch {cellname delete $flat}
    flatten $flat
    load $flat -silent
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    set why [drc listall why]
    drc off
    load $top -silent
    cellname delete $flat
    return [list $n $why]
}
