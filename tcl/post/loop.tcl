# ------------------------------------------------------------------------------
# loop.tcl  Offset loop stability and low-frequency corner
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure wave.tcl]
source [file join $root tcl measure loopgain.tcl]

proc main {} {
    set folder [post::folder]

    # loop gain
    set data [wave::read [file join $folder loop_gain.dat] frequency]
    lassign [wave::complex $data] re im
    set loop [loopgain::measure [wave::x $data] $re $im]

    # closed-loop transimpedance
    set data [wave::read [file join $folder zt_lf.dat] frequency]
    lassign [wave::complex $data] re im
    set magnitudes [lmap x $re y $im {expr {hypot($x, $y)}}]
    set corner [loopgain::corner [wave::x $data] $magnitudes 30e6]

    set figures [list \
        phase_margin_deg [dict get $loop margin] \
        unity_khz        [expr {[dict get $loop unity] / 1e3}] \
        dc_loop_gain     [dict get $loop dc_gain] \
        corner_khz       [expr {$corner / 1e3}] \
        crossings        [llength [dict get $loop crossings]]]
    set n 0
    foreach crossing [dict get $loop crossings] {
        incr n
        lappend figures \
            crossing_${n}_khz        [expr {[dict get $crossing frequency] / 1e3}] \
            crossing_${n}_phase_deg  [dict get $crossing phase] \
            crossing_${n}_margin_deg [dict get $crossing margin] \
            crossing_${n}_rising     [dict get $crossing rising]
    }
    return $figures
}

post::report loop main
