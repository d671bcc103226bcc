# ------------------------------------------------------------------------------
# sweep_pulse.tcl  Isolated pulse over Cpd and peak photocurrent
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# limits of the ratio_error, isi and ratio_spread rows
set limits {ratio_error 0.08 isi_pct 8 ratio_spread 0.03}

# The locked rows apply at 40 uA and Cpd 0.2 to 0.4 pF. The other points
# show how far the design holds.
set row_cpds    {0.2 0.3 0.4}
set row_current 40

proc point_key {corner cpd ua} {
    return ${corner}_${cpd}p_${ua}ua
}

proc main {} {
    global limits row_cpds row_current
    set out      build/rec/sweep_pulse
    set corners  {tt ss_cold ss_hot}
    set cpds     {0.1 0.2 0.3 0.4 0.5}
    set currents {5 10 20 40 80 120 200}

    # Cpd at 40 uA, then photocurrent at 0.3 pF
    set points {}
    foreach cpd $cpds {
        lappend points [list $cpd $row_current]
    }
    foreach ua $currents {
        if {$ua != $row_current} {
            lappend points [list 0.3 $ua]
        }
    }

    foreach corner $corners {
        foreach point $points {
            lassign $point cpd ua
            set key [point_key $corner $cpd $ua]
            record::queue $key pulse_point $corner $out/$key \
                --at cpd=${cpd}p --at ipeak_ua=$ua --samples 0
        }
    }
    set results [record::run]

    set text {}
    set missed {}
    set spreads {}
    foreach corner $corners {
        set rows {}
        foreach point $points {
            lassign $point cpd ua
            set key [point_key $corner $cpd $ua]
            set figures [dict create]
            foreach name {r_minus r_plus ratio_error isi_pct peak_mv ts_ns} {
                dict set figures $name [record::figure $results $key $name]
            }

            set failed {}
            foreach name {ratio_error isi_pct} {
                if {[dict get $figures $name] > [dict get $limits $name]} {
                    lappend failed $name
                }
            }
            set row [expr {$ua == $row_current && $cpd in $row_cpds}]
            if {[llength $failed] > 0} {
                lappend missed "$corner at $cpd pF and $ua uA: [join $failed {, }]"
            }
            lappend rows [list $cpd $ua \
                [format %.3f [dict get $figures r_minus]] \
                [format %.3f [dict get $figures r_plus]] \
                [format %.3f [dict get $figures ratio_error]] \
                [format %.2f [dict get $figures isi_pct]] \
                [format %.1f [dict get $figures peak_mv]] \
                [format %.3f [dict get $figures ts_ns]] \
                [expr {$row ? "yes" : "no"}] \
                [expr {[llength $failed] ? "missed" : "met"}]]
        }

        # spread of either ratio over the row's Cpd, and over all Cpd
        foreach {name range} [list row $row_cpds all {0.1 0.2 0.3 0.4 0.5}] {
            set spread 0.0
            foreach ratio {r_minus r_plus} {
                set values [lmap cpd $range {
                    record::figure $results [point_key $corner $cpd $row_current] $ratio
                }]
                set spread [expr {max($spread,
                    [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
            }
            dict set spreads $corner $name $spread
        }
        set row_spread [dict get $spreads $corner row]
        if {$row_spread > [dict get $limits ratio_spread]} {
            lappend missed [format "%s: ratio_spread %.3f over Cpd 0.2 to 0.4 pF" $corner $row_spread]
        }

        lappend text "The isolated pulse at $corner gives the figures below (t_s is the sampling\
            instant after the input's 50 % crossing, Row marks the points of the locked rows)."
        lappend text ""
        lappend text [record::table \
            {"Cpd (pF)" "I_pk (uA)" r- r+ ratio_error "isi (%)" "Peak (mV)" "t_s (ns)" Row Verdict} $rows]
        lappend text ""
        lappend text [format "Ratio spread at %s and %d uA: %.3f over Cpd 0.2 to 0.4 pF, %.3f over 0.1 to 0.5 pF." \
            $corner $row_current $row_spread [dict get $spreads $corner all]]
        lappend text ""
    }
    if {[llength $missed] == 0} {
        lappend text "Every point meets the ratio_error and isi limits, and the ratio spread is met at every corner."
    } else {
        lappend text "Missed: [join $missed {; }]."
    }
    record::publish $out [join $text "\n"]
}

record::main sweep_pulse main
