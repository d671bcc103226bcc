# ------------------------------------------------------------------------------
# sweep_iref.tcl  Pulse and transimpedance over reference law and tolerance
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# limits of the ratio_error, ratio_spread, isi and transimpedance rows
set limits {ratio_error 0.08 ratio_spread 0.03 isi_pct 8 zt_dbohm 62}

proc main {} {
    global limits
    set out     build/rec/sweep_iref
    set corners {tt ss_hot ss_cold ff_cold ff_hot_wcs ss_cold_bcs ff_hot_bcs sf_cold fs_cold tt_hot}

    # law name, iref_kind of benches/fixture.sp, scale
    set cases {
        precision 0 0.95
        precision 0 1
        precision 0 1.05
        rppd      1 1
        constant  2 1
    }

    foreach corner $corners {
        foreach {law kind scale} $cases {
            set tag ${corner}_${law}_$scale
            set at [list --at iref_kind=$kind --at iref_scale=$scale]
            record::queue pulse_$tag pulse $corner $out/pulse_$tag {*}$at --samples 0
            foreach cpd {0.2p 0.4p} {
                record::queue ac_${tag}_$cpd ac $corner $out/ac_${tag}_$cpd \
                    --at cpd=$cpd {*}$at --samples 0
            }
        }
    }
    set results [record::run]

    set rows {}
    set missed {}
    set worst [dict create]
    foreach corner $corners {
        foreach {law kind scale} $cases {
            set tag ${corner}_${law}_$scale
            set figures [dict create]
            foreach name {ratio_error ratio_spread isi_pct} {
                dict set figures $name [record::figure $results pulse_$tag $name]
            }
            dict set figures zt_dbohm [expr {min(
                [record::figure $results ac_${tag}_0.2p zt_dbohm],
                [record::figure $results ac_${tag}_0.4p zt_dbohm])}]
            set peak [record::figure $results pulse_$tag peak_mv_0p3]

            set failed [record::beyond $figures $limits]
            if {[llength $failed] > 0} {
                lappend missed "$corner, $law law at [format %.2f $scale]: [join $failed {, }]"
            }
            set key "$law [format %.2f $scale]"
            set error [dict get $figures ratio_error]
            if {![dict exists $worst $key] || $error > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $error $corner [dict get $figures zt_dbohm]]
            }
            lappend rows [list $corner $law [format %.2f $scale] \
                [format %.3f [dict get $figures ratio_error]] \
                [format %.3f [dict get $figures ratio_spread]] \
                [format %.2f [dict get $figures isi_pct]] \
                [format %.1f [dict get $figures zt_dbohm]] \
                [format %.1f $peak] \
                [expr {[llength $failed] ? "missed" : "met"}]]
        }
    }

    set text [list \
        "Both reference currents follow one law of the fixture: precision (a bandgap over a\
        precision resistor, at its nominal value and at +-5 %), rppd (the bandgap over an\
        on-chip rppd, inverse to the sheet) or constant (50 uA at every temperature).\
        Transimpedance is the lower of Cpd 0.2 and 0.4 pF, and the peak is at Cpd 0.3 pF." \
        "" \
        [record::table {Corner Law Scale ratio_error ratio_spread "isi (%)" "Zt (dBOhm)" "Peak (mV)" Rows} $rows] \
        ""]
    set summary {}
    dict for {key value} $worst {
        lassign $value error corner zt
        lassign $key law scale
        lappend summary [list $law $scale [format %.3f $error] $corner]
    }
    lappend text "The worst ratio_error of each law over the ten corners is given below."
    lappend text ""
    lappend text [record::table {Law Scale "Worst ratio_error" Corner} $summary]
    lappend text ""
    if {[llength $missed] == 0} {
        lappend text "Every row is met at every corner and scale."
    } else {
        lappend text "Rows missed: [join $missed {; }]."
    }
    record::publish $out [join $text "\n"]
}

record::main sweep_iref main
