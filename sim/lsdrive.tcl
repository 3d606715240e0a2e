# What drive a converter's input needs.  A pass-gate converter's input A is
# the source of its pass device: on A's falling edge the driver must sink
# the keeper's current from VDDH until the restoring inverter flips, a
# fight a weak driver loses.  This bench drives every converter (10 fF on
# X, VDDL 1.26 V, VDDH 1.80 V) from an ideal 1.26 V ramp (50 ps) through a
# series resistance, and from our own inverters at 1.26 V (inv_N as in a
# VDDL island, the 1.26 V twins' layout), and records whether X follows with
# full swing (within 5 % of the rails) and its delays.
#
#   tclsh sim/lsdrive.tcl <sim corner> ...     (sim/bench.tcl corners)
#       every converter, one session each in turn
#   tclsh sim/lsdrive.tcl -cell <corner> <converter>
#       one converter (make signoff runs one job per converter and
#       corner): build/sim/lsdrive/<corner>/<converter>.tcl
#   tclsh sim/lsdrive.tcl -collect <corner> ...
#       the corner's file from the per-converter ones
# Each session holds one converter and its drivers, in a run folder of its
# own.  Writes build/sim/lsdrive.<corner>.tcl (set res {converter {driver
# {ok 0|1 tpd_rise s tpd_fall s}}}) and prints a table.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl

namespace eval lsdrive {
    # drivers: series resistances (ohm) from an ideal source, and our
    # inverters at VDDL (the input is then inverted)
    variable rs {2000 5000 10000}
    variable invs {trimsizer__inv_1 trimsizer__inv_2}
    variable load 10      ;# fF
    variable half 10e-9   ;# s, each input level held this long
}

# the converters in clist (default every one) in one session, in dir
proc lsdrive::run {corner dir {clist ""}} {
    variable rs; variable invs; variable load; variable half
    if {$clist eq ""} { set clist [cells::names ls] }
    set vh $sim::vddh; set vl $sim::vddl
    set ramp [expr {$sim::slew / 0.6}]
    sim::spiceinit $dir
    set deck $dir/lsdrive.$corner.sp
    set f [open $deck w]
    puts $f "* trimsizer: converter input drive (sim/lsdrive.tcl), corner $corner"
    puts -nonewline $f [sim::models $corner]
    puts $f ".option scale=1e-6"
    foreach c [concat $clist $invs] { puts $f ".include $::build/pex/$c.spice" }
    puts $f "Vh vh 0 $vh"
    puts $f "Vl vl 0 $vl"
    set t1 1e-9
    set t2 [expr {$t1 + $half}]
    set tend [expr {$t2 + $half}]
    puts $f "Vin in 0 pwl(0 0 [sim::_num $t1] 0 [sim::_num [expr {$t1 + $ramp}]] $vl [sim::_num $t2] $vl [sim::_num [expr {$t2 + $ramp}]] 0)"
    puts $f "Vinb inb 0 pwl(0 $vl [sim::_num $t1] $vl [sim::_num [expr {$t1 + $ramp}]] 0 [sim::_num $t2] 0 [sim::_num [expr {$t2 + $ramp}]] $vl)"
    set i 0
    set map {}
    foreach c $clist {
        foreach d [concat $rs $invs] {
            if {[string is integer $d]} {
                puts $f "R$i in a$i $d"
            } else {
                # the inverter from the inverted ramp: A rises with in
                puts $f "Xd$i inb a$i vl 0 vl 0 $d"
            }
            puts $f "X$i a$i x$i vl vh 0 vh 0 $c"
            puts $f "C$i x$i 0 ${load}f"
            set h [expr {$vl / 2.0}]
            set o [expr {$vh / 2.0}]
            puts $f ".meas tran m${i}_0_hi find v(x$i) at=[sim::_num [expr {$t2 - 0.05e-9}]]"
            puts $f ".meas tran m${i}_0_lo find v(x$i) at=[sim::_num [expr {$tend - 0.05e-9}]]"
            puts $f ".meas tran m${i}_0_tpd_rise trig v(in) val=$h rise=1 targ v(x$i) val=$o rise=1"
            puts $f ".meas tran m${i}_0_tpd_fall trig v(in) val=$h fall=1 targ v(x$i) val=$o fall=1"
            lappend map $i $c $d
            incr i
        }
    }
    puts $f ".tran 1p [sim::_num $tend] 0 10p"
    puts $f ".end"
    close $f
    set raw [sim::ngspice $deck]
    set res [dict create]
    foreach {i c d} $map {
        set hi [dict get $raw m${i}_0_hi]
        set lo [dict get $raw m${i}_0_lo]
        set ok [expr {$hi ne "" && $lo ne "" && $hi > 0.95 * $vh && $lo < 0.05 * $vh}]
        set v [dict create ok $ok hi $hi lo $lo]
        foreach k {tpd_rise tpd_fall} {
            set x [expr {[dict exists $raw m${i}_0_$k] ? [dict get $raw m${i}_0_$k] : ""}]
            dict set v $k [expr {$ok ? $x : ""}]
        }
        dict set res $c $d $v
    }
    return $res
}

