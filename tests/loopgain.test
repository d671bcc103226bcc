# ------------------------------------------------------------------------------
# loopgain.test  Crossings, margins and corner on analytic responses
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure loopgain.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

set pi [expr {acos(-1.0)}]
set degrees [expr {180.0 / $pi}]

proc sweep {response from to} {
    set frequencies [synthetic::decades $from $to 50]
    set re {}
    set im {}
    foreach f $frequencies {
        lassign [{*}$response [expr {2 * $::pi * $f}]] x y
        lappend re $x
        lappend im $y
    }
    return [list $frequencies $re $im]
}

# root of f(w) = 0 between a and b by bisection
proc solve {function a b} {
    set fa [{*}$function $a]
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($a * $b)}]
        set fm [{*}$function $m]
        if {($fm > 0) == ($fa > 0)} {
            set a $m
            set fa $fm
        } else {
            set b $m
        }
    }
    return [expr {sqrt($a * $b)}]
}

proc magnitude_minus_one {response w} {
    lassign [{*}$response $w] x y
    expr {hypot($x, $y) - 1.0}
}

# ------------------------------------------------------------------------------
# Integrator with one extra pole
# ------------------------------------------------------------------------------

# T = wu/s / (1 + s/p) with p = wu: |T| = 1 at w = x p, x^2 = (sqrt(5) - 1)/2
set wu [expr {2 * $pi * 50e3}]
set x  [expr {sqrt((sqrt(5.0) - 1.0) / 2.0)}]

test loopgain-1.1 {integrator margin and crossing} -body {
    set loop [loopgain::measure {*}[sweep [list synthetic::integrator $wu $wu] 1e3 1e7]]
    set crossing [lindex [dict get $loop crossings] 0]
    list [dict get $loop margin] [expr {[dict get $loop unity] / 1e3}] \
        [llength [dict get $loop crossings]] [dict get $crossing rising] \
        [dict get $loop dc_gain]
} -match near -result [list [expr {90.0 - atan($x) * $degrees}] 0.02 \
    [expr {$x * 50.0}] 0.01 1 0 0 0 [expr {50.0 / sqrt(1.0 + (1.0 / 50.0) ** 2)}] 1e-6]

# A sign error, in the circuit or in the bench, turns the loop into positive
# feedback: the margin reads 180 degrees lower, so it can never pass.
test loopgain-1.2 {inverted integrator reads as positive feedback} -body {
    lassign [sweep [list synthetic::integrator $wu $wu] 1e3 1e7] frequencies re im
    dict get [loopgain::measure $frequencies [lmap v $re {expr {-$v}}] [lmap v $im {expr {-$v}}]] margin
} -match near -result [list [expr {90.0 - atan($x) * $degrees - 180.0}] 0.02]

test loopgain-1.3 {phase unwraps past -180 degrees} -body {
    set frequencies {1 2 3 4}
    set angles {-150 -170 -190 -210}
    set re [lmap a $angles {expr {cos($a / $::degrees)}}]
    set im [lmap a $angles {expr {sin($a / $::degrees)}}]
    loopgain::phase $re $im
} -match near -result {-150 1e-9 -170 1e-9 -190 1e-9 -210 1e-9}

# ------------------------------------------------------------------------------
# Band-pass loop with two crossings
# ------------------------------------------------------------------------------

set wl [expr {2 * $pi * 1e6}]
set wh [expr {2 * $pi * 1e9}]
set bandpass [list synthetic::bandpass 3.0 $wl $wh]

proc bandpass_phase {w} {
    expr {90.0 - (atan($w / $::wl) + 2 * atan($w / $::wh)) * $::degrees}
}

test loopgain-2.1 {both crossings, margin at the last} -body {
    set loop [loopgain::measure {*}[sweep $bandpass 1e4 1e11]]
    set crossings [dict get $loop crossings]
    set figures [list [llength $crossings] [dict get $loop margin]]
    foreach crossing $crossings {
        lappend figures [expr {[dict get $crossing frequency] / 1e6}] \
            [dict get $crossing margin] [dict get $crossing rising]
    }
    set figures
} -match near -result [apply {{} {
    set low  [solve [list magnitude_minus_one $::bandpass] [expr {2 * $::pi * 1e4}] $::wh]
    set high [solve [list magnitude_minus_one $::bandpass] $::wl [expr {2 * $::pi * 1e11}]]
    list 2 0 [expr {180.0 + [bandpass_phase $high]}] 0.02 \
        [expr {$low / 2 / $::pi / 1e6}] 1e-3 [expr {180.0 - [bandpass_phase $low]}] 0.02 1 0 \
        [expr {$high / 2 / $::pi / 1e6}] 1.0 [expr {180.0 + [bandpass_phase $high]}] 0.02 0 0
}}]

# T = A x^2/(1 + x)^2 (s/wa - 1)/(s/wa + 1)/(1 + s/wh)^2, x = s/wl: the phase
# falls from 360 degrees below wa to 0 at the peak, the way the RGC loop's
# phase runs below its coupling corners
set wa [expr {$wl / 10}]
proc coupled {w} {
    set x [expr {$w / $::wl}]
    set high [list 1.0 [expr {$w / $::wh}]]
    set zero [list 1.0 $x]
    set allpass [synthetic::cdiv [list -1.0 [expr {$w / $::wa}]] [list 1.0 [expr {$w / $::wa}]]]
    set t [synthetic::cdiv [list [expr {-3.0 * $x * $x}] 0.0] [synthetic::cmul $zero $zero]]
    synthetic::cdiv [synthetic::cmul $t $allpass] [synthetic::cmul $high $high]
}

