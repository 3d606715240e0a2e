# Footprints that allow only true swaps: OpenROAD's report_equiv_cells
# -match_cell_footprint (what ORFS's MATCH_CELL_FOOTPRINT gives the
# resizer), with the tech LEF, the hs platform's and our LEF, the hs
# Liberty and our tt Liberty files (1.80 V and the 1.26 V twins) read
# together.  Each cell of ours is equivalent only to cells of its own
# family (gen/cells.tcl footprint) at its own supply; a converter only to
# its own topology's drives.

source $root/char/corners.tcl

test views_footprints_make_each_cell_equivalent_only_to_its_own_family {
    set d [t::scratch views_footprint]
    set hs $::env(FLOW_HOME)/platforms/sky130hs
    set ks {}
    foreach k [corners::names] {
        # (not the low-VDDL corners: the same converter names as tt_025C_1v80,
        # and STA binds one Liberty cell per name)
        if {[dict exists [corners::get $k] lv]} continue
        if {[string match tt_025C_* $k] && [file exists $root/lib/trimsizer__$k.lib]} { lappend ks $k }
    }
    t::assert {[llength $ks] >= 2} "no committed tt Liberty pair in lib/"
    set f [open $d/top.v w]
    puts $f "module top (a, y);\n  input a;\n  output y;\n  trimsizer__inv_1 u0 (.A(a), .Y(y));\nendmodule"
    close $f
    set f [open $d/eq.tcl w]
    puts $f "read_lef $hs/lef/sky130_fd_sc_hs.tlef"
    puts $f "read_lef $hs/lef/sky130_fd_sc_hs_merged.lef"
    puts $f "read_lef $root/lib/trimsizer.lef"
    puts $f "read_liberty $hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
    foreach k $ks { puts $f "read_liberty $root/lib/trimsizer__$k.lib" }
    puts $f "read_verilog $d/top.v"
    puts $f "link_design top"
    set names {}
    foreach k $ks {
        foreach c [corners::cells $k] {
            set n [corners::lib_name $c $k]
            lappend names $n $c $k
            puts $f "puts \"TS_CELL $n\""
            puts $f "report_equiv_cells -match_cell_footprint $n"
        }
    }
    puts $f "puts TS_END"
    puts $f "exit"
    close $f
    set out [t::sh openroad -no_init -exit $d/eq.tcl]
    t::assert {[string first TS_END $out] >= 0} "OpenROAD stopped:\n[string range $out end-2000 end]"
    set bad {}
    set fam [dict create]; set unrel [dict create]
    foreach {n c k} $names {
        set a [string first "TS_CELL $n\n" $out]
        set b [string first "TS_CELL" $out [expr {$a + 1}]]
        if {$b < 0} { set b [string first TS_END $out] }
        set part [string range $out $a $b]
        set own [cells::get $c footprint][corners::get $k suffix]
        set eq {}
        foreach line [split $part "\n"] {
            if {[regexp {^(sky130_fd_sc_\S+|trimsizer__\S+)\s+[0-9.]+\s} $line -> e] && $e ne $n} { lappend eq $e }
        }
        foreach e $eq {
            # an hs cell of the same footprint is a true swap (same
            # function, same 1.80 V rail); a cell of ours must be of the
            # same family at the same supply
            set ok 0
            foreach {n2 c2 k2} $names {
                if {$n2 eq $e} { set ok [expr {"[cells::get $c2 footprint][corners::get $k2 suffix]" eq $own}] }
            }
            if {[string match sky130_fd_sc_hs__* $e]} {
                set ok [expr {[corners::get $k suffix] eq "" && [regexp "^sky130_fd_sc_hs__${own}_\[0-9\]+\$" $e]}]
            }
            if {!$ok} { lappend bad "$n ($own) equivalent to $e" }
        }
        dict lappend fam $own [llength $eq]
        if {![cells::released $c]} { dict set unrel $own 1 }
    }
    t::assert {![llength $bad]} "false swaps:\n[join $bad \n]"
    # the footprints do give swaps: every family of more than one cell has
    # a cell with an equivalent
    # (a family out of the release is dont_use: the resizer must see no
    # swap to or from it at all)
    foreach {own counts} $fam {
        set members [llength $counts]
        if {[dict exists $unrel $own]} {
            t::assert {[tcl::mathfunc::max {*}$counts] == 0} "family $own is out of the release, yet report_equiv_cells swaps it"
            continue
        }
        if {$members > 1} {
            t::assert {[tcl::mathfunc::max {*}$counts] > 0} "family $own: no cell has an equivalent (report_equiv_cells sees no swap)"
        }
    }
}
