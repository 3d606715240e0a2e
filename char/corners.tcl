# The characterisation corners and the cell-name convention of the views.
#
# A Liberty file per corner, lib/trimsizer__<corner>.lib.  The 1.80 V corners
# hold every cell under its own name.  The 1.26 V corner holds the row cells
# only, each under the name <cell>_1v26 (trimsizer__inv_1 ->
# trimsizer__inv_1_1v26), with a LEF macro of the same name and geometry:
# OpenSTA binds one Liberty cell per name to every instance (the last library
# read wins, set_voltage changes no delay), so a cell in a 1.26 V island is a
# different cell.  The converters are not in it: they span both supplies.
#
#   sim      corner of sim/bench.tcl (models, temperature)
#   vdd      supply of the row cells (VPWR = VPB), and their input swing
#   kinds    which cells of gen/cells.tcl the corner holds
#   suffix   appended to the cell name ("" = the cell's own name)
#   temp     for the Liberty header
#   settle   time (s) the bench allows the output to settle after each input
#            ramp, per kind (the pass-gate converters pull up through a weak
#            feedback pfet: nanoseconds)

namespace eval corners {
    variable C {
        tt_025C_1v80 {sim tt vdd 1.80 temp 25  process 1.0 kinds {row ls} suffix "" settle {row 3.0e-9 ls 5.0e-9}}
        ss_100C_1v80 {sim ss vdd 1.80 temp 100 process 1.0 kinds {row ls} suffix "" settle {row 3.0e-9 ls 8.0e-9}}
        tt_025C_1v26 {sim tt vdd 1.26 temp 25  process 1.0 kinds {row}    suffix _1v26 settle {row 4.0e-9}}
    }
}

proc corners::names {} { variable C; return [dict keys $C] }

proc corners::get {corner {key ""}} {
    variable C
    if {![dict exists $C $corner]} {
        error "no characterisation corner '$corner' (known: [join [dict keys $C] {, }]; char/corners.tcl)"
    }
    if {$key eq ""} { return [dict get $C $corner] }
    return [dict get $C $corner $key]
}

# cells of gen/cells.tcl that a corner holds
proc corners::cells {corner} {
    set out {}
    foreach c [cells::names] {
        if {[cells::get $c kind] in [get $corner kinds]} { lappend out $c }
    }
    return $out
}

# corners that hold a cell
proc corners::of_cell {c} {
    set out {}
    foreach k [names] { if {[cells::get $c kind] in [get $k kinds]} { lappend out $k } }
    return $out
}

# distinct name suffixes of a cell over the corners ("" first)
proc corners::variants {c} {
    set out {}
    foreach k [of_cell $c] {
        set s [get $k suffix]
        if {$s ni $out} { lappend out $s }
    }
    return [lsort $out]
}

proc corners::cell_name {c suffix} { return $c$suffix }

# the library cell name of a cell at a corner
proc corners::lib_name {c corner} { return $c[get $corner suffix] }
