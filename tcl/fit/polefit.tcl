# ------------------------------------------------------------------------------
# polefit.tcl  Minimax pole fit of the shaping network
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require math
package require math::complexnumbers

source [file join [file dirname [file normalize [info script]]] target.tcl]

namespace eval polefit {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # pole limits of the shaping stages
    variable fmin_ghz 0.2
    variable fmax_ghz 5.0
    variable qmin     0.5
    variable qmax     0.9

    # fitted time constants scale by k at the locked corners
    variable corners {
        ff_cold  0.928
        tt       1.000
        ss_cold  1.048
        ss_hot   1.070
    }

    # stage structures
    variable structures {
        A {{shaper1 pair} {shaper2 pair} {shaper3 pair} {gain real}}
        B {{rgc real} {shaper1 pair} {shaper2 pair} {gain real} {gain real}}
    }

    # optimiser settings
    variable seed           1
    variable random_starts  11
    variable iterations     400
    variable polish_rounds  3
    variable polish_iters   300

    # Poles closer than this (relative) are merged at their mean into one
    # multiple pole, because residues of nearly equal poles cancel and lose
    # precision. The merge moves the response only in second order.
    variable merge_tol 1e-3

    # peak search
    variable grid_ns    0.025
    variable newton_max 60

    variable pi [expr {acos(-1.0)}]
}

# ==============================================================================
# Complex helpers
# ==============================================================================

interp alias {} polefit::cmul      {} ::math::complexnumbers::*
interp alias {} polefit::cdiv      {} ::math::complexnumbers::/
interp alias {} polefit::cadd      {} ::math::complexnumbers::+
interp alias {} polefit::csub      {} ::math::complexnumbers::-
interp alias {} polefit::cexp      {} ::math::complexnumbers::exp
interp alias {} polefit::cabs      {} ::math::complexnumbers::mod
interp alias {} polefit::factorial {} ::math::factorial

proc polefit::cscale {x s} {
    cmul $x [list $s 0.0]
}

# Integer powers by products: the library's pow goes through log and exp, which rounds.
proc polefit::cpow {x n} {
    set r {1.0 0.0}
    for {set i 0} {$i < $n} {incr i} { set r [cmul $r $x] }
    return $r
}

# ==============================================================================
# Sections and poles
# ==============================================================================

# Section forms: {real f0_ghz} or {pair f0_ghz q}. Poles are in rad/ns.
proc polefit::check_section {section} {
    variable qmax
    set kind [lindex $section 0]
    set f0 [lindex $section 1]
    if {![string is double -strict $f0]} {
        error "section {$section}: frequency is not a number"
    }
    if {$f0 <= 0.0} {
        error "section {$section}: frequency must be positive"
    }
    switch -- $kind {
        real {
            if {[llength $section] != 2} { error "section {$section}: real takes one value" }
        }
        pair {
            if {[llength $section] != 3} { error "section {$section}: pair takes f0 and Q" }
            set q [lindex $section 2]
            if {![string is double -strict $q] || $q <= 0.0} {
                error "section {$section}: Q must be a positive number"
            }
            if {$q > $qmax + 1e-12} {
                error "section {$section}: Q above the limit of $qmax"
            }
        }
        default { error "section {$section}: unknown kind \"$kind\"" }
    }
}

proc polefit::section_poles {section} {
    variable pi
    check_section $section
    set w0 [expr {2.0*$pi*[lindex $section 1]}]
    if {[lindex $section 0] eq "real"} {
        return [list [list [expr {-$w0}] 0.0]]
    }
    set q [lindex $section 2]
    set sigma [expr {$w0/(2.0*$q)}]
    set disc [expr {1.0 - 1.0/(4.0*$q*$q)}]
    if {$disc >= 0.0} {
        set wd [expr {$w0*sqrt($disc)}]
        return [list [list [expr {-$sigma}] $wd] [list [expr {-$sigma}] [expr {-$wd}]]]
    }
    set spread [expr {$w0*sqrt(-$disc)}]
    return [list [list [expr {-$sigma + $spread}] 0.0] [list [expr {-$sigma - $spread}] 0.0]]
}

