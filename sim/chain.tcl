# The chain test: the power a flow reports against the simulated circuit.
# One chain per cell family: an ideal input (a linear ramp of slew 0.07 ns,
# 20-80 %) into a driver, the driver into the cell, the cell into 7 fF, one
# cycle every 10 ns.  ngspice runs each chain on the Magic extraction with
# parasitic R and C (build/pex) and integrates V x I of every instance's
# supplies over one cycle, after two lead-in cycles.  OpenSTA runs the same
# netlist with the committed Liberty of the corner (and, for a converter's
# driver, the twin corner at its VDDL: trimsizer__inv_2_1v26) and
# `report_power -instances`, at the same activity (2 transitions per
# 10 ns); its internal power per supply comes from its own trace of each
# internal_power group (sta::set_debug power 2).  Energy per cycle is power
# x 10 ns.
#
# Verdicts (chain::judge): each instance within 3 % of its simulated energy,
# the chain's total within 2 %, and a converter's energy from VDDL and from
# VPWR each within 3 % of the converter's simulated energy (OpenSTA books a
# cell's leakage to no supply: it is added to VPWR, where the converters'
# static current flows).  A chain outside a limit is a row of the list of
# figures not yet met (reports/goals.tcl, goals chain_*), not a stop; a
# chain that cannot be measured (a failed measure, an output that did not
# settle, an unparsed OpenSTA line, a missing instance) stops the run.
#
#   tclsh sim/chain.tcl [-libdir dir] [-out dir] <corner> ...
#       simulate every chain of each corner, run OpenSTA on the Liberty in
#       dir (default lib/), write <out>/<corner>.tcl (default
#       build/sim/chain), print a line per chain and a summary
#   tclsh sim/chain.tcl -corners | -libs
#       the corners it runs (chain::corners), the Liberty files it reads
#   tclsh sim/chain.tcl -sta <results.tcl> [-libdir dir] -out <file>
#       OpenSTA and the verdicts again on the simulation of an earlier run
#       (the tests plant faults into a copy of the Liberty this way)
# environment: TS_ROOT, TS_BUILD, TS_JOBS (parallel ngspice sessions)

# sourced by a report, goal or test that set ::root and ::build, it keeps them
if {![info exists root]} { set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}] }
if {![info exists build]} { set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}] }
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/sim/bench.tcl
source $root/sim/function.tcl

namespace eval chain {
    # one chain per family: {name driver cell}; a converter's driver runs
    # at VDDL (its twin's Liberty); lspass needs trimsizer__inv_2 or
    # stronger (README, the converters' input drive)
    variable chains {
        inv      trimsizer__inv_4 trimsizer__inv_16
        buf      trimsizer__inv_4 trimsizer__buf_16
        clkbuf   trimsizer__inv_2 trimsizer__clkbuf_8
        clkinv   trimsizer__inv_2 trimsizer__clkinv_8
        lsdcvs   trimsizer__inv_2 trimsizer__lsdcvs_1
        lsdcvslv trimsizer__inv_2 trimsizer__lsdcvslv_1
        lspass   trimsizer__inv_2 trimsizer__lspass_1
        lskeep   trimsizer__inv_2 trimsizer__lskeep_1
        lsnres   trimsizer__inv_2 trimsizer__lsnres_1
        lsdiode  trimsizer__inv_2 trimsizer__lsdiode_1
        lsmirror trimsizer__inv_2 trimsizer__lsmirror_1
    }
    # the corners: the typical and the slow corner of the request (tt,
    # ss at 100 C), each against its committed Liberty, on every landing
    variable corners {tt_025C_1v80 ss_100C_1v60}
    # the stimulus and the load (ns, fF), the period (ns) and the cycles
    # simulated (the last one measured)
    variable slew 0.07
    variable load 7
    variable period 10.0
    variable cycles 3
    # the input's first rise (ns) and the largest time step (s, as the
    # characterisation's small loads, char/char.tcl parts)
    variable t0 1.0
    variable tmax 4e-12
    # limits: |OpenSTA / simulated - 1| per instance, per chain total; per
    # supply of a converter, the difference over the converter's energy
    variable lim_inst 0.03
    variable lim_total 0.02
    variable lim_supply 0.03
    # an output settled: within this fraction of its supply of the rail at
    # the end of each half cycle
    variable settled 0.02
}

