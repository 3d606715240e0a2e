# Run a Magic batch script so that what it extracts is the same on every
# machine (plain Tcl, sourced by the callers; also a command line, below).
#
# Why: Magic orders the elements of an extracted netlist, and numbers the
# nodes extresist splits, by its hash tables, and some of those hash on
# pointers.  So the netlist (element order, node names, and the last digit
# of a capacitance summed in another order) changed with the address
# layout: run to run under address randomisation, and with the length of
# the checkout path and the environment.  ngspice then pivots another
# matrix, and one energy of the tt Liberty moved by 3e-4 between a
# checkout here and CI's.  Measured (build/pex of lsdcvs_1): five runs,
# five netlists; under `setarch -R` with a fixed environment and a
# fixed-length working path, the same netlist from every checkout.
#
# So a run: copies the sources the script reads (tech/, gen/, sim/ and the
# sizing files) into a fresh folder /tmp/trimsizer-magic.XXXXXXXX (always
# the same length), runs Magic there without address randomisation and with
# only the environment given here (TS_ROOT and the working folder are
# that folder), then copies the
# folder's out/ (the script's output folder) to where the caller wants it.
#
#   magicrun::run <script> <dest> ?-env {NAME value ...}? ?-sizing <dir>? ?-log <file>?
#     <script>  path under the project root (gen/build.tcl, sim/kitls_extract.tcl)
#     <dest>    folder that receives the run's out/ (merged, files replaced)
#     -env      more environment; a value may use @OUT@ for the run's out/
#     -sizing   the sizing folder to copy (default <root>/sizing); the
#               script sees it as $TS_ROOT/sizing
#   Returns Magic's output (the stage's paths replaced by the caller's:
#   an error names the user's sizing file); an error (naming the script and
#   the log) when Magic fails.
#
#   tclsh gen/magicrun.tcl <script> <dest> [NAME=value ...]   (the Makefile)

namespace eval magicrun {
    variable root [file normalize [file dirname [info script]]/..]
}

proc magicrun::run {script dest args} {
    variable root
    global env
    set opt [dict merge [dict create -env {} -sizing $root/sizing -log ""] $args]
    foreach k [dict keys $opt] {
        if {$k ni {-env -sizing -log}} { error "magicrun: unknown option '$k' (-env -sizing -log)" }
    }
    foreach tool {mktemp magic} {
        if {[auto_execok $tool] eq ""} { error "magicrun: '$tool' is not on PATH (needed to run $script)" }
    }
    set norand [norand]
    set stage [exec mktemp -d /tmp/trimsizer-magic.XXXXXXXX]
    try {
        foreach d {tech gen sim} { file copy $root/$d $stage/$d }
        file mkdir $stage/sizing $stage/out
        foreach f [glob -nocomplain -directory [dict get $opt -sizing] *.tcl] { file copy $f $stage/sizing/ }
        set vars [list HOME $stage PATH /usr/local/bin:/usr/bin:/bin PDK_ROOT $env(PDK_ROOT) \
                      TS_ROOT $stage TS_SIZING $stage/sizing]
        foreach {k v} [dict get $opt -env] { lappend vars $k [string map [list @OUT@ $stage/out] $v] }
        set assigns [lmap {k v} $vars {string cat $k = $v}]
        set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
        # from the stage: Magic's working folder is in its heap too
        set here [pwd]
        cd $stage
        set code [catch {exec {*}$norand env -i {*}$assigns \
                             [auto_execok magic] -dnull -noconsole -rcfile $rc $stage/$script < /dev/null 2>@1} out]
        cd $here
        # name the caller's files in what Magic printed, not the stage's
        set out [string map [list $stage/sizing [dict get $opt -sizing] $stage/out $dest $stage $root] $out]
        if {[dict get $opt -log] ne ""} {
            file mkdir [file dirname [dict get $opt -log]]
            set f [open [dict get $opt -log] w]; puts $f $out; close $f
        }
        if {$code} {
            set where [expr {[dict get $opt -log] ne "" ? "see [dict get $opt -log]" : [string range $out end-2000 end]}]
            error "magicrun: magic failed on $script ($where)"
        }
        file mkdir $dest
        foreach f [glob -nocomplain -directory $stage/out *] {
            set to $dest/[file tail $f]
            if {[file isdirectory $f] && [file isdirectory $to]} {
                foreach g [glob -nocomplain -directory $f *] {
                    file delete -force $to/[file tail $g]
                    file copy $g $to/
                }
            } else {
                file delete -force $to
                file copy $f $to
            }
        }
    } finally {
        file delete -force $stage
    }
    return $out
}

# The command prefix that turns address randomisation off: "setarch -R",
# probed once.  Where the machine refuses it (no setarch, or a sandbox that
# forbids the personality call) Magic runs with randomisation on and this
# says so: its netlists are then right but their element order may differ
# from another machine's, and the byte compare of the Liberty
# (tests/views.test.tcl) is what would tell.
proc magicrun::norand {} {
    variable prefix
    if {![info exists prefix]} {
        if {[auto_execok setarch] ne "" && ![catch {exec setarch -R true}]} {
            set prefix {setarch -R}
        } else {
            set prefix {}
            puts stderr "magicrun: WARNING: 'setarch -R' is not available here: Magic runs with address randomisation on (its netlists' element order may differ from another machine's)"
        }
    }
    return $prefix
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh gen/magicrun.tcl <script> <dest> \[NAME=value ...\]"
        exit 2
    }
    lassign $argv script dest
    set e {}
    set o {}
    foreach a [lrange $argv 2 end] {
        if {![regexp {^([A-Z_][A-Z0-9_]*)=(.*)$} $a -> k v]} {
            puts stderr "ERROR: gen/magicrun.tcl: argument '$a' is not NAME=value"
            exit 2
        }
        # the sizing folder is copied into the stage, not named
        if {$k eq "TS_SIZING"} { lappend o -sizing [file normalize $v]; continue }
        lappend e $k $v
    }
    if {[catch {puts [magicrun::run $script $dest -env $e {*}$o]} err]} {
        puts stderr "ERROR: $err"
        exit 1
    }
}
