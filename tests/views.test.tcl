# Milestone 4, library views: the LEF loads beside the sky130hs platform and
# its pins lie on the layout's labelled shapes; OpenSTA reads every Liberty
# and times a path through every cell; the committed LEF, Liberty and Verilog
# equal the regenerated ones; one arc per cell, re-simulated by the
# post-layout bench (sim/bench.tcl) at a point off the table index, lies
# within 10 % of the table's interpolation.  Damaged copies (a LEF pin moved
# off its shape, a Liberty delay halved) are caught.

source $root/sim/bench.tcl
source $root/sim/function.tcl
source $root/char/corners.tcl
source $root/char/libread.tcl
source $root/char/lefcheck.tcl

namespace eval views {
    variable resim [dict create]      ;# corner -> bench results, computed once
    # the off-index point: between slew index 0.07 and 0.15 ns, between load
    # index 5 and 10 fF per unit drive
    variable slew_ns 0.1
    variable load_per_drive 7
    variable tol 0.10
}

proc views::lib_path {corner} { return $::root/lib/trimsizer__$corner.lib }

# ---- OpenROAD / OpenSTA -----------------------------------------------------

# a Verilog netlist chaining every cell of a corner: in -> u0 -> u1 ... -> out
proc views::chain {corner path} {
    set f [open $path w]
    puts $f "module top (in, out);"
    puts $f "  input in;"
    puts $f "  output out;"
    set cl [corners::cells $corner]
    set n [llength $cl]
    puts $f "  wire [join [lmap i [lrange [lsearch -all $cl *] 0 end-1] {string cat n$i}] {, }];"
    set i 0
    foreach c $cl {
        set a [expr {$i == 0 ? "in" : "n[expr {$i - 1}]"}]
        set y [expr {$i == $n - 1 ? "out" : "n$i"}]
        puts $f "  [corners::lib_name $c $corner] u$i (.[cells::get $c in]($a), .[cells::get $c out]($y));"
        incr i
    }
    puts $f "endmodule"
    close $f
    return $cl
}

test views_lef_loads_in_openroad_beside_hs {
    set d [t::scratch views_openroad]
    set hs $::env(FLOW_HOME)/platforms/sky130hs/lef
    set f [open $d/read.tcl w]
    puts $f "read_lef $hs/sky130_fd_sc_hs.tlef"
    puts $f "read_lef $hs/sky130_fd_sc_hs_merged.lef"
    puts $f "puts TS_OURS_FROM_HERE"
    puts $f "read_lef $::root/lib/trimsizer.lef"
    puts $f {foreach l [[ord::get_db] getLibs] { if {[$l getName] eq "trimsizer"} { puts "TS_MACROS [llength [$l getMasters]]" } }}
    puts $f "exit"
    close $f
    set out [t::sh openroad -no_init -exit $d/read.tcl]
    set ours [string range $out [string first TS_OURS_FROM_HERE $out] end]
    t::assert {[string first TS_OURS_FROM_HERE $out] >= 0} "OpenROAD did not get to our LEF:\n$out"
    t::assert {![regexp -nocase {warning|error} $ours]} "OpenROAD warns on lib/trimsizer.lef:\n$ours"
    set want 0
    foreach c [cells::names] { incr want [llength [corners::variants $c]] }
    t::assert {[regexp "TS_MACROS $want\\M" $ours]} "expected $want macros from lib/trimsizer.lef:\n$ours"
}

