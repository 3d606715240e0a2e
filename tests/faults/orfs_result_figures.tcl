# Deliberate test bug: one figure at a time of ORFS's result for gcd
# (build/orfs/ours/result.txt, orfs/run.tcl) set to a failing value; OUT is
# a folder with one damaged copy per figure, <key>.txt.  Arguments: the
# pairs key value.
# Must be caught by the judge (orfs/judge.tcl judge::verdict): each copy
# fails on its own figure alone.
source [file dirname [info script]]/text.tcl
set pairs [lrange $argv 2 end]
if {[llength $pairs] % 2 || ![llength $pairs]} { puts stderr "usage: tclsh tests/faults/orfs_result_figures.tcl IN OUT KEY VALUE ..."; exit 2 }
set text::in [lindex $argv 0]
set dir [lindex $argv 1]
set t [text::read]
foreach {k v} $pairs {
    set n [regsub -line "^$k .*\$" $t "$k $v" t2]
    if {$n != 1} { text::fail "no line '$k'" }
    set text::out $dir/$k.txt
    text::write $t2
}
