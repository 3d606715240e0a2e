# The Liberty against an independent re-simulation: for every cell at every
# corner whose Liberty is committed in lib/, the post-layout bench
# (sim/bench.tcl, not the characterisation deck) at three points off the
# table index, each arc compared with the table's bilinear interpolation:
# cell_rise, cell_fall, rise_transition, fall_transition, the internal
# energy of a cycle (rise_power + fall_power, every supply), and the input
# pin capacitance (at the low point, where the table measured it).
#
# One ngspice session per cell and corner holds all its points, in a run
# folder of its own; the sessions run TS_JOBS (else the core count) at a
# time (sim::ngspice_each).
#
#   tclsh char/libcheck.tcl [-out dir] [ci|signoff|all|corner ...]
#       re-simulates the committed Liberty of the corners (default ci: the
#       corners every landing characterises; signoff: those `make signoff`
#       does), writes <dir>/errors.tcl (set res {rows}), <dir>/errors.txt
#       and <dir>/sims.tcl (the bench figures), default dir
#       build/libcheck; prints the worst arcs and the wall time;
#       exits 1 when an arc is more than 10 % off its table
# Procs (sourced by tests/views.test.tcl):
#   libcheck::corners ?set?                committed corners of a set (char/corners.tcl order)
#   libcheck::simulate corners             -> dict corner -> cell -> point -> bench figures
#   libcheck::compare libpath corner sims  -> {rows failures}
# rows: {corner cell arc point table sim err}; failures name cell, pin and table.
# Needs tech/template.tcl, gen/cells.tcl, sim/bench.tcl, sim/function.tcl,
# char/corners.tcl, char/char.tcl, char/libread.tcl; ::root, ::build set.

namespace eval libcheck {
    # off-index points {slew_ns load per unit drive (fF)}: between slew
    # index 0.04 and 0.07 / load 4 and 10, between 0.12 and 0.2 / 20 and
    # 35, between 0.6 and 1.0 / 35 and 60 (char/char.tcl)
    variable points {{0.045 7} {0.18 30} {0.7 45}}
    # the bench's half period: the corner's settle time (char/corners.tcl)
    # times this, plus the slowest driven edge and 0.5 ns; the bench's
    # energy takes off a leakage measured just before each input edge, so
    # the output must have settled far closer than the characterisation's
    # 2 % check
    variable settle_x 2.0
    # largest time step of the bench (s), as the characterisation's small
    # loads (char::parts)
    variable tmax 4e-12
    variable tol 0.10
    variable goal 0.03
}


# the committed Liberty corners of a set: ci (built and re-simulated on
# every landing), signoff (`make signoff`), all
proc libcheck::corners {{set ci}} {
    switch -- $set {
        ci      { set ks [corners::ci] }
        signoff { set ks [corners::extra] }
        all     { set ks [corners::names] }
        default { error "libcheck: no corner set '$set' (ci, signoff, all)" }
    }
    set out {}
    foreach k $ks {
        if {[file exists $::root/lib/trimsizer__$k.lib]} { lappend out $k }
    }
    return $out
}

# settle time of the bench for a kind at a corner and a load per drive (as
# char::segments stretches it)
proc libcheck::period {kind corner} {
    variable points
    set S [dict get [corners::get $corner settle] $kind]
    set lmax 0; set smax 0
    foreach p $points { set lmax [expr {max($lmax, [lindex $p 1])}]; set smax [expr {max($smax, [lindex $p 0])}] }
    variable settle_x
    set S [expr {$settle_x * $S * max(1.0, $lmax / $char::settle_load1)}]
    return [expr {2.0 * ($S + [sim::edge_span [expr {$smax * 1e-9}]] + 0.5e-9)}]
}

