# ------------------------------------------------------------------------------
# noise_budget.tcl  Noise contributions by block and device
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# group, item and instance patterns; the first match takes a device
set groups {
    {RD               "signal arm"                  {xfe.xrgc.xrds}}
    {RD               "replica arm"                 {xfe.xrgc.xrdr}}
    {"input sink"     "signal arm"                  {xfe.xrgc.xmss}}
    {"input sink"     "replica arm"                 {xfe.xrgc.xmsr}}
    {booster          "M2 signal arm"               {xfe.xrgc.xm2s}}
    {booster          "M2 replica arm"              {xfe.xrgc.xm2r}}
    {booster          "RB loads"                    {xfe.xrgc.xrbs xfe.xrgc.xrbr}}
    {booster          "RBG gate resistors"          {xfe.xrgc.xrbgs xfe.xrgc.xrbgr}}
    {booster          "C1 and C2 plates"            {xfe.xrgc.xc1s xfe.xrgc.xc1r xfe.xrgc.xc2s xfe.xrgc.xc2r}}
    {M1               "signal arm"                  {xfe.xrgc.xm1s}}
    {M1               "replica arm"                 {xfe.xrgc.xm1r}}
    {"RGC other"      "Cdum"                        {xfe.xrgc.xcdum}}
    {"RGC other"      "input clamp"                 {xfe.xclamp.*}}
    {injection        "M5, M6 pair"                 {xfe.xloop.xm5 xfe.xloop.xm6}}
    {injection        "R7, R8 tails"                {xfe.xloop.xr7 xfe.xloop.xr8}}
    {injection        "Rdeg"                        {xfe.xloop.xrdeg}}
    {"bias legs"      "reference mirrors"           {xfe.xbias.*}}
    {"bias legs"      "booster bias leg"            {xfe.xrgc.xp2b xfe.xrgc.xm2b}}
    {"bias legs"      "M1 gate bias replica"        {xfe.xrgc.xrf xfe.xrgc.xm1b xfe.xrgc.xrt xfe.xrgc.xrgs xfe.xrgc.xrgr}}
    {"offset loop"    "sense, filter and integrator" {xfe.xloop.*}}
    {"later stages"   shaper1                       {xfe.xsh1.*}}
    {"later stages"   shaper2                       {xfe.xsh2.*}}
    {"later stages"   gain                          {xfe.xgain.*}}
    {"later stages"   buffer                        {xfe.xbuf.*}}
    {bench            "photodiode Rpd"              {rpd}}
    {bench            "reference resistor"          {xref.rref}}
}

# Reads the integrated output noise of every device, in V rms. ngspice also
# lists each device's noise sources under longer names, which are dropped.
proc device_totals {path} {
    set channel [open $path r]
    set totals [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^onoise_total_(\S+) = (\S+)$} $line -> name value]} {
            dict set totals $name $value
        }
    }
    close $channel
    set devices [dict create]
    dict for {name value} $totals {
        set source 0
        dict for {other -} $totals {
            if {$other ne $name && [string match "${other}_*" $name]} {
                set source 1
                break
            }
        }
        if {!$source} {
            dict set devices $name $value
        }
    }
    if {[dict size $devices] == 0} {
        error "$path holds no device noise"
    }
    return $devices
}

# instance path of an ngspice device name, such as xfe.xrgc.xmss
proc instance {name} {
    regsub {^[nr]\.} $name {} path
    regsub {\.(nsg13_lv_[np]mos|nr1|r1)$} $path {} path
    return $path
}

proc main {} {
    global groups
    set out    build/rec/noise_budget
    set corner ss_hot
    set cpd    0.4p

    record::queue budget noise_budget $corner $out --at cpd=$cpd --schematic --samples 0
    set results [record::run]
    set zt_ohm      [record::figure $results budget zt_ohm]
    set in_rms_na   [record::figure $results budget in_rms_na]
    set out_zt_na   [record::figure $results budget out_over_zt_na]
    set folder      [lindex [glob -type d [file join $record::root $out spec * *]] 0]
    set devices     [device_totals [file join $folder noise_totals.txt]]

    # sum in power per item, every device in exactly one item
    set power [dict create]
    set group_power [dict create]
    dict for {name value} $devices {
        set path [instance $name]
        set found 0
        foreach entry $groups {
            lassign $entry group item patterns
            foreach pattern $patterns {
                if {[string match $pattern $path]} {
                    dict lappend power $entry [expr {$value ** 2}]
                    dict lappend group_power $group [expr {$value ** 2}]
                    set found 1
                    break
                }
            }
            if {$found} {
                break
            }
        }
        if {!$found} {
            error "no group for device $name"
        }
    }
    set total [expr {sqrt([tcl::mathop::+ {*}[concat {*}[dict values $power]]])}]

    set rows {}
    foreach entry $groups {
        lassign $entry group item
        set value 0.0
        if {[dict exists $power $entry]} {
            set value [expr {sqrt([tcl::mathop::+ {*}[dict get $power $entry]])}]
        }
        lappend rows [list $group $item [format %.1f [expr {$value * 1e6}]] \
            [format %.1f [expr {$value / $zt_ohm * 1e9}]] \
            [format %.1f [expr {100 * $value ** 2 / $total ** 2}]]]
    }
    set group_rows {}
    set seen {}
    foreach entry $groups {
        set group [lindex $entry 0]
        if {$group in $seen} {
            continue
        }
        lappend seen $group
        set value [expr {sqrt([tcl::mathop::+ {*}[dict get $group_power $group]])}]
        lappend group_rows [list $group [format %.1f [expr {$value / $zt_ohm * 1e9}]] \
            [format %.1f [expr {100 * $value ** 2 / $total ** 2}]]]
    }
    lappend group_rows [list total [format %.1f [expr {$total / $zt_ohm * 1e9}]] 100.0]

    set text [list \
        [format "The noise at %s, Cpd %s, integrated from 10 kHz to 1 GHz and referred to the input\
            through the 30 MHz transimpedance (%.0f Ohm), splits by device as follows." \
            $corner $cpd $zt_ohm] \
        "" \
        [record::table {Group Item "Output (uV rms)" "Input (nA rms)" "Share (%)"} $rows] \
        "" \
        "The groups add up in power as follows." \
        "" \
        [record::table {Group "Input (nA rms)" "Share (%)"} $group_rows] \
        "" \
        [format "Sum over %d devices %.1f nA, bench output over transimpedance %.1f nA,\
            bench in_rms_na %.1f nA." [dict size $devices] [expr {$total / $zt_ohm * 1e9}] \
            $out_zt_na $in_rms_na]]
    record::publish $out [join $text "\n"]
}

record::main noise_budget main
