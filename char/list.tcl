# The characterisation jobs, one "<corner>/<cell>" a line (for make), or the
# corners of char/corners.tcl.
#   tclsh char/list.tcl [corner ...]       jobs of these (default every Liberty) corners
#   tclsh char/list.tcl -corners ci|corners|all|checks
#       the Liberty corners `make` builds (ci), only `make signoff` builds
#       (corners), every Liberty corner (all); every function-check corner
#       (checks, under its short name where it has one: tt, ss, ss_m40)
#   tclsh char/list.tcl -checks ci|signoff|all
#       the function-check jobs, one "<corner>/<cell>" a line (the corner
#       under its short name where it has one): those every landing runs
#       (ci), those `make signoff` runs (signoff), or both (all)
set root [file normalize [file dirname [info script]]/..]
source $root/gen/cells.tcl
source $root/char/corners.tcl
if {[lindex $argv 0] eq "-checks"} {
    set set [lindex $argv 1]
    if {$set ni {ci signoff all}} { puts stderr "usage: tclsh char/list.tcl -checks ci|signoff|all"; exit 2 }
    foreach kind {row ls} {
        foreach k [corners::checks_in $set $kind] {
            foreach c [cells::names $kind] {
                if {[corners::checks_cell $k $c]} { puts [corners::short $k]/$c }
            }
        }
    }
    exit 0
}
if {[lindex $argv 0] eq "-corners"} {
    switch -- [lindex $argv 1] {
        ci      { puts [join [corners::ci]] }
        corners { puts [join [corners::extra]] }
        all     { puts [join [corners::names]] }
        checks  {
            set short [dict create]
            dict for {a k} $corners::alias { dict set short $k $a }
            set kind [lindex $argv 2]
            puts [join [lmap k [corners::checks $kind] {expr {[dict exists $short $k] ? [dict get $short $k] : $k}}]]
        }
        default { puts stderr "usage: tclsh char/list.tcl -corners ci|corners|all|checks \[kind\]"; exit 2 }
    }
    exit 0
}
foreach k [expr {[llength $argv] ? $argv : [corners::names]}] {
    foreach c [corners::cells $k] { puts $k/$c }
}
