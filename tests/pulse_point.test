# ------------------------------------------------------------------------------
# pulse_point.test  Pulse point post script at scaled photocurrents
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure pulse.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

set step_ps  5
set onset_ps 8000

proc ho_scaled {factor x} {
    target::ho [expr {($x - 3.0) / $factor}]
}

# Two equal real poles, peak 1 at x = a
proc alpha {a x} {
    expr {$x / $a * exp(1.0 - $x / $a)}
}

# The same pulse reversed in time about its peak at 3 bits
proc mirrored {a x} {
    set u [expr {$a + 3.0 - $x}]
    expr {$u < 0 ? 0.0 : [alpha $a $u]}
}

# pulse.dat of a shape, its input current scaled from the target's 40 uA
proc write_point {folder shape amplitude scale} {
    global onset_ps step_ps
    lassign [synthetic::single $shape $onset_ps $amplitude 0.002 $step_ps 30000] times output
    set start [expr {($onset_ps - 25) * 1e-12}]
    set current [lmap t $times {expr {$scale * [synthetic::rz_current $t {1} $start 0.0]}}]
    set vint [lmap t $times {expr {0.1}}]
    synthetic::write [file join $folder pulse.dat] {time vdiff iin vint} \
        [list $times $output $current $vint]
}

# Runs the post script with SIGNOFF_IPEAK_UA set, or unset for ""
proc run_point {folder ipeak} {
    global env
    set saved [array get env SIGNOFF_IPEAK_UA]
    unset -nocomplain env(SIGNOFF_IPEAK_UA)
    if {$ipeak ne ""} {
        set env(SIGNOFF_IPEAK_UA) $ipeak
    }
    set result [synthetic::post pulse_point $folder]
    unset -nocomplain env(SIGNOFF_IPEAK_UA)
    array set env $saved
    return $result
}

proc point_figures {output} {
    set figures [synthetic::figures $output]
    lmap key {r_minus r_plus ratio_error isi_pct peak_mv ts_ns} {dict get $figures $key}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test pulse_point-1.1 {h_o 5 % wide at 20 uA} -setup {
    set folder [makeDirectory point_wide]
    write_point $folder {ho_scaled 1.05} 0.03 0.5
} -body {
    lassign [run_point $folder 20] code output errors
    set r [target::ho [expr {0.5 / 1.05}]]
    set isi 0.0
    foreach k {-1 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set isi [expr {$isi + abs([target::ho [expr {$k / 1.05}]])}]
    }
    list $code [synthetic::near [list $r 1e-4 $r 1e-4 [expr {abs($r - 0.25)}] 1e-4 \
        [expr {100 * $isi}] 1e-3 30 1e-4 2.4 1e-3] \
        [point_figures $output]] $errors
} -cleanup {
    removeDirectory point_wide
} -result {0 1 {}}

test pulse_point-1.2 {two-pole pulse at 200 uA, ratio error from r+} -setup {
    set folder [makeDirectory point_alpha]
    write_point $folder {alpha 0.75} 0.2 5.0
} -body {
    lassign [run_point $folder 200] code output errors
    set r_minus [alpha 0.75 0.25]
    set r_plus  [alpha 0.75 1.25]
    list $code [synthetic::near [list $r_minus 2e-4 $r_plus 2e-4 [expr {$r_plus - 0.25}] 2e-4] \
        [lrange [point_figures $output] 0 2]] $errors
} -cleanup {
    removeDirectory point_alpha
} -result {0 1 {}}

test pulse_point-1.3 {time-mirrored two-pole pulse, ratio error from r-} -setup {
    set folder [makeDirectory point_mirrored]
    write_point $folder {mirrored 0.75} 0.01 0.125
} -body {
    lassign [run_point $folder 5] code output errors
    set r_minus [alpha 0.75 1.25]
    set r_plus  [alpha 0.75 0.25]
    list $code [synthetic::near [list $r_minus 2e-4 $r_plus 2e-4 [expr {$r_minus - 0.25}] 2e-4] \
        [lrange [point_figures $output] 0 2]] $errors
} -cleanup {
    removeDirectory point_mirrored
} -result {0 1 {}}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test pulse_point-2.1 {recorded current differs from the run's photocurrent} -setup {
    set folder [makeDirectory point_amplitude]
    write_point $folder {ho_scaled 1.0} 0.03 0.5
} -body {
    lassign [run_point $folder 40] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory point_amplitude
} -match glob -result {1 {} {post/pulse_point: pulse.dat: stimulus: input current spans * expected 0 to 4e-05 A}}

test pulse_point-2.2 {no photocurrent given} -setup {
    set folder [makeDirectory point_unset]
    write_point $folder {ho_scaled 1.0} 0.06 1.0
} -body {
    lassign [run_point $folder ""] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory point_unset
} -result {1 {} {post/pulse_point: no peak photocurrent (set SIGNOFF_IPEAK_UA in uA)}}

test pulse_point-2.3 {garbled photocurrent} -setup {
    set folder [makeDirectory point_garbled_current]
    write_point $folder {ho_scaled 1.0} 0.06 1.0
} -body {
    lassign [run_point $folder 4O] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory point_garbled_current
} -result {1 {} {post/pulse_point: peak photocurrent '4O' uA is not a positive number}}

test pulse_point-2.4 {negative photocurrent} -setup {
    set folder [makeDirectory point_negative]
    write_point $folder {ho_scaled 1.0} 0.06 1.0
} -body {
    lassign [run_point $folder -40] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory point_negative
} -result {1 {} {post/pulse_point: peak photocurrent '-40' uA is not a positive number}}

test pulse_point-2.5 {missing data file} -setup {
    set folder [makeDirectory point_missing]
} -body {
    lassign [run_point $folder 40] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory point_missing
} -match glob -result {1 {} {post/pulse_point: wave: cannot read *pulse.dat*}}

test pulse_point-2.6 {garbled data file} -setup {
    set folder [makeDirectory point_garbled]
    file copy [file join $root tests cases garbled.dat] [file join $folder pulse.dat]
} -body {
    lassign [run_point $folder 40] code output errors
    list $code $output $errors
} -cleanup {
    removeDirectory point_garbled
} -match glob -result {1 {} {post/pulse_point: wave: *pulse.dat line 3:*}}

cleanupTests