# Write every deck, run them (two at a time), return the bench figures:
# dict corner -> cell -> point index -> {load_pf slew_ns cell_rise ... (ns)
# e_int (pJ per cycle, load's C V^2 taken off) cin (pF)}
proc libcheck::simulate {klist dir} {
    variable points
    set save [list $sim::vddh $sim::slew $sim::loads $sim::tmax]
    set sim::tmax $libcheck::tmax
    set jobsl {}
    foreach k $klist {
        foreach c [corners::cells $k] {
            set sim::vddh [lindex [char::supplies $c $k] 0]
            set d [cells::get $c drive]
            set insts {}
            foreach p $points {
                lassign $p s l
                set in [fn::inst $::root $c $::build/pex/$c.spice]
                # the supplies the characterisation used at this corner
                lassign [char::supplies $c $k] vp vin vl
                dict set in vin $vin
                if {$vl ne ""} { dict set in vddl $vl }
                dict set in slew [expr {$s * 1e-9}]
                # the characterisation's input: the driven edge (sim::edge)
                dict set in edge driven
                set lf [expr {round($l * $d)}]
                dict set in loads [list $lf $lf]
                lappend insts $in
            }
            set T [period [cells::get $c kind] $k]
            # each session in a run folder of its own
            set deck [sim::deck [corners::get $k sim] $insts $dir/$k/$c $c $T]
            sim::spiceinit $dir/$k/$c
            lappend jobsl [list $k $c $deck $insts $T $sim::vddh]
        }
    }
    # the sessions, sim::jobs at a time
    sim::ngspice_each [lmap j $jobsl {lindex $j 2}] $dir
    set out [dict create]
    set code [catch {
        foreach j $jobsl {
            lassign $j k c deck insts T vddh
            set sim::vddh $vddh
            set r [sim::derive [corners::get $k sim] $insts [sim::parse_log [file rootname $deck].log] $T]
            set i 0
            foreach in $insts p $points {
                set L [lindex [dict get $in loads] 0]
                set m [dict get $r $i $L]
                set v [dict create slew_ns [lindex $p 0] load_pf [expr {$L * 1e-3}]]
                foreach {key b} {cell_rise tpd_rise cell_fall tpd_fall rise_transition tr_rise fall_transition tr_fall} {
                    if {[dict get $m $b] eq ""} { error "libcheck: $c at $k: the bench measured no $b (see [file rootname $deck].log)" }
                    dict set v $key [expr {[dict get $m $b] * 1e9}]
                }
                if {[dict get $m e_total] eq "" || [dict get $m cin] eq ""} { error "libcheck: $c at $k: no energy or input charge (see [file rootname $deck].log)" }
                dict set v e_int [expr {([dict get $m e_total] - $L * 1e-15 * $vddh * $vddh) * 1e12}]
                dict set v cin [expr {[dict get $m cin] * 1e12}]
                dict set out $k $c $i $v
                incr i
            }
        }
    } err opts]
    lassign $save sim::vddh sim::slew sim::loads sim::tmax
    if {$code} { return -options $opts $err }
    return $out
}

# a table of a timing or power group, or a failure naming cell, pin, table
proc libcheck::_tbl {grp key name pin fv} {
    upvar 1 $fv fails
    set g [libr::group1 $grp $key]
    if {$g eq ""} {
        lappend fails "$name pin $pin: no $key table"
        return ""
    }
    set t [libr::table $g]
    lassign $t i1 i2 rows
    set n2 [expr {max(1, [llength $i2])}]
    if {![llength $i1] || [llength $rows] != [llength $i1] || [llength [lindex $rows end]] != $n2} {
        lappend fails "$name pin $pin: $key table has not [llength $i1] x $n2 values"
        return ""
    }
    return $t
}

