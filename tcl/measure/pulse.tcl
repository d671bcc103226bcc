# ------------------------------------------------------------------------------
# pulse.tcl  Sampled pulse figures, cursors, ratios and cost
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. fit target.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] polemeas.tcl]

namespace eval pulse {
    variable step_s      1e-12
    variable zero_bits   8
    variable search_bits 4
    variable tail_bits   15.5
    variable fit_s       10e-12
}

# First rising crossing of half the peak input current, at or after a time
proc pulse::onset {times current {after ""}} {
    if {$after eq ""} {
        set after [lindex $times 0]
    }
    set first [lsearch -real -sorted -bisect $times $after]
    if {$first < 0} { set first 0 }
    set peak -Inf
    foreach i [lrange $current $first end] {
        if {$i > $peak} { set peak $i }
    }
    if {$peak <= 0} {
        error "pulse: input current has no positive peak after $after s"
    }
    set level [expr {0.5 * $peak}]
    for {set k [expr {$first + 1}]} {$k < [llength $times]} {incr k} {
        set i0 [lindex $current $k-1]
        set i1 [lindex $current $k]
        if {$i0 < $level && $i1 >= $level} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            return [expr {$t0 + ($level - $i0) * ($t1 - $t0) / ($i1 - $i0)}]
        }
    }
    error "pulse: input current never rises through half its peak after $after s"
}

# ------------------------------------------------------------------------------
# One pulse
# ------------------------------------------------------------------------------

proc pulse::cover {times from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "pulse: data cover %.6g to %.6g s, the pulse needs %.6g to %.6g s" \
            [lindex $times 0] [lindex $times end] $from $to]
    }
}

