# ------------------------------------------------------------------------------
# rgc.tcl  Regulated-cascode booster loop crossings and margins
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure wave.tcl]
source [file join $root tcl measure loopgain.tcl]

proc main {} {
    set data [wave::read [file join [post::folder] rgc_loop.dat] frequency]
    lassign [wave::complex $data] re im
    set loop [loopgain::measure [wave::x $data] $re $im]
    set crossings [dict get $loop crossings]
    set first [lindex $crossings 0]
    set last  [lindex $crossings end]

    set figures [list \
        phase_margin_deg [dict get $loop margin] \
        peak_loop_gain   [dict get $loop peak_gain] \
        crossings        [llength $crossings] \
        first_unity_mhz  [expr {[dict get $first frequency] / 1e6}] \
        first_margin_deg [dict get $first margin] \
        last_unity_mhz   [expr {[dict get $last frequency] / 1e6}] \
        last_margin_deg  [dict get $last margin]]
    set n 0
    foreach crossing $crossings {
        incr n
        lappend figures \
            crossing_${n}_mhz        [expr {[dict get $crossing frequency] / 1e6}] \
            crossing_${n}_margin_deg [dict get $crossing margin] \
            crossing_${n}_rising     [dict get $crossing rising]
    }
    return $figures
}

post::report rgc main
