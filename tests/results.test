# ------------------------------------------------------------------------------
# results.test  Results table and verdict of the main job
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl datasheet results.tcl]
set cases  [file join $root tests cases results]

proc results {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] "\n"] \
        "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test results-met {every row met gives the verdict and exit 0} -body {
    results [file join $cases met]
} -result {0 {typical corner: all 2 rows met}}

test results-missed {a missed row, in either order, names it and exits 1} -body {
    list [results [file join $cases met] [file join $cases missed]] \
        [results [file join $cases missed] [file join $cases met]]
} -match glob -result {{1 {typical corner: 2 rows met, 1 not met: input-referred noise*}} {1 {typical corner: 2 rows met, 1 not met: input-referred noise*}}}

test results-no-table {a folder with no table fails} -body {
    results [file join $cases met] [makeDirectory empty_run]
} -match glob -result {1 {results: no table in*}}

test results-garbled {an unknown header fails} -setup {
    set folder [makeDirectory garbled_run]
    file mkdir [file join $folder spec]
    set channel [open [file join $folder spec table.md] w]
    puts $channel "| Row | Worst |\n|---|---|\n| power | 9.8 |"
    close $channel
} -body {
    results $folder
} -match glob -result {1 {results: * has an unknown header*}}

test results-no-argument {no run folder is a usage error} -body {
    results
} -match glob -result {1 {usage:*}}

cleanupTests
