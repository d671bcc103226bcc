# ------------------------------------------------------------------------------
# polemeas.test  Stage pole extraction from AC transfer functions
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl measure polemeas.tcl]

# H(f) of K over real poles and pairs, sampled log-spaced from 10 MHz to 10 GHz
proc response {gain sections} {
    set frequencies {}
    set re {}
    set im {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e7 * 10 ** ($k / 40.0)}]
        set s [list 0.0 [expr {$f / 1e9}]]
        set den {1.0 0.0}
        foreach section $sections {
            lassign $section kind f0 q
            if {$kind eq "real"} {
                set term [polemeas::cdiv $s [list $f0 0.0]]
                lset term 0 [expr {[lindex $term 0] + 1.0}]
            } else {
                set a [polemeas::cdiv $s [list [expr {$f0 * $q}] 0.0]]
                set b [polemeas::cdiv [polemeas::cmul $s $s] [list [expr {$f0 * $f0}] 0.0]]
                set term [list [expr {1.0 + [lindex $a 0] + [lindex $b 0]}] \
                               [expr {[lindex $a 1] + [lindex $b 1]}]]
            }
            set den [polemeas::cmul $den $term]
        }
        lassign [polemeas::cdiv [list $gain 0.0] $den] x y
        lappend frequencies $f
        lappend re $x
        lappend im $y
    }
    return [list $frequencies $re $im]
}

proc rounded {result} {
    set poles {}
    foreach pole [dict get $result poles] {
        lappend poles [lmap value $pole {
            expr {[string is double -strict $value] ? round($value * 1e4) / 1e4 : $value}
        }]
    }
    list [expr {round([dict get $result gain] * 1e4) / 1e4}] $poles
}

test polemeas-1.1 {pair and real pole recovered} -body {
    lassign [response 2.0 {{pair 1.2 0.8} {real 3.0}}] f re im
    rounded [polemeas::stage $f $re $im 3 1e7 6e9]
} -result {2.0 {{pair 1.2 0.8} {real 3.0}}}

test polemeas-1.2 {two real poles stay real and ordered} -body {
    lassign [response 1.5 {{real 2.5} {real 0.9}}] f re im
    rounded [polemeas::stage $f $re $im 2 1e7 6e9]
} -result {1.5 {{real 0.9} {real 2.5}}}

test polemeas-1.3 {a pole twice as fast is seen twice as fast} -body {
    lassign [response 1.0 {{real 1.0}}] f re im
    set slow [lindex [dict get [polemeas::stage $f $re $im 1 1e7 6e9] poles] 0 1]
    lassign [response 1.0 {{real 2.0}}] f re im
    set fast [lindex [dict get [polemeas::stage $f $re $im 1 1e7 6e9] poles] 0 1]
    expr {round($fast / $slow * 1e6) / 1e6}
} -result 2.0

test polemeas-1.4 {an inverted stage keeps its poles and shows a negative gain} -body {
    lassign [response -2.0 {{pair 1.2 0.8}}] f re im
    rounded [polemeas::stage $f $re $im 2 1e7 6e9]
} -result {-2.0 {{pair 1.2 0.8}}}

test polemeas-2.1 {a right-half-plane pole is refused} -body {
    lassign [response 1.0 {{real 1.0}}] f re im
    set im [lmap value $im {expr {-$value}}]
    polemeas::stage $f $re $im 1 1e7 6e9
} -returnCodes error -match glob -result {*right-half-plane*}

test polemeas-2.2 {too few points in the band} -body {
    lassign [response 1.0 {{real 1.0}}] f re im
    polemeas::stage $f $re $im 3 1e9 1.1e9
} -returnCodes error -match glob -result {*points between*}

test polemeas-3.1 {transfer divides point by point} -body {
    polemeas::transfer {1.0 0.0} {1.0 2.0} {1.0 2.0} {-1.0 0.0}
} -result {{0.0 0.0} {1.0 1.0}}

test polemeas-3.2 {transfer of lists that differ in length} -body {
    polemeas::transfer {1.0 0.0} {1.0 2.0} {1.0} {-1.0}
} -returnCodes error -match glob -result {*differ in length*}

cleanupTests
