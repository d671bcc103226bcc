# ------------------------------------------------------------------------------
# plot_data.tcl  Plot data for the datasheet figures
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/datasheet/plot_data.tcl TYPICAL_FOLDER OUT_FOLDER
# TYPICAL_FOLDER holds the runs of `make typical`, one folder a bench.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl measure pulse.tcl]
source [file join $root tcl stimulus stimulus.tcl]

lassign $argv typical out
if {$out eq "" || [llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/datasheet/plot_data.tcl TYPICAL_FOLDER OUT_FOLDER"
    exit 2
}
set pulse_run [file join $typical pulse spec pulse tt]
set eye_run   [file join $typical eye spec eye tt]
file mkdir $out
set bit $target::bit_s

# pulse responses normalised to h(t_s), time in bits from t_s
foreach cpd {0.2p 0.3p 0.4p} {
    set data   [wave::read [file join $pulse_run pulse_$cpd.dat] time]
    set times  [wave::x $data]
    set output [wave::column $data vdiff]
    set t0     [pulse::onset $times [wave::column $data iin]]
    set result [pulse::measure $times $output $t0]
    set ts     [dict get $result ts]
    set channel [open [file join $out pulse_$cpd.txt] w]
    for {set k -200} {$k <= 400} {incr k} {
        set t [expr {$ts + $k * 0.01 * $bit}]
        puts $channel [format "%.3f %.5f" [expr {$k * 0.01}] \
            [expr {[pulse::h $times $output [dict get $result zero] $t] / [dict get $result peak]}]]
    }
    close $channel
}
set channel [open [file join $out target.txt] w]
for {set k -200} {$k <= 400} {incr k} {
    puts $channel [format "%.3f %.5f" [expr {$k * 0.01}] [target::ho [expr {$k * 0.01}]]]
}
close $channel

# eye: the measured PRBS window folded on two bits, in mV
set data   [wave::read [file join $eye_run eye.dat] time]
set times  [wave::x $data]
set output [wave::column $data vdiff]
set pattern [stimulus::eye_pattern]
set start [expr {[dict get $pattern start] + [dict get $pattern first] * $bit}]
set stop  [expr {$start + [dict get $pattern count] * $bit}]
set channel [open [file join $out eye.txt] w]
for {set t $start} {$t < $stop} {set t [expr {$t + 2 * $bit}]} {
    for {set k 0} {$k < 320} {incr k} {
        set x [expr {$t + $k * 5e-12}]
        if {$x > $stop} break
        puts $channel [format "%.4f %.3f" [expr {$k * 5e-12 / $bit}] [expr {1e3 * [wave::at $times $output $x]}]]
    }
    puts $channel ""
}
close $channel

# transimpedance in dBOhm and input-referred noise density in pA/sqrt(Hz)
foreach cpd {0.2p 0.4p} {
    set data [wave::read [file join $typical ac spec ac tt_cpd_$cpd ac_stages.dat] frequency]
    lassign [wave::complex $data iin] in_re in_im
    lassign [wave::complex $data buffer] out_re out_im
    set channel [open [file join $out zt_$cpd.txt] w]
    foreach f [wave::x $data] x_re $in_re x_im $in_im y_re $out_re y_im $out_im {
        set zt [expr {hypot($y_re, $y_im) / hypot($x_re, $x_im)}]
        puts $channel [format "%.5e %.3f" $f [expr {20 * log10($zt)}]]
    }
    close $channel

    set data [wave::read [file join $typical noise spec noise tt_cpd_$cpd noise_density.dat] frequency]
    set channel [open [file join $out noise_$cpd.txt] w]
    foreach f [wave::x $data] density [wave::column $data inoise_spectrum] {
        puts $channel [format "%.5e %.3f" $f [expr {1e12 * $density}]]
    }
    close $channel
}
