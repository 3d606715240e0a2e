# The sizing loop (plain Tcl, tclsh): layout in the loop, coordinate descent.
#
# One step = one parameter vector:
#   1. refused before painting when the topology's width is over the area
#      bound (loop/weights.tcl) or the generator's own <topology>::_check
#      rejects it (below the device minimum, off grid, fingers that do not
#      fit the row);
#   2. painted and extracted with parasitic R and C by gen/build.tcl in its own
#      Magic process (scratch TS_SIZING / TS_BUILD under build/loop/<cell>/);
#   3. simulated in ONE ngspice session at tt with every vector and measure
#      at 5 and 10 fF plus the drive load (sim::run with fn::inst), checked
#      for function and swing (fn::check);
#   4. costed with the weights of loop/weights.tcl, and accepted only on a
#      strict improvement that passes the drive guard and the input guard
#      (input capacitance within the bound of loop/weights.tcl).
# Evaluated points are cached in build/loop/cache/<cell>.<sources crc>.tcl,
# keyed by the canonical parameter string; the crc covers the generator,
# the template, the bench and the loads, so a change there starts a new
# cache.
#
# The search is generic over the topology: it moves the parameters of the
# point (the seed's, in the seed's order) by their kind in the topology's
# parameter table (<topology>::_params, gen/stage.tcl), never by their name:
#   w    widths in um (totals over fingers), moved per finger on the grid;
#        a width's finger count is the table's nf of it (one finger when
#        it has none)
#   nf   finger counts, +-1; the widths on that count keep their total and
#        are re-split per finger on the grid (never below their device's
#        minimum per finger, where the total grows), then line-searched from
#        there before the move is judged
#   l    gate lengths, moved to the neighbouring value of tpl plan l_alt
#   sw   switches (a stage's met1 straps), turned on or off
#   fl   device flavours: each other flavour of the device's kind
#        (tpl::flavours), in the template's order
#   r:wn:wp  (a move, not a parameter) the n/p ratio of a stage whose nfet
#        width names its pfet width as its pair: the pfet width moved as a
#        w move, the nfet's total moved the other way by the same amount (on
#        its own finger grid), so the stage's gate width, hence its input
#        capacitance, stays (the input guard otherwise stops a pfet widening
#        once the input capacitance is at its bound)

namespace eval loop {
    variable root ""
    variable work ""         ;# scratch root of the steps (default build/loop)
    variable cache [dict create]
    variable cachefile ""
    variable use_cache 1
    variable log stdout      ;# progress goes here and to logfile
    variable logfile ""
    variable stats [dict create]
    variable T {}            ;# parameter table of the cell being sized
    variable wider 0         ;# sites allowed over the area bound (size.tcl -wider)
    variable budget 0        ;# points evaluated before the search stops (size.tcl -budget; 0: none)
}

