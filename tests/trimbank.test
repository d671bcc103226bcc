# ------------------------------------------------------------------------------
# trimbank.test  Trim bank figures from synthetic logs
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure trimbank.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

set omega [expr {2 * acos(-1) * 1.3e9}]

# Capacitance of a bank node at a code, in fF: 1 + 0.016 (code - 16) of
# 300 fF, with every code from 8 up raised by carry_steps nominal steps
proc node_cap {code carry_steps} {
    set c [expr {300.0 * (1 + 0.016 * ($code - 16))}]
    if {$code >= 8} {
        set c [expr {$c + 300.0 * 0.016 * $carry_steps}]
    }
    return $c
}

# Loss of a node at a code, in S: 1 mS plus, for each bit that is in, omega
# times wrc times the bit's capacitance
proc node_loss {code carry_steps wrc_list} {
    global omega
    set g 1e-3
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$code & (1 << $bit)} {
            set dc [expr {1e-15 * ([node_cap [expr {1 << $bit}] $carry_steps] - [node_cap 0 $carry_steps])}]
            set g [expr {$g + $omega * [lindex $wrc_list $bit] * $dc}]
        }
    }
    return $g
}

# Log lines of one node. The sweep's figures carry 50 fF and 2 mS more than
# the node's own, as when every node is driven at once.
proc node_log {node carry_steps wrc_list {skip {}}} {
    set lines [list "level $node 0.97"]
    lappend lines [format "self %s %.10g %.10g" $node \
        [expr {1e-15 * [node_cap 16 $carry_steps]}] [node_loss 16 $carry_steps $wrc_list]]
    for {set code 0} {$code < 32} {incr code} {
        if {$code in $skip} {
            continue
        }
        lappend lines [format "bank %s %d %.10g %.10g" $node $code \
            [expr {1e-15 * ([node_cap $code $carry_steps] + 50)}] \
            [expr {[node_loss $code $carry_steps $wrc_list] + 2e-3}]]
    }
    return $lines
}

proc write_log {folder lines} {
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: trim_bank"
    puts $channel [join $lines "\n"]
    close $channel
}

proc figure_lines {output} {
    join [lsearch -all -inline -regexp [split $output "\n"] {^\w+ = }] "\n"
}

proc worst {figures} {
    lmap key {step_error_max law_error_max span_low span_high switch_wrc_max} {
        dict get $figures $key
    }
}

set even   {0.01 0.01 0.01 0.01 0.01}
set uneven {0.01 0.01 0.03 0.01 0.02}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# With codes from 8 up raised by half a step, the carry from 7 to 8 is 1.5
# steps against 1 elsewhere, both over a middle capacitance 1.008 times the
# law's, and code 7 lies furthest from the law.
test trimbank-1.1 {half-step carry on one node} -body {
    set result [trimbank::measure [trimbank::parse [join [node_log a 0.5 $uneven] "\n"]]]
    set f [dict get $result nodes a]
    list [synthetic::near [list \
        [expr {1.5 / 1.008 - 1}] 1e-6 \
        [expr {0.856 * 0.5 / 1.008}] 1e-6 \
        [expr {0.744 / 1.008}] 1e-7 \
        [expr {1.248 / 1.008}] 1e-7 \
        0.03 1e-6 \
        302.4e-15 1e-20] \
        [list [dict get $f step_error] [dict get $f law_error] [dict get $f span_low] \
            [dict get $f span_high] [dict get $f wrc] [dict get $f c_mid]]] \
        [format %.4f [lindex [dict get $f steps] 7]] [format %.4f [lindex [dict get $f steps] 3]]
} -result {1 1.4881 0.9921}

test trimbank-1.2 {exact law} -body {
    set result [trimbank::measure [trimbank::parse [join [node_log a 0.0 $even] "\n"]]]
    synthetic::near {0 1e-9 0 1e-9 0.744 1e-9 1.24 1e-9 0.01 1e-6} [worst [dict get $result worst]]
} -result 1

# A carry short by a third of a step
test trimbank-1.3 {short carry} -body {
    set result [trimbank::measure [trimbank::parse [join [node_log a -0.3333 $even] "\n"]]]
    set f [dict get $result nodes a]
    synthetic::near [list [expr {1 - 0.6667 / (1 - 0.3333 * 0.016)}] 1e-4] [list [dict get $f step_error]]
} -result 1

# ------------------------------------------------------------------------------
# Worst over nodes, in both orders
# ------------------------------------------------------------------------------

# Node a: carry 1.5 steps, span 0.7381 to 1.2381, wrc 0.03. Node b: carry
# 1.2 steps, span 0.7416 to 1.2392, wrc 0.01.
set expected_worst [list \
    [expr {1.5 / 1.008 - 1}] 1e-6 \
    [expr {0.856 * 0.5 / 1.008}] 1e-6 \
    [expr {0.744 / (1 + 0.2 * 0.016)}] 1e-7 \
    [expr {1.248 / 1.008}] 1e-7 \
    0.03 1e-6]

test trimbank-2.1 {worst node first} -body {
    set lines [concat [node_log a 0.5 $uneven] [node_log b 0.2 $even]]
    synthetic::near $expected_worst [worst [dict get [trimbank::measure [trimbank::parse [join $lines "\n"]]] worst]]
} -result 1

test trimbank-2.2 {worst node last} -body {
    set lines [concat [node_log b 0.2 $even] [node_log a 0.5 $uneven]]
    synthetic::near $expected_worst [worst [dict get [trimbank::measure [trimbank::parse [join $lines "\n"]]] worst]]
} -result 1

