# The list of figures not yet met and the release gate.

# the committed list is the one this build's measurements give
test shortfalls_committed_list_is_the_measured_one {
    set got [t::sh tclsh reports/shortfalls.tcl]
    set want [t::read SHORTFALLS.md]
    t::assert {[string trim $got] eq [string trim $want]} \
        "SHORTFALLS.md differs from what reports/shortfalls.tcl measures now: run make shortfalls and commit it"
}

# a goal whose measurement is missing is listed (never met by default), and
# make release then refuses, prints the list and tags nothing
test release_refuses_while_the_list_holds_rows {
    set d [t::scratch release]
    set tags0 [t::sh git tag -l]
    set out [t::sh -status st env TS_BUILD=$d make --no-print-directory release]
    t::assert {$st != 0} "make release exited 0 with nothing measured:\n$out"
    t::assert {[string match "*release refused*" $out]} "make release gave no refusal:\n$out"
    t::assert {[string match "*not met: ls_rise*not measured*" $out]} "make release did not print the list:\n$out"
    t::assert {[t::sh git tag -l] eq $tags0} "make release created a tag while refusing"
    # and the list itself, on the same empty build, names every goal that
    # reads this build (the others read committed records: the sizing
    # files, reports/vddl.md, reports/signoff.md, reports/citime.md)
    set sf [t::sh -status st2 env TS_BUILD=$d tclsh reports/shortfalls.tcl -check]
    t::assert {$st2 == 1} "shortfalls -check passed with nothing measured"
    source reports/goals.tcl
    set records {loop_converged vddl_dcvs_0v8 vddl_any_0v5 ls_drive ci_time}
    foreach {id f g c b} $goals::G {
        if {$id in $records} continue
        t::assert {[string match "*not met: $id *" $sf]} "goal $id is not listed when it is not measured"
    }
}

# the release gate agrees with the list on this build: it refuses while the
# committed list holds a row
test release_gate_follows_the_committed_list {
    if {![regexp -line {^(\d+) rows;} [t::read SHORTFALLS.md] -> rows]} { error "SHORTFALLS.md: no 'N rows;' line" }
    set out [t::sh -status st make --no-print-directory release]
    if {$rows > 0} {
        t::assert {$st != 0 && [string match "*figures not yet met holds rows*" $out]} \
            "SHORTFALLS.md holds $rows rows, yet make release did not refuse for it:\n$out"
    }
}

# the flow regenerates every committed report and view in place: a run on a
# committed tree must leave them as committed (else the committed figures
# are not the ones the sources give, and no release can name its tree)
test flow_leaves_committed_reports_and_views_unchanged {
    set d [t::sh git status --porcelain --untracked-files=no -- reports lib docs SHORTFALLS.md]
    t::assert {[string trim $d] eq ""} "the flow changed committed files (commit what the sources give):\n$d"
}
