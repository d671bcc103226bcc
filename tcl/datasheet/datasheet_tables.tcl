# ------------------------------------------------------------------------------
# datasheet_tables.tcl  Characteristics tables from the sign-off runs
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/datasheet/datasheet_tables.tcl ?-label TEXT? ?-section N? ?-out FILE?
#            ?-readme FILE? SIGNOFF_FOLDER
# Limits and status are copied from each run's report.json, so signoff's own
# judgement is printed and never redone here.

package require csv
package require json

namespace eval datasheet {
    variable header {row,where,value,unit,netlist}

    # row, parameter, number format
    variable rows {
        transimpedance   "Midband transimpedance at 30 MHz"               %.1f
        ratio_error      "Half-bit ratio error, largest distance from d"  %.3f
        ratio_spread     "Half-bit ratio spread over Cpd"                 %.3f
        isi              "Residual ISI"                                   %.2f
        noise            "Input-referred noise, 10 kHz to 1 GHz"          %.0f
        noise_stretch    "Input-referred noise, stretch row"              %.0f
        offset           "Output offset, dark, mean ± 3σ"                 %.2f
        eye              "Vertical eye opening, RZ PRBS7"                 %.1f
        power            "Power, supply and references"                   %.2f
        function_typical "Bit errors at 0 V, PRBS7, typical corner"       %.0f
        function         "Bit errors at 0 V, PRBS7"                       %.0f
        loop_stability   "Offset loop phase margin"                       %.1f
        loop_corner      "Offset loop low-frequency corner"               %.0f
        input_stability  "RGC loop phase margin"                          %.1f
        model_agreement  "Model cursors against transistors"              %.3f
        fit_ratio_error  "Pole fit ratio error over corner factors"       %.3f
        pulse_drift      "Integrator drift over the pulse window"         %.3f
        eye_drift        "Integrator drift over the eye window"           %.3f
        offset_data_mean "Output offset at the data mean, mean ± 3σ"      %.2f
        pdref_rejection  "Input current for 10 mV on the cathode net"     %.2f
        shaper1_f0       "shaper1 pole pair frequency"                    %.3f
        shaper1_pair     "shaper1 pair frequency in the model"            %.3f
        shaper2_pair     "shaper2 pair frequency in the model"            %.3f
        offset_photocurrent_max "Output offset at 50 µA DC, mean ± 3σ"    %.2f
        supply_rejection "Input current for 10 mV on vdd"                 %.2f
        trim_step_error  "Largest trim step error of node capacitance, in steps" %.2f
        cal_done         "Calibration refused (cal_error)"                %.0f
        cal_code_distance "Chosen code from the best code, steps"         %.0f
        cal_ratio_error  "Half-bit ratio error at the chosen code"        %.3f
        cal_ratio_spread "Half-bit ratio spread at the chosen code"       %.3f
        cal_isi          "Residual ISI at the chosen code"                %.2f
        cal_transimpedance_0p2 "Transimpedance at the chosen code, Cpd 0.2 pF" %.1f
        cal_transimpedance_0p4 "Transimpedance at the chosen code, Cpd 0.4 pF" %.1f
        cal_noise_0p2    "Input noise at the chosen code, Cpd 0.2 pF"     %.0f
        cal_noise_0p4    "Input noise at the chosen code, Cpd 0.4 pF"     %.0f
        cal_eye          "Eye opening at the chosen code, clk_ref on"     %.1f
        cal_function     "Bit errors at 0 V at the chosen code, clk_ref on" %.0f
        cal_eye_drift    "Integrator drift, calibrated eye window"        %.3f
        osc_loop_delay   "Replica oscillator loop delay, share of period" %.2f
        osc_period       "Replica oscillator period at code 16"           %.1f
        osc_duty         "Replica oscillator duty cycle"                  %.1f
        osc_idle         "Replica oscillator supply current, disabled"    %.2f
        osc_tracking     "Replica period against the shaping R·C"         %.2f
        logic_failures   "Failed cases of the calibration logic bench"    %.0f
        logic_unknown_outputs "Unknown logic outputs after reset"         %.0f
        flow_drc         "Routed logic, DRC violations"                   %.0f
        flow_setup_slow  "Logic setup slack, slow corner"                 %.3f
        flow_hold_slow   "Logic hold slack, slow corner"                  %.3f
        flow_setup_fast  "Logic setup slack, fast corner"                 %.3f
        flow_hold_fast   "Logic hold slack, fast corner"                  %.3f
        clock_gated_edges "Gated clock edges with clk_en low"             %.0f
        clock_enabled_edges "Gated clock edges with clk_en high, 96 ns"   %.0f
    }

