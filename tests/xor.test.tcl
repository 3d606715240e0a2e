# checks/xor.drc: no cell of ours equals a same-function sky130hs kit cell,
# and the check is able to say EQUAL when one does.

test xor-all-different {
    set out $::build/tests/xor-all/xor.txt
    t::scratch xor-all
    t::sh tclsh checks/xor.tcl -out $out
    set lines [split [string trim [t::read $out]] \n]
    set cells [split [string trim [t::sh tclsh gen/list.tcl]] \n]
    foreach c $cells {
        set l [lsearch -inline -index 0 $lines $c]
        t::assert {$l ne ""} "no xor line for $c"
        t::assert {[lindex $l 3] eq "DIFFERENT"} "$c: $l"
        t::assert {[lindex $l 2] > 0} "$c: zero XOR area: $l"
    }
    t::assert {[lindex $lines end] eq "equal 0"} "last line: [lindex $lines end]"
}

# positive control: kit cells written by KLayout into a scratch GDS as cells
# of ours (one as is, one mirrored about its vertical centre line), next to
# one real cell of ours; also the -from-kit route
test xor-positive-control {
    set d [t::scratch xor-control]
    set kit $::env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
    file copy $::build/gds/trimsizer__inv_2.gds $d/
    set f [open $d/copy.drc w]
    puts $f {
        def copy(src, name, as, my)
            ly = RBA::Layout::new
            ly.dbu = src.dbu
            c = ly.create_cell(as)
            c.copy_tree(src.cell(name))
            c.flatten(true)
            if my
                b = c.bbox
                c.transform(RBA::Trans::new(RBA::Trans::M90, b.left + b.right, 0))
            end
            ly.write(File.join($dir, as + ".gds"))
        end
        kit = RBA::Layout::new
        kit.read($kit)
        copy(kit, "sky130_fd_sc_hs__inv_2", "trimsizer__inv_2copy", false)
        copy(kit, "sky130_fd_sc_hs__clkbuf_4", "trimsizer__clkbuf_4mirror", true)
    }
    close $f
    t::sh klayout -b -r $d/copy.drc -rd kit=$kit -rd dir=$d
    file delete $d/copy.drc
    set out $d/xor.txt
    t::sh -status st tclsh checks/xor.tcl -ours $d -out $out
    t::assert {$st == 1} "xor.tcl exit $st, expected 1\n[t::read $out]"
    set lines [split [string trim [t::read $out]] \n]
    foreach {c peer v} {
        trimsizer__inv_2copy      sky130_fd_sc_hs__inv_2    EQUAL
        trimsizer__clkbuf_4mirror sky130_fd_sc_hs__clkbuf_4 EQUAL
        trimsizer__inv_2          *                         DIFFERENT
    } {
        set l [lsearch -inline -index 0 $lines $c]
        t::assert {[string match $peer [lindex $l 1]] && [lindex $l 3] eq $v} "$c: '$l', expected $peer $v"
    }
    t::assert {[lindex $lines end] eq "equal 2"} "last line: [lindex $lines end]"

    # the same through -rd ours_from_kit
    t::sh -status st tclsh checks/xor.tcl -ours $d -out $out -from-kit sky130_fd_sc_hs__clkinv_1:MY
    t::assert {$st == 1} "xor.tcl -from-kit exit $st"
    set l [lsearch -inline -index 0 [split [t::read $out] \n] sky130_fd_sc_hs__clkinv_1:MY]
    t::assert {[lindex $l 3] eq "EQUAL"} "from-kit: '$l'"
}
