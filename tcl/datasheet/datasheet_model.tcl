# ------------------------------------------------------------------------------
# datasheet_model.tcl  Model tables of the datasheet from the runs
# ------------------------------------------------------------------------------

# tclsh tcl/datasheet/datasheet_model.tcl -label LABEL -signoff DIR -record DIR -out FILE
# reads the model bench's logs of a `signoff run signoff/frontend.toml` and
# the logs of `make model-long`.

source [file join [file dirname [file normalize [info script]]] .. records common.tcl]

namespace eval dsmodel {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable cpds    {0p2 0p3 0p4}
    variable number  {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Figures "name = value" of one command log; any other line that looks like
# a figure but does not parse fails
proc dsmodel::figures {path} {
    variable number
    if {[catch {open $path r} channel]} {
        error "dsmodel: cannot read $path"
    }
    set figures [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp "^(\\w+) = ($number)\$" $line -> name value]} {
            close $channel
            error "dsmodel: $path: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    close $channel
    if {[dict size $figures] == 0} {
        error "dsmodel: $path holds no figure"
    }
    return $figures
}

proc dsmodel::get {figures name path} {
    if {![dict exists $figures $name]} {
        error "dsmodel: $path has no $name"
    }
    return [dict get $figures $name]
}

proc dsmodel::render {label signoff record} {
    variable corners
    variable cpds
    set bench {}
    foreach corner $corners {
        set path [file join $signoff spec model $corner command.log]
        dict set bench $corner [list [figures $path] $path]
    }
    lassign [dict get $bench tt] tt path
    set f [list apply {{figures path name} {dsmodel::get $figures $name $path}} $tt $path]
    set text {}
    lappend text "The fitted parameters at tt, Cpd 0.3 pF, come from the model bench of\
        $label (drawn core extracted). They are listed in the following table."
    lappend text ""
    lappend text [record::table {Block Transfer "Fitted at tt"} [list \
        [list "RGC input" "R (1 + s tz) / ((1 + s/w_out) pair(w0, Q))" \
            [format "R %.0f Ohm, tz %.1f ps, out %.2f GHz, pair %.2f GHz Q %.2f" \
                [{*}$f rgc_gain_ohm] [{*}$f rgc_zero_ps] [{*}$f rgc_out_ghz] [{*}$f rgc_f0_ghz] [{*}$f rgc_q]]] \
        [list shaper1 "K (1 + s tz) / pair(w0, Q)" \
            [format "K %.3f, tz %.1f ps, pair %.3f GHz Q %.2f" \
                [{*}$f shaper1_gain] [{*}$f shaper1_zero_ps] [{*}$f shaper1_f0_ghz] [{*}$f shaper1_q]]] \
        [list shaper2 "K (1 + s tz) / pair(w0, Q)" \
            [format "K %.3f, tz %.1f ps, pair %.3f GHz Q %.2f" \
                [{*}$f shaper2_gain] [{*}$f shaper2_zero_ps] [{*}$f shaper2_f0_ghz] [{*}$f shaper2_q]]] \
        [list "gain stage" "K VL tanh(pair(w0, Q) x / VL) / (1 + s/w3)" \
            [format "K %.3f, pair %.2f GHz Q %.2f, w3 %.1f GHz, VL %.3f V" \
                [{*}$f gain_gain] [{*}$f gain_f0_ghz] [{*}$f gain_q] [{*}$f gain_pole_ghz] [{*}$f gain_limit_v]]] \
        [list buffer "K (1 + s tz) / (1 + s/w)" \
            [format "K %.3f, tz %.1f ps, pole %.2f GHz" \
                [{*}$f buffer_gain] [{*}$f buffer_zero_ps] [{*}$f buffer_ghz]]] \
        [list "offset loop" "s / (s + w_c)" [format "corner %.0f kHz" [{*}$f loop_corner_khz]]]]]
    lappend text ""

    lappend text "The model's cursors differ from the transistors' by the amounts in the\
        following table ($label, every corner, row model_agreement at most 0.03). The\
        peaks are h(t_s) of the model and of the transistors at Cpd 0.3 pF."
    lappend text ""
    set rows {}
    foreach corner $corners {
        lassign [dict get $bench $corner] figures path
        set row [list $corner]
        foreach cpd $cpds {
            lappend row [format %.4f [get $figures cursor_error_$cpd $path]]
        }
        lappend row [format %g [get $figures cursor_error_bits $path]] \
            [format "%.1f / %.1f" [get $figures peak_mv_model_0p3 $path] [get $figures peak_mv_0p3 $path]]
        lappend rows $row
    }
    lappend text [record::table {Corner "Cpd 0.2 pF" "Cpd 0.3 pF" "Cpd 0.4 pF" "Worst at (bits)"
        "Peak model / transistors (mV)"} $rows]
    lappend text ""

    lappend text "The PRBS15 runs of `make model-long` ($label) give the ranges in the\
        following table. The eye is over the model's h(t_s), and offsets are from the\
        main cursor in unit intervals."
    lappend text ""
    set rows {}
    foreach corner $corners {
        set path [file join $record $corner spec model_long $corner command.log]
        set figures [figures $path]
        foreach cpd $cpds {
            set row [list $corner [string map {p .} $cpd] \
                [format %.1f [get $figures eye_centre_pct_$cpd $path]]]
            if {[dict exists $figures range_from_ui_$cpd]} {
                lappend row [format "%+.3f to %+.3f" [get $figures range_from_ui_$cpd $path] \
                    [get $figures range_to_ui_$cpd $path]]
            } else {
                lappend row none
            }
            if {[get $figures errors_0v_centre_$cpd $path] > 0} {
                lappend row none
            } else {
                lappend row [format "%+.3f to %+.3f" [get $figures error_free_from_ui_$cpd $path] \
                    [get $figures error_free_to_ui_$cpd $path]]
            }
            lappend rows $row
        }
    }
    lappend text [record::table {Corner "Cpd (pF)" "Eye at 0 (%)" "Eye >= 70 % (UI)" "No errors at 0 V (UI)"} $rows]
    return [join $text "\n"]
}

proc dsmodel::main {arguments} {
    set options [dict create -label "" -signoff "" -record "" -out ""]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} { error "dsmodel: unknown option $key" }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} { error "dsmodel: $key is required" }
    }
    set body [render [dict get $options -label] [dict get $options -signoff] [dict get $options -record]]
    set rule ".. [string repeat - 78]"
    set text [join [list $rule ".. [file tail [dict get $options -out]]  Model tables from the runs" $rule \
        ".. Generated by tcl/datasheet/datasheet_model.tcl from [dict get $options -label]." \
        ".. Edit the generator, not this file." "" $body ""] "\n"]
    set channel [open [dict get $options -out] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dsmodel::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
