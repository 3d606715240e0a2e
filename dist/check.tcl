# The dist folder's check (make dist runs it; tests/dist.test.tcl runs it on
# the folder and on damaged copies):
#   - every LEF macro is a cell of gds/trimsizer.gds whose prBoundary
#     (235/4) is at the origin and of the LEF SIZE, and the GDS holds no
#     other cell;
#   - every Liberty in lib/ holds every cell its corner holds
#     (char/corners.tcl) and only LEF macros; every macro is in a Liberty;
#   - netgen reads cdl/trimsizer.cdl, it has a .SUBCKT for every macro, no
#     placeholder is left, and each macro's schematic matches Magic's LVS
#     extraction of the cell it is drawn as (build/lvs), uniquely, without
#     property errors (netgen's report read whole, lvslib::report);
#   - each macro's .SUBCKT line in cdl/trimsizer.cdl and in
#     spice/<macro>.spice lists its ports in the order the library states
#     for the cell it is drawn as (lvslib::port_order): a user instantiates
#     them by position;
#   - every macro has spice/<macro>.spice; LICENSE, verilog, orfs/config.mk
#     (its ADDITIONAL_* files exist in the folder) are there.
#   tclsh dist/check.tcl <dist folder>
# Prints one line per failure and "dist check: PASS|FAIL ..."; exits 1 on
# a failure.  environment: TS_BUILD (default build/)
set root [file normalize [file dirname [info script]]/..]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/gen/cells.tcl
source $root/char/corners.tcl
source $root/checks/lvslib.tcl
set d [file normalize [lindex $argv 0]]
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
set bad {}
proc bad {msg} { lappend ::bad $msg; puts "dist check: $msg" }

foreach p {LICENSE lef/trimsizer.lef gds/trimsizer.gds cdl/trimsizer.cdl verilog/trimsizer.v orfs/config.mk orfs/dont_use.tcl} {
    if {![file exists $d/$p]} { bad "missing $p" }
}
if {[llength $bad]} { puts "dist check: FAIL [llength $bad]"; exit 1 }
if {![regexp {Apache License\s+Version 2\.0} [slurp $d/LICENSE]]} { bad "LICENSE is not Apache-2.0" }

# LEF macros and sizes
set lef [slurp $d/lef/trimsizer.lef]
set size [dict create]
set m ""
foreach line [split $lef \n] {
    if {[regexp {^MACRO (\S+)} $line -> m]} continue
    if {$m ne "" && [regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $line -> w h]} {
        dict set size $m [list $w $h]
        set m ""
    }
}
set macros [dict keys $size]
if {![llength $macros]} { bad "lef/trimsizer.lef: no macro" }

# GDS
set gds [dict create]
set out [exec klayout -b -r $root/dist/gds.rb -rd list=$d/gds/trimsizer.gds 2>@1]
foreach line [split $out \n] {
    if {[llength $line] >= 2} { dict set gds [lindex $line 0] [lrange $line 1 end] }
}
foreach m $macros {
    if {![dict exists $gds $m]} { bad "gds/trimsizer.gds: no cell $m"; continue }
    set g [dict get $gds $m]
    if {[lindex $g 0] eq "none"} { bad "gds/trimsizer.gds: cell $m has no prBoundary (235/4)"; continue }
    lassign $g x0 y0 x1 y1
    lassign [dict get $size $m] w h
    if {abs($x0) > 1e-6 || abs($y0) > 1e-6 || abs($x1 - $w) > 1e-6 || abs($y1 - $h) > 1e-6} {
        bad "gds/trimsizer.gds: cell $m boundary $x0 $y0 $x1 $y1, LEF SIZE $w BY $h"
    }
}
foreach c [dict keys $gds] {
    if {$c ni $macros} { bad "gds/trimsizer.gds: cell $c is no LEF macro" }
}

