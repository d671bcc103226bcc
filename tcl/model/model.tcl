# ------------------------------------------------------------------------------
# model.tcl  Block parameters, runs and cursors of the RNM model
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. measure polemeas.tcl]
source [file join [file dirname [info script]] .. measure pulse.tcl]
source [file join [file dirname [info script]] .. stimulus stimulus.tcl]
source [file join [file dirname [info script]] .. common ngspice.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # parameter file order, as frontend_tb.sv reads it
    variable names {
        rgc_gain_ohm rgc_zero_s rgc_out_hz rgc_f0_hz rgc_q
        shaper1_gain shaper1_zero_s shaper1_f0_hz shaper1_q
        shaper2_gain shaper2_zero_s shaper2_f0_hz shaper2_q
        gain_gain gain_f0_hz gain_q gain_pole_hz gain_limit_v
        buffer_gain buffer_zero_s buffer_hz
        loop_corner_hz
    }

    # block, the node before it, numerator and denominator orders, fit band
    variable fits {
        rgc     {iin     1 3 1e7 6e9}
        shaper1 {rgc     1 2 1e7 8e9}
        shaper2 {shaper1 1 2 1e7 8e9}
        gain    {shaper2 0 3 1e7 8e9}
        buffer  {gain    1 1 1e7 8e9}
    }

    # Sanathanan-Koerner passes of the rational fit
    variable passes 3

    # mid-band frequency of the loop corner search
    variable mid_hz 30e6

    # differential input span of the gain stage's limit fit, and the step of
    # its small-signal slope, in V
    variable limit_span 0.12
    variable slope_step 0.004
}

# ------------------------------------------------------------------------------
# Rational fit
# ------------------------------------------------------------------------------

# Value of c0 + c1 s + ... at s = j w
proc model::polynomial {coefficients w} {
    set value {0.0 0.0}
    set power {1.0 0.0}
    foreach c $coefficients {
        lset value 0 [expr {[lindex $value 0] + $c * [lindex $power 0]}]
        lset value 1 [expr {[lindex $value 1] + $c * [lindex $power 1]}]
        set power [polemeas::cmul $power [list 0.0 $w]]
    }
    return $value
}

# H = N / D with D(0) = 1, fitted over [low, high] Hz with s in units of
# 2 pi GHz. N - H (D - 1) = H is linear in the coefficients. Each pass weights
# a point by 1 / |H D| of the last pass, so the residual becomes the relative
# error of H (Sanathanan and Koerner). Returns {N D}, lowest power first.
proc model::rational {frequencies re im zeros poles low high} {
    variable passes
    set size [expr {$zeros + 1 + $poles}]
    set denominator {1.0}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set normal [lrepeat $size [lrepeat $size 0.0]]
        set right  [lrepeat $size 0.0]
        set used 0
        foreach f $frequencies hr $re hi $im {
            if {$f < $low || $f > $high} continue
            set w [expr {$f / 1e9}]
            set h [list $hr $hi]
            set weight [expr {1.0 / ([polemeas::cabs $h] * [polemeas::cabs [polynomial $denominator $w]])}]
            set columns {}
            set power {1.0 0.0}
            for {set k 0} {$k <= $zeros} {incr k} {
                lappend columns $power
                set power [polemeas::cmul $power [list 0.0 $w]]
            }
            set power [list 0.0 $w]
            for {set k 1} {$k <= $poles} {incr k} {
                lassign [polemeas::cmul $h $power] x y
                lappend columns [list [expr {-$x}] [expr {-$y}]]
                set power [polemeas::cmul $power [list 0.0 $w]]
            }
            foreach part {0 1} {
                set row [lmap c $columns {expr {$weight * [lindex $c $part]}}]
                set value [expr {$weight * [lindex $h $part]}]
                for {set a 0} {$a < $size} {incr a} {
                    lset right $a [expr {[lindex $right $a] + [lindex $row $a] * $value}]
                    for {set b 0} {$b < $size} {incr b} {
                        lset normal $a $b [expr {[lindex $normal $a $b] + [lindex $row $a] * [lindex $row $b]}]
                    }
                }
            }
            incr used
        }
        if {2 * $used < $size} {
            error "model: $used points between $low and $high Hz, at least [expr {($size + 1) / 2}] needed"
        }
        set solution [polemeas::solve $normal $right]
        set denominator [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
    }
    return [list [lrange $solution 0 $zeros] $denominator]
}

