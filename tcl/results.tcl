# ------------------------------------------------------------------------------
# results.tcl  Results table of the typical-corner bench runs
# ------------------------------------------------------------------------------
# Joins the tables that `signoff sim` leaves in each run folder. The limits and
# the status are signoff's own.

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

proc read_table {folder} {
    global header
    set path [file join $folder spec table.md]
    if {[catch {open $path r} channel]} {
        error "results: no table in $folder ($channel)"
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne $header} {
        error "results: $path has an unknown header '[lindex $lines 0]'"
    }
    set rows [lrange $lines 2 end]
    if {[llength $rows] == 0} {
        error "results: $path holds no row"
    }
    foreach row $rows {
        if {[llength [split $row |]] != 10} {
            error "results: $path: unreadable line '$row'"
        }
    }
    return $rows
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tcl/results.tcl RUN_FOLDER..."
    exit 2
}
if {[catch {
    set table {}
    foreach folder $argv {
        lappend table {*}[read_table $folder]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts $header
puts "|---|---|---|---|---|---|---|---|"
puts [join $table "\n"]
