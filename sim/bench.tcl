# The bench: one ngspice deck per corner for a list of cells, every vector
# and measure of docs/conventions.md in one transient, one model load.
# Plain Tcl (tclsh, netgen, magic all can source it).
#
#   sim::run <corner> <list of instances> <workdir> <tag>  -> dict of results
# an instance is a dict:
#   cell     subcircuit name
#   netlist  SPICE file defining it (Magic extraction, or the kit's netlist)
#   pins     the subcircuit's pin order, using the role names
#            A (input), Y (output), VPWR VGND VPB VNB, VDDL (converters)
#   inv      1 when the output inverts the input
#   vin      input swing in V, or VDDH / VDDL: the corner's supply (VDDH for
#            row cells, VDDL for converters)
#   vddl     VDDL supply in V or VDDL (the corner's); absent when the cell
#            has none
# VPWR = VPB is the corner's vdd (char/corners.tcl).
#   kit      1 when the netlist is the kit's (needs the kit's model names)
#   slew     (optional) this instance's input slew (s), instead of sim::slew
#   edge     (optional) ramp (default: linear, the conventions' stimulus) or
#            driven (sim::edge, the characterisation's stimulus)
#   loads    (optional) its own loads, a dict tag -> fF (a tag is a number
#            or lower-case name such as fo4); default every L of sim::loads
#            under its own name.
# Results, per instance index i and load L (5, 10 fF):
#   tpd_rise tpd_fall tr_rise tr_fall (s), e_vpwr e_vddl e_total (J per
#   cycle, leakage subtracted), leak_vpwr leak_vddl (W, mean of input low and
#   high), vmin vmax (V, output over a settled cycle), lo hi (V, the output
#   settled with the input low / high), cin (F, input capacitance of one
#   copy, the same at every load).

# The corners (models, temperature, supplies) are the rows of the one corner
# table, char/corners.tcl; the conventions' short names tt, ss, ss_m40 are
# its aliases.
source [file join [file dirname [file normalize [info script]]] .. char corners.tcl]

namespace eval sim {
    # conventions (docs/conventions.md): the supplies of the tt row
    variable vddh  [corners::get tt vdd]
    variable vddl  [corners::get tt vddl]
    variable slew  50e-12     ;# input 20-80 %
    variable loads {5 10}     ;# fF
    variable tmax  ""         ;# largest time step (s); "" = ngspice's (the 1 ps step)
}

proc sim::corner_names {} { return [corners::checks] }

# {fet temp vdd [vddl]} of a corner (or alias)
proc sim::corner {name} {
    if {[catch {corners::get $name} c]} { error "sim: $c" }
    return $c
}
# supply of a corner: VPWR (vdd) and VDDL (vddl, "" when it has none)
proc sim::vdd {name} { return [dict get [corner $name] vdd] }
proc sim::vddl_of {name} {
    set c [corner $name]
    return [expr {[dict exists $c vddl] ? [dict get $c vddl] : ""}]
}
# an instance's input swing or VDDL: a number, or the corner's VDDH / VDDL
proc sim::supply {corner v} {
    switch -- $v {
        VDDH { return [vdd $corner] }
        VDDL {
            set l [vddl_of $corner]
            if {$l eq ""} { error "sim: corner $corner has no VDDL (char/corners.tcl)" }
            return $l
        }
        default { return $v }
    }
}

# Model includes for a corner: only the FET parameters and models, read in
# place from $PDK_ROOT (the whole sky130.lib.spice costs seconds), and the
# matrix solver of the deck's cells (sim::solver).
proc sim::models {name {solver sparse}} {
    global env
    set c [corner $name]
    set d $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
    set out ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach f [list parameters_fet_[dict get $c fet].spice parameters_res_nom.spice parameters_cap_nom.spice \
                   models_global.spice models_fet.spice] {
        append out ".include $d/$f\n"
    }
    append out ".temp [dict get $c temp]\n"
    switch -- $solver {
        sparse {}
        klu { append out ".option klu\n" }
        default { error "sim: no matrix solver '$solver' (sparse, klu)" }
    }
    return $out
}

