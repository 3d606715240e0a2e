# The planted faults (tests/faults/): the list is whole and every fault
# file says what it is; a patch that no longer applies fails, naming it;
# README's section is the one the list gives.  Each fault itself is planted
# and caught by the test its row names.

source $root/tests/faults/plant.tcl

test faults_list_is_whole {
    set files {}
    dict for {fname r} $fault::rows {
        foreach k {file args into check test} {
            t::assert {[dict exists $r $k]} "tests/faults/list.tcl: $fname has no '$k'"
        }
        set p [fault::path $fname]
        t::assert {[file exists $p]} "tests/faults/list.tcl: $fname: no file [fault::short $p]"
        lappend files [file tail $p]
        # the file's first line says that it is a deliberate test bug
        set first [lindex [split [t::read $p] \n] 0]
        t::assert {[regexp {^(# )?Deliberate test bug: } $first]} "[fault::short $p]: its first line does not say it is a deliberate test bug: '$first'"
        fault::kind $p
        # the test its row names exists and plants it
        set tn [dict get $r test]
        t::assert {[dict exists $t::tests $tn]} "tests/faults/list.tcl: $fname: no test '$tn'"
        t::assert {[regexp "\\m$fname\\M" [dict get $t::tests $tn]]} "tests/faults/list.tcl: $fname: test $tn does not plant it"
    }
    # every file of tests/faults is a fault of the list or one of its helpers
    foreach p [glob -directory $root/tests/faults *] {
        set n [file tail $p]
        t::assert {$n in $files || $n in [fault::harness]} "tests/faults/$n is in no row of tests/faults/list.tcl"
    }
    foreach n [fault::harness] { t::assert {[file exists $root/tests/faults/$n]} "tests/faults/$n missing" }
}

# a patch whose context no longer matches the tree fails, naming the patch;
# nothing is planted silently
test faults_patch_that_no_longer_applies_fails_naming_it {
    set d [t::scratch faults_stale]
    set p [t::read [fault::path lvs_width]]
    set stale [string map {"    cell         trimsizer__inv_2" "    cell         trimsizer__inv_3"} $p]
    t::assert {$stale ne $p} "could not change the context of tests/faults/lvs_width.patch"
    set f [open $d/stale.patch w]; puts -nonewline $f $stale; close $f
    fault::tree_copy $root $d/tree
    set code [catch {fault::apply $d/stale.patch $d/tree} err]
    t::assert {$code} "a patch whose context is not in the tree applied"
    t::assert {[string match "$d/stale.patch: the patch no longer applies to the tree*" $err]} "the failure does not name the patch: $err"
    # the tree copy is left as it was
    t::assert {[t::read $d/tree/sizing/trimsizer__inv_2.tcl] eq [t::read $root/sizing/trimsizer__inv_2.tcl]} "the stale patch changed the copy"
    # and every patch of the list applies to a copy of this tree
    dict for {fname r} $fault::rows {
        if {[fault::kind [fault::path $fname]] ne "patch"} continue
        fault::tree_copy $root $d/tree
        fault::apply [fault::path $fname] $d/tree
    }
}

# a fault file that cannot plant its damage fails, naming the file
test faults_text_fault_on_the_wrong_input_fails_naming_it {
    set d [t::scratch faults_wrong_input]
    set f [open $d/empty.lib w]; close $f
    set code [catch {fault::plant lib_cap_x10 $d/out.lib -in $d/empty.lib} err]
    t::assert {$code && [string match "tests/faults/lib_cap_x10.tcl: the fault could not be planted:*no Liberty cell trimsizer__inv_2*" $err]} "planting into an empty Liberty: $err"
    t::assert {![file exists $d/out.lib]} "a copy was written"
}

test faults_readme_section_is_the_list {
    set want [t::sh tclsh $root/tests/faults/readme.tcl]
    set readme [t::read $root/README.md]
    set a [string first "\n## Planted faults\n" $readme]
    t::assert {$a >= 0} "README.md has no section '## Planted faults'"
    set b [string first "\n## " $readme [expr {$a + 5}]]
    if {$b < 0} { set b [string length $readme] }
    set got [string range $readme [expr {$a + 1}] $b]
    t::assert {[string trim $got] eq [string trim $want]} "README.md's section Planted faults is not the one tests/faults/list.tcl gives (tclsh tests/faults/readme.tcl -write)"
}
