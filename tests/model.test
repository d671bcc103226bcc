# ------------------------------------------------------------------------------
# model.test  RNM primitives, parameter file and model measurements
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model model.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

set scratch [file join [tcltest::temporaryDirectory] model]
file mkdir $scratch


# ------------------------------------------------------------------ closed forms

set pi [expr {acos(-1.0)}]

# Unit-step response of w0^2 / (s^2 + w0/q s + w0^2) and its slope
proc pair_step {f0 q t} {
    set w0 [expr {2.0 * $::pi * $f0}]
    set sigma [expr {-$w0 / (2.0 * $q)}]
    set disc [expr {$sigma * $sigma - $w0 * $w0}]
    if {abs($disc) < 1e-9 * $w0 * $w0} {
        return [list [expr {1.0 - (1.0 + $w0 * $t) * exp(-$w0 * $t)}] \
                     [expr {$w0 * $w0 * $t * exp(-$w0 * $t)}]]
    }
    if {$disc < 0} {
        set wd [expr {sqrt(-$disc)}]
        return [list [expr {1.0 - exp($sigma * $t) * (cos($wd * $t) - $sigma / $wd * sin($wd * $t))}] \
                     [expr {$w0 * $w0 / $wd * exp($sigma * $t) * sin($wd * $t)}]]
    }
    set p1 [expr {$sigma + sqrt($disc)}]
    set p2 [expr {$sigma - sqrt($disc)}]
    return [list [expr {1.0 + ($p2 * exp($p1 * $t) - $p1 * exp($p2 * $t)) / ($p1 - $p2)}] \
                 [expr {$p1 * $p2 * (exp($p1 * $t) - exp($p2 * $t)) / ($p1 - $p2)}]]
}

# Largest error of every primitive's step against its closed form, relative
# to 1 (responses) or to w0 (the pair's slope)
proc step_errors {f q zero dt_ps steps} {
    global root scratch
    set binary [file join $scratch step.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -s model_step_tb -o $binary \
            [file join $root tests cases model_step_tb.sv] \
            {*}[lmap m {real_pole pole_pair shaper buffer offset_loop} {file join $root model $m.sv}]
    }
    set text [exec vvp -n $binary +f_hz=$f +q=$q +zero_s=$zero +dt_ps=$dt_ps +steps=$steps]
    set w [expr {2.0 * $::pi * $f}]
    set worst {0.0 0.0 0.0 0.0 0.0 0.0}
    set count 0
    foreach line [split $text "\n"] {
        if {![string is double -strict [lindex $line 0]]} continue
        lassign $line t pole pair slope shaper buffer loop
        lassign [pair_step $f $q $t] pair_expected slope_expected
        set expected [list \
            [expr {1.0 - exp(-$w * $t)}] \
            $pair_expected \
            [expr {$slope_expected / $w}] \
            [expr {$pair_expected + $zero * $slope_expected}] \
            [expr {1.0 - (1.0 - $w * $zero) * exp(-$w * $t)}] \
            [expr {exp(-$w * $t)}]]
        set got [list $pole $pair [expr {$slope / $w}] $shaper $buffer $loop]
        set i 0
        foreach e $expected g $got {
            lset worst $i [expr {max([lindex $worst $i], abs($g - $e))}]
            incr i
        }
        incr count
    }
    if {$count != $steps} { error "step bench wrote $count of $steps steps" }
    return [lmap e $worst {expr {$e < 1e-9 ? "exact" : [format %.3g $e]}}]
}

test model-1.1 {primitives match their closed forms, underdamped pair} -body {
    step_errors 1e9 0.8 -1e-11 5 400
} -result {exact exact exact exact exact exact}

test model-1.2 {primitives match their closed forms, overdamped pair} -body {
    step_errors 2e9 0.3 2e-11 1 2000
} -result {exact exact exact exact exact exact}

test model-1.3 {primitives match their closed forms, critically damped pair} -body {
    step_errors 0.5e9 0.5 0.0 10 300
} -result {exact exact exact exact exact exact}