proc polefit::sections_poles {sections} {
    set poles {}
    foreach section $sections { lappend poles {*}[section_poles $section] }
    return $poles
}

# Fitted time constants scale by k, so their frequencies divide by k
proc polefit::scale_sections {sections k} {
    set out {}
    foreach section $sections {
        lset section 1 [expr {[lindex $section 1]/$k}]
        lappend out $section
    }
    return $out
}

# ==============================================================================
# Input pulse
# ==============================================================================

# The RZ pulse is a sum of four ramps, as {onset_ns slope_per_ns} pairs
proc polefit::pulse_ramps {} {
    set amplitude $target::amplitude_a
    set edge [expr {$target::edge_s*1e9}]
    set width [expr {$target::pulse_fwhm_s*1e9}]
    if {$width < $edge} { error "pulse shorter than its edges" }
    set slope [expr {$amplitude/$edge}]
    list 0.0 $slope \
        $edge [expr {-$slope}] \
        $width [expr {-$slope}] \
        [expr {$width + $edge}] $slope
}

# ==============================================================================
# Exact pulse response
# ==============================================================================

# Groups poles into clusters {centre multiplicity} in the upper half plane
proc polefit::cluster_poles {poles} {
    variable merge_tol
    set upper {}
    set lower 0
    foreach p $poles {
        lassign $p re im
        if {$re >= 0.0} { error "pole {$p} is not in the left half plane" }
        set near_real [expr {2.0*abs($im) <= $merge_tol*[cabs $p]}]
        if {$im < 0.0} {
            if {!$near_real} { incr lower }
            continue
        }
        if {$im > 0.0 && $near_real} {
            lappend upper [list $re 0.0] [list $re 0.0]
            continue
        }
        lappend upper $p
    }
    set complex 0
    foreach p $upper { if {[lindex $p 1] > 0.0} { incr complex } }
    if {$complex != $lower} { error "complex poles must come in conjugate pairs" }

    set clusters {}
    foreach p $upper {
        set placed 0
        for {set i 0} {$i < [llength $clusters]} {incr i} {
            lassign [lindex $clusters $i] centre count
            if {[cabs [csub $p $centre]] <= $merge_tol*[cabs $centre]} {
                set sum [cadd [cscale $centre $count] $p]
                incr count
                set centre [cscale $sum [expr {1.0/$count}]]
                if {[lindex $p 1] == 0.0} { lset centre 1 0.0 }
                lset clusters $i [list $centre $count]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend clusters [list $p 1] }
    }
    return $clusters
}

# Partial fractions of H(s)/s^2 for unity DC gain. Returns, per upper cluster,
# {centre multiplicity {c_1 .. c_m}} for terms c_j/(s - centre)^j.
proc polefit::ramp_residues {poles} {
    set upper [cluster_poles $poles]
    set all {}
    set gain {1.0 0.0}
    foreach cluster $upper {
        lassign $cluster centre count
        lappend all $cluster
        set gain [cmul $gain [cpow [cscale $centre -1.0] $count]]
        if {[lindex $centre 1] > 0.0} {
            set conj [list [lindex $centre 0] [expr {-[lindex $centre 1]}]]
            lappend all [list $conj $count]
            set gain [cmul $gain [cpow [cscale $conj -1.0] $count]]
        }
    }
    set gain [list [lindex $gain 0] 0.0]
    set upper [linsert $upper 0 {{0.0 0.0} 2}]
    set all [linsert $all 0 {{0.0 0.0} 2}]

    set result {}
    foreach cluster $upper {
        lassign $cluster q m

        # G(s) = gain / prod (s - r)^m_r over the other clusters
        set value $gain
        set others {}
        foreach other $all {
            lassign $other r mr
            if {$r eq $q && $mr == $m} { continue }
            set diff [csub $q $r]
            set value [cdiv $value [cpow $diff $mr]]
            lappend others $diff $mr
        }

        # derivatives of G from G' = G L, L = -sum m_r/(s - r)
        set derivs [list $value]
        set logd {}
        for {set n 0} {$n < $m - 1} {incr n} {
            set term {0.0 0.0}
            set sign [expr {($n % 2) ? -1.0 : 1.0}]
            foreach {diff mr} $others {
                set t [cdiv [list [expr {-$mr*$sign*[factorial $n]}] 0.0] [cpow $diff [expr {$n + 1}]]]
                set term [cadd $term $t]
            }
            lappend logd $term
            set next {0.0 0.0}
            for {set i 0} {$i <= $n} {incr i} {
                set binom [math::choose $n $i]
                set next [cadd $next [cscale [cmul [lindex $derivs $i] [lindex $logd [expr {$n - $i}]]] $binom]]
            }
            lappend derivs $next
        }
        set coeffs {}
        for {set j 1} {$j <= $m} {incr j} {
            set l [expr {$m - $j}]
            lappend coeffs [cscale [lindex $derivs $l] [expr {1.0/[factorial $l]}]]
        }
        lappend result [list $q $m $coeffs]
    }
    return $result
}

# Horner form of a real polynomial in variable x, as expr text
proc polefit::horner {coeffs x} {
    set text ""
    for {set i [expr {[llength $coeffs] - 1}]} {$i >= 0} {incr i -1} {
        set c [format %.17g [lindex $coeffs $i]]
        if {$text eq ""} {
            set text $c
        } else {
            set text "$c+$x*($text)"
        }
    }
    return "($text)"
}

# Derivative of e^{qx} P(x): coefficients of q P + P'
proc polefit::poly_derivative {q poly} {
    set n [llength $poly]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set c [cmul $q [lindex $poly $i]]
        if {$i + 1 < $n} {
            set c [cadd $c [cscale [lindex $poly [expr {$i + 1}]] [expr {$i + 1.0}]]]
        }
        lappend out $c
    }
    return $out
}

