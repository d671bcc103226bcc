# ------------------------------------------------------------------------------
# pulse.test  Pulse figures on pulses with known answers
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure pulse.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

# The input pulse starts rising at 7975 ps, so its half-amplitude onset t0 is
# 8000 ps. Output shapes are functions of x, bits after t0, on a 5 ps grid.
set step_ps  5
set onset_ps 8000

proc make_pulse {shape {amplitude 0.05} {offset 0.0} {stop_ps 28000}} {
    global step_ps onset_ps
    lassign [synthetic::single $shape $onset_ps $amplitude $offset $step_ps $stop_ps] times output
    set start [expr {($onset_ps - 25) * 1e-12}]
    set current [lmap t $times {synthetic::rz_current $t {1} $start 0.0}]
    return [list $times $output $current]
}

proc measure {shape args} {
    lassign [make_pulse $shape {*}$args] times output current
    return [pulse::measure $times $output [pulse::onset $times $current]]
}

proc figures {result keys} {
    lmap key $keys {dict get $result $key}
}

# h_o centred 3 bits after t0, where h_o is zero, time-scaled by a factor
proc ho_scaled {factor x} {
    target::ho [expr {($x - 3.0) / $factor}]
}

proc ho_shifted {shift x} {
    target::ho [expr {$x - 3.0 - $shift}]
}

# Two equal real poles: h = (x/a) exp(1 - x/a), peak 1 at x = a
proc alpha {a x} {
    expr {$x / $a * exp(1.0 - $x / $a)}
}
proc alpha_slope {a x} {
    expr {$x < 0 ? 0.0 : (1.0 - $x / $a) * exp(1.0 - $x / $a) / $a}
}

# ------------------------------------------------------------------------------
# Onset
# ------------------------------------------------------------------------------

test pulse-1.1 {onset at the half-amplitude crossing} -body {
    lassign [make_pulse {ho_scaled 1.0}] times output current
    expr {[pulse::onset $times $current] / 1e-12}
} -match near -result {8000 1e-6}

test pulse-1.2 {no input pulse} -body {
    lassign [make_pulse {ho_scaled 1.0}] times output current
    pulse::onset $times [lmap i $current {expr {0.0}}]
} -returnCodes error -match glob -result {*no positive peak*}

test pulse-1.3 {no pulse after the given time} -body {
    lassign [make_pulse {ho_scaled 1.0}] times output current
    pulse::onset $times $current 9e-9
} -returnCodes error -match glob -result {*no positive peak*}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test pulse-2.1 {h_o gives d at both half bits and no ISI} -body {
    set result [measure {ho_scaled 1.0}]
    list {*}[figures $result {r_minus r_plus isi_pct e peak}] \
        [expr {([dict get $result ts] - [dict get $result t0]) / 1e-12}]
} -match near -result {0.25 1e-3 0.25 1e-3 0.0 1e-3 0.0 1e-3 0.05 1e-8 2400 0.01}

test pulse-2.2 {h_o twice as wide} -body {
    figures [measure {ho_scaled 2.0}] {r_minus r_plus}
} -match near -result [list [target::ho 0.25] 1e-3 [target::ho 0.25] 1e-3]

test pulse-2.3 {h_o half as wide} -body {
    figures [measure {ho_scaled 0.5}] {r_minus r_plus}
} -match near -result [list [target::ho 1.0] 1e-3 [target::ho 1.0] 1e-3]

test pulse-2.4 {factor-2 errors are far from d} -body {
    set wide   [figures [measure {ho_scaled 2.0}] {r_minus r_plus}]
    set narrow [figures [measure {ho_scaled 0.5}] {r_minus r_plus}]
    set distances [lmap r [concat $wide $narrow] {expr {abs($r - 0.25) > 0.2}}]
} -result {1 1 1 1}

test pulse-2.5 {negated pulse is an error} -body {
    measure {ho_scaled 1.0} -0.05
} -returnCodes error -match glob -result {*the pulse has the wrong sign}

test pulse-2.6 {pulse below the zero level throughout is an error} -body {
    measure {alpha 0.75} -0.05
} -returnCodes error -match glob -result {*the pulse has the wrong sign}

