# ------------------------------------------------------------------------------
# montecarlo.tcl  Statistical model header and sample statistics
# ------------------------------------------------------------------------------

namespace eval montecarlo {
    # kit library, nominal section, statistical section, mismatch section
    variable families {
        cornerMOSlv.lib mos_tt  mos_tt_stat  mos_tt_mismatch
        cornerRES.lib   res_typ res_typ_stat res_typ_mismatch
        cornerCAP.lib   cap_typ cap_typ_stat cap_typ_mismatch
    }

    # The kit's pmos muew draw lacks a comma between its spread and
    # num_sigmas, and ngspice then returns the nominal value. The draw is
    # repeated here as the statistical library intends it.
    variable repairs {
        ".param sg13g2_lv_pmos_muew = 'gauss(sg13g2_lv_pmos_muew_norm, 0.0235, num_sigmas)'"
    }
}

# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

# Lines of one .LIB section of a kit library, without its .LIB and .ENDL lines
proc montecarlo::section {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            return $lines
        }
        lappend lines [string trim $line]
    }
    if {$inside} {
        error "montecarlo: section $name of $path has no .ENDL"
    }
    error "montecarlo: $path has no section $name"
}

# File named by an .include line, or "" for any other line
proc montecarlo::included {line} {
    if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> file]} {
        return $file
    }
    return ""
}

# Statistical section of one family with its model file swapped for the
# mismatch section's files, every include made absolute
proc montecarlo::family {folder library stat mismatch} {
    set path [file join $folder $library]
    set mismatch_files {}
    foreach line [section $path $mismatch] {
        set file [included $line]
        if {$file ne ""} {
            lappend mismatch_files [file join $folder $file]
        }
    }
    if {[llength $mismatch_files] == 0} {
        error "montecarlo: section $mismatch of $library includes no model file"
    }

    set lines [list "* $library $stat, with the models of $mismatch"]
    set swapped 0
    foreach line [section $path $stat] {
        set file [included $line]
        if {$file eq ""} {
            lappend lines $line
        } elseif {[string match *_mod.lib $file]} {
            foreach other $mismatch_files {
                lappend lines ".include $other"
            }
            incr swapped
        } else {
            lappend lines ".include [file join $folder $file]"
        }
    }
    if {$swapped != 1} {
        error "montecarlo: section $stat of $library includes $swapped model files, expected one"
    }
    return $lines
}

# signoff's header with the typical MOS, resistor and capacitor libraries
# replaced by the statistical and mismatch ones, and the seed set
proc montecarlo::header {text seed} {
    variable families
    variable repairs
    if {![string is integer -strict $seed] || $seed <= 0} {
        error "montecarlo: seed '$seed' is not a positive integer"
    }

    set lines {}
    set found {}
    set models {}
    set options 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        set words [regexp -inline -all {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [llength $words] == 3} {
            lassign $words - path name
            set index [lsearch -exact [lmap {library nominal stat mismatch} $families {set library}] \
                [file tail $path]]
            if {$index >= 0} {
                lassign [lrange $families [expr {4 * $index}] [expr {4 * $index + 3}]] library nominal stat mismatch
                if {$name ne $nominal} {
                    error "montecarlo: header has $library $name, the statistical libraries need $nominal"
                }
                if {[llength $models] == 0} {
                    lappend lines @models
                }
                lappend models {*}[family [file dirname $path] $library $stat $mismatch]
                lappend found $library
                continue
            }
        }
        if {$keyword eq ".option"} {
            if {[regsub -nocase {\mseed=\S+} $line "seed=$seed" line] == 0} {
                append line " seed=$seed"
            }
            incr options
        }
        lappend lines $line
    }

    foreach {library nominal stat mismatch} $families {
        if {$library ni $found} {
            error "montecarlo: header has no .lib line of $library"
        }
    }
    if {$options == 0} {
        lappend lines ".option seed=$seed"
    }
    set index [lsearch -exact $lines @models]
    set lines [lreplace $lines $index $index {*}$models {*}$repairs]
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# Mean, sample sigma, worst (largest) value with the index of its first
# occurrence, and the share of values at or below the limit
proc montecarlo::statistics {values limit} {
    set count [llength $values]
    if {$count == 0} {
        error "montecarlo: no values"
    }
    foreach value [concat $values [list $limit]] {
        if {![string is double -strict $value] || $value != $value} {
            error "montecarlo: '$value' is not a number"
        }
    }
    set sum 0.0
    set met 0
    set worst_index 0
    set index 0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {$value <= $limit} {
            incr met
        }
        if {$value > [lindex $values $worst_index]} {
            set worst_index $index
        }
        incr index
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    return [dict create count $count mean $mean sigma $sigma \
        worst [expr {double([lindex $values $worst_index])}] worst_index $worst_index \
        yield [expr {double($met) / $count}]]
}

package provide skova::montecarlo 1.0
