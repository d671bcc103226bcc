# ------------------------------------------------------------------------------
# loop.tcl  Offset loop stability and low-frequency corner
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl wave.tcl]
source [file join $root tcl loopgain.tcl]

proc run_folder {} {
    global argv env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return $env(SIGNOFF_DIR)
    }
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    error "no run folder (set SIGNOFF_DIR or give it as the argument)"
}

proc main {} {
    set folder [run_folder]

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

if {[catch {main} figures]} {
    puts stderr "post/loop: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.8g" $name $value]
}
