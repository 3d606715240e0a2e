# Characterisation of one cell at one corner in one ngspice session: every
# point of the 7x7 NLDM grid, the input capacitance and the leakage.  Plain
# Tcl; the measurement conventions of docs/conventions.md (delay 50%-50%,
# transition 20-80% of the output swing, ideal capacitor load, energy from
# each supply, leakage subtracted).  The input is a driven edge whose 20-80%
# time is the slew (sim::edge, sim/bench.tcl: the shape of a gate's output,
# not a linear ramp).
#
# The deck: one instance per load index, each on its own input source; the
# input steps through the slew index in turn (a rise and a fall per slew, the
# output settling after each), so a 10x9 grid costs 9 instances, not 90 (the
# model set-up of the sky130 binned devices dominates large decks).  The
# leakage comes from a deck of its own (char::leak_deck): two instances, the
# input held low and high, at their operating point, which costs no
# transient.
#
#   char::indices <cell>                       -> {slew_ns {...} load_ff {...}}
#   char::run <cell> <corner> <netlist> <dir>  -> result dict (see char::run)
#
# Needs tech/template.tcl, gen/cells.tcl, sim/bench.tcl, sim/function.tcl,
# char/corners.tcl; ::root set.

namespace eval char {
    # input slew index (ns, 20-80 %), the same for every cell: to 1.5 ns as
    # the sky130hs Liberty
    # the larger inverters' delay and energy bend with the slew: with
    # steps of 2 (0.5, 1.0) the bilinear interpolation ran 4 to 5 % under
    # the re-simulation (char/libcheck.tcl), with steps of 1.5 to 1.7 it
    # stays within a few %
    variable slews {0.01 0.02 0.04 0.07 0.12 0.2 0.35 0.6 1.0 1.5}
    # load index per unit drive (fF); a cell's index is its drive times this.
    # It reaches past the load where the output transition is 1.5 ns (the
    # largest slew) at every corner, so max_capacitance (liberty.tcl) lies
    # inside the table: about 220 fF per unit drive at tt 1.80 V
    # (steps under 2 from 20 fF on: a slow input's delay bends with the
    # load, and 40 to 80 fF left the interpolation 2.7 % under)
    variable loads1 {0 4 10 20 35 60 100 160 250}
    # the corners' settle times (char/corners.tcl) hold for this largest
    # load per unit drive; beyond it the output's settling grows in
    # proportion to the load (char::segments)
    variable settle_load1 60.0
    # grid point {slew load} whose input charge gives the input capacitance
    variable cap_point {3 2}
    # The load index runs in two ngspice decks (parts), each {load
    # positions, largest time step (s), settle factor}: the small loads
    # with fast edges need 4 ps steps (the truncation-error control alone
    # leaves a 20-80 % transition at no load 50 % off at 20 ps); the large
    # loads' edges are slow, their long settling runs at 20 ps.  Each part's
    # settle time grows with its own largest load (settle_load1), by its
    # factor: the internal energy is a few % of the load's C V^2, so
    # the output must settle to 0.1 %, not only to the 2 % the settle check
    # asks (at 1.26 V, 1 pF on buf_4 took 35 % off its rise_power at 1x)
    variable parts {{{0 1 2 3 4} 4e-12 1.0} {{5 6 7 8} 20e-12 2.0}}
    # the leakage deck holds each input state this many times the corner's
    # settle time before it measures (char::leak_deck)
    variable leak_hold 4.0
}

# Index of a cell: slews (ns) and loads (fF)
proc char::indices {c} {
    variable slews; variable loads1
    set d [cells::get $c drive]
    set l {}
    foreach x $loads1 { lappend l [expr {$x * $d}] }
    return [list slew_ns $slews load_ff $l]
}