# Compare a Liberty file with the bench figures of its corner
proc libcheck::compare {libpath k sims} {
    variable tol
    set h [libr::open $libpath]
    set rows {}
    set fails {}
    dict for {c pts} [dict get $sims $k] {
        set name [corners::lib_name $c $k]
        set n [libr::cell $h $name]
        if {$n eq ""} { lappend fails "$name: not in $libpath"; continue }
        set in [cells::get $c in]
        set on [cells::get $c out]
        set op [libr::pin $n $on]
        set ip [libr::pin $n $in]
        if {$op eq ""} { lappend fails "$name pin $on: no such pin"; continue }
        if {$ip eq ""} { lappend fails "$name pin $in: no such pin"; continue }
        set tg [libr::timing $op $in]
        if {$tg eq ""} { lappend fails "$name pin $on: no timing arc from $in"; continue }
        set pw [libr::groups $op internal_power]
        if {![llength $pw]} { lappend fails "$name pin $on: no internal_power group"; continue }
        set cap [libr::attr $ip capacitance]
        if {$cap eq ""} { lappend fails "$name pin $in: no capacitance" }
        dict for {i v} $pts {
            set s [dict get $v slew_ns]
            set l [dict get $v load_pf]
            set pt [format "%.3fns/%.1ffF" $s [expr {$l * 1e3}]]
            set cmp {}
            foreach key {cell_rise cell_fall rise_transition fall_transition} {
                set t [_tbl $tg $key $name $on fails]
                if {$t ne ""} { lappend cmp $key [libr::lookup $t $s $l] [dict get $v $key] }
            }
            set e 0.0
            set ok 1
            foreach g $pw {
                foreach key {rise_power fall_power} {
                    set t [_tbl $g $key $name $on fails]
                    if {$t eq ""} { set ok 0; continue }
                    set e [expr {$e + [libr::lookup $t $s $l]}]
                }
            }
            if {$ok} { lappend cmp internal_energy $e [dict get $v e_int] }
            if {$i == 0 && $cap ne ""} { lappend cmp capacitance $cap [dict get $v cin] }
            foreach {key tbl sm} $cmp {
                set err [expr {abs($tbl - $sm) / abs($sm)}]
                lappend rows [list $k $c $key $pt $tbl $sm $err]
                if {$err > $tol} {
                    lappend fails [format "%s %s at %s: table %.5g, re-simulation %.5g (%.1f %%)" $name $key $pt $tbl $sm [expr {100 * $err}]]
                }
            }
        }
    }
    return [list $rows $fails]
}

# the worst error per corner, cell and arc, as rows for the goal
proc libcheck::worst {rows} {
    set w [dict create]
    foreach r $rows {
        lassign $r k c key pt tbl sm err
        if {![dict exists $w "$c $k $key"] || $err > [lindex [dict get $w "$c $k $key"] 1]} {
            dict set w "$c $k $key" [list $pt $err]
        }
    }
    return $w
}

proc libcheck::write {rows path} {
    file mkdir [file dirname $path]
    set f [open $path.tcl w]
    puts $f "set res {"
    foreach r $rows { puts $f "    {$r}" }
    puts $f "}"
    close $f
    set f [open $path.txt w]
    puts $f [format "%-14s %-26s %-16s %-14s %12s %12s %7s" corner cell arc point table resim err%]
    foreach r $rows {
        lassign $r k c key pt tbl sm err
        puts $f [format "%-14s %-26s %-16s %-14s %12.5g %12.5g %7.2f" $k $c $key $pt $tbl $sm [expr {100 * $err}]]
    }
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
    set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
    foreach f {tech/template.tcl gen/cells.tcl sim/bench.tcl sim/function.tcl char/corners.tcl char/char.tcl char/libread.tcl} {
        source $root/$f
    }
    set t0 [tpl::ms]
    set out $build/libcheck
    if {[lindex $argv 0] eq "-out"} { set out [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {[lindex $argv 0] in {ci signoff all}} {
        set ks [libcheck::corners [lindex $argv 0]]
    } else {
        set ks [expr {[llength $argv] ? $argv : [libcheck::corners]}]
    }
    foreach k $ks { corners::get $k }
    if {![llength $ks]} { puts stderr "ERROR: char/libcheck.tcl: no committed Liberty corner to check ($argv)"; exit 1 }
    set sims [libcheck::simulate $ks $out]
    # the bench figures, for the tests (tests/views.test.tcl compares the
    # committed and damaged Liberty files with them)
    set f [open $out/sims.tcl w]
    puts $f "set sims {$sims}"
    close $f
    set rows {}; set fails {}
    foreach k $ks {
        lassign [libcheck::compare $root/lib/trimsizer__$k.lib $k $sims] r f
        lappend rows {*}$r
        lappend fails {*}$f
        puts "libcheck $k: [llength $r] arcs, [llength $f] outside [expr {round(100 * $libcheck::tol)}] %"
    }
    libcheck::write $rows $out/errors
    set over 0
    foreach r $rows { if {[lindex $r 6] > $libcheck::goal} { incr over } }
    puts "libcheck: [llength $rows] arcs over [join $ks {, }], $over outside the goal of [expr {round(100 * $libcheck::goal)}] % ($out/errors.txt), [format %.1f [expr {([tpl::ms] - $t0) / 1000.0}]] s"
    foreach f $fails { puts "FAIL $f" }
    exit [expr {[llength $fails] > 0}]
}