proc coupled_phase {w} {
    expr {360.0 - (2 * atan($w / $::wl) + 2 * atan($w / $::wa) + 2 * atan($w / $::wh)) * $::degrees}
}

test loopgain-2.5 {band-pass loop whose phase starts a turn away} -body {
    dict get [loopgain::measure {*}[sweep coupled 1e3 1e11]] margin
} -match near -result [apply {{} {
    set high [solve {magnitude_minus_one coupled} $::wl [expr {2 * $::pi * 1e11}]]
    list [expr {180.0 + [coupled_phase $high]}] 0.02
}}]

test loopgain-2.2 {peak gain of the band-pass loop} -body {
    dict get [loopgain::measure {*}[sweep $bandpass 1e4 1e11]] peak_gain
} -match near -result {3.0 0.01}

test loopgain-2.3 {a loop gain that never reaches 1} -body {
    loopgain::measure {*}[sweep [list synthetic::bandpass 0.5 $wl $wh] 1e4 1e11]
} -returnCodes error -match glob -result {*never crosses 1*}

test loopgain-2.4 {frequencies not increasing} -body {
    loopgain::measure {1e3 1e3 1e4} {2 1 0.5} {0 0 0}
} -returnCodes error -match glob -result {*not positive and increasing}

# ------------------------------------------------------------------------------
# Low-frequency corner
# ------------------------------------------------------------------------------

proc highpass_magnitudes {r fc from to} {
    lassign [sweep [list synthetic::highpass $r [expr {2 * $::pi * $fc}]] $from $to] frequencies re im
    list $frequencies [lmap x $re y $im {expr {hypot($x, $y)}}]
}

test loopgain-3.1 {corner of a 50 kHz high-pass} -body {
    expr {[loopgain::corner {*}[highpass_magnitudes 1e4 50e3 100 1e9] 30e6] / 1e3}
} -match near -result [apply {{} {
    set ratio [expr {30e6 / 50e3}]
    set g [expr {$ratio / sqrt(1 + $ratio ** 2) / sqrt(2.0)}]
    list [expr {50.0 * $g / sqrt(1 - $g ** 2)}] 0.05
}}]

test loopgain-3.2 {flat response has no corner} -body {
    loopgain::corner [synthetic::decades 100 1e9 10] [lrepeat 71 1e4] 30e6
} -returnCodes error -match glob -result {*no corner}

test loopgain-3.3 {reference outside the data} -body {
    loopgain::corner {1e3 1e4 1e5} {1 2 3} 30e6
} -returnCodes error -match glob -result {*outside the data}

# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

test loopgain-4.1 {loop post script figures} -setup {
    set folder [makeDirectory loop_post]
    synthetic::write_ac [file join $folder loop_gain.dat] tl [synthetic::decades 1e3 1e7 50] \
        [list synthetic::integrator $wu $wu]
    synthetic::write_ac [file join $folder zt_lf.dat] zt [synthetic::decades 100 1e9 50] \
        [list synthetic::highpass 1e4 [expr {2 * $pi * 50e3}]]
} -body {
    lassign [synthetic::post loop $folder] code output errors
    set figures [synthetic::figures $output]
    concat $code [lmap key {phase_margin_deg unity_khz corner_khz crossings crossing_1_rising} {
        dict get $figures $key
    }]
} -cleanup {
    removeDirectory loop_post
} -match near -result [list 0 0 [expr {90.0 - atan($x) * $degrees}] 0.02 [expr {$x * 50.0}] 0.01 \
    50.0 0.05 1 0 0 0]

test loopgain-4.2 {rgc post script figures} -setup {
    set folder [makeDirectory rgc_post]
    synthetic::write_ac [file join $folder rgc_loop.dat] tl [synthetic::decades 1e4 1e11 50] $bandpass
} -body {
    lassign [synthetic::post rgc $folder] code output errors
    set figures [synthetic::figures $output]
    concat $code [lmap key {crossings first_unity_mhz last_unity_mhz} {dict get $figures $key}] \
        [expr {[dict get $figures phase_margin_deg] == [dict get $figures last_margin_deg]}] \
        [expr {abs([dict get $figures first_margin_deg] - 110.0) < 1.0}]
} -cleanup {
    removeDirectory rgc_post
} -match near -result [apply {{} {
    set low  [solve [list magnitude_minus_one $::bandpass] [expr {2 * $::pi * 1e4}] $::wh]
    set high [solve [list magnitude_minus_one $::bandpass] $::wl [expr {2 * $::pi * 1e11}]]
    list 0 0 2 0 [expr {$low / 2 / $::pi / 1e6}] 1e-3 [expr {$high / 2 / $::pi / 1e6}] 1.0 1 0 1 0
}}]

test loopgain-4.3 {loop post script on a missing file} -setup {
    set folder [makeDirectory loop_missing]
    synthetic::write_ac [file join $folder loop_gain.dat] tl [synthetic::decades 1e3 1e7 50] \
        [list synthetic::integrator $wu $wu]
} -body {
    synthetic::post loop $folder
} -cleanup {
    removeDirectory loop_missing
} -match glob -result {1 {} {post/loop: wave: cannot read *zt_lf.dat*}}

test loopgain-4.4 {rgc post script on a real file} -setup {
    set folder [makeDirectory rgc_real]
    file copy [file join $root tests cases tran_ok.dat] [file join $folder rgc_loop.dat]
} -body {
    synthetic::post rgc $folder
} -cleanup {
    removeDirectory rgc_real
} -match glob -result {1 {} {post/rgc: wave: *first column is 'time', expected 'frequency'*}}

cleanupTests
