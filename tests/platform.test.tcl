# tech/platform.tcl: the template's section `platform` against sky130hs.

test platform_template_matches {
    set d [t::scratch platform_ok]
    set out [t::sh tclsh tech/platform.tcl $d]
    set txt [t::read $d/platform.txt]
    set keys [dict keys [dict get $tpl::T platform]]
    set n 0
    foreach line [split [string trim $txt] "\n"] {
        t::assert {[lindex $line 4] in {OK NOTREAD}} "not OK: $line"
        incr n
    }
    t::assert {$n == [llength $keys]} "platform.txt has $n lines for [llength $keys] keys"
}

test platform_mismatch_named {
    # the fault template_nwell_y1: nwell_y1 1.66 -> 1.70 in a copy of the tree
    set d [t::scratch platform_bad]
    set tree [fault::plant template_nwell_y1 $d/tree]
    set out [t::sh -status st tclsh tech/platform.tcl $d $tree/tech/template.tcl]
    t::assert {$st == 1} "expected exit 1, got $st:\n$out"
    t::assert {[regexp {ERROR: .*platform key 'nwell_y1' = 1\.70, but \S+ says 1\.66} $out]} "no error naming nwell_y1:\n$out"
    t::assert {![regexp {key '(?!nwell_y1')} $out]} "other keys reported:\n$out"
    set line [lsearch -inline [split [t::read $d/platform.txt] "\n"] "nwell_y1 *"]
    t::assert {[lindex $line 4] eq "MISMATCH"} "platform.txt: $line"
}