# Supplies of a cell at a corner: {vpwr vin vddl}.  Row cells run from the
# corner's supply and swing their input over it; converters run VPWR from the
# corner's supply and VDDL (their input swing) from the corner's vddl.
proc char::supplies {c corner} {
    set v [corners::get $corner vdd]
    if {[cells::get $c kind] eq "ls"} {
        set l [corners::get $corner vddl]
        return [list $v $l $l]
    }
    return [list $v $v ""]
}

proc char::_n {x} { return [format %.6g $x] }

# Segments of the input: one per slew, {t_rise t_fall t_end span} (s),
# after a lead-in cycle at the first slew (the first element), which is not
# measured: the first measured edge starts from a state the transient
# itself settled, not from the operating point (whose solution, within
# ngspice's tolerances, differs with the path its iteration takes: it moved
# the first slew's energy by 3e-4 between two machines).
proc char::segments {c slews corner {lmax1 0} {x 1.0}} {
    variable settle_load1
    set st [corners::get $corner settle]
    set S [dict get $st [cells::get $c kind]]
    if {$lmax1 > $settle_load1} {
        # beyond the load the corner's times hold for, the output's own
        # settling (a row cell's time, in proportion to the load, times the
        # part's factor) comes on top of the cell's internal settling
        set Sr [expr {[dict exists $st row] ? [dict get $st row] : $S}]
        set S [expr {$S + $x * $Sr * $lmax1 / $settle_load1}]
    }
    set t 0.1e-9
    set out {}
    foreach s [linsert $slews 0 [lindex $slews 0]] {
        # the driven edge's whole span (sim::edge_span), not its 20-80 % time
        set r [sim::edge_span [expr {$s * 1e-9}]]
        set tr $t
        set tf [expr {$tr + $r + $S}]
        set te [expr {$tf + $r + $S}]
        lappend out [list $tr $tf $te $r]
        set t $te
    }
    return $out
}

# the deck folder, with one OpenMP thread per session (sim::spiceinit)
proc char::_spiceinit {dir} { sim::spiceinit $dir }

# one instance line with its own 0 V supply ammeters; pins by role
proc char::_inst {f c roles tag vl} {
    set map [dict create A a$tag Y y$tag VPWR vp$tag VPB vp$tag VGND 0 VNB 0 VDDL vl$tag]
    set conns {}
    foreach r $roles {
        if {![dict exists $map $r]} { error "char: cell $c: unknown pin role '$r' (gen/cells.tcl roles)" }
        lappend conns [dict get $map $r]
    }
    puts $f "X$tag $conns $c"
    puts $f "Vp$tag vp$tag vp 0"
    if {"VDDL" in $roles} {
        if {$vl eq ""} { error "char: cell $c has a VDDL pin but no VDDL supply" }
        puts $f "Vl$tag vl$tag vl 0"
    }
}

