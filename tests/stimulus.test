# ------------------------------------------------------------------------------
# stimulus.test  PRBS7 pattern, zero-mean PWL and input checks
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stimulus stimulus.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

set amplitude $target::amplitude_a
set bit       $target::bit_s
set prbs_mean [expr {64.0 / 127.0 * $amplitude * 0.5}]

# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

test stimulus-1.1 {127 bits, 64 ones, seed of ones} -body {
    set bits [stimulus::prbs7]
    list [llength $bits] [llength [lsearch -all $bits 1]] [lrange $bits 0 7]
} -result {127 64 {1 1 1 1 1 1 1 0}}

test stimulus-1.2 {every nonzero 7-bit word once per period} -body {
    set bits [stimulus::prbs7]
    set words {}
    for {set k 0} {$k < 127} {incr k} {
        set word 0
        for {set j 0} {$j < 7} {incr j} {
            set word [expr {2 * $word + [lindex $bits [expr {($k + $j) % 127}]]}]
        }
        lappend words $word
    }
    list [llength [lsort -unique -integer $words]] [expr {0 in $words}]
} -result {127 0}

test stimulus-1.3 {mean current of RZ PRBS7} -body {
    expr {[stimulus::mean [stimulus::prbs7]] / $prbs_mean - 1.0}
} -match near -result {0 1e-12}

# ------------------------------------------------------------------------------
# Zero-mean PWL
# ------------------------------------------------------------------------------

test stimulus-2.1 {PWL starts at 0 and its times increase} -body {
    set points [stimulus::pwl [stimulus::prbs7] 2e-9 $prbs_mean]
    set previous -1.0
    set increasing 1
    foreach {t i} $points {
        if {$t <= $previous} { set increasing 0 }
        set previous $t
    }
    list [lrange $points 0 1] $increasing
} -result {{0.0 0.0} 1}

test stimulus-2.2 {PWL mean over one period is zero} -body {
    set points [stimulus::pwl [stimulus::prbs7] 2e-9 $prbs_mean]
    expr {[stimulus::pwl_mean $points 2e-9 [expr {2e-9 + 127 * $bit}]] / $prbs_mean}
} -match near -result {0 1e-12}

test stimulus-2.3 {mean plus PWL is the pattern} -body {
    set bits [stimulus::prbs7]
    set points [stimulus::pwl $bits 2e-9 $prbs_mean]
    set times  [lmap {t i} $points {set t}]
    set values [lmap {t i} $points {expr {$i + $prbs_mean}}]
    lappend times 1e-6
    lappend values [lindex $values end]
    set wrong 0
    for {set t 0.0} {$t < 105e-9} {set t [expr {$t + 5e-12}]} {
        set expected [synthetic::rz_current $t $bits 2e-9 $prbs_mean]
        if {abs([wave::at $times $values $t] - $expected) > 1e-12 * $amplitude} { incr wrong }
    }
    set wrong
} -result 0

test stimulus-2.4 {pulse width at half amplitude} -body {
    set points [stimulus::pwl {1} 1e-9 0.0]
    set times  [lmap {t i} $points {set t}]
    set values [lmap {t i} $points {set i}]
    lappend times 3e-9
    lappend values 0.0
    stimulus::check_single $times $values
} -match near -result {1.025e-9 1e-21}

test stimulus-2.5 {eye pattern layout} -body {
    set pattern [stimulus::eye_pattern]
    set bits [dict get $pattern bits]
    set prbs [stimulus::prbs7]
    list [llength $bits] [expr {[lrange $bits 0 380] eq [concat $prbs $prbs $prbs]}] \
        [lrange $bits 381 end] [dict get $pattern isolated] \
        [dict get $pattern first] [dict get $pattern count] \
        [expr {[dict get $pattern mean] == [stimulus::mean $prbs]}]
} -result {414 1 {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} 397 127 254 1}

test stimulus-2.6 {eye PWL mean over the three periods is zero} -body {
    set pattern [stimulus::eye_pattern]
    set start [dict get $pattern start]
    set points [stimulus::pwl [dict get $pattern bits] $start [dict get $pattern mean]]
    expr {[stimulus::pwl_mean $points $start [expr {$start + 381 * $bit}]] / $prbs_mean}
} -match near -result {0 1e-12}

test stimulus-2.7 {bad bit value} -body {
    stimulus::pwl {1 0 2} 1e-9 0.0
} -returnCodes error -match glob -result {*bit 2 is '2'}

# ------------------------------------------------------------------------------
# Checks of the recorded current
# ------------------------------------------------------------------------------

proc recorded {bits start mean {scale 1.0}} {
    set times {}
    set current {}
    for {set j 0} {$j * 5 <= 112000} {incr j} {
        set t [expr {$j * 5e-12}]
        lappend times $t
        lappend current [expr {$scale * [synthetic::rz_current $t $bits $start $mean]}]
    }
    list $times $current
}