# the row corner of a converter chain's driver: the twin corner (suffix
# _1v26) at the same model corner and temperature whose supply is the
# corner's VDDL
proc chain::twin {corner} {
    set k [corners::get $corner]
    if {![dict exists $k vddl]} { error "chain: corner $corner has no VDDL (char/corners.tcl)" }
    foreach n [corners::names] {
        set t [corners::get $n]
        if {[dict get $t suffix] ne "" && [dict get $t fet] eq [dict get $k fet] && [dict get $t temp] == [dict get $k temp]
            && abs([dict get $t vdd] - [dict get $k vddl]) < 1e-9} { return $n }
    }
    error "chain: no row corner at $corner's VDDL [dict get $k vddl] V ([dict get $k fet], [dict get $k temp] C) in char/corners.tcl"
}

# the chains of a corner: {name {driver d cell c ls 0|1 dcorner k}} for
# each whose cells the corner's Liberty holds (and its driver's corner)
proc chain::of {corner} {
    variable chains
    set out {}
    foreach {n d c} $chains {
        if {[lsearch -exact [corners::cells $corner] $c] < 0} continue
        set ls [expr {[cells::get $c kind] eq "ls"}]
        set dk [expr {$ls ? [twin $corner] : $corner}]
        if {[lsearch -exact [corners::cells $dk] $d] < 0} { error "chain: $n: the driver $d is not in the Liberty of $dk" }
        # the deck's settle checks expect the driver to invert
        if {![fn_inverts $d]} { error "chain: $n: the driver $d does not invert (sim/chain.tcl chains)" }
        lappend out $n [dict create driver $d cell $c ls $ls dcorner $dk]
    }
    return $out
}

proc chain::_n {x} { return [format %.6g $x] }

# The deck of one chain; returns its path
proc chain::deck {corner name ch dir} {
    variable slew; variable load; variable period; variable cycles; variable t0; variable tmax
    set vp [corners::get $corner vdd]
    set vd [corners::get [dict get $ch dcorner] vdd]
    set d [dict get $ch driver]; set c [dict get $ch cell]
    sim::spiceinit $dir
    set path $dir/$name.sp
    set f [open $path w]
    puts $f "* trimsizer chain test: $name, $d into $c into $load fF, corner $corner (sim/chain.tcl)"
    puts -nonewline $f [sim::models $corner [sim::solver [list $d $c]]]
    puts $f ".option scale=1e-6"
    foreach x [lsort -unique [list $d $c]] { puts $f ".include $::build/pex/$x.spice" }
    puts $f "Vd vd 0 $vd"
    puts $f "Vp vp 0 $vp"
    if {[dict get $ch ls]} { puts $f "Vl vl 0 $vd" }
    # the input: a linear ramp (20-80 % time slew) every period
    set r [expr {$slew / 0.6 * 1e-9}]
    set T [expr {$period * 1e-9}]
    set pwl "0 0"
    for {set k 0} {$k < $cycles} {incr k} {
        set tr [expr {$t0 * 1e-9 + $k * $T}]
        set tf [expr {$tr + $T / 2.0}]
        append pwl " [_n $tr] 0 [_n [expr {$tr + $r}]] $vd [_n $tf] $vd [_n [expr {$tf + $r}]] 0"
    }
    puts $f "Va a 0 pwl($pwl)"
    set m1 [dict create A a Y b VPWR vd VPB vd VGND 0 VNB 0]
    set m2 [dict create A b Y y VPWR vp VPB vp VGND 0 VNB 0 VDDL vl]
    puts $f "X1 [lmap p [cells::get $d roles] {dict get $m1 $p}] $d"
    puts $f "X2 [lmap p [cells::get $c roles] {dict get $m2 $p}] $c"
    puts $f "Cl y 0 [_n [expr {$load * 1e-15}]]"
    set tend [expr {$t0 * 1e-9 + $cycles * $T}]
    puts $f ".tran 1p [_n $tend] 0 [_n $tmax]"
    # the last cycle: from just before its input rises to a period later
    set w0 [expr {$t0 * 1e-9 + ($cycles - 1) * $T - 0.5e-9}]
    set w1 [expr {$w0 + $T}]
    foreach {tag src node} {d Vd vd p Vp vp l Vl vl} {
        if {$tag eq "l" && ![dict get $ch ls]} continue
        puts $f ".meas tran m0_e_$tag integ par('-v($node)*i($src)') from=[_n $w0] to=[_n $w1]"
    }
    # settled before each edge of the measured cycle and at its end
    foreach {k at} [list w0 $w0 mid [expr {$w0 + $T / 2.0}] w1 $w1] {
        puts $f ".meas tran m0_b_$k find v(b) at=[_n $at]"
        puts $f ".meas tran m0_y_$k find v(y) at=[_n $at]"
    }
    puts $f ".end"
    close $f
    return $path
}

