# What every LVS in the project shares (netgen Tcl; also plain tclsh):
# filling a hand-written CDL's {parameter} widths from the sizing, and
# reading netgen's verdict.  Used by checks/lvs.tcl (cells) and
# block/lvs.tcl (the routed block).

namespace eval lvslib {}

# Fill a hand-written CDL's {name} placeholders from a parameter dict
# (the sizing: never the layout).
proc lvslib::fill_cdl {src dst params cell} {
    set f [open $src]; set text [read $f]; close $f
    set map {}
    foreach {m k} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
        if {![dict exists $params $k]} {
            error "$src: cell $cell: the CDL asks for parameter '$k', which the sizing does not set"
        }
        lappend map $m [dict get $params $k]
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