# expr text adding w Re(e^{qx} P(x)) and its two derivatives to h, dh, ddh,
# each times the variable named by scale when one is given
proc polefit::term_code {q poly weight x {scale ""}} {
    lassign $q a b
    set polys [list $poly]
    lappend polys [poly_derivative $q [lindex $polys 0]]
    lappend polys [poly_derivative $q [lindex $polys 1]]
    set a [format %.17g $a]
    set b [format %.17g $b]
    set code "set e \[expr {exp($a*\$$x)}\]\n"
    if {$b != 0.0} {
        append code "set c \[expr {cos($b*\$$x)}\]\n"
        append code "set s \[expr {sin($b*\$$x)}\]\n"
    }
    foreach name {h dh ddh} p $polys {
        set re {}
        set im {}
        foreach c $p {
            lappend re [expr {$weight*[lindex $c 0]}]
            lappend im [expr {$weight*[lindex $c 1]}]
        }
        if {$b != 0.0} {
            set body "[horner $re \$$x]*\$c-[horner $im \$$x]*\$s"
        } else {
            set body "[horner $re \$$x]"
        }
        set factor [expr {$scale eq "" ? "\$e" : "\$e*\$$scale"}]
        append code "set $name \[expr {\$$name+$factor*($body)}\]\n"
    }
    return $code
}