# Simulate the chains of a corner in dir; returns {name {driver {VPWR e}
# cell {VPWR e [VDDL e]}}} (fJ per cycle)
proc chain::simulate {corner chs dir} {
    variable settled
    set decks {}
    foreach {n ch} $chs { lappend decks [deck $corner $n $ch $dir/$n] }
    sim::ngspice_each $decks $dir
    set out [dict create]
    foreach {n ch} $chs deck $decks {
        set log [file rootname $deck].log
        if {![file exists $log]} { error "chain $n at $corner: ngspice wrote no log ($log)" }
        set raw [sim::parse_log $log]
        set get [list apply {{raw n corner log k} {
            if {![dict exists $raw $k] || [dict get $raw $k] eq ""} { error "chain $n at $corner: measure $k failed (see $log)" }
            return [dict get $raw $k]
        }} $raw $n $corner $log]
        # the driver (an inverter, chain::of) low after the input rose,
        # high after it fell; the cell's output as its function says
        set vd [corners::get [dict get $ch dcorner] vdd]
        set vp [corners::get $corner vdd]
        set inv [fn_inverts [dict get $ch cell]]
        foreach {k bhi} {w0 1 mid 0 w1 1} {
            set b [{*}$get m0_b_$k]
            set y [{*}$get m0_y_$k]
            set ywant [expr {$inv ? !$bhi : $bhi}]
            if {abs($b - ($bhi ? $vd : 0)) > $settled * $vd} { error "chain $n at $corner: the driver's output [format %.3f $b] V at $k, not settled (see $log)" }
            if {abs($y - ($ywant ? $vp : 0)) > $settled * $vp} { error "chain $n at $corner: the cell's output [format %.3f $y] V at $k, not settled (see $log)" }
        }
        set r [dict create driver [dict create VPWR [expr {[{*}$get m0_e_d] * 1e15}]] \
                   cell [dict create VPWR [expr {[{*}$get m0_e_p] * 1e15}]]]
        if {[dict get $ch ls]} { dict set r cell VDDL [expr {[{*}$get m0_e_l] * 1e15}] }
        dict set out $n $r
    }
    return $out
}

# does a cell invert (its Verilog model, lib/trimsizer.v)
proc chain::fn_inverts {c} {
    return [fn::inverts $::root $c]
}


# the Verilog of a corner's chains: one module, chain n's input A_<n>, its
# output Y_<n>, its driver d_<n>, its cell c_<n>
proc chain::verilog {corner chs} {
    set ports {}; set decl {}; set body {}
    foreach {n ch} $chs {
        lappend ports A_$n Y_$n
        lappend decl "  input A_$n;" "  output Y_$n;" "  wire n_$n;"
        set d [corners::lib_name [dict get $ch driver] [dict get $ch dcorner]]
        set c [corners::lib_name [dict get $ch cell] $corner]
        set ci [cells::get [dict get $ch driver] in]; set co [cells::get [dict get $ch driver] out]
        lappend body "  $d d_$n (.${ci}(A_$n), .${co}(n_$n));"
        set ci [cells::get [dict get $ch cell] in]; set co [cells::get [dict get $ch cell] out]
        lappend body "  $c c_$n (.${ci}(n_$n), .${co}(Y_$n));"
    }
    return "module chains ([join $ports {, }]);\n[join $decl \n]\n[join $body \n]\nendmodule\n"
}

