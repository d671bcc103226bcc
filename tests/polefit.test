# ------------------------------------------------------------------------------
# polefit.test  Response evaluator, figures and inputs of the pole fit
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl fit polefit.tcl]

# ==============================================================================
# Reference responses
# ==============================================================================

set pi [expr {acos(-1.0)}]

# Trapezoid response from a unit-slope ramp response given as a command
proc pulse_from_ramp {ramp t} {
    set h 0.0
    foreach {onset slope} [polefit::pulse_ramps] {
        set x [expr {$t - $onset}]
        if {$x > 0.0} { set h [expr {$h + $slope*[{*}$ramp $x]}] }
    }
    return $h
}

proc ramp_real {tau x} {
    expr {$x - $tau*(1.0 - exp(-$x/$tau))}
}

proc ramp_double {tau x} {
    expr {$x - 2.0*$tau + (2.0*$tau + $x)*exp(-$x/$tau)}
}

proc ramp_pair {w0 zeta x} {
    set wd [expr {$w0*sqrt(1.0 - $zeta*$zeta)}]
    expr {$x - 2.0*$zeta/$w0 + exp(-$zeta*$w0*$x)*(2.0*$zeta/$w0*cos($wd*$x)
        + (2.0*$zeta*$zeta - 1.0)/$wd*sin($wd*$x))}
}

# Largest error of the evaluator against a reference, relative to the peak
proc worst_error {sections ramp} {
    set lambda [polefit::response [polefit::sections_poles $sections]]
    set peak 0.0
    set worst 0.0
    foreach t {0.01 0.04 0.05 0.2 0.4 0.43 0.45 0.5 0.8 1.2 2.0 4.0} {
        set h [lindex [apply $lambda $t] 0]
        set reference [pulse_from_ramp $ramp $t]
        set peak [expr {max($peak, abs($reference))}]
        set worst [expr {max($worst, abs($h - $reference))}]
    }
    expr {$worst/$peak}
}

# RK4 integration of the cascade, one state pair per section
proc input_current {t} {
    set value 0.0
    foreach {onset slope} [polefit::pulse_ramps] {
        if {$t > $onset} { set value [expr {$value + $slope*($t - $onset)}] }
    }
    return $value
}

proc derivative {sections t state} {
    set u [input_current $t]
    set out {}
    set i 0
    foreach section $sections {
        set w0 [expr {2.0*$::pi*[lindex $section 1]}]
        if {[lindex $section 0] eq "real"} {
            set y [lindex $state $i]
            lappend out [expr {$w0*($u - $y)}]
            set u $y
            incr i
        } else {
            set q [lindex $section 2]
            set y [lindex $state $i]
            set v [lindex $state [expr {$i + 1}]]
            lappend out $v [expr {$w0*$w0*($u - $y) - $w0/$q*$v}]
            set u $y
            incr i 2
        }
    }
    return $out
}

proc integrate {sections t_end step} {
    set size [llength [polefit::sections_poles $sections]]
    set state [lrepeat $size 0.0]
    set samples {}
    set steps [expr {int(round($t_end/$step))}]
    for {set n 0} {$n < $steps} {incr n} {
        set t [expr {$n*$step}]
        set k1 [derivative $sections $t $state]
        set k2 [derivative $sections [expr {$t + 0.5*$step}] [lmap s $state k $k1 {expr {$s + 0.5*$step*$k}}]]
        set k3 [derivative $sections [expr {$t + 0.5*$step}] [lmap s $state k $k2 {expr {$s + 0.5*$step*$k}}]]
        set k4 [derivative $sections [expr {$t + $step}] [lmap s $state k $k3 {expr {$s + $step*$k}}]]
        set state [lmap s $state a $k1 b $k2 c $k3 d $k4 {
            expr {$s + $step/6.0*($a + 2.0*$b + 2.0*$c + $d)}
        }]
        if {($n + 1) % 100 == 0} {
            set last [lindex $sections end]
            set index [expr {$size - ([lindex $last 0] eq "pair" ? 2 : 1)}]
            lappend samples [expr {($n + 1)*$step}] [lindex $state $index]
        }
    }
    return $samples
}

# Target h_o(t) in ns, with its derivatives by central differences
proc target_command {t} {
    set bit [expr {$target::bit_s*1e9}]
    set step 1e-4
    set h [target::ho [expr {$t/$bit}]]
    set high [target::ho [expr {($t + $step)/$bit}]]
    set low [target::ho [expr {($t - $step)/$bit}]]
    list $h [expr {($high - $low)/(2.0*$step)}] [expr {($high - 2.0*$h + $low)/($step*$step)}]
}

