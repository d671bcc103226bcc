# ------------------------------------------------------------------------------
# operating_points.tcl  Node levels and margins at the locked corners
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc main {} {
    set out     build/rec/operating_points
    set corners {tt ss_hot ss_cold ff_cold}

    # device parameters need the schematic's instance names
    foreach corner $corners {
        record::queue $corner operating_point $corner $out/$corner --schematic --samples 0
    }
    set results [record::run]

    set figures {
        in_v             "RGC input in (V)"                  %.3f
        sig_v            "RGC output sig (V)"                %.3f
        xp_v             "shaper1 node xp (V)"               %.3f
        gp_v             "gain output gp (V)"                %.3f
        out_cm_v         "output common mode (V)"            %.3f
        vint_v           "integrator vint (V)"               %.3f
        rgc_sink_mv      "RGC input sink margin (mV)"        %.0f
        sh1_input_mv     "shaper1 input tail margin (mV)"    %.0f
        sh1_forward_mv   "shaper1 forward tail margin (mV)"  %.0f
        sh1_feedback_mv  "shaper1 feedback tail margin (mV)" %.0f
        sh2_feedback_mv  "shaper2 feedback tail margin (mV)" %.0f
        gain_tail_mv     "gain first tail margin (mV)"       %.0f
        buffer_sink_mv   "buffer sink margin (mV)"           %.0f
        injection_mv     "injection device margin (mV)"      %.0f
        sense_mv         "sense device margin (mV)"          %.0f
        cap_overdrive_mv "shaper1 output capacitor VGS - VT (mV)" %.0f
    }
    set rows {}
    foreach {name label format} $figures {
        set row [list $label]
        foreach corner $corners {
            lappend row [format $format [record::figure $results $corner $name]]
        }
        lappend rows $row
    }

    set text [list \
        "The dark operating point of the whole front end on its schematics (Cpd 0.3 pF) gives\
        the levels and saturation margins (VDS minus the model's vdss) below." \
        "" \
        [record::table [concat {"Node or margin"} $corners] $rows]]
    record::publish $out [join $text "\n"]
}

record::main operating_points main
