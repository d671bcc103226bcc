# ------------------------------------------------------------------------------
# target.tcl  Timing-tolerant pulse target and cost weights
# ------------------------------------------------------------------------------

namespace eval target {
    variable bit_s        0.8e-9
    variable d            0.25
    variable pulse_fwhm_s 0.4e-9
    variable edge_s       50e-12
    variable amplitude_a  40e-6

    # cost weights, shared by the pole fit and the pulse measurement
    # E_td is weighted four times E_is because the half-bit ratio row has the
    # least margin across the corners, while residual ISI stays far inside
    # its limit.
    variable w_is 1.0
    variable w_td 4.0
    variable w_zs 0.05

    # cursor sets, in bits from the sampling instant
    variable isi_cursors  {-1 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable zs_cursors   {-1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

proc target::sinc {x} {
    if {abs($x) < 1e-12} { return 1.0 }
    set px [expr {acos(-1.0) * $x}]
    return [expr {sin($px) / $px}]
}

# h_o(t), t in bits (Moreira 1993, eq. 2.34)
proc target::ho {t} {
    variable d
    set pi [expr {acos(-1.0)}]
    set main [expr {[sinc $t] * [sinc [expr {2.0 * $t}]]}]
    set side [expr {[sinc [expr {$t + 0.5}]] + [sinc [expr {$t - 0.5}]]}]
    return [expr {$main + 0.5 * $d * $side * (1.0 - cos(2.0 * $pi * $t))}]
}

package provide skova::target 1.0
