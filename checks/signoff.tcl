# The sign-off record: what `make signoff` proves outside CI (the function
# check at every corner of char/corners.tcl that CI does not run, the
# Liberty corners outside CI and their re-simulation, the converters' input
# drive, the VDDL sweep), and what each cell's figures depend on.
# reports/signoff.md (written by reports/signoff.tcl) gives each cell's
# verdict per corner and, per cell, a digest of its inputs: its extracted
# netlists, the netlists of the drivers its drive study uses, and the
# inputs every cell shares (the bench, characterisation and check scripts,
# the corner table, the Verilog model, the model files read).  Every landing
# recomputes the digests from its own build and fails, naming each cell and
# what changed, where one differs: no layout, bench or corner change lands
# without its sign-off rerun.
#
#   tclsh checks/signoff.tcl check [report]    (default reports/signoff.md)
#       exit 0 when every cell's digest equals the report's and every file
#       the run committed (the Liberty outside CI, reports/vddl.md) is as it
#       wrote it; else exit 1, one line per cell or file naming what changed.  A missing, empty, cut or
#       garbled report, a cell missing from it, or a netlist missing from
#       the build fails too.
#   tclsh checks/signoff.tcl digests
#       the digests of this build, as the report's tables
# Procs (sourced by reports/signoff.tcl, reports/goals.tcl and the tests):
#   signoff::inputs build            {name path ...} shared by every cell
#   signoff::cell_files c build      {name path ...} of one cell
#   signoff::digests build           dict: inputs {name sha} cells {c {components {name sha} digest d}}
#   signoff::parse path              the report as a dict (errors name the line)
#   signoff::compare report build    problems, one per cell (empty: current)
#   signoff::check_lines kind rep    the report's verdicts as check-file lines
# Needs tech/template.tcl, gen/cells.tcl, char/corners.tcl, sim/function.tcl;
# ::root set.

namespace eval signoff {
    # the inputs every cell's sign-off figures depend on, in the repository
    # (the writers of the sign-off's reports too: they are the record)
    variable scripts {
        sim/bench.tcl sim/function.tcl sim/postlayout.tcl sim/lsdrive.tcl sim/vddl.tcl
        char/char.tcl char/run.tcl char/liberty.tcl char/libcheck.tcl char/libread.tcl
        char/corners.tcl gen/cells.tcl VERSION reports/signoff.tcl reports/vddl.tcl
    }
    # read in part: the function models of lib/trimsizer.v (its assign
    # lines, sim/function.tcl fn::models_text; its delays come from the
    # Liberty, some of which make signoff writes)
    # the kit's model files the benches read (sim::models), under $PDK_ROOT
    variable models {
        parameters_fet_tt.spice parameters_fet_ss.spice parameters_fet_ff.spice
        parameters_fet_sf.spice parameters_fet_fs.spice parameters_res_nom.spice
        parameters_cap_nom.spice models_global.spice models_fet.spice
    }
    variable model_dir sky130A/libs.tech/combined/continuous
    # the drivers of the converters' drive study (sim/lsdrive.tcl invs)
    variable drivers {trimsizer__inv_1 trimsizer__inv_2}
    # the sections of the report, in order
    variable sections {Inputs Cells Outputs {Function check} {Function check failures}
        {Liberty re-simulation} {Liberty arcs outside the goal} {Input drive}}
    # the arcs the Liberty re-simulation compares per cell and corner
    # (char/libcheck.tcl compare)
    variable arcs {cell_rise cell_fall rise_transition fall_transition internal_energy capacitance}
}

