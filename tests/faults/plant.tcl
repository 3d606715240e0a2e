# Plants a fault of tests/faults/list.tcl into a copy (the tests' helper;
# the product never sources this file).
#
#   fault::plant NAME OUT ?-in PATH? ?-sizing DIR?
#
# By the fault file's kind:
#   NAME.patch    a unified diff against the source tree: the tree's files
#                 (git ls-files, tracked and untracked but not ignored) are
#                 copied to OUT and the patch applied there (patch -p1,
#                 no fuzz: every context line must match); a patch that
#                 does not apply fails, naming the patch.
#                 Returns OUT, the damaged tree.
#   NAME.mag.tcl  Magic Tcl run on a copy of a built cell (tests/faults/
#                 mag.tcl loads the row's cell from -in, default build/mag,
#                 with its sizing from -sizing, default sizing/): writes
#                 OUT/<cell>.mag and .gds, OUT/lvs/<cell>.spice (the LVS
#                 extraction) and OUT/pex/<cell>.spice (with parasitics).
#   NAME.tcl      tclsh NAME.tcl IN OUT ARGS...: a damaged copy of a text
#                 view or report IN (-in, required) written to OUT.
#   NAME.rb       klayout -b -r NAME.rb -rd in=IN -rd out=OUT: a damaged
#                 copy of a GDS, or (no -in) one made from the kit's.
# ARGS are the row's arguments (tests/faults/list.tcl); every fault plants
# exactly the row's damage, whatever the test.

namespace eval fault {
    variable dir [file dirname [file normalize [info script]]]
    variable rows
}
source $fault::dir/list.tcl

# the row of a fault: dict file args into check test
proc fault::row {name} {
    variable rows
    if {![dict exists $rows $name]} { error "tests/faults/list.tcl: no fault '$name'" }
    return [dict get $rows $name]
}

# the path of a fault's file
proc fault::path {name} {
    variable dir
    return $dir/[dict get [row $name] file]
}

proc fault::kind {path} {
    foreach {ext k} {.patch patch .mag.tcl magic .rb klayout .tcl tclsh} {
        if {[string match *$ext $path]} { return $k }
    }
    error "$path: no kind of fault (.patch, .mag.tcl, .tcl, .rb)"
}

# run a command; on a non-zero exit raise an error naming the fault file
proc fault::run {path args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        error "[fault::short $path]: the fault could not be planted: [string range $out end-1500 end]"
    }
    return $out
}
proc fault::short {path} {
    variable dir
    if {[::file dirname $path] eq $dir} { return tests/faults/[::file tail $path] }
    return $path
}

proc fault::plant {name out args} {
    set row [row $name]
    set path [path $name]
    if {![::file exists $path]} { error "[short $path]: the fault file of '$name' is missing" }
    array set opt [list -in "" -sizing $::root/sizing]
    foreach {k v} $args {
        if {![info exists opt($k)]} { error "fault::plant $name: unknown option $k" }
        set opt($k) $v
    }
    set fargs [dict get $row args]
    switch -- [kind $path] {
        patch {
            tree_copy $::root $out
            apply $path $out
        }
        magic {
            set in [expr {$opt(-in) ne "" ? $opt(-in) : "$::build/mag"}]
            ::file mkdir $out
            set drv $out/plant.tcl
            set f [open $drv w]
            puts $f [list set fault_root $::root]
            puts $f [list set fault_cell [lindex $fargs 0]]
            puts $f [list set fault_file $path]
            puts $f [list set fault_in $in]
            puts $f [list set fault_out $out]
            puts $f [list set fault_sizing $opt(-sizing)]
            puts $f [list source $fault::dir/mag.tcl]
            close $f
            run $path {*}$t::magic $drv < /dev/null
            foreach p [list $out/[lindex $fargs 0].gds $out/lvs/[lindex $fargs 0].spice] {
                if {![::file exists $p]} { error "[short $path]: Magic wrote no $p" }
            }
        }
        tclsh {
            if {$opt(-in) eq ""} { error "fault::plant $name: a text fault needs -in" }
            ::file mkdir [::file dirname $out]
            run $path tclsh $path $opt(-in) $out {*}$fargs
        }
        klayout {
            ::file mkdir [::file dirname $out]
            set rd [list -rd out=$out]
            if {$opt(-in) ne ""} { lappend rd -rd in=$opt(-in) }
            foreach a $fargs { lappend rd -rd $a }
            run $path klayout -b -r $path {*}$rd
        }
    }
    return $out
}

# apply a patch to the tree copy out; one that does not apply, in whole,
# fails naming the patch and leaves the copy as it was (a dry run first)
proc fault::apply {path out} {
    set p [list patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -r - -d $out -i $path]
    if {[catch {exec {*}$p --dry-run 2>@1} msg] || [catch {exec {*}$p 2>@1} msg]} {
        error "[short $path]: the patch no longer applies to the tree: $msg"
    }
}

# a copy of the source tree (what git lists: tracked files, and untracked
# ones not ignored), for a patch
proc fault::tree_copy {root out} {
    ::file delete -force $out
    ::file mkdir $out
    set files [split [exec git -C $root ls-files --cached --others --exclude-standard -z] "\0"]
    foreach p $files {
        if {$p eq "" || ![::file exists $root/$p]} continue
        ::file mkdir [::file dirname $out/$p]
        ::file copy $root/$p $out/$p
    }
}

# the files of tests/faults that are no fault: the list and its helpers
proc fault::harness {} {
    return {list.tcl plant.tcl mag.tcl text.tcl readme.tcl}
}