# The matrix solver of a deck that holds these cells: KLU when every one is
# a row cell of ours, else ngspice's default, Sparse 1.3.  Measured on the
# canonical netlist order (the tt characterisation of every cell, 2026-12-17,
# `char::run` with each solver): the row cells took 842 CPU-s with KLU
# against 1581 with Sparse (buf_16 195 against 406, inv_16 98 against 249;
# no row cell slower), with the same Newton iterations and every Liberty
# value within 0.05 % (leakage; delays and power within 0.02 %).  The
# converters did not all gain: lsdcvslv_2 took 2.3 times the iterations
# (490 thousand, leakage 2 % off), lsdiode_4 was no faster, and KLU's
# convergence on a latch depends on the netlist's element order (lskeep_4
# before the canonical order: 30 iterations per time point, a fifth of them
# rejected; KLU has no absolute pivot tolerance), so they stay on Sparse.
# The kit's cells (kit 1) stay on Sparse too (not measured).
namespace eval sim { variable solvers {row klu ls sparse} }
proc sim::solver {cells} {
    variable solvers
    set out ""
    foreach c $cells {
        if {[catch {cells::get $c kind} k] || ![dict exists $solvers $k]} { return sparse }
        set s [dict get $solvers $k]
        if {$out ne "" && $s ne $out} { return sparse }
        set out $s
    }
    return [expr {$out eq "" ? "sparse" : $out}]
}

# The driven edge: the shape of an input edge as a cell meets it in use, a
# gate's output (sim/edgeshape.tcl measures it: trimsizer__inv_2 at tt
# into 40 fF from a 10 ps ramp).  Per sense, {x f ...}: the edge has
# covered the fraction f of its swing at x times its 20-80 % time after
# its 50 % crossing.  The edge starts at the first point (f 0.001 taken as
# 0) and ends at the last (0.999 taken as 1).  Its last fifth creeps: a
# linear ramp of the same 20-80 % time ends at x 0.833, the driven edges
# reach 99 % at 2.1 (rising) and 1.9 (falling) and end at 3.3 and 2.8.
# What the creep costs: a DCVS converter fights its
# cross-coupled pull-ups until its input is well up, and with a linear
# ramp the Liberty read lsdcvs_1's energy from VPWR 3.7 % under the same
# converter driven by trimsizer__inv_2 at 1.26 V (the chain test,
# sim/chain.tcl).  The characterisation (char/char.tcl) and the Liberty's
# re-simulation (char/libcheck.tcl, instance key edge) drive with it; the
# benches of the reports keep the linear ramp of docs/conventions.md.
namespace eval sim {
    variable edge_fractions {0.001 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 0.999}
    variable edge {
        rise {-0.653 0.001 -0.642 0.01 -0.631 0.02 -0.595 0.05 -0.535 0.1 -0.411 0.2 -0.281 0.3 -0.145 0.4 0.000 0.5
            0.160 0.6 0.347 0.7 0.589 0.8 0.971 0.9 1.333 0.95 1.798 0.98 2.146 0.99 3.292 0.999}
        fall {-0.737 0.001 -0.724 0.01 -0.710 0.02 -0.667 0.05 -0.596 0.1 -0.452 0.2 -0.305 0.3 -0.155 0.4 0.000 0.5
            0.162 0.6 0.337 0.7 0.548 0.8 0.873 0.9 1.181 0.95 1.575 0.98 1.870 0.99 2.843 0.999}
    }
}