    variable units {dBOhm dBΩ deg ° uA µA}
}

# ==============================================================================
# Reading
# ==============================================================================

proc datasheet::slurp {path} {
    if {[catch {open $path r} channel]} {
        error "datasheet: cannot read $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Records {row where value unit netlist}, checked field by field
proc datasheet::read_values {path} {
    variable header
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    if {[lindex $lines 0] ne $header} {
        error "datasheet: $path line 1 is '[lindex $lines 0]', expected '$header'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: $path line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[a-z][a-z0-9_]*$} $row]} {
            error "datasheet: $path line $number: bad row name '$row'"
        }
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
            error "datasheet: $path line $number: '$value' is not a number"
        }
        if {$netlist ni {schematic layout configured}} {
            error "datasheet: $path line $number: unknown netlist '$netlist'"
        }
        lappend records [list $row $where [expr {double($value)}] $unit $netlist]
    }
    if {[llength $records] == 0} {
        error "datasheet: $path holds no figure"
    }
    return $records
}

# Corner, point of the sweep and statistic of a "where" field
proc datasheet::parse_where {where} {
    set pattern {^([A-Za-z0-9_]+)((?: [a-z_]+=[^ ,]+)*)(?:, (3sigma) of ([0-9]+) samples)?$}
    if {![regexp $pattern $where -> corner points statistic samples]} {
        error "datasheet: unreadable place '$where'"
    }
    return [dict create corner $corner point [string trim $points] \
        statistic $statistic samples $samples]
}

# Verdict, and per row its status, limit text and pending reason
proc datasheet::read_report {path} {
    set text [slurp $path]
    if {[catch {json::json2dict $text} report]} {
        error "datasheet: $path is no JSON report: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "datasheet: $path has no '$key'"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "datasheet: $path has no spec check"
    }
    set judged {}
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        set text [dict get $item text]
        set limit ""
        regexp {\((at (?:least|most) [^)]*)\)} $text -> limit
        set pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
        dict set judged $name [dict create status [dict get $item status] \
            limit $limit pending $pending stretch 0]
    }

    # a stretch row is judged in a note only
    set notes {}
    if {[dict exists $report checks spec notes]} {
        set notes [dict get $report checks spec notes]
    }
    foreach note $notes {
        if {[regexp {^stretch row ([a-z0-9_]+), (met|missed)[^:]*: [^(]*\((at (?:least|most) [^)]*)\)} \
                $note -> name result limit]} {
            set status [expr {$result eq "met" ? "pass" : "fail"}]
            dict set judged $name [dict create status $status limit $limit pending "" stretch 1]
        }
    }
    return [dict create verdict [dict get $report verdict] rows $judged]
}

