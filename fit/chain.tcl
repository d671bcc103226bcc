# ------------------------------------------------------------------------------
# chain.tcl  Fixed poles of the chain around the shaping network
# ------------------------------------------------------------------------------

# Measured on the transistor blocks at the typical corner, Cpd = 0.4 pF: the
# RGC input pair from the rgc bench (natural frequency and current-gain peak),
# the buffer from the ac bench stage fit. The RGC output node carries a
# shaping capacitor, so its pole is fitted, not fixed.

namespace eval chain {
    # name        kind  f0_ghz  q
    variable sections {
        {rgc_input   pair  3.3     0.75}
        {buffer      real  15.8}
    }
}