# Builds the pulse response of the all-pole network as a lambda returning
# {h dh/dt d2h/dt2} at t in ns. Response is exact: each input ramp gives a
# closed-form partial-fraction sum, and after the last ramp onset the four
# sums are folded into one.
proc polefit::response {poles} {
    set residues [ramp_residues $poles]
    set ramps [pulse_ramps]
    set last [lindex $ramps end-1]

    set tail ""
    set early ""
    foreach entry $residues {
        lassign $entry q m coeffs
        set weight [expr {[lindex $q 1] > 0.0 ? 2.0 : 1.0}]

        # ramp response polynomial, c_{i+1}/i! at x^i
        set ramp_poly {}
        for {set i 0} {$i < $m} {incr i} {
            lappend ramp_poly [cscale [lindex $coeffs $i] [expr {1.0/[factorial $i]}]]
        }

        # folded polynomial after the last onset
        set folded {}
        for {set i 0} {$i < $m} {incr i} { lappend folded {0.0 0.0} }
        foreach {onset slope} $ramps {
            set shift [cexp [cscale $q [expr {-$onset}]]]
            for {set i 0} {$i < $m} {incr i} {
                set sum {0.0 0.0}
                for {set j [expr {$i + 1}]} {$j <= $m} {incr j} {
                    set power [expr {$j - 1 - $i}]
                    set scale [expr {$slope*pow(-$onset, $power)/([factorial $i]*[factorial $power])}]
                    set sum [cadd $sum [cscale [lindex $coeffs [expr {$j - 1}]] $scale]]
                }
                lset folded $i [cadd [lindex $folded $i] [cmul $shift $sum]]
            }
        }
        append tail [term_code $q $folded $weight t]
        dict set early $q [list $ramp_poly $weight]
    }

    set body "set h 0.0\nset dh 0.0\nset ddh 0.0\n"
    append body "if {\$t >= [format %.17g $last]} {\n$tail} else {\n"
    append body "foreach {onset slope} {$ramps} {\n"
    append body "if {\$t <= \$onset} break\n"
    append body "set x \[expr {\$t - \$onset}\]\n"
    dict for {q entry} $early {
        lassign $entry ramp_poly weight
        append body [term_code $q $ramp_poly $weight x slope]
    }
    append body "}\n}\nlist \$h \$dh \$ddh\n"
    return [list t $body]
}

# Elmore delay in ns, used to bound the peak search
proc polefit::elmore_ns {poles} {
    set sum 0.0
    foreach p $poles {
        lassign $p re im
        set sum [expr {$sum - $re/($re*$re + $im*$im)}]
    }
    return $sum
}

# ==============================================================================
# Figures of the pulse response
# ==============================================================================

# Time of the maximum: coarse grid, then Newton on h' kept inside the
# bracket. Past t_stop the grid ends once the pulse has fallen to a quarter
# of its largest value. That is safe only for a single-lobed pulse, and
# t_stop must lie beyond the rounding noise before the pulse rises.
proc polefit::find_peak {command t_lo t_hi {t_stop Inf}} {
    variable grid_ns
    variable newton_max
    set best_t $t_lo
    set best_h -Inf
    set steps [expr {int(ceil(($t_hi - $t_lo)/$grid_ns))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$t_lo + $i*$grid_ns}]
        set h [lindex [{*}$command $t] 0]
        if {$h > $best_h} {
            set best_h $h
            set best_t $t
        } elseif {$t > $t_stop && $h < 0.25*$best_h} {
            break
        }
    }
    if {$best_h <= 0.0} { error "pulse response has no positive peak" }

    set lo [expr {$best_t - $grid_ns}]
    set hi [expr {$best_t + $grid_ns}]
    set t $best_t
    for {set i 0} {$i < $newton_max} {incr i} {
        lassign [{*}$command $t] h dh ddh
        if {$dh > 0.0} { set lo $t } else { set hi $t }
        if {$ddh < 0.0} {
            set next [expr {$t - $dh/$ddh}]
        } else {
            set next [expr {0.5*($lo + $hi)}]
        }
        if {$next <= $lo || $next >= $hi} { set next [expr {0.5*($lo + $hi)}] }
        if {abs($next - $t) < 1e-13 || $hi - $lo < 1e-13} {
            set t $next
            break
        }
        set t $next
    }
    return $t
}