# Poles of D in GHz as {section_f0 section_q real ...}: a conjugate pair is
# the section, else the two lowest real poles form it (q <= 1/2). Reals
# follow in rising order.
proc model::sections {denominator} {
    set pairs {}
    set reals {}
    foreach root [polemeas::roots $denominator] {
        lassign $root x y
        set magnitude [expr {hypot($x, $y)}]
        if {$x >= 0} {
            error [format "model: right-half-plane pole at %.4g%+.4gj GHz" $x $y]
        }
        if {abs($y) < 1e-6 * $magnitude} {
            lappend reals $magnitude
        } elseif {$y > 0} {
            lappend pairs [list $magnitude [expr {$magnitude / (-2.0 * $x)}]]
        }
    }
    set reals [lsort -real $reals]
    if {[llength $pairs] > 1} {
        error "model: [llength $pairs] complex pairs where one section was expected"
    }
    if {[llength $pairs] == 1} {
        return [list {*}[lindex $pairs 0] {*}$reals]
    }
    if {[llength $reals] < 2} {
        error "model: one real pole where a section was expected"
    }
    lassign $reals p1 p2
    return [list [expr {sqrt($p1 * $p2)}] [expr {sqrt($p1 * $p2) / ($p1 + $p2)}] \
        {*}[lrange $reals 2 end]]
}

# ------------------------------------------------------------------------------
# Block parameters from AC transfers
# ------------------------------------------------------------------------------

# One block's fit: returns gain, the zero's time constant in s (0 without a
# zero) and the denominator
proc model::block {data block} {
    variable fits
    lassign [dict get $fits $block] before zeros poles low high
    lassign [wave::complex $data $block] out_re out_im
    lassign [wave::complex $data $before] in_re in_im
    lassign [polemeas::transfer $out_re $out_im $in_re $in_im] re im
    lassign [rational [wave::x $data] $re $im $zeros $poles $low $high] numerator denominator
    set gain [lindex $numerator 0]
    if {$gain == 0.0} { error "model: $block has no DC gain" }
    set zero_s 0.0
    if {$zeros == 1} {
        set zero_s [expr {[lindex $numerator 1] / $gain / $polemeas::scale}]
    }
    return [list $gain $zero_s $denominator]
}

