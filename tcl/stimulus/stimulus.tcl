# ------------------------------------------------------------------------------
# stimulus.tcl  RZ PRBS7 photocurrent patterns and their checks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. fit target.tcl]
source [file join [file dirname [info script]] .. measure wave.tcl]

namespace eval stimulus {
    # eye bench pattern
    variable eye_lead_s    2e-9
    variable eye_periods   3
    variable eye_guard     16
    variable eye_measured  {127 254}

    # pulse bench
    variable pulse_start_s 10e-9

    # tolerance of the recorded input current, relative to the amplitude
    variable check_tolerance 0.02
}

# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

# x^7 + x^6 + 1, seed all ones: b(n) = b(n-6) xor b(n-7)
proc stimulus::prbs7 {} {
    set bits {1 1 1 1 1 1 1}
    for {set n 7} {$n < 127} {incr n} {
        lappend bits [expr {[lindex $bits $n-6] ^ [lindex $bits $n-7]}]
    }
    return $bits
}

# x^15 + x^14 + 1, seed all ones: b(n) = b(n-14) xor b(n-15)
proc stimulus::prbs15 {} {
    set bits [lrepeat 15 1]
    for {set n 15} {$n < 32767} {incr n} {
        lappend bits [expr {[lindex $bits $n-14] ^ [lindex $bits $n-15]}]
    }
    return $bits
}

# Three PRBS7 periods, then an isolated 1 between runs of zeros
proc stimulus::eye_pattern {} {
    variable eye_lead_s
    variable eye_periods
    variable eye_guard
    variable eye_measured
    set prbs [prbs7]
    set bits {}
    for {set period 0} {$period < $eye_periods} {incr period} {
        lappend bits {*}$prbs
    }
    set isolated [expr {[llength $bits] + $eye_guard}]
    lappend bits {*}[lrepeat $eye_guard 0] 1 {*}[lrepeat $eye_guard 0]
    return [dict create \
        bits      $bits \
        start     $eye_lead_s \
        mean      [mean $prbs] \
        first     [lindex $eye_measured 0] \
        count     [lindex $eye_measured 1] \
        isolated  $isolated]
}

proc stimulus::pulse_pattern {} {
    variable pulse_start_s
    return [dict create bits {1} start $pulse_start_s mean 0.0 isolated 0]
}

# Mean current of an RZ pattern, one period of the bit list
proc stimulus::mean {bits} {
    set ones [llength [lsearch -all -exact $bits 1]]
    return [expr {$ones * $target::amplitude_a * $target::pulse_fwhm_s
                  / ([llength $bits] * $target::bit_s)}]
}

# ------------------------------------------------------------------------------
# PWL of the zero-mean part
# ------------------------------------------------------------------------------

# Flat list t i t i ... of the pattern minus mean. It starts at 0 at time 0
# and ramps to -mean over one edge just before the first bit, so a DC source
# at the mean plus this PWL holds the input at the mean until the bits start.
proc stimulus::pwl {bits start mean} {
    set bit  $target::bit_s
    set edge $target::edge_s
    set fall $target::pulse_fwhm_s
    set high [expr {$target::amplitude_a - $mean}]
    set low  [expr {0.0 - $mean}]
    if {$start < $edge} {
        error "stimulus: start $start leaves no room for the edge"
    }

    set points [list 0.0 0.0]
    if {$start > $edge} {
        lappend points [expr {$start - $edge}] 0.0
    }
    lappend points $start $low

    set k 0
    foreach value $bits {
        if {$value ni {0 1}} {
            error "stimulus: bit $k is '$value'"
        }
        if {$value == 1} {
            set rise [expr {$start + $k * $bit}]
            if {$k > 0} {
                lappend points $rise $low
            }
            lappend points \
                [expr {$rise + $edge}]         $high \
                [expr {$rise + $fall}]         $high \
                [expr {$rise + $fall + $edge}] $low
        }
        incr k
    }
    return $points
}

# Mean of a PWL over [a, b]; it holds its last value, as in ngspice
proc stimulus::pwl_mean {points a b} {
    set times  [lmap {t i} $points {set t}]
    set values [lmap {t i} $points {set i}]
    if {$b > [lindex $times end]} {
        lappend times $b
        lappend values [lindex $values end]
    }
    return [wave::mean $times $values $a $b]
}

# ------------------------------------------------------------------------------
# Checks of the recorded input current
# ------------------------------------------------------------------------------

# Samples every bit at its pulse centre and compares with the pattern
proc stimulus::check {times current bits start} {
    variable check_tolerance
    set amplitude $target::amplitude_a
    set limit     [expr {$check_tolerance * $amplitude}]
    set centre    [expr {0.5 * ($target::pulse_fwhm_s + $target::edge_s)}]
    set k 0
    foreach value $bits {
        set t [expr {$start + $k * $target::bit_s + $centre}]
        set sample [wave::at $times $current $t]
        if {abs($sample - $value * $amplitude) > $limit} {
            error [format "stimulus: input current %.4g A at bit %d (t = %.6g s), pattern bit is %d" \
                $sample $k $t $value]
        }
        incr k
    }
}

# One RZ pulse and nothing else: returns its 50 % rising crossing
proc stimulus::check_single {times current} {
    variable check_tolerance
    set amplitude $target::amplitude_a
    set limit     [expr {$check_tolerance * $amplitude}]
    set level     [expr {0.5 * $amplitude}]
    set crossings {}
    set low  Inf
    set high -Inf
    set tPrevious {}
    foreach t $times i $current {
        if {$i < $low}  { set low $i }
        if {$i > $high} { set high $i }
        if {$tPrevious ne "" && ($iPrevious < $level) != ($i < $level)} {
            set tCross [expr {$tPrevious + ($level - $iPrevious) * ($t - $tPrevious) / ($i - $iPrevious)}]
            lappend crossings $tCross [expr {$i > $iPrevious}]
        }
        set tPrevious $t
        set iPrevious $i
    }
    if {abs($high - $amplitude) > $limit || abs($low) > $limit} {
        error [format "stimulus: input current spans %.4g to %.4g A, expected 0 to %.4g A" \
            $low $high $amplitude]
    }
    if {[llength $crossings] != 4 || [lindex $crossings 1] != 1} {
        error "stimulus: input current is not one pulse ([expr {[llength $crossings] / 2}] crossings of half amplitude)"
    }
    set width [expr {[lindex $crossings 2] - [lindex $crossings 0]}]
    if {abs($width - $target::pulse_fwhm_s) > 2e-12} {
        error [format "stimulus: input pulse is %.4g s wide at half amplitude, expected %.4g s" \
            $width $target::pulse_fwhm_s]
    }
    return [lindex $crossings 0]
}

# ------------------------------------------------------------------------------
# Include file
# ------------------------------------------------------------------------------

proc stimulus::subckt {name points mean notes} {
    set text {}
    lappend text "* mean_a = [format %.12g $mean]"
    foreach note $notes {
        lappend text "* $note"
    }
    lappend text "" ".subckt $name p n" "I1 p n PWL("
    set line "+"
    set pairs 0
    foreach {t i} $points {
        append line [format " %.12g %.12g" $t $i]
        if {[incr pairs] == 4} {
            lappend text $line
            set line "+"
            set pairs 0
        }
    }
    if {$pairs > 0} {
        lappend text $line
    }
    lappend text "+ )" ".ends $name"
    return [join $text "\n"]
}

package provide skova::stimulus 1.0
