# ------------------------------------------------------------------------------
# conditions.tcl  Offset at the crossings, power over supply and temperature
# ------------------------------------------------------------------------------

package require csv
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Reads the least and greatest value of each row from one run's values.csv.
proc spread {out} {
    set path [file join $record::root $out spec values.csv]
    if {[catch {open $path r} channel]} {
        error "no values in $out ($channel)"
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            error "$path: unreadable value in '$line'"
        }
        if {[dict exists $found $row]} {
            lassign [dict get $found $row] low high
            dict set found $row [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        } else {
            dict set found $row [list $value $value]
        }
    }
    return $found
}

proc main {} {
    set out       build/rec/conditions
    set crossings {ff_hot_wcs ss_cold_bcs ff_hot_bcs sf_cold fs_cold tt_hot}
    set supplies  {tt tt_low_cold tt_high_cold tt_high_hot}
    set locked    {ss_hot ss_cold ff_cold}

    foreach corner [concat $supplies $locked $crossings] {
        record::queue power_$corner power $corner $out/power_$corner --samples 0
    }
    foreach corner $crossings {
        record::queue offset_$corner offset $corner $out/offset_$corner --samples 30
    }
    # A sampled run that misses a row exits with 1; its values.csv still
    # holds the spread, and a run without one fails below.
    set results [record::run failed]
    dict for {key message} $failed {
        if {![string match offset_* $key]} {
            error "$key: $message"
        }
    }

    # power
    set rows {}
    set worst {0 -}
    foreach corner [concat $supplies $locked $crossings] {
        set power [record::figure $results power_$corner total_mw]
        if {$power > [lindex $worst 0]} {
            set worst [list $power $corner]
        }
        lappend rows [list $corner [format %.2f $power]]
    }
    set text [list \
        "Supply and bias power (power bench, reference pins included) is given below at typical\
        process over supply and temperature, at the locked corners and at the crossings. The\
        specification's row is judged at tt, 1.20 V, 27 C." \
        "" \
        [record::table {Corner "Power (mW)"} $rows] \
        "" \
        [format "Highest: %.2f mW at %s." {*}$worst] \
        ""]

    # offset, mean -+ 3 sigma of 30 samples
    set names {offset offset_data_mean offset_photocurrent_max}
    set rows {}
    set worst {0 - -}
    foreach corner $crossings {
        set found [spread $out/offset_$corner]
        set row [list $corner]
        set largest 0
        foreach name $names {
            if {![dict exists $found $name]} {
                error "offset run at $corner has no row $name"
            }
            lassign [dict get $found $name] low high
            lappend row [format "%.2f / %.2f" $low $high]
            set size [expr {max(abs($low), abs($high))}]
            set largest [expr {max($largest, $size)}]
            if {$size > [lindex $worst 0]} {
                set worst [list $size $name $corner]
            }
        }
        lappend row [expr {$largest <= 10 ? "met" : "missed"}]
        lappend rows $row
    }
    lappend text "Differential output offset at the crossings (mean - 3 sigma / mean + 3 sigma of\
        30 mismatch samples, mV) is given below: dark, at the RZ PRBS7 mean photocurrent and at\
        50 uA DC."
    lappend text ""
    lappend text [record::table {Corner Dark "Data mean" "50 uA" Rows} $rows]
    lappend text ""
    lappend text [format "Largest: %.2f mV (%s at %s)." {*}$worst]
    record::publish $out [join $text "\n"]
}

record::main conditions main