# All figures for a response given as a command prefix returning
# {h dh ddh} at t in ns
proc polefit::figures {command t_lo t_hi {t_stop Inf}} {
    set bit [expr {$target::bit_s*1e9}]
    set d $target::d
    set t_s [find_peak $command $t_lo $t_hi $t_stop]
    set peak [lindex [{*}$command $t_s] 0]

    set r_minus [expr {[lindex [{*}$command [expr {$t_s - 0.5*$bit}]] 0]/$peak}]
    set r_plus  [expr {[lindex [{*}$command [expr {$t_s + 0.5*$bit}]] 0]/$peak}]
    set e_td [expr {($r_minus - $d)**2 + ($r_plus - $d)**2}]

    set e_is 0.0
    set isi 0.0
    foreach k $target::isi_cursors {
        set ratio [expr {[lindex [{*}$command [expr {$t_s + $k*$bit}]] 0]/$peak}]
        set e_is [expr {$e_is + $ratio*$ratio}]
        set isi [expr {$isi + abs($ratio)}]
    }

    set e_zs 0.0
    foreach k $target::zs_cursors {
        set slope [expr {$bit*[lindex [{*}$command [expr {$t_s + $k*$bit}]] 1]/$peak}]
        set e_zs [expr {$e_zs + $slope*$slope}]
    }

    set cost [expr {$target::w_is*$e_is + $target::w_td*$e_td + $target::w_zs*$e_zs}]
    set error [expr {max(abs($r_minus - $d), abs($r_plus - $d))}]
    dict create E $cost E_is $e_is E_td $e_td E_zs $e_zs \
        r_minus $r_minus r_plus $r_plus ratio_error $error \
        isi_pct [expr {100.0*$isi}] t_s_ns $t_s
}

# Figures of the chain (fixed sections) with the fitted sections scaled by k
proc polefit::measure {fixed fitted {k 1.0}} {
    set poles [sections_poles [concat $fixed [scale_sections $fitted $k]]]
    set lambda [response $poles]
    set elmore [elmore_ns $poles]
    set t_stop [expr {[lindex [pulse_ramps] end-1] + $elmore}]
    set t_hi [expr {$t_stop + 3.0*$elmore + 0.4}]
    figures [list apply $lambda] 0.0 $t_hi $t_stop
}

# ==============================================================================
# Chain file
# ==============================================================================