# Liberty
set inlib {}
foreach l [lsort [glob -nocomplain $d/lib/trimsizer__*.lib]] {
    set corner [regsub {^trimsizer__(.*)\.lib$} [file tail $l] {\1}]
    set have [lmap {- c} [regexp -all -inline {\n\s*cell \("?([A-Za-z0-9_]+)"?\)} [slurp $l]] {set c}]
    if {[catch {corners::cells $corner} want]} {
        bad "lib/[file tail $l]: corner $corner is not in char/corners.tcl"
        set want {}
    }
    foreach c $want {
        set n [corners::lib_name $c $corner]
        if {$n ni $have} { bad "lib/[file tail $l]: no cell $n" }
    }
    foreach c $have {
        if {$c ni $macros} { bad "lib/[file tail $l]: cell $c is no LEF macro" }
        lappend inlib $c
    }
}
if {![llength $inlib]} { bad "lib/: no Liberty" }
foreach m $macros {
    if {$m ni $inlib} { bad "macro $m is in no Liberty" }
    if {![file exists $d/spice/$m.spice]} { bad "missing spice/$m.spice" }
}

# CDL: netgen reads it, every macro, numeric, LVS against the cell's extraction
set cdl [slurp $d/cdl/trimsizer.cdl]
if {[regexp {\{[A-Za-z_][A-Za-z0-9_]*\}} $cdl m]} { bad "cdl/trimsizer.cdl: placeholder $m left" }
set pairs {}
foreach m $macros {
    set drawn $m
    foreach c [cells::names] {
        foreach s [corners::variants $c] { if {[corners::cell_name $c $s] eq $m} { set drawn $c } }
    }
    if {![file exists $build/lvs/$drawn.spice]} { bad "macro $m: no extraction $build/lvs/$drawn.spice (make cells)"; continue }
    lappend pairs $m $build/lvs/$drawn.spice $drawn
}
set tmp [file dirname $d]/check.[file tail $d]
file delete -force $tmp
file mkdir $tmp
set f [open $tmp/lvs.tcl w]
puts $f "source $root/checks/lvslib.tcl"
puts $f "set s \[readnet spice $d/cdl/trimsizer.cdl\]"
puts $f "puts \"CELLS \[cells list \$s\]\""
foreach {m sp drawn} $pairs {
    puts $f "set l \[readnet spice $sp\]"
    puts $f "lvs \[list \$l $drawn\] \[list \$s $m\] $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $tmp/$m.out"
}
close $f
catch {exec netgen -batch source $tmp/lvs.tcl 2>@1} nout
set listed {}
regexp -line {^CELLS (.*)$} $nout -> listed
if {$listed eq ""} { bad "netgen did not read cdl/trimsizer.cdl:\n[string range $nout 0 1500]" }
foreach m $macros {
    if {$m ni $listed} { bad "cdl/trimsizer.cdl: netgen finds no subcircuit $m" }
}
foreach {m sp drawn} $pairs {
    # netgen's report of the macro, read whole (a missing one fails too)
    set why [lvslib::report $tmp/$m.out [list $drawn $m] [lvslib::ports $drawn]]
    if {[llength $why]} { bad "cdl/trimsizer.cdl: $m against [file tail $sp]: [join $why {; }]" }
    # the port order a user instantiates by
    set p [lvslib::port_order $drawn [list cdl/trimsizer.cdl $d/cdl/trimsizer.cdl spice/$m.spice $d/spice/$m.spice] $m]
    if {$p ne ""} { bad $p }
}
file delete -force $tmp

# ORFS fragment: what it adds is in the folder
set mk [slurp $d/orfs/config.mk]
foreach {- v p} [regexp -all -inline {export (ADDITIONAL_\w+) \+= \$\(TRIMSIZER_HOME\)/(\S+)} $mk] {
    if {![file exists $d/$p]} { bad "orfs/config.mk: $v names $p, not in the folder" }
}
foreach v {ADDITIONAL_LEFS ADDITIONAL_LIBS ADDITIONAL_GDS DONT_USE_CELLS} {
    if {![regexp "export $v \\+=" $mk]} { bad "orfs/config.mk: no $v" }
}
foreach line [split $mk \n] {
    if {[regexp {^export DONT_USE_CELLS \+= (\S+)(.*)$} $line -> p rest] && ![regexp {#\s*\S} $rest]} {
        bad "orfs/config.mk: DONT_USE $p without its reason"
    }
}

if {[llength $bad]} {
    puts "dist check: FAIL [llength $bad] ([file tail $d])"
    exit 1
}
puts "dist check: PASS [file tail $d]: [llength $macros] macros in GDS, LEF, CDL (netgen LVS each), spice; [llength [glob $d/lib/*.lib]] Liberty"
