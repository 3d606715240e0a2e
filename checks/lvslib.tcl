# What every LVS in the project shares (netgen Tcl; also plain tclsh):
# filling a CDL's {parameter} widths from the sizing, reading netgen's
# report (whole, or it fails), and the port order every .subckt line of a
# cell must keep.  Used by checks/lvs.tcl and checks/lvsjudge.tcl (cells),
# block/lvs.tcl (the routed block, ORFS's gcd) and dist/check.tcl.

namespace eval lvslib {
    variable root [file normalize [file dirname [info script]]/..]
}

# the parameter table of a cell (gen/stage.tcl), its generator sourced once
proc lvslib::table {cell} {
    variable root
    set topo [cells::get $cell topology]
    if {![llength [info procs ::tpl::get]]} { uplevel #0 [list source $root/tech/template.tcl] }
    if {![llength [info procs ::stage::params_of]]} { uplevel #0 [list source $root/gen/stage.tcl] }
    if {![llength [info procs ::${topo}::_params]]} {
        if {$topo ne "chain"} { uplevel #0 [list source $root/gen/lsframe.tcl] }
        uplevel #0 [list source $root/gen/$topo.tcl]
    }
    return [stage::params_of $cell]
}

# Fill a CDL's {name} placeholders from a parameter dict
# (the sizing: never the layout).  A placeholder must name a width or a
# length of the topology's parameter table.
proc lvslib::fill_cdl {src dst params cell} {
    set f [open $src]; set text [read $f]; close $f
    set t [table $cell]
    set map {}
    foreach {m k} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
        set kind [stage::kind $t $k]
        if {$kind ni {w l fl}} {
            error "$src: cell $cell: the CDL asks for '$k', which is no width, length or flavour of topology [cells::get $cell topology] (its parameters: [join [lmap r $t {lindex $r 0}] {, }])"
        }
        set opt [dict exists [stage::param $t $k] opt]
        if {![dict exists $params $k] && !$opt} {
            error "$src: cell $cell: the CDL asks for parameter '$k', which the sizing does not set"
        }
        # a flavour stands for its kit model; an optional row absent from
        # the sizing takes its default
        set v [stage::value $t $params $k]
        lappend map $m [expr {$kind eq "fl" ? "sky130_fd_pr__$v" : $v}]
    }
    set f [open $dst w]; puts -nonewline $f [string map $map $text]; close $f
}

# netgen's report text -> "" when the circuits match uniquely with no
# property errors and the pins match, else the reasons.  A unique match can
# still be followed by property errors (a width mismatch): both fail.
proc lvslib::verdict {text} {
    set final [regexp {Final result: Circuits match uniquely\.} $text]
    set prop  [regexp {Property errors were found|with property errors|cells had property errors} $text]
    set bad   [regexp {Netlists do not match|Top level cell failed pin matching|Cell pin lists .* altered} $text]
    set why {}
    if {!$final} { lappend why "no unique match" }
    if {$prop} { lappend why "property errors" }
    if {$bad} { lappend why "netlists or pins differ" }
    return [join $why ", "]
}

# ---- the port-order rule ----------------------------------------------------
# A netlist instantiates a cell by position (block LVS from a routed
# netlist, the dist folder's CDL, any SPICE testbench), while netgen pairs
# the pins of two subcircuits by name.  So every .subckt line of a cell, the
# schematic's (cdl/) and the extraction's, must list its ports in the one
# order the library states: the cell list's (gen/cells.tcl roles, A the
# input, Y the output), the port order of the cell's Verilog module.

# the ports of a cell in the order the library states
proc lvslib::ports {cell} {
    set in [cells::get $cell in]
    set out [cells::get $cell out]
    return [lmap r [cells::get $cell roles] {
        switch -- $r { A { set in } Y { set out } default { set r } }
    }]
}

# the ports of subcircuit `cell` in a SPICE or CDL file, in the order of
# its .subckt line (continuation lines joined, parameters dropped); an
# error naming the file when it has no such line or more than one
proc lvslib::subckt_ports {path cell} {
    if {![file exists $path]} { error "$path: no such file" }
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $cell} {
            lappend found [lmap p [lrange $w 2 end] {expr {[string match *=* $p] ? [break] : $p}}]
        }
    }
    if {![llength $found]} { error "$path: no .subckt line of $cell" }
    if {[llength $found] > 1} { error "$path: [llength $found] .subckt lines of $cell" }
    return [lindex $found 0]
}

# the port-order verdict of one cell: "" when every netlist's .subckt line
# lists the stated order, else one reason per netlist that differs, naming
# the cell and both orders.  nets: {label path ...}; a netlist whose line
# cannot be read is a reason too.
proc lvslib::port_order {cell nets {subckt ""}} {
    if {$subckt eq ""} { set subckt $cell }
    set stated [ports $cell]
    set why {}
    foreach {label path} $nets {
        if {[catch {subckt_ports $path $subckt} got]} {
            lappend why "port order of $subckt unread: $got"
        } elseif {$got ne $stated} {
            lappend why "port order of $subckt: $label has ([join $got]), the library states ([join $stated])"
        }
    }
    return [join $why "; "]
}

# ---- reading a netgen report ------------------------------------------------
# A report passes only when it is whole and every line of it is read: it
# ends with netgen's final result, the top cell's summary and pin tables
# are there (equal counts, equal pins, every port the caller names), and
# each line has one of the forms netgen writes for a matching pair of
# circuits.  A missing, empty, cut or garbled report, or a line of any
# other form, is never a pass.

