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
# The jobs come longest first, so that make -j packs them onto the cores
# with the least idle tail: a cell's cost grows with its width (its devices
# and parasitics; lib/trimsizer.lef's SIZE, 0 when there is none), and a
# converter's function check (a 10 ns period) outweighs a row cell's (2 ns).
# The order changes no result.
set width [dict create]
if {[file exists $root/lib/trimsizer.lef]} {
    set f [open $root/lib/trimsizer.lef]
    set m ""
    foreach l [split [read $f] "\n"] {
        if {[regexp {^MACRO (\S+)} $l -> m]} continue
        if {$m ne "" && [regexp {^\s+SIZE ([0-9.]+) BY} $l -> w]} { dict set width $m $w; set m "" }
    }
    close $f
}
proc cost {c} {
    global width
    set w [expr {[dict exists $width $c] ? [dict get $width $c] : 0.0}]
    return [expr {$w + ([cells::get $c kind] eq "ls" ? 0.01 : 0.0)}]
}
# jobs "<corner>/<cell>" sorted by their cell's cost, highest first (lsort is stable)
proc longest_first {jobs {kind_first 0}} {
    set keyed [lmap j $jobs {
        set c [lindex [split $j /] end]
        list [expr {($kind_first && [cells::get $c kind] eq "ls" ? 1000.0 : 0.0) + [cost $c]}] $j
    }]
    return [lmap x [lsort -real -decreasing -index 0 $keyed] {lindex $x 1}]
}

if {[lindex $argv 0] eq "-checks"} {
    set set [lindex $argv 1]
    if {$set ni {ci signoff all}} { puts stderr "usage: tclsh char/list.tcl -checks ci|signoff|all"; exit 2 }
    set jobs {}
    foreach kind {row ls} {
        foreach k [corners::checks_in $set $kind] {
            foreach c [cells::names $kind] {
                if {[corners::checks_cell $k $c]} { lappend jobs [corners::short $k]/$c }
            }
        }
    }
    puts [join [longest_first $jobs 1] \n]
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
set jobs {}
foreach k [expr {[llength $argv] ? $argv : [corners::names]}] {
    foreach c [corners::cells $k] { lappend jobs $k/$c }
}
puts [join [longest_first $jobs] \n]