test stimulus-3.1 {recorded pattern passes} -body {
    set bits [stimulus::prbs7]
    lassign [recorded $bits 2e-9 $prbs_mean] times current
    stimulus::check $times $current $bits 2e-9
} -result {}

test stimulus-3.2 {one bit differs} -body {
    set bits [stimulus::prbs7]
    lassign [recorded [lreplace $bits 50 50 [expr {1 - [lindex $bits 50]}]] 2e-9 $prbs_mean] times current
    stimulus::check $times $current $bits 2e-9
} -returnCodes error -match glob -result {*at bit 50 *}

test stimulus-3.3 {half the amplitude} -body {
    set bits [stimulus::prbs7]
    lassign [recorded $bits 2e-9 $prbs_mean 0.5] times current
    stimulus::check $times $current $bits 2e-9
} -returnCodes error -match glob -result {*at bit 0 *}

test stimulus-3.4 {two pulses where one is expected} -body {
    lassign [recorded {1 0 1} 2e-9 0.0] times current
    stimulus::check_single $times $current
} -returnCodes error -match glob -result {*not one pulse (4 crossings*}

test stimulus-3.5 {pulse one bit wide} -body {
    lassign [recorded {1 1} 2e-9 0.0] times current
    set current [lmap t $times i $current {
        expr {$t >= 2.4e-9 && $t <= 2.85e-9 ? $::amplitude : $i}
    }]
    stimulus::check_single $times $current
} -returnCodes error -match glob -result {*wide at half amplitude*}

# ------------------------------------------------------------------------------
# Generated include files
# ------------------------------------------------------------------------------

test stimulus-4.1 {committed include files match the generator} -setup {
    set folder [makeDirectory stimulus_generated]
} -body {
    exec [info nameofexecutable] [file join $root tcl stimulus gen_stimulus.tcl] $folder
    lmap name {prbs7_rz.inc pulse_rz.inc} {
        expr {[viewFile $name $folder] eq [viewFile $name [file join $root benches stimulus]]}
    }
} -cleanup {
    removeDirectory stimulus_generated
} -result {1 1}

# The include is run in ngspice with the DC source at its mean_a line, and the
# summed current must show the eye pattern at every bit.
test stimulus-4.2 {include file in ngspice gives the pattern} -setup {
    set folder [makeDirectory stimulus_ngspice]
    set include [file join $root benches stimulus prbs7_rz.inc]
    regexp -line {^\* mean_a = (\S+)$} [viewFile prbs7_rz.inc [file join $root benches stimulus]] -> mean
    makeFile [join [list \
        "stimulus include check" \
        ".include $include" \
        "X1 0 in stim_prbs7" \
        "I2 0 in dc $mean" \
        "Vsense in 0 0" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "tran 10p 336n" \
        "let iin = i(vsense)" \
        "wrdata [file join $folder iin.dat] iin" \
        ".endc" \
        ".end"] "\n"] check.sp $folder
} -body {
    exec ngspice -b [file join $folder check.sp] > [file join $folder check.log] 2>@1
    set data [wave::read [file join $folder iin.dat] time]
    set times [wave::x $data]
    set current [wave::column $data iin]
    set pattern [stimulus::eye_pattern]
    stimulus::check $times $current [dict get $pattern bits] [dict get $pattern start]
    list [expr {abs([wave::at $times $current 1e-9] / $prbs_mean - 1.0) < 1e-9}] \
        [expr {abs($mean / $prbs_mean - 1.0) < 1e-11}]
} -cleanup {
    removeDirectory stimulus_ngspice
} -result {1 1}

# A maximal-length sequence: 2^15 - 1 bits, 2^14 ones, its recurrence holds
# across the wrap, and the longest runs are 15 ones and 14 zeros
test stimulus-9.1 {PRBS15 length, weight, period and runs} -body {
    set bits [stimulus::prbs15]
    set n [llength $bits]
    set wraps 1
    for {set k 0} {$k < 30} {incr k} {
        set expected [expr {[lindex $bits [expr {($k - 14 + $n) % $n}]] ^ [lindex $bits [expr {($k - 15 + $n) % $n}]]}]
        if {[lindex $bits $k] != $expected && $k >= 15} { set wraps 0 }
        set late [expr {$n - 15 + $k}]
        set expected [expr {[lindex $bits [expr {($late - 14) % $n}]] ^ [lindex $bits [expr {($late - 15) % $n}]]}]
        if {[lindex $bits [expr {$late % $n}]] != $expected} { set wraps 0 }
    }
    set runs [regexp -all -inline {1+|0+} [join [concat $bits $bits] ""]]
    set longest_one 0
    set longest_zero 0
    foreach run $runs {
        set length [string length $run]
        if {[string index $run 0] eq "1"} {
            set longest_one [expr {max($longest_one, $length)}]
        } else {
            set longest_zero [expr {max($longest_zero, $length)}]
        }
    }
    list $n [llength [lsearch -all -exact $bits 1]] $wraps $longest_one $longest_zero
} -result {32767 16384 1 15 14}

cleanupTests