# Cells whose netlist in the run came from their extracted layout
proc datasheet::extracted_cells {folder} {
    set cells {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]] {
        if {[string match *.schematic.spice $path]} continue
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {[regexp {^\* (\S+), extracted} $first -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

proc datasheet::read_run {folder} {
    set run [read_report [file join $folder report.json]]
    dict set run records [read_values [file join $folder spec values.csv]]
    dict set run extracted [extracted_cells $folder]
    return $run
}

# ==============================================================================
# Summary
# ==============================================================================

# Groups of one row and one sweep point, in the order of the file. Each group
# holds per corner its value, or the low and high end of a 3 sigma spread.
proc datasheet::groups {records} {
    set groups {}
    foreach record $records {
        lassign $record row where value unit netlist
        set place [parse_where $where]
        set key [list $row [dict get $place point]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create unit $unit netlist $netlist \
                statistic [dict get $place statistic] \
                samples [dict get $place samples] corners {}]
        }
        set group [dict get $groups $key]
        if {[dict get $group unit] ne $unit || [dict get $group netlist] ne $netlist} {
            error "datasheet: row $row changes unit or netlist at '$where'"
        }
        if {[dict get $group statistic] ne [dict get $place statistic]} {
            error "datasheet: row $row mixes statistics at '$where'"
        }
        set corner [dict get $place corner]
        set values {}
        if {[dict exists $group corners $corner]} {
            set values [dict get $group corners $corner]
        }
        lappend values $value
        dict set groups $key corners $corner $values
    }

    dict for {key group} $groups {
        set allowed [expr {[dict get $group statistic] eq "" ? 1 : 2}]
        dict for {corner values} [dict get $group corners] {
            if {[llength $values] != $allowed} {
                error "datasheet: row [lindex $key 0] has [llength $values] values at $corner, expected $allowed"
            }
        }
    }
    return $groups
}

# Least and greatest value with their corners, and the typical figure: the
# tt value, or the mean of a 3 sigma spread at tt
proc datasheet::summary {group {typical tt}} {
    set low  ""
    set high ""
    dict for {corner values} [dict get $group corners] {
        foreach value $values {
            if {$low eq "" || $value < $low} {
                set low $value
                set lowAt $corner
            }
            if {$high eq "" || $value > $high} {
                set high $value
                set highAt $corner
            }
        }
    }
    set typ ""
    if {[dict exists $group corners $typical]} {
        set values [dict get $group corners $typical]
        set typ [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    }
    return [dict create min $low min_at $lowAt max $high max_at $highAt typ $typ \
        corners [dict size [dict get $group corners]]]
}

# ==============================================================================
# Text
# ==============================================================================

proc datasheet::label {row} {
    variable rows
    foreach {name text format} $rows {
        if {$name eq $row} { return [list $text $format] }
    }
    error "datasheet: row $row has no parameter name in datasheet_tables.tcl"
}

proc datasheet::unit {unit} {
    variable units
    if {$unit eq ""} { return "–" }
    if {[dict exists $units $unit]} { return [dict get $units $unit] }
    return $unit
}

# Sweep point, sample count and the corner of a row judged at one corner only
proc datasheet::condition {group point} {
    set parts {}
    foreach term [split $point " "] {
        if {$term eq ""} continue
        lassign [split $term =] name value
        if {$name eq "cpd" && [regexp {^([0-9.]+)p$} $value -> pf]} {
            lappend parts "Cpd $pf pF"
        } else {
            lappend parts "$name $value"
        }
    }
    if {[dict get $group statistic] ne ""} {
        lappend parts "[dict get $group samples] samples"
    }
    if {[dict size [dict get $group corners]] == 1} {
        lappend parts "[dict keys [dict get $group corners]] only"
    }
    if {[llength $parts] == 0} { return "–" }
    return [join $parts ", "]
}

proc datasheet::limit {text} {
    if {[regexp {^at least (\S+), at most (\S+)$} $text -> low high]} {
        return "$low to $high"
    }
    if {[regexp {^at least (\S+)$} $text -> low]} { return "≥ $low" }
    if {[regexp {^at most (\S+)$} $text -> high]} { return "≤ $high" }
    error "datasheet: unreadable limit '$text'"
}

proc datasheet::status {judged} {
    set status [dict get $judged status]
    set stretch [dict get $judged stretch]
    if {$status eq "pass"} {
        return [expr {$stretch ? "met (stretch)" : "met"}]
    }
    if {$stretch} { return "missed (stretch)" }
    if {[dict get $judged pending] ne ""} { return "open" }
    return "missed"
}

proc datasheet::origin {netlist extracted} {
    switch -- $netlist {
        schematic  { return [expr {[llength $extracted] > 0 ? "E" : "S"}] }
        layout     { return L }
        configured { return M }
    }
    error "datasheet: unknown netlist '$netlist'"
}

proc datasheet::number {format value} {
    if {$value eq ""} { return "–" }
    set text [format $format $value]
    if {[regexp {^-0?\.?0*$} $text]} { set text [string range $text 1 end] }
    return $text
}

# reStructuredText simple table with aligned columns
proc datasheet::table {heads lines} {
    set widths [lmap head $heads {string length $head}]
    foreach line $lines {
        set i 0
        foreach cell $line {
            if {[string length $cell] > [lindex $widths $i]} {
                lset widths $i [string length $cell]
            }
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set out "$rule\n"
    foreach line [linsert $lines 0 $heads] {
        set cells {}
        set i 0
        foreach cell $line {
            lappend cells [format "%-*s" [lindex $widths $i] $cell]
            incr i
        }
        append out [string trimright [join $cells "  "]] "\n"
        if {$line eq $heads} { append out "$rule\n" }
    }
    append out "$rule\n"
    return $out
}

# Lines of the corner table for the given rows, in the order of the file
proc datasheet::corner_lines {run names {locked {}}} {
    set groups [groups [dict get $run records]]
    set lines {}
    foreach name $names {
        lassign [label $name] text format
        if {![dict exists $run rows $name]} {
            error "datasheet: row $name is not judged in the report"
        }
        set judged [dict get $run rows $name]
        set found 0
        dict for {key group} $groups {
            lassign $key row point
            if {$row ne $name} continue
            set found 1
            set figures [summary $group]
            set typical [number $format [dict get $figures typ]]
            set low  [number $format [dict get $figures min]]
            set high [number $format [dict get $figures max]]
            if {[dict get $figures corners] == 1 && [dict get $group statistic] eq ""} {
                set low  "–"
                set high "–"
            }
            lappend lines [list $text [condition $group $point] \
                $low $typical $high [unit [dict get $group unit]] \
                [limit [dict get $judged limit]] \
                [origin [dict get $group netlist] [dict get $run extracted]] \
                [status $judged]]
        }
        if {!$found} {
            if {[dict get $judged pending] eq ""} {
                error "datasheet: row $name has no figure and is not pending"
            }
            lappend lines [list $text "–" "–" "–" "–" "–" \
                [fallback_limit $judged $name $locked] "–" "not measured, [status $judged]"]
        }
    }
    return $lines
}

# A row that could not be judged has no limit in the report, so the locked
# file gives it.
proc datasheet::fallback_limit {judged name locked} {
    if {[dict get $judged limit] ne ""} {
        return [limit [dict get $judged limit]]
    }
    if {[dict exists $locked $name]} {
        return [limit [dict get $locked $name]]
    }
    return "–"
}

# Lines of the crossing table: least and greatest over the crossings
proc datasheet::crossing_lines {run} {
    set groups [groups [dict get $run records]]
    set lines {}
    dict for {key group} $groups {
        lassign $key row point
        lassign [label $row] text format
        set figures [summary $group ""]
        set judged [dict get $run rows $row]
        set lowAt  [dict get $figures min_at]
        set highAt [dict get $figures max_at]
        if {[dict get $figures min] == [dict get $figures max]} {
            set lowAt  all
            set highAt all
        }
        lappend lines [list $text [condition $group $point] \
            "[number $format [dict get $figures min]] ($lowAt)" \
            "[number $format [dict get $figures max]] ($highAt)" \
            [unit [dict get $group unit]] [limit [dict get $judged limit]] \
            [origin [dict get $group netlist] [dict get $run extracted]] [status $judged]]
    }
    return $lines
}

# Rows of the locked limits file, in its order, each with its limit text
proc datasheet::locked_rows {path} {
    set rows {}
    set name ""
    foreach line [concat [split [slurp $path] "\n"] {[end]}] {
        if {[regexp {^\s*\[} $line]} {
            if {$name ne ""} {
                dict set rows $name [join $bounds ", "]
            }
            set name ""
            set inSpec [string match {*\[\[spec\]\]*} $line]
            set bounds {}
            continue
        }
        if {![info exists inSpec] || !$inSpec} continue
        regexp {^\s*name\s*=\s*"([a-z0-9_]+)"} $line -> name
        if {[regexp {^\s*(min|max)\s*=\s*(-?[0-9.eE+-]+)\s*(#.*)?$} $line -> key value]} {
            lappend bounds [expr {$key eq "min" ? "at least $value" : "at most $value"}]
        }
    }
    if {[dict size $rows] == 0} {
        error "datasheet: $path names no \[\[spec\]\] row"
    }
    return $rows
}

# Rows of a run in the order of its figures, then pending rows without one.
# Other spec items (the corner list) are no rows.
proc datasheet::run_rows {run} {
    set names {}
    foreach record [dict get $run records] {
        set name [lindex $record 0]
        if {$name ni $names} { lappend names $name }
    }
    dict for {name judged} [dict get $run rows] {
        if {$name ni $names && [dict get $judged pending] ne ""} {
            lappend names $name
        }
    }
    return $names
}

proc datasheet::letters {lines column} {
    lsort -unique [lmap line $lines {
        set letter [lindex $line $column]
        if {$letter eq "–"} continue
        set letter
    }]
}

# Source letters in use, as a list of sentences
proc datasheet::legend {letters extracted} {
    set cells [join $extracted " and "]
    set texts [dict create \
        E "E is the bench's netlist with $cells extracted from their layout and every other block as its schematic." \
        S "S is the bench's netlist on schematics alone." \
        L "L is a drawn cell extracted from its layout and simulated on its own." \
        M "M is a model, for the pole fit its ideal poles scaled by each corner's time-constant factor."]
    set sentences {}
    foreach letter {E S L M} {
        if {$letter in $letters} { lappend sentences [dict get $texts $letter] }
    }
    return $sentences
}

proc datasheet::wrap {text {width 78}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$word eq ""} continue
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} { lappend lines $line }
    return "[join $lines \n]\n\n"
}

proc datasheet::heading {title} {
    return "$title\n[string repeat - [string length $title]]\n\n"
}

proc datasheet::corner_names {run} {
    set names {}
    foreach record [dict get $run records] {
        set corner [dict get [parse_where [lindex $record 1]] corner]
        if {$corner ni $names} { lappend names $corner }
    }
    return $names
}

proc datasheet::series {names} {
    if {[llength $names] < 2} { return [join $names] }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc datasheet::render {folder label section limitsPath} {
    set frontend  [read_run [file join $folder frontend]]
    set crossings [read_run [file join $folder crossings]]
    set core      [read_run [file join $folder core]]
    set locked    [locked_rows $limitsPath]

    set own {}
    foreach name [run_rows $frontend] {
        if {![dict exists $locked $name]} { lappend own $name }
    }
    foreach name [dict keys $locked] {
        if {![dict exists $frontend rows $name]} {
            error "datasheet: locked row $name is missing from the frontend report"
        }
    }
    set heads {Parameter Conditions Min Typ Max Unit Limit Source Status}
    set lockedLines [corner_lines $frontend [dict keys $locked] $locked]
    set ownLines    [corner_lines $frontend $own]
    set crossLines  [crossing_lines $crossings]
    set coreLines   [corner_lines $core [run_rows $core]]

    set letters [lsort -unique [concat [letters $lockedLines 7] [letters $ownLines 7] \
        [letters $crossLines 6] [letters $coreLines 7]]]
    set extracted [lsort -unique [concat [dict get $frontend extracted] \
        [dict get $crossings extracted]]]

    set banner [string repeat - 78]
    append out ".. $banner\n"
    append out ".. characteristics.rst  Electrical characteristics from the sign-off runs\n"
    append out ".. $banner\n"
    append out ".. Generated by tcl/datasheet/datasheet_tables.tcl from $folder ($label).\n"
    append out ".. Edit the generator, not this file.\n\n"

    append out [wrap "The Source column names the netlist behind each figure.\
        [join [legend $letters $extracted]]"]

    append out [heading "$section.1 Locked rows"]
    append out [wrap "The figures come from `signoff run signoff/frontend.toml` ($label),\
        whose verdict was [dict get $frontend verdict]. Min and max are taken over the\
        corners [series [corner_names $frontend]], and typ is the tt figure. For a row\
        judged on a 3σ spread, min is the lowest mean minus 3σ, typ the tt mean and max\
        the highest mean plus 3σ. Every locked row is listed in the following table."]
    append out [table $heads $lockedLines] "\n"

    append out [heading "$section.2 Rows of the project"]
    append out [wrap "The project holds rows of its own in the same run. They are listed\
        in the following table."]
    append out [table $heads $ownLines] "\n"

    append out [heading "$section.3 Crossings of the specification's ranges"]
    append out [wrap "`signoff run signoff/crossings.toml` ($label), whose verdict was\
        [dict get $crossings verdict], holds the rows at the crossings\
        [series [corner_names $crossings]]. The least and greatest figure over the\
        crossings, each with its crossing, are listed in the following table."]
    append out [table {Parameter Conditions Least Greatest Unit Limit Source Status} $crossLines] "\n"

    append out [heading "$section.4 Drawn cells alone"]
    append out [wrap "`signoff run signoff/core.toml` ($label), whose verdict was\
        [dict get $core verdict], simulates the extracted [join [dict get $core extracted] { and }]\
        without the rest of the chain, over the corners [series [corner_names $core]].\
        Its rows are listed in the following table."]
    append out [table $heads $coreLines]

    set calibrated [file join $folder calibrated]
    if {[file isdirectory $calibrated]} {
        set run [read_run $calibrated]
        append out "\n" [heading "$section.5 Calibrated mode"]
        append out [wrap "`signoff run signoff/calibrated.toml` ($label), whose verdict was\
            [dict get $run verdict], calibrates at each of the corners\
            [series [corner_names $run]] with the on-chip reference and runs its benches at\
            the chosen code. Its rows are listed in the following table."]
        append out [table $heads [corner_lines $run [run_rows $run]]]
    }
    return $out
}

# Markdown table of the locked rows and the project's own, for the README
proc datasheet::readme_table {folder limitsPath} {
    set frontend [read_run [file join $folder frontend]]
    set locked   [locked_rows $limitsPath]
    set own {}
    foreach name [run_rows $frontend] {
        if {![dict exists $locked $name]} { lappend own $name }
    }
    set out "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Status |\n"
    append out "|---|---|---|---|---|---|---|---|---|\n"
    foreach line [concat [corner_lines $frontend [dict keys $locked] $locked] \
            [corner_lines $frontend $own]] {
        append out "| [join $line { | }] |\n"
    }
    return $out
}

# Replaces the README's generated table between its two marker lines.
proc datasheet::write_readme {path table} {
    set begin "<!-- results: generated by tcl/datasheet/datasheet_tables.tcl, do not edit -->"
    set end   "<!-- end of results -->"
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "datasheet: $path has no generated results block"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table[string range $text $last end]"
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::main {arguments} {
    set label "last sign-off runs"
    set section 4
    set out ""
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set limitsPath [file join $root signoff frontend.limits.toml]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -label   { set label $value }
            -section { set section $value }
            -out     { set out $value }
            -limits  { set limitsPath $value }
            -readme  { set readme $value }
            default  { error "datasheet: unknown option $option" }
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: tclsh tcl/datasheet/datasheet_tables.tcl ?-label TEXT? ?-section N? ?-out FILE? ?-limits FILE? ?-readme FILE? SIGNOFF_FOLDER"
    }
    set text [render [lindex $arguments 0] $label $section $limitsPath]
    if {[info exists readme]} {
        write_readme $readme [readme_table [lindex $arguments 0] $limitsPath]
    }
    if {$out eq ""} {
        fconfigure stdout -encoding utf-8
        puts -nonewline $text
        return
    }
    set channel [open $out w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
