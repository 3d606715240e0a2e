# What every LVS in the project shares (netgen Tcl; also plain tclsh):
# filling a CDL's {parameter} widths from the sizing, and
# reading netgen's verdict.  Used by checks/lvs.tcl (cells) and
# block/lvs.tcl (the routed block).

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