set fixed {{pair 4.0 0.7} {real 3.0} {real 4.0}}
set fitted {{pair 1.3 0.85} {pair 1.3 0.85} {real 1.7} {real 0.7} {real 3.5}}

# ==============================================================================
# Response evaluator
# ==============================================================================

test response-1.1 {single real pole matches the closed form} -body {
    set tau [expr {1.0/(2.0*$pi*1.0)}]
    expr {[worst_error {{real 1.0}} [list ramp_real $tau]] < 1e-12}
} -result 1

test response-1.2 {second-order section matches the closed form} -body {
    set w0 [expr {2.0*$pi*2.0}]
    expr {[worst_error {{pair 2.0 0.8}} [list ramp_pair $w0 [expr {1.0/1.6}]]] < 1e-12}
} -result 1

test response-1.3 {equal real poles merge into an exact double pole} -body {
    set tau [expr {1.0/(2.0*$pi*1.5)}]
    list [expr {[worst_error {{real 1.5} {real 1.5}} [list ramp_double $tau]] < 1e-12}] \
        [expr {[worst_error {{pair 1.5 0.5}} [list ramp_double $tau]] < 1e-12}] \
        [expr {[worst_error {{real 1.5} {real 1.500001}} [list ramp_double $tau]] < 1e-5}]
} -result {1 1 1}

test response-1.4 {nearly equal poles either side of the merge match RK4} -body {
    set result {}
    foreach sections {
        {{real 1.5} {real 1.5013} {real 1.4987} {real 3.0}}
        {{real 1.5} {real 1.5017} {real 1.4983} {real 3.0}}
        {{pair 1.5 0.7} {pair 1.5017 0.7} {real 3.0}}
        {{pair 1.5 0.5000001} {real 3.0}}
    } {
        set lambda [polefit::response [polefit::sections_poles $sections]]
        set worst 0.0
        set peak 0.0
        foreach {t y} [integrate $sections 3.0 0.0005] {
            set peak [expr {max($peak, abs($y))}]
            set worst [expr {max($worst, abs($y - [lindex [apply $lambda $t] 0]))}]
        }
        lappend result [expr {$worst/$peak < 1e-6}]
    }
    return $result
} -result {1 1 1 1}

test response-1.5 {slope matches a difference quotient of the response} -body {
    set lambda [polefit::response [polefit::sections_poles $fixed]]
    set worst 0.0
    foreach t {0.03 0.3 0.6 1.5} {
        lassign [apply $lambda $t] h dh
        set high [lindex [apply $lambda [expr {$t + 1e-6}]] 0]
        set low [lindex [apply $lambda [expr {$t - 1e-6}]] 0]
        set worst [expr {max($worst, abs($dh - ($high - $low)/2e-6)/abs($dh))}]
    }
    expr {$worst < 1e-6}
} -result 1

test response-1.6 {whole chain matches RK4 integration of its sections} -body {
    set sections [concat $fixed $fitted]
    set lambda [polefit::response [polefit::sections_poles $sections]]
    set samples [integrate $sections 3.0 0.0005]
    set worst 0.0
    set peak 0.0
    foreach {t y} $samples {
        set peak [expr {max($peak, abs($y))}]
        set worst [expr {max($worst, abs($y - [lindex [apply $lambda $t] 0]))}]
    }
    expr {$worst/$peak < 1e-7}
} -result 1

test response-1.7 {response is zero before the pulse} -body {
    set lambda [polefit::response [polefit::sections_poles $fixed]]
    apply $lambda -0.1
} -result {0.0 0.0 0.0}

# ==============================================================================
# Figures
# ==============================================================================

test figures-1.1 {target h_o has no ISI and exact half-bit ratios} -body {
    set figures [polefit::figures target_command -1.6 1.6]
    list [expr {abs([dict get $figures t_s_ns]) < 1e-6}] \
        [expr {[dict get $figures E_td] < 1e-12}] \
        [expr {[dict get $figures E_is] < 1e-12}] \
        [format %.6f [dict get $figures r_minus]] [format %.6f [dict get $figures r_plus]]
} -result {1 1 1 0.250000 0.250000}

