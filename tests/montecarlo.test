# ------------------------------------------------------------------------------
# montecarlo.test  Statistical header, sample statistics and sample command
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model montecarlo.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

# ------------------------------------------------------------------------------
# A small kit with the three families
# ------------------------------------------------------------------------------

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Library with nominal, statistical and mismatch sections of one family
proc write_family {folder library nominal stat mismatch stem} {
    write_file [file join $folder $library] [join [list \
        "* $library" \
        ".LIB $nominal" \
        "  .param ${stem}_x = 1.0" \
        ".include ${stem}_mod.lib" \
        ".ENDL $nominal" \
        "" \
        ".LIB $stat" \
        "  .param ${stem}_x_norm = 1.0" \
        ".include ${stem}_stat.lib" \
        ".include ${stem}_mod.lib" \
        ".ENDL $stat" \
        "" \
        ".lib $mismatch" \
        "  .param ${stem}_x = 1.0" \
        ".include ${stem}_mismatch.lib" \
        ".include ${stem}_mod_mismatch.lib" \
        ".endl $mismatch"] "\n"]
}

proc write_kit {folder} {
    write_family $folder cornerMOSlv.lib mos_tt mos_tt_stat mos_tt_mismatch mos
    write_family $folder cornerRES.lib res_typ res_typ_stat res_typ_mismatch res
    write_family $folder cornerCAP.lib cap_typ cap_typ_stat cap_typ_mismatch cap
}

# signoff's header at tt, for a kit folder
proc header_text {folder {options ".option seed=1 method=gear reltol=1e-4"}} {
    set lines [list \
        "* tt sample=1.0" \
        ".lib $folder/cornerMOSlv.lib mos_tt" \
        ".lib $folder/cornerMOShv.lib mos_tt" \
        ".lib $folder/cornerRES.lib res_typ" \
        ".lib $folder/cornerCAP.lib cap_typ" \
        ".lib $folder/cornerDIO.lib dio_tt"]
    if {$options ne ""} {
        lappend lines $options
    }
    lappend lines ".temp 27" ".param vdd=1.2"
    return [join $lines "\n"]
}

set kit [makeDirectory kit]
write_kit $kit

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

test montecarlo-1.1 {section lines without its .LIB and .ENDL} -body {
    montecarlo::section [file join $kit cornerMOSlv.lib] mos_tt_stat
} -result {{.param mos_x_norm = 1.0} {.include mos_stat.lib} {.include mos_mod.lib}}

test montecarlo-1.2 {lower-case keywords} -body {
    montecarlo::section [file join $kit cornerRES.lib] res_typ_mismatch
} -result {{.param res_x = 1.0} {.include res_mismatch.lib} {.include res_mod_mismatch.lib}}

test montecarlo-1.3 {a name that prefixes another section} -body {
    montecarlo::section [file join $kit cornerMOSlv.lib] mos_tt
} -result {{.param mos_x = 1.0} {.include mos_mod.lib}}

test montecarlo-1.4 {missing section} -body {
    montecarlo::section [file join $kit cornerMOSlv.lib] mos_ss_stat
} -returnCodes error -match glob -result {montecarlo: *cornerMOSlv.lib has no section mos_ss_stat}

test montecarlo-1.5 {section without .ENDL} -setup {
    set folder [makeDirectory kit_open]
    write_file [file join $folder open.lib] ".LIB a_stat\n.param a = 1"
} -body {
    montecarlo::section [file join $folder open.lib] a_stat
} -cleanup {
    removeDirectory kit_open
} -returnCodes error -match glob -result {montecarlo: section a_stat of *open.lib has no .ENDL}