# The points {t v ...} of one driven edge from v0 to v1 (sense rise or
# fall), its 20-80 % time slew (s), starting at t0
proc sim::edge_points {t0 slew v0 v1 sense} {
    variable edge
    if {![dict exists $edge $sense]} { error "sim: no driven edge '$sense' (rise, fall)" }
    set sh [dict get $edge $sense]
    set x0 [lindex $sh 0]
    set n [expr {[llength $sh] / 2}]
    set out {}
    set i 0
    foreach {x f} $sh {
        if {$i == 0} { set f 0.0 } elseif {$i == $n - 1} { set f 1.0 }
        lappend out [expr {$t0 + ($x - $x0) * $slew}] [expr {$v0 + $f * ($v1 - $v0)}]
        incr i
    }
    return $out
}

# A time point of a driven edge in a deck: 12 digits, so that the edge's
# points (0.011 slews apart at its start: 0.11 ps at a 10 ps slew) stay in
# order at any time of a deck (6 digits leave 1 ps steps past 100 ns)
proc sim::pwl_time {t} { return [format %.12g $t] }

# The time a driven edge of 20-80 % time slew (s) takes from its first
# point to its last, the longer of the two senses
proc sim::edge_span {slew} {
    variable edge
    set w 0.0
    foreach s {rise fall} {
        set sh [dict get $edge $s]
        set w [expr {max($w, [lindex $sh end-1] - [lindex $sh 0])}]
    }
    return [expr {$w * $slew}]
}

# Timeline of the stimulus for a period T (s).
proc sim::timeline {T} {
    variable slew
    set ramp [expr {$slew / 0.6}]
    set tr [expr {0.4e-9}]
    set tf [expr {$tr + $T / 2.0}]
    set end [expr {$tr + $T + 0.2e-9}]
    # energy window: one full cycle starting before the rising input
    set w0 [expr {$tr - 0.2e-9}]
    set w1 [expr {$w0 + $T}]
    return [dict create ramp $ramp tr $tr tf $tf end $end w0 $w0 w1 $w1 T $T]
}

proc sim::_num {x} { return [format %.6g $x] }

# The largest time step for a bench period T (s): "" (ngspice's own, the
# 1 ps step) up to 100 ns, the periods of the function checks, the Liberty
# and the loop; above, T / 4000 and at most 30 ps, as the VDDL sweep
# (sim/vddl.tcl) steps its 1 us period: the edges are resolved by the
# truncation-error control and the 130 ps leakage windows stay resolved
# (measured, lsmirror_1 at tt and VDDL 0.5 V, 1 us: the same delays to
# 4 ps and leakage to 1e-6, in 8.6 s instead of 233 s)
proc sim::tmax_of {T} { return [expr {$T > 100e-9 ? min($T / 4000.0, 30e-12) : ""}] }

# the loads of an instance: {tag fF ...}
proc sim::inst_loads {in} {
    variable loads
    if {[dict exists $in loads]} { return [dict get $in loads] }
    set o {}
    foreach L $loads { lappend o $L $L }
    return $o
}