# Lowest frequency at which |H| rises through 1/sqrt(2) of its mid-band value,
# interpolated on log scales
proc model::corner {frequencies re im} {
    variable mid_hz
    set magnitudes [lmap a $re b $im {expr {hypot($a, $b)}}]
    set reference [wave::at $frequencies $magnitudes $mid_hz]
    set level [expr {$reference / sqrt(2.0)}]
    if {[lindex $magnitudes 0] >= $level} {
        error "model: the transfer is above -3 dB at [lindex $frequencies 0] Hz, no loop corner in the data"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            m0 [lrange $magnitudes 0 end-1] m1 [lrange $magnitudes 1 end] {
        if {$f0 >= $mid_hz} break
        if {$m0 < $level && $m1 >= $level} {
            set u [expr {log($level / $m0) / log($m1 / $m0)}]
            return [expr {$f0 * ($f1 / $f0) ** $u}]
        }
    }
    error "model: the transfer never rises through -3 dB below $mid_hz Hz"
}

# VL of y = K VL tanh(x / VL) fitted to the odd part of a DC transfer
# (columns: input, output) over |x| <= limit_span, K its slope at zero
proc model::limit {path} {
    variable limit_span
    variable slope_step
    package require math::optimize
    set data [wave::read $path]
    set xs [wave::x $data]
    set ys [lindex [dict get $data columns] 1]
    if {[lindex $xs 0] > -$limit_span || [lindex $xs end] < $limit_span} {
        error "model: $path spans [lindex $xs 0] to [lindex $xs end] V, the limit fit needs +-$limit_span V"
    }
    set odd {}
    set inputs {}
    foreach x $xs {
        if {$x <= 0.0 || $x > $limit_span} continue
        lappend inputs $x
        lappend odd [expr {0.5 * ([wave::at $xs $ys $x] - [wave::at $xs $ys [expr {-$x}]])}]
    }
    if {[llength $inputs] < 5} {
        error "model: $path has [llength $inputs] points in the limit fit's span"
    }
    set slope [expr {([wave::at $xs $ys $slope_step] - [wave::at $xs $ys [expr {-$slope_step}]])
                     / (2.0 * $slope_step)}]
    if {$slope <= 0.0} {
        error "model: $path: the stage's DC slope is [format %.4g $slope], not positive"
    }
    set cost [list apply {{inputs odd slope limit} {
        set sum 0.0
        foreach x $inputs y $odd {
            set sum [expr {$sum + ($y - $slope * $limit * tanh($x / $limit)) ** 2}]
        }
        return $sum
    }} $inputs $odd $slope]
    set best [lindex [math::optimize::minimum 0.02 5.0 $cost] 0]
    if {$best > 4.9} {
        error "model: $path: no limit below 5 V fits the DC transfer"
    }
    return $best
}

# Every model parameter from one blocks file (complex columns iin rgc
# shaper1 shaper2 gain buffer) and the gain stage's DC transfer
proc model::parameters {path dc_path} {
    set data [wave::read $path frequency]
    set result [dict create]

    lassign [block $data rgc] gain zero_s denominator
    set poles [sections $denominator]
    if {[llength $poles] != 3} { error "model: $path: the RGC fit gives poles $poles" }
    lassign $poles f0 q out
    dict set result rgc_gain_ohm $gain
    dict set result rgc_zero_s   $zero_s
    dict set result rgc_out_hz   [expr {$out * 1e9}]
    dict set result rgc_f0_hz    [expr {$f0 * 1e9}]
    dict set result rgc_q        $q

    foreach name {shaper1 shaper2} {
        lassign [block $data $name] gain zero_s denominator
        set poles [sections $denominator]
        if {[llength $poles] != 2} { error "model: $path: the $name fit gives poles $poles" }
        lassign $poles f0 q
        dict set result ${name}_gain   $gain
        dict set result ${name}_zero_s $zero_s
        dict set result ${name}_f0_hz  [expr {$f0 * 1e9}]
        dict set result ${name}_q      $q
    }

    lassign [block $data gain] gain zero_s denominator
    set poles [sections $denominator]
    if {[llength $poles] != 3} { error "model: $path: the gain stage fit gives poles $poles" }
    lassign $poles f0 q third
    dict set result gain_gain    $gain
    dict set result gain_f0_hz   [expr {$f0 * 1e9}]
    dict set result gain_q       $q
    dict set result gain_pole_hz [expr {$third * 1e9}]
    dict set result gain_limit_v [limit $dc_path]

    lassign [block $data buffer] gain zero_s denominator
    set pole [lindex $denominator 1]
    if {$pole <= 0.0} { error "model: $path: the buffer's pole is not stable" }
    dict set result buffer_gain   $gain
    dict set result buffer_zero_s $zero_s
    dict set result buffer_hz     [expr {1e9 / $pole}]

    lassign [wave::complex $data buffer] out_re out_im
    lassign [wave::complex $data iin] in_re in_im
    lassign [polemeas::transfer $out_re $out_im $in_re $in_im] re im
    dict set result loop_corner_hz [corner [wave::x $data] $re $im]
    return $result
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc model::write_parameters {path parameters notes} {
    variable names
    set channel [open $path w]
    foreach note $notes {
        puts $channel "# $note"
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "model: no value for $name"
        }
        puts $channel [format "%-16s %.10g" $name [dict get $parameters $name]]
    }
    close $channel
}

# PWL points t i t i ... as one pair a line
proc model::write_input {path points} {
    set channel [open $path w]
    foreach {t i} $points {
        puts $channel [format "%.12g %.12g" $t $i]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Copies a deck of benches/ into the run folder with the corner's header and
# the cells' netlist after its title line.
proc model::deck {template folder} {
    global env
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "model: no readable \$$name; the block simulations run under signoff"
        }
    }
    set channel [open [file join $root benches $template] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        {*}[lrange $lines 1 end]]
    set path [file join $folder $template]
    set channel [open $path w]
    puts -nonewline $channel [string map [list {$ROOT} $root] [join $text "\n"]]
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

proc model::compile {folder} {
    variable root
    set sources [lsort [glob -directory [file join $root model] *.sv]]
    set binary [file join $folder frontend_model.vvp]
    if {[catch {exec iverilog -g2012 -s frontend_tb -o $binary {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $binary
}

# Runs the bench; vvp's own messages go to log. A $fatal or a missing output
# fails. codes holds the trim code in use and the code of the block fits.
proc model::simulate {binary parameters input output log dt_ps stop_ns {every 1} {codes {16 16}}} {
    file delete -force $output
    lassign $codes trim_code fit_code
    set failed [catch {exec vvp -n $binary +params=$parameters +input=$input \
        +output=$output +dt_ps=$dt_ps +stop_ns=$stop_ns +every=$every \
        +trim_code=$trim_code +fit_code=$fit_code > $log 2>@1}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed || [string match *FATAL* $text] || ![string match "*model: * steps written*" $text]} {
        error "model: vvp failed, see $log: [string trim $text]"
    }
    if {![file exists $output]} {
        error "model: vvp wrote no $output"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Runs shared by the model benches
# ------------------------------------------------------------------------------

# Writes the isolated RZ pulse of the pulse bench as a PWL file and returns
# its onset, the input's first 50 % crossing
proc model::pulse_input {path} {
    set pattern [stimulus::pulse_pattern]
    set points [stimulus::pwl [dict get $pattern bits] [dict get $pattern start] \
        [dict get $pattern mean]]
    write_input $path $points
    return [pulse::onset [lmap {t i} $points {set t}] [lmap {t i} $points {set i}]]
}

# Fits the blocks of one Cpd's run in folder and writes model_TAG.par there.
# Returns the parameters and the file.
proc model::fit_run {folder cpd writer} {
    global env
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    set tag [string map {. p} [string trimright $cpd p]]
    set parameters [parameters [file join $folder blocks_$cpd.dat] [file join $folder gain_dc.dat]]
    set file [file join $folder model_$tag.par]
    write_parameters $file $parameters [list \
        "model parameters, corner $corner, Cpd $cpd" \
        "written by $writer from blocks_$cpd.dat"]
    return [list $parameters $file]
}

# Runs the model on the isolated pulse and measures it
proc model::pulse_run {binary file input stem t0 dt_ps} {
    set output [simulate $binary $file $input $stem.dat $stem.log $dt_ps 30]
    set data [wave::read $output time]
    return [pulse::measure [wave::x $data] [wave::column $data vout] $t0]
}

# ------------------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------------------

# Sampled cursors of a pulse::measure result, position in bits -> value:
# the main cursor, k = -1 and 1 to 15, and the half-bit samples
proc model::cursors {result} {
    set peak [dict get $result peak]
    set values [dict create 0 $peak \
        -0.5 [expr {[dict get $result r_minus] * $peak}] \
         0.5 [expr {[dict get $result r_plus] * $peak}]]
    foreach {k value} [dict get $result cursors] {
        dict set values $k $value
    }
    return $values
}

# Largest difference of the model's cursors from the transistors', over the
# transistors' main cursor. Returns the error and the position in bits.
proc model::cursor_error {transistor model} {
    set reference [cursors $transistor]
    set modelled  [cursors $model]
    set main [dict get $reference 0]
    if {$main <= 0.0} {
        error "model: the transistors' main cursor is not positive"
    }
    set worst -1.0
    set where ""
    foreach k [lsort -real [dict keys $reference]] {
        if {![dict exists $modelled $k]} {
            error "model: the model has no cursor at $k bits"
        }
        set error [expr {abs([dict get $modelled $k] - [dict get $reference $k]) / $main}]
        if {$error > $worst} {
            set worst $error
            set where $k
        }
    }
    if {[dict size $modelled] != [dict size $reference]} {
        error "model: the model has [dict size $modelled] cursors, the transistors [dict size $reference]"
    }
    return [list $worst $where]
}

# ------------------------------------------------------------------------------
# Timing penalty
# ------------------------------------------------------------------------------

# First time and step of a uniformly sampled record; fails on a gap
proc model::uniform {times} {
    set count [llength $times]
    if {$count < 2} { error "model: [llength $times] samples, a scan needs two" }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    if {$step <= 0.0} { error "model: samples do not advance in time" }
    set k 0
    foreach t $times {
        if {abs($t - $first - $k * $step) > 1e-3 * $step} {
            error "model: samples are not evenly spaced near sample $k"
        }
        incr k
    }
    return [list $first $step]
}

# Eye against sampling offset. Bit k is sampled at start + k bit + centre +
# x bit for every offset x in bits; centre puts x = 0 on the main cursor.
# Returns one {x opening_pct errors} a point: the opening (lowest one minus
# highest zero) over peak, and the errors of a slicer at 0 V.
proc model::eye_scan {times output bits start bit centre peak offsets} {
    if {$peak <= 0.0} { error "model: pulse amplitude $peak is not positive" }
    lassign [uniform $times] first step
    set last [expr {[llength $output] - 2}]
    set curve {}
    foreach x $offsets {
        set low Inf
        set high -Inf
        set errors 0
        set k 0
        foreach value $bits {
            set u [expr {($start + $k * $bit + $centre + $x * $bit - $first) / $step}]
            set i [expr {int(floor($u))}]
            if {$i < 0 || $i > $last} {
                error [format "model: bit %d at offset %g lies outside the record" $k $x]
            }
            set y0 [lindex $output $i]
            set v [expr {$y0 + ([lindex $output $i+1] - $y0) * ($u - $i)}]
            if {$value == 1} {
                if {$v < $low} { set low $v }
                if {$v <= 0.0} { incr errors }
            } elseif {$value == 0} {
                if {$v > $high} { set high $v }
                if {$v > 0.0} { incr errors }
            } else {
                error "model: bit $k is '$value'"
            }
            incr k
        }
        if {$low == Inf || $high == -Inf} {
            error "model: the bit list needs both ones and zeros"
        }
        lappend curve [list $x [expr {100.0 * ($low - $high) / $peak}] $errors]
    }
    return $curve
}

# Contiguous offsets around the widest opening where the opening is at
# least limit_pct: returns {best_x best_pct from_x to_x}. The scan's ends
# cut the range short.
proc model::eye_range {curve limit_pct} {
    set best -1
    set top -Inf
    set k 0
    foreach point $curve {
        if {[lindex $point 1] > $top} {
            set top [lindex $point 1]
            set best $k
        }
        incr k
    }
    if {$best < 0} { error "model: empty eye scan" }
    if {$top < $limit_pct} {
        return [list [lindex $curve $best 0] $top {} {}]
    }
    set from $best
    while {$from > 0 && [lindex $curve $from-1 1] >= $limit_pct} { incr from -1 }
    set to $best
    while {$to < [llength $curve] - 1 && [lindex $curve $to+1 1] >= $limit_pct} { incr to }
    return [list [lindex $curve $best 0] $top [lindex $curve $from 0] [lindex $curve $to 0]]
}

# Contiguous offsets around the point nearest x = 0 where the 0 V slicer
# makes no error: returns {from_x to_x}, or {} when it errs there
proc model::error_free {curve} {
    if {[llength $curve] == 0} { error "model: empty eye scan" }
    set centre 0
    set k 0
    foreach point $curve {
        if {abs([lindex $point 0]) < abs([lindex $curve $centre 0])} { set centre $k }
        incr k
    }
    if {[lindex $curve $centre 2] != 0} { return {} }
    set from $centre
    while {$from > 0 && [lindex $curve $from-1 2] == 0} { incr from -1 }
    set to $centre
    while {$to < [llength $curve] - 1 && [lindex $curve $to+1 2] == 0} { incr to }
    return [list [lindex $curve $from 0] [lindex $curve $to 0]]
}

package provide skova::model 1.0
