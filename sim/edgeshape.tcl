# The shape of a driven edge: what an input sees in use is no linear ramp
# but a gate's output, whose last fifth creeps to the rail.  This bench
# measures that shape once, on our own inverter as a net's driver:
# trimsizer__inv_2 (the extraction with R and C) at tt, 1.80 V, its input an
# ideal 10 ps ramp, its output into 40 fF (a load that sets the edge: the
# output's 20-80 % time is many times the input's).  Each output edge is
# normalised: time in units of its own 20-80 % time from its 50 % crossing,
# voltage as the fraction of the swing it has covered.
#
# sim::edge (sim/bench.tcl) holds the committed table; the characterisation
# (char/char.tcl) and the Liberty's re-simulation (char/libcheck.tcl) drive
# every input with it, stretched to each slew.  tests/chain.test.tcl runs
# this bench again and compares.
#
#   tclsh sim/edgeshape.tcl [dir]     prints the table (sim::edge's form)
# environment: TS_ROOT, TS_BUILD

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl

namespace eval edgeshape {
    variable cell   trimsizer__inv_2
    variable corner tt_025C_1v80
    variable slew   10e-12   ;# the driver's input, 20-80 %
    variable load   40       ;# fF
    variable half   3e-9     ;# each input level held this long (s)
}

# the normalised edge of the output's samples {t v ...}: {x f ...} at the
# fractions of sim::edge_fractions (rising: f of the swing covered)
proc edgeshape::normalise {samples vdd sense} {
    set pts {}
    foreach {t v} $samples {
        set f [expr {$v / $vdd}]
        if {$sense eq "fall"} { set f [expr {1.0 - $f}] }
        lappend pts $t $f
    }
    # the first crossing of each fraction, upward, interpolated
    set cross {}
    foreach x [concat $sim::edge_fractions 0.2 0.8] {
        set tc ""
        foreach {ta fa} [lrange $pts 0 end-2] {tb fb} [lrange $pts 2 end] {
            if {$fa < $x && $fb >= $x} { set tc [expr {$ta + ($x - $fa) * ($tb - $ta) / ($fb - $fa)}]; break }
        }
        if {$tc eq ""} { error "edgeshape: the $sense edge never crosses [expr {$x * 100}] % of the swing" }
        dict set cross $x $tc
    }
    set s [expr {[dict get $cross 0.8] - [dict get $cross 0.2]}]
    set t50 [dict get $cross 0.5]
    set out {}
    foreach x $sim::edge_fractions {
        lappend out [format %.3f [expr {([dict get $cross $x] - $t50) / $s}]] $x
    }
    return $out
}

proc edgeshape::measure {dir} {
    variable cell; variable corner; variable slew; variable load; variable half
    set vdd [sim::vdd $corner]
    set r [expr {$slew / 0.6}]
    sim::spiceinit $dir
    set deck $dir/edgeshape.sp
    set f [open $deck w]
    puts $f "* trimsizer: the shape of a driven edge (sim/edgeshape.tcl)"
    puts -nonewline $f [sim::models $corner [sim::solver [list $cell]]]
    puts $f ".option scale=1e-6"
    puts $f ".include $::build/pex/$cell.spice"
    # the input rises at 0.2 ns (output falls), falls half later (output rises)
    set t1 0.2e-9; set t2 [expr {$t1 + $half}]
    puts $f "Va a 0 pwl(0 0 $t1 0 [expr {$t1 + $r}] $vdd $t2 $vdd [expr {$t2 + $r}] 0)"
    puts $f "Vp vp 0 $vdd"
    set map [dict create A a Y y VPWR vp VPB vp VGND 0 VNB 0]
    puts $f "X1 [lmap p [cells::get $cell roles] {dict get $map $p}] $cell"
    puts $f "Cl y 0 ${load}f"
    puts $f ".tran 1p [expr {$t2 + $half}] 0 1p"
    puts $f ".control\nrun\nwrdata $dir/edgeshape.txt v(y)\n.endc"
    puts $f ".end"
    close $f
    file delete $dir/edgeshape.txt
    catch {exec env OMP_WAIT_POLICY=passive sh -c "cd $dir && exec ngspice -b edgeshape.sp" > $dir/edgeshape.log 2>@1}
    if {![file exists $dir/edgeshape.txt]} { error "edgeshape: ngspice wrote no waveform (see $dir/edgeshape.log)" }
    set fall {}; set rise {}
    set fh [open $dir/edgeshape.txt]
    while {[gets $fh line] >= 0} {
        if {[llength $line] < 2} continue
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} { error "edgeshape: unreadable line '$line' in $dir/edgeshape.txt" }
        if {$t >= $t1 && $t < $t2} { lappend fall $t $v } elseif {$t >= $t2} { lappend rise $t $v }
    }
    close $fh
    return [list rise [normalise $rise $vdd rise] fall [normalise $fall $vdd fall]]
}

if {[info script] eq $argv0} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : "$build/sim/edgeshape"}]
    set e [edgeshape::measure $dir]
    foreach k {rise fall} { puts "$k {[dict get $e $k]}" }
}