# Write the deck; returns its path.
proc sim::deck {corner insts dir tag T} {
    variable loads
    set vddh [vdd $corner]
    set tl [timeline $T]
    dict with tl {}
    file mkdir $dir
    set p "$dir/$tag.$corner.sp"
    set f [open $p w]
    puts $f "* trimsizer bench: $tag, corner $corner (sim/bench.tcl)"
    puts -nonewline $f [models $corner [solver [lmap in $insts {expr {[dict exists $in kit] && [dict get $in kit] ? "kit" : [dict get $in cell]}}]]]
    puts $f ".option scale=1e-6"
    set seen {}
    foreach in $insts {
        set nl [dict get $in netlist]
        if {$nl ni $seen} { puts $f ".include $nl"; lappend seen $nl }
    }
    set ramp0 $ramp
    set i 0
    foreach in $insts {
        set vin [supply $corner [dict get $in vin]]
        set a a$i
        set ramp [expr {[dict exists $in slew] ? [dict get $in slew] / 0.6 : $ramp0}]
        # input: low, rises at tr, falls at tf; a linear ramp, or (edge
        # driven) the driven edge of the same 20-80 % time
        set edge [expr {[dict exists $in edge] ? [dict get $in edge] : "ramp"}]
        switch -- $edge {
            ramp {
                puts $f "Va$i $a 0 pwl(0 0 [_num $tr] 0 [_num [expr {$tr + $ramp}]] $vin [_num $tf] $vin [_num [expr {$tf + $ramp}]] 0)"
            }
            driven {
                set pwl "0 0"
                foreach {t v} [concat [edge_points $tr [expr {0.6 * $ramp}] 0 $vin rise] [edge_points $tf [expr {0.6 * $ramp}] $vin 0 fall]] {
                    append pwl " [pwl_time $t] [_num $v]"
                }
                puts $f "Va$i $a 0 pwl($pwl)"
            }
            default { error "sim: instance [dict get $in cell]: no input edge '$edge' (ramp, driven)" }
        }
        # input charge over each edge (every load's copy shares the source):
        # the input capacitance, Miller effect included
        puts $f ".meas tran m${i}_0_qin_rise integ i(Va$i) from=[_num [expr {$tr - 0.05e-9}]] to=[_num [expr {$tf - 0.05e-9}]]"
        puts $f ".meas tran m${i}_0_qin_fall integ i(Va$i) from=[_num [expr {$tf - 0.05e-9}]] to=[_num $end]"
        set vddl [expr {[dict exists $in vddl] ? [supply $corner [dict get $in vddl]] : ""}]
        foreach {L cf} [inst_loads $in] {
            set y y${i}_$L
            set pinmap [dict create A $a Y $y VPWR vp${i}_$L VGND 0 VPB vp${i}_$L VNB 0 VDDL vl${i}_$L]
            set conns {}
            foreach pin [dict get $in pins] {
                if {![dict exists $pinmap $pin]} { error "sim: instance [dict get $in cell]: unknown pin role '$pin'" }
                lappend conns [dict get $pinmap $pin]
            }
            puts $f "X${i}_$L $conns [dict get $in cell]"
            puts $f "Vp${i}_$L vp${i}_$L 0 $vddh"
            if {$vddl ne ""} { puts $f "Vl${i}_$L vl${i}_$L 0 $vddl" }
            puts $f "C${i}_$L $y 0 [_num $cf]f"
        }
        incr i
    }
    variable tmax
    puts $f ".tran 1p [_num $end][expr {$tmax ne "" ? " 0 [_num $tmax]" : ""}]"
    # measures
    set i 0
    foreach in $insts {
        set vin [supply $corner [dict get $in vin]]
        set inv [dict get $in inv]
        set vddl [expr {[dict exists $in vddl] ? [supply $corner [dict get $in vddl]] : ""}]
        set h [expr {$vin / 2.0}]
        set o [expr {$vddh / 2.0}]
        set lo20 [expr {0.2 * $vddh}]; set hi80 [expr {0.8 * $vddh}]
        foreach {L cf} [inst_loads $in] {
            set y y${i}_$L
            set m m${i}_$L
            # output rises on the input's rise (buffer) or fall (inverter)
            set rin [expr {$inv ? "fall=1" : "rise=1"}]
            set fin [expr {$inv ? "rise=1" : "fall=1"}]
            puts $f ".meas tran ${m}_tpd_rise trig v(a$i) val=$h $rin targ v($y) val=$o rise=1"
            puts $f ".meas tran ${m}_tpd_fall trig v(a$i) val=$h $fin targ v($y) val=$o fall=1"
            puts $f ".meas tran ${m}_tr_rise trig v($y) val=$lo20 rise=1 targ v($y) val=$hi80 rise=1"
            puts $f ".meas tran ${m}_tr_fall trig v($y) val=$hi80 fall=1 targ v($y) val=$lo20 fall=1"
            puts $f ".meas tran ${m}_q_vpwr integ i(Vp${i}_$L) from=[_num $w0] to=[_num $w1]"
            puts $f ".meas tran ${m}_il_vpwr avg i(Vp${i}_$L) from=[_num [expr {$tr - 0.15e-9}]] to=[_num [expr {$tr - 0.02e-9}]]"
            puts $f ".meas tran ${m}_ih_vpwr avg i(Vp${i}_$L) from=[_num [expr {$tf - 0.15e-9}]] to=[_num [expr {$tf - 0.02e-9}]]"
            if {$vddl ne ""} {
                puts $f ".meas tran ${m}_q_vddl integ i(Vl${i}_$L) from=[_num $w0] to=[_num $w1]"
                puts $f ".meas tran ${m}_il_vddl avg i(Vl${i}_$L) from=[_num [expr {$tr - 0.15e-9}]] to=[_num [expr {$tr - 0.02e-9}]]"
                puts $f ".meas tran ${m}_ih_vddl avg i(Vl${i}_$L) from=[_num [expr {$tf - 0.15e-9}]] to=[_num [expr {$tf - 0.02e-9}]]"
            }
            puts $f ".meas tran ${m}_vmin min v($y) from=[_num $w0] to=[_num $w1]"
            puts $f ".meas tran ${m}_vmax max v($y) from=[_num $w0] to=[_num $w1]"
            puts $f ".meas tran ${m}_lo find v($y) at=[_num [expr {$tr - 0.02e-9}]]"
            puts $f ".meas tran ${m}_hi find v($y) at=[_num [expr {$tf - 0.02e-9}]]"
        }
        incr i
    }
    puts $f ".end"
    close $f
    return $p
}

