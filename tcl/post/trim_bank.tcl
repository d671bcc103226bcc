# ------------------------------------------------------------------------------
# trim_bank.tcl  Trim bank figures from the trim_bank deck's log
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure trimbank.tcl]

proc main {} {
    set path [file join [post::folder] run.log]
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set result [trimbank::measure [trimbank::parse [read $channel]]]
    close $channel

    # step sizes of every bank node, in nominal steps
    foreach {node f} [dict get $result nodes] {
        puts [format "steps %-10s %s" $node [join [lmap s [dict get $f steps] {format %.3f $s}] " "]]
    }

    set figures {}
    foreach {node f} [dict get $result nodes] {
        lappend figures ${node}_c16_ff [expr {1e15 * [dict get $f c_mid]}] \
            ${node}_span_low [dict get $f span_low] ${node}_span_high [dict get $f span_high] \
            ${node}_step_error [dict get $f step_error] ${node}_law_error [dict get $f law_error]
    }
    return [concat $figures [dict get $result worst]]
}

post::report trim_bank main
