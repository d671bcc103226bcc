# ------------------------------------------------------------------------------
# datasheet.test  Characteristics tables from sign-off run folders
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet datasheet_tables.tcl]

set cases  [file join $root tests cases datasheet]
set limits [file join $cases limits.toml]

proc case_text {path} {
    set channel [open [file join $::cases $path] r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Copy of the case folders with one file replaced
proc variant {path text} {
    set folder [makeDirectory variant_[incr ::variants]]
    foreach run {frontend crossings core} {
        file copy [file join $::cases $run] $folder
    }
    set channel [open [file join $folder $path] w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $folder
}
set variants 0

proc values_file {lines} {
    makeFile [join [linsert $lines 0 {row,where,value,unit,netlist}] "\n"] values_[incr ::variants].csv
}

proc summary_of {records {typical tt}} {
    set group [lindex [dict values [datasheet::groups $records]] 0]
    set figures [datasheet::summary $group $typical]
    lmap key {min min_at typ max max_at} {dict get $figures $key}
}

# ==============================================================================
# Values
# ==============================================================================

test datasheet-1.1 {values of the case run} -body {
    set records [datasheet::read_values [file join $cases frontend spec values.csv]]
    list [llength $records] [lindex $records 0] [lindex $records 12]
} -result {25 {transimpedance {tt cpd=0.2p} 67.0 dBOhm schematic} {offset {tt, 3sigma of 30 samples} -4.0 mV schematic}}

test datasheet-1.2 {a missing file fails} -body {
    datasheet::read_values [file join $cases nowhere values.csv]
} -returnCodes error -match glob -result {datasheet: cannot read *}

test datasheet-1.3 {an empty file fails} -body {
    datasheet::read_values [makeFile "" empty.csv]
} -returnCodes error -match glob -result {*line 1 is ''*}

test datasheet-1.4 {a header alone fails} -body {
    datasheet::read_values [values_file {}]
} -returnCodes error -match glob -result {*holds no figure}

test datasheet-1.5 {an unknown header fails} -body {
    datasheet::read_values [makeFile "row,where,value,unit\nnoise,tt,480,nA" other.csv]
} -returnCodes error -match glob -result {*line 1 is 'row,where,value,unit'*}

test datasheet-1.6 {a garbled value fails} -body {
    datasheet::read_values [values_file {noise,tt,48O,nA,schematic}]
} -returnCodes error -match glob -result {*line 2: '48O' is not a number}

test datasheet-1.7 {nan fails} -body {
    datasheet::read_values [values_file {noise,tt,nan,nA,schematic}]
} -returnCodes error -match glob -result {*'nan' is not a number}

test datasheet-1.8 {a short line fails} -body {
    datasheet::read_values [values_file {noise,tt,480,schematic}]
} -returnCodes error -match glob -result {*line 2: 4 fields, expected 5}

test datasheet-1.9 {an unknown netlist fails} -body {
    datasheet::read_values [values_file {noise,tt,480,nA,drawn}]
} -returnCodes error -match glob -result {*unknown netlist 'drawn'}

# ==============================================================================
# Places
# ==============================================================================

test datasheet-2.1 {corner and sweep point} -body {
    datasheet::parse_where "ss_hot cpd=0.2p"
} -result {corner ss_hot point cpd=0.2p statistic {} samples {}}

test datasheet-2.2 {corner and statistic} -body {
    datasheet::parse_where "ff_cold, 3sigma of 30 samples"
} -result {corner ff_cold point {} statistic 3sigma samples 30}

test datasheet-2.3 {a garbled place fails} -body {
    datasheet::parse_where "tt cpd"
} -returnCodes error -result {datasheet: unreadable place 'tt cpd'}

# ==============================================================================
# Least, typical and greatest
# ==============================================================================

set rising {
    {noise tt 480.0 nA schematic}
    {noise ff_cold 490.0 nA schematic}
    {noise ss_hot 500.0 nA schematic}
    {noise ss_cold 510.0 nA schematic}
}

test datasheet-3.1 {known answer, values rising} -body {
    summary_of $rising
} -result {480.0 tt 480.0 510.0 ss_cold}

test datasheet-3.2 {known answer, values falling} -body {
    summary_of [lreverse $rising]
} -result {480.0 tt 480.0 510.0 ss_cold}

test datasheet-3.3 {typical is tt, not the middle} -body {
    summary_of {
        {zt ss_hot 69.0 dBOhm schematic}
        {zt tt 67.0 dBOhm schematic}
        {zt ff_cold 63.0 dBOhm schematic}
    }
} -result {63.0 ff_cold 67.0 69.0 ss_hot}

set spread {
    {offset {tt, 3sigma of 30 samples} -4.0 mV schematic}
    {offset {tt, 3sigma of 30 samples} 6.0 mV schematic}
    {offset {ss_hot, 3sigma of 30 samples} -7.0 mV schematic}
    {offset {ss_hot, 3sigma of 30 samples} 5.0 mV schematic}
    {offset {ff_cold, 3sigma of 30 samples} -3.0 mV schematic}
    {offset {ff_cold, 3sigma of 30 samples} 8.0 mV schematic}
}

test datasheet-3.4 {3 sigma spread: lowest low end, tt mean, highest high end} -body {
    summary_of $spread
} -result {-7.0 ss_hot 1.0 8.0 ff_cold}

test datasheet-3.5 {3 sigma spread in the other order} -body {
    summary_of [lreverse $spread]
} -result {-7.0 ss_hot 1.0 8.0 ff_cold}

test datasheet-3.6 {no typical figure without tt} -body {
    summary_of {
        {isi ff_hot_wcs 3.4 % schematic}
        {isi fs_cold 4.0 % schematic}
    } ""
} -result {3.4 ff_hot_wcs {} 4.0 fs_cold}

test datasheet-3.7 {two values at one corner fail} -body {
    datasheet::groups {{noise tt 480.0 nA schematic} {noise tt 490.0 nA schematic}}
} -returnCodes error -result {datasheet: row noise has 2 values at tt, expected 1}

test datasheet-3.8 {a spread with one end fails} -body {
    datasheet::groups [lrange $spread 0 2]
} -returnCodes error -result {datasheet: row offset has 1 values at ss_hot, expected 2}

test datasheet-3.9 {a unit that changes fails} -body {
    datasheet::groups {{noise tt 480.0 nA schematic} {noise ss_hot 0.5 uA schematic}}
} -returnCodes error -match glob -result {*row noise changes unit or netlist*}

# ==============================================================================
# Reports
# ==============================================================================

test datasheet-4.1 {verdict, limits, pending and stretch rows} -body {
    set report [datasheet::read_report [file join $cases frontend report.json]]
    list [dict get $report verdict] \
        [dict get $report rows offset limit] \
        [dict get $report rows model_agreement pending] \
        [dict get $report rows noise_stretch]
} -result {OPEN {at least -10, at most 10} {no model yet} {status fail limit {at most 450} pending {} stretch 1}}

test datasheet-4.2 {a missing report fails} -body {
    datasheet::read_report [file join $cases nowhere report.json]
} -returnCodes error -match glob -result {datasheet: cannot read *}

test datasheet-4.3 {a garbled report fails} -body {
    datasheet::read_report [makeFile "\{\"verdict\": \"PASS\", \"checks\": \{" garbled.json]
} -returnCodes error -match glob -result {*is no JSON report*}

test datasheet-4.4 {a report without its spec check fails} -body {
    datasheet::read_report [makeFile {{"verdict": "PASS", "checks": {"lock": {"items": []}}}} nospec.json]
} -returnCodes error -match glob -result {*has no spec check}

test datasheet-4.5 {extracted cells from the run's netlists} -body {
    datasheet::extracted_cells [file join $cases frontend]
} -result {rgc_pair}

test datasheet-4.6 {limits of the locked file} -body {
    datasheet::locked_rows $limits
} -result {transimpedance {at least 62} noise {at most 700} noise_stretch {at most 450} offset {at least -10, at most 10} power {at most 11} model_agreement {at most 0.03}}

# ==============================================================================
# Tables
# ==============================================================================

proc line_of {text parameter {condition ""}} {
    foreach line [split $text "\n"] {
        if {[string match "$parameter*" $line] && [string match "*$condition*" $line]} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    return "no line for $parameter"
}

test datasheet-5.1 {locked row at two sweep points} -body {
    set text [datasheet::render $cases case 4 $limits]
    list [line_of $text "Midband transimpedance" "0.2 pF"] [line_of $text "Midband transimpedance" "0.4 pF"]
} -result {{{Midband transimpedance at 30 MHz} {Cpd 0.2 pF} 64.0 67.0 70.0 dBΩ {≥ 62} E met} {{Midband transimpedance at 30 MHz} {Cpd 0.4 pF} 63.0 66.0 69.0 dBΩ {≥ 62} E met}}

test datasheet-5.2 {spread, single-corner, stretch and pending rows} -body {
    set text [datasheet::render $cases case 4 $limits]
    list [line_of $text "Output offset"] [line_of $text "Power"] \
        [line_of $text "Input-referred noise, stretch"] [line_of $text "Model cursors"]
} -result {{{Output offset, dark, mean ± 3σ} {30 samples} -7.00 1.00 8.00 mV {-10 to 10} E met} {{Power, supply and references} {tt only} – 6.50 – mW {≤ 11} E met} {{Input-referred noise, stretch row} – 460 480 500 nA {≤ 450} E {missed (stretch)}} {{Model cursors against transistors} – – – – – {≤ 0.03} – {not measured, open}}}

test datasheet-5.3 {own rows, crossings and the drawn cell} -body {
    set text [datasheet::render $cases case 4 $limits]
    list [line_of $text "Pole fit"] [line_of $text "Half-bit ratio error"] \
        [line_of $text "Bit errors"] [line_of $text "shaper1 pole pair"]
} -result {{{Pole fit ratio error over corner factors} – 0.060 0.060 0.060 – {≤ 0.08} M met} {{Half-bit ratio error, largest distance from d} – {0.036 (tt_hot)} {0.062 (ss_cold_bcs)} – {≤ 0.08} E met} {{Bit errors at 0 V, PRBS7} {Cpd 0.2 pF} {0 (all)} {0 (all)} – {≤ 0} E met} {{shaper1 pole pair frequency} – 1.240 1.260 1.270 GHz {1.1 to 1.34} L met}}

test datasheet-5.4 {header names the generator and the run} -body {
    lrange [split [datasheet::render $cases "commit 0000000" 4 $limits] "\n"] 1 3
} -result [list \
    ".. characteristics.rst  Electrical characteristics from the sign-off runs" \
    ".. [string repeat - 78]" \
    ".. Generated by tcl/datasheet/datasheet_tables.tcl from $cases (commit 0000000)."] \
    -match glob

test datasheet-5.5 {a row without a parameter name fails} -body {
    datasheet::render [variant core/spec/values.csv \
        "row,where,value,unit,netlist\nshaper1_q,tt,0.77,,layout\n"] case 4 $limits
} -returnCodes error -result {datasheet: row shaper1_q has no parameter name in datasheet_tables.tcl}

test datasheet-5.6 {a locked row missing from the report fails} -body {
    set report [string map {{"name": "power",} {"name": "power_typical",}} [case_text frontend/report.json]]
    datasheet::render [variant frontend/report.json $report] case 4 $limits
} -returnCodes error -result {datasheet: locked row power is missing from the frontend report}

test datasheet-5.7 {a row without figures that is not pending fails} -body {
    set values [join [lsearch -all -inline -not [split [case_text frontend/spec/values.csv] "\n"] power,*] "\n"]
    datasheet::render [variant frontend/spec/values.csv $values] case 4 $limits
} -returnCodes error -result {datasheet: row power has no figure and is not pending}

test datasheet-5.8 {a missing run folder fails} -body {
    set folder [variant core/spec/values.csv ""]
    file delete -force [file join $folder crossings]
    datasheet::render $folder case 4 $limits
} -returnCodes error -match glob -result {datasheet: cannot read */crossings/report.json*}

test datasheet-5.9 {an unreadable limit fails} -body {
    set report [string map {{(at most 11)} {(below 11)}} [case_text frontend/report.json]]
    datasheet::render [variant frontend/report.json $report] case 4 $limits
} -returnCodes error -result {datasheet: unreadable limit ''}

test datasheet-6.1 {README block carries the characteristics' digits} -setup {
    set readme [makeFile "# Title\n\ntext\n<!-- results: generated by tcl/datasheet/datasheet_tables.tcl, do not edit -->\nold\n<!-- end of results -->\nafter\n" README_case.md]
} -body {
    datasheet::write_readme $readme [datasheet::readme_table $cases $limits]
    set channel [open $readme r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    list [string match "*| Midband transimpedance at 30 MHz | Cpd 0.2 pF | 64.0 | 67.0 | 70.0 | dBΩ | ≥ 62 | E | met |*" $text] \
        [string match "*| Output offset, dark, mean ± 3σ | 30 samples | -7.00 | 1.00 | 8.00 | mV | -10 to 10 | E | met |*" $text] \
        [string match "*old*" $text] [string match "*text\n<!--*-->\nafter\n" $text]
} -result {1 1 0 1}

test datasheet-6.2 {a README without the block fails} -setup {
    set readme [makeFile "# Title\n" README_none.md]
} -body {
    datasheet::write_readme $readme "| x |\n"
} -returnCodes error -match glob -result {datasheet: * has no generated results block}

cleanupTests
