# ------------------------------------------------------------------------------
# trimbank.tcl  Trim bank steps, span and switch loss
# ------------------------------------------------------------------------------

namespace eval trimbank {
    variable step       0.016
    variable middle     16
    variable codes      32
    variable frequency  1.3e9
    variable level_min  0.5
}

# ------------------------------------------------------------------ log lines

# Lines of the trim_bank deck's log:
#   level NODE V            node level at the operating point
#   self NODE C G           node alone driven, code 16
#   bank NODE CODE C G      every node driven, at CODE
# Other lines are ngspice's own and pass.
proc trimbank::parse {text} {
    set levels {}
    set self   {}
    set bank   {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {level self bank}} {
            continue
        }
        set count [dict get {level 3 self 4 bank 5} $kind]
        if {[llength $words] != $count} {
            error "trimbank: unparsed line '$line'"
        }
        set node [lindex $words 1]
        set values [lrange $words 2 end]
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "trimbank: unparsed line '$line'"
            }
        }
        switch $kind {
            level {
                if {[dict exists $levels $node]} {
                    error "trimbank: level of $node given twice"
                }
                dict set levels $node [lindex $values 0]
            }
            self {
                if {[dict exists $self $node]} {
                    error "trimbank: code-16 figure of $node given twice"
                }
                dict set self $node $values
            }
            bank  {
                lassign $values code c g
                if {![string is integer -strict $code]} {
                    error "trimbank: unparsed line '$line'"
                }
                if {[dict exists $bank $node $code]} {
                    error "trimbank: code $code of $node given twice"
                }
                dict set bank $node $code [list $c $g]
            }
        }
    }
    return [dict create levels $levels self $self bank $bank]
}

# ------------------------------------------------------------------ figures

# Capacitance and loss of a node at every code: its own figures at the middle
# code plus the change that the code makes with every node driven
proc trimbank::node_curve {parsed node} {
    variable codes
    variable middle
    if {![dict exists $parsed self $node]} {
        error "trimbank: no code-$middle figure of $node"
    }
    lassign [dict get $parsed self $node] c_self g_self
    set rows [dict get $parsed bank $node]
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $rows $code]} {
            error "trimbank: code $code of $node is missing"
        }
    }
    if {[dict size $rows] != $codes} {
        error "trimbank: $node has codes out of 0 to [expr {$codes - 1}]"
    }
    lassign [dict get $rows $middle] c_mid g_mid
    set curve {}
    for {set code 0} {$code < $codes} {incr code} {
        lassign [dict get $rows $code] c g
        lappend curve [expr {$c_self + $c - $c_mid}] [expr {$g_self + $g - $g_mid}]
    }
    return $curve
}

# Figures of one node from its curve: tau(code)/tau(middle) for a fixed load
# conductance, the steps in units of the nominal step, and each binary part's
# added loss over its added capacitance, which is omega*R_switch*C_part for a
# part whose out state is lossless
proc trimbank::node_figures {curve} {
    variable step
    variable middle
    variable codes
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set caps  [lmap {c g} $curve {set c}]
    set loss  [lmap {c g} $curve {set g}]
    set c_mid [lindex $caps $middle]
    if {$c_mid <= 0} {
        error "trimbank: capacitance $c_mid at code $middle"
    }

    set ratios [lmap c $caps {expr {$c / $c_mid}}]
    set steps {}
    set step_error 0.0
    for {set code 0} {$code < $codes - 1} {incr code} {
        set s [expr {([lindex $ratios [expr {$code + 1}]] - [lindex $ratios $code]) / $step}]
        lappend steps $s
        set step_error [expr {max($step_error, abs($s - 1))}]
    }
    set law_error 0.0
    set code 0
    foreach ratio $ratios {
        set law [expr {1 + $step * ($code - $middle)}]
        set law_error [expr {max($law_error, abs($ratio - $law) / $step)}]
        incr code
    }
    set wrc 0.0
    for {set bit 0} {(1 << $bit) < $codes} {incr bit} {
        set code [expr {1 << $bit}]
        set dc [expr {[lindex $caps $code] - [lindex $caps 0]}]
        set dg [expr {[lindex $loss $code] - [lindex $loss 0]}]
        if {$dc <= 0} {
            error "trimbank: bit $bit adds no capacitance"
        }
        set wrc [expr {max($wrc, $dg / ($omega * $dc))}]
    }
    return [dict create steps $steps step_error $step_error law_error $law_error \
        span_low [lindex $ratios 0] span_high [lindex $ratios end] wrc $wrc \
        c_mid $c_mid]
}

# Worst figures over every node: the largest step error and law error in
# nominal steps, the highest tau(0)/tau(16), the lowest tau(31)/tau(16) and
# the largest part loss
proc trimbank::measure {parsed} {
    variable level_min
    set nodes [dict keys [dict get $parsed bank]]
    if {[llength $nodes] == 0} {
        error "trimbank: no bank figures"
    }
    foreach node [dict keys [dict get $parsed self]] {
        if {$node ni $nodes} {
            error "trimbank: $node has no code sweep"
        }
    }
    set worst [dict create step_error_max 0.0 law_error_max 0.0 \
        span_low -1e9 span_high 1e9 switch_wrc_max 0.0]
    set nodesFigures {}
    foreach node $nodes {
        if {![dict exists $parsed levels $node]} {
            error "trimbank: no level of $node"
        }
        set level [dict get $parsed levels $node]
        if {$level < $level_min} {
            error "trimbank: $node sits at $level V, not on a chain node"
        }
        set f [node_figures [node_curve $parsed $node]]
        dict set nodesFigures $node $f
        dict set worst step_error_max [expr {max([dict get $worst step_error_max], [dict get $f step_error])}]
        dict set worst law_error_max  [expr {max([dict get $worst law_error_max], [dict get $f law_error])}]
        dict set worst span_low       [expr {max([dict get $worst span_low], [dict get $f span_low])}]
        dict set worst span_high      [expr {min([dict get $worst span_high], [dict get $f span_high])}]
        dict set worst switch_wrc_max [expr {max([dict get $worst switch_wrc_max], [dict get $f wrc])}]
    }
    return [dict create worst $worst nodes $nodesFigures]
}
