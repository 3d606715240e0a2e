# The expected function of a cell, read from the library's Verilog model
# (lib/trimsizer.v), and the post-layout function/swing check against it.

namespace eval fn { variable models "" }

# assign expressions of every module in the Verilog view: {cell {out expr}}
proc fn::_load {root} {
    variable models
    if {$models ne ""} { return }
    set p $root/lib/trimsizer.v
    if {![file exists $p]} { error "$p: no Verilog model (run make views)" }
    set f [open $p]; set text [read $f]; close $f
    set models [dict create]
    foreach chunk [split [string map {endmodule \x01} $text] \x01] {
        if {[regexp {module\s+(\w+)} $chunk -> name] &&
            [regexp {assign\s+(\w+)\s*=\s*([^;]+);} $chunk -> o e]} {
            dict set models $name [list $o [string trim $e]]
        }
    }
}

# the models as text, one "<cell> <out> = <expr>" a line: what the function
# checks read of lib/trimsizer.v (its specify delays they do not); the
# make stamp build/sim/models.txt and the sign-off digest (checks/signoff.tcl)
proc fn::models_text {root} {
    variable models
    _load $root
    set out {}
    dict for {c m} $models { lappend out "$c [lindex $m 0] = [lindex $m 1]" }
    return [join [lsort $out] "\n"]
}

# value of the model's output for input value v (0|1)
proc fn::eval {root cell v} {
    variable models
    _load $root
    if {![dict exists $models $cell]} { error "lib/trimsizer.v: no model for cell $cell" }
    lassign [dict get $models $cell] o e
    set in [cells::get $cell in]
    set x [string map [list ~ ! $in $v] $e]
    if {![regexp {^[!01() ]+$} $x]} { error "lib/trimsizer.v: cell $cell: cannot evaluate '$e'" }
    return [expr "($x) ? 1 : 0"]
}

proc fn::inverts {root cell} {
    return [expr {[fn::eval $root $cell 0] == 1 && [fn::eval $root $cell 1] == 0}]
}

# Check one cell's bench results (dict L -> measures) at supply vdd:
# the output settles to the model's value for input low and high, within 5%
# of the rails, swings rail to rail within 5%, and every delay was measured.
proc fn::check {root cell res vdd} {
    set why {}
    set tol [expr {0.05 * $vdd}]
    foreach L [dict keys $res] {
        set g [dict get $res $L]
        foreach {k v} {lo 0 hi 1} {
            set want [fn::eval $root $cell $v]
            set got [dict get $g $k]
            if {$got eq ""} { lappend why "${L}fF: output not measured with input $v"; continue }
            if {$want && $got < $vdd - $tol || !$want && $got > $tol} {
                lappend why "${L}fF: input $v gives [format %.3f $got] V, model says $want"
            }
        }
        set vmin [dict get $g vmin]; set vmax [dict get $g vmax]
        if {$vmin eq "" || $vmax eq "" || $vmin > $tol || $vmax < $vdd - $tol} {
            lappend why "${L}fF: swing $vmin..$vmax V not within 5% of 0..$vdd V"
        }
        foreach k {tpd_rise tpd_fall tr_rise tr_fall} {
            if {[dict get $g $k] eq ""} { lappend why "${L}fF: $k not measured" }
        }
    }
    return [join $why "; "]
}

# The bench instance of a cell (sim/bench.tcl) for a netlist: pins by role,
# polarity from the Verilog model, input swing VDDL for converters (the
# supplies of the corner the bench runs, sim::supply; at a corner whose
# vddl is "min", the cell's own minimum VDDL, gen/cells.tcl vddl_min).
proc fn::inst {root cell netlist {corner ""}} {
    set d [dict create cell $cell netlist $netlist roles [cells::get $cell roles] \
               inv [fn::inverts $root $cell]]
    dict set d pins [cells::get $cell roles]
    if {[cells::get $cell kind] eq "ls"} {
        # the corner's VDDL, or (a corner at vddl "min") the cell's own minimum
        set v VDDL
        if {$corner ne "" && [sim::vddl_of $corner] eq "min"} { set v [cells::get $cell vddl_min] }
        dict set d vin $v
        dict set d vddl $v
    } else {
        dict set d vin VDDH
    }
    return $d
}

# tclsh sim/function.tcl -models <out>: write the models' text to <out>,
# leaving the file (and its time) alone when the text is the same
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "-models" || [llength $argv] != 2} { puts stderr "usage: tclsh sim/function.tcl -models <out>"; exit 2 }
    set root [file normalize [file dirname [info script]]/..]
    set text "[fn::models_text $root]\n"
    set p [lindex $argv 1]
    if {[file exists $p]} {
        set f [open $p]; set old [read $f]; close $f
        if {$old eq $text} { exit 0 }
    }
    file mkdir [file dirname $p]
    set f [open $p w]; puts -nonewline $f $text; close $f
}
