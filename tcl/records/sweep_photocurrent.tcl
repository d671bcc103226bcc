# ------------------------------------------------------------------------------
# sweep_photocurrent.tcl  Offset loop range table, 0 to 50 uA
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc main {} {
    set out      build/rec/sweep_photocurrent
    set corners  {tt ss_hot ss_cold ff_cold}
    set currents {0 5 10 15 20 25 30 35 40 45 50}

    # device parameters need the schematic's instance names
    foreach corner $corners {
        record::queue $corner sweep_photocurrent $corner $out/$corner --schematic --samples 0
    }
    set results [record::run]

    set text {}
    foreach corner $corners {
        set rows {}
        set worst_vos 0.0
        set worst_margin Inf
        foreach ua $currents {
            set vos  [record::figure $results $corner vos_mv_$ua]
            set vint [record::figure $results $corner vint_mv_$ua]
            set row  [list $ua [format %.2f $vos] [format %.1f $vint]]
            foreach device {m5 m6} {
                lappend row [format %.1f [record::figure $results $corner ${device}_ua_$ua]]
            }
            set saturated 1
            foreach device {m5 m6 m2} {
                set margin [record::figure $results $corner ${device}_margin_mv_$ua]
                lappend row [format %.0f $margin]
                set worst_margin [expr {min($worst_margin, $margin)}]
                if {$margin <= 0} {
                    set saturated 0
                }
            }
            foreach node {si sr} {
                lappend row [format %.0f [record::figure $results $corner ${node}_mv_$ua]]
            }
            set worst_vos [expr {max($worst_vos, abs($vos))}]
            lappend row [expr {abs($vos) <= 10 && $saturated ? "met" : "missed"}]
            lappend rows $row
        }
        lappend text "The offset loop at $corner holds the figures below with nominal devices\
            (drain currents of the injection pair, VDS - VDsat in mV of the injection pair and of\
            the sense device on vint, and the voltage across the two tail resistors)."
        lappend text ""
        lappend text [record::table \
            {"I_pd (uA)" "Offset (mV)" "vint - vref (mV)" "I_M5 (uA)" "I_M6 (uA)"
             M5 M6 "M2 sense" "si (mV)" "sr (mV)" Verdict} $rows]
        lappend text ""
        lappend text [format "Worst at %s: offset %.2f mV, saturation margin %.0f mV." \
            $corner $worst_vos $worst_margin]
        lappend text ""
    }
    record::publish $out [join $text "\n"]
}

record::main sweep_photocurrent main
