# Milestone 4, library views: the LEF loads beside the sky130hs platform and
# its pins lie on the layout's labelled shapes; OpenSTA and OpenROAD read
# every Liberty without a warning and OpenSTA times a path through every
# cell; the committed LEF, Liberty and Verilog equal the regenerated ones;
# every arc of every cell at every committed corner, re-simulated by the
# post-layout bench (sim/bench.tcl) at three points off the table index
# (char/libcheck.tcl), lies within 10 % of the table's interpolation.
# Damaged copies (a LEF pin moved off its shape, a Liberty delay halved, an
# input capacitance x10, a table or an arc missing) are caught.

source $root/sim/bench.tcl
source $root/sim/function.tcl
source $root/char/corners.tcl
source $root/char/libread.tcl
source $root/char/lefcheck.tcl
source $root/char/char.tcl
source $root/char/libcheck.tcl
source $root/checks/signoff.tcl

namespace eval views {
    variable sims ""      ;# bench figures of libcheck::simulate, computed once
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

# Time the chain of every cell of a corner with a Liberty file; returns the
# failures (a warning, no path, an instance missing from a path)
proc views::sta_check {lib k d} {
    set cl [views::chain $k $d/chain_$k.v]
    set f [open $d/sta_$k.tcl w]
    puts $f "read_liberty $lib"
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
    set out [t::sh -status st sta -no_init -exit $d/sta_$k.tcl]
    if {[string first TS_READ_DONE $out] < 0} { return [list "$k: OpenSTA stopped reading $lib:\n$out"] }
    if {[regexp -nocase {warning|error} $out]} { return [list "$k: OpenSTA warns:\n[string range $out 0 3000]"] }
    if {[string first "No paths found" $out] >= 0} { return [list "$k: OpenSTA found no path through the chain of every cell ($lib)"] }
    set parts [lrange [split [string map {Startpoint: \x01} $out] \x01] 1 end]
    if {[llength $parts] != 2} { return [list "$k: [llength $parts] path reports, not a max and a min"] }
    set fails {}
    # both reports hold every instance with its cell, and a positive
    # incremental delay through it
    foreach part $parts {
        set i 0
        foreach c $cl {
            set lname [corners::lib_name $c $k]
            if {![regexp "(?n)^\\s*(\[0-9.]+)\\s+\[0-9.]+\\s+\[\\^v]\\s+u$i/[cells::get $c out] \\($lname\\)" $part -> inc]} {
                lappend fails "$k: no path through u$i ($lname)"
            } elseif {$inc <= 0} {
                lappend fails "$k: u$i ($lname): delay $inc"
            }
            incr i
        }
        if {![regexp {slack \((MET|VIOLATED)\)} $part]} { lappend fails "$k: no slack line" }
    }
    return $fails
}

test views_sta_reads_every_liberty_and_times_a_path_through_each_cell {
    set d [t::scratch views_sta]
    foreach k [libcheck::corners all] {
        set fails [views::sta_check [views::lib_path $k] $k $d]
        t::assert {![llength $fails]} [join $fails \n]
    }
}

test views_sta_arc_deleted_is_caught {
    # the timing group of trimsizer__buf_2 removed: OpenSTA finds no path
    # through the chain
    set d [t::scratch views_sta_noarc]
    set k tt_025C_1v80
    fault::plant lib_no_arc_sta $d/trimsizer__$k.lib -in [views::lib_path $k]
    set fails [views::sta_check $d/trimsizer__$k.lib $k $d]
    t::assert {[llength $fails] > 0} "a Liberty without the arc of trimsizer__buf_2 passed the OpenSTA check"
}

test views_liberty_read_by_sta_and_openroad_without_a_warning {
    set d [t::scratch views_lib_warn]
    foreach k [libcheck::corners all] {
        foreach tool {sta openroad} {
            set f [open $d/$tool.$k.tcl w]
            puts $f "puts TS_READ_BEGIN"
            puts $f "read_liberty [views::lib_path $k]"
            puts $f "puts TS_READ_END"
            puts $f "exit"
            close $f
            set out [t::sh $tool -no_init -exit $d/$tool.$k.tcl]
            set a [string first TS_READ_BEGIN $out]
            set b [string first TS_READ_END $out]
            t::assert {$a >= 0 && $b > $a} "$tool did not read [views::lib_path $k]:\n$out"
            set mid [string trim [string range $out [expr {$a + 13}] [expr {$b - 1}]]]
            t::assert {$mid eq ""} "$tool prints while reading [views::lib_path $k]:\n$mid"
        }
    }
}

# ---- committed = regenerated --------------------------------------------------

test views_committed_lef_liberty_verilog_equal_regenerated {
    set d [t::scratch views_regen]
    set pairs [list $root/lib/trimsizer.lef $build/views/trimsizer.lef]
    # the corners `make` builds; the others (make signoff) are characterised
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
    set c trimsizer__buf_2
    fault::plant lef_pin_moved $d/trimsizer.lef -in $root/lib/trimsizer.lef
    lassign [lefcheck::run $d/trimsizer.lef $d] rep fails
    t::assert {[llength $fails] > 0} "a pin rectangle moved 1 um off its shape was not caught"
    t::assert {[regexp "pin off its layout shape: $c A li1" [join $fails \n]]} "caught, but not as $c/A off its shape:\n[join $fails \n]"
}

# ---- re-simulation of every arc at three points off the index ------------------

# bench figures of every committed corner, simulated once per test run
proc views::sims {} {
    variable sims
    # the views stage's re-simulation (make libcheck) when it holds every
    # committed corner
    set p $::build/libcheck/sims.tcl
    if {$sims eq "" && [file exists $p]} {
        source $p
        foreach k [libcheck::corners] { if {![dict exists $sims $k]} { set sims "" } }
        if {$sims ne ""} { puts "  re-simulation from $p (make libcheck)" }
    }
    if {$sims eq ""} {
        set t0 [tpl::ms]
        set sims [libcheck::simulate [libcheck::corners] $::build/libcheck]
        puts "  re-simulation of [libcheck::corners]: [format %.1f [expr {([tpl::ms] - $t0) / 1000.0}]] s ([sim::jobs] ngspice sessions at a time)"
    }
    return $sims
}

test views_liberty_resimulated_at_every_corner_within_10pct_of_the_table {
    set sims [views::sims]
    set rows {}
    foreach k [libcheck::corners] {
        t::assert {[dict size [dict get $sims $k]] == [llength [corners::cells $k]]} "$k: not every cell re-simulated"
        lassign [libcheck::compare [views::lib_path $k] $k $sims] r fails
        lappend rows {*}$r
        t::assert {![llength $fails]} "$k:\n[join $fails \n]"
    }
    # the errors, for the goal lib_accuracy (reports/goals.tcl)
    libcheck::write $rows $build/libcheck/errors
    set over 0
    foreach r $rows { if {[lindex $r 6] > $libcheck::goal} { incr over } }
    puts "  [llength $rows] arcs within 10 %, $over outside 3 % (build/libcheck/errors.txt)"
    # the corners outside CI: make signoff re-simulated them; its record
    # (whose digests tests/signoff.test.tcl holds to this build) has every
    # cell each Liberty holds, within 10 %
    set lw [dict get [signoff::parse $root/reports/signoff.md] libcheck]
    foreach k [libcheck::corners signoff] {
        foreach c [corners::cells $k] {
            t::assert {[dict exists $lw worst "$c $k"] && [dict get $lw worst "$c $k"] ne "-"} "$c at $k: no re-simulation in reports/signoff.md"
            set e [dict get $lw worst "$c $k"]
            t::assert {$e <= 100 * $libcheck::tol} "$c at $k: reports/signoff.md records the Liberty $e % off its re-simulation"
        }
    }
}

# a planted fault of a Liberty at tt: the re-simulation's failures
proc views::damaged_check {name} {
    set k tt_025C_1v80
    set d [t::scratch views_lib_$name]
    fault::plant $name $d/trimsizer__$k.lib -in [lib_path $k]
    return [lindex [libcheck::compare $d/trimsizer__$k.lib $k [sims]] 1]
}

test views_liberty_delay_halved_is_caught {
    # one number: the cell_rise entry of trimsizer__inv_2 at slew index 2,
    # load index 2 (a corner of the cell the low check point falls in),
    # halved
    set c trimsizer__inv_2
    set fails [views::damaged_check lib_delay_halved]
    t::assert {[llength $fails] > 0} "a halved cell_rise entry of $c was not caught"
    t::assert {[regexp "^$c cell_rise " [lindex $fails 0]] && [llength $fails] == 1} "caught something else: [join $fails \n]"
}

test views_liberty_input_capacitance_x10_is_caught_by_the_resimulation {
    set fails [views::damaged_check lib_cap_x10]
    t::assert {[llength $fails] == 1 && [regexp {^trimsizer__inv_2 capacitance } [lindex $fails 0]]} \
        "an input capacitance x10 on trimsizer__inv_2 was not caught as such:\n[join $fails \n]"
}

test views_liberty_missing_table_is_named {
    set fails [views::damaged_check lib_no_cell_fall]
    t::assert {[llength $fails] > 0 && [regexp {^trimsizer__inv_2 pin Y: no cell_fall table} [lindex $fails 0]]} \
        "a missing cell_fall table was not named:\n[join $fails \n]"
    set fails [views::damaged_check lib_no_arc]
    t::assert {[llength $fails] > 0 && [regexp {^trimsizer__inv_2 pin Y: no timing arc from A} [lindex $fails 0]]} \
        "a missing arc was not named:\n[join $fails \n]"
}

test views_max_capacitance_is_where_the_transition_reaches_the_largest_slew {
    foreach k [libcheck::corners all] {
        set h [libr::open [views::lib_path $k]]
        foreach c [corners::cells $k] {
            set lname [corners::lib_name $c $k]
            set n [libr::cell $h $lname]
            set op [libr::pin $n [cells::get $c out]]
            set mc [libr::attr $op max_capacitance]
            set tg [libr::timing $op [cells::get $c in]]
            set worst 0
            foreach key {rise_transition fall_transition} {
                set t [libr::table [libr::group1 $tg $key]]
                set smax [lindex $t 0 end]
                set lmax [lindex $t 1 end]
                set worst [expr {max($worst, [libr::lookup $t $smax $mc])}]
            }
            t::assert {$mc <= $lmax + 1e-9} "$k $lname: max_capacitance $mc beyond the load index ($lmax)"
            t::assert {abs($worst - $smax) < 0.005 * $smax || ($worst < $smax && abs($mc - $lmax) < 1e-9)} \
                "$k $lname: at max_capacitance $mc pF the worst transition is $worst ns, not the largest slew $smax ns"
        }
    }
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
            # the attributes a tool expects of a level shifter (as the kit's lsbuf)
            t::assert {[libr::attr $ip level_shifter_data_pin] eq "true"} "$k $c: no level_shifter_data_pin"
            lassign [libr::_nums $n input_voltage_range] a b
            t::assert {$a ne "" && $a <= 1.26 && $b >= 1.26} "$k $c: input_voltage_range '$a $b' does not hold VDDL 1.26 V"
            # a cell made for a lower VDDL states it, and its function checks
            # at that VDDL (the corners at vddl "min") passed
            set vm [cells::get $c vddl_min]
            if {$vm ne ""} {
                t::assert {abs($a - $vm) < 1e-6} "$k $c: input_voltage_range starts at $a, the cell is made for $vm V"
                # (this build's check at the corners every landing runs,
                # make signoff's record at the others)
                set chk [t::read $::build/sim/lscells.check.txt]
                set fv [dict get [signoff::parse $::root/reports/signoff.md] function verdicts]
                foreach kk [corners::checks ls] {
                    if {[corners::get $kk vddl] ne "min"} continue
                    if {[corners::ci_check $kk ls]} {
                        t::assert {[regexp "(?n)^$c [corners::short $kk] PASS$" $chk]} "$c at $kk (VDDL $vm V): not PASS in build/sim/lscells.check.txt"
                    } else {
                        t::assert {[dict exists $fv "$c $kk"] && [dict get $fv "$c $kk"] eq "PASS"} "$c at $kk (VDDL $vm V): not PASS in reports/signoff.md"
                    }
                }
            }
            lassign [libr::_nums $n output_voltage_range] a b
            t::assert {$a ne "" && $a <= 1.8 && $b >= 1.8} "$k $c: output_voltage_range '$a $b' does not hold VDDH"
            set main {}
            foreach g [libr::groups $n pg_pin] { if {[libr::attr $g std_cell_main_rail] eq "true"} { lappend main [lindex $g 1 0] } }
            t::assert {$main eq "VPWR"} "$k $c: std_cell_main_rail on '$main', not VPWR"
            t::assert {[libr::attr $op power_down_function] eq "(!VDDL+!VPWR+VGND)"} "$k $c: power_down_function '[libr::attr $op power_down_function]'"
        }
    }
    # the kit's defect skywater-pdk #183 not repeated: every related_bias_pin
    # of every cell names a pg_pin of that cell
    foreach k [libcheck::corners all] {
        set h [libr::open [views::lib_path $k]]
        foreach c [corners::cells $k] {
            set n [libr::cell $h [corners::lib_name $c $k]]
            set pgs [lmap g [libr::groups $n pg_pin] {lindex $g 1 0}]
            foreach g [libr::groups $n pg_pin] {
                set b [libr::attr $g related_bias_pin]
                if {$b ne ""} { t::assert {$b in $pgs} "$k $c: pg_pin [lindex $g 1 0] has related_bias_pin $b, no pg_pin of the cell" }
            }
        }
    }
    foreach c $ls {
        set a [string first "MACRO $c\n" $lef]
        set m [string range $lef $a [string first "END $c\n" $lef $a]]
        t::assert {[regexp {PIN VDDL\s+DIRECTION INOUT ;\s+USE POWER ;\s+PORT\s+LAYER met2 ;} $m]} "$c: VDDL is not a met2 power pin in the LEF"
    }
}