# Write the deck of part p (see parts); returns {path segments}.
proc char::deck {c corner netlist dir {p 0}} {
    variable cap_point; variable parts; variable loads1
    set idx [indices $c]
    set slews [dict get $idx slew_ns]
    lassign [lindex $parts $p] js tmax sx
    set loads [lmap j $js {lindex [dict get $idx load_ff] $j}]
    lassign [supplies $c $corner] vp vin vl
    set all [segments $c $slews $corner [lindex $loads1 [lindex $js end]] $sx]
    set segs [lrange $all 1 end]
    set tend [lindex $all end 2]
    set inv [fn::inverts $::root $c]
    set roles [cells::get $c roles]
    _spiceinit $dir
    set path [expr {$p == 0 ? "$dir/$c.sp" : "$dir/$c.p$p.sp"}]
    set f [open $path w]
    puts $f "* trimsizer characterisation: $c at $corner, loads [join $loads {, }] fF (char/char.tcl)"
    puts -nonewline $f [sim::models $corner [sim::solver [list $c]]]
    puts $f ".option scale=1e-6"
    puts $f ".include $netlist"
    puts $f "Vvp vp 0 $vp"
    if {$vl ne ""} { puts $f "Vvl vl 0 $vl" }
    # each segment a driven rising edge at tr and falling edge at tf, of
    # its slew (sim::edge_points); the lead-in at the first slew.  Times to
    # 12 digits (sim::pwl_time): a 10 ps edge's first points lie 0.1 ps
    # apart, and a deck runs past 100 ns
    set pwl "0 0"
    foreach sg $all s [linsert $slews 0 [lindex $slews 0]] {
        lassign $sg tr tf te r
        foreach {t v} [sim::edge_points $tr [expr {$s * 1e-9}] 0 $vin rise] { append pwl " [sim::pwl_time $t] [_n $v]" }
        foreach {t v} [sim::edge_points $tf [expr {$s * 1e-9}] $vin 0 fall] { append pwl " [sim::pwl_time $t] [_n $v]" }
    }
    foreach j $js L $loads {
        puts $f "Va$j a$j 0 pwl($pwl)"
        _inst $f $c $roles $j $vl
        if {$L > 0} { puts $f "Cl$j y$j 0 [_n [expr {$L * 1e-15}]]" }
    }
    puts $f ".tran 1p [_n $tend] 0 [_n $tmax]"

    set h [expr {$vin / 2.0}]
    set o [expr {$vp / 2.0}]
    set lo20 [expr {0.2 * $vp}]; set hi80 [expr {0.8 * $vp}]
    foreach j $js L $loads {
        set k 0
        foreach sg $segs {
            lassign $sg tr tf te r
            # the output rises on the input's rise (buffer) or fall (inverter)
            set or [expr {$inv ? $tf : $tr}]
            set of [expr {$inv ? $tr : $tf}]
            set ir [expr {$inv ? "fall" : "rise"}]
            set fin [expr {$inv ? "rise" : "fall"}]
            # each edge's window: from just before its input edge to just
            # before the next one
            set wr0 [expr {$or - 0.05e-9}]; set wr1 [expr {($inv ? $te : $tf) - 0.05e-9}]
            set wf0 [expr {$of - 0.05e-9}]; set wf1 [expr {($inv ? $tf : $te) - 0.05e-9}]
            set m m${k}_${j}
            puts $f ".meas tran ${m}_cell_rise trig v(a$j) val=$h td=[_n $wr0] $ir=1 targ v(y$j) val=$o td=[_n $wr0] rise=1"
            puts $f ".meas tran ${m}_cell_fall trig v(a$j) val=$h td=[_n $wf0] $fin=1 targ v(y$j) val=$o td=[_n $wf0] fall=1"
            puts $f ".meas tran ${m}_rise_transition trig v(y$j) val=$lo20 td=[_n $wr0] rise=1 targ v(y$j) val=$hi80 td=[_n $wr0] rise=1"
            puts $f ".meas tran ${m}_fall_transition trig v(y$j) val=$hi80 td=[_n $wf0] fall=1 targ v(y$j) val=$lo20 td=[_n $wf0] fall=1"
            foreach e {r f} w0 [list $wr0 $wf0] w1 [list $wr1 $wf1] {
                puts $f ".meas tran ${m}_q${e}_vp integ i(Vp$j) from=[_n $w0] to=[_n $w1]"
                if {$vl ne ""} { puts $f ".meas tran ${m}_q${e}_vl integ i(Vl$j) from=[_n $w0] to=[_n $w1]" }
                # settled by the end of the window
                puts $f ".meas tran ${m}_end${e} find v(y$j) at=[_n $w1]"
            }
            if {$k == [lindex $cap_point 0] && $j == [lindex $cap_point 1]} {
                puts $f ".meas tran m900_0_qin_rise integ i(Va$j) from=[_n [expr {$tr - 0.05e-9}]] to=[_n [expr {$tf - 0.05e-9}]]"
                puts $f ".meas tran m900_0_qin_fall integ i(Va$j) from=[_n [expr {$tf - 0.05e-9}]] to=[_n [expr {$te - 0.05e-9}]]"
            }
            incr k
        }
    }
    puts $f ".end"
    close $f
    return [list $path $segs]
}