# the table of one corner's results
proc lsdrive::print {k res secs} {
    puts "lsdrive $k ([format %.1f $secs] s): X follows A (full swing) when A is driven through / by:"
    dict for {c v} $res {
        set l {}
        dict for {d m} $v {
            set n [expr {[string is integer $d] ? "[expr {$d / 1000}]k" : [string map {trimsizer__ ""} $d]}]
            lappend l "$n [expr {[dict get $m ok] ? "yes" : "NO"}]"
        }
        puts "  $c: [join $l {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh sim/lsdrive.tcl <sim corner> ... | -cell <corner> <converter> | -collect <corner> ..."
    if {![llength $argv]} { puts stderr $usage; exit 2 }
    set mode run
    if {[lindex $argv 0] in {-cell -collect}} { set mode [string range [lindex $argv 0] 1 end]; set argv [lrange $argv 1 end] }
    if {$mode eq "cell"} {
        # one converter at one corner in a session and run folder of its own
        lassign $argv k c
        if {[llength $argv] != 2 || $c ni [cells::names ls]} { puts stderr "ERROR: sim/lsdrive.tcl: '$c' is not a converter of gen/cells.tcl\n$usage"; exit 2 }
        sim::corner $k
        set t0 [tpl::ms]
        set res [lsdrive::run $k $build/sim/lsdrive/run/$k/$c [list $c]]
        file mkdir $build/sim/lsdrive/$k
        set f [open $build/sim/lsdrive/$k/$c.tcl w]; puts $f "set res {$res}"; close $f
        puts "lsdrive $k $c: [format %.1f [expr {([tpl::ms] - $t0) / 1000.0}]] s"
        exit 0
    }
    foreach k $argv {
        sim::corner $k
        set t0 [tpl::ms]
        set all [dict create]
        foreach c [cells::names ls] {
            if {$mode eq "collect"} {
                set p $build/sim/lsdrive/$k/$c.tcl
                if {![file exists $p]} { puts stderr "ERROR: $c at $k: $p missing (tclsh sim/lsdrive.tcl -cell $k $c)"; exit 1 }
                unset -nocomplain res
                source $p
                if {![info exists res] || ![dict exists $res $c]} { puts stderr "ERROR: $c at $k: $p holds no result of $c"; exit 1 }
            } else {
                set res [lsdrive::run $k $build/sim/lsdrive/run/$k/$c [list $c]]
            }
            dict set all $c [dict get $res $c]
        }
        set f [open $build/sim/lsdrive.$k.tcl w]
        puts $f "set res {$all}"
        close $f
        lsdrive::print $k $all [expr {([tpl::ms] - $t0) / 1000.0}]
    }
}