test trimbank-2.3 {interleaved as the deck prints them} -body {
    set a [node_log a 0.5 $uneven]
    set b [node_log b 0.2 $even]
    set lines [concat [lrange $b 0 1] [lrange $a 0 1]]
    foreach la [lrange $a 2 end] lb [lrange $b 2 end] {
        lappend lines $lb $la
    }
    synthetic::near $expected_worst [worst [dict get [trimbank::measure [trimbank::parse [join $lines "\n"]]] worst]]
} -result 1

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test trimbank-3.1 {empty log} -body {
    trimbank::measure [trimbank::parse "Circuit: trim_bank\n"]
} -returnCodes error -result {trimbank: no bank figures}

test trimbank-3.2 {missing code} -body {
    trimbank::measure [trimbank::parse [join [node_log a 0.0 $even 7] "\n"]]
} -returnCodes error -result {trimbank: code 7 of a is missing}

test trimbank-3.3 {code given twice} -body {
    set lines [node_log a 0.0 $even]
    lappend lines [lindex $lines 5]
    trimbank::parse [join $lines "\n"]
} -returnCodes error -result {trimbank: code 3 of a given twice}

test trimbank-3.4 {code out of range} -body {
    set lines [node_log a 0.0 $even]
    lappend lines "bank a 32 3.7e-13 0.003"
    trimbank::measure [trimbank::parse [join $lines "\n"]]
} -returnCodes error -result {trimbank: a has codes out of 0 to 31}

test trimbank-3.5 {garbled number} -body {
    set lines [node_log a 0.0 $even]
    lset lines 10 "bank a 8 2.6x-13 0.003"
    trimbank::parse [join $lines "\n"]
} -returnCodes error -match glob -result {trimbank: unparsed line 'bank a 8 2.6x-13*}

test trimbank-3.6 {nan} -body {
    set lines [node_log a 0.0 $even]
    lset lines 1 "self a nan 0.001"
    trimbank::parse [join $lines "\n"]
} -returnCodes error -match glob -result {trimbank: unparsed line 'self a nan*}

test trimbank-3.7 {short line} -body {
    set lines [node_log a 0.0 $even]
    lset lines 4 "bank a 2 2.6e-13"
    trimbank::parse [join $lines "\n"]
} -returnCodes error -result {trimbank: unparsed line 'bank a 2 2.6e-13'}

test trimbank-3.8 {no code-16 figure} -body {
    set lines [lreplace [node_log a 0.0 $even] 1 1]
    trimbank::measure [trimbank::parse [join $lines "\n"]]
} -returnCodes error -result {trimbank: no code-16 figure of a}

test trimbank-3.9 {no level} -body {
    set lines [lreplace [node_log a 0.0 $even] 0 0]
    trimbank::measure [trimbank::parse [join $lines "\n"]]
} -returnCodes error -result {trimbank: no level of a}

test trimbank-3.10 {node off the chain} -body {
    set lines [node_log a 0.0 $even]
    lset lines 0 "level a 0"
    trimbank::measure [trimbank::parse [join $lines "\n"]]
} -returnCodes error -result {trimbank: a sits at 0 V, not on a chain node}

test trimbank-3.11 {code-16 figure without a sweep} -body {
    set lines [node_log a 0.0 $even]
    lappend lines "self b 3e-13 0.001"
    trimbank::measure [trimbank::parse [join $lines "\n"]]
} -returnCodes error -result {trimbank: b has no code sweep}

test trimbank-3.12 {a bit that adds nothing} -body {
    set lines {}
    foreach line [node_log a 0.0 $even] {
        lassign $line kind node code c g
        if {$kind eq "bank" && ($code & 4)} {
            set line [format "bank a %d %.10g %s" $code [expr {$c - 1e-15 * 300 * 0.016 * 4}] $g]
        }
        lappend lines $line
    }
    trimbank::measure [trimbank::parse [join $lines "\n"]]
} -returnCodes error -result {trimbank: bit 2 adds no capacitance}

test trimbank-3.13 {level given twice} -body {
    set lines [node_log a 0.0 $even]
    lappend lines "level a 0.97"
    trimbank::parse [join $lines "\n"]
} -returnCodes error -result {trimbank: level of a given twice}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

test trimbank-4.1 {post script figures} -setup {
    set folder [makeDirectory trim_post]
    write_log $folder [concat [node_log a 0.5 $uneven] [node_log b 0.2 $even]]
} -body {
    lassign [synthetic::post trim_bank $folder] code output errors
    set figures [synthetic::figures [figure_lines $output]]
    list $code [synthetic::near [list \
        [expr {1.5 / 1.008 - 1}] 1e-6 [expr {1.2 / 1.0032 - 1}] 1e-6 302.4 1e-4 \
        [expr {1.5 / 1.008 - 1}] 1e-6] \
        [list [dict get $figures a_step_error] [dict get $figures b_step_error] \
            [dict get $figures a_c16_ff] [dict get $figures step_error_max]]] $errors
} -cleanup {
    removeDirectory trim_post
} -result {0 1 {}}

test trimbank-4.2 {post script without a log} -setup {
    set folder [makeDirectory trim_none]
} -body {
    lassign [synthetic::post trim_bank $folder] code output errors
    list $code [string match "post/trim_bank: no log *" $errors]
} -cleanup {
    removeDirectory trim_none
} -result {1 1}

test trimbank-4.3 {post script on a cut log} -setup {
    set folder [makeDirectory trim_cut]
    write_log $folder [lrange [node_log a 0.0 $even] 0 20]
} -body {
    lassign [synthetic::post trim_bank $folder] code output errors
    list $code $errors
} -cleanup {
    removeDirectory trim_cut
} -result {1 {post/trim_bank: trimbank: code 19 of a is missing}}

cleanupTests
