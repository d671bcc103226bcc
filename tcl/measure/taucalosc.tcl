# ------------------------------------------------------------------------------
# taucalosc.tcl  Replica oscillator tracking and delay figures
# ------------------------------------------------------------------------------

namespace eval taucalosc {
    # Period over the shaping unit's R*C at the typical corner, code 16. The
    # calibration target assumes this ratio, so a corner's tracking error is
    # its own ratio against it. Taken from the taucal_osc bench at tt; it must
    # follow any change of the cell or of its trim bank.
    variable typical_ratio 333.4

    variable names {period_ns duty idle_na delay_up_ns delay_down_ns r_unit_ohm c_unit_ff rc_ps}
}

# ------------------------------------------------------------------ log lines

# Figures of the taucal_osc deck's log, one "name = value" line each. Other
# lines are ngspice's own and pass; a figure line that does not parse, a
# figure given twice or missing, and a value that is not a finite number fail.
proc taucalosc::parse {text} {
    variable names
    set figures {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name ni $names} {
            continue
        }
        if {[llength $words] != 3 || [lindex $words 1] ne "="} {
            error "taucalosc: unparsed line '$line'"
        }
        set value [lindex $words 2]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "taucalosc: unparsed line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "taucalosc: $name given twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "taucalosc: no $name in the log"
        }
    }
    return $figures
}

# ------------------------------------------------------------------ figures

# Period over R*C, its error against the typical ratio in percent, and the
# slower of the two loop delays in percent of the period
proc taucalosc::measure {figures {typical {}}} {
    variable typical_ratio
    if {$typical eq ""} {
        set typical $typical_ratio
    }
    set period [dict get $figures period_ns]
    set rc     [dict get $figures rc_ps]
    set up     [dict get $figures delay_up_ns]
    set down   [dict get $figures delay_down_ns]
    if {$period <= 0 || $rc <= 0} {
        error "taucalosc: period $period ns and R*C $rc ps must be positive"
    }
    if {$up < 0 || $down < 0} {
        error "taucalosc: negative loop delay ($up, $down ns)"
    }
    set ratio [expr {$period * 1e3 / $rc}]
    return [dict create \
        period_per_rc $ratio \
        tracking_pct  [expr {100.0 * ($ratio / $typical - 1.0)}] \
        delay_pct     [expr {100.0 * max($up, $down) / $period}]]
}