# A pole at twice the frequency must not pass as the closed form
test model-1.4 {closed form at a doubled frequency is far off} -body {
    set t 0.3e-9
    list [expr {abs([lindex [pair_step 1e9 0.8 $t] 0] - [lindex [pair_step 2e9 0.8 $t] 0]) > 0.1}] \
         [expr {abs((1.0 - exp(-2 * $pi * 1e9 * $t)) - (1.0 - exp(-2 * $pi * 2e9 * $t))) > 0.1}]
} -result {1 1}

# ------------------------------------------------------------------ parameter file

set good_parameters [dict create \
    rgc_gain_ohm 1000.0 rgc_zero_s 25e-12 rgc_out_hz 1.4e9 rgc_f0_hz 2.1e9 rgc_q 0.8 \
    shaper1_gain 1.3 shaper1_zero_s -10e-12 shaper1_f0_hz 1.3e9 shaper1_q 0.7 \
    shaper2_gain 1.3 shaper2_zero_s -11e-12 shaper2_f0_hz 1.4e9 shaper2_q 0.7 \
    gain_gain 1.66 gain_f0_hz 1.85e9 gain_q 0.46 gain_pole_hz 12e9 gain_limit_v 10.0 \
    buffer_gain 0.85 buffer_zero_s 8e-12 buffer_hz 8e9 loop_corner_hz 1.0]

proc chain_binary {} {
    global scratch
    set binary [file join $scratch frontend_model.vvp]
    if {![file exists $binary]} {
        set binary [model::compile $scratch]
    }
    return $binary
}