test figures-1.2 {sampling instant sits on the maximum} -body {
    set poles [polefit::sections_poles [concat $fixed $fitted]]
    set lambda [polefit::response $poles]
    set t_s [dict get [polefit::measure $fixed $fitted] t_s_ns]
    lassign [apply $lambda $t_s] h dh
    set early [lindex [apply $lambda [expr {$t_s - 0.001}]] 0]
    set late [lindex [apply $lambda [expr {$t_s + 0.001}]] 0]
    list [expr {abs($dh)*0.8/$h < 1e-9}] [expr {$h > $early && $h > $late}]
} -result {1 1}

test figures-1.3 {early stop of the peak search finds the full-grid peak} -body {
    set result {}

    # the second set has rounding noise ahead of the pulse
    foreach sections [list $fitted {{pair 1.536 0.645} {pair 1.421 0.720} {real 1.560} {real 1.516} {real 1.519}}] {
        set poles [polefit::sections_poles [concat $fixed $sections]]
        set command [list apply [polefit::response $poles]]
        set full [polefit::find_peak $command 0.0 6.0]
        set t_s [dict get [polefit::measure $fixed $sections] t_s_ns]
        lappend result [expr {abs($full - $t_s) < 1e-9 && $t_s > 0.5}]
    }
    return $result
} -result {1 1}

test figures-1.4 {slower fitted poles raise both half-bit ratios} -body {
    set nominal [polefit::measure $fixed $fitted 1.0]
    set slow [polefit::measure $fixed $fitted 1.05]
    set fast [polefit::measure $fixed $fitted 0.95]
    set result {}
    foreach name {r_minus r_plus} {
        lappend result [expr {[dict get $slow $name] > [dict get $nominal $name]}] \
            [expr {[dict get $fast $name] < [dict get $nominal $name]}]
    }
    return $result
} -result {1 1 1 1}

test figures-1.5 {time scaling of every pole leaves the ratios unchanged} -body {
    set all [concat $fixed $fitted]
    set nominal [polefit::measure {} $all 1.0]
    set target::pulse_fwhm_s [expr {$target::pulse_fwhm_s*1.2}]
    set target::edge_s [expr {$target::edge_s*1.2}]
    set target::bit_s [expr {$target::bit_s*1.2}]
    set scaled [polefit::measure {} $all 1.2]
    expr {abs([dict get $scaled r_plus] - [dict get $nominal r_plus]) < 1e-9
        && abs([dict get $scaled r_minus] - [dict get $nominal r_minus]) < 1e-9}
} -cleanup {
    set target::pulse_fwhm_s 0.4e-9
    set target::edge_s 50e-12
    set target::bit_s 0.8e-9
} -result 1

# ==============================================================================
# Inputs
# ==============================================================================

test input-1.1 {pair with Q above 0.9 is refused} -body {
    polefit::section_poles {pair 2.0 0.95}
} -returnCodes error -match glob -result {*Q above the limit*}

test input-1.2 {negative frequency is refused} -body {
    polefit::section_poles {real -1.0}
} -returnCodes error -match glob -result {*frequency must be positive*}

test input-1.3 {missing chain file is refused} -body {
    polefit::read_chain [file join [temporaryDirectory] missing_chain.tcl]
} -returnCodes error -match glob -result {chain file * not found}

test input-1.4 {chain file with a bad pair is refused} -setup {
    set channel [file tempfile path chain.tcl]
    puts $channel {namespace eval chain { variable sections {{rgc_input pair 4.0 1.2}} }}
    close $channel
} -body {
    polefit::read_chain $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*Q above the limit*}

test input-1.5 {project chain file reads as two sections} -body {
    set chain [polefit::read_chain [file join $polefit::root fit chain.tcl]]
    lmap entry $chain { lindex $entry 0 }
} -result {rgc_input buffer}

test input-1.6 {unknown structure is refused} -body {
    polefit::main {-structure C}
} -returnCodes error -result {structure must be A or B}

test input-1.7 {parameter map keeps poles inside the limits} -body {
    set stages [dict get $polefit::structures B]
    set ok 1
    foreach u {-7.0 -0.3 0.0 0.4 1.5707963 2.9 11.0} {
        foreach section [polefit::decode $stages [lrepeat 7 $u]] {
            set f0 [lindex $section 1]
            if {$f0 < 0.2 - 1e-12 || $f0 > 5.0 + 1e-12} { set ok 0 }
            if {[lindex $section 0] eq "pair"} {
                set q [lindex $section 2]
                if {$q < 0.5 - 1e-12 || $q > 0.9 + 1e-12} { set ok 0 }
            }
        }
    }
    return $ok
} -result 1

cleanupTests
