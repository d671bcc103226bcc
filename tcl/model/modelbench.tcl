# ------------------------------------------------------------------------------
# modelbench.tcl  Model bench: block fits, RNM run, transistor comparison
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl model model.tcl]

namespace eval bench {
    variable cpds    {0.2p 0.3p 0.4p}
    variable dt_ps   1
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc bench::main {} {
    variable cpds
    variable dt_ps
    set folder [post::folder]

    # block transfers and the transistor pulse
    ngspice::run $folder [model::deck model_blocks.sp $folder] model_blocks.sp
    ngspice::run $folder [model::deck model_pulse.sp $folder] model_pulse.sp

    # the stimulus, as the pulse include carries it
    set input [file join $folder model_input.pwl]
    set t0_model [model::pulse_input $input]

    set binary [model::compile $folder]
    set figures {}
    set worst -1.0
    foreach cpd $cpds {
        set tag [string map {. p} [string trimright $cpd p]]

        # model and transistors on the same pulse
        lassign [model::fit_run $folder $cpd tcl/model/modelbench.tcl] parameters file
        set modelled [model::pulse_run $binary $file $input [file join $folder model_$tag] \
            $t0_model $dt_ps]

        set data [wave::read [file join $folder transistor_$cpd.dat] time]
        set times [wave::x $data]
        set current [wave::column $data iin]
        if {[catch {stimulus::check_single $times $current} message]} {
            error "transistor_$cpd.dat: $message"
        }
        set transistor [pulse::measure $times [wave::column $data vdiff] \
            [pulse::onset $times $current]]

        lassign [model::cursor_error $transistor $modelled] error where
        if {$error > $worst} {
            set worst $error
            set worst_cpd [string trimright $cpd p]
            set worst_bits $where
        }
        lappend figures \
            cursor_error_$tag     $error \
            peak_mv_model_$tag    [expr {1e3 * [dict get $modelled peak]}] \
            peak_mv_$tag          [expr {1e3 * [dict get $transistor peak]}] \
            rgc_f0_ghz_$tag       [expr {1e-9 * [dict get $parameters rgc_f0_hz]}] \
            rgc_q_$tag            [dict get $parameters rgc_q]
        if {$cpd eq "0.3p"} {
            foreach name $model::names {
                set value [dict get $parameters $name]
                switch -glob -- $name {
                    loop_corner_hz { lappend figures loop_corner_khz [expr {1e-3 * $value}] }
                    *_hz     { lappend figures [string range $name 0 end-3]_ghz [expr {1e-9 * $value}] }
                    *_zero_s { lappend figures [string range $name 0 end-2]_ps [expr {1e12 * $value}] }
                    default  { lappend figures $name $value }
                }
            }
        }
    }
    lappend figures \
        cursor_error          $worst \
        cursor_error_cpd_pf   $worst_cpd \
        cursor_error_bits     $worst_bits
    return $figures
}

post::report model bench::main