# The .spiceinit of a deck's folder: one thread per ngspice session
# (ngspice's OpenMP default is two; make -j runs the sessions side by
# side), and no ~/.spiceinit read (ngspice reads the home one only when the
# folder has none)
proc sim::spiceinit {dir} {
    file mkdir $dir
    set p $dir/.spiceinit
    if {![file exists $p]} { set f [open $p w]; puts $f "set num_threads=1"; close $f }
}

# parallel ngspice sessions: TS_JOBS (the Makefile's job count), else the
# machine's core count
proc sim::jobs {} {
    global env
    if {[info exists env(TS_JOBS)] && $env(TS_JOBS) ne ""} {
        if {![string is integer -strict $env(TS_JOBS)] || $env(TS_JOBS) < 1} {
            error "sim: TS_JOBS '$env(TS_JOBS)' is not a whole number >= 1"
        }
        return $env(TS_JOBS)
    }
    return [string trim [exec nproc]]
}

# Run decks side by side, sim::jobs at a time, each from its own folder with
# its log beside it (<deck>.log; the caller reads each log); the list in
# <dir>/decks.txt
proc sim::ngspice_each {decks dir} {
    file mkdir $dir
    set lst [open $dir/decks.txt w]
    puts $lst [join $decks "\n"]
    close $lst
    exec env OMP_WAIT_POLICY=passive xargs -P [jobs] -n 1 sh -c {cd "$(dirname "$0")" && ngspice -b "$(basename "$0")" > "${0%.sp}.log" 2>&1; true} < $dir/decks.txt
}

# Run ngspice on a deck; returns a dict of measure name -> value ("" when a
# measure failed).
proc sim::ngspice {deck} {
    set log [file rootname $deck].log
    spiceinit [file dirname $deck]
    # run from the deck's directory: ngspice leaves bsim4v5.out where it runs.
    # OMP_WAIT_POLICY=passive: ngspice is linked with OpenMP, whose threads
    # spin while they wait; two sessions sharing two cores (make -j2 on a
    # 2-core machine) then ran an order of magnitude slower than one alone.
    if {[catch {exec env OMP_WAIT_POLICY=passive sh -c "cd [file dirname $deck] && exec ngspice -b [file tail $deck]" > $log 2>@1} err]} {
        # ngspice exits non-zero on fatal errors only
        set f [open $log]; set text [read $f]; close $f
        if {![regexp -nocase {\mm[0-9]+_[0-9a-z]+_\w+\s*=} $text]} {
            error "sim: ngspice failed on $deck (see $log): [string range $err 0 300]"
        }
    }
    return [parse_log $log]
}

