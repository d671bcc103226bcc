# ------------------------------------------------------------------------------
# eye.tcl  Eye bench figures for RZ PRBS7
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure pulse.tcl]
source [file join $root tcl measure eye.tcl]
source [file join $root tcl stimulus stimulus.tcl]

proc main {} {
    set path    [file join [post::folder] eye.dat]
    set bit     $target::bit_s
    set pattern [stimulus::eye_pattern]
    set bits    [dict get $pattern bits]
    set start   [dict get $pattern start]
    set first   [dict get $pattern first]
    set count   [dict get $pattern count]

    set data   [wave::read $path time]
    set times  [wave::x $data]
    set output [wave::column $data vdiff]
    set input  [wave::column $data iin]
    set vint   [wave::column $data vint]

    # The overload record scales the photocurrent (deck parameter pd_gain),
    # so the pattern is checked at its own amplitude.
    set gain 1.0
    if {[info exists ::env(SIGNOFF_PD_GAIN)] && $::env(SIGNOFF_PD_GAIN) ne ""} {
        set gain $::env(SIGNOFF_PD_GAIN)
        if {![string is double -strict $gain] || $gain <= 0} {
            error "pd_gain '$gain' is not a positive number"
        }
        set input [lmap value $input {expr {$value / $gain}}]
    }
    if {[catch {stimulus::check $times $input $bits $start} message]} {
        error "[file tail $path]: $message"
    }

    # isolated pulse for h(ts) and the zero level
    set isolated [expr {$start + [dict get $pattern isolated] * $bit}]
    set t0 [pulse::onset $times $input [expr {$isolated - 0.5 * $bit}]]
    set pulse [pulse::measure $times $output $t0]
    set peak  [dict get $pulse peak]
    set zero  [dict get $pulse zero]

    # eye over the measured periods
    set from [expr {$start + $first * $bit}]
    set eye [eye::measure $times $output [lrange $bits $first [expr {$first + $count - 1}]] \
        $from $bit $peak $zero $target::d]
    lassign [wave::range $times $vint $from \
        [expr {$from + ($count - 1 + $eye::phase_bits) * $bit}]] low high

    return [list \
        opening_pct      [dict get $eye opening_pct] \
        bit_errors       [dict get $eye bit_errors] \
        errors_depressed [dict get $eye errors_depressed] \
        width_ui         [dict get $eye width_ui] \
        width_0v_ui      [dict get $eye width_0v_ui] \
        phase_ps         [expr {[dict get $eye phase] / 1e-12}] \
        phase_0v_ps      [expr {[dict get $eye phase_0v] / 1e-12}] \
        low_one_mv       [expr {[dict get $eye low_one] * 1e3}] \
        high_zero_mv     [expr {[dict get $eye high_zero] * 1e3}] \
        peak_mv          [expr {$peak * 1e3}] \
        zero_mv          [expr {$zero * 1e3}] \
        int_drift_mv     [expr {($high - $low) * 1e3}]]
}

post::report eye main
