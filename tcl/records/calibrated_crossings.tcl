# ------------------------------------------------------------------------------
# calibrated_crossings.tcl  Calibrated mode at the crossings of the ranges
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# limits of the calibrated rows of signoff/calibrated.toml
set limits {ratio_error 0.08 ratio_spread 0.03 isi_pct 8 code_distance 1 cal_error 0 zt_dbohm 62 in_rms_na 700}

proc main {} {
    global limits
    set out     build/rec/calibrated_crossings
    set corners {ff_hot_wcs ss_cold_bcs ff_hot_bcs sf_cold fs_cold tt_hot}

    foreach corner $corners {
        record::queue trim_$corner trim $corner $out/trim_$corner --samples 0
        foreach cpd {0.2p 0.4p} {
            record::queue ac_${corner}_$cpd cal_ac $corner $out/ac_${corner}_$cpd --at cpd=$cpd --samples 0
            record::queue noise_${corner}_$cpd cal_noise $corner $out/noise_${corner}_$cpd \
                --at cpd=$cpd --samples 0
        }
    }
    set results [record::run]

    set rows {}
    set missed {}
    foreach corner $corners {
        set figures [dict create]
        foreach name {chosen_code best_code code_distance cal_error ratio_error ratio_spread isi_pct} {
            dict set figures $name [record::figure $results trim_$corner $name]
        }
        dict set figures zt_dbohm [expr {min([record::figure $results ac_${corner}_0.2p zt_dbohm],
            [record::figure $results ac_${corner}_0.4p zt_dbohm])}]
        dict set figures in_rms_na [expr {max([record::figure $results noise_${corner}_0.2p in_rms_na],
            [record::figure $results noise_${corner}_0.4p in_rms_na])}]
        set failed [record::beyond $figures $limits]
        if {[llength $failed] > 0} {
            lappend missed "$corner: [join $failed {, }]"
        }
        lappend rows [list $corner [dict get $figures chosen_code] [dict get $figures best_code] \
            [format %.4f [dict get $figures ratio_error]] [format %.4f [dict get $figures ratio_spread]] \
            [format %.2f [dict get $figures isi_pct]] [format %.1f [dict get $figures zt_dbohm]] \
            [format %.0f [dict get $figures in_rms_na]] [expr {[llength $failed] ? "missed" : "met"}]]
    }
    set text [list \
        "Calibrated with the on-chip reference at each crossing (the oscillator on transistors,\
        the logic in Icarus), the chain gives the figures below at the chosen code\
        (transimpedance the lower and noise the higher of Cpd 0.2 and 0.4 pF). The eye is not\
        run here." \
        "" \
        [record::table {Corner Chosen Best ratio_error ratio_spread "isi (%)" "Zt (dBOhm)" "Noise (nA)" Rows} $rows] \
        ""]
    if {[llength $missed] == 0} {
        lappend text "Every calibrated row is met at every crossing."
    } else {
        lappend text "Rows missed: [join $missed {; }]."
    }
    record::publish $out [join $text "\n"]
}

record::main calibrated_crossings main
