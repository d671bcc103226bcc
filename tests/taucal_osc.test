# ------------------------------------------------------------------------------
# taucal_osc.test  Replica oscillator log reading and figures
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure taucalosc.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

proc case {name} {
    return [file join $::root tests cases $name]
}

proc slurp {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures_of {name {typical 300.0}} {
    set result [taucalosc::measure [taucalosc::parse [slurp $name]] $typical]
    return [list [dict get $result period_per_rc] [dict get $result tracking_pct] \
        [dict get $result delay_pct]]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# 60 ns over 100 ps is 600, twice the given typical ratio; the down delay is
# the slower, 1 % of the period
test taucalosc-1.1 {ratio, tracking and delay} -body {
    figures_of taucal_osc_ok.txt
} -match near -result {600.0 1e-9 100.0 1e-9 1.0 1e-9}

# half the ratio of 1.1 and below the typical one; the slower delay is now
# the up delay
test taucalosc-1.2 {short period, delays swapped} -body {
    figures_of taucal_osc_swapped.txt
} -match near -result {200.0 1e-9 -33.3333333333 1e-6 2.0 1e-9}

test taucalosc-1.3 {typical ratio of the design by default} -body {
    set result [taucalosc::measure [taucalosc::parse [slurp taucal_osc_ok.txt]]]
    dict get $result tracking_pct
} -match near -result {79.9640072 1e-6}

test taucalosc-1.4 {every figure of the log is read} -body {
    set figures [taucalosc::parse [slurp taucal_osc_ok.txt]]
    lmap name {period_ns duty idle_na delay_up_ns delay_down_ns r_unit_ohm c_unit_ff rc_ps} {
        dict get $figures $name
    }
} -result {60 0.5 0.24 0.3 0.6 600 166.666667 100}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test taucalosc-2.1 {missing figure} -body {
    taucalosc::parse [slurp taucal_osc_missing.txt]
} -returnCodes error -result {taucalosc: no duty in the log}

test taucalosc-2.2 {garbled value} -body {
    taucalosc::parse [slurp taucal_osc_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 'period_ns = 6O'}

test taucalosc-2.3 {not a number} -body {
    taucalosc::parse [slurp taucal_osc_nan.txt]
} -returnCodes error -match glob -result {*unparsed line 'idle_na = nan'}

test taucalosc-2.4 {figure given twice} -body {
    taucalosc::parse [slurp taucal_osc_twice.txt]
} -returnCodes error -result {taucalosc: period_ns given twice}

test taucalosc-2.5 {negative R*C} -body {
    taucalosc::measure [taucalosc::parse [slurp taucal_osc_negative.txt]] 300.0
} -returnCodes error -match glob -result {*must be positive}

test taucalosc-2.6 {empty log} -body {
    taucalosc::parse ""
} -returnCodes error -result {taucalosc: no period_ns in the log}

test taucalosc-2.7 {figure line without a value} -body {
    taucalosc::parse "period_ns = \n"
} -returnCodes error -match glob -result {*unparsed line*}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

test taucalosc-3.1 {post script prints the figures} -setup {
    set folder [makeDirectory taucal_osc_run]
    file copy -force [case taucal_osc_ok.txt] [file join $folder run.log]
} -body {
    exec [info nameofexecutable] [file join $root tcl post taucal_osc.tcl] $folder
} -cleanup {
    removeDirectory taucal_osc_run
} -match glob -result {period_per_rc = 600
tracking_pct = 79.96400*
delay_pct = 1}

test taucalosc-3.2 {post script without a log fails} -setup {
    set folder [makeDirectory taucal_osc_empty]
} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl post taucal_osc.tcl] $folder} message] \
        [string match {*no log*} $message]
} -cleanup {
    removeDirectory taucal_osc_empty
} -result {1 1}

cleanupTests
