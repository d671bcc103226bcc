# ------------------------------------------------------------------------------
# crossings.tcl  Figures of the crossing sign-off as a table
# ------------------------------------------------------------------------------

package require csv
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc main {} {
    set path [file join $record::root build signoff crossings spec values.csv]
    if {[catch {open $path r} channel]} {
        error "no crossing run ($channel)"
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    # row, corner and Cpd
    set values  [dict create]
    set corners {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        set cpd -
        regexp {^(\S+) cpd=(\S+)$} $where -> where cpd
        if {$where ni $corners} {
            lappend corners $where
        }
        dict set values $row $where $cpd $value
    }

    set columns {
        ratio_error     -    %.3f
        ratio_spread    -    %.3f
        isi             -    %.2f
        transimpedance  0.2p %.1f
        transimpedance  0.4p %.1f
        input_stability 0.2p %.1f
        input_stability 0.4p %.1f
        noise           0.2p %.1f
        noise           0.4p %.1f
        eye             0.2p %.1f
        eye             0.4p %.1f
        function        0.2p %.0f
        function        0.4p %.0f
    }
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach {name cpd form} $columns {
            if {![dict exists $values $name $corner $cpd]} {
                error "$path has no $name at $corner $cpd"
            }
            lappend row [format $form [dict get $values $name $corner $cpd]]
        }
        lappend rows $row
    }
    set header {Corner ratio_error ratio_spread "isi (%)" "Zt 0.2p (dBOhm)" "Zt 0.4p"
        "PM 0.2p (deg)" "PM 0.4p" "Noise 0.2p (nA)" "Noise 0.4p" "Eye 0.2p (%)" "Eye 0.4p" "Errors 0.2p" "Errors 0.4p"}
    set text [list \
        "The crossing corners give the figures below, from the last run of signoff/crossings.toml." \
        "" \
        [record::table $header $rows]]
    record::publish build/rec/crossings [join $text "\n"]
}

record::main crossings main
