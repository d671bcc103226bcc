# ------------------------------------------------------------------------------
# ac.tcl  Stage gains and poles from the ac bench
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure wave.tcl]
source [file join $root tcl measure polemeas.tcl]

namespace eval acpost {
    # stage, the node before it, denominator order, fit band in Hz
    variable stages {
        {rgc     iin     3 5e7 6e9}
        {shaper1 rgc     2 1e7 4e9}
        {shaper2 shaper1 2 1e7 4e9}
        {gain    shaper2 2 1e7 4e9}
        {buffer  gain    1 1e7 8e9}
    }
}

proc acpost::main {} {
    variable stages
    set data [wave::read [file join [post::folder] ac_stages.dat] frequency]
    set frequencies [wave::x $data]
    set figures {}
    foreach stage $stages {
        lassign $stage name before order low high
        lassign [wave::complex $data $name] out_re out_im
        lassign [wave::complex $data $before] in_re in_im
        lassign [polemeas::transfer $out_re $out_im $in_re $in_im] re im
        set result [polemeas::stage $frequencies $re $im $order $low $high]
        lappend figures ${name}_gain [dict get $result gain]
        set n 0
        foreach pole [dict get $result poles] {
            incr n
            lassign $pole kind f0 q
            lappend figures ${name}_p${n}_ghz $f0
            if {$kind eq "pair"} {
                lappend figures ${name}_p${n}_q $q
            }
        }
    }
    return $figures
}

post::report ac acpost::main