# The peak is flat, so its time is taken from a least-squares parabola through
# the simulated points within fit_s of the highest one, not from the grid.
# Returns the vertex time and value.
proc pulse::vertex {times output from to} {
    variable fit_s
    set first [lsearch -real -sorted -bisect $times $from]
    if {$first < 0} { set first 0 }
    set top -1
    set high -Inf
    for {set k $first} {$k < [llength $times] && [lindex $times $k] <= $to} {incr k} {
        if {[lindex $output $k] > $high} {
            set high [lindex $output $k]
            set top $k
        }
    }
    if {$top < 0} {
        error "pulse: no simulated point between $from and $to s"
    }
    set centre [lindex $times $top]

    # normal equations of y = a + b u + c u^2, u in units of fit_s
    lassign {0 0 0 0 0 0 0 0} n s1 s2 s3 s4 y0 y1 y2
    foreach t $times y $output {
        set u [expr {($t - $centre) / $fit_s}]
        if {abs($u) > 1.0} { continue }
        incr n
        set s1 [expr {$s1 + $u}]
        set s2 [expr {$s2 + $u ** 2}]
        set s3 [expr {$s3 + $u ** 3}]
        set s4 [expr {$s4 + $u ** 4}]
        set y0 [expr {$y0 + $y}]
        set y1 [expr {$y1 + $y * $u}]
        set y2 [expr {$y2 + $y * $u ** 2}]
    }
    if {$n < 3} {
        error "pulse: $n simulated points near the peak, a parabola needs 3"
    }
    set rows [list [list $n $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    if {[catch {polemeas::solve $rows [list $y0 $y1 $y2]} coefficients]} {
        error "pulse: the points near the peak do not fix a parabola"
    }
    lassign $coefficients a b c
    if {$c >= 0} {
        error "pulse: the output has no maximum near [format %.6g $centre] s"
    }
    set u [expr {-$b / (2.0 * $c)}]
    if {abs($u) > 1.0} {
        error "pulse: the peak parabola's vertex lies outside the points fitted"
    }
    return [list [expr {$centre + $u * $fit_s}] [expr {$a + $b * $u + $c * $u ** 2}]]
}

proc pulse::h {times output zero t} {
    return [expr {[wave::at $times $output $t] - $zero}]
}

# Returns a dict: t0 zero ts peak cursors r_minus r_plus isi_pct e e_is e_td e_zs
proc pulse::measure {times output t0} {
    variable step_s
    variable zero_bits
    variable search_bits
    variable tail_bits
    set bit $target::bit_s
    set d   $target::d

    # coverage before the search
    set from   [expr {$t0 - $zero_bits * $bit}]
    set search [expr {int(round($search_bits * $bit / $step_s))}]
    cover $times $from [expr {$t0 + $search * $step_s}]

    # zero level and sampling instant
    set zero [wave::mean $times $output $from $t0]
    set samples [wave::grid $times $output $t0 $step_s [expr {$search + 1}]]
    set dip [tcl::mathfunc::min {*}$samples]
    lassign [vertex $times $output $t0 [expr {$t0 + $search * $step_s}]] ts peak
    set peak [expr {$peak - $zero}]
    set dip  [expr {$dip - $zero}]

    # A negated pulse still has a small positive lobe, so the main excursion
    # must be the positive one.
    if {$peak <= 0 || -$dip > $peak} {
        error [format "pulse: h(ts) = %.4g V against a dip of %.4g V, the pulse has the wrong sign" \
            $peak $dip]
    }
    cover $times $from [expr {$ts + $tail_bits * $bit}]

    # cursors and half-bit ratios
    set cursors {}
    set isi  0.0
    set e_is 0.0
    foreach k $target::isi_cursors {
        set value [h $times $output $zero [expr {$ts + $k * $bit}]]
        lappend cursors $k $value
        set isi  [expr {$isi + abs($value)}]
        set e_is [expr {$e_is + ($value / $peak) ** 2}]
    }
    set r_minus [expr {[h $times $output $zero [expr {$ts - 0.5 * $bit}]] / $peak}]
    set r_plus  [expr {[h $times $output $zero [expr {$ts + 0.5 * $bit}]] / $peak}]
    set e_td    [expr {($r_minus - $d) ** 2 + ($r_plus - $d) ** 2}]

    # slopes at the cursors
    set e_zs 0.0
    foreach k $target::zs_cursors {
        set t [expr {$ts + $k * $bit}]
        set later   [wave::at $times $output [expr {$t + $step_s}]]
        set earlier [wave::at $times $output [expr {$t - $step_s}]]
        set slope   [expr {($later - $earlier) / (2 * $step_s)}]
        set e_zs [expr {$e_zs + ($bit * $slope / $peak) ** 2}]
    }

    set e [expr {$target::w_is * $e_is + $target::w_td * $e_td + $target::w_zs * $e_zs}]
    return [dict create t0 $t0 zero $zero ts $ts peak $peak cursors $cursors \
        r_minus $r_minus r_plus $r_plus isi_pct [expr {100.0 * $isi / $peak}] \
        e $e e_is $e_is e_td $e_td e_zs $e_zs]
}

# ------------------------------------------------------------------------------
# Across Cpd
# ------------------------------------------------------------------------------

# Each result is a pulse::measure dict with a key cpd added. Ties keep the first.
proc pulse::summary {results} {
    if {[llength $results] == 0} {
        error "pulse: no results to summarise"
    }
    set d $target::d
    set worst [dict create ratio_error -1 isi_pct -1 e -1]
    set cpd   [dict create]
    set range [dict create]
    foreach result $results {
        set name [dict get $result cpd]
        set ratio_error [expr {max(abs([dict get $result r_minus] - $d),
                                   abs([dict get $result r_plus] - $d))}]
        foreach key {ratio_error isi_pct e} value [list $ratio_error \
                [dict get $result isi_pct] [dict get $result e]] {
            if {$value > [dict get $worst $key]} {
                dict set worst $key $value
                dict set cpd $key $name
            }
        }
        foreach key {r_minus r_plus} {
            set value [dict get $result $key]
            if {![dict exists $range $key]} {
                dict set range $key [list $value $value]
            }
            lassign [dict get $range $key] low high
            dict set range $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        }
    }
    set spread 0.0
    foreach key {r_minus r_plus} {
        lassign [dict get $range $key] low high
        set spread [expr {max($spread, $high - $low)}]
    }
    return [dict create \
        ratio_error     [dict get $worst ratio_error] \
        ratio_error_cpd [dict get $cpd ratio_error] \
        ratio_spread    $spread \
        isi_pct         [dict get $worst isi_pct] \
        isi_pct_cpd     [dict get $cpd isi_pct] \
        e               [dict get $worst e] \
        e_cpd           [dict get $cpd e]]
}

package provide skova::pulse 1.0