# Runs the chain on a 1 uA step from 1 ns; returns the output at 30 ns
proc chain_step {parameters_path} {
    global scratch
    set input [file join $scratch step.pwl]
    model::write_input $input {0.0 0.0 1e-9 0.0 1.001e-9 1e-6 1e-6 1e-6}
    set output [model::simulate [chain_binary] $parameters_path $input \
        [file join $scratch step.dat] [file join $scratch step.log] 1 30]
    set data [wave::read $output time]
    return [lindex [wave::column $data vout] end]
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc parameter_text {parameters} {
    set text ""
    dict for {name value} $parameters {
        append text [format "%-16s %.10g\n" $name $value]
    }
    return $text
}

test model-2.1 {chain settles to the product of its gains} -body {
    set path [file join $scratch good.par]
    model::write_parameters $path $good_parameters {"test"}
    list [chain_step $path]
} -match near -result [list [expr {1e-6 * 1000.0 * 1.3 * 1.3 * 1.66 * 0.85}] 1e-8]

test model-2.2 {a larger gain is seen, not clipped} -body {
    set path [file join $scratch double.par]
    model::write_parameters $path [dict replace $good_parameters rgc_gain_ohm 2000.0] {"test"}
    list [chain_step $path]
} -match near -result [list [expr {2e-6 * 1.3 * 1.3 * 1.66 * 0.85 * 1000.0}] 1e-8]

test model-2.3 {the gain stage limits at its VL} -body {
    set path [file join $scratch limited.par]
    model::write_parameters $path [dict replace $good_parameters gain_limit_v 1e-3] {"test"}
    list [chain_step $path]
} -match near -result [list [expr {1.66 * 0.85 * 1e-3 * tanh(1e-6 * 1000.0 * 1.69 / 1e-3)}] 1e-8]

# Runs the chain on a 1 uA step from 1 ns; returns the output 0.6 ns later,
# on the rising edge, where the poles' places show
proc chain_edge {parameters_path {codes {16 16}}} {
    global scratch
    set input [file join $scratch edge.pwl]
    model::write_input $input {0.0 0.0 1e-9 0.0 1.001e-9 1e-6 1e-6 1e-6}
    set output [model::simulate [chain_binary] $parameters_path $input \
        [file join $scratch edge.dat] [file join $scratch edge.log] 1 1.6 1 $codes]
    set data [wave::read $output time]
    return [lindex [wave::column $data vout] end]
}

# the trimmed blocks' frequencies divided by ratio
proc slowed {parameters ratio} {
    foreach name {rgc_out_hz shaper1_f0_hz shaper2_f0_hz gain_f0_hz gain_pole_hz} {
        dict set parameters $name [expr {[dict get $parameters $name] / $ratio}]
    }
    return $parameters
}

test model-8.1 {code 26 fitted at 16 equals the blocks slowed by 1.16} -body {
    set path [file join $scratch trim16.par]
    model::write_parameters $path $good_parameters {"test"}
    set slow [file join $scratch trim_slow.par]
    model::write_parameters $slow [slowed $good_parameters 1.16] {"test"}
    expr {abs([chain_edge $path {26 16}] - [chain_edge $slow]) < 1e-12}
} -result 1

test model-8.2 {the fit code counts the other way} -body {
    set path [file join $scratch trim_fit.par]
    model::write_parameters $path $good_parameters {"test"}
    set fast [file join $scratch trim_fast.par]
    model::write_parameters $fast [slowed $good_parameters [expr {1.0 / 1.16}]] {"test"}
    expr {abs([chain_edge $path {16 26}] - [chain_edge $fast]) < 1e-12}
} -result 1

test model-8.3 {a trimmed edge differs from the untrimmed one} -body {
    set path [file join $scratch trim_same.par]
    model::write_parameters $path $good_parameters {"test"}
    expr {abs([chain_edge $path {26 16}] - [chain_edge $path]) > 0.05 * abs([chain_edge $path])}
} -result 1

test model-8.4 {a code outside 0 to 31 fails} -body {
    set path [file join $scratch trim_bad.par]
    model::write_parameters $path $good_parameters {"test"}
    list [catch {chain_edge $path {32 16}} result] [string match "*trim_code 32*" $result]
} -result {1 1}

foreach {name text message} {
    missing_key   {drop rgc_q}                   {lacks rgc_q}
    garbled_value {set rgc_q 0.8x}               {expected 'name value'}
    not_number    {set rgc_q abc}                {expected 'name value'}
    unknown_key   {add rgc_gain 3}               {unknown parameter rgc_gain}
    twice         {add rgc_q 0.8}                {rgc_q given twice}
    negative_pole {set shaper1_f0_hz -1.3e9}     {not above zero}
    zero_gain     {set buffer_gain 0}            {buffer_gain to zero}
    empty         {empty}                        {lacks rgc_gain_ohm}
} {
    test model-3.$name "a parameter file with $name fails" -body {
        lassign $text action key value
        set body [parameter_text $good_parameters]
        switch $action {
            drop  { set body [parameter_text [dict remove $good_parameters $key]] }
            empty { set body "" }
            add   { append body "$key $value\n" }
            set   {
                set line [format "%-16s %.10g" $key [dict get $good_parameters $key]]
                set body [string map [list $line "$key $value"] $body]
            }
        }
        set path [write_text $name.par $body]
        list [catch {chain_step $path} result] [string match "*$message*" $result]
    } -result {1 1}
}

test model-3.no_file {a missing parameter file fails} -body {
    list [catch {chain_step [file join $scratch none.par]} result] \
         [string match "*cannot open parameter file*" $result]
} -result {1 1}

test model-3.write {writing parameters without a value fails} -body {
    list [catch {model::write_parameters [file join $scratch short.par] \
        [dict remove $good_parameters loop_corner_hz] {}} result] $result
} -result {1 {model: no value for loop_corner_hz}}

# ------------------------------------------------------------------ fits

# Samples of N / D at f in Hz, s in units of 2 pi GHz
proc rational_samples {numerator denominator frequencies} {
    set re {}
    set im {}
    foreach f $frequencies {
        lassign [polemeas::cdiv [model::polynomial $numerator [expr {$f / 1e9}]] \
                                [model::polynomial $denominator [expr {$f / 1e9}]]] x y
        lappend re $x
        lappend im $y
    }
    return [list $re $im]
}

proc log_frequencies {low high per_decade} {
    set result {}
    set n [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set k 0} {$k <= $n} {incr k} {
        lappend result [expr {$low * 10.0 ** ($k / double($per_decade))}]
    }
    return $result
}

# (1 + s / 6.2) / ((1 + s / 1.4) (1 + s / (2.1 * 0.8) + s^2 / 2.1^2)), 978 Ohm
test model-4.1 {rational fit recovers a zero, a pair and a real pole} -body {
    set frequencies [log_frequencies 1e6 2e10 40]
    set numerator [list 978.0 [expr {978.0 / 6.2}]]
    set denominator [list 1.0 [expr {1.0 / 1.4 + 1.0 / (2.1 * 0.8)}] \
        [expr {1.0 / (1.4 * 2.1 * 0.8) + 1.0 / 2.1 ** 2}] [expr {1.0 / (1.4 * 2.1 ** 2)}]]
    lassign [rational_samples $numerator $denominator $frequencies] re im
    lassign [model::rational $frequencies $re $im 1 3 1e7 6e9] n d
    lassign [model::sections $d] f0 q real
    list [lindex $n 0] [expr {[lindex $n 1] / [lindex $n 0]}] $f0 $q $real
} -match near -result [list 978.0 1e-6 [expr {1.0 / 6.2}] 1e-9 2.1 1e-9 0.8 1e-9 1.4 1e-9]

test model-4.2 {three real poles give the two lowest as the section} -body {
    # poles 1.26, 2.72 and 12.6 GHz
    set p {1.26 2.72 12.6}
    lassign $p a b c
    set d [list 1.0 [expr {1/$a + 1/$b + 1/$c}] [expr {1/($a*$b) + 1/($a*$c) + 1/($b*$c)}] \
        [expr {1/($a*$b*$c)}]]
    model::sections $d
} -match near -result [list [expr {sqrt(1.26 * 2.72)}] 1e-9 \
    [expr {sqrt(1.26 * 2.72) / (1.26 + 2.72)}] 1e-9 12.6 1e-9]

test model-4.3 {a right-half-plane pole fails} -body {
    list [catch {model::sections {1.0 -0.5}} result] [string match "*right-half-plane*" $result]
} -result {1 1}

test model-4.4 {two pairs where one section is expected fail} -body {
    # (1 + s/2 + s^2) (1 + s/4 + s^2/4)
    list [catch {model::sections {1.0 0.75 1.375 0.375 0.25}} result] \
         [string match "*2 complex pairs*" $result]
} -result {1 1}

# First-order high-pass s / (s + w) at 200 kHz times a flat 1000
test model-4.5 {loop corner of a first-order high-pass} -body {
    set frequencies [log_frequencies 1e3 1e8 40]
    set re {}
    set im {}
    foreach f $frequencies {
        lassign [polemeas::cdiv [list 0.0 [expr {1000.0 * $f}]] [list 200e3 $f]] x y
        lappend re $x
        lappend im $y
    }
    list [model::corner $frequencies $re $im]
} -match near -result {200e3 2e3}

test model-4.6 {no corner in the data fails} -body {
    set frequencies [log_frequencies 1e6 1e8 20]
    set flat [lrepeat [llength $frequencies] 1.0]
    set zero [lrepeat [llength $frequencies] 0.0]
    list [catch {model::corner $frequencies $flat $zero} result] [string match "*no loop corner*" $result]
} -result {1 1}

# tanh limit of a DC transfer, written as a wrdata file
proc write_dc {name limit slope {offset 0.0}} {
    set text "gdiff gain_out\n"
    for {set k -100} {$k <= 100} {incr k} {
        set x [expr {0.002 * $k}]
        append text [format "%.6e %.9e\n" $x [expr {$offset + $slope * $limit * tanh($x / $limit)}]]
    }
    return [write_text $name $text]
}

test model-5.1 {gain stage limit from a tanh transfer with an offset} -body {
    list [model::limit [write_dc limit.dat 0.15 1.66 0.02]]
} -match near -result {0.15 0.001}

test model-5.2 {a limit twice as high is told apart} -body {
    list [model::limit [write_dc limit2.dat 0.30 1.66]]
} -match near -result {0.30 0.002}

test model-5.3 {a sweep narrower than the fit span fails} -body {
    set path [write_text narrow.dat "gdiff gain_out\n-0.05 -0.08\n0 0\n0.05 0.08\n"]
    list [catch {model::limit $path} result] [string match "*limit fit needs*" $result]
} -result {1 1}

test model-5.4 {an inverted stage fails} -body {
    list [catch {model::limit [write_dc inverted.dat 0.15 -1.66]} result] \
         [string match "*not positive*" $result]
} -result {1 1}

test model-5.5 {a garbled DC file fails} -body {
    set path [write_text garbled.dat "gdiff gain_out\n-0.2 -0.2\n0 x\n0.2 0.2\n"]
    list [catch {model::limit $path} result] [string match "*not a number*" $result]
} -result {1 1}

# ------------------------------------------------------------------ cursors

proc measured {peak r_minus r_plus cursors} {
    dict create peak $peak r_minus $r_minus r_plus $r_plus cursors $cursors
}

set reference [measured 0.060 0.25 0.24 {-1 0.001 1 0.002 2 -0.001}]

test model-6.1 {identical cursors give zero} -body {
    model::cursor_error $reference $reference
} -result {0.0 -1}

test model-6.2 {a main cursor 3 percent high} -body {
    model::cursor_error $reference [measured 0.0618 0.25 0.24 {-1 0.001 1 0.002 2 -0.001}]
} -match near -result {0.03 1e-12 0 0}

test model-6.3 {the worst of two differences, in both orders} -body {
    set early [model::cursor_error $reference [measured 0.060 0.25 0.24 {-1 0.0016 1 0.002 2 -0.0019}]]
    set late  [model::cursor_error $reference [measured 0.060 0.25 0.24 {-1 0.0019 1 0.002 2 -0.0016}]]
    concat $early $late
} -match near -result {0.015 1e-12 2 0 0.015 1e-12 -1 0}

test model-6.4 {a half-bit sample counts, on the late side} -body {
    model::cursor_error $reference [measured 0.060 0.25 0.26 {-1 0.001 1 0.002 2 -0.001}]
} -match near -result {0.02 1e-12 0.5 0}

test model-6.5 {a half-bit sample counts, on the early side} -body {
    model::cursor_error $reference [measured 0.060 0.22 0.24 {-1 0.001 1 0.002 2 -0.001}]
} -match near -result {0.03 1e-12 -0.5 0}

test model-6.6 {the difference is over the transistors' main cursor, not the model's} -body {
    lindex [model::cursor_error $reference [measured 0.120 0.25 0.24 {-1 0.001 1 0.002 2 -0.001}]] 0
} -match near -result {1.0 1e-9}

test model-6.7 {a missing model cursor fails} -body {
    list [catch {model::cursor_error $reference [measured 0.060 0.25 0.24 {-1 0.001 1 0.002}]} result] \
         [string match "*no cursor at 2*" $result]
} -result {1 1}

test model-6.8 {a main cursor at or below zero fails} -body {
    list [catch {model::cursor_error [measured 0.0 0.25 0.24 {}] $reference} result] \
         [string match "*not positive*" $result]
} -result {1 1}

# ------------------------------------------------------------------ timing penalty

# Record of pulses rising linearly over one bit to 1 and falling over half a
# bit, centred 0.2 bit after each bit start, on a baseline of -0.2, sampled
# every 1/80 bit so that every corner of the shape lies on a sample
proc penalty_record {bits} {
    set bit 0.8e-9
    set step [expr {$bit / 80.0}]
    set times {}
    set output {}
    set count [expr {([llength $bits] + 4) * 80}]
    for {set j 0} {$j <= $count} {incr j} {
        set t [expr {$j * $step}]
        set v -0.2
        set k 0
        foreach value $bits {
            if {$value == 1} {
                set tau [expr {($t - (2 + $k) * $bit - 0.2 * $bit) / $bit}]
                if {$tau >= -1.0 && $tau <= 0.0} {
                    set v [expr {$v + 1.0 + $tau}]
                } elseif {$tau > 0.0 && $tau <= 0.5} {
                    set v [expr {$v + 1.0 - 2.0 * $tau}]
                }
            }
            incr k
        }
        lappend times $t
        lappend output $v
    }
    return [list $times $output]
}

set penalty_bits {1 0 1 1 0 0 1 0 1 0}
lassign [penalty_record $penalty_bits] penalty_times penalty_output

test model-7.1 {eye against offset of an asymmetric pulse} -body {
    set curve [model::eye_scan $penalty_times $penalty_output $penalty_bits 1.6e-9 0.8e-9 \
        0.16e-9 1.0 {-0.5 -0.25 0 0.25 0.5}]
    lmap point $curve {format %.6f [lindex $point 1]}
} -result {50.000000 75.000000 100.000000 25.000000 -50.000000}

# Late by a quarter bit, each of the three zeros before a one reads 0.05 V;
# late by half a bit, they read 0.3 V and the four ones before a zero -0.2 V
test model-7.2 {errors of the 0 V slicer late by a quarter and a half bit} -body {
    set curve [model::eye_scan $penalty_times $penalty_output $penalty_bits 1.6e-9 0.8e-9 \
        0.16e-9 1.0 {-0.25 0 0.25 0.5}]
    lmap point $curve {lindex $point 2}
} -result {0 0 3 7}

test model-7.3 {the opening is over the peak given} -body {
    set curve [model::eye_scan $penalty_times $penalty_output $penalty_bits 1.6e-9 0.8e-9 \
        0.16e-9 2.0 {0}]
    lindex $curve 0 1
} -match near -result {50.0 1e-9}

test model-7.4 {a bit outside the record fails} -body {
    list [catch {model::eye_scan $penalty_times $penalty_output $penalty_bits 1.6e-9 0.8e-9 \
        0.16e-9 1.0 {4.0}} result] [string match "*outside the record*" $result]
} -result {1 1}

test model-7.5 {an uneven record fails} -body {
    set times [lreplace $penalty_times 100 100 [expr {[lindex $penalty_times 100] + 3e-12}]]
    list [catch {model::uniform [lrange $times 0 201]} result] [string match "*not evenly spaced*" $result]
} -result {1 1}

test model-7.6 {a bit that is neither 0 nor 1 fails} -body {
    list [catch {model::eye_scan $penalty_times $penalty_output {1 0 x} 1.6e-9 0.8e-9 \
        0.16e-9 1.0 {0}} result] [string match "*bit 2 is 'x'*" $result]
} -result {1 1}

test model-8.1 {range above the limit around the widest opening} -body {
    model::eye_range {{-0.2 60 0} {-0.1 72 0} {0 80 0} {0.1 75 0} {0.2 65 3}} 70
} -result {0 80 -0.1 0.1}

test model-8.2 {the same curve mirrored gives the mirrored range} -body {
    model::eye_range {{-0.2 65 3} {-0.1 75 0} {0 80 0} {0.1 72 0} {0.2 60 0}} 70
} -result {0 80 -0.1 0.1}

test model-8.3 {the widest opening is found in either order} -body {
    list [lrange [model::eye_range {{0 71 0} {0.1 90 0} {0.2 85 0}} 70] 0 1] \
         [lrange [model::eye_range {{0 85 0} {0.1 90 0} {0.2 71 0}} 70] 0 1]
} -result {{0.1 90} {0.1 90}}

test model-8.4 {an eye below the limit everywhere has no range} -body {
    model::eye_range {{0 40 2} {0.1 60 0} {0.2 50 1}} 70
} -result {0.1 60 {} {}}

test model-8.5 {the scan's ends cut the range} -body {
    model::eye_range {{-0.1 90 0} {0 95 0} {0.1 90 0}} 70
} -result {0 95 -0.1 0.1}

test model-8.6 {error-free offsets around the main cursor} -body {
    model::error_free {{-0.4 10 12} {-0.3 40 0} {-0.1 80 0} {0 95 0} {0.1 80 0} {0.2 60 3} {0.3 40 0}}
} -result {-0.3 0.1}

test model-8.7 {the mirrored curve gives the mirrored range} -body {
    model::error_free {{-0.3 40 0} {-0.2 60 3} {-0.1 80 0} {0 95 0} {0.1 80 0} {0.3 40 0} {0.4 10 12}}
} -result {-0.1 0.3}

test model-8.8 {errors at the main cursor leave no range} -body {
    model::error_free {{-0.1 80 0} {0 95 1} {0.1 80 0}}
} -result {}

cleanupTests
