# ------------------------------------------------------------------------------
# pulse.tcl  Pulse bench figures across photodiode capacitance
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure pulse.tcl]
source [file join $root tcl stimulus stimulus.tcl]

proc main {} {
    set folder  [post::folder]
    set bit     $target::bit_s
    set figures {}
    set results {}
    set drift   0.0

    # one file per Cpd
    foreach cpd {0.2p 0.3p 0.4p} {
        set data   [wave::read [file join $folder pulse_$cpd.dat] time]
        set times  [wave::x $data]
        set output [wave::column $data vdiff]
        set input  [wave::column $data iin]
        set vint   [wave::column $data vint]

        if {[catch {stimulus::check_single $times $input} message]} {
            error "pulse_$cpd.dat: $message"
        }
        set t0 [pulse::onset $times $input]
        set result [pulse::measure $times $output $t0]
        dict set result cpd $cpd
        lappend results $result

        set tag [string map {. p} [string trimright $cpd p]]
        lappend figures \
            r_minus_$tag  [dict get $result r_minus] \
            r_plus_$tag   [dict get $result r_plus] \
            isi_pct_$tag  [dict get $result isi_pct] \
            ts_ns_$tag    [expr {([dict get $result ts] - $t0) / 1e-9}] \
            peak_mv_$tag  [expr {[dict get $result peak] * 1e3}] \
            e_$tag        [dict get $result e]

        lassign [wave::range $times $vint [expr {$t0 - 8 * $bit}] \
            [expr {[dict get $result ts] + 15.5 * $bit}]] low high
        set drift [expr {max($drift, $high - $low)}]
    }

    # across Cpd
    set summary [pulse::summary $results]
    lappend figures \
        ratio_spread        [dict get $summary ratio_spread] \
        ratio_error         [dict get $summary ratio_error] \
        ratio_error_cpd_pf  [string trimright [dict get $summary ratio_error_cpd] p] \
        isi_pct             [dict get $summary isi_pct] \
        isi_pct_cpd_pf      [string trimright [dict get $summary isi_pct_cpd] p] \
        e                   [dict get $summary e] \
        e_cpd_pf            [string trimright [dict get $summary e_cpd] p] \
        int_drift_mv        [expr {$drift * 1e3}]
    return $figures
}

post::report pulse main
