# Milestone 2: the sizing loop (loop/).  Every committed result beats its
# seed on post-layout delay within its area and input-capacitance bounds; a rerun from the seed
# without the cache gives the committed widths; a result file edited below
# the device minimum is refused by the generator.

namespace eval lp {}
source $root/loop/loop.tcl
loop::init $root

proc lp::worst {g} { return [expr {max([dict get $g tpd_rise_ps], [dict get $g tpd_fall_ps])}] }

test loop_results_beat_seed_within_area_bound {
    set bad {}
    foreach c [cells::names] {
        set f $root/sizing/$c.tcl
        set s [loop::read_file $f]
        if {![dict exists $s result_eval]} { lappend bad "$c: $f holds no loop result"; continue }
        set p [cells::read_sizing $c $f]
        # the bound is the table's rule applied to the seed, not the file's word
        set bound [loopcfg::bound $c [loop::sites $c [dict get $s seed]]]
        if {[dict get $s bound_sites] != $bound} {
            lappend bad "$c: file bound [dict get $s bound_sites] != loop/weights.tcl bound $bound"
        }
        set n [loop::sites $c $p]
        if {$n > $bound} { lappend bad "$c: $n sites over the bound $bound" }
        # the input capacitance: the table's rule applied to the peer's
        # Liberty and the seed, and the result within it
        set cb [loop::fmt_fF [loopcfg::cin_bound $c [expr {[dict get $s seed_eval post_layout 10fF cin_fF] * 1e-15}]]]
        if {[dict get $s cin_bound_fF] ne $cb} {
            lappend bad "$c: file input capacitance bound [dict get $s cin_bound_fF] != loop/weights.tcl bound $cb"
        } elseif {$cb ne "none" && [dict get $s result_eval post_layout 10fF cin_fF] > $cb} {
            lappend bad "$c: input capacitance [dict get $s result_eval post_layout 10fF cin_fF] fF over the bound $cb fF"
        }
        if {$n != [dict get $s result_eval sites]} { lappend bad "$c: the result's width is $n sites, the file says [dict get $s result_eval sites]" }
        set ws [lp::worst [dict get $s seed_eval post_layout 10fF]]
        set wr [lp::worst [dict get $s result_eval post_layout 10fF]]
        if {!($wr < $ws)} { lappend bad "$c: worst delay at 10 fF $wr ps not below the seed's $ws ps" }
        if {!([dict get $s result_eval terms d_worst] < 1.0)} { lappend bad "$c: delay term not below the seed's" }
        # the figure stands for the committed layout: make built these
        # params (geometry record) and its bench agrees within 3 %
        set g $build/geom/$c.tcl
        if {![file exists $g]} { lappend bad "$c: no $g (run make)"; continue }
        source $g
        if {[loop::key [dict get $geom params]] ne [loop::key $p]} {
            lappend bad "$c: build/ was made from [dict get $geom params], not the committed $p (run make)"
            continue
        }
        # the corner the loop costs at: tt, at the cell's own minimum VDDL
        # where it states one
        set ck [expr {[cells::get $c vddl_min] ne "" ? [corners::vmin_of tt] : "tt"}]
        set rt $build/sim/[cells::get $c kind]cells.$ck.tcl
        if {[file exists $rt] && [file mtime $rt] >= [file mtime $g]} {
            source $rt
            set r [dict get $res $c 10]
            set wb [expr {max([dict get $r tpd_rise], [dict get $r tpd_fall]) * 1e12}]
            if {abs($wb - $wr) > 0.03 * $wr} {
                lappend bad "$c: make's bench gives [format %.1f $wb] ps at 10 fF, the sizing file [format %.1f $wr] ps"
            }
        }
    }
    t::assert {![llength $bad]} [join $bad "\n"]
}

test loop_rerun_from_seed_without_cache_gives_committed_widths {
    set c trimsizer__inv_1
    set d [t::scratch loop_rerun]
    t::sh tclsh $root/loop/size.tcl $c -nocache -out $d/$c.tcl -work $d/work
    set want [dict get [loop::read_file $root/sizing/$c.tcl] params]
    set got  [dict get [loop::read_file $d/$c.tcl] params]
    t::assert {$got eq $want} "rerun of $c from its seed gives {$got}, committed {$want}"
    t::assert {[dict get [loop::read_file $d/$c.tcl] seed] eq [dict get [loop::read_file $root/sizing/$c.tcl] seed]} "seed changed"
}

test loop_result_edited_below_minimum_is_refused {
    # the fault sizing_below_min: wn1 0.4 um per finger, on the grid,
    # below the 0.42 um device minimum
    set c trimsizer__inv_1
    set d [t::scratch loop_below_min]
    set tree [fault::plant sizing_below_min $d/tree]
    set w 0.4
    t::assert {[dict get [cells::read_sizing $c $tree/sizing/$c.tcl] wn1] == $w} "the fault did not land in params"
    set ::env(TS_BUILD) $d/build; set ::env(TS_SIZING) $tree/sizing; set ::env(TS_CELLS) $c
    set out [t::sh -status st {*}$t::magic $root/gen/build.tcl < /dev/null]
    unset ::env(TS_BUILD) ::env(TS_SIZING) ::env(TS_CELLS)
    t::assert {$st != 0} "the generator accepted wn1 = $w"
    t::assert {[regexp "$tree/sizing/$c.tcl: cell $c: parameter 'wn1' = $w .*below .*minimum" $out]} \
        "message does not name file, cell and value:\n[string range $out end-600 end]"
    t::assert {![llength [glob -nocomplain $d/build/gds/*]]} "a GDS was written for the refused file"
}

# a flavour parameter's move tries every other flavour of its device kind
# (tech/template.tcl), and the generator's check refuses the ones its gate
# length cannot take (an lvt pfet needs L >= 0.35 um)
test loop_flavour_move_tries_every_other_flavour {
    set c trimsizer__lsdcvs_1
    set loop::T [stage::params_of $c]
    set p [cells::read_sizing $c $root/sizing/$c.tcl]
    dict set p fp3 pfet_01v8
    set got [lmap {dir q} [loop::candidates $p fp3 0.2] {dict get $q fp3}]
    t::assert {$got eq {pfet_01v8_hvt pfet_01v8_lvt}} "candidates of fp3: $got"
    dict set p fn4 nfet_01v8_lvt
    set got [lmap {dir q} [loop::candidates $p fn4 0.2] {dict get $q fn4}]
    t::assert {$got eq {nfet_01v8}} "candidates of fn4: $got"
    set q [dict replace $p fp3 pfet_01v8_lvt lp3 0.15]
    set code [catch {lsdcvs::_check $c "loop point" $q} err]
    t::assert {$code && [regexp {needs a gate length of at least 0.35} $err]} "lvt pfet at L 0.15 not refused: $err"
}