test montecarlo-1.6 {missing library file} -body {
    montecarlo::section [file join $kit nothing.lib] a_stat
} -returnCodes error -match glob -result {couldn't open*}

# ------------------------------------------------------------------------------
# Families and the header
# ------------------------------------------------------------------------------

test montecarlo-2.1 {model file swapped for the mismatch files} -body {
    montecarlo::family $kit cornerCAP.lib cap_typ_stat cap_typ_mismatch
} -result [list \
    "* cornerCAP.lib cap_typ_stat, with the models of cap_typ_mismatch" \
    ".param cap_x_norm = 1.0" \
    ".include $kit/cap_stat.lib" \
    ".include $kit/cap_mismatch.lib" \
    ".include $kit/cap_mod_mismatch.lib"]

test montecarlo-2.2 {statistical section without a model file} -setup {
    set folder [makeDirectory kit_nomod]
    write_file [file join $folder lib.lib] \
        ".LIB a_stat\n.include a_stat.lib\n.ENDL a_stat\n.LIB a_mm\n.include a_mod_mismatch.lib\n.ENDL a_mm"
} -body {
    montecarlo::family $folder lib.lib a_stat a_mm
} -cleanup {
    removeDirectory kit_nomod
} -returnCodes error -result {montecarlo: section a_stat of lib.lib includes 0 model files, expected one}

test montecarlo-2.3 {mismatch section without a file} -setup {
    set folder [makeDirectory kit_nomm]
    write_file [file join $folder lib.lib] \
        ".LIB a_stat\n.include a_mod.lib\n.ENDL a_stat\n.LIB a_mm\n.param b = 1\n.ENDL a_mm"
} -body {
    montecarlo::family $folder lib.lib a_stat a_mm
} -cleanup {
    removeDirectory kit_nomm
} -returnCodes error -result {montecarlo: section a_mm of lib.lib includes no model file}

test montecarlo-2.4 {header with the three families replaced in place} -body {
    set lines [split [montecarlo::header [header_text $kit] 17] "\n"]
    list [lindex $lines 0] [lindex $lines 1] \
        [llength [lsearch -all -glob $lines "* corner*.lib *_stat, with the models of *"]] \
        [lsearch -all -inline -glob $lines ".lib *"] \
        [lsearch -all -inline -glob $lines ".option*"] \
        [lindex $lines end-2] [lindex $lines end]
} -result [list "* tt sample=1.0" "* cornerMOSlv.lib mos_tt_stat, with the models of mos_tt_mismatch" 3 \
    [list ".lib $kit/cornerMOShv.lib mos_tt" ".lib $kit/cornerDIO.lib dio_tt"] \
    {{.option seed=17 method=gear reltol=1e-4}} \
    ".option seed=17 method=gear reltol=1e-4" ".param vdd=1.2"]

test montecarlo-2.5 {repair follows the statistical libraries} -body {
    set lines [split [montecarlo::header [header_text $kit] 3] "\n"]
    set repair [lsearch -glob $lines ".param sg13g2_lv_pmos_muew = *"]
    set models [lsearch -all -glob $lines ".include *"]
    list [expr {$repair > [lindex $models end]}] [lindex $lines $repair+1]
} -result [list 1 ".lib $kit/cornerMOShv.lib mos_tt"]

test montecarlo-2.6 {seed added to an option line without one} -body {
    set text [montecarlo::header [header_text $kit ".option method=gear"] 5]
    lsearch -all -inline -glob [split $text "\n"] ".option*"
} -result {{.option method=gear seed=5}}

test montecarlo-2.7 {option line added where there is none} -body {
    set text [montecarlo::header [header_text $kit ""] 5]
    lsearch -all -inline -glob [split $text "\n"] ".option*"
} -result {{.option seed=5}}

test montecarlo-2.8 {two seeds give two headers, one seed the same} -body {
    set first  [montecarlo::header [header_text $kit] 1]
    set second [montecarlo::header [header_text $kit] 2]
    list [expr {$first eq $second}] [expr {$first eq [montecarlo::header [header_text $kit] 1]}]
} -result {0 1}

test montecarlo-2.9 {slow corner refused} -body {
    montecarlo::header [string map {"mos_tt\n" "mos_ss\n"} [header_text $kit]] 1
} -returnCodes error -result {montecarlo: header has cornerMOSlv.lib mos_ss, the statistical libraries need mos_tt}

test montecarlo-2.10 {header without the capacitor library} -body {
    set text [join [lsearch -all -inline -not -glob [split [header_text $kit] "\n"] "*cornerCAP*"] "\n"]
    montecarlo::header $text 1
} -returnCodes error -result {montecarlo: header has no .lib line of cornerCAP.lib}

test montecarlo-2.11 {seeds that are not positive integers} -body {
    lmap seed {0 -3 2.5 x {}} {
        catch {montecarlo::header [header_text $kit] $seed} message
        set message
    }
} -result [list \
    "montecarlo: seed '0' is not a positive integer" \
    "montecarlo: seed '-3' is not a positive integer" \
    "montecarlo: seed '2.5' is not a positive integer" \
    "montecarlo: seed 'x' is not a positive integer" \
    "montecarlo: seed '' is not a positive integer"]

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

proc statistics {values limit} {
    set figures [montecarlo::statistics $values $limit]
    lmap key {count mean sigma worst worst_index yield} {dict get $figures $key}
}

test montecarlo-3.1 {known answer} -body {
    statistics {0.01 0.04 0.02 0.03} 0.025
} -match near -result {4 0 0.025 1e-12 0.012909944 1e-9 0.04 0 1 0 0.5 1e-12}

test montecarlo-3.2 {worst first} -body {
    statistics {0.04 0.01 0.02 0.03} 0.025
} -match near -result {4 0 0.025 1e-12 0.012909944 1e-9 0.04 0 0 0 0.5 1e-12}

test montecarlo-3.3 {worst last} -body {
    statistics {0.01 0.02 0.03 0.04} 0.025
} -match near -result {4 0 0.025 1e-12 0.012909944 1e-9 0.04 0 3 0 0.5 1e-12}

test montecarlo-3.4 {ties keep the first, a value at the limit is met} -body {
    statistics {2 5 5 1} 5
} -match near -result {4 0 3.25 1e-12 2.061552813 1e-9 5 0 1 0 1 1e-12}

test montecarlo-3.5 {one sample} -body {
    statistics {0.07} 0.03
} -match near -result {1 0 0.07 1e-12 0 0 0.07 0 0 0 0 0}

test montecarlo-3.6 {no samples} -body {
    montecarlo::statistics {} 1
} -returnCodes error -result {montecarlo: no values}

test montecarlo-3.7 {garbled value} -body {
    montecarlo::statistics {0.1 O.2} 1
} -returnCodes error -result {montecarlo: 'O.2' is not a number}

test montecarlo-3.8 {NaN value} -body {
    montecarlo::statistics {0.1 NaN} 1
} -returnCodes error -result {montecarlo: 'NaN' is not a number}

test montecarlo-3.9 {garbled limit} -body {
    montecarlo::statistics {0.1 0.2} {}
} -returnCodes error -result {montecarlo: '' is not a number}

# ------------------------------------------------------------------------------
# Sample command
# ------------------------------------------------------------------------------

# Runs the sample command with the given environment and a fake ngspice
# first in PATH. Returns {exit_code stdout stderr}.
proc run_sample {settings {ngspice ""}} {
    global env root
    set names {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_SAMPLE PATH}
    set saved [array get env]
    foreach name $names {
        unset -nocomplain env($name)
    }
    array set env $settings
    set bin [makeDirectory fake_bin]
    if {$ngspice ne ""} {
        write_file [file join $bin ngspice] "#!/bin/sh\n$ngspice"
        file attributes [file join $bin ngspice] -permissions 0755
    }
    set env(PATH) "$bin:[dict get $saved PATH]"
    set outputFile [file join [temporaryDirectory] sample_stdout.txt]
    set errorFile  [file join [temporaryDirectory] sample_stderr.txt]
    set code [catch {
        exec [info nameofexecutable] [file join $root tcl records monte_carlo_sample.tcl] \
            > $outputFile 2> $errorFile
    } message options]
    foreach name $names {
        unset -nocomplain env($name)
    }
    array set env $saved
    set output [viewFile sample_stdout.txt [temporaryDirectory]]
    set errors [viewFile sample_stderr.txt [temporaryDirectory]]
    file delete $outputFile $errorFile
    removeDirectory fake_bin
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output $errors]
}

