# ------------------------------------------------------------------------------
# shaper1.tcl  Gain and pole pair of the first shaping stage
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl post common.tcl]
source [file join $root tcl measure wave.tcl]
source [file join $root tcl measure polemeas.tcl]

# Same fit as the chain's ac bench: second order, 10 MHz to 4 GHz, output over
# the stage's own input pins so that the driver's pole drops out.
proc shaper1_post {} {
    set data [wave::read [file join [post::folder] shaper1_ac.dat] frequency]
    lassign [wave::complex $data vout] out_re out_im
    lassign [wave::complex $data vin] in_re in_im
    lassign [polemeas::transfer $out_re $out_im $in_re $in_im] re im
    set result [polemeas::stage [wave::x $data] $re $im 2 1e7 4e9]
    set poles [dict get $result poles]
    if {[llength $poles] != 1 || [lindex $poles 0 0] ne "pair"} {
        error "no complex pole pair in the fit: $poles"
    }
    lassign [lindex $poles 0] kind f0 q
    return [list gain [dict get $result gain] f0_ghz $f0 q $q]
}

post::report shaper1 shaper1_post
