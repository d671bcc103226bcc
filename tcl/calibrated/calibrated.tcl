# ------------------------------------------------------------------------------
# calibrated.tcl  Calibrated-mode benches: find the code, then run at it
# ------------------------------------------------------------------------------

namespace eval calibrated {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Icarus sources of the trim-search harness
    variable logic_sources {rtl/taucal.sv rtl/taucal_top.sv tb/taucal_search_tb.sv}

    # harness runs before a calibration counts as stuck
    variable most_runs 16
}

source [file join $calibrated::root tcl common ngspice.tcl]

# ------------------------------------------------------------------ decks

proc calibrated::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc calibrated::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Turns a bench deck into the calibrated mode's deck at one code: the title
# replaced, the on-chip reference in place of the precision law and the code
# fixed. The run's parameters go last, because a deck's own default (such as
# cpd) would otherwise override the header's.
proc calibrated::deck {bench code header netlist {params {}}} {
    variable root
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code '$code' is not 0 to 31"
    }
    set lines [split [string trimright [slurp [file join $root benches $bench.sp]] "\n"] "\n"]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]

    set fixture ".include $root/benches/fixture.sp"
    if {[string first $fixture $body] < 0} {
        error "$bench.sp does not include the fixture"
    }
    set body [string map [list $fixture "$fixture\n.include $root/benches/fixture_onchip.sp"] $body]
    if {![regexp {^(.*)\n\.end\s*$} $body -> body]} {
        error "$bench.sp does not end with .end"
    }
    foreach {name value} $params {
        append body "\n.param $name=$value"
    }
    append body "\n.end"

    if {![regexp {code=\{trim_code\}} $body]} {
        error "$bench.sp sets no trim code"
    }
    set body [string map [list "code=\{trim_code\}" "code=$code"] $body]
    set count [regsub -all {(\s)iref_law(\s|$)} $body {\1iref_onchip\2} body]
    if {$count == 0} {
        error "$bench.sp has no reference to replace"
    }
    return [join [list "* Skova-Shaper $bench bench, calibrated mode, code $code" \
        [slurp $header] ".include $netlist" $body] "\n"]
}

