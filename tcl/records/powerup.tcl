# ------------------------------------------------------------------------------
# powerup.tcl  Power-up record with late reference currents
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# sg13_lv limits of the SG13G2 Process Specification, Rev. 1.2, section 2.1:
# VGS at most 1.65 V (125 C), and BVDSS of the 10 x 0.13 um2 nmos at least 2.0 V
set gate_limit_v      1.65
set breakdown_limit_v 2.0

# the references are complete at 3.2 us, and the bench stops at 80 us
set references_us 3.2

proc main {} {
    global gate_limit_v breakdown_limit_v references_us
    set out     build/rec/powerup
    set corners {tt ss_cold}

    foreach corner $corners {
        record::queue $corner powerup $corner $out/$corner --samples 0
    }
    set results [record::run]

    set rows {}
    set verdicts {}
    foreach corner $corners {
        set vin    [record::figure $results $corner vin_max_v]
        set at     [record::figure $results $corner vin_peak_us]
        set vgs    [record::figure $results $corner vgs_max_v]
        set vgd    [record::figure $results $corner vgd_max_v]
        set final  [record::figure $results $corner final_mv]
        set settle [record::figure $results $corner settle_us]
        set tail   [record::figure $results $corner tail_dev_mv]
        set settled [expr {$tail < 1.0}]
        lappend rows [list $corner \
            [format %.2f $vin] [format %.2f $at] [format %.3f $vgs] [format %.2f $vgd] \
            [format %.2f $final] \
            [expr {$settled ? [format %.2f [expr {$settle - $references_us}]] : "no"}]]
        lappend verdicts [format "At %s the input reaches %.2f V against the %.1f V drain breakdown\
            and the sink's gate-drain voltage %.2f V against the %.2f V gate limit (%s)." \
            $corner $vin $breakdown_limit_v $vgd $gate_limit_v \
            [expr {$vin <= $breakdown_limit_v && $vgd <= $gate_limit_v ? "within" : "exceeded"}]]
    }

    set text [list \
        "Power-up with vdd ramped in 1 us, both references arriving 2 us later in 200 ns, and 40 uA\
        of photocurrent throughout, gives the figures below (settling counted from 3.2 us, to 1 mV\
        of the final differential output)." \
        "" \
        [record::table {Corner "max v(in) (V)" "at (us)" "max VGS sink (V)" "max VGD sink (V)"
            "final output (mV)" "settling (us)"} $rows] \
        "" \
        {*}$verdicts]
    record::publish $out [join $text "\n"]
}

record::main powerup main
