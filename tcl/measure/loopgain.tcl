# ------------------------------------------------------------------------------
# loopgain.tcl  Unity crossings, phase margin and low-frequency corner
# ------------------------------------------------------------------------------

namespace eval loopgain {}

proc loopgain::check {frequencies args} {
    set count [llength $frequencies]
    if {$count < 2} {
        error "loopgain: needs at least 2 frequency points"
    }
    foreach column $args {
        if {[llength $column] != $count} {
            error "loopgain: columns differ in length"
        }
    }
    set previous 0.0
    foreach f $frequencies {
        if {$f <= $previous} {
            error "loopgain: frequency $f is not positive and increasing"
        }
        set previous $f
    }
}

# Phase in degrees, unwrapped continuously from the lowest frequency
proc loopgain::phase {re im} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set phases {}
    set previous {}
    foreach x $re y $im {
        set raw [expr {atan2($y, $x) * $degrees}]
        if {$previous ne ""} {
            set raw [expr {$raw - 360.0 * round(($raw - $previous) / 360.0)}]
        }
        lappend phases $raw
        set previous $raw
    }
    return $phases
}

# Closed loop = forward/(1 + T). Returns a dict: dc_gain peak_gain crossings
# margin unity, each crossing a dict of frequency phase margin rising.
proc loopgain::measure {frequencies re im} {
    check $frequencies $re $im
    set logs [lmap x $re y $im {
        set magnitude [expr {hypot($x, $y)}]
        if {$magnitude <= 0} {
            error "loopgain: loop gain is zero"
        }
        expr {log($magnitude)}
    }]

    # The unwrapped phase is anchored where |T| peaks. A band-pass loop starts
    # near +-180 degrees at its lowest frequencies, where either branch is
    # equally likely, while the peak of a negative-feedback loop lies within
    # 180 degrees of zero.
    set phases [phase $re $im]
    set highest [tcl::mathfunc::max {*}$logs]
    set top [lsearch -exact -real $logs $highest]
    set turns [expr {round([lindex $phases $top] / 360.0)}]
    set phases [lmap p $phases {expr {$p - 360.0 * $turns}}]

    set crossings {}
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set y0 [lindex $logs $i]
        set y1 [lindex $logs $i+1]
        if {($y0 >= 0) == ($y1 >= 0)} { continue }
        set fraction [expr {$y0 / ($y0 - $y1)}]
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies $i+1]
        set p0 [lindex $phases $i]
        set p1 [lindex $phases $i+1]
        set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
        # Distance from -180 degrees, taken the way the phase runs at the
        # crossing (lagging at a falling one, leading at a rising one), and
        # wrapped to (-180, 180], so a loop whose sign is turned reads negative.
        set rising [expr {$y1 > $y0}]
        set margin [expr {$rising ? 180.0 - $phase : 180.0 + $phase}]
        set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
        lappend crossings [dict create \
            frequency [expr {$f0 * ($f1 / $f0) ** $fraction}] \
            phase     $phase \
            margin    $margin \
            rising    $rising]
    }
    if {[llength $crossings] == 0} {
        error "loopgain: |T| never crosses 1 ([format %.4g [expr {exp([lindex $logs 0])}]] at the first point)"
    }

    set last [lindex $crossings end]
    set peak [expr {exp($highest)}]
    return [dict create \
        dc_gain   [expr {exp([lindex $logs 0])}] \
        peak_gain $peak \
        crossings $crossings \
        margin    [dict get $last margin] \
        unity     [dict get $last frequency]]
}

# Highest frequency below the reference where |Z| has fallen to |Z(ref)|/sqrt(2)
proc loopgain::corner {frequencies magnitudes {reference 30e6}} {
    check $frequencies $magnitudes
    set count [llength $frequencies]
    if {$reference <= [lindex $frequencies 0] || $reference > [lindex $frequencies end]} {
        error "loopgain: reference $reference Hz outside the data"
    }
    foreach z $magnitudes {
        if {$z <= 0} {
            error "loopgain: |Z| = $z is not positive"
        }
    }

    # |Z(ref)| by log interpolation
    set i [lsearch -real -sorted -bisect $frequencies $reference]
    if {$i >= $count - 1} { set i [expr {$count - 2}] }
    set fraction [expr {log($reference / [lindex $frequencies $i])
                        / log([lindex $frequencies $i+1] / [lindex $frequencies $i])}]
    set zRef [expr {[lindex $magnitudes $i] * ([lindex $magnitudes $i+1] / [lindex $magnitudes $i]) ** $fraction}]
    set level [expr {$zRef / sqrt(2.0)}]

    # walk down from the reference
    set fUpper $reference
    set zUpper $zRef
    if {[lindex $frequencies $i] == $reference} { incr i -1 }
    for {} {$i >= 0} {incr i -1} {
        set f [lindex $frequencies $i]
        set z [lindex $magnitudes $i]
        if {$z <= $level} {
            set fraction [expr {log($level / $z) / log($zUpper / $z)}]
            return [expr {$f * ($fUpper / $f) ** $fraction}]
        }
        set fUpper $f
        set zUpper $z
    }
    error [format "loopgain: |Z| stays above %.4g below %.4g Hz, no corner" $level $reference]
}

package provide skova::loopgain 1.0
