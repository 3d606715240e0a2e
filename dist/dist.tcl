# make dist: the library folder a user copies whole,
#   build/dist/trimsizer-<VERSION>/
#     gds/trimsizer.gds     every LEF macro under its own name (the _1v26
#                           twins are exact copies of the layout they are
#                           drawn as), one merged file (dist/gds.rb)
#     lef/trimsizer.lef     the LEF (lib/)
#     lib/*.lib             every Liberty corner in lib/
#     verilog/trimsizer.v   the functional models
#     cdl/trimsizer.cdl     the schematics of cdl/ (written in this repository) with numeric widths
#                           (filled from sizing/ by checks/lvslib.tcl's
#                           filler), one .SUBCKT per LEF macro
#     spice/<macro>.spice   Magic's extraction with parasitic C of every
#                           macro (a twin: its drawn cell's, renamed)
#     doc/                  the datasheets (docs/cells/)
#     orfs/config.mk        the ORFS platform fragment
#     orfs/dont_use.tcl     the PRE_FLOORPLAN_TCL hook (see config.mk)
#     LICENSE, README.md
#   tclsh dist/dist.tcl [outdir]
# environment: TS_BUILD (default build/)
set t0 [clock milliseconds]
set root [file normalize [file dirname [info script]]/..]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/gen/cells.tcl
source $root/char/corners.tcl
source $root/checks/lvslib.tcl
source $root/dist/dontuse.tcl

proc fail {msg} { puts stderr "ERROR: dist/dist.tcl: $msg"; exit 1 }
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc spit {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }

set version [string trim [slurp $root/VERSION]]
if {![regexp {^\d+\.\d+\.\d+$} $version]} { fail "VERSION: '$version' is not <major>.<minor>.<patch>" }
set name trimsizer-$version
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : "$build/dist/$name"}]

# the macros of the LEF and the cell each is drawn as
set lef [slurp $root/lib/trimsizer.lef]
set macros [regexp -all -inline -line {^MACRO (\S+)$} $lef]
set macros [lmap {m n} $macros {set n}]
if {![llength $macros]} { fail "lib/trimsizer.lef: no MACRO" }
proc drawn_as {m} {
    if {$m in [cells::names]} { return $m }
    foreach c [cells::names] {
        foreach s [corners::variants $c] {
            if {$m eq [corners::cell_name $c $s]} { return $c }
        }
    }
    fail "lib/trimsizer.lef: macro $m is no cell of gen/cells.tcl nor a corner variant of one"
}
# inputs present before anything is written
foreach m $macros {
    set c [drawn_as $m]
    foreach p [list $build/gds/$c.gds $build/pex/$c.spice $root/cdl/$c.cdl $root/sizing/$c.tcl] {
        if {![file exists $p]} { fail "macro $m: missing $p (run make cells)" }
    }
}
set libs [lsort [glob -nocomplain $root/lib/trimsizer__*.lib]]
if {![llength $libs]} { fail "lib/: no Liberty" }
foreach p [list $root/lib/trimsizer.v $root/LICENSE] {
    if {![file exists $p]} { fail "missing $p" }
}

file delete -force $out
foreach d {gds lef lib verilog cdl spice doc orfs} { file mkdir $out/$d }
set tmp $out.tmp
file delete -force $tmp
file mkdir $tmp

# LEF, Liberty, Verilog, datasheets, licence
file copy $root/lib/trimsizer.lef $out/lef/
foreach l $libs { file copy $l $out/lib/ }
file copy $root/lib/trimsizer.v $out/verilog/
foreach f [glob -nocomplain $root/docs/cells/*] { file copy $f $out/doc/ }
file copy $root/LICENSE $out/LICENSE

# GDS
set map {}
foreach m $macros {
    set c [drawn_as $m]
    append map "$m $build/gds/$c.gds $c\n"
}
spit $tmp/gds.map $map
if {[catch {exec klayout -b -r $root/dist/gds.rb -rd map=$tmp/gds.map -rd out=$out/gds/trimsizer.gds 2>@1} msg]} {
    fail "GDS merge (dist/gds.rb): $msg"
}
puts "dist: gds/trimsizer.gds, [llength $macros] cells"

# CDL (numeric widths) and SPICE (extraction with parasitic C), per macro
proc rename_subckt {text from to} {
    regsub -all -nocase -line "^(\\.subckt\\s+)${from}(\\s)" $text "\\1$to\\2" text
    regsub -all -nocase -line "^(\\.ends\\s+)${from}\\s*$" $text "\\1$to" text
    return $text
}
set cdl "* trimsizer $version: schematics of every LEF macro, widths and lengths in um\n"
append cdl "* (the schematics of cdl/, filled from sizing/; a _1v26 twin is its drawn cell).\n"
append cdl "* Devices are sky130A subcircuits (X... sky130_fd_pr__...), as Magic extracts them.\n"
foreach m $macros {
    set c [drawn_as $m]
    lvslib::fill_cdl $root/cdl/$c.cdl $tmp/$c.cdl [cells::read_sizing $c $root/sizing/$c.tcl] $c
    set t [slurp $tmp/$c.cdl]
    if {[regexp {\{[A-Za-z_]} $t]} { fail "cdl/$c.cdl: a placeholder is left after filling" }
    append cdl "\n" [rename_subckt $t $c $m]
    spit $out/spice/$m.spice [rename_subckt [slurp $build/pex/$c.spice] $c $m]
}
spit $out/cdl/trimsizer.cdl $cdl
puts "dist: cdl/trimsizer.cdl, spice/ ([llength $macros] macros)"

# ORFS platform fragment and its floorplan hook
spit $out/orfs/config.mk [dontuse::config_mk $version $libs $macros]
spit $out/orfs/dont_use.tcl [dontuse::hook]
spit $out/README.md [dontuse::readme $version $macros $libs]
file delete -force $tmp
puts "dist: $out ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
