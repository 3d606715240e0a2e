# make setup: the project installs nothing of its own (Tcl throughout); it
# needs the machine's tools and kits.  Says what is missing and exits 1.
set need {magic netgen ngspice klayout openroad sta yosys tclsh}
set missing {}
foreach t $need {
    if {[auto_execok $t] eq ""} { lappend missing "tool '$t' not on PATH" }
}
foreach {v path} {PDK_ROOT sky130A/libs.tech/magic/sky130A.magicrc FLOW_HOME platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef} {
    if {![info exists env($v)]} { lappend missing "environment variable $v not set"; continue }
    if {![file exists $env($v)/$path]} { lappend missing "$env($v)/$path not found" }
}
# (gen/magicrun.tcl runs Magic under 'setarch -R', util-linux, and says so
# when the machine refuses it)
if {[auto_execok setarch] eq "" || [catch {exec setarch -R true}]} {
    puts "setup: note: 'setarch -R' is not available: Magic's extraction may order its netlists differently from another machine's"
}
if {[llength $missing]} {
    foreach m $missing { puts stderr "setup: $m" }
    exit 1
}
puts "setup: all tools and kits present"
