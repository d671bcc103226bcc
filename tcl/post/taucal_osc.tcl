# ------------------------------------------------------------------------------
# taucal_osc.tcl  Replica oscillator figures from the taucal_osc deck's log
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure taucalosc.tcl]

proc main {} {
    set path [file join [post::folder] run.log]
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [taucalosc::measure [taucalosc::parse $text]]
    return [list \
        period_per_rc [dict get $result period_per_rc] \
        tracking_pct  [dict get $result tracking_pct] \
        delay_pct     [dict get $result delay_pct]]
}

post::report taucal_osc main