test views_sta_reads_every_liberty_and_times_a_path_through_each_cell {
    set d [t::scratch views_sta]
    foreach k [corners::names] {
        set cl [views::chain $k $d/chain_$k.v]
        set f [open $d/sta_$k.tcl w]
        puts $f "read_liberty [views::lib_path $k]"
        puts $f "puts TS_READ_DONE"
        puts $f "read_verilog $d/chain_$k.v"
        puts $f "link_design top"
        puts $f "create_clock -name vclk -period 50"
        puts $f {set_input_delay 0 -clock vclk [get_ports in]}
        puts $f {set_output_delay 0 -clock vclk [get_ports out]}
        puts $f {set_input_transition 0.05 [get_ports in]}
        puts $f {set_load 0.005 [get_ports out]}
        puts $f "report_checks -path_delay max -digits 4 -group_path_count 1"
        puts $f "report_checks -path_delay min -digits 4 -group_path_count 1"
        puts $f "exit"
        close $f
        set out [t::sh sta -no_init -exit $d/sta_$k.tcl]
        set rd [string range $out 0 [string first TS_READ_DONE $out]]
        t::assert {[string first TS_READ_DONE $out] >= 0} "$k: OpenSTA stopped reading the Liberty:\n$out"
        t::assert {![regexp -nocase {warning|error} $out]} "$k: OpenSTA warns:\n[string range $out 0 3000]"
        # both reports hold every instance with its cell, and a positive
        # incremental delay through it
        foreach part [lrange [split [string map {Startpoint: \x01} $out] \x01] 1 end] {
            set i 0
            foreach c $cl {
                set lname [corners::lib_name $c $k]
                t::assert {[regexp "(?n)^\\s*(\[0-9.]+)\\s+\[0-9.]+\\s+\[\\^v]\\s+u$i/[cells::get $c out] \\($lname\\)" $part -> inc]} \
                    "$k: no path through u$i ($lname):\n[string range $part 0 4000]"
                t::assert {$inc > 0} "$k: u$i ($lname): delay $inc"
                incr i
            }
            t::assert {[regexp {slack \((MET|VIOLATED)\)} $part]} "$k: no slack line"
        }
    }
}

# ---- committed = regenerated --------------------------------------------------

test views_committed_lef_liberty_verilog_equal_regenerated {
    set d [t::scratch views_regen]
    set pairs [list $root/lib/trimsizer.lef $build/views/trimsizer.lef]
    # the corners `make` builds; the others (make corners) are characterised
    # outside CI: tests/corners.test.tcl checks their headers
    foreach k [corners::ci] {
        lappend pairs [views::lib_path $k] $build/views/trimsizer__$k.lib
    }
    # the Verilog from the committed Liberty
    set env(TS_LIBDIR) $root/lib
    t::sh tclsh $root/char/verilog.tcl $d/trimsizer.v
    unset env(TS_LIBDIR)
    lappend pairs $root/lib/trimsizer.v $d/trimsizer.v
    set bad {}
    foreach {committed regen} $pairs {
        t::assert {[file exists $regen]} "$regen missing (make views)"
        t::assert {[file exists $committed]} "$committed is not committed"
        if {[t::read $committed] ne [t::read $regen]} {
            set diff [t::sh -status st diff $committed $regen]
            lappend bad "[file tail $committed] differs from $regen:\n[string range $diff 0 1500]"
        }
    }
    t::assert {![llength $bad]} "committed views differ from the regenerated ones (make update-views):\n[join $bad \n]"
}

# ---- LEF pins on the layout ------------------------------------------------------

test views_lef_pins_lie_on_their_layout_shapes {
    lassign [lefcheck::run $root/lib/trimsizer.lef [t::scratch views_lefpins]] rep fails
    t::assert {![llength $fails]} "lib/trimsizer.lef:\n[join $fails \n]"
    # every signal pin of every macro was looked at
    foreach c [cells::names] {
        foreach p [list [cells::get $c in] [cells::get $c out]] {
            t::assert {[regexp "(?n)^PIN $c $p li1 .* OK$" $rep]} "no li1 rectangle of $c/$p was checked"
        }
        if {[cells::get $c kind] eq "ls"} {
            t::assert {[regexp "(?n)^PIN $c VDDL met2 .* OK$" $rep]} "$c: VDDL not checked on met2"
        }
    }
}