proc polefit::read_chain {path} {
    if {![file readable $path]} { error "chain file $path not found" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sandbox [interp create -safe]
    try {
        $sandbox eval $text
        set sections [$sandbox eval {set chain::sections}]
    } on error message {
        error "chain file $path: $message"
    } finally {
        interp delete $sandbox
    }
    if {[llength $sections] == 0} { error "chain file $path lists no sections" }
    set out {}
    foreach entry $sections {
        set section [lrange $entry 1 end]
        check_section $section
        lappend out [list [lindex $entry 0] $section]
    }
    return $out
}

# ==============================================================================
# Parametrisation
# ==============================================================================

# Bounded maps: sin^2 reaches both limits at finite u, so the optimiser
# can sit on a bound such as Q = 0.9
proc polefit::unit {u} {
    set s [expr {sin($u)}]
    expr {$s*$s}
}

proc polefit::decode {stages u} {
    variable fmin_ghz
    variable fmax_ghz
    variable qmin
    variable qmax
    set span [expr {log($fmax_ghz/$fmin_ghz)}]
    set sections {}
    set i 0
    foreach stage $stages {
        set f0 [expr {$fmin_ghz*exp($span*[unit [lindex $u $i]])}]
        incr i
        if {[lindex $stage 1] eq "pair"} {
            set q [expr {$qmin + ($qmax - $qmin)*[unit [lindex $u $i]]}]
            incr i
            lappend sections [list pair $f0 $q]
        } else {
            lappend sections [list real $f0]
        }
    }
    return $sections
}

proc polefit::parameter_count {stages} {
    set n 0
    foreach stage $stages {
        incr n [expr {[lindex $stage 1] eq "pair" ? 2 : 1}]
    }
    return $n
}

# ==============================================================================
# Cost and optimiser
# ==============================================================================

proc polefit::worst_cost {fixed stages u} {
    variable corners
    set fitted [decode $stages $u]
    set worst 0.0
    foreach {name k} $corners {
        set cost [dict get [measure $fixed $fitted $k] E]
        if {$cost > $worst} { set worst $cost }
    }
    return $worst
}

# Park-Miller generator, so the starts do not depend on the Tcl build
proc polefit::random {stateVar} {
    upvar 1 $stateVar state
    set state [expr {($state*48271) % 2147483647}]
    expr {double($state)/2147483647.0}
}

# Not math::optimize::nelderMead: its other shrink and expansion rules end in a worse minimum.
proc polefit::nelder_mead {function start step iterations} {
    set n [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $vertex $i] + $step}]
        lappend simplex $vertex
    }
    set values {}
    foreach vertex $simplex { lappend values [{*}$function $vertex] }

    for {set iter 0} {$iter < $iterations} {incr iter} {
        # order vertices, best first
        set order [lsort -real -indices $values]
        set sorted {}
        set sorted_values {}
        foreach i $order {
            lappend sorted [lindex $simplex $i]
            lappend sorted_values [lindex $values $i]
        }
        set simplex $sorted
        set values $sorted_values

        set centroid {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            for {set i 0} {$i < $n} {incr i} {
                set sum [expr {$sum + [lindex $simplex $i $j]}]
            }
            lappend centroid [expr {$sum/$n}]
        }
        set worst [lindex $simplex end]
        set f_best [lindex $values 0]
        set f_next [lindex $values end-1]
        set f_worst [lindex $values end]

        set reflected [blend $centroid $worst -1.0]
        set f_reflected [{*}$function $reflected]
        if {$f_reflected < $f_best} {
            set expanded [blend $centroid $worst -2.0]
            set f_expanded [{*}$function $expanded]
            if {$f_expanded < $f_reflected} {
                lset simplex end $expanded
                lset values end $f_expanded
            } else {
                lset simplex end $reflected
                lset values end $f_reflected
            }
            continue
        }
        if {$f_reflected < $f_next} {
            lset simplex end $reflected
            lset values end $f_reflected
            continue
        }
        if {$f_reflected < $f_worst} {
            set contracted [blend $centroid $worst -0.5]
        } else {
            set contracted [blend $centroid $worst 0.5]
        }
        set f_contracted [{*}$function $contracted]
        if {$f_contracted < min($f_reflected, $f_worst)} {
            lset simplex end $contracted
            lset values end $f_contracted
            continue
        }

        # shrink towards the best vertex
        set best [lindex $simplex 0]
        for {set i 1} {$i <= $n} {incr i} {
            set vertex [blend $best [lindex $simplex $i] 0.5]
            lset simplex $i $vertex
            lset values $i [{*}$function $vertex]
        }
    }
    set i [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $i] [lindex $values $i]
}

# centroid + a*(point - centroid)
proc polefit::blend {centroid point a} {
    set out {}
    foreach c $centroid p $point {
        lappend out [expr {$c + $a*($p - $c)}]
    }
    return $out
}

proc polefit::fit {fixed stages} {
    variable seed
    variable random_starts
    variable iterations
    variable polish_rounds
    variable polish_iters
    set n [parameter_count $stages]
    set function [list polefit::worst_cost $fixed $stages]

    # starts: mid-range, then seeded random points
    set starts {}
    set mid {}
    for {set i 0} {$i < $n} {incr i} { lappend mid 0.785 }
    lappend starts $mid
    set state $seed
    for {set s 0} {$s < $random_starts} {incr s} {
        set u {}
        for {set i 0} {$i < $n} {incr i} {
            lappend u [expr {0.15 + 1.27*[random state]}]
        }
        lappend starts $u
    }

    set best {}
    set best_cost Inf
    foreach start $starts {
        lassign [nelder_mead $function $start 0.25 $iterations] u cost
        if {$cost < $best_cost} {
            set best $u
            set best_cost $cost
        }
    }

    # restart from the best point with smaller simplices
    set step 0.1
    for {set r 0} {$r < $polish_rounds} {incr r} {
        lassign [nelder_mead $function $best $step $polish_iters] u cost
        if {$cost < $best_cost} {
            set best $u
            set best_cost $cost
        }
        set step [expr {$step*0.3}]
    }
    list [decode $stages $best] $best_cost
}

# ==============================================================================
# Reports
# ==============================================================================