proc sample_settings {folder sample} {
    global kit
    write_file [file join $folder header.spice] [header_text $kit]
    write_file [file join $folder cells.spice] "* cells"
    list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_SAMPLE $sample
}

test montecarlo-4.1 {deck written with the seed and the pulse bench} -setup {
    set folder [makeDirectory sample_deck]
} -body {
    lassign [run_sample [sample_settings $folder 3.0] "exit 1"] code output errors
    set deck [split [viewFile sample.sp $folder] "\n"]
    list $code $errors [lindex $deck 0] [lsearch -all -inline -glob $deck ".option seed=*"] \
        [llength [lsearch -all -glob $deck {*$ROOT*}]] \
        [llength [lsearch -all -glob $deck ".include $root/benches/*"]]
} -cleanup {
    removeDirectory sample_deck
} -match glob -result [list 1 "monte_carlo_sample: ngspice failed on sample 3, see */sample.log" \
    "* Skova-Shaper pulse bench, process and mismatch sample 3" \
    {{.option seed=3 method=gear reltol=1e-4}} 0 2]

test montecarlo-4.2 {error in the ngspice log with exit code 0} -setup {
    set folder [makeDirectory sample_error]
} -body {
    run_sample [sample_settings $folder 2] "echo 'Error: no such vector vdiff'"
} -cleanup {
    removeDirectory sample_error
} -result {1 {} {monte_carlo_sample: ngspice on sample 2: Error: no such vector vdiff}}

