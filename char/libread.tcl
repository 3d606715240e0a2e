# A small Liberty reader (plain Tcl): enough to read the NLDM tables, pin
# capacitances, internal power and leakage of a few cells out of a library,
# ours or the platform's (72 MB: only the asked-for cells are parsed).
#
#   libr::open path                 -> handle (the file's text, read once)
#   libr::cell h name               -> node tree of one cell, or "" if absent
#   libr::cells h                   -> names of every cell
#   libr::attr node key             -> simple attribute value ("" if none)
#   libr::groups node type          -> child groups of a type
#   libr::table node                -> {index_1 index_2 values} (lists of numbers)
#   libr::lookup table x1 x2        -> bilinear interpolation (extrapolates at the edges)
# A node is {type args body}; body is a list of nodes, or for simple
# attributes {attr name value}.

namespace eval libr {
    variable texts [dict create]
    variable n 0
}

# the sky130hs platform's Liberty (tt 25 C 1.80 V): the peers' figures
proc libr::hs_tt {} {
    return $::env(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
}

proc libr::open {path} {
    variable texts; variable n
    set f [::open $path]; set t [read $f]; close $f
    set h lib[incr n]
    dict set texts $h $t
    return $h
}

proc libr::cells {h} {
    variable texts
    set t [dict get $texts $h]
    set out {}
    foreach {- name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $t] { lappend out $name }
    return $out
}

# the text of group "cell (name) { ... }", braces matched
proc libr::_block {t start} {
    set open [string first "\{" $t $start]
    set depth 0
    set len [string length $t]
    for {set i $open} {$i < $len} {incr i} {
        set c [string index $t $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $t $start $i] }
        }
    }
    error "libr: unbalanced braces after offset $start"
}

proc libr::cell {h name} {
    variable texts
    set t [dict get $texts $h]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{" $t m]} { return "" }
    set blk [_block $t [lindex $m 0]]
    set toks [_tokens $blk]
    set i 0
    return [lindex [_parse_list toks i] 0]
}

proc libr::_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[A-Za-z_][A-Za-z0-9_.\[\]!]*|[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[(){}:;,]} $text]
}

proc libr::_unq {s} {
    if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }
    return $s
}

# parse statements until '}' or end; returns list of nodes
proc libr::_parse_list {tv iv} {
    upvar 1 $tv toks $iv i
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set tok [lindex $toks $i]
        if {$tok eq "\}"} { incr i; break }
        if {$tok eq ";"} { incr i; continue }
        set name $tok
        incr i
        set nxt [lindex $toks $i]
        if {$nxt eq ":"} {
            incr i
            set val {}
            while {[lindex $toks $i] ne ";" && $i < $n} {
                lappend val [_unq [lindex $toks $i]]
                incr i
            }
            incr i
            lappend out [list attr $name [join $val " "]]
        } elseif {$nxt eq "("} {
            incr i
            set args {}
            while {[lindex $toks $i] ne ")" && $i < $n} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [_unq $a] }
                incr i
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                set body [_parse_list toks i]
                lappend out [list $name $args $body]
            } else {
                lappend out [list cattr $name $args]
            }
        } else {
            # stray token
        }
    }
    return $out
}

proc libr::attr {node key} {
    foreach c [lindex $node 2] {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $key} { return [lindex $c 2] }
    }
    return ""
}

proc libr::groups {node type} {
    set out {}
    foreach c [lindex $node 2] {
        if {[lindex $c 0] eq $type} { lappend out $c }
    }
    return $out
}

# complex attribute values as a flat list of numbers
proc libr::_nums {node key} {
    foreach c [lindex $node 2] {
        if {[lindex $c 0] eq "cattr" && [lindex $c 1] eq $key} {
            set out {}
            foreach s [lindex $c 2] {
                foreach x [split $s ", "] { if {$x ne ""} { lappend out $x } }
            }
            return $out
        }
    }
    return {}
}

proc libr::table {node} {
    set i1 [_nums $node index_1]
    set i2 [_nums $node index_2]
    set v  [_nums $node values]
    set rows {}
    set w [expr {[llength $i2] ? [llength $i2] : 1}]
    for {set r 0} {$r < [llength $v]} {incr r $w} {
        lappend rows [lrange $v $r [expr {$r + $w - 1}]]
    }
    return [list $i1 $i2 $rows]
}

# pin node by name
proc libr::pin {cellnode name} {
    foreach p [groups $cellnode pin] {
        if {[lindex $p 1 0] eq $name} { return $p }
    }
    return ""
}

# timing group of an output pin for a related pin
proc libr::timing {pinnode related} {
    foreach tg [groups $pinnode timing] {
        if {[attr $tg related_pin] eq $related} { return $tg }
    }
    return ""
}

# first group of a type (e.g. cell_rise) below a node
proc libr::group1 {node type} {
    return [lindex [groups $node $type] 0]
}

proc libr::_seg {idx x} {
    set n [llength $idx]
    if {$n < 2} { return [list 0 0 0.0] }
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
    set a [lindex $idx $k]; set b [lindex $idx [expr {$k + 1}]]
    return [list $k [expr {$k + 1}] [expr {($x - $a) / double($b - $a)}]]
}

proc libr::lookup {tbl x1 {x2 0}} {
    lassign $tbl i1 i2 rows
    lassign [_seg $i1 $x1] r0 r1 fr
    if {[llength $i2] < 2} {
        set a [lindex $rows $r0 0]; set b [lindex $rows $r1 0]
        return [expr {$a + ($b - $a) * $fr}]
    }
    lassign [_seg $i2 $x2] c0 c1 fc
    set v00 [lindex $rows $r0 $c0]; set v01 [lindex $rows $r0 $c1]
    set v10 [lindex $rows $r1 $c0]; set v11 [lindex $rows $r1 $c1]
    set a [expr {$v00 + ($v01 - $v00) * $fc}]
    set b [expr {$v10 + ($v11 - $v10) * $fc}]
    return [expr {$a + ($b - $a) * $fr}]
}