proc polefit::header {command} {
    set lines {}
    lappend lines "# Generated by: $command"
    lappend lines "# Do not edit. Regenerate with the command above."
    lappend lines "#"
    return [join $lines \n]
}

proc polefit::pole_table {stages sections} {
    variable pi
    set lines {}
    lappend lines [format "%-10s %-5s %9s %7s %9s" stage kind f0_ghz q tau_ps]
    foreach stage $stages section $sections {
        set f0 [lindex $section 1]
        set tau [expr {1e3/(2.0*$pi*$f0)}]
        if {[lindex $section 0] eq "pair"} {
            set q [format %.4f [lindex $section 2]]
        } else {
            set q -
        }
        lappend lines [format "%-10s %-5s %9.4f %7s %9.3f" \
            [lindex $stage 0] [lindex $section 0] $f0 $q $tau]
    }
    return [join $lines \n]
}

proc polefit::chain_table {chain} {
    set lines {}
    lappend lines [format "%-10s %-5s %9s %7s" block kind f0_ghz q]
    foreach entry $chain {
        lassign $entry name section
        set q [expr {[lindex $section 0] eq "pair" ? [format %.4f [lindex $section 2]] : "-"}]
        lappend lines [format "%-10s %-5s %9.4f %7s" $name [lindex $section 0] [lindex $section 1] $q]
    }
    return [join $lines \n]
}

proc polefit::weights_text {} {
    format "weights  w_is = %g  w_td = %g  w_zs = %g" \
        $target::w_is $target::w_td $target::w_zs
}

proc polefit::corner_table {fixed fitted} {
    variable corners
    set lines {}
    lappend lines [format "%-8s %6s %10s %10s %10s %10s %8s %8s %11s %8s %7s" \
        corner k E E_is E_td E_zs r_minus r_plus ratio_error isi_pct t_s_ns]
    foreach {name k} $corners {
        set f [measure $fixed $fitted $k]
        lappend lines [format "%-8s %6.3f %10.3e %10.3e %10.3e %10.3e %8.4f %8.4f %11.4f %8.3f %7.4f" \
            $name $k [dict get $f E] [dict get $f E_is] [dict get $f E_td] [dict get $f E_zs] \
            [dict get $f r_minus] [dict get $f r_plus] [dict get $f ratio_error] \
            [dict get $f isi_pct] [dict get $f t_s_ns]]
    }
    return [join $lines \n]
}

# Sweep of k from 0.90 to 1.10; returns table text and the worst values
proc polefit::sweep {fixed fitted} {
    variable corners
    set lines {}
    lappend lines [format "%6s %8s %8s %11s %8s" k r_minus r_plus ratio_error isi_pct]
    set worst8 0.0
    set worst10 0.0
    set worst_isi 0.0
    for {set i -10} {$i <= 10} {incr i} {
        set k [expr {1.0 + 0.01*$i}]
        set f [measure $fixed $fitted $k]
        set error [dict get $f ratio_error]
        set worst10 [expr {max($worst10, $error)}]
        if {abs($i) <= 8} { set worst8 [expr {max($worst8, $error)}] }
        set worst_isi [expr {max($worst_isi, [dict get $f isi_pct])}]
        lappend lines [format "%6.2f %8.4f %8.4f %11.4f %8.3f" $k \
            [dict get $f r_minus] [dict get $f r_plus] $error [dict get $f isi_pct]]
    }
    set worst_corner 0.0
    set worst_corner_isi 0.0
    foreach {name k} $corners {
        set f [measure $fixed $fitted $k]
        set worst_corner [expr {max($worst_corner, [dict get $f ratio_error])}]
        set worst_corner_isi [expr {max($worst_corner_isi, [dict get $f isi_pct])}]
    }
    list [join $lines \n] [dict create corners $worst_corner pm8 $worst8 pm10 $worst10 \
        isi_corners $worst_corner_isi isi_sweep $worst_isi]
}