test montecarlo-4.3 {time step too small} -setup {
    set folder [makeDirectory sample_timestep]
} -body {
    run_sample [sample_settings $folder 2] "echo 'doAnalyses: TRAN:  Timestep too small'"
} -cleanup {
    removeDirectory sample_timestep
} -result {1 {} {monte_carlo_sample: ngspice on sample 2: doAnalyses: TRAN:  Timestep too small}}

test montecarlo-4.4 {ngspice quiet but no data} -setup {
    set folder [makeDirectory sample_nodata]
} -body {
    run_sample [sample_settings $folder 2] "exit 0"
} -cleanup {
    removeDirectory sample_nodata
} -match glob -result {1 {} {monte_carlo_sample: *cannot read *pulse_0.2p.dat*}}

test montecarlo-4.5 {sample that is not a whole number} -setup {
    set folder [makeDirectory sample_fraction]
} -body {
    run_sample [sample_settings $folder 2.5] "exit 0"
} -cleanup {
    removeDirectory sample_fraction
} -result {1 {} {monte_carlo_sample: sample '2.5' is not a whole number from 1}}

test montecarlo-4.6 {garbled sample} -setup {
    set folder [makeDirectory sample_garbled]
} -body {
    run_sample [sample_settings $folder x1] "exit 0"
} -cleanup {
    removeDirectory sample_garbled
} -result {1 {} {monte_carlo_sample: sample 'x1' is not a whole number from 1}}

test montecarlo-4.7 {no sample given} -setup {
    set folder [makeDirectory sample_unset]
} -body {
    run_sample [dict remove [sample_settings $folder 1] SIGNOFF_SAMPLE] "exit 0"
} -cleanup {
    removeDirectory sample_unset
} -result {1 {} {monte_carlo_sample: SIGNOFF_SAMPLE is not set}}

test montecarlo-4.8 {missing header file} -setup {
    set folder [makeDirectory sample_noheader]
} -body {
    set settings [sample_settings $folder 1]
    file delete [dict get $settings SIGNOFF_HEADER]
    run_sample $settings "exit 0"
} -cleanup {
    removeDirectory sample_noheader
} -match glob -result {1 {} {monte_carlo_sample: couldn't open *header.spice*}}

test montecarlo-4.9 {no run folder} -body {
    run_sample {} "exit 0"
} -result {1 {} {monte_carlo_sample: SIGNOFF_DIR is not set}}

removeDirectory kit
cleanupTests