# Runs a bench deck at one code in its own folder and returns the log text
# with the post script's output, if the bench has one.
proc calibrated::simulate {folder bench code {params {}} {post ""}} {
    variable root
    set header  [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set tag ""
    foreach {name value} $params {
        append tag _$name$value
    }
    set run [file join $folder ${bench}_$code$tag]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [deck $bench $code $header $netlist $params]
    close $channel
    ngspice::run $run [file join $run run.sp] "$bench at code $code"
    set text [slurp [file join $run run.log]]
    if {$post ne ""} {
        append text "\n" [exec env SIGNOFF_DIR=$run tclsh [file join $root tcl post $post.tcl] $run]
    }
    return $text
}

# Reads "name = number" lines; a name given twice keeps its last value.
proc calibrated::figures {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc calibrated::figure {found name what} {
    if {![dict exists $found $name]} {
        error "$what printed no $name"
    }
    return [dict get $found $name]
}

# ------------------------------------------------------------------ calibration

# Compiles the trim-search harness once into folder.
proc calibrated::harness {folder} {
    variable root
    variable logic_sources
    set cells [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set sources [lmap path $logic_sources {file join $root $path}]
    lappend sources [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]
    set binary [file join $folder taucal_search.vvp]
    if {[catch {exec iverilog -g2012 -s taucal_search_tb -o $binary {*}$sources 2>@1} message]} {
        if {![file exists $binary]} {
            error "iverilog failed: $message"
        }
    }
    return $binary
}

# Reads the harness's answer: either the code it needs next or its result.
proc calibrated::answer {text} {
    set found [figures $text]
    if {[dict exists $found need_code]} {
        set code [dict get $found need_code]
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "harness asked for code '$code'"
        }
        return [list need $code]
    }
    set result {}
    foreach name {code cal_done cal_error final_count cal_time_us} {
        lappend result $name [figure $found $name "the harness"]
    }
    return [list result $result]
}

# Calibrates as the logic does: the harness runs on the periods known so far,
# and each code it asks for is simulated by period_of (a command prefix that
# takes a code and returns the period in ns). Returns the harness's result
# with the periods it used.
proc calibrated::calibrate {folder period_of} {
    variable most_runs
    set binary  [harness $folder]
    set periods [file join $folder periods.txt]
    set known   [dict create]
    set channel [open $periods w]
    close $channel
    for {set run 0} {$run < $most_runs} {incr run} {
        set failed [catch {exec vvp -n $binary +periods=$periods 2>@1} text]
        if {$failed && ![regexp {need_code = |cal_error = } $text]} {
            error "harness failed: [string range $text 0 400]"
        }
        lassign [answer $text] kind value
        if {$kind eq "result"} {
            return [concat $value [list periods $known]]
        }
        if {[dict exists $known $value]} {
            error "harness asked twice for code $value"
        }
        set period [{*}$period_of $value]
        if {![string is double -strict $period] || [catch {expr {$period > 0}} positive]
            || !$positive} {
            error "period of code $value is '$period'"
        }
        dict set known $value $period
        set channel [open $periods a]
        puts $channel [format "%d %.6f" $value $period]
        close $channel
    }
    error "calibration asked for more than $most_runs codes"
}

# The oscillator on transistors at one code
proc calibrated::oscillator_period {folder code} {
    set found [figures [simulate $folder taucal_osc $code {} taucal_osc]]
    return [figure $found period_ns "taucal_osc at code $code"]
}

# ------------------------------------------------------------------ best code

# Runs the chosen code and both its neighbours, then walks on to the nearest
# code whose ratio_error is no worse than both of its neighbours', with
# error_of a command prefix that takes a code. Returns the best code and the
# errors that it evaluated.
proc calibrated::best_code {chosen error_of} {
    set errors [dict create]
    set lookup [list apply {{errors error_of code} {
        upvar 1 $errors table
        if {![dict exists $table $code]} {
            dict set table $code [{*}$error_of $code]
        }
        return [dict get $table $code]
    }}]
    set best $chosen
    set value [{*}$lookup errors $error_of $best]
    foreach next [list [expr {$chosen - 1}] [expr {$chosen + 1}]] {
        if {$next >= 0 && $next <= 31} {
            {*}$lookup errors $error_of $next
        }
    }
    while 1 {
        set moved 0
        foreach step {-1 1} {
            set next [expr {$best + $step}]
            if {$next < 0 || $next > 31} {
                continue
            }
            set trial [{*}$lookup errors $error_of $next]
            if {$trial < $value} {
                set best $next
                set value $trial
                set moved 1
                break
            }
        }
        if {!$moved} {
            break
        }
    }
    return [list $best $errors]
}

# ------------------------------------------------------------------ benches

proc calibrated::find_code {folder} {
    set result [calibrate $folder [list calibrated::oscillator_period $folder]]
    set code [dict get $result code]
    set figures [list chosen_code $code \
        cal_done    [dict get $result cal_done] \
        cal_error   [dict get $result cal_error] \
        final_count [dict get $result final_count] \
        cal_time_us [dict get $result cal_time_us] \
        osc_runs    [dict size [dict get $result periods]]]
    if {[dict exists [dict get $result periods] $code]} {
        lappend figures period_ns [dict get [dict get $result periods] $code]
    }
    return [list $code $figures]
}

proc calibrated::pulse_error {folder cache code} {
    upvar #0 $cache pulses
    if {![dict exists $pulses $code]} {
        dict set pulses $code [figures [simulate $folder pulse $code {} pulse]]
    }
    return [figure [dict get $pulses $code] ratio_error "pulse at code $code"]
}

proc calibrated::trim {folder} {
    lassign [find_code $folder] code figures
    set ::calibrated::pulses [dict create]
    lassign [best_code $code [list calibrated::pulse_error $folder ::calibrated::pulses]] best errors
    set chosen [dict get $::calibrated::pulses $code]
    foreach name {ratio_error ratio_spread isi_pct int_drift_mv} {
        lappend figures $name [figure $chosen $name "pulse at code $code"]
    }
    lappend figures best_code $best \
        best_ratio_error [dict get $errors $best] \
        code_distance [expr {abs($code - $best)}] \
        pulse_runs [dict size $errors]

    # The chain's other rows at the chosen code share this calibration, which
    # keeps the oscillator runs to one set a corner.
    foreach cpd {0.2p 0.4p} {
        set tag [string map {. p} [string trimright $cpd p]]
        set found [figures [simulate $folder ac $code [list cpd $cpd] ac]]
        lappend figures zt_dbohm_$tag [figure $found zt_dbohm "ac at code $code, $cpd"]
        set found [figures [simulate $folder noise $code [list cpd $cpd]]]
        lappend figures in_rms_na_$tag [figure $found in_rms_na "noise at code $code, $cpd"]
    }
    set found [figures [simulate $folder eye_calibrated $code [list cpd 0.4p] eye]]
    foreach name {opening_pct bit_errors errors_depressed width_0v_ui} {
        lappend figures $name [figure $found $name "eye at code $code"]
    }
    lappend figures eye_drift_mv [figure $found int_drift_mv "eye at code $code"]
    return $figures
}

# ac, noise or eye at the chosen code and the run's Cpd
proc calibrated::at_code {folder bench {post ""}} {
    lassign [find_code $folder] code figures
    set cpd [setting SIGNOFF_CPD]
    set found [figures [simulate $folder $bench $code [list cpd $cpd] $post]]
    dict for {name value} $found {
        if {$name ni {cpd}} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc calibrated::main {mode} {
    set folder [setting SIGNOFF_DIR]
    switch -- $mode {
        trim    {set figures [trim $folder]}
        ac      {set figures [at_code $folder ac ac]}
        noise   {set figures [at_code $folder noise]}
        eye     {set figures [at_code $folder eye_calibrated eye]}
        default {error "unknown mode '$mode' (trim, ac, noise or eye)"}
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {calibrated::main [lindex $argv 0]} message]} {
        puts stderr "calibrated: $message"
        exit 1
    }
}
