# ------------------------------------------------------------------------------
# eye.test  Eye opening and decisions on superposed pulses
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure eye.tcl]
source [file join $root tcl stimulus stimulus.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

# Pulses are h_o cut to -3..10 bits, centred 2400 ps after each bit start,
# on a 10 ps grid. At that phase every other pulse is sampled at a zero of
# h_o, so the samples are exactly amplitude*bit + offset.
set prbs   [stimulus::prbs7]
set bits   [concat $prbs $prbs [lrange $prbs 0 7]]
set window [lrange $bits 127 253]
set bit    $target::bit_s
set start  [expr {2e-9 + 127 * $bit}]

proc train {shape amplitude offset} {
    global bits
    synthetic::train $bits 2000 2400 $amplitude $offset 10 214000 $shape
}

proc with_cursor {c x} {
    expr {[synthetic::ho_cut $x] + $c * [synthetic::ho_cut [expr {$x - 1.0}]]}
}

proc eye_figures {result} {
    list [dict get $result opening_pct] [expr {[dict get $result phase] / 1e-12}] \
        [dict get $result errors_depressed] [dict get $result low_one] [dict get $result high_zero]
}

# ------------------------------------------------------------------------------
# Known openings
# ------------------------------------------------------------------------------

test eye-1.1 {h_o pulses give a full eye at the pulse centre} -body {
    lassign [train synthetic::ho_cut 0.05 0.0] times output
    set result [eye::measure $times $output $window $start $bit 0.05 0.0 0.25]
    eye_figures $result
} -match near -result {100 1e-9 2400 0 0 0 0.05 1e-12 0 1e-12}

test eye-1.2 {one post-cursor of 0.2 closes the eye to 80 %} -body {
    lassign [train {with_cursor 0.2} 0.05 0.0] times output
    set result [eye::measure $times $output $window $start $bit 0.05 0.0 0.25]
    eye_figures $result
} -match near -result {80 1e-9 2400 0 0 0 0.05 1e-12 0.01 1e-12}

test eye-1.3 {eye width lies within one bit} -body {
    lassign [train {with_cursor 0.2} 0.05 0.0] times output
    set result [eye::measure $times $output $window $start $bit 0.05 0.0 0.25]
    set width [dict get $result width_ui]
    list [expr {$width > 0.3 && $width < 1.0}] [expr {$width == [dict get $result width_0v_ui]}]
} -result {1 0}

test eye-1.4 {one flipped bit gives exactly one error} -body {
    lassign [train {with_cursor 0.2} 0.05 0.0] times output
    set flipped [lreplace $window 40 40 [expr {1 - [lindex $window 40]}]]
    set result [eye::measure $times $output $flipped $start $bit 0.05 0.0 0.25]
    list [dict get $result errors_depressed] [expr {[dict get $result phase] / 1e-12}] \
        [expr {[dict get $result opening_pct] < 0}]
} -match near -result {1 0 2400 1e-9 1 0}

test eye-1.5 {error count at a fixed phase} -body {
    lassign [train {with_cursor 0.2} 0.05 0.0] times output
    set grid [wave::grid $times $output $start 1e-12 [expr {126 * 800 + 3201}]]
    set ones  {}
    set zeros {}
    set k 0
    foreach value [lreplace $window 40 40 [expr {1 - [lindex $window 40]}]] {
        if {$value} { lappend ones [expr {$k * 800}] } else { lappend zeros [expr {$k * 800}] }
        incr k
    }
    eye::errors $grid $ones $zeros 2400 0.0125
} -result 1

# With the zero level at -1.1 amplitudes a 1 after a 0 samples at -0.1 at
# every phase, so each such 1 (32 in the window) fails at 0 V while the
# depressed threshold still decides them all.
test eye-1.6 {0 V slicer below the shifted baseline} -body {
    lassign [train {with_cursor 0.2} 0.05 -0.055] times output
    set result [eye::measure $times $output $window $start $bit 0.05 -0.055 0.25]
    list [dict get $result bit_errors] [dict get $result errors_depressed] \
        [dict get $result width_0v_ui] [dict get $result opening_pct]
} -match near -result {32 0 0 0 0 0 80 1e-9}

# A die whose zero level sits 0.6 amplitudes above 0 V: every zero is
# decided wrong by the limiting amplifier, although the eye itself is open.
test eye-1.8 {offset baseline gives errors at 0 V} -body {
    lassign [train synthetic::ho_cut 0.05 0.03] times output
    set result [eye::measure $times $output $window $start $bit 0.05 0.03 0.25]
    set zeros [llength [lsearch -all -exact $window 0]]
    list [expr {[dict get $result bit_errors] - $zeros}] [dict get $result errors_depressed] \
        [dict get $result opening_pct] [expr {$zeros > 50}]
} -match near -result {0 0 0 0 100 1e-9 1 0}

test eye-1.9 {baseline held at the data mean decides right at 0 V} -body {
    lassign [train {with_cursor 0.2} 0.05 -0.0185] times output
    set result [eye::measure $times $output $window $start $bit 0.05 -0.0185 0.25]
    set width [dict get $result width_0v_ui]
    list [dict get $result bit_errors] [expr {$width > 0.3 && $width < 1.0}]
} -result {0 1}

test eye-1.7 {shifted baseline leaves the opening and phase} -body {
    lassign [train {with_cursor 0.2} 0.05 -0.0185] times output
    set shifted [eye::measure $times $output $window $start $bit 0.05 -0.0185 0.25]
    lassign [train {with_cursor 0.2} 0.05 0.0] times output
    set plain [eye::measure $times $output $window $start $bit 0.05 0.0 0.25]
    lmap key {opening_pct phase errors_depressed width_ui} {
        expr {[dict get $shifted $key] - [dict get $plain $key]}
    }
} -match near -result {0 1e-9 0 1e-15 0 0 0 1e-12}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test eye-2.1 {data ending inside the phase scan} -body {
    lassign [train synthetic::ho_cut 0.05 0.0] times output
    eye::measure [lrange $times 0 20700] [lrange $output 0 20700] $window $start $bit 0.05 0.0 0.25
} -returnCodes error -match glob -result {*the eye needs*}

test eye-2.2 {bit list without zeros} -body {
    lassign [train synthetic::ho_cut 0.05 0.0] times output
    eye::measure $times $output {1 1 1} $start $bit 0.05 0.0 0.25
} -returnCodes error -match glob -result {*needs both ones and zeros}

test eye-2.3 {pulse amplitude not positive} -body {
    lassign [train synthetic::ho_cut 0.05 0.0] times output
    eye::measure $times $output $window $start $bit -0.05 0.0 0.25
} -returnCodes error -match glob -result {*not positive}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

# Whole eye pattern on a 5 ps grid. Pulses start at each onset (bit start
# plus 25 ps), so the isolated pulse has a flat zero level before it.
# vint ramps 1 mV per 100 ns.
proc write_eye_file {path} {
    set pattern [stimulus::eye_pattern]
    lassign [synthetic::train [dict get $pattern bits] 2000 2425 0.06 -0.0222 5 340000 \
        synthetic::ho_cut] times output
    synthetic::write_tran $path $times $output [dict get $pattern bits] \
        [dict get $pattern start] [dict get $pattern mean] 1e4
}

test eye-3.1 {post script figures} -setup {
    set folder [makeDirectory eye_post]
    write_eye_file [file join $folder eye.dat]
} -body {
    lassign [synthetic::post eye $folder] code output errors
    set figures [synthetic::figures $output]
    set actual [concat $code [lmap key {
        opening_pct bit_errors errors_depressed phase_ps peak_mv zero_mv low_one_mv high_zero_mv int_drift_mv
    } {dict get $figures $key}]]
    set window_s [expr {(253 + 4) * 0.8e-9}]
    list [synthetic::near [list 0 0 100 1e-6 0 0 0 0 2425 1e-6 60 1e-6 -22.2 1e-6 \
        37.8 1e-6 -22.2 1e-6 [expr {1e4 * 1e3 * $window_s}] 1e-6] $actual] $actual $errors
} -cleanup {
    removeDirectory eye_post
} -match glob -result {1 * {}}

test eye-3.2 {post script on a missing file} -setup {
    set folder [makeDirectory eye_missing]
} -body {
    lassign [synthetic::post eye $folder] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory eye_missing
} -match glob -result {1 {} {post/eye: wave: cannot read *eye.dat*}}

test eye-3.3 {post script with a pattern that is not the stimulus} -setup {
    set folder [makeDirectory eye_pattern]
    set pattern [stimulus::eye_pattern]
    set bits [lreplace [dict get $pattern bits] 200 200 [expr {1 - [lindex [dict get $pattern bits] 200]}]]
    lassign [synthetic::train $bits 2000 2425 0.06 -0.0222 5 340000 synthetic::ho_cut] times output
    synthetic::write_tran [file join $folder eye.dat] $times $output $bits \
        [dict get $pattern start] [dict get $pattern mean] 0.0
} -body {
    lassign [synthetic::post eye $folder] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory eye_pattern
} -match glob -result {1 {} {post/eye: eye.dat: stimulus: input current * at bit 200 *}}

test eye-3.4 {a photocurrent scale that the file does not carry is caught} -setup {
    set folder [makeDirectory eye_gain]
    write_eye_file [file join $folder eye.dat]
    set ::env(SIGNOFF_PD_GAIN) 5
} -body {
    lassign [synthetic::post eye $folder] code output errors
    list $code $output $errors
} -cleanup {
    unset ::env(SIGNOFF_PD_GAIN)
    removeDirectory eye_gain
} -match glob -result {1 {} {post/eye: eye.dat: stimulus: input current * at bit *}}

test eye-3.5 {a garbled photocurrent scale fails} -setup {
    set folder [makeDirectory eye_gain_bad]
    write_eye_file [file join $folder eye.dat]
    set ::env(SIGNOFF_PD_GAIN) 5x
} -body {
    lassign [synthetic::post eye $folder] code output errors
    list $code $output $errors
} -cleanup {
    unset ::env(SIGNOFF_PD_GAIN)
    removeDirectory eye_gain_bad
} -result {1 {} {post/eye: pd_gain '5x' is not a positive number}}

cleanupTests
