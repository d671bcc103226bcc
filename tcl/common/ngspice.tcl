# ------------------------------------------------------------------------------
# ngspice.tcl  Batch ngspice run with its log checked
# ------------------------------------------------------------------------------

namespace eval ngspice {}

# Runs deck in folder with its log beside it. A failed analysis can leave the
# exit code at 0, so the log is read for error lines as well.
proc ngspice::run {folder deck label} {
    set log [file rootname $deck].log
    set failed [catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"}]
    if {$failed} {
        error "ngspice failed on $label, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|\serror:|timestep too small|simulation aborted} $line]} {
            error "ngspice on $label: [string trim $line]"
        }
    }
}

package provide skova::ngspice 1.0
