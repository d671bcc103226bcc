# ------------------------------------------------------------------------------
# datasheet_model.test  Model tables of the datasheet from run logs
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet datasheet_model.tcl]

set scratch [file join [tcltest::temporaryDirectory] datasheet_model]

# Model bench and record logs for four corners; the worst cursor error of a
# corner is its index times 0.001 above 0.01 at Cpd 0.4 pF
proc write_runs {{skip ""} {extra ""}} {
    global scratch
    file delete -force $scratch
    set index 0
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set folder [file join $scratch signoff spec model $corner]
        file mkdir $folder
        set text ""
        foreach {name value} [list \
                cursor_error_0p2 0.005 cursor_error_0p3 0.008 \
                cursor_error_0p4 [expr {0.01 + 0.001 * $index}] \
                peak_mv_model_0p3 61.4 peak_mv_0p3 61.8 cursor_error_bits -0.5 \
                rgc_gain_ohm 978.4 rgc_zero_ps 25.7 rgc_out_ghz 1.377 rgc_f0_ghz 2.08 rgc_q 0.82 \
                shaper1_gain 1.28 shaper1_zero_ps -10.0 shaper1_f0_ghz 1.318 shaper1_q 0.71 \
                shaper2_gain 1.286 shaper2_zero_ps -10.9 shaper2_f0_ghz 1.412 shaper2_q 0.69 \
                gain_gain 1.662 gain_f0_ghz 1.86 gain_q 0.46 gain_pole_ghz 12.5 gain_limit_v 0.151 \
                buffer_gain 0.851 buffer_zero_ps 7.9 buffer_ghz 8.62 loop_corner_khz 190.9] {
            if {$name ne $skip} { append text "$name = $value\n" }
        }
        append text $extra
        set channel [open [file join $folder command.log] w]
        puts -nonewline $channel $text
        close $channel

        set folder [file join $scratch record $corner spec model_long $corner]
        file mkdir $folder
        set text ""
        foreach cpd {0p2 0p3 0p4} {
            append text "eye_centre_pct_$cpd = 94.5\nrange_from_ui_$cpd = -0.2\nrange_to_ui_$cpd = 0.225\n"
            append text "errors_0v_centre_$cpd = 0\nerror_free_from_ui_$cpd = -0.35\nerror_free_to_ui_$cpd = 0.4\n"
        }
        set channel [open [file join $folder command.log] w]
        puts -nonewline $channel $text
        close $channel
        incr index
    }
}

proc render {} {
    global scratch
    dsmodel::render "run X" [file join $scratch signoff] [file join $scratch record]
}

test dsmodel-1.1 {each corner's line carries its own cursor errors} -body {
    write_runs
    set text [render]
    list [regexp {ss_cold\s+0.0050\s+0.0080\s+0.0120\s+-0.5\s+61.4 / 61.8} $text] \
         [regexp {ff_cold\s+0.0050\s+0.0080\s+0.0130} $text] \
         [regexp {tt\s+0.0050\s+0.0080\s+0.0100} $text]
} -result {1 1 1}

test dsmodel-1.2 {block figures at tt and the record's ranges} -body {
    write_runs
    set text [render]
    list [string match "*R 978 Ohm, tz 25.7 ps, out 1.38 GHz, pair 2.08 GHz Q 0.82*" $text] \
         [string match "*VL 0.151 V*" $text] \
         [regexp {ss_hot\s+0.3\s+94.5\s+-0.200 to \+0.225\s+-0.350 to \+0.400} $text]
} -result {1 1 1}

test dsmodel-1.3 {a missing figure fails} -body {
    write_runs shaper2_q
    list [catch {render} message] [string match "*has no shaper2_q*" $message]
} -result {1 1}

test dsmodel-1.4 {an unparsed line fails} -body {
    write_runs "" "cursor_error = 0.0x3\n"
    list [catch {render} message] [string match "*unparsed line*" $message]
} -result {1 1}

test dsmodel-1.5 {a missing log fails} -body {
    write_runs
    file delete [file join $scratch signoff spec model ss_hot command.log]
    list [catch {render} message] [string match "*cannot read*" $message]
} -result {1 1}

test dsmodel-1.6 {an empty log fails} -body {
    write_runs
    close [open [file join $scratch record tt spec model_long tt command.log] w]
    list [catch {render} message] [string match "*holds no figure*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