# Half-bit ratio slopes at k = 1 by central difference
proc polefit::sensitivity {fixed fitted} {
    set step 0.001
    set low [measure $fixed $fitted [expr {1.0 - $step}]]
    set high [measure $fixed $fitted [expr {1.0 + $step}]]
    dict create \
        dr_plus  [expr {([dict get $high r_plus] - [dict get $low r_plus])/(2.0*$step)}] \
        dr_minus [expr {([dict get $high r_minus] - [dict get $low r_minus])/(2.0*$step)}]
}

# ==============================================================================
# Command line
# ==============================================================================

proc polefit::main {argv} {
    variable root
    variable structures
    variable seed
    variable random_starts
    variable iterations
    variable polish_rounds
    variable polish_iters

    set structure B
    set out [file join $root fit]
    if {[llength $argv] % 2} { error "option \"[lindex $argv end]\" has no value" }
    foreach {option value} $argv {
        switch -- $option {
            -structure { set structure $value }
            -out       { set out $value }
            default    { error "unknown option \"$option\" (use -structure A|B, -out DIR)" }
        }
    }
    if {![dict exists $structures $structure]} { error "structure must be A or B" }

    set chain [read_chain [file join $root fit chain.tcl]]
    set fixed {}
    foreach entry $chain { lappend fixed [lindex $entry 1] }
    set stages [dict get $structures $structure]

    lassign [fit $fixed $stages] fitted cost

    set command "tclsh tcl/fit/polefit.tcl"
    if {$structure ne "B"} { append command " -structure $structure" }
    set head [header $command]

    # pole table
    set text "$head\n"
    append text "# Pole fit of the shaping network, structure $structure\n\n"
    append text "[weights_text]\n"
    append text [format "optimiser  Nelder-Mead, %d starts of %d iterations, %d polish rounds of %d, seed %d\n" \
        [expr {$random_starts + 1}] $iterations $polish_rounds $polish_iters $seed]
    append text [format "worst E over the corner factors  %.6e\n\n" $cost]
    append text "Fixed chain poles\n[chain_table $chain]\n\n"
    append text "Fitted poles (nominal, tau = 1/(2 pi f0))\n[pole_table $stages $fitted]\n"

    # figures
    lassign [sweep $fixed $fitted] sweep_text worst
    set slopes [sensitivity $fixed $fitted]
    set report "$head\n"
    append report "# Pulse figures of the fitted chain, structure $structure\n\n"
    append report "[weights_text]\n\n"
    append report "Corner factors\n[corner_table $fixed $fitted]\n\n"
    append report "Sweep of the time-constant factor k\n$sweep_text\n\n"
    append report "Summary\n"
    append report [format "%-28s %8.4f\n" "ratio_error worst corners" [dict get $worst corners]]
    append report [format "%-28s %8.4f\n" "ratio_error worst +-8 %" [dict get $worst pm8]]
    append report [format "%-28s %8.4f\n" "ratio_error worst +-10 %" [dict get $worst pm10]]
    append report [format "%-28s %8.3f\n" "isi_pct worst corners" [dict get $worst isi_corners]]
    append report [format "%-28s %8.3f\n" "isi_pct worst +-10 %" [dict get $worst isi_sweep]]
    append report [format "%-28s %8.4f\n" "dr_plus/dk at k = 1" [dict get $slopes dr_plus]]
    append report [format "%-28s %8.4f\n" "dr_minus/dk at k = 1" [dict get $slopes dr_minus]]

    file mkdir $out
    foreach {name content} [list poles.txt $text report.txt $report] {
        set channel [open [file join $out $name] w]
        puts -nonewline $channel $content
        close $channel
    }
    puts $text
    puts $report

    # figures for the sign-off bench, one "name = value" line each
    puts [format "ratio_error_corners = %.6f" [dict get $worst corners]]
    puts [format "ratio_error_pm8 = %.6f" [dict get $worst pm8]]
    puts [format "ratio_error_pm10 = %.6f" [dict get $worst pm10]]
    puts [format "isi_pct_corners = %.4f" [dict get $worst isi_corners]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    polefit::main $::argv
}

package provide skova::polefit 1.0
