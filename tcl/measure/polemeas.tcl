# ------------------------------------------------------------------------------
# polemeas.tcl  Stage poles from measured AC transfer functions
# ------------------------------------------------------------------------------
# A stage is taken as K / D(s) with D(0) = 1. 1/H is linear in the coefficients
# of D, so they follow from a least-squares fit over a band, each point weighted
# by |H| so that the residual is relative, and the poles are the roots of D.
# Frequencies are scaled to GHz to keep the normal equations well conditioned.

package require math::complexnumbers

namespace eval polemeas {
    variable scale [expr {2.0 * acos(-1.0) * 1e9}]
}

# ------------------------------------------------------------------------------
# Complex helpers, numbers as {re im}
# ------------------------------------------------------------------------------

interp alias {} polemeas::cmul {} ::math::complexnumbers::*
interp alias {} polemeas::cabs {} ::math::complexnumbers::mod

proc polemeas::cdiv {a b} {
    lassign $b re im
    if {$re * $re + $im * $im == 0.0} { error "polemeas: division by zero" }
    ::math::complexnumbers::/ $a $b
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

proc polemeas::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "polemeas: singular normal equations"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Coefficients c0..cn of 1/H = sum c_k (j w)^k, w in units of 2 pi GHz
proc polemeas::denominator {frequencies re im order low high} {
    variable scale
    set size [expr {$order + 1}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right  [lrepeat $size 0.0]
    set used 0
    foreach f $frequencies hr $re hi $im {
        if {$f < $low || $f > $high} continue
        set inverse [cdiv {1.0 0.0} [list $hr $hi]]
        set w [expr {2.0 * acos(-1.0) * $f / $scale}]

        # relative residuals, so the points far above the poles do not rule
        set weight [cabs [list $hr $hi]]

        # (j w)^k split into its real and imaginary rows
        set rows_re {}
        set rows_im {}
        set power [list $weight 0.0]
        for {set k 0} {$k < $size} {incr k} {
            lappend rows_re [lindex $power 0]
            lappend rows_im [lindex $power 1]
            set power [cmul $power [list 0.0 $w]]
        }
        set inverse [list [expr {$weight * [lindex $inverse 0]}] [expr {$weight * [lindex $inverse 1]}]]
        foreach row [list $rows_re $rows_im] value $inverse {
            for {set a 0} {$a < $size} {incr a} {
                lset right $a [expr {[lindex $right $a] + [lindex $row $a] * $value}]
                for {set b 0} {$b < $size} {incr b} {
                    lset normal $a $b [expr {[lindex $normal $a $b] + [lindex $row $a] * [lindex $row $b]}]
                }
            }
        }
        incr used
    }
    if {$used < $size} {
        error "polemeas: $used points between $low and $high Hz, at least $size needed"
    }
    return [solve $normal $right]
}

# ------------------------------------------------------------------------------
# Roots
# ------------------------------------------------------------------------------

# Roots of c0 + c1 x + ... + cn x^n by Durand-Kerner, fixed iteration count
proc polemeas::roots {coefficients} {
    set n [expr {[llength $coefficients] - 1}]
    set lead [lindex $coefficients end]
    if {$n < 1 || $lead == 0.0} {
        error "polemeas: polynomial of degree below one"
    }
    set monic {}
    foreach c $coefficients { lappend monic [expr {double($c) / $lead}] }

    set roots {}
    for {set k 0} {$k < $n} {incr k} {
        set angle [expr {2.0 * acos(-1.0) * $k / $n + 0.4}]
        lappend roots [list [expr {0.9 * cos($angle)}] [expr {0.9 * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set next {}
        for {set k 0} {$k < $n} {incr k} {
            set x [lindex $roots $k]
            set value {1.0 0.0}
            for {set p [expr {$n - 1}]} {$p >= 0} {incr p -1} {
                set value [cmul $value $x]
                lset value 0 [expr {[lindex $value 0] + [lindex $monic $p]}]
            }
            set den {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $k} continue
                set other [lindex $roots $j]
                set den [cmul $den [list [expr {[lindex $x 0] - [lindex $other 0]}] \
                                         [expr {[lindex $x 1] - [lindex $other 1]}]]]
            }
            set step [cdiv $value $den]
            lappend next [list [expr {[lindex $x 0] - [lindex $step 0]}] \
                               [expr {[lindex $x 1] - [lindex $step 1]}]]
        }
        set roots $next
    }
    return $roots
}

# ------------------------------------------------------------------------------
# Stage poles
# ------------------------------------------------------------------------------

# Stage transfer, output over input point by point. Returns {re im} lists.
proc polemeas::transfer {out_re out_im in_re in_im} {
    if {[llength $out_re] != [llength $in_re]} {
        error "polemeas: output and input differ in length"
    }
    set re {}
    set im {}
    foreach a $out_re b $out_im c $in_re d $in_im {
        lassign [cdiv [list $a $b] [list $c $d]] x y
        lappend re $x
        lappend im $y
    }
    return [list $re $im]
}

# Returns a dict: gain, poles (list of {kind f0_ghz q}), sorted by f0.
# Conjugate roots give one pair, real roots one real pole each.
proc polemeas::stage {frequencies re im order low high} {
    set c [denominator $frequencies $re $im $order $low $high]
    set c0 [lindex $c 0]
    if {$c0 == 0.0} { error "polemeas: zero DC gain coefficient" }
    set gain [expr {1.0 / $c0}]
    set sections {}
    set pending {}
    foreach root [roots $c] {
        lassign $root x y
        set magnitude [expr {hypot($x, $y)}]
        if {$x >= 0} {
            error [format "polemeas: right-half-plane pole at %.4g%+.4gj GHz" $x $y]
        }
        if {abs($y) < 1e-6 * $magnitude} {
            lappend sections [list real $magnitude]
        } elseif {$y > 0} {
            lappend sections [list pair $magnitude [expr {$magnitude / (-2.0 * $x)}]]
        }
    }
    return [dict create gain $gain poles [lsort -real -index 1 $sections]]
}

package provide skova::polemeas 1.0
