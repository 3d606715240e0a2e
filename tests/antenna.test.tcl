# Antenna data in the LEF: ANTENNAGATEAREA on every signal pin that reaches
# a gate and ANTENNADIFFAREA on every one that reaches diffusion, computed
# from the generator's geometry record (char/lef.tcl).  Checked against hand
# figures written from the sizing parameters, against Magic's extraction of
# every cell, and in OpenROAD (its antenna model of our pins, and
# check_antennas on the routed block).  A LEF with one ANTENNAGATEAREA
# removed is caught.

source $root/char/corners.tcl

namespace eval ant {}

# the antenna figures of a LEF: dict macro -> pin -> {gate diff}
proc ant::lef {path} {
    set out [dict create]
    set macro ""; set pin ""
    foreach line [split [t::read $path] "\n"] {
        if {[regexp {^MACRO (\S+)} $line -> macro]} { set pin ""; continue }
        if {[regexp {^  PIN (\S+)} $line -> pin]} { dict set out $macro $pin {0 0}; continue }
        if {[regexp {^  END (\S+)} $line -> p] && $p eq $pin} { set pin ""; continue }
        if {$pin ne "" && [regexp {ANTENNA(GATE|DIFF)AREA\s+([0-9.]+)} $line -> k v]} {
            set i [expr {$k eq "GATE" ? 0 : 1}]
            dict set out $macro $pin [lreplace [dict get $out $macro $pin] $i $i $v]
        }
    }
    return $out
}

# the same figures from Magic's extraction of a cell (build/lvs/<cell>.spice):
# gate area sum of w*l of the devices whose gate is the pin's net, diffusion
# area the sum of ad/as of their drains/sources on it
proc ant::extracted {c} {
    set out [dict create]
    set sub ""
    foreach line [split [t::read $::build/lvs/$c.spice] "\n"] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__\S+ (.*)$} $line -> d g s params]} continue
        foreach {k v} [string map {= " "} $params] { set P($k) $v }
        foreach n [list $d $g $s] { if {![dict exists $out $n]} { dict set out $n {0 0} } }
        dict set out $g [lreplace [dict get $out $g] 0 0 [expr {[lindex [dict get $out $g] 0] + $P(w) * $P(l)}]]
        dict set out $d [lreplace [dict get $out $d] 1 1 [expr {[lindex [dict get $out $d] 1] + $P(ad)}]]
        dict set out $s [lreplace [dict get $out $s] 1 1 [expr {[lindex [dict get $out $s] 1] + $P(as)}]]
    }
    return $out
}

# every signal pin of every macro against the extraction; returns failures
proc ant::check {lefpath} {
    set lef [lef $lefpath]
    set fails {}
    foreach c [cells::names] {
        set ex [extracted $c]
        foreach v [corners::variants $c] {
            set m [corners::cell_name $c $v]
            if {![dict exists $lef $m]} { lappend fails "$m: no MACRO"; continue }
            foreach p [list [cells::get $c in] [cells::get $c out]] {
                if {![dict exists $lef $m $p]} { lappend fails "$m $p: no PIN"; continue }
                lassign [dict get $lef $m $p] lg ld
                lassign [expr {[dict exists $ex $p] ? [dict get $ex $p] : {0 0}}] eg ed
                foreach what {ANTENNAGATEAREA ANTENNADIFFAREA} l [list $lg $ld] e [list $eg $ed] {
                    # Magic prints areas to 5 significant digits
                    if {abs($l - $e) > 1e-4 + 1e-4 * $e} {
                        lappend fails [format "%s %s: %s %s in the LEF, %.5f um2 in the extraction" $m $p $what \
                                           [expr {$l == 0 ? "missing" : $l}] $e]
                    }
                }
            }
        }
    }
    return $fails
}

test views_lef_antenna_areas_equal_hand_figures_for_inv_1_and_lspass_1 {
    set lef [ant::lef $root/lib/trimsizer.lef]
    set licon [tpl::get rule licon]; set lg [tpl::get rule licon_gate]; set le [tpl::get rule licon_enc]
    set L [dict get [tpl::get dev n] l]
    # inv_1: one finger each; A reaches both gates, Y both drains, each a
    # diffusion end column: from the gate's edge past the contact to the
    # diffusion's end (licon_gate + licon + licon_enc) times the width
    set p [cells::read_sizing trimsizer__inv_1 $root/sizing/trimsizer__inv_1.tcl]
    t::assert {[dict get $p nf1] == 1} "inv_1 is no longer one finger: rewrite the hand figure"
    set wn [dict get $p wn1]; set wp [dict get $p wp1]
    set hand_gate [expr {($wn + $wp) * $L}]
    set hand_diff [expr {($wn + $wp) * ($lg + $licon + $le)}]
    foreach v {trimsizer__inv_1 trimsizer__inv_1_1v26} {
        lassign [dict get $lef $v A] g d
        t::assert {abs($g - $hand_gate) < 1e-6 && $d == 0} "$v A: LEF gate $g diff $d, hand gate $hand_gate (W*L = ($wn + $wp) * $L), no diffusion"
        lassign [dict get $lef $v Y] g d
        t::assert {$g == 0 && abs($d - $hand_diff) < 1e-6} "$v Y: LEF gate $g diff $d, hand diff $hand_diff"
    }
    # lspass_1: A reaches only the pass nfet's source columns (no gate):
    # nfpass fingers of wpass/nfpass, sources on the even columns; column 0
    # and an even last column are end columns, the others shared between
    # two gates (licon + 2 licon_gate wide)
    set p [cells::read_sizing trimsizer__lspass_1 $root/sizing/trimsizer__lspass_1.tcl]
    set nf [dict get $p nfpass]
    set w [expr {[dict get $p wpass] / double($nf)}]
    set hand 0.0
    for {set k 0} {$k <= $nf} {incr k 2} {
        set end [expr {$k == 0 || $k == $nf}]
        set hand [expr {$hand + $w * ($end ? $lg + $licon + $le : $licon + 2 * $lg)}]
    }
    lassign [dict get $lef trimsizer__lspass_1 A] g d
    t::assert {$g == 0 && abs($d - $hand) < 1e-6} "trimsizer__lspass_1 A: LEF gate $g diff $d, hand: no gate, diff $hand"
}

