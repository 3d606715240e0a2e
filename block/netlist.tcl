# A flat structural netlist of a routed design with power pins, for LVS
# (OpenROAD Tcl): sourced by block/flow.tcl (the block) and orfs/lvsnet.tcl
# (the ORFS gcd).
# Written from the database (write_verilog keeps the island module, whose power
# nets it leaves as internal wires).  Every instance, taps and fill
# included; names that are not plain identifiers are escaped.
proc vname {n} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} { return $n }
    return "\\$n "
}
proc write_flat_verilog {path} {
    set block [ord::get_db_block]
    set f [open $path w]
    puts $f "// flat netlist of [$block getName] with power pins (block/netlist.tcl)"
    set ports {}; set decl {}; set bus {}
    foreach bt [lsort -dictionary [lmap b [$block getBTerms] {$b getName}]] {
        set b [$block findBTerm $bt]
        set dir [string map {INPUT input OUTPUT output INOUT inout} [$b getIoType]]
        if {[regexp {^(\w+)\[(\d+)\]$} $bt -> base idx]} {
            if {![dict exists $bus $base]} { lappend ports $base; dict set bus $base [list $dir $idx] }
            dict set bus $base [list $dir [expr {max($idx, [lindex [dict get $bus $base] 1])}]]
        } else {
            lappend ports $bt
            lappend decl " $dir $bt;"
        }
    }
    dict for {base v} $bus { lappend decl " [lindex $v 0] \[[lindex $v 1]:0\] $base;" }
    puts $f "module [$block getName] ([join $ports {, }]);"
    foreach d $decl { puts $f $d }
    foreach net [$block getNets] {
        set n [$net getName]
        if {[$block findBTerm $n] ne "NULL"} continue
        puts $f " wire [vname $n];"
    }
    foreach i [$block getInsts] {
        set conns {}
        foreach it [$i getITerms] {
            set net [$it getNet]
            if {$net eq "NULL"} continue
            set n [$net getName]
            if {[$block findBTerm $n] eq "NULL"} { set n [vname $n] }
            lappend conns ".[[$it getMTerm] getName]($n)"
        }
        puts $f " [[$i getMaster] getName] [vname [$i getName]] ([join $conns {, }]);"
    }
    puts $f "endmodule"
    close $f
}