test views_lef_pin_moved_off_its_shape_is_caught {
    set d [t::scratch views_lef_moved]
    set lef [t::read $root/lib/trimsizer.lef]
    # move the first li1 rectangle of pin A of trimsizer__buf_2 1 um right
    set c trimsizer__buf_2
    set a [string first "MACRO $c\n" $lef]
    set p [string first "  PIN A\n" $lef $a]
    t::assert {$a >= 0 && $p >= 0} "no $c/A in lib/trimsizer.lef"
    t::assert {[regexp -start $p -indices {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $lef m]} "no RECT"
    regexp -start $p {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $lef -> x1 y1 x2 y2
    set moved [format "RECT %.6f %s %.6f %s ;" [expr {$x1 + 1.0}] $y1 [expr {$x2 + 1.0}] $y2]
    set f [open $d/trimsizer.lef w]
    puts -nonewline $f [string replace $lef [lindex $m 0] [lindex $m 1] $moved]
    close $f
    lassign [lefcheck::run $d/trimsizer.lef $d] rep fails
    t::assert {[llength $fails] > 0} "a pin rectangle moved 1 um off its shape was not caught"
    t::assert {[regexp "pin off its layout shape: $c A li1" [join $fails \n]]} "caught, but not as $c/A off its shape:\n[join $fails \n]"
}

# ---- re-simulation of one arc per cell ---------------------------------------

# Bench results of every cell of a corner at the off-index point: the
# post-layout bench of sim/bench.tcl (not the characterisation deck), one
# deck per kind and drive.  Returns {cell {cell_rise ns ... load_pf}}.
proc views::resim {corner} {
    variable resim; variable slew_ns; variable load_per_drive
    if {[dict exists $resim $corner]} { return [dict get $resim $corner] }
    set dir [t::scratch views_resim_$corner]
    set save [list $sim::vddh $sim::slew $sim::loads]
    set sim::vddh [corners::get $corner vdd]
    set sim::slew [expr {$slew_ns * 1e-9}]
    set groups [dict create]
    foreach c [corners::cells $corner] {
        dict lappend groups [list [cells::get $c kind] [cells::get $c drive]] $c
    }
    set out [dict create]
    set code [catch {
        dict for {g cl} $groups {
            lassign $g kind drive
            set L [expr {$load_per_drive * $drive}]
            set sim::loads [list $L]
            set insts [lmap c $cl {fn::inst $::root $c $::build/pex/$c.spice}]
            # a period that lets the slowest output of the kind settle
            set T [expr {2.0 * ([dict get [corners::get $corner settle] $kind] + 0.5e-9)}]
            set r [sim::run [corners::get $corner sim] $insts $dir ${kind}_$drive $T]
            set i 0
            foreach c $cl {
                set m [dict get $r $i $L]
                set v [dict create load_pf [expr {$L * 1e-3}]]
                foreach {k b} {cell_rise tpd_rise cell_fall tpd_fall rise_transition tr_rise fall_transition tr_fall} {
                    if {[dict get $m $b] eq ""} { error "$c at $corner: the bench measured no $b" }
                    dict set v $k [expr {[dict get $m $b] * 1e9}]
                }
                dict set out $c $v
                incr i
            }
        }
    } err opts]
    lassign $save sim::vddh sim::slew sim::loads
    if {$code} { return -options $opts $err }
    dict set resim $corner $out
    return $out
}

# Compare a Liberty with the bench: returns the list of failures
proc views::arc_check {libpath corner} {
    variable slew_ns; variable tol
    set sims [resim $corner]
    set h [libr::open $libpath]
    set fails {}
    dict for {c v} $sims {
        set name [corners::lib_name $c $corner]
        set n [libr::cell $h $name]
        if {$n eq ""} { lappend fails "$name: not in $libpath"; continue }
        set tg [libr::timing [libr::pin $n [cells::get $c out]] [cells::get $c in]]
        if {$tg eq ""} { lappend fails "$name: no arc"; continue }
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set tbl [libr::lookup [libr::table [libr::group1 $tg $k]] $slew_ns [dict get $v load_pf]]
            set s [dict get $v $k]
            set e [expr {abs($tbl - $s) / abs($s)}]
            if {$e > $tol} {
                lappend fails [format "%s %s at %.3f ns, %.4f pf: table %.4f ns, bench %.4f ns (%.0f %%)" \
                                   $name $k $slew_ns [dict get $v load_pf] $tbl $s [expr {100 * $e}]]
            }
        }
    }
    return $fails
}

test views_one_arc_per_cell_resimulated_within_10pct_of_the_table {
    set rows {}
    foreach k [corners::names] {
        set fails [views::arc_check [views::lib_path $k] $k]
        t::assert {![llength $fails]} "$k:\n[join $fails \n]"
        t::assert {[dict size [views::resim $k]] == [llength [corners::cells $k]]} "$k: not every cell re-simulated"
    }
}

test views_liberty_delay_halved_is_caught {
    # one number: the cell_rise entry of trimsizer__inv_2 at slew 0.07 ns,
    # load 10 fF (a corner of the cell the check point falls in), halved
    set k tt_025C_1v80
    set c trimsizer__inv_2
    set d [t::scratch views_lib_halved]
    set text [t::read [views::lib_path $k]]
    set a [string first "cell (\"$c\")" $text]
    set b [string first "cell_rise (" $text $a]
    t::assert {$a >= 0 && $b >= 0} "no cell_rise of $c"
    set v [string first "values(" $text $b]
    set e [string first ");" $text $v]
    set vals [string range $text $v $e]
    set rows [regexp -all -inline {"[^"]*"} $vals]
    set row [split [string trim [lindex $rows 2] {"}] ","]
    set x [string trim [lindex $row 3]]
    set row [lreplace $row 3 3 " [format %.6f [expr {$x / 2.0}]]"]
    set row [string trimleft [join $row ","]]
    set vals2 [string map [list [lindex $rows 2] "\"$row\""] $vals]
    t::assert {$vals2 ne $vals} "the damage changed nothing"
    set f [open $d/trimsizer__$k.lib w]
    puts -nonewline $f [string replace $text $v $e $vals2]
    close $f
    set fails [views::arc_check $d/trimsizer__$k.lib $k]
    t::assert {[llength $fails] > 0} "a halved cell_rise entry of $c was not caught"
    t::assert {[regexp "^$c cell_rise " [lindex $fails 0]] && [llength $fails] == 1} "caught something else: [join $fails \n]"
}

# ---- converters: the Liberty and LEF say what a level shifter is -------------

test views_converters_are_level_shifters_in_liberty_and_lef {
    set ls [cells::names ls]
    if {![llength $ls]} { return }
    set lef [t::read $root/lib/trimsizer.lef]
    foreach k [corners::names] {
        if {"ls" ni [corners::get $k kinds]} continue
        set text [t::read [views::lib_path $k]]
        set vl [format %.4f [corners::get $k vddl]]; set vh [format %.4f [corners::get $k vdd]]
        t::assert {[regexp "voltage_map \\(\"VDDL\", $vl\\)" $text]} "$k: no voltage_map VDDL $vl"
        t::assert {[regexp "voltage_map \\(\"VDDH\", $vh\\)" $text]} "$k: no voltage_map VDDH $vh"
        set h [libr::open [views::lib_path $k]]
        foreach c [corners::cells $k] {
            if {$c ni $ls} continue
            set n [libr::cell $h $c]
            t::assert {$n ne ""} "$k: no $c"
            t::assert {[libr::attr $n is_level_shifter] eq "true"} "$k $c: not is_level_shifter"
            t::assert {[libr::attr $n level_shifter_type] eq "LH"} "$k $c: level_shifter_type"
            set pgs [lmap g [libr::groups $n pg_pin] {list [lindex $g 1 0] [libr::attr $g voltage_name]}]
            t::assert {{VDDL VDDL} in $pgs && {VPWR VPWR} in $pgs} "$k $c: pg_pins $pgs"
            set ip [libr::pin $n [cells::get $c in]]
            t::assert {[libr::attr $ip input_signal_level] eq "VDDL" && [libr::attr $ip related_power_pin] eq "VDDL"} "$k $c: input pin not on VDDL"
            set op [libr::pin $n [cells::get $c out]]
            t::assert {[libr::attr $op related_power_pin] eq "VPWR" && [libr::attr $op related_ground_pin] eq "VGND"} "$k $c: output pin supplies"
        }
    }
    foreach c $ls {
        set a [string first "MACRO $c\n" $lef]
        set m [string range $lef $a [string first "END $c\n" $lef $a]]
        t::assert {[regexp {PIN VDDL\s+DIRECTION INOUT ;\s+USE POWER ;\s+PORT\s+LAYER met2 ;} $m]} "$c: VDDL is not a met2 power pin in the LEF"
    }
}