proc loop::init {root} {
    set loop::root $root
    set loop::work $root/build/loop
    uplevel #0 [list source $root/tech/template.tcl]
    foreach f [lsort [glob $root/gen/*.tcl]] {
        if {[file tail $f] in {build.tcl list.tcl}} continue
        uplevel #0 [list source $f]
    }
    uplevel #0 [list source $root/sim/bench.tcl]
    uplevel #0 [list source $root/sim/function.tcl]
    uplevel #0 [list source $root/char/libread.tcl]
    uplevel #0 [list source $root/loop/weights.tcl]
}

# ---- numbers -----------------------------------------------------------------

# canonical text of a number: 3 decimals, trailing zeros stripped
proc loop::fmt {x} {
    set s [format %.3f $x]
    set s [string trimright $s 0]
    set s [string trimright $s .]
    if {$s eq "" || $s eq "-0"} { set s 0 }
    return $s
}

# canonical parameter dict (fixed order = the seed's order) and its key
proc loop::canon {p} {
    set out [dict create]
    dict for {k v} $p {
        if {[string is double -strict $v]} { set v [fmt $v] }
        dict set out $k $v
    }
    return $out
}
proc loop::key {p} {
    set s {}
    dict for {k v} [canon $p] { lappend s $k=$v }
    return [join $s ,]
}

proc loop::topo {cell} { return [cells::get $cell topology] }

# the value(s) a move k sets in p, for the log
proc loop::val {p k} {
    if {[kind $k] eq "r"} {
        lassign [split $k :] - wn wp
        return "$wn [dict get $p $wn] $wp [dict get $p $wp]"
    }
    return [dict get $p $k]
}

# the ratio moves of a point: r:<n width>:<its pair> for every nfet width
# whose pair the point also sets
proc loop::ratio_moves {p} {
    variable T
    set out {}
    foreach k [dict keys $p] {
        set a [stage::param $T $k]
        if {$a ne "" && [dict exists $a pair] && [dict exists $p [dict get $a pair]]} {
            lappend out r:$k:[dict get $a pair]
        }
    }
    return $out
}

# sites of a point, from the topology's width proc
proc loop::sites {cell p} {
    set w [[topo $cell]::width $cell $p]
    return [expr {int(round($w / [tpl::get platform site_w]))}]
}

# ---- parameter classes -----------------------------------------------------------

proc loop::kind {name} {
    variable T
    if {[string match r:* $name]} { return r }
    return [stage::kind $T $name]
}

# the finger-count parameter of a width at point p ("" when one finger)
proc loop::nf_of {p name} {
    variable T
    return [stage::fingers_of $T $p $name]
}
proc loop::widths_of {p nfname} {
    set out {}
    foreach k [dict keys $p] {
        if {[kind $k] eq "w" && [nf_of $p $k] eq $nfname} { lappend out $k }
    }
    return $out
}

# grid steps (integer) of x
proc loop::gsteps {x} { return [expr {int(round($x / [tpl::grid]))}] }

# the minimum width per finger of width parameter w at point p (its
# device flavour's, tech/template.tcl), in grid steps
proc loop::wmin_steps {p w} {
    variable T
    return [gsteps [stage::wmin_of $T $p $w]]
}

# Candidate values of parameter k at step level s, in fixed order (up, down).
# Returns a flat list of pairs: dir (1 up, -1 down) and the point.
proc loop::candidates {p k s} {
    variable T
    set out {}
    switch -- [kind $k] {
        w {
            set nfk [nf_of $p $k]
            set nf [expr {$nfk eq "" ? 1 : [dict get $p $nfk]}]
            set wf [gsteps [expr {[dict get $p $k] / double($nf)}]]
            foreach dir {1 -1} {
                if {$s eq "grid"} {
                    set n [expr {$wf + $dir}]
                } else {
                    set n [expr {int(round($wf * (1.0 + $dir * $s)))}]
                    if {$n == $wf} { set n [expr {$wf + $dir}] }
                }
                if {$n < 1} continue
                lappend out $dir [dict replace $p $k [fmt [expr {$n * $nf * [tpl::grid]}]]]
            }
        }
        nf {
            set nf [dict get $p $k]
            foreach dir {1 -1} {
                set n [expr {$nf + $dir}]
                if {$n < 1} continue
                set q [dict replace $p $k $n]
                # keep each total width, re-split per finger on the grid,
                # but never below the device minimum per finger (else a
                # width at its minimum could never gain a finger: the move
                # would only be refused); then the total grows
                foreach w [widths_of $p $k] {
                    set wf [expr {max([gsteps [expr {[dict get $p $w] / double($n)}]], [wmin_steps $p $w])}]
                    dict set q $w [fmt [expr {$wf * $n * [tpl::grid]}]]
                }
                lappend out $dir $q
            }
        }
        r {
            lassign [split $k :] - wn wp
            set nn [expr {[nf_of $p $wn] eq "" ? 1 : [dict get $p [nf_of $p $wn]]}]
            foreach {dir q} [candidates $p $wp $s] {
                set dw [expr {[dict get $q $wp] - [dict get $p $wp]}]
                set nf [gsteps [expr {([dict get $p $wn] - $dw) / double($nn)}]]
                if {$nf < 1} continue
                dict set q $wn [fmt [expr {$nf * $nn * [tpl::grid]}]]
                lappend out $dir $q
            }
        }
        sw {
            set v [dict get $p $k]
            foreach dir {1 -1} {
                if {($dir == 1 && $v == 0) || ($dir == -1 && $v == 1)} {
                    lappend out $dir [dict replace $p $k [expr {$v == 0 ? 1 : 0}]]
                }
            }
        }
        fl {
            set a [stage::param $T $k]
            foreach f [tpl::flavours [dict get $a dev]] {
                if {$f ne [dict get $p $k]} { lappend out 1 [dict replace $p $k $f] }
            }
        }
        l {
            set alt [tpl::get plan l_alt]
            set i [lsearch -real $alt [dict get $p $k]]
            if {$i < 0} { return {} }
            foreach dir {1 -1} {
                set j [expr {$i + $dir}]
                if {$j < 0 || $j >= [llength $alt]} continue
                lappend out $dir [dict replace $p $k [lindex $alt $j]]
            }
        }
    }
    return $out
}

# ---- cache -----------------------------------------------------------------------

proc loop::src_crc {} {
    variable root
    set files [concat [lsort [glob $root/gen/*.tcl]] [list $root/tech/template.tcl $root/sim/bench.tcl $root/sim/function.tcl $root/lib/trimsizer.v $root/loop/weights.tcl]]
    set all ""
    foreach f $files {
        set h [open $f rb]; append all [read $h]; close $h
    }
    # the loads of a step are part of what a cached point means
    append all "loads $loopcfg::cost_loads drive_load $loopcfg::drive_load"
    return [format %08x [zlib crc32 $all]]
}

proc loop::cache_open {cell use} {
    variable cache; variable cachefile; variable use_cache
    set use_cache $use
    set d $loop::root/build/loop/cache
    file mkdir $d
    set cachefile $d/$cell.[src_crc].tcl
    set cache [dict create]
    if {$use && [file exists $cachefile]} {
        set f [open $cachefile]
        foreach line [split [read $f] "\n"] {
            if {[llength $line] == 2} { dict set cache [lindex $line 0] [lindex $line 1] }
        }
        close $f
    }
}
proc loop::cache_put {k v} {
    variable cache; variable cachefile
    dict set cache $k $v
    set f [open $cachefile a]
    puts $f [list $k $v]
    close $f
}

# ---- one step ----------------------------------------------------------------------

# Paint, extract, simulate a point.  Returns a dict:
#   ok 1 sites N res {5 {...} 10 {...}}       (measures of sim::run)
#   ok 0 why <text>                           (generator or function failure)
proc loop::measure {cell p} {
    variable root
    global env
    # this process's own scratch: a killed run's orphaned magic or ngspice
    # must not write into the files a new run reads
    set w $loop::work/$cell/run[pid]
    file mkdir $w/sizing
    set f [open $w/sizing/$cell.tcl w]
    puts $f [list set sizing [dict create cell $cell params $p]]
    close $f
    file delete -force $w/build/pex/$cell.spice
    # gen/magicrun.tcl: the same extraction on every machine and every run
    set code [catch {magicrun::run gen/build.tcl $w/build -sizing $w/sizing -log $w/magic.log \
                         -env [list TS_BUILD @OUT@ TS_CELLS $cell TS_EXTRACT 1]} out]
    if {$code || ![file exists $w/build/pex/$cell.spice]} {
        set msg ""
        if {[file exists $w/magic.log]} {
            set f [open $w/magic.log]; set msg [lsearch -inline -regexp [split [read $f] "\n"] {ERROR}]; close $f
        }
        return [dict create ok 0 why "generator failed: $msg (see $w/magic.log)"]
    }
    set ls [expr {[cells::get $cell kind] eq "ls"}]
    # a converter that states a minimum VDDL is costed there (the corner
    # tt at vddl min, char/corners.tcl)
    set vmin [expr {$ls && [cells::get $cell vddl_min] ne ""}]
    set ctt [expr {$vmin ? [corners::vmin_of tt] : "tt"}]
    set inst [fn::inst $root $cell $w/build/pex/$cell.spice $ctt]
    set T [expr {$ls ? $loopcfg::ls_period : 2e-9}]
    if {$vmin} { set T [corners::period $ctt ls $cell] }
    set saved $sim::loads
    set sim::loads [loads $cell]
    set sim::tmax [sim::tmax_of $T]
    set code [catch {sim::run $ctt [list $inst] $w/sim step $T} r]
    set sim::tmax ""
    set sim::loads $saved
    if {$code} {
        return [dict create ok 0 why "bench failed: $r"]
    }
    set res [dict get $r 0]
    set why [fn::check $root $cell $res [sim::vdd tt]]
    if {$why ne ""} { return [dict create ok 0 why "function: $why"] }
    # converters: the sized cell must also work at the guard corners, and
    # one that states a minimum VDDL at every sweep corner at that VDDL
    if {$ls} {
        foreach corner [loopcfg::guards $cell] {
            set gi [fn::inst $root $cell $w/build/pex/$cell.spice $corner]
            set Tg [expr {[sim::vddl_of $corner] eq "min" ? [corners::period $corner ls $cell] : $loopcfg::ls_period}]
            set sim::tmax [sim::tmax_of $Tg]
            set code [catch {sim::run $corner [list $gi] $w/sim step_$corner $Tg} rc]
            set sim::tmax ""
            if {$code} {
                return [dict create ok 0 why "bench failed at $corner: $rc"]
            }
            set why [fn::check $root $cell [dict get $rc 0] [sim::vdd $corner]]
            if {$why ne ""} { return [dict create ok 0 why "function at $corner: $why"] }
        }
    }
    return [dict create ok 1 res $res]
}

# Cost terms of a measured point: raw figures {d_worst d_mean energy} (s, J)
proc loop::raw_terms {res} {
    set dw 0.0; set dm 0.0; set e 0.0; set sk 0.0
    foreach L $loopcfg::cost_loads {
        set g [dict get $res $L]
        set r [dict get $g tpd_rise]; set f [dict get $g tpd_fall]
        set dw [expr {$dw + max($r, $f)}]
        set dm [expr {$dm + ($r + $f) / 2.0}]
        set sk [expr {$sk + abs($r - $f)}]
        set e  [expr {$e + [dict get $g e_total]}]
    }
    return [dict create d_worst $dw d_mean $dm skew $sk energy $e]
}

# the loads of one step: the cost loads and the drive load (fF)
proc loop::loads {cell} {
    return [concat $loopcfg::cost_loads [dload $cell]]
}
proc loop::dload {cell} {
    return [expr {$loopcfg::drive_load * [cells::get $cell drive]}]
}

proc loop::worst_at {res L} {
    set g [dict get $res $L]
    return [expr {max([dict get $g tpd_rise], [dict get $g tpd_fall])}]
}

# normalised terms and cost against the seed's raw figures (skew over the
# seed's d_mean: the seed's own skew need not be 1)
proc loop::cost {cell raw sites seedraw seedsites} {
    set t [dict create]
    foreach k {d_worst d_mean energy} {
        dict set t $k [expr {[dict get $raw $k] / [dict get $seedraw $k]}]
    }
    dict set t skew [expr {[dict get $raw skew] / [dict get $seedraw d_mean]}]
    dict set t area [expr {double($sites) / $seedsites}]
    set c 0.0
    dict for {k w} [loopcfg::weights_of $cell] { set c [expr {$c + $w * [dict get $t $k]}] }
    return [list $c $t]
}

# Evaluate a point with the cache.  Returns the measure dict plus
# 'sites' and 'src' (painted|cached), or {ok 0 why ... refused 1} when it is
# refused before painting.
proc loop::eval_point {cell p bound} {
    variable cache; variable use_cache
    set p [canon $p]
    if {[catch {[topo $cell]::_check $cell "loop point" $p} err]} {
        return [dict create ok 0 refused 1 why $err]
    }
    set n [sites $cell $p]
    if {$n > $bound} {
        return [dict create ok 0 refused 1 why "$n sites over the bound $bound"]
    }
    set k [key $p]
    if {[dict exists $cache $k]} {
        set m [dict get $cache $k]
        dict set m src cached
    } else {
        set t0 [tpl::ms]
        set m [measure $cell $p]
        dict set m ms [expr {[tpl::ms] - $t0}]
        cache_put $k $m
        dict set m src painted
    }
    dict set m sites $n
    dict set m refused 0
    return $m
}

proc loop::say {msg} {
    variable log; variable logfile
    puts $log $msg
    flush $log
    if {$logfile ne ""} { puts $logfile $msg; flush $logfile }
}

proc loop::fmtp {p} {
    set s {}
    dict for {k v} $p { lappend s "$k $v" }
    return [join $s " "]
}

# ---- the search --------------------------------------------------------------------
# Search state of the cell being sized (loop::size sets it).
namespace eval loop {
    variable S [dict create]
    variable ctx ""          ;# "" or " (settling nf1 5)" in the progress lines
}

# Evaluate candidate q (a move of parameter k at level s).  Returns "" when
# it is refused or fails (logged), else a point {p c terms m}.
proc loop::try {q k s} {
    variable S; variable ctx
    set cell [dict get $S cell]
    dict incr S step
    set step [dict get $S step]
    set m [eval_point $cell $q [dict get $S bound]]
    set v [val $q $k]
    if {[dict get $m refused]} {
        bump refused
        say "size $cell step $step level $s param $k value $v$ctx refused: [dict get $m why]"
        return ""
    }
    bump [dict get $m src]
    if {![dict get $m ok]} {
        bump failed
        say "size $cell step $step level $s param $k value $v$ctx rejected: [dict get $m why]"
        return ""
    }
    set raw [raw_terms [dict get $m res]]
    lassign [cost $cell $raw [dict get $m sites] [dict get $S seedraw] [dict get $S seedsites]] c terms
    return [dict create p [canon $q] c $c terms $terms m $m]
}

# points evaluated so far (painted or cached; refused ones not)
proc loop::evaluated {} {
    variable S
    return [expr {[dict get $S stats painted] + [dict get $S stats cached]}]
}

# Line search of parameter k at level s from point cur: try up and down,
# take the better strict improvement, then keep stepping that way while it
# improves.  A finger-count candidate is first settled: the widths it
# re-split are line-searched from it at the same level (so a finger move
# is judged with its widths adapted).  guarded: acceptance also needs the
# drive guard.  Returns {point n_accepted}.
proc loop::line {cur k s guarded} {
    variable S; variable ctx
    set cell [dict get $S cell]
    set dirs {1 -1}
    set n 0
    while 1 {
        set best ""
        foreach {dir q} [candidates [dict get $cur p] $k $s] {
            if {$dir ni $dirs} continue
            set r [try $q $k $s]
            if {$r eq ""} continue
            set step [dict get $S step]
            set v [val $q $k]
            if {[kind $k] eq "nf"} {
                say "size $cell step $step level $s param $k value $v$ctx cost [format %.5f [dict get $r c]] sites [dict get $r m sites] settling ([src [dict get $r m]])"
                set r [settle $r $k $s]
                set step [dict get $S step]
            }
            set c [dict get $r c]
            set ok [expr {$c < [dict get $cur c] * (1.0 - $loopcfg::tie) && ($best eq "" || $c < [dict get $best c])}]
            set note ""
            if {$ok && $guarded} {
                set g [guard $cell [dict get $r m res] [dict get $S seedres]]
                if {$g ne ""} { set ok 0; set note " (guard: $g)" }
            }
            set what [expr {[kind $k] eq "nf" ? "settled [fmtp [dict get $r p]]" : "value $v"}]
            say "size $cell step $step level $s param $k $what$ctx cost [format %.5f $c] sites [dict get $r m sites] [expr {$ok ? "better" : "not better"}]$note ([src [dict get $r m]])"
            if {$ok} { set best $r; set bestdir $dir }
        }
        if {$best eq ""} break
        set cur $best
        incr n
        set dirs [list $bestdir]
        say "size $cell step [dict get $S step] accepted $k [val [dict get $cur p] $k]$ctx cost [format %.5f [dict get $cur c]]: [fmtp [dict get $cur p]]"
    }
    return [list $cur $n]
}

# Settle a finger-count candidate r (nf parameter k): line-search each width
# re-split by k, from r, on cost alone (the guard is applied to the settled
# point by the caller).
proc loop::settle {r k s} {
    variable ctx
    set save $ctx
    set ctx " (settling $k [dict get $r p $k])"
    foreach w [widths_of [dict get $r p] $k] {
        lassign [line $r $w $s 0] r n
    }
    set ctx $save
    return $r
}

# Size one cell from a seed.  Returns the result dict (see size.tcl).
proc loop::size {cell seed} {
    variable S; variable T
    set T [stage::params_of $cell]
    set t0 [tpl::ms]
    set seed [canon $seed]
    if {[catch {[topo $cell]::_check $cell "seed" $seed} err]} {
        error "cell $cell: the seed is refused: $err"
    }
    set bound [expr {[loopcfg::bound $cell [sites $cell $seed]] + $loop::wider}]
    set S [dict create cell $cell bound $bound step 0 \
               stats [dict create painted 0 cached 0 refused 0 failed 0 accepted 0]]

    set m [eval_point $cell $seed $bound]
    if {![dict get $m ok]} {
        error "cell $cell: the seed cannot be evaluated: [dict get $m why]"
    }
    bump [dict get $m src]
    set seedraw [raw_terms [dict get $m res]]
    set seedsites [dict get $m sites]
    set seedres [dict get $m res]
    dict set S seedraw $seedraw
    dict set S seedsites $seedsites
    dict set S seedres $seedres
    dict set S cinmax [loopcfg::cin_bound $cell [dict get $seedres [lindex $loopcfg::cost_loads 0] cin]]
    lassign [cost $cell $seedraw $seedsites $seedraw $seedsites] c0 terms0
    say "size $cell step 0 seed [fmtp $seed] cost [format %.5f $c0] sites $seedsites bound $bound input capacitance bound [fmt_fF [dict get $S cinmax]] ([src $m])"
    set cur [dict create p $seed c $c0 terms $terms0 m $m]

    # Per level: passes over the parameters in the seed's order until a
    # pass accepts nothing (at most max_passes).  With a budget (size.tcl
    # -budget N) the search stops before the first move once N points have
    # been evaluated (painted or cached: the same count from a cold or a
    # warm cache), and the record says where it stopped.
    set stopped ""
    foreach s $loopcfg::steps {
        for {set pass 1} {$pass <= $loopcfg::max_passes} {incr pass} {
            set moved 0
            foreach k [concat [dict keys [dict get $cur p]] [ratio_moves [dict get $cur p]]] {
                if {[kind $k] eq ""} continue
                if {$loop::budget && [evaluated] >= $loop::budget} {
                    set stopped "budget of $loop::budget evaluated points reached at level $s, pass $pass, before $k"
                    break
                }
                lassign [line $cur $k $s 1] cur n
                bump accepted $n
                if {$n} { set moved 1 }
            }
            if {$stopped ne "" || !$moved} break
        }
        if {$stopped ne ""} break
    }

    set p [dict get $cur p]
    set psites [dict get $cur m sites]
    set step [dict get $S step]
    set stats [dict get $S stats]
    set wall [expr {([tpl::ms] - $t0) / 1000.0}]
    set result [dict create \
        cell $cell params $p seed $seed \
        bound_sites $bound bound_rule $loopcfg::bound_rule \
        cin_bound_fF [fmt_fF [dict get $S cinmax]] \
        loop [loopcfg::table $cell] \
        seed_eval  [dict create sites $seedsites cost [format %.6f $c0] terms [fmt_terms $terms0] post_layout [summary $seedres]] \
        result_eval [dict create sites $psites cost [format %.6f [dict get $cur c]] terms [fmt_terms [dict get $cur terms]] post_layout [summary [dict get $cur m res]]] \
        steps [dict merge [dict create candidates $step] $stats] \
        wall_s [format %.1f $wall]]
    if {$loop::budget} {
        dict set result loop budget $loop::budget
        dict set result stopped [expr {$stopped eq "" ? "no: converged within the budget" : $stopped}]
    }
    if {$stopped ne ""} { say "size $cell stopped: $stopped" }
    say "size $cell done: [fmtp $p] cost [format %.5f [dict get $cur c]] (seed 1.0), sites $psites/$bound, $step candidates, [dict get $stats painted] painted, [dict get $stats cached] cached, [dict get $stats refused] refused, wall $wall s"
    return $result
}

# Re-evaluate a committed result under the current extraction and bench,
# without searching: the seed and the committed params are measured again
# and the record rewritten with their figures (key 'evaluated' says so).
# For a change of the extraction (gen/build.tcl) where a full re-size is
# not run; the search's own record (steps, wall time) is kept.
proc loop::reeval {cell s} {
    variable T
    set T [stage::params_of $cell]
    set t0 [tpl::ms]
    set seed [canon [dict get $s seed]]
    set p [canon [dict get $s params]]
    set bound [loopcfg::bound $cell [sites $cell $seed]]
    set ev {}
    foreach q [list $seed $p] {
        set m [eval_point $cell $q $bound]
        if {![dict get $m ok]} { error "cell $cell: [fmtp $q] cannot be evaluated: [dict get $m why]" }
        lappend ev $m
    }
    lassign $ev ms mr
    set seedraw [raw_terms [dict get $ms res]]
    lassign [cost $cell $seedraw [dict get $ms sites] $seedraw [dict get $ms sites]] c0 terms0
    lassign [cost $cell [raw_terms [dict get $mr res]] [dict get $mr sites] $seedraw [dict get $ms sites]] c terms
    set cinmax [loopcfg::cin_bound $cell [dict get $ms res [lindex $loopcfg::cost_loads 0] cin]]
    set r [dict create \
        cell $cell params $p seed $seed \
        bound_sites $bound bound_rule $loopcfg::bound_rule \
        cin_bound_fF [fmt_fF $cinmax] \
        loop [loopcfg::table $cell] \
        seed_eval  [dict create sites [dict get $ms sites] cost [format %.6f $c0] terms [fmt_terms $terms0] post_layout [summary [dict get $ms res]]] \
        result_eval [dict create sites [dict get $mr sites] cost [format %.6f $c] terms [fmt_terms $terms] post_layout [summary [dict get $mr res]]] \
        steps [dict get $s steps] wall_s [dict get $s wall_s] \
        evaluated "re-evaluated on the R and C extraction (loop/size.tcl -reeval); the search ran on the C-only extraction"]
    say "size $cell re-evaluated: cost [format %.5f $c], [expr {([tpl::ms] - $t0) / 1000.0}] s"
    return $r
}

# a capacitance (F) in fF, or "none"
proc loop::fmt_fF {c} {
    if {$c eq ""} { return none }
    return [format %.3f [expr {$c * 1e15}]]
}

proc loop::fmt_terms {t} {
    set o [dict create]
    dict for {k v} $t { dict set o $k [format %.5f $v] }
    return $o
}

# post-layout figures kept in the result file: ps and fJ
proc loop::summary {res} {
    set o [dict create]
    dict for {L g} $res {
        dict set o ${L}fF [dict create \
            tpd_rise_ps [format %.2f [expr {[dict get $g tpd_rise] * 1e12}]] \
            tpd_fall_ps [format %.2f [expr {[dict get $g tpd_fall] * 1e12}]] \
            tr_rise_ps  [format %.2f [expr {[dict get $g tr_rise] * 1e12}]] \
            tr_fall_ps  [format %.2f [expr {[dict get $g tr_fall] * 1e12}]] \
            e_total_fJ  [format %.3f [expr {[dict get $g e_total] * 1e15}]] \
            cin_fF      [format %.3f [expr {[dict get $g cin] * 1e15}]]]
    }
    return $o
}

# Write a result file (format of cells::read_sizing, plus the loop's record)
proc loop::write_result {path r} {
    set f [open $path w]
    puts $f "# Sizing of [dict get $r cell]: result of the sizing loop (loop/size.tcl,"
    puts $f "# make size CELL=[dict get $r cell]) from its seed.  Read by gen/build.tcl"
    puts $f "# (key 'params'); the rest is the loop's record: area bound, weights,"
    puts $f "# cost terms (over the seed's), post-layout figures at tt of seed and"
    puts $f "# result (Magic extraction with parasitic R and C, ps and fJ), steps, wall time."
    puts $f "set sizing {"
    foreach k {cell params seed bound_sites bound_rule cin_bound_fF} {
        puts $f "    [format %-12s $k] [list [dict get $r $k]]"
    }
    puts $f "    loop {"
    dict for {k v} [dict get $r loop] { puts $f "        [format %-11s $k] [list $v]" }
    puts $f "    }"
    foreach e {seed_eval result_eval} {
        puts $f "    $e {"
        dict for {k v} [dict get $r $e] {
            if {$k eq "post_layout"} {
                puts $f "        post_layout {"
                dict for {L g} $v { puts $f "            $L [list $g]" }
                puts $f "        }"
            } else {
                puts $f "        [format %-11s $k] [list $v]"
            }
        }
        puts $f "    }"
    }
    puts $f "    [format %-12s steps] [list [dict get $r steps]]"
    puts $f "    [format %-12s wall_s] [dict get $r wall_s]"
    if {[dict exists $r stopped]} { puts $f "    [format %-12s stopped] [list [dict get $r stopped]]" }
    if {[dict exists $r evaluated]} { puts $f "    [format %-12s evaluated] [list [dict get $r evaluated]]" }
    puts $f "}"
    close $f
}

# The full 'sizing' dict of a file (cells::read_sizing returns params only)
proc loop::read_file {path} {
    set i [interp create -safe]
    $i invokehidden source $path
    set s [$i eval {set sizing}]
    interp delete $i
    return $s
}

# "painted N ms" or "cached"
proc loop::src {m} {
    if {[dict get $m src] eq "painted"} { return "painted [dict get $m ms] ms" }
    return [dict get $m src]
}

# The drive and input guards of loop/weights.tcl: "" when res passes, else why.
proc loop::guard {cell res seedres} {
    variable S
    set D [dload $cell]
    set why {}
    set cin [dict get $res $D cin]
    if {[dict get $S cinmax] ne "" && $cin > [dict get $S cinmax]} {
        lappend why [format "input capacitance %.3f fF over the bound %.3f fF" [expr {$cin * 1e15}] [expr {[dict get $S cinmax] * 1e15}]]
    }
    foreach e {tr_rise tr_fall} {
        set lim [expr {[dict get $seedres $D $e] * (1.0 + $loopcfg::drive_tol)}]
        if {[dict get $res $D $e] > $lim} {
            lappend why "$e at the drive load $D fF more than [expr {$loopcfg::drive_tol * 100}] % above the seed's"
        }
    }
    return [join $why ", "]
}

# count an event in the search statistics
proc loop::bump {what {n 1}} {
    variable S
    dict set S stats $what [expr {[dict get $S stats $what] + $n}]
}