# analytic figures of the two-pole pulse with a = 0.75 bit
proc alpha_answers {a} {
    set d 0.25
    set r_minus [alpha $a [expr {$a - 0.5}]]
    set r_plus  [alpha $a [expr {$a + 0.5}]]
    set isi 0.0
    set e_is 0.0
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set h [alpha $a [expr {$a + $k}]]
        set isi  [expr {$isi + $h}]
        set e_is [expr {$e_is + $h * $h}]
    }
    set e_zs 0.0
    foreach k {-1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set e_zs [expr {$e_zs + [alpha_slope $a [expr {$a + $k}]] ** 2}]
    }
    set e_td [expr {($r_minus - $d) ** 2 + ($r_plus - $d) ** 2}]
    set e [expr {$target::w_is * $e_is + $target::w_td * $e_td + $target::w_zs * $e_zs}]
    return [list $r_minus 2e-4 $r_plus 2e-4 [expr {100 * $isi}] 1e-2 $e 1e-3 \
        [expr {$a * 800}] 0.1]
}

# The peak lies 2.3 ps past a point of the 5 ps grid, where a search over
# the interpolated samples would stop on a simulated point.
test pulse-2.8 {flat peak between simulated points} -body {
    set result [measure {ho_shifted 0.002875}]
    list {*}[figures $result {r_minus r_plus}] \
        [expr {([dict get $result ts] - [dict get $result t0]) / 1e-12}]
} -match near -result {0.25 1e-3 0.25 1e-3 2402.3 0.1}

test pulse-2.9 {output with no maximum} -body {
    measure {expr 0.001 *}
} -returnCodes error -match glob -result {*no maximum*}

test pulse-2.7 {two-pole pulse, r- and r+ in order} -body {
    set result [measure {alpha 0.75}]
    list {*}[figures $result {r_minus r_plus isi_pct e}] \
        [expr {([dict get $result ts] - [dict get $result t0]) / 1e-12}]
} -match near -result [alpha_answers 0.75]

test pulse-2.8 {two-pole pulse ratios differ} -body {
    set result [measure {alpha 0.75}]
    expr {[dict get $result r_plus] - [dict get $result r_minus] > 0.2}
} -result 1

test pulse-2.9 {shifted baseline gives the same figures} -body {
    set keys {r_minus r_plus isi_pct e peak}
    set plain   [figures [measure {alpha 0.75} 0.05 0.0] $keys]
    set shifted [measure {alpha 0.75} 0.05 -0.0185]
    concat [lmap a $plain b [figures $shifted $keys] {expr {$b - $a}}] [dict get $shifted zero]
} -match near -result {0 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-12 -0.0185 1e-12}

# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

test pulse-3.1 {data ending before ts + 15.5 bits} -body {
    measure {ho_scaled 1.0} 0.05 0.0 22500
} -returnCodes error -match glob -result {*the pulse needs*}

test pulse-3.2 {data starting after t0 - 8 bits} -body {
    lassign [make_pulse {ho_scaled 1.0}] times output current
    set t0 [pulse::onset $times $current]
    pulse::measure [lrange $times 400 end] [lrange $output 400 end] $t0
} -returnCodes error -match glob -result {*the pulse needs*}

# ------------------------------------------------------------------------------
# Across Cpd
# ------------------------------------------------------------------------------

proc fake {cpd r_minus r_plus isi e} {
    dict create cpd $cpd r_minus $r_minus r_plus $r_plus isi_pct $isi e $e
}
set results [list \
    [fake 0.2p 0.24 0.27 3.0 0.020] \
    [fake 0.3p 0.22 0.26 5.0 0.010] \
    [fake 0.4p 0.30 0.25 4.0 0.030]]

proc summary_figures {results} {
    set summary [pulse::summary $results]
    list {*}[lmap key {ratio_error ratio_spread isi_pct e} {
        format %.6g [dict get $summary $key]
    }] {*}[lmap key {ratio_error_cpd isi_pct_cpd e_cpd} {dict get $summary $key}]
}

test pulse-4.1 {worst values in the given order} -body {
    summary_figures $results
} -result {0.05 0.08 5 0.03 0.4p 0.3p 0.4p}

test pulse-4.2 {worst values in reverse order} -body {
    summary_figures [lreverse $results]
} -result {0.05 0.08 5 0.03 0.4p 0.3p 0.4p}

