# ------------------------------------------------------------------------------
# common.tcl  Run folder and figure printing of the bench post scripts
# ------------------------------------------------------------------------------

namespace eval post {}

proc post::folder {} {
    global argv env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return $env(SIGNOFF_DIR)
    }
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    error "no run folder (set SIGNOFF_DIR or give it as the argument)"
}

# Runs a command that returns name and value pairs, prints them one a line,
# and exits with 1 and the message on any error.
proc post::report {tag command} {
    if {[catch {uplevel #0 $command} figures]} {
        puts stderr "post/$tag: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.8g" $name $value]
    }
}
