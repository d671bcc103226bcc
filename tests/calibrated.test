# ------------------------------------------------------------------------------
# calibrated.test  Code search and deck rewriting of the calibrated benches
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl calibrated calibrated.tcl]

set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

# periods of the law 52.5 ns (1 + 0.016 (code - 16)), read from the case file
proc law_period {code} {
    set channel [open [file join $::root tests cases taucal_periods.txt] r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> number period] && $number == $code} {
            return $period
        }
    }
    error "no period for $code"
}

proc write_bench {name text} {
    set folder [makeDirectory bench_[incr ::benches]]
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}
set benches 0

set good_bench {* title
.include $ROOT/benches/fixture.sp
.param cpd=0.3p
Xref    iref_n iref_p vdd iref_law
Xtrim   trim0 trim1 trim2 trim3 trim4 vdd 0 trim_levels code={trim_code}
.control
op
.endc
.end
}

# ------------------------------------------------------------------ deck

test deck-rewrite {code fixed, on-chip law, parameters after the deck's default} -setup {
    set saved $calibrated::root
    set calibrated::root [write_bench pulse $good_bench]
    set header [makeFile ".param cpd=0.2p" header.spice]
} -body {
    set text [calibrated::deck pulse 13 $header /x/cells.spice {cpd 0.4p}]
    list [regexp {code=13\n} $text] [regexp {iref_onchip\n} $text] [regexp {iref_law} $text] \
        [regexp {fixture_onchip.sp} $text] \
        [expr {[string last ".param cpd=0.4p" $text] > [string last ".param cpd=0.3p" $text]}] \
        [string match "*\n.end" $text] [string match "* Skova-Shaper pulse bench*" $text]
} -cleanup {
    set calibrated::root $saved
} -result {1 1 0 1 1 1 1}

test deck-no-code {a bench without the trim code fails} -setup {
    set saved $calibrated::root
    set calibrated::root [write_bench pulse [string map {code=\{trim_code\} code=16} $good_bench]]
    set header [makeFile "" header2.spice]
} -body {
    calibrated::deck pulse 13 $header /x/cells.spice
} -cleanup {
    set calibrated::root $saved
} -returnCodes error -result {pulse.sp sets no trim code}

test deck-no-law {a bench without the reference law fails} -setup {
    set saved $calibrated::root
    set calibrated::root [write_bench pulse [string map {iref_law iref_other} $good_bench]]
    set header [makeFile "" header3.spice]
} -body {
    calibrated::deck pulse 13 $header /x/cells.spice
} -cleanup {
    set calibrated::root $saved
} -returnCodes error -result {pulse.sp has no reference to replace}

test deck-bad-code {codes outside 0 to 31 fail} -body {
    list [catch {calibrated::deck pulse 32 h n} a] $a [catch {calibrated::deck pulse x h n} b] $b
} -result {1 {code '32' is not 0 to 31} 1 {code 'x' is not 0 to 31}}

# ------------------------------------------------------------------ harness answers

test answer-need {a request for a code} -body {
    calibrated::answer "VCD info\nneed_code = 24\n"
} -result {need 24}

test answer-result {a finished calibration} -body {
    calibrated::answer "code = 13\ncal_done = 1\ncal_error = 0\nfinal_count = 328\ncal_time_us = 122.4\n"
} -result {result {code 13 cal_done 1 cal_error 0 final_count 328 cal_time_us 122.4}}

test answer-garbled {a result with a figure missing fails} -body {
    calibrated::answer "code = 13\ncal_done = 1\n"
} -returnCodes error -result {the harness printed no cal_error}

test answer-bad-code {a request outside the codes fails} -body {
    calibrated::answer "need_code = 40\n"
} -returnCodes error -result {harness asked for code '40'}

# ------------------------------------------------------------------ calibration

testConstraint icarus [expr {[auto_execok iverilog] ne "" && $::env(PDK_ROOT) ne ""}]

test calibrate-law {the logic in Icarus finds code 15 on the law's periods} -constraints icarus -body {
    set result [calibrated::calibrate [makeDirectory calibrate_law] law_period]
    list [dict get $result code] [dict get $result cal_done] [dict get $result cal_error] \
        [expr {[dict size [dict get $result periods]] <= 8}]
} -result {15 1 0 1}

test calibrate-dead {a dead oscillator ends at the middle code with cal_error} -constraints icarus -body {
    set result [calibrated::calibrate [makeDirectory calibrate_dead] {apply {{code} {return 1e6}}}]
    list [dict get $result code] [dict get $result cal_done] [dict get $result cal_error]
} -result {16 0 1}

test calibrate-bad-period {a period that is not a number fails} -constraints icarus -body {
    calibrated::calibrate [makeDirectory calibrate_bad] {apply {{code} {return nan}}}
} -returnCodes error -match glob -result {period of code * is 'nan'}

# ------------------------------------------------------------------ best code

test best-below {the best code lies two below the chosen one} -body {
    lassign [calibrated::best_code 12 {apply {{code} {expr {abs($code - 10) * 0.01 + 0.02}}}}] best errors
    list $best [lsort -integer [dict keys $errors]]
} -result {10 {9 10 11 12 13}}

test best-above {the best code lies three above the chosen one} -body {
    lassign [calibrated::best_code 12 {apply {{code} {expr {abs($code - 15) * 0.01 + 0.02}}}}] best errors
    list $best [lsort -integer [dict keys $errors]]
} -result {15 {11 12 13 14 15 16}}

test best-chosen {the chosen code is best; only its neighbours run} -body {
    lassign [calibrated::best_code 20 {apply {{code} {expr {abs($code - 20) * 0.01}}}}] best errors
    list $best [lsort -integer [dict keys $errors]]
} -result {20 {19 20 21}}

test best-end {the search stops at the end of the codes} -body {
    lassign [calibrated::best_code 1 {apply {{code} {expr {$code * 0.01}}}}] best errors
    list $best [lsort -integer [dict keys $errors]]
} -result {0 {0 1 2}}

cleanupTests
