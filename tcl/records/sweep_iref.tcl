# ------------------------------------------------------------------------------
# sweep_iref.tcl  Pulse and transimpedance at +-5 % reference current
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# limits of the ratio_error, ratio_spread, isi and transimpedance rows
set limits {ratio_error 0.08 ratio_spread 0.03 isi_pct 8 zt_dbohm 62}

proc main {} {
    global limits
    set out     build/rec/sweep_iref
    set corners {tt ss_hot ss_cold ff_cold ff_hot_wcs ss_cold_bcs ff_hot_bcs sf_cold fs_cold tt_hot}
    set scales  {0.95 1 1.05}

    foreach corner $corners {
        foreach scale $scales {
            set tag ${corner}_$scale
            record::queue pulse_$tag pulse $corner $out/pulse_$tag --at iref_scale=$scale --samples 0
            foreach cpd {0.2p 0.4p} {
                record::queue ac_${tag}_$cpd ac $corner $out/ac_${tag}_$cpd \
                    --at cpd=$cpd --at iref_scale=$scale --samples 0
            }
        }
    }
    set results [record::run]

    set rows {}
    set missed {}
    foreach corner $corners {
        foreach scale $scales {
            set tag ${corner}_$scale
            set figures [dict create]
            foreach name {ratio_error ratio_spread isi_pct} {
                dict set figures $name [record::figure $results pulse_$tag $name]
            }
            dict set figures zt_dbohm [expr {min(
                [record::figure $results ac_${tag}_0.2p zt_dbohm],
                [record::figure $results ac_${tag}_0.4p zt_dbohm])}]
            set peak [record::figure $results pulse_$tag peak_mv_0p3]

            set failed {}
            dict for {name limit} $limits {
                set value [dict get $figures $name]
                if {($name eq "zt_dbohm" && $value < $limit) || ($name ne "zt_dbohm" && $value > $limit)} {
                    lappend failed $name
                }
            }
            if {[llength $failed] > 0} {
                lappend missed "$corner at [format %.2f $scale]: [join $failed {, }]"
            }
            lappend rows [list $corner [format %.2f $scale] \
                [format %.3f [dict get $figures ratio_error]] \
                [format %.3f [dict get $figures ratio_spread]] \
                [format %.2f [dict get $figures isi_pct]] \
                [format %.1f [dict get $figures zt_dbohm]] \
                [format %.1f $peak] \
                [expr {[llength $failed] ? "missed" : "met"}]]
        }
    }

    set text [list \
        "Both reference currents scaled from the fixture's law give the figures below\
        (transimpedance is the lower of Cpd 0.2 and 0.4 pF, and the peak is at Cpd 0.3 pF)." \
        "" \
        [record::table {Corner Scale ratio_error ratio_spread "isi (%)" "Zt (dBOhm)" "Peak (mV)" Rows} $rows] \
        ""]
    if {[llength $missed] == 0} {
        lappend text "Every row is met at every corner and scale."
    } else {
        lappend text "Rows missed: [join $missed {; }]."
    }
    record::publish $out [join $text "\n"]
}

record::main sweep_iref main