# the forms of a line outside a table
namespace eval lvslib {
    variable forms {
        {^$}
        {^Circuit [12] cell \S+ and Circuit [12] cell \S+ are black boxes\.$}
        {^Warning: Equate pins:  cell \S+ is a placeholder, treated as a black box\.$}
        {^Cell pin lists are equivalent\.$}
        {^Device classes \S+ and \S+ are equivalent\.$}
        {^Class \S+ \(\d+\):  Merged \d+ parallel devices\.$}
        {^Flattening unmatched subcell \S+ in circuit \S+ \(\d+\)\(\d+ instances?\)$}
        {^Netlists match uniquely\.$}
        {^Final result: Circuits match uniquely\.$}
        {^\.$}
    }
}

# the reasons a netgen report fails (empty: it passes).  top: the cell
# compared, or {layout schematic} when their names differ; ports: the
# ports its pin table must hold (empty: not checked)
proc lvslib::report {path top {ports {}}} {
    lassign [list {*}$top {*}$top] t1 t2
    variable forms
    if {![file exists $path]} { return [list "no netgen report $path"] }
    set f [open $path rb]; set text [read $f]; close $f
    if {[string trim $text] eq ""} { return [list "the netgen report $path is empty"] }
    # netgen's own verdict first: a report that says the circuits differ
    # fails for netgen's reasons (its lines of differences are not read)
    if {![regexp {(?n)^Final result: } $text]} {
        return [list "the netgen report $path is cut short (no final result)"]
    }
    set v [verdict $text]
    if {$v ne ""} { return [list $v] }
    set why {}
    set lines [split [string trimright $text] "\n"]
    # a match ends with netgen's final result and its closing "."
    set tail [lrange [lmap l $lines {expr {[string trim $l] eq "" ? [continue] : [string trimright $l]}}] end-1 end]
    if {$tail ne {{Final result: Circuits match uniquely.} .}} {
        lappend why "the netgen report $path is cut short (it does not end with the final result and its closing '.')"
    }
    # every line, tables read whole: {kind c1 c2 rows next} per table (c1,
    # c2 its header's two cells, next the line after it)
    set tables {}
    set bad {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [string trimright [lindex $lines $i] "\r"]
        if {![regexp {^[\x20-\x7e]*$} $l]} { lappend bad [expr {$i + 1}] $l; continue }
        if {[regexp {^Subcircuit (pins|summary):$} $l -> kind]} {
            set h [lindex $lines [incr i]]
            if {![regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$} $h -> c1 c2]
                || ![regexp {^-+\|-+$} [lindex $lines [incr i]]]} {
                lappend bad [expr {$i + 1}] [lindex $lines $i]
                continue
            }
            set rows {}
            while {[incr i] < $n && ![regexp {^-+$} [lindex $lines $i]]} {
                set r [lindex $lines $i]
                if {![regexp {^[\x20-\x7e]*$} $r] || ![regexp {^([^|]*)\|([^|]*)$} $r -> a b]} {
                    lappend bad [expr {$i + 1}] $r
                    continue
                }
                lappend rows [list [string trim $a] [string trim $b]]
            }
            if {$i >= $n} { lappend bad $n "(a table with no end)" }
            lappend tables [list $kind $c1 $c2 $rows [string trimright [lindex $lines [expr {$i + 1}]]]]
            continue
        }
        set ok 0
        foreach re $forms { if {[regexp $re $l]} { set ok 1; break } }
        if {!$ok} { lappend bad [expr {$i + 1}] $l }
    }
    if {[llength $bad]} {
        lassign $bad ln l
        set l [string map {\t { }} [regsub -all {[^\x20-\x7e]} $l ?]]
        lappend why "[expr {[llength $bad] / 2}] unparsed lines in $path (line $ln: '[string range $l 0 59]')"
    }
    # the top cell's summary and pins
    set seen {}
    foreach t $tables {
        lassign $t kind c1 c2 rows next
        if {$c1 ne $t1 && $c2 ne $t2} continue
        lappend seen $kind
        if {$c1 ne $t1 || $c2 ne $t2} { lappend why "$top: $kind of $c1 against $c2" }
        if {$kind eq "summary"} {
            foreach r $rows {
                lassign $r a b
                if {[regexp {^Number of (devices|nets):} $a] && $a ne $b} { lappend why "$top: '$a' against '$b'" }
            }
            if {[llength [lsearch -all -regexp [lmap r $rows {lindex $r 0}] {^Number of (devices|nets): \d+$}]] != 2} {
                lappend why "$top: its summary gives no device and net counts"
            }
            if {$next ne "Netlists match uniquely."} { lappend why "$top: the summary is not followed by 'Netlists match uniquely.'" }
        } else {
            foreach r $rows { lassign $r a b; if {$a ne $b} { lappend why "$top: pin '$a' against '$b'" } }
            set have [lsort [lmap r $rows {lindex $r 0}]]
            if {[llength $ports] && $have ne [lsort $ports]} {
                lappend why "$top: the pin table holds ([join $have]), the cell's ports are ([join [lsort $ports]])"
            }
            if {$next ne "Cell pin lists are equivalent."} { lappend why "$top: the pin table is not followed by 'Cell pin lists are equivalent.'" }
        }
    }
    foreach kind {summary pins} {
        if {$kind ni $seen} { lappend why "the netgen report $path holds no $kind table of $top" }
    }
    return $why
}