# The leakage deck: the cell with its input held low and held high, each
# supply's current and the output once the cell is static.  Each input first
# makes the edge into its state (a latch or keeper is set by the edge, as in
# use; the operating point alone may settle a cross-coupled pair anywhere:
# it put lsdcvs_4 at ss -40 C at 0.8 uW), then holds it for leak_hold times
# the corner's settle time, where the currents are measured.  Returns its
# path.
proc char::leak_deck {c corner netlist dir} {
    variable slews; variable leak_hold
    lassign [supplies $c $corner] vp vin vl
    set roles [cells::get $c roles]
    set S [dict get [corners::get $corner settle] [cells::get $c kind]]
    set r [expr {[lindex $slews 0] * 1e-9 / 0.6}]
    set t1 0.1e-9
    # measured at tm, before the transient's last point (which need not
    # fall exactly on its stop time)
    set tm [_n [expr {$t1 + $r + $leak_hold * $S}]]
    set tend [expr {$tm + 0.25 * $S}]
    _spiceinit $dir
    set path $dir/$c.leak.sp
    set f [open $path w]
    puts $f "* trimsizer characterisation: $c at $corner, leakage (char/char.tcl)"
    puts -nonewline $f [sim::models $corner [sim::solver [list $c]]]
    puts $f ".option scale=1e-6"
    puts $f ".include $netlist"
    puts $f "Vvp vp 0 $vp"
    if {$vl ne ""} { puts $f "Vvl vl 0 $vl" }
    foreach st {lo hi} v0 [list $vin 0] v1 [list 0 $vin] {
        puts $f "Va$st a$st 0 pwl(0 $v0 [_n $t1] $v0 [_n [expr {$t1 + $r}]] $v1)"
        _inst $f $c $roles $st $vl
    }
    puts $f ".tran 1p [_n $tend]"
    foreach st {lo hi} {
        puts $f ".meas tran m901_0_ileak_${st}_vp find i(Vp$st) at=$tm"
        if {$vl ne ""} { puts $f ".meas tran m901_0_ileak_${st}_vl find i(Vl$st) at=$tm" }
        puts $f ".meas tran m901_0_y${st} find v(y$st) at=$tm"
    }
    puts $f ".end"
    close $f
    return $path
}

proc char::_get {raw k c corner} {
    if {![dict exists $raw $k] || [dict get $raw $k] eq ""} {
        error "char: $c at $corner: measure $k failed (see the ngspice log)"
    }
    return [dict get $raw $k]
}