# OpenSTA on the chains with the Liberty in libdir; returns {name {driver
# {internal e switching e leakage e total e pg {VPWR e}} cell {...}}} (fJ
# per cycle)
proc chain::sta {corner chs libdir dir} {
    variable slew; variable load; variable period
    file mkdir $dir
    set v [open $dir/chains.v w]; puts -nonewline $v [verilog $corner $chs]; close $v
    set libs [list $corner]
    foreach {n ch} $chs { if {[dict get $ch dcorner] ni $libs} { lappend libs [dict get $ch dcorner] } }
    set f [open $dir/chains.tcl w]
    foreach k $libs {
        set p $libdir/trimsizer__$k.lib
        if {![file exists $p]} { close $f; error "chain: $p: no Liberty of corner $k" }
        puts $f "read_liberty $p"
    }
    puts $f "read_verilog $dir/chains.v"
    puts $f "link_design chains"
    puts $f "create_clock -name period -period $period"
    puts $f "set_input_transition $slew \[all_inputs\]"
    puts $f "set_load [expr {$load * 1e-3}] \[all_outputs\]"
    puts $f "set_power_activity -input_ports \[all_inputs\] -activity 2 -duty 0.5"
    puts $f "sta::set_debug power 2"
    puts $f "report_power -instances \[get_cells *\] -digits 8"
    puts $f "sta::set_debug power 0"
    puts $f "puts \"chain: end of report\""
    close $f
    if {[catch {exec sta -no_init -exit $dir/chains.tcl > $dir/sta.log 2>@1} err]} {
        error "chain: OpenSTA failed at $corner (see $dir/sta.log): [string range $err 0 300]"
    }
    set fh [open $dir/sta.log]; set text [read $fh]; close $fh
    return [parse_sta $text $corner $chs "$dir/sta.log"]
}

# The OpenSTA log of chain::sta read whole: every instance's row of the
# report and its internal power per supply from the trace; anything not
# understood, or missing, is an error
proc chain::parse_sta {text corner chs log} {
    variable period
    set rows [dict create]; set pg [dict create]
    set inst ""; set ended 0; set mode none
    foreach line [split $text "\n"] {
        if {[regexp {^power: find power (\S+)$} $line -> p]} { set inst $p; set mode none; continue }
        if {[regexp {^power: internal (output|input) (\S+)/\S+ cap} $line -> - p]} { set inst $p; set mode groups; continue }
        if {[regexp {^power:\s+when\s} $line] || [regexp {^power: (switching|leakage) } $line]} {
            if {![regexp {^power:\s+when\s} $line]} { set mode none }
            continue
        }
        if {[string match "power:*" $line]} {
            # one internal_power group: ... energy power related_pg_pin
            set tok [lrange [regexp -all -inline {\S+} $line] end-2 end]
            lassign $tok e p g
            if {$mode ne "groups" || $inst eq "" || ![string is double -strict $e] || ![string is double -strict $p]
                || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $g]} {
                error "chain: $log: unparsed OpenSTA trace line '$line'"
            }
            dict set pg $inst $g [expr {([dict exists $pg $inst $g] ? [dict get $pg $inst $g] : 0.0) + $p}]
            continue
        }
        # a report row: four figures and an instance of the chains (d_<n>,
        # c_<n>)
        if {[regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([dc]_\S+)\s*$} $line -> a b c d name]} {
            foreach x [list $a $b $c $d] { if {![string is double -strict $x]} { error "chain: $log: unparsed report line '$line'" } }
            dict set rows $name [list $a $b $c $d]
            continue
        }
        if {$line eq "chain: end of report"} { set ended 1 }
    }
    if {!$ended} { error "chain: $log: the OpenSTA run ended before its report" }
    # a warning is no pass: OpenSTA warns on what it could not read or link
    if {[regexp -line -nocase {^.*\m(warning|error)\M.*$} $text w]} { error "chain: $log: OpenSTA says '$w'" }
    set out [dict create]
    foreach {n ch} $chs {
        foreach {role i} [list driver d_$n cell c_$n] {
            if {![dict exists $rows $i]} { error "chain $n at $corner: no report_power row for $i ($log)" }
            lassign [dict get $rows $i] pi ps pl pt
            set s [expr {$period * 1e-9 * 1e15}]
            set r [dict create internal [expr {$pi * $s}] switching [expr {$ps * $s}] leakage [expr {$pl * $s}] total [expr {$pt * $s}]]
            # the internal power per supply: the trace's shares of the
            # report's internal power (the trace prints three digits)
            if {![dict exists $pg $i]} { error "chain $n at $corner: no internal power traced for $i ($log)" }
            set sum 0.0
            dict for {g p} [dict get $pg $i] { set sum [expr {$sum + $p}] }
            set sup [dict create]
            dict for {g p} [dict get $pg $i] {
                dict set sup $g [expr {$sum > 0 ? $pi * $s * $p / $sum : 0.0}]
            }
            dict set r pg $sup
            dict set out $n $role $r
        }
    }
    return $out
}

