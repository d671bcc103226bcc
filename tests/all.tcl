# ------------------------------------------------------------------------------
# all.tcl  Runs every tcltest file, exits non-zero on a failure
# ------------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base skova_tests_[pid]]
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch {*}$argv
set failed [tcltest::runAllTests]
file delete -force $scratch

# a run that found no test file has not passed
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts stderr "all.tcl: no test files found in $here"
    set failed 1
}
exit $failed