# Characterise a cell: returns a dict
#   cell corner vdd vin vddl slew_ns load_ff
#   cell_rise cell_fall rise_transition fall_transition   (7x7 ns, rows = slew)
#   rise_power fall_power  (7x7 pJ: energy from VPWR over the output edge,
#       leakage taken off, and the load's C V^2 taken off the rising edge)
#   rise_power_vddl fall_power_vddl (converters: energy from VDDL, pJ)
#   cap_rise cap_fall cap (pF)
#   leak_lo leak_hi (nW, input low / high, all supplies)  leak_lo_vddl
#   leak_hi_vddl (nW, VDDL alone)
#   wall_s
proc char::run {c corner netlist dir} {
    set t0 [tpl::ms]
    set idx [indices $c]
    lassign [supplies $c $corner] vp vin vl
    variable parts
    set raw [sim::ngspice [leak_deck $c $corner $netlist $dir]]
    for {set p 0} {$p < [llength $parts]} {incr p} {
        lassign [deck $c $corner $netlist $dir $p] path segs
        set raw [dict merge $raw [sim::ngspice $path]]
        foreach j [lindex $parts $p 0] { set SEGS($j) $segs }
    }
    set inv [fn::inverts $::root $c]
    set res [dict create cell $c corner $corner vdd $vp vin $vin vddl $vl \
                 slew_ns [dict get $idx slew_ns] load_ff [dict get $idx load_ff]]
    # leakage (nW); a source's current is positive into its + node, so a
    # supply delivers -i
    foreach st {lo hi} {
        set y [_get $raw m901_0_y$st $c $corner]
        set want [expr {($st eq "hi") != $inv}]
        if {abs($y - ($want ? $vp : 0)) > 0.05 * $vp} {
            error "char: $c at $corner: output [format %.3f $y] V with the input held $st"
        }
        set iv [expr {-[_get $raw m901_0_ileak_${st}_vp $c $corner]}]
        set il 0.0
        if {$vl ne ""} { set il [expr {-[_get $raw m901_0_ileak_${st}_vl $c $corner]}] }
        set I($st,vp) $iv
        set I($st,vl) $il
        set pl [expr {$vl ne "" ? $il * $vl * 1e9 : 0.0}]
        dict set res leak_$st [expr {$iv * $vp * 1e9 + $pl}]
        dict set res leak_${st}_vddl $pl
    }
    # input capacitance (pF): charge into the input over each edge
    set qr [_get $raw m900_0_qin_rise $c $corner]
    set qf [_get $raw m900_0_qin_fall $c $corner]
    dict set res cap_rise [expr {abs($qr) / $vin * 1e12}]
    dict set res cap_fall [expr {abs($qf) / $vin * 1e12}]
    dict set res cap [expr {(abs($qr) + abs($qf)) / 2.0 / $vin * 1e12}]
    # the output is high after its rising edge: that window's leakage state
    set st_r [expr {$inv ? "lo" : "hi"}]
    set st_f [expr {$inv ? "hi" : "lo"}]
    set keys {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    if {$vl ne ""} { lappend keys rise_power_vddl fall_power_vddl }
    foreach key $keys { set T($key) {} }
    set k 0
    foreach s [dict get $idx slew_ns] {
        foreach key $keys { set row($key) {} }
        set j 0
        foreach L [dict get $idx load_ff] {
            if {![info exists SEGS($j)]} { error "char: load position $j is in no part (char::parts)" }
            lassign [lindex $SEGS($j) $k] tr tf te r
            set len_r [expr {$inv ? $te - $tf : $tf - $tr}]
            set len_f [expr {$inv ? $tf - $tr : $te - $tf}]
            set m m${k}_$j
            foreach key {cell_rise cell_fall rise_transition fall_transition} {
                lappend row($key) [expr {[_get $raw ${m}_$key $c $corner] * 1e9}]
            }
            foreach e {r f} want [list $vp 0] {
                set y [_get $raw ${m}_end$e $c $corner]
                if {abs($y - $want) > 0.02 * $vp} {
                    error "char: $c at $corner: slew $s ns load $L fF: output [format %.3f $y] V at the end of the [expr {$e eq "r" ? "rising" : "falling"}] window, not settled at $want V"
                }
            }
            foreach e {r f} len [list $len_r $len_f] st [list $st_r $st_f] key {rise_power fall_power} {
                set q [_get $raw ${m}_q${e}_vp $c $corner]
                set ev [expr {(-$q - $I($st,vp) * $len) * $vp}]
                if {$e eq "r"} { set ev [expr {$ev - $L * 1e-15 * $vp * $vp}] }
                lappend row($key) [expr {$ev * 1e12}]
                if {$vl ne ""} {
                    set q [_get $raw ${m}_q${e}_vl $c $corner]
                    lappend row(${key}_vddl) [expr {(-$q - $I($st,vl) * $len) * $vl * 1e12}]
                }
            }
            incr j
        }
        foreach key $keys { lappend T($key) $row($key) }
        incr k
    }
    foreach key $keys { dict set res $key $T($key) }
    dict set res wall_s [expr {([tpl::ms] - $t0) / 1000.0}]
    return $res
}
