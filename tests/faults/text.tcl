# Helpers of the text faults (tests/faults/*.tcl run by tclsh IN OUT ARGS):
# reading the input, writing the damaged copy, Liberty groups.  Not a fault.
namespace eval text { variable in ""; variable out "" }

proc text::fail {msg} {
    puts stderr "ERROR: tests/faults/[file tail $::argv0]: $::text::in: $msg"
    exit 1
}
proc text::read {} {
    if {![file exists $::text::in]} { text::fail "no such file" }
    set f [open $::text::in]; set t [::read $f]; close $f
    return $t
}
proc text::write {t} {
    file mkdir [file dirname $::text::out]
    set f [open $::text::out w]; fconfigure $f -translation lf; puts -nonewline $f $t; close $f
    puts "planted [file tail $::argv0] -> $::text::out"
}
# the end of the group opening at offset a ("name (...) {"), braces matched
proc text::group_end {t a} {
    set i [string first "\{" $t $a]
    set depth 0
    for {} {$i >= 0 && $i < [string length $t]} {incr i} {
        set ch [string index $t $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return $i } }
    }
    text::fail "unbalanced braces after offset $a"
}
# the offsets {a b} of the Liberty cell group of cell c
proc text::lib_cell {t c} {
    set a [string first "cell (\"$c\")" $t]
    if {$a < 0} { text::fail "no Liberty cell $c" }
    return [list $a [text::group_end $t $a]]
}
# exactly n arguments after IN OUT
proc text::args {n usage} {
    if {[llength $::argv] != $n + 2} {
        puts stderr "usage: tclsh tests/faults/[file tail $::argv0] IN OUT $usage"
        exit 2
    }
    set ::text::in [lindex $::argv 0]
    set ::text::out [lindex $::argv 1]
    return [lrange $::argv 2 end]
}
# t without the first group opening with `opening` in the Liberty cell c
# (from its line's start to its closing brace)
proc text::drop_group {t c opening} {
    lassign [text::lib_cell $t $c] a b
    set body [string range $t $a $b]
    set ga [string first $opening $body]
    if {$ga < 0} { text::fail "cell $c: no '$opening'" }
    set ga [string last "\n" $body $ga]
    set body [string replace $body [expr {$ga + 1}] [text::group_end $body $ga] ""]
    return [string replace $t $a $b $body]
}
# the offsets {a e} of "MACRO c" and of its "END c" in a LEF
proc text::lef_macro {t c} {
    set a [string first "MACRO $c\n" $t]
    if {$a < 0} { text::fail "no MACRO $c" }
    set e [string first "END $c\n" $t $a]
    if {$e < 0} { text::fail "MACRO $c has no END" }
    return [list $a $e]
}
