# ------------------------------------------------------------------------------
# chain.tcl  Fixed poles of the chain around the shaping network
# ------------------------------------------------------------------------------

# These are first estimates at Cpd = 0.4 pF. Replace them with the poles
# measured on the transistor blocks before the fit is used for sizing.

namespace eval chain {
    # name        kind  f0_ghz  q
    variable sections {
        {rgc_input   pair  4.0     0.7}
        {rgc_output  real  3.0}
        {buffer      real  4.0}
    }
}