# The measures of an ngspice log: dict of measure name -> value ("" when a
# measure failed).
proc sim::parse_log {log} {
    set f [open $log]; set text [read $f]; close $f
    set r [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(m[0-9]+_[0-9a-z]+_\w+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} {
            dict set r [string tolower $k] $v
        } elseif {[regexp {^\s*(m[0-9]+_[0-9a-z]+_\w+)\s*=?\s*failed} $line -> k]} {
            dict set r [string tolower $k] ""
        }
    }
    return $r
}

# Run the bench and return {i {L {measure value ...}}} with derived figures.
proc sim::run {corner insts dir tag {T 2e-9}} {
    variable loads
    set vddh [vdd $corner]
    set deck [deck $corner $insts $dir $tag $T]
    return [derive $corner $insts [ngspice $deck] $T]
}

# The results of sim::run from the raw measures of its deck.
proc sim::derive {corner insts raw T} {
    set vddh [vdd $corner]
    set out [dict create]
    set i 0
    foreach in $insts {
        set vddl [expr {[dict exists $in vddl] ? [supply $corner [dict get $in vddl]] : ""}]
        # input capacitance (F) of one copy: mean charge of the two edges
        set qr [dict get $raw m${i}_0_qin_rise]
        set qf [dict get $raw m${i}_0_qin_fall]
        set il [inst_loads $in]
        set cin [expr {$qr eq "" || $qf eq "" ? "" : (abs($qr) + abs($qf)) / 2.0 / [supply $corner [dict get $in vin]] / ([llength $il] / 2)}]
        foreach {L cf} $il {
            set m m${i}_$L
            set g [dict create cin $cin]
            if {[dict exists $in loads]} { dict set g load_fF $cf }
            foreach k {tpd_rise tpd_fall tr_rise tr_fall vmin vmax lo hi} {
                dict set g $k [expr {[dict exists $raw ${m}_$k] ? [dict get $raw ${m}_$k] : ""}]
            }
            # energy per cycle from each supply, leakage subtracted
            set etot 0.0
            foreach s {vpwr vddl} v [list $vddh $vddl] {
                if {$v eq ""} { dict set g e_$s 0.0; dict set g leak_$s 0.0; continue }
                set q  [dict get $raw ${m}_q_$s]
                set il [dict get $raw ${m}_il_$s]
                set ih [dict get $raw ${m}_ih_$s]
                if {$q eq "" || $il eq "" || $ih eq ""} { dict set g e_$s ""; dict set g leak_$s ""; set etot ""; continue }
                # source current flows out of + into the circuit as negative
                set ileak [expr {-($il + $ih) / 2.0}]
                set e [expr {-$q * $v - $ileak * $v * $T}]
                dict set g e_$s $e
                dict set g leak_$s [expr {$ileak * $v}]
                if {$etot ne ""} { set etot [expr {$etot + $e}] }
            }
            dict set g e_total $etot
            dict set out $i $L $g
        }
        incr i
    }
    return $out
}

# Pin order of a subckt in a SPICE file, as bench roles (the kit level
# shifter's pins: VPWRIN is its low supply, VDDL).
proc sim::subckt_pins {file cell} {
    set roles {A A X Y Y Y VPWR VPWR VPB VPB VPWRIN VDDL VDDL VDDL VGND VGND VNB VNB}
    set f [open $file]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)\$" $text -> p]} {
        error "sim: no subckt $cell in $file"
    }
    set out {}
    foreach n $p {
        if {[string match *=* $n]} break
        if {![dict exists $roles $n]} { error "sim: $cell in $file: pin $n has no bench role" }
        lappend out [dict get $roles $n]
    }
    return $out
}
