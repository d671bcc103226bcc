# ------------------------------------------------------------------------------
# overload.tcl  RZ PRBS7 eye at five times the specified photocurrent
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc main {} {
    set out     build/rec/overload
    set corners {tt ss_cold ff_cold}

    # pd_gain 5 gives 200 uA peaks and a 50.4 uA mean
    foreach corner $corners {
        record::queue $corner eye $corner $out/$corner --at cpd=0.4p --at pd_gain=5 --samples 0
    }
    set results [record::run]

    set rows {}
    foreach corner $corners {
        lappend rows [list $corner \
            [format %.0f [record::figure $results $corner bit_errors]] \
            [format %.1f [record::figure $results $corner opening_pct]] \
            [format %.2f [record::figure $results $corner int_drift_mv]]]
    }
    set text [list \
        "RZ PRBS7 at 200 uA peak (five times the eye bench's pattern, mean 50.4 uA) and Cpd 0.4 pF\
        gives the figures below. Errors are counted at 0 V; the drift is that of the offset\
        loop's integrator over the measured window, against the 1 mV of the eye_drift row at\
        the specified photocurrent." \
        "" \
        [record::table {Corner "Bit errors" "Opening (%)" "Drift (mV)"} $rows]]
    record::publish $out [join $text "\n"]
}

record::main overload main
