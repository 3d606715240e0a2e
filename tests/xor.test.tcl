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

# positive control: the fault kit_copy (kit cells written by KLayout into a
# scratch folder as cells of ours: inv_2 as drawn, clkbuf_4 and clkinv_1
# mirrored about their vertical centre line), next to one real cell of ours
test xor-positive-control {
    set d [t::scratch xor-control]
    fault::plant kit_copy $d/cells
    file copy $::build/gds/trimsizer__inv_2.gds $d/cells/
    set out $d/xor.txt
    t::sh -status st tclsh checks/xor.tcl -ours $d/cells -out $out
    t::assert {$st == 1} "xor.tcl exit $st, expected 1\n[t::read $out]"
    set lines [split [string trim [t::read $out]] \n]
    foreach {c peer v} {
        trimsizer__inv_2copy      sky130_fd_sc_hs__inv_2    EQUAL
        trimsizer__clkbuf_4mirror sky130_fd_sc_hs__clkbuf_4 EQUAL
        trimsizer__clkinv_1mirror sky130_fd_sc_hs__clkinv_1 EQUAL
        trimsizer__inv_2          *                         DIFFERENT
    } {
        set l [lsearch -inline -index 0 $lines $c]
        t::assert {[string match $peer [lindex $l 1]] && [lindex $l 3] eq $v} "$c: '$l', expected $peer $v"
    }
    t::assert {[lindex $lines end] eq "equal 3"} "last line: [lindex $lines end]"
}