# sha256 of a file, its first 16 hex digits
proc signoff::sha {path} {
    # {cmd ...}: a command that gives the text (an input read in part)
    if {[lindex $path 0] eq "cmd" && [llength $path] > 1} { return [sha_text [uplevel #0 [lrange $path 1 end]]] }
    if {![file exists $path]} { error "$path missing" }
    return [string range [lindex [exec sha256sum $path] 0] 0 15]
}
# ngspice's version line (ngspice -v: "** ngspice-45 : ...")
proc signoff::ngspice_version {} {
    if {[catch {exec ngspice -v 2>@1} out]} { error "ngspice -v failed: $out" }
    set l [lsearch -inline -regexp [split $out "\n"] {ngspice-[0-9]}]
    if {$l eq ""} { error "ngspice -v: no version line in its output" }
    return [string trim $l]
}
proc signoff::sha_text {text} {
    set f [file tempfile tmp]
    fconfigure $f -translation binary
    puts -nonewline $f $text
    close $f
    set s [string range [lindex [exec sha256sum $tmp] 0] 0 15]
    file delete $tmp
    return $s
}

proc signoff::inputs {build} {
    variable scripts; variable models; variable model_dir
    global env
    set out {}
    foreach s $scripts { lappend out $s $::root/$s }
    lappend out "lib/trimsizer.v (models)" [list cmd fn::models_text $::root]
    # the simulator itself (a new ngspice may move a figure)
    lappend out "ngspice -v" [list cmd signoff::ngspice_version]
    foreach m $models { lappend out "\$PDK_ROOT/$model_dir/$m" $env(PDK_ROOT)/$model_dir/$m }
    # the kit's level shifters as extracted here (sim/kitls.tcl, make sim):
    # the VDDL sweep's peers
    set kit [lsort [glob -nocomplain $build/kitls/pex/*__pex.spice]]
    if {![llength $kit]} { error "$build/kitls/pex: no extraction of the kit's level shifters (run make sim)" }
    foreach p $kit { lappend out build/kitls/pex/[file tail $p] $p }
    return $out
}

# the committed files make signoff writes: the Liberty of every corner
# outside CI and the VDDL sweep's report; the record holds their digests, so
# a file edited after the run fails the gate too
proc signoff::outputs {} {
    set out {}
    foreach k [corners::extra] { lappend out lib/trimsizer__$k.lib $::root/lib/trimsizer__$k.lib }
    lappend out reports/vddl.md $::root/reports/vddl.md
    return $out
}
proc signoff::output_table {} {
    set out "## Outputs\n\n"
    append out "The committed files this run wrote (sha256, its first 16 hex digits).\n\n"
    append out "| file | sha256 |\n|---|---|\n"
    foreach {n p} [outputs] { append out "| $n | [sha $p] |\n" }
    return $out
}

# the files of one cell: its extractions with R and C (build/pex) and with C
# only (build/pexc), and for a converter the drive study's drivers
proc signoff::cell_files {c build} {
    variable drivers
    set out [list pex $build/pex/$c.spice pexc $build/pexc/$c.spice]
    if {[cells::get $c kind] eq "ls"} {
        foreach d $drivers { lappend out "driver $d" $build/pex/$d.spice }
    }
    return $out
}

# every cell's digest from this build
proc signoff::digests {build} {
    set inp [dict create]
    foreach {n p} [inputs $build] { dict set inp $n [sha $p] }
    set shared ""
    dict for {n s} $inp { append shared "$n $s\n" }
    set cells [dict create]
    foreach c [cells::names] {
        set comp [dict create]
        set text $shared
        foreach {n p} [cell_files $c $build] {
            if {![file exists $p]} { error "cell $c: $p missing (run make cells)" }
            dict set comp $n [sha $p]
            append text "$n [dict get $comp $n]\n"
        }
        dict set cells $c [dict create components $comp digest [sha_text $text]]
    }
    return [dict create inputs $inp cells $cells]
}

# the digest tables as the report prints them
proc signoff::digest_tables {d} {
    set out "## Inputs\n\n"
    append out "Every cell's figures depend on these files (sha256, its first 16 hex digits).\n\n"
    append out "| input | sha256 |\n|---|---|\n"
    dict for {n s} [dict get $d inputs] { append out "| $n | $s |\n" }
    append out "\n## Cells\n\n"
    append out "A cell's digest is the sha256 of the inputs above and its own files: its\n"
    append out "extraction with R and C (pex) and with C only (pexc), and for a converter\n"
    append out "the extractions of the drivers of its drive study.\n\n"
    append out "| cell | files | digest |\n|---|---|---|\n"
    dict for {c v} [dict get $d cells] {
        set fl [lmap {n s} [dict get $v components] {string cat "$n $s"}]
        append out "| $c | [join $fl {, }] | [dict get $v digest] |\n"
    }
    return $out
}

# The report as a dict:
#   inputs {name sha} cells {c {components {name sha} digest d}}
#   function {corners {k ...} verdicts {"c k" PASS|FAIL|-}}
#   failures {"c k" {swing reason}}
#   libcheck {corners {k ...} worst {"c k" percent|-}}
#   arcs_over {{c k arc percent point} ...}
#   drive {"c k" {verdict lo hi}}
# Every section must be there, every row of its table must parse; an error
# names the file and line.
proc signoff::parse {path} {
    variable sections
    if {![file exists $path]} { error "$path missing: run make signoff" }
    set f [open $path]; set text [read $f]; close $f
    if {[string trim $text] eq ""} { error "$path is empty: run make signoff" }
    set sec ""
    set tab [dict create]
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^## (.*)$} $line -> s]} {
            set sec [string trim $s]
            if {$sec ni $sections} { error "$path:$n: unknown section '$sec'" }
            if {[dict exists $tab $sec]} { error "$path:$n: section '$sec' twice" }
            dict set tab $sec {}
            continue
        }
        if {$sec eq "" || ![string match "|*" $line]} continue
        if {![string match "*|" [string trimright $line]]} { error "$path:$n: table row not closed: $line" }
        set cols [lmap x [split [string range [string trim $line] 1 end-1] |] {string trim $x}]
        if {[string match ---* [lindex $cols 0]]} continue
        dict lappend tab $sec [list $n $cols]
    }
    foreach s $sections {
        if {![dict exists $tab $s]} { error "$path: no section '## $s' (cut or garbled): run make signoff" }
    }
    set r [dict create]
    # tables: the first row is the header
    proc _rows {path tab s want} {
        set rows [dict get $tab $s]
        if {![llength $rows]} { error "$path: section '$s' has no table" }
        lassign [lindex $rows 0] n head
        if {$want ne "" && $head ne $want} { error "$path:$n: section '$s': header '[join $head { | }]', expected '[join $want { | }]'" }
        return [list $head [lrange $rows 1 end]]
    }
    set hex {^[0-9a-f]{16}$}
    # the two tables of files and their digests
    foreach {sec col key} {Inputs input inputs Outputs file outputs} {
        lassign [_rows $path $tab $sec [list $col sha256]] - rows
        set d [dict create]
        foreach row $rows {
            lassign $row n cols
            if {[llength $cols] != 2 || ![regexp $hex [lindex $cols 1]]} { error "$path:$n: $sec: unparsed row" }
            dict set d [lindex $cols 0] [lindex $cols 1]
        }
        dict set r $key $d
    }
    lassign [_rows $path $tab Cells {cell files digest}] - rows
    set cl [dict create]
    foreach row $rows {
        lassign $row n cols
        if {[llength $cols] != 3 || ![regexp $hex [lindex $cols 2]]} { error "$path:$n: Cells: unparsed row" }
        lassign $cols c files dg
        set comp [dict create]
        foreach part [split $files ,] {
            set part [string trim $part]
            if {![regexp {^(.+) ([0-9a-f]{16})$} $part -> nm s]} { error "$path:$n: Cells: unparsed file '$part'" }
            dict set comp $nm $s
        }
        if {[dict exists $cl $c]} { error "$path:$n: cell $c twice" }
        dict set cl $c [dict create components $comp digest $dg]
    }
    dict set r cells $cl
    # the verdict matrices: cell, then one column per corner
    foreach {s key vre} {{Function check} function {^(PASS|FAIL|-)$} {Liberty re-simulation} libcheck {^([0-9]+\.[0-9]+|-)$}} {
        lassign [_rows $path $tab $s ""] head rows
        if {[lindex $head 0] ne "cell" || [llength $head] < 2} { error "$path: section '$s': header '[join $head { | }]'" }
        set ks [lrange $head 1 end]
        foreach k $ks { if {[catch {corners::get $k}]} { error "$path: section '$s': no corner '$k' in char/corners.tcl" } }
        set v [dict create]
        foreach row $rows {
            lassign $row n cols
            if {[llength $cols] != [llength $head]} { error "$path:$n: $s: [llength $cols] columns, the header has [llength $head]" }
            set c [lindex $cols 0]
            foreach k $ks x [lrange $cols 1 end] {
                if {![regexp $vre $x]} { error "$path:$n: $s: $c at $k: unparsed '$x'" }
                dict set v "$c $k" $x
            }
        }
        dict set r $key [dict create corners $ks [expr {$key eq "function" ? "verdicts" : "worst"}] $v]
    }
    lassign [_rows $path $tab {Function check failures} {cell corner {swing at 10 fF} reason}] - rows
    set fl [dict create]
    foreach row $rows {
        lassign $row n cols
        if {[llength $cols] != 4} { error "$path:$n: Function check failures: unparsed row" }
        dict set fl "[lindex $cols 0] [lindex $cols 1]" [lrange $cols 2 3]
    }
    dict set r failures $fl
    lassign [_rows $path $tab {Liberty arcs outside the goal} {cell corner arc {error %} point}] - rows
    set ao {}
    foreach row $rows {
        lassign $row n cols
        if {[llength $cols] != 5 || ![string is double -strict [lindex $cols 3]]} { error "$path:$n: Liberty arcs outside the goal: unparsed row" }
        lappend ao $cols
    }
    dict set r arcs_over $ao
    lassign [_rows $path $tab {Input drive} {cell corner verdict {X with A low (V)} {X with A high (V)}}] - rows
    set dr [dict create]
    foreach row $rows {
        lassign $row n cols
        if {[llength $cols] != 5 || [lindex $cols 2] ni {PASS FAIL}} { error "$path:$n: Input drive: unparsed row" }
        dict set dr "[lindex $cols 0] [lindex $cols 1]" [lrange $cols 2 4]
    }
    dict set r drive $dr
    return $r
}

# Problems of a parsed report against this build's digests: one line per
# cell whose digest differs (naming each file that changed), per cell
# missing from the report or the build, per committed output that differs
# from what the run wrote
proc signoff::compare {rep build} {
    set now [digests $build]
    set bad {}
    set ri [dict get $rep inputs]
    set changed {}
    dict for {n s} [dict get $now inputs] {
        if {![dict exists $ri $n]} { lappend changed "$n (not in the report)" } elseif {[dict get $ri $n] ne $s} { lappend changed "$n ([dict get $ri $n] -> $s)" }
    }
    dict for {n s} $ri { if {![dict exists [dict get $now inputs] $n]} { lappend changed "$n (no longer an input)" } }
    set rc [dict get $rep cells]
    dict for {c v} [dict get $now cells] {
        if {![dict exists $rc $c]} { lappend bad "$c: not in the report"; continue }
        set rv [dict get $rc $c]
        # every file and the digest, each compared
        set what $changed
        dict for {n s} [dict get $v components] {
            if {![dict exists $rv components $n]} { lappend what "$n (not in the report)" } elseif {[dict get $rv components $n] ne $s} { lappend what "$n ([dict get $rv components $n] -> $s)" }
        }
        dict for {n s} [dict get $rv components] { if {![dict exists $v components $n]} { lappend what "$n (no longer a file of the cell)" } }
        if {[dict get $rv digest] ne [dict get $v digest] && ![llength $what]} { lappend what "the digest ([dict get $rv digest], now [dict get $v digest]) does not follow from its files" }
        if {![llength $what]} continue
        lappend bad "$c: digest differs: [join $what {; }]"
    }
    dict for {c v} $rc { if {![dict exists [dict get $now cells] $c]} { lappend bad "$c: in the report, not a cell of gen/cells.tcl" } }
    # the committed outputs as the run wrote them
    set ro [dict get $rep outputs]
    foreach {n p} [outputs] {
        if {![dict exists $ro $n]} { lappend bad "$n: not in the report"; continue }
        if {![file exists $p]} { lappend bad "$n: missing"; continue }
        set s [sha $p]
        if {$s ne [dict get $ro $n]} { lappend bad "$n: differs from the file make signoff wrote ([dict get $ro $n] -> $s)" }
    }
    return $bad
}

# the report's function verdicts of one kind as the lines of a check file
# (sim/postlayout.tcl): "<cell> <corner short name> PASS|FAIL <reason>"
proc signoff::check_lines {kind rep} {
    set out {}
    set f [dict get $rep function]
    foreach k [dict get $f corners] {
        foreach c [cells::names $kind] {
            if {![dict exists $f verdicts "$c $k"]} continue
            set v [dict get $f verdicts "$c $k"]
            if {$v eq "-"} continue
            set l "$c [corners::short $k] $v"
            if {$v eq "FAIL" && [dict exists $rep failures "$c $k"]} { append l " [lindex [dict get $rep failures "$c $k"] 1]" }
            lappend out $l
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
    set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
    foreach f {tech/template.tcl gen/cells.tcl char/corners.tcl sim/function.tcl} { source $root/$f }
    switch -- [lindex $argv 0] {
        check {
            set rp [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/reports/signoff.md"}]
            if {[catch {signoff::compare [signoff::parse $rp] $build} bad]} {
                puts "FAIL signoff: $bad"
                exit 1
            }
            foreach b $bad { puts "FAIL signoff: $b" }
            if {[llength $bad]} {
                puts "signoff: [llength $bad] cells or files differ from $rp: rerun make signoff and commit what it writes"
                exit 1
            }
            puts "signoff: every cell's digest equals $rp"
            exit 0
        }
        digests { puts -nonewline [signoff::digest_tables [signoff::digests $build]]; exit 0 }
        default { puts stderr "usage: tclsh checks/signoff.tcl check \[report\] | digests"; exit 2 }
    }
}