test pulse-4.3 {spread taken from r+ when it is the larger} -body {
    set results [list [fake 0.2p 0.25 0.20 1 0.1] [fake 0.4p 0.26 0.30 1 0.1]]
    set forward [dict get [pulse::summary $results] ratio_spread]
    set reverse [dict get [pulse::summary [lreverse $results]] ratio_spread]
    list $forward $reverse
} -match near -result {0.1 1e-12 0.1 1e-12}

test pulse-4.4 {ratio error from r- below d, both orders} -body {
    set results [list [fake 0.2p 0.16 0.25 1 0.1] [fake 0.4p 0.25 0.32 1 0.1]]
    set forward [pulse::summary $results]
    set reverse [pulse::summary [lreverse $results]]
    lmap summary [list $forward $reverse] {
        format "%.6f %s" [dict get $summary ratio_error] [dict get $summary ratio_error_cpd]
    }
} -result {{0.090000 0.2p} {0.090000 0.2p}}

test pulse-4.5 {empty result list} -body {
    pulse::summary {}
} -returnCodes error -match glob -result {*no results*}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

# pulse_Cpd.dat with h_o scaled per Cpd and vint ramping 0.3 mV over 30 ns
proc write_pulse_files {folder} {
    global onset_ps step_ps
    set start [expr {($onset_ps - 25) * 1e-12}]
    foreach cpd {0.2p 0.3p 0.4p} factor {1.05 1.0 0.95} {
        lassign [make_pulse [list ho_scaled $factor] 0.06 -0.01 30000] times output current
        synthetic::write_tran [file join $folder pulse_$cpd.dat] $times $output {1} $start 0.0 1e4
    }
}

test pulse-5.1 {post script figures} -setup {
    set folder [makeDirectory pulse_post]
    write_pulse_files $folder
} -body {
    lassign [synthetic::post pulse $folder] code output errors
    set figures [synthetic::figures $output]
    set wide   [target::ho [expr {0.5 / 1.05}]]
    set narrow [target::ho [expr {0.5 / 0.95}]]
    set isi 0.0
    foreach k {-1 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set isi [expr {$isi + abs([target::ho [expr {$k / 1.05}]])}]
    }
    set expected [list 0 0 \
        [expr {max(abs($wide - 0.25), abs($narrow - 0.25))}] 1e-4 \
        [expr {abs($wide - $narrow)}] 1e-4 \
        [expr {100 * $isi}] 1e-3 \
        0.25 1e-4 0.25 1e-4 2.4 1e-4 60 1e-5 \
        [expr {1e4 * 1e3 * 1e-9 * (8 * 0.8 + 2.4 + 15.5 * 0.8)}] 1e-6]
    set actual [concat $code [lmap key {
        ratio_error ratio_spread isi_pct r_minus_0p3 r_plus_0p3 ts_ns_0p3 peak_mv_0p3 int_drift_mv
    } {dict get $figures $key}]]
    list [synthetic::near $expected $actual] $actual [dict get $figures isi_pct_cpd_pf] \
        [dict get $figures ratio_error_cpd_pf] $errors
} -cleanup {
    removeDirectory pulse_post
} -match glob -result {1 * 0.2 0.4 {}}

test pulse-5.2 {post script on a missing file} -setup {
    set folder [makeDirectory pulse_missing]
} -body {
    lassign [synthetic::post pulse $folder] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory pulse_missing
} -match glob -result {1 {} {post/pulse: wave: cannot read *pulse_0.2p.dat*}}

test pulse-5.3 {post script with a garbled file} -setup {
    set folder [makeDirectory pulse_garbled]
    write_pulse_files $folder
    file copy -force [file join $root tests cases garbled.dat] [file join $folder pulse_0.3p.dat]
} -body {
    lassign [synthetic::post pulse $folder] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory pulse_garbled
} -match glob -result {1 {} {post/pulse: wave: *pulse_0.3p.dat line 3:*}}

test pulse-5.4 {post script without a run folder} -body {
    lassign [synthetic::post pulse {}] code output errors
    list $code $output $errors
} -match glob -result {1 {} {post/pulse: no run folder*}}

cleanupTests
