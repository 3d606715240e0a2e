# A check of an extraction with parasitic resistance (plain Tcl, sourced by
# gen/build.tcl; tclsh can source it too).  Magic's extresist splits each
# net into nodes <net>.t<i> (device terminals) and <net>.n<i> joined by
# resistors; a net whose pieces are not all joined (a dropped resistor: seen
# with `extresist threshold`, where a port lost its link to the devices)
# would simulate as an open circuit.
#
#   pexcheck::check <netlist> <cell>   -> "" when every net is one piece,
#                                         else what is open, naming net and file

namespace eval pexcheck {}

proc pexcheck::_find {p x} {
    upvar $p parent
    while {$parent($x) ne $x} {
        set parent($x) $parent($parent($x))
        set x $parent($x)
    }
    return $x
}

proc pexcheck::check {path cell} {
    if {![file exists $path]} { return "$path: no netlist for cell $cell" }
    set f [open $path]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text " " text
    array set parent {}
    set ports {}
    set in 0
    foreach line [split $text "\n"] {
        set t [regexp -all -inline {\S+} $line]
        if {![llength $t]} continue
        set k [string tolower [string index [lindex $t 0] 0]]
        if {[string tolower [lindex $t 0]] eq ".subckt"} {
            if {[lindex $t 1] eq $cell} { set in 1; set ports [lrange $t 2 end] }
            continue
        }
        if {!$in} continue
        if {[string tolower [lindex $t 0]] eq ".ends"} break
        switch $k {
            x { set nodes [lrange $t 1 4] }
            r { set nodes [lrange $t 1 2] }
            default { continue }
        }
        foreach n $nodes { if {![info exists parent($n)]} { set parent($n) $n } }
        if {$k eq "r"} {
            set a [_find parent [lindex $nodes 0]]
            set b [_find parent [lindex $nodes 1]]
            if {$a ne $b} { set parent($a) $b }
        }
    }
    if {!$in} { return "$path: no subcircuit $cell" }
    # pieces per net: the part of a node name before its first '.'
    array set roots {}
    foreach n [array names parent] {
        set net [lindex [split $n .] 0]
        dict set roots($net) [_find parent $n] 1
    }
    set bad {}
    foreach net [lsort [array names roots]] {
        set np [dict size $roots($net)]
        if {$net in $ports && [info exists parent($net)] == 0 && $np > 0} {
            lappend bad "port $net is joined to none of its [llength [array names parent $net.*]] nodes"
        } elseif {$np > 1} {
            lappend bad "net $net is in $np pieces"
        }
    }
    if {[llength $bad]} { return "$path: cell $cell: extraction with resistance is open: [join $bad {; }]" }
    return ""
}

# The text of a netlist with the element order and names of its R and C
# lines left out (Magic writes the same parasitics in a different order
# from one ext2spice call to the next): two netlists with equal canon text
# are the same circuit.
proc pexcheck::canon {path} {
    set f [open $path]; set text [read $f]; close $f
    set out {}
    foreach line [split $text "\n"] {
        set t [regexp -all -inline {\S+} $line]
        if {[regexp {^[RrCc]} [lindex $t 0]] && [llength $t] == 4} {
            set line "[string index [lindex $t 0] 0] [lsort [lrange $t 1 2]] [lindex $t 3]"
        }
        lappend out $line
    }
    return [join [lsort $out] "\n"]
}

# Rewrite an extracted netlist in a canonical order (the extraction every
# bench reads, gen/build.tcl and sim/kitls_extract.tcl): Magic writes its
# elements, and extresist numbers its split nodes, in the order of hash
# tables that follow its memory, so any change to a generator reshuffles a
# netlist of the same circuit (with KLU, which the benches no longer use,
# ngspice's convergence moved with it: lsdcvs_4 took 19 Newton iterations
# per time point in one order, 2.7 with its R and C lines sorted).  Inside the subcircuit the devices come first,
# then the resistors, then the capacitors, each kind sorted by what follows
# its name (an R's or C's two nodes sorted first), and renamed in that
# order: two extractions of a layout differ only where extresist numbered
# its split nodes differently (that numbering follows Magic's heap too).
# Lines outside the subcircuit stay in place.
proc pexcheck::order {path cell} {
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set head {}; set tail {}; set el [dict create x {} r {} c {} o {}]
    set in 0; set done 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        set t [regexp -all -inline {\S+} $line]
        set w0 [string tolower [lindex $t 0]]
        if {!$in || $done} {
            if {$done} { lappend tail $line } else { lappend head $line }
            if {$w0 eq ".subckt" && [lindex $t 1] eq $cell} { set in 1 }
            continue
        }
        if {$w0 eq ".ends"} { set done 1; lappend tail $line; continue }
        if {![llength $t]} continue
        set k [string index $w0 0]
        if {$k in {r c} && [llength $t] == 4} {
            set nodes [lsort -dictionary [lrange $t 1 2]]
            set key "$nodes [lindex $t 3]"
            set line "[lindex $t 0] $key"
        } else {
            set key [lrange $t 1 end]
            if {$k ni {x r c}} { set k o }
        }
        dict lappend el $k [list $key $line]
    }
    if {!$in} { error "$path: no subcircuit $cell to order" }
    set out $head
    foreach k {x r c o} {
        set i 0
        foreach e [lsort -dictionary -index 0 [dict get $el $k]] {
            lassign $e key line
            # renamed in order (X0.., R0.., C0..): Magic's names follow its
            # heap too
            if {$k ne "o"} { set line "[string toupper $k]$i $key" }
            lappend out $line
            incr i
        }
    }
    set f [open $path w]; puts $f [join [concat $out $tail] "\n"]; close $f
}
