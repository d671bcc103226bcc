# ------------------------------------------------------------------------------
# synthetic.tcl  Synthetic waveforms with known figures for tests
# ------------------------------------------------------------------------------

# Sample times are whole picoseconds, so every instant the tests check falls
# on a data point and linear interpolation adds no error there.

namespace eval synthetic {
    variable ps   1e-12
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

source [file join $synthetic::root tcl fit target.tcl]

# RZ input current of a bit list, written independently of tcl/stimulus/stimulus.tcl.
# Before the first bit the current sits at the mean, then ramps to zero over
# one edge.
proc synthetic::rz_current {t bits start mean} {
    set bit  $target::bit_s
    set edge $target::edge_s
    set top  $target::pulse_fwhm_s
    set amplitude $target::amplitude_a
    if {$t < $start - $edge} { return $mean }
    if {$t < $start} { return [expr {$mean * ($start - $t) / $edge}] }
    set k [expr {int(floor(($t - $start) / $bit))}]
    if {$k >= [llength $bits] || [lindex $bits $k] != 1} { return 0.0 }
    set u [expr {$t - $start - $k * $bit}]
    if {$u < $edge} { return [expr {$amplitude * $u / $edge}] }
    if {$u < $top} { return $amplitude }
    if {$u < $top + $edge} { return [expr {$amplitude * ($top + $edge - $u) / $edge}] }
    return 0.0
}

# h_o(x) cut to -3 <= x <= 5 bits, where it is zero, so the pulse is causal
# and an isolated pulse 16 bits after a train sees a flat zero level
proc synthetic::ho_cut {x} {
    if {$x < -3.0 || $x > 5.0} { return 0.0 }
    return [target::ho $x]
}

# Table of a pulse shape, one entry a step, over -3 to 11 bits
proc synthetic::table {shape step_ps} {
    set stride [expr {int(round($target::bit_s / ($step_ps * 1e-12)))}]
    set table {}
    for {set j [expr {-3 * $stride}]} {$j <= 11 * $stride} {incr j} {
        lappend table [{*}$shape [expr {double($j) / $stride}]]
    }
    return [list [expr {-3 * $stride}] $table]
}

# Superposed pulses, one per 1 in bits, centred centre_ps after each bit start.
# Returns {times output}; times run from 0 to stop_ps.
proc synthetic::train {bits start_ps centre_ps amplitude offset step_ps stop_ps shape} {
    variable ps
    if {($start_ps + $centre_ps) % $step_ps != 0 || $stop_ps % $step_ps != 0} {
        error "synthetic: times must be whole steps of $step_ps ps"
    }
    set stride [expr {int(round($target::bit_s / ($step_ps * $ps)))}]
    lassign [table $shape $step_ps] first table
    set length [llength $table]
    set count [expr {$stop_ps / $step_ps + 1}]
    set output [lrepeat $count [expr {double($offset)}]]
    set k 0
    foreach value $bits {
        if {$value == 1} {
            set base [expr {($start_ps + $centre_ps) / $step_ps + $k * $stride + $first}]
            for {set j 0} {$j < $length} {incr j} {
                set index [expr {$base + $j}]
                if {$index < 0 || $index >= $count} { continue }
                lset output $index [expr {[lindex $output $index] + $amplitude * [lindex $table $j]}]
            }
        }
        incr k
    }
    set times {}
    for {set j 0} {$j < $count} {incr j} {
        lappend times [expr {$j * $step_ps * $ps}]
    }
    return [list $times $output]
}

# One pulse of any shape f(x), x in bits after the start, zero before it
proc synthetic::single {shape start_ps amplitude offset step_ps stop_ps} {
    variable ps
    set times  {}
    set output {}
    for {set j 0} {$j * $step_ps <= $stop_ps} {incr j} {
        set t [expr {$j * $step_ps * $ps}]
        set x [expr {($j * $step_ps - $start_ps) * $ps / $target::bit_s}]
        lappend times $t
        lappend output [expr {$x < 0 ? $offset : $offset + $amplitude * [{*}$shape $x]}]
    }
    return [list $times $output]
}

# ngspice wrdata layout: a header of names, then blank-separated numbers
proc synthetic::write {path names columns} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] " "]"
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set line ""
        foreach column $columns {
            append line [format " % .12e" [lindex $column $i]]
        }
        puts $channel $line
    }
    close $channel
}

# Transient file with vdiff, iin and a linear vint ramp of slope volts/s
proc synthetic::write_tran {path times output bits start mean slope} {
    set current [lmap t $times {rz_current $t $bits $start $mean}]
    set vint    [lmap t $times {expr {0.1 + $slope * $t}}]
    write $path {time vdiff iin vint} [list $times $output $current $vint]
}

# AC file of a complex response given as a command on s = j*2*pi*f
proc synthetic::write_ac {path name frequencies response} {
    set re {}
    set im {}
    foreach f $frequencies {
        lassign [{*}$response [expr {2 * acos(-1.0) * $f}]] x y
        lappend re $x
        lappend im $y
    }
    write $path [list frequency $name $name] [list $frequencies $re $im]
}

# Log-spaced frequencies, points per decade
proc synthetic::decades {from to per_decade} {
    set frequencies {}
    set count [expr {int(round(log10($to / $from) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$from * 10 ** (double($i) / $per_decade)}]
    }
    return $frequencies
}

# ------------------------------------------------------------------------------
# Complex arithmetic for loop responses, numbers as {re im}
# ------------------------------------------------------------------------------

proc synthetic::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc synthetic::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# T = wu/s / (1 + s/p)
proc synthetic::integrator {wu p w} {
    return [cdiv [list $wu 0.0] [cmul [list 0.0 $w] [list 1.0 [expr {$w / $p}]]]]
}

# T = A (s/wl)/(1 + s/wl) / (1 + s/wh)^2
proc synthetic::bandpass {a wl wh w} {
    set x [expr {$w / $wl}]
    set high [list 1.0 [expr {$w / $wh}]]
    return [cdiv [list 0.0 [expr {$a * $x}]] [cmul [list 1.0 $x] [cmul $high $high]]]
}

# Z = R (s/wc)/(1 + s/wc)
proc synthetic::highpass {r wc w} {
    set x [expr {$w / $wc}]
    return [cdiv [list 0.0 [expr {$r * $x}]] [list 1.0 $x]]
}

# ------------------------------------------------------------------------------
# Test helpers
# ------------------------------------------------------------------------------

# customMatch: expected is a list of value tolerance pairs, one per result
proc synthetic::near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}

# Runs a post script on a folder. Returns {exit_code stdout stderr}.
proc synthetic::post {name folder} {
    global env
    variable root
    set script [file join $root tcl post $name.tcl]
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set errorFile  [file join [tcltest::temporaryDirectory] post_stderr.txt]
    set outputFile [file join [tcltest::temporaryDirectory] post_stdout.txt]
    set code [catch {
        exec [info nameofexecutable] $script {*}$folder > $outputFile 2> $errorFile
    } message options]
    array set env $saved
    set output [tcltest::viewFile post_stdout.txt [tcltest::temporaryDirectory]]
    set errors [tcltest::viewFile post_stderr.txt [tcltest::temporaryDirectory]]
    file delete $outputFile $errorFile
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $code $output $errors]
}

# Figures printed as "name = number", as a dict
proc synthetic::figures {text} {
    set figures {}
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "synthetic: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}
