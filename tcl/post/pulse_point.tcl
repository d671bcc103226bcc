# ------------------------------------------------------------------------------
# pulse_point.tcl  Pulse figures at one Cpd and photocurrent
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure pulse.tcl]
source [file join $root tcl stimulus stimulus.tcl]

# Peak photocurrent of the run in A, from the at parameter ipeak_ua
proc peak_current {} {
    global env
    if {![info exists env(SIGNOFF_IPEAK_UA)]} {
        error "no peak photocurrent (set SIGNOFF_IPEAK_UA in uA)"
    }
    set value $env(SIGNOFF_IPEAK_UA)
    if {![string is double -strict $value] || $value <= 0} {
        error "peak photocurrent '$value' uA is not a positive number"
    }
    return [expr {$value * 1e-6}]
}

proc main {} {
    set folder [post::folder]

    # The stimulus checks compare the recorded current with the target's
    # amplitude, so it is set to this run's peak current first.
    set target::amplitude_a [peak_current]

    set data   [wave::read [file join $folder pulse.dat] time]
    set times  [wave::x $data]
    set output [wave::column $data vdiff]
    set input  [wave::column $data iin]
    if {[catch {stimulus::check_single $times $input} message]} {
        error "pulse.dat: $message"
    }
    set t0 [pulse::onset $times $input]
    set result [pulse::measure $times $output $t0]
    set summary [pulse::summary [list [dict replace $result cpd point]]]

    return [list \
        r_minus     [dict get $result r_minus] \
        r_plus      [dict get $result r_plus] \
        ratio_error [dict get $summary ratio_error] \
        isi_pct     [dict get $result isi_pct] \
        peak_mv     [expr {[dict get $result peak] * 1e3}] \
        ts_ns       [expr {([dict get $result ts] - $t0) / 1e-9}] \
        e           [dict get $result e]]
}

post::report pulse_point main