# The verdicts: rows {chain item sim sta err limit ok}; item driver, cell,
# total, VPWR, VDDL (a converter's supplies); err signed, OpenSTA over the
# simulation
proc chain::judge {sims stas} {
    variable lim_inst; variable lim_total; variable lim_supply
    set rows {}
    dict for {n s} $sims {
        if {![dict exists $stas $n]} { error "chain $n: simulated, but OpenSTA has no such chain" }
        set t [dict get $stas $n]
        set simtot 0.0; set statot 0.0
        # internal power booked to the instance's own supplies only: the
        # driver's VPWR; the cell's VPWR, and a converter's VDDL
        foreach role {driver cell} {
            set own [expr {$role eq "cell" && [dict exists $s cell VDDL] ? {VPWR VDDL} : {VPWR}}]
            foreach g [dict keys [dict get $t $role pg]] {
                if {$g ni $own} { error "chain $n: OpenSTA books the $role's internal power to '$g', no supply of it" }
            }
        }
        foreach role {driver cell} {
            set es 0.0
            dict for {g e} [dict get $s $role] { set es [expr {$es + $e}] }
            set et [dict get $t $role total]
            if {$es <= 0} { error "chain $n: the $role's simulated energy is [format %.3f $es] fJ" }
            set err [expr {$et / $es - 1.0}]
            lappend rows [list $n $role $es $et $err $lim_inst [expr {abs($err) <= $lim_inst}]]
            set simtot [expr {$simtot + $es}]; set statot [expr {$statot + $et}]
        }
        set err [expr {$statot / $simtot - 1.0}]
        lappend rows [list $n total $simtot $statot $err $lim_total [expr {abs($err) <= $lim_total}]]
        # a converter's supplies: VDDL's internal energy, and VPWR's with
        # the switching energy of its output net and the leakage
        if {[dict exists $s cell VDDL]} {
            set es [dict get $s cell VPWR]; set el [dict get $s cell VDDL]
            set ec [expr {$es + $el}]
            set pg [dict get $t cell pg]
            set tl [expr {[dict exists $pg VDDL] ? [dict get $pg VDDL] : 0.0}]
            set tp [expr {([dict exists $pg VPWR] ? [dict get $pg VPWR] : 0.0) + [dict get $t cell switching] + [dict get $t cell leakage]}]
            foreach g {VPWR VDDL} sv [list $es $el] tv [list $tp $tl] {
                set err [expr {($tv - $sv) / $ec}]
                lappend rows [list $n $g $sv $tv $err $lim_supply [expr {abs($err) <= $lim_supply}]]
            }
        }
    }
    return $rows
}

