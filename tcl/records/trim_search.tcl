# ------------------------------------------------------------------------------
# trim_search.tcl  Trim codes against ratio_error, with the logic's choice
# ------------------------------------------------------------------------------
# With the on-chip reference, the oscillator runs at every code and the pulse
# bench at every fourth code and then at the two codes on each side of the
# best one. The
# logic in Icarus calibrates on the oscillator's periods, and its choice is
# set against the best code.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $record::root tcl calibrated calibrated.tcl]

proc period_lookup {periods code} {
    if {![dict exists $periods $code]} {
        error "no oscillator period at code $code"
    }
    return [dict get $periods $code]
}

proc main {} {
    global env
    set out     build/rec/trim_search
    set corners {tt ss_hot ss_cold ff_cold}
    if {[info exists env(CORNERS)] && $env(CORNERS) ne ""} {
        set corners $env(CORNERS)
    }
    set onchip [list --at iref_kind=1 --samples 0]

    # oscillator at every code, pulse at every fourth code
    foreach corner $corners {
        for {set code 0} {$code < 32} {incr code} {
            record::queue osc_${corner}_$code taucal_osc $corner $out/osc_${corner}_$code \
                --at trim_code=$code {*}$onchip
            if {$code % 4 == 2} {
                record::queue pulse_${corner}_$code pulse $corner $out/pulse_${corner}_$code \
                    --at trim_code=$code {*}$onchip
            }
        }
    }
    set results [record::run]

    # the codes beside each corner's best of the first pass
    foreach corner $corners {
        set best -1
        for {set code 2} {$code < 32} {incr code 4} {
            set error [record::figure $results pulse_${corner}_$code ratio_error]
            if {$best < 0 || $error < $lowest} {
                set lowest $error
                set best $code
            }
        }
        foreach code [list [expr {$best - 2}] [expr {$best - 1}] [expr {$best + 1}] [expr {$best + 2}]] {
            if {$code >= 0 && $code <= 31} {
                record::queue pulse_${corner}_$code pulse $corner $out/pulse_${corner}_$code \
                    --at trim_code=$code {*}$onchip
            }
        }
    }
    set results [dict merge $results [record::run]]

    # the logic's choice at each corner
    set choices [dict create]
    foreach corner $corners {
        set periods [dict create]
        for {set code 0} {$code < 32} {incr code} {
            dict set periods $code [record::figure $results osc_${corner}_$code period_ns]
        }
        set folder [file join $record::root $out logic_$corner]
        file mkdir $folder
        dict set choices $corner [calibrated::calibrate $folder [list period_lookup $periods]]
    }

    # calibrated at one temperature end, run at the other: the same process
    # and supply at -40 and 85 C
    set swaps {}
    foreach {cold hot} {ss_cold ss_hot tt_low_cold tt_hot} {
        if {$cold ni $corners || $hot ni $corners} continue
        foreach {from to} [list $cold $hot $hot $cold] {
            set code [dict get [dict get $choices $from] code]
            lappend swaps $from $to $code
            if {![dict exists $results pulse_${to}_$code]} {
                record::queue pulse_${to}_$code pulse $to $out/pulse_${to}_$code \
                    --at trim_code=$code {*}$onchip
            }
        }
    }
    set results [dict merge $results [record::run]]

    set text {}
    set summary {}
    foreach corner $corners {
        set choice [dict get $choices $corner]
        set periods [dict create]
        for {set code 0} {$code < 32} {incr code} {
            dict set periods $code [record::figure $results osc_${corner}_$code period_ns]
        }

        set rows {}
        set best -1
        for {set code 0} {$code < 32} {incr code} {
            set key pulse_${corner}_$code
            if {[dict exists $results $key]} {
                set error [record::figure $results $key ratio_error]
                if {$best < 0 || $error < $lowest} {
                    set lowest $error
                    set best $code
                }
                set shown [format %.4f $error]
                set spread [format %.4f [record::figure $results $key ratio_spread]]
            } else {
                set shown -
                set spread -
            }
            set period [dict get $periods $code]
            set step [expr {$code > 0 ? [format %.2f [expr {100.0 * ($period /
                [dict get $periods [expr {$code - 1}]] - 1.0)}]] : "-"}]
            lappend rows [list $code [format %.3f $period] $step $shown $spread]
        }
        set chosen [dict get $choice code]
        lappend summary [list $corner $chosen [dict get $choice cal_done] [dict get $choice cal_error] \
            $best [format %.4f $lowest] [expr {abs($chosen - $best)}] \
            [expr {abs($chosen - $best) <= 1 && [dict get $choice cal_error] == 0 ? "met" : "missed"}]]
        lappend text "At $corner, with the on-chip reference, the oscillator and the pulse bench give\
            the figures below (step: period change from the code below, %)."
        lappend text ""
        lappend text [record::table {Code "Period (ns)" "Step (%)" ratio_error ratio_spread} $rows]
        lappend text ""
    }
    lappend text "The logic's choice against the best code is given below."
    lappend text ""
    lappend text [record::table {Corner Chosen cal_done cal_error Best "Best ratio_error" Distance Verdict} $summary]
    if {[llength $swaps] > 0} {
        set rows {}
        foreach {from to code} $swaps {
            set error [record::figure $results pulse_${to}_$code ratio_error]
            lappend rows [list $from $to $code [format %.4f $error] \
                [format %.4f [record::figure $results pulse_${to}_$code ratio_spread]] \
                [format %.2f [record::figure $results pulse_${to}_$code isi_pct]] \
                [expr {$error <= 0.08 ? "met" : "missed"}]]
        }
        lappend text ""
        lappend text "Calibrated at one temperature end and run at the other, the pulse rows are given below."
        lappend text ""
        lappend text [record::table {"Calibrated at" "Run at" Code ratio_error ratio_spread "isi (%)" Verdict} $rows]
    }
    record::publish $out [join $text "\n"]
}

record::main trim_search main
