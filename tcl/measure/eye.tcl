# ------------------------------------------------------------------------------
# eye.tcl  Vertical eye opening and bit decisions over a phase scan
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. fit target.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval eye {
    variable step_s     1e-12
    variable phase_bits 4
}

# Bit k is sampled at start + k*bit + phase. Returns a dict:
# opening_pct phase low_one high_zero width_ui errors_depressed at the phase of
# the widest eye, and bit_errors phase_0v width_0v_ui for a slicer at 0 V
proc eye::measure {times output bits start bit peak zero d} {
    variable step_s
    variable phase_bits
    if {$peak <= 0} {
        error "eye: pulse amplitude $peak is not positive"
    }
    set stride [expr {int(round($bit / $step_s))}]
    if {abs($stride * $step_s - $bit) > 1e-6 * $bit} {
        error "eye: bit time $bit is not a whole number of $step_s s steps"
    }
    set phases [expr {$phase_bits * $stride + 1}]

    # offsets of ones and zeros into one sampled grid
    set ones  {}
    set zeros {}
    set k 0
    foreach value $bits {
        switch -exact -- $value {
            1       { lappend ones  [expr {$k * $stride}] }
            0       { lappend zeros [expr {$k * $stride}] }
            default { error "eye: bit $k is '$value'" }
        }
        incr k
    }
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "eye: the bit list needs both ones and zeros"
    }
    set count [expr {($k - 1) * $stride + $phases}]
    if {$start < [lindex $times 0] || $start + ($count - 1) * $step_s > [lindex $times end]} {
        error [format "eye: data cover %.6g to %.6g s, the eye needs %.6g to %.6g s" \
            [lindex $times 0] [lindex $times end] $start [expr {$start + ($count - 1) * $step_s}]]
    }
    set grid [wave::grid $times $output $start $step_s $count]

    # lowest one and highest zero at every phase
    set lows  {}
    set highs {}
    for {set p 0} {$p < $phases} {incr p} {
        set low Inf
        foreach offset $ones {
            set v [lindex $grid [expr {$offset + $p}]]
            if {$v < $low} { set low $v }
        }
        set high -Inf
        foreach offset $zeros {
            set v [lindex $grid [expr {$offset + $p}]]
            if {$v > $high} { set high $v }
        }
        lappend lows $low
        lappend highs $high
    }

    # best phase: fewest errors at the d threshold, then the largest opening
    # of the bits decided right, earliest on a tie. Ranking by the opening of
    # all bits goes astray once one bit is wrong, as every opening is negative.
    set threshold [expr {$zero + $d * $peak}]
    set best 0
    set fewest Inf
    set margin -Inf
    for {set p 0} {$p < $phases} {incr p} {
        set low  [lindex $lows $p]
        set high [lindex $highs $p]
        if {$low > $threshold && $high <= $threshold} {
            set wrong 0
        } else {
            lassign [decided $grid $ones $zeros $p $threshold] wrong low high
        }
        if {$wrong < $fewest || ($wrong == $fewest && $low - $high > $margin)} {
            set fewest $wrong
            set margin [expr {$low - $high}]
            set best   $p
        }
    }
    set opening [expr {[lindex $lows $best] - [lindex $highs $best]}]

    # The limiting amplifier slices at 0 V and its clock recovery picks its
    # own phase: fewest errors there, then the widest margin about 0 V.
    set best0 0
    set fewest Inf
    set margin -Inf
    for {set p 0} {$p < $phases} {incr p} {
        lassign [decided $grid $ones $zeros $p 0.0] wrong low high
        set clearance [expr {min($low, -$high)}]
        if {$wrong < $fewest || ($wrong == $fewest && $clearance > $margin)} {
            set fewest $wrong
            set margin $clearance
            set best0  $p
        }
    }

    return [dict create \
        opening_pct      [expr {100.0 * $opening / $peak}] \
        phase            [expr {$best * $step_s}] \
        low_one          [lindex $lows $best] \
        high_zero        [lindex $highs $best] \
        width_ui         [expr {[width $lows $highs $best $threshold] * $step_s / $bit}] \
        errors_depressed [errors $grid $ones $zeros $best $threshold] \
        bit_errors       $fewest \
        phase_0v         [expr {$best0 * $step_s}] \
        width_0v_ui      [expr {[width $lows $highs $best0 0.0] * $step_s / $bit}]]
}

# Errors at one phase, with the lowest 1 and highest 0 of the bits decided right
proc eye::decided {grid ones zeros phase threshold} {
    set wrong 0
    set low  Inf
    set high -Inf
    foreach offset $ones {
        set v [lindex $grid [expr {$offset + $phase}]]
        if {$v <= $threshold} {
            incr wrong
        } elseif {$v < $low} {
            set low $v
        }
    }
    foreach offset $zeros {
        set v [lindex $grid [expr {$offset + $phase}]]
        if {$v > $threshold} {
            incr wrong
        } elseif {$v > $high} {
            set high $v
        }
    }
    return [list $wrong $low $high]
}

# A one is decided right above the threshold, a zero at or below it
proc eye::errors {grid ones zeros phase threshold} {
    set count 0
    foreach offset $ones {
        if {[lindex $grid [expr {$offset + $phase}]] <= $threshold} { incr count }
    }
    foreach offset $zeros {
        if {[lindex $grid [expr {$offset + $phase}]] > $threshold} { incr count }
    }
    return $count
}

# Error-free phases next to the best one, in steps. The scan ends cut it short.
proc eye::width {lows highs best threshold} {
    set clean [lmap low $lows high $highs {
        expr {$low > $threshold && $high <= $threshold}
    }]
    if {![lindex $clean $best]} {
        return 0
    }
    set first $best
    while {$first > 0 && [lindex $clean $first-1]} {
        incr first -1
    }
    set last $best
    while {$last < [llength $clean] - 1 && [lindex $clean $last+1]} {
        incr last
    }
    return [expr {$last - $first + 1}]
}

package provide skova::eye 1.0
