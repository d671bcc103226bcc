# ------------------------------------------------------------------------------
# modellong.tcl  PRBS15 eye and timing penalty on the model
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl model model.tcl]

namespace eval long {
    variable cpds       {0.2p 0.3p 0.4p}
    variable dt_ps      4
    variable every      5
    variable warmup     6000
    variable limit_pct  70.0
    variable offsets    {}
    for {set k -20} {$k <= 20} {incr k} {
        lappend offsets [expr {$k / 40.0}]
    }
}

proc long::main {} {
    variable cpds
    variable dt_ps
    variable every
    variable warmup
    variable limit_pct
    variable offsets
    set folder [post::folder]
    set bit $target::bit_s

    ngspice::run $folder [model::deck model_blocks.sp $folder] model_blocks.sp
    set binary [model::compile $folder]

    # isolated pulse, for h(ts) and the main cursor's place
    set pulse_input [file join $folder pulse.pwl]
    set t0 [model::pulse_input $pulse_input]

    # PRBS15 with one period's tail ahead of it, so that the offset loop has
    # settled when the measured period starts; zero-mean, as the loop holds
    # the output at its mean
    set prbs [stimulus::prbs15]
    set bits [concat [lrange $prbs end-[expr {$warmup - 1}] end] $prbs]
    set start 2e-9
    set points [stimulus::pwl $bits $start [stimulus::mean $prbs]]
    set prbs_input [file join $folder prbs15.pwl]
    model::write_input $prbs_input $points
    set stop_ns [expr {($start + ([llength $bits] + 2) * $bit) / 1e-9}]
    set measured_start [expr {$start + $warmup * $bit}]

    set figures {}
    foreach cpd $cpds {
        set tag [string map {. p} [string trimright $cpd p]]
        lassign [model::fit_run $folder $cpd tcl/model/modellong.tcl] parameters file
        set isolated [model::pulse_run $binary $file $pulse_input [file join $folder pulse_$tag] \
            $t0 $dt_ps]
        set centre [expr {$target::edge_s / 2.0 + [dict get $isolated ts] - $t0}]

        set output [model::simulate $binary $file $prbs_input [file join $folder prbs15_$tag.dat] \
            [file join $folder prbs15_$tag.log] $dt_ps $stop_ns $every]
        set data [wave::read $output time]
        set curve [model::eye_scan [wave::x $data] [wave::column $data vout] $prbs \
            $measured_start $bit $centre [dict get $isolated peak] $offsets]
        lassign [model::eye_range $curve $limit_pct] best top from to

        set channel [open [file join $folder penalty_$tag.txt] w]
        puts $channel "# offset_ui opening_pct errors_0v, Cpd $cpd"
        foreach point $curve {
            puts $channel [format "%7.3f %8.3f %6d" {*}$point]
        }
        close $channel

        set fewest [tcl::mathfunc::min {*}[lmap point $curve {lindex $point 2}]]
        set centre_point [lsearch -inline -real -index 0 $curve 0.0]
        lappend figures \
            peak_mv_$tag          [expr {1e3 * [dict get $isolated peak]}] \
            eye_best_pct_$tag     $top \
            best_offset_ui_$tag   $best \
            eye_centre_pct_$tag   [lindex $centre_point 1] \
            errors_0v_$tag        $fewest \
            errors_0v_centre_$tag [lindex $centre_point 2]
        set clean [model::error_free $curve]
        if {[llength $clean] == 2} {
            lappend figures \
                error_free_from_ui_$tag [lindex $clean 0] \
                error_free_to_ui_$tag   [lindex $clean 1]
        }
        if {$from ne ""} {
            lappend figures \
                range_from_ui_$tag $from \
                range_to_ui_$tag   $to \
                range_ui_$tag      [expr {$to - $from}]
        }
        foreach point $curve {
            lassign $point x opening
            set milli [expr {int(round($x * 1000))}]
            set sign [expr {$milli < 0 ? "m" : "p"}]
            lappend figures eye_pct_${tag}_$sign[format %03d [expr {abs($milli)}]] $opening
        }
    }
    return $figures
}

post::report model_long long::main
