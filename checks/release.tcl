# make release: tag v<VERSION> on HEAD, only when
#   - the work tree is clean (the tag names what was tested),
#   - `make test` passed on this very commit (build/tests/result.txt, written
#     by tests/flow.tcl: "<commit> <N> passed, 0 failed"),
#   - the list of figures not yet met is empty (reports/shortfalls.tcl -check),
#   - the tag does not exist yet.
# Otherwise it refuses, says why (printing the list), and exits 1.
# environment: TS_BUILD (default build/)
set root [file normalize [file dirname [info script]]/..]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
cd $root
proc refuse {why} { puts "release refused: $why"; exit 1 }

set f [open $root/VERSION]; set version [string trim [read $f]]; close $f
if {![regexp {^\d+\.\d+\.\d+$} $version]} { refuse "VERSION: '$version' is not <major>.<minor>.<patch>" }
set tag v$version
set head [string trim [exec git rev-parse HEAD]]
set problems {}
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    lappend problems "the work tree has uncommitted changes"
}
set rf $build/tests/result.txt
if {![file exists $rf]} {
    lappend problems "no record of make test ($rf): run make test on this commit"
} else {
    set f [open $rf]; set r [string trim [read $f]]; close $f
    if {![regexp {^([0-9a-f]{40}) (\d+) passed, (\d+) failed$} $r -> c np nf]} {
        lappend problems "$rf: unreadable record '$r'"
    } elseif {$c ne $head} {
        lappend problems "make test last ran on $c, not on HEAD $head"
    } elseif {$nf != 0 || $np == 0} {
        lappend problems "make test on HEAD: $np passed, $nf failed"
    }
}
if {[catch {exec tclsh $root/reports/shortfalls.tcl -check} out]} {
    puts $out
    lappend problems "the list of figures not yet met holds rows (above; SHORTFALLS.md)"
}
if {![catch {exec git rev-parse -q --verify refs/tags/$tag}]} {
    lappend problems "tag $tag exists already: raise VERSION"
}
if {[llength $problems]} { refuse [join $problems "; "] }
exec git tag -a $tag -m "trimsizer $version"
puts "released $tag at $head"
