# The views of our cells the block reads (see plan::view): the LEF always
# written by char/lef.tcl from the cells being merged, and compared with
# the committed lib/trimsizer.lef (a difference is printed: the committed
# LEF is then stale against the build); the Liberty files from lib/ when
# committed, else written by char/liberty.tcl under build/block/views.
#   tclsh block/views.tcl
set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set env(TS_ROOT) $root
source $root/block/plan.tcl
file mkdir [plan::build]/views
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
foreach {kind how} {
    lef      {char/lef.tcl}
    tt       {char/liberty.tcl tt_025C_1v80}
    tt_1v26  {char/liberty.tcl tt_025C_1v26}
} {
    set p [plan::view $kind]
    if {[string match $root/lib/* $p]} {
        puts "block views: $kind from lib/[file tail $p]"
        continue
    }
    exec tclsh $root/[lindex $how 0] {*}[lrange $how 1 end] $p
    if {![file exists $p]} { error "block views: $p not written" }
    set note ""
    set lib $root/lib/[file tail $p]
    if {$kind eq "lef" && [file exists $lib]} {
        set note [expr {[slurp $lib] eq [slurp $p] ? ", equal to lib/[file tail $p]" : ", DIFFERS from lib/[file tail $p] (stale against the build)"}]
    }
    puts "block views: $kind written by [lindex $how 0] to [file tail $p]$note"
}