test views_lef_antenna_areas_equal_the_extraction_on_every_pin {
    set fails [ant::check $root/lib/trimsizer.lef]
    t::assert {![llength $fails]} "lib/trimsizer.lef:\n[join $fails \n]"
}

test views_lef_antenna_gatearea_removed_is_caught {
    set d [t::scratch views_lef_nogate]
    fault::plant lef_no_gatearea $d/trimsizer.lef -in $root/lib/trimsizer.lef
    set fails [ant::check $d/trimsizer.lef]
    t::assert {[llength $fails] == 1 && [regexp {^trimsizer__buf_2 A: ANTENNAGATEAREA missing in the LEF} [lindex $fails 0]]} \
        "the removed ANTENNAGATEAREA of trimsizer__buf_2/A was not caught as such:\n[join $fails \n]"
}

test views_openroad_reads_the_antenna_model_of_every_pin {
    set d [t::scratch views_openroad_antenna]
    set hs $::env(FLOW_HOME)/platforms/sky130hs/lef
    set f [open $d/ant.tcl w]
    puts $f "read_lef $hs/sky130_fd_sc_hs.tlef"
    puts $f "read_lef $hs/sky130_fd_sc_hs_merged.lef"
    puts $f "read_lef $::root/lib/trimsizer.lef"
    puts $f {set db [ord::get_db]}
    puts $f {foreach l [$db getLibs] {
        foreach m [$l getMasters] {
            foreach t [$m getMTerms] {
                if {[$t getSigType] ne "SIGNAL"} continue
                puts "TS_MODEL [$m getName] [$t getName] [$t hasDefaultAntennaModel]"
            }
        }
    }}
    # OpenROAD's own LEF of what it read: the gate and diffusion areas
    puts $f "write_lef $d/out.lef"
    puts $f "exit"
    close $f
    set out [t::sh openroad -no_init -exit $d/ant.tcl]
    set lef [ant::lef $root/lib/trimsizer.lef]
    t::assert {[regexp {(?n)^TS_MODEL sky130_fd_sc_hs__inv_1 A 1$} $out]} "the hs inv_1/A has no antenna model here:\n[string range $out end-2000 end]"
    t::assert {[regexp {(?n)^TS_MODEL trimsizer__inv_1 A 1$} $out]} "OpenROAD: hasDefaultAntennaModel is not 1 on trimsizer__inv_1/A"
    # every pin of ours that reaches a gate has the model
    set bad {}
    dict for {m pins} $lef {
        dict for {p v} $pins {
            if {[lindex $v 0] > 0 && ![regexp "(?n)^TS_MODEL $m $p 1\$" $out]} { lappend bad "$m/$p" }
        }
    }
    t::assert {![llength $bad]} "no antenna model in OpenROAD on: [join $bad {, }]"
    # OpenROAD writes our gate area back: trimsizer__inv_1/A as in the LEF
    set written ""
    foreach p [glob -nocomplain $d/out*.lef] { append written [t::read $p] }
    set a [string first "MACRO trimsizer__inv_1\n" $written]
    t::assert {$a >= 0} "OpenROAD wrote no trimsizer__inv_1"
    set body [string range $written $a [string first "END trimsizer__inv_1\n" $written $a]]
    set pa [string first "PIN A" $body]
    set pin [string range $body $pa [string first "END A" $body $pa]]
    t::assert {$pa >= 0 && [regexp {ANTENNAGATEAREA ([0-9.]+) ;} $pin -> g]} "OpenROAD's LEF of trimsizer__inv_1 has no ANTENNAGATEAREA on A"
    t::assert {abs($g - [lindex [dict get $lef trimsizer__inv_1 A] 0]) < 1e-5} "OpenROAD holds gate area $g for trimsizer__inv_1/A"
}

test views_check_antennas_sees_our_pins_in_the_routed_block {
    set odb $build/block/block.odb
    t::assert {[file exists $odb]} "$odb missing (make block)"
    set d [t::scratch views_check_antennas]
    set f [open $d/ca.tcl w]
    puts $f "read_db $odb"
    puts $f "check_antennas -verbose -report_file $d/antenna.rpt"
    puts $f "exit"
    close $f
    set out [t::sh openroad -no_init -exit $d/ca.tcl]
    t::assert {[regexp {Found (\d+) net violations} $out -> nv] && [regexp {Found (\d+) pin violations} $out -> pv]} \
        "check_antennas did not run:\n[string range $out end-2000 end]"
    set rpt [t::read $d/antenna.rpt]
    # the gate pins of ours the checker computed ratios for
    set seen {}
    foreach {- inst m} [regexp -all -inline {Pin:\s+(\S+) \((trimsizer__\S+)\)} $rpt] {
        if {$m ni $seen} { lappend seen $m }
    }
    t::assert {[llength $seen] > 0} "check_antennas computed no ratio on any pin of ours (no antenna model?)"
    puts "  check_antennas on the block: $nv net, $pv pin violations; ratios on pins of [llength $seen] of our masters"
}
