# ------------------------------------------------------------------------------
# model_long.tcl  PRBS15 eye and timing penalty table on the model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc main {} {
    set out     build/rec/model_long
    set corners {tt ss_hot ss_cold ff_cold}
    set cpds    {0p2 0p3 0p4}

    foreach corner $corners {
        record::queue $corner model_long $corner $out/$corner
    }
    set results [record::run]

    # penalty curves for the figure
    file mkdir [file join $record::root build plots]
    foreach corner $corners {
        set folder [file join $record::root $out $corner spec model_long $corner]
        foreach cpd $cpds {
            file copy -force [file join $folder penalty_$cpd.txt] \
                [file join $record::root build plots penalty_${corner}_$cpd.txt]
        }
    }

    set rows {}
    foreach corner $corners {
        foreach cpd $cpds {
            set figure [list record::figure $results $corner]
            set centre [{*}$figure eye_centre_pct_$cpd]
            set best   [{*}$figure eye_best_pct_$cpd]
            set row [list $corner [string map {p .} $cpd] \
                [format %.1f [{*}$figure peak_mv_$cpd]] \
                [format %.1f $centre] [format %.1f $best] \
                [format %+.3f [{*}$figure best_offset_ui_$cpd]]]
            if {[dict exists [dict get $results $corner] range_from_ui_$cpd]} {
                lappend row \
                    [format %+.3f [{*}$figure range_from_ui_$cpd]] \
                    [format %+.3f [{*}$figure range_to_ui_$cpd]] \
                    [format %.3f [{*}$figure range_ui_$cpd]]
            } else {
                lappend row - - 0
            }
            if {[dict exists [dict get $results $corner] error_free_from_ui_$cpd]} {
                lappend row [format "%+.3f to %+.3f" [{*}$figure error_free_from_ui_$cpd] \
                    [{*}$figure error_free_to_ui_$cpd]]
            } else {
                lappend row none
            }
            lappend row [format %.0f [{*}$figure errors_0v_centre_$cpd]] \
                [expr {$centre >= 70 && [{*}$figure errors_0v_centre_$cpd] == 0 ? "met" : "missed"}]
            lappend rows $row
        }
    }
    set text [list \
        "The model runs one PRBS15 period (32767 RZ bits at 40 uA) after 6000 bits of\
         settling, with block parameters fitted at each corner. The eye opening is\
         over the model's own h(t_s), the offset is from the main cursor in bits,\
         the range holds the offsets where the eye is at least 70 %, and a slicer at\
         0 V decides every bit right over the offsets named." \
        "" \
        [record::table {Corner "Cpd (pF)" "h(t_s) (mV)" "Eye at 0 (%)" "Best (%)"
            "Best at (UI)" "70 % from" "70 % to" "Width (UI)" "No errors at 0 V (UI)"
            "Errors 0 V" Verdict} $rows]]
    record::publish $out [join $text "\n"]
}

record::main model_long main
