# LEF pins against the layout: every pin rectangle of every macro lies on a
# shape of the labelled net of the same name in the cell's GDS (KLayout,
# char/lefpins.rb), and every labelled net is a pin.  The <cell>_1v26 macros
# are checked against the GDS of <cell>.  VPB/VNB are the only pins allowed
# without a labelled metal net: they are the sky130hs convention (small met1
# rectangles, char/lef.tcl), the layout labels the wells.
#
#   tclsh char/lefcheck.tcl <file.lef> [report]
# environment: TS_ROOT, TS_BUILD.  Exit 1 (and the failures on stderr) when
# a pin is off its shape, a macro or a net is missing.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/gen/cells.tcl
source $root/char/corners.tcl

namespace eval lefcheck {}

# returns {report failures}
proc lefcheck::run {lef workdir} {
    file mkdir $workdir
    set jobs $workdir/lefcheck.jobs
    set f [open $jobs w]
    foreach c [cells::names] {
        set gds $::build/gds/$c.gds
        if {![file exists $gds]} { error "$gds: no GDS for $c (run make cells)" }
        foreach s [corners::variants $c] { puts $f "[corners::cell_name $c $s] $gds" }
    }
    close $f
    set rep [exec klayout -b -r $::root/char/lefpins.rb -rd lef=[file normalize $lef] -rd jobs=$jobs 2>@1]
    set fails {}
    set npins 0
    foreach line [split $rep "\n"] {
        switch -glob -- $line {
            "PIN * OK" { incr npins }
            "PIN * NONET" {
                if {[lindex $line 2] ni {VPB VNB}} { lappend fails "LEF pin with no labelled net in the layout: [lrange $line 1 end]" }
            }
            "PIN *" { lappend fails "pin off its layout shape: [lrange $line 1 end]" }
            "NOPIN *" { lappend fails "labelled net without a LEF pin: [lrange $line 1 end]" }
            "NOMACRO *" { lappend fails "no macro in the LEF: [lindex $line 1]" }
            "UNLABELLED *" {
                if {[lindex $line 2] ni {VPB VNB}} { lappend fails "LEF pin with no labelled net in the layout: [lrange $line 1 end]" }
            }
            "" {}
            default { lappend fails "klayout: $line" }
        }
    }
    if {$npins == 0} { lappend fails "no pin rectangle checked" }
    return [list $rep $fails]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} { puts stderr "usage: tclsh char/lefcheck.tcl <file.lef> \[report\]"; exit 2 }
    lassign [lefcheck::run [lindex $argv 0] $build/views] rep fails
    if {[llength $argv] > 1} { set f [open [lindex $argv 1] w]; puts $f $rep; close $f }
    foreach x $fails { puts stderr "LEF: $x" }
    puts "lefcheck [lindex $argv 0]: [regexp -all -line {^PIN .* OK$} $rep] pin rectangles on their shapes, [llength $fails] failures"
    exit [expr {[llength $fails] > 0}]
}