# the verdict row of the largest |error| among rows of one item (driver,
# cell, total, VPWR, VDDL; "instance": driver and cell), "" when none
proc chain::worst {rows item} {
    set best ""
    foreach r $rows {
        set it [lindex $r 1]
        if {!($it eq $item || ($item eq "instance" && $it in {driver cell}))} continue
        if {$best eq "" || abs([lindex $r 4]) > abs([lindex $best 4])} { set best $r }
    }
    return $best
}

# the failures of a list of verdict rows, one line each naming the chain,
# the item and the figures
proc chain::failures {rows} {
    set out {}
    foreach r $rows {
        lassign $r n item es et err lim ok
        if {!$ok} {
            lappend out [format "chain %s %s: OpenSTA %.2f fJ, simulated %.2f fJ, %+.1f %% (limit %.0f %%)" $n $item $et $es [expr {$err * 100}] [expr {$lim * 100}]]
        }
    }
    return $out
}

proc chain::write {path corner sims stas rows libdir} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f "# sim/chain.tcl at $corner, Liberty from $libdir"
    puts $f [list set corner $corner]
    puts $f [list set sims $sims]
    puts $f [list set stas $stas]
    puts $f [list set rows $rows]
    close $f
    file rename -force $path.tmp $path
}

proc chain::print {corner rows} {
    foreach r $rows {
        lassign $r n item es et err lim ok
        puts [format "chain %-6s %-8s %-6s sim %8.2f fJ  OpenSTA %8.2f fJ  %+6.2f %%  %s" $corner $n $item $es $et [expr {$err * 100}] [expr {$ok ? "ok" : "OUTSIDE [expr {round($lim * 100)}] %"}]]
    }
    set bad [failures $rows]
    puts "chain $corner: [llength [lsort -unique [lmap r $rows {lindex $r 0}]]] chains, [llength $bad] figures outside their limits"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "-corners"} { puts $chain::corners; exit 0 }
    if {$argv eq "-libs"} {
        set l {}
        foreach k $chain::corners {
            lappend l lib/trimsizer__$k.lib
            foreach {n ch} [chain::of $k] { lappend l lib/trimsizer__[dict get $ch dcorner].lib }
        }
        puts [lsort -unique $l]
        exit 0
    }
    set libdir $root/lib
    set out $build/sim/chain
    set staonly ""
    set ks {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -libdir { set libdir [file normalize [lindex $argv [incr i]]] }
            -out    { set out [file normalize [lindex $argv [incr i]]] }
            -sta    { set staonly [file normalize [lindex $argv [incr i]]] }
            default {
                if {[string match -* $a]} { puts stderr "ERROR: sim/chain.tcl: unknown option '$a'"; exit 2 }
                lappend ks $a
            }
        }
    }
    if {[catch {
        if {$staonly ne ""} {
            if {![file exists $staonly]} { error "chain: $staonly: no results of an earlier run" }
            if {$out eq "$build/sim/chain"} { error "chain: -sta needs -out <file> (the results file it writes)" }
            source $staonly
            set chs [chain::of $corner]
            if {[lsort [dict keys $sims]] ne [lsort [dict keys $chs]]} { error "chain: $staonly holds chains {[dict keys $sims]}, $corner has {[dict keys $chs]}" }
            set stas [chain::sta $corner $chs $libdir [file rootname $out].run]
            set rows [chain::judge $sims $stas]
            chain::write $out $corner $sims $stas $rows $libdir
            chain::print $corner $rows
        } else {
            if {![llength $ks]} { error "chain: no corner (usage: tclsh sim/chain.tcl <corner> ...)" }
            foreach k $ks {
                corners::get $k
                set chs [chain::of $k]
                if {![llength $chs]} { error "chain: corner $k holds no chain's cells" }
                set dir $out/run/$k
                file delete -force $dir
                set sims [chain::simulate $k $chs $dir]
                set stas [chain::sta $k $chs $libdir $dir/sta]
                set rows [chain::judge $sims $stas]
                chain::write $out/$k.tcl $k $sims $stas $rows $libdir
                chain::print $k $rows
            }
        }
    } err]} {
        puts stderr "ERROR: $err"
        exit 1
    }
}
