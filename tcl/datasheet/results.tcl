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
    puts stderr "usage: tclsh tcl/datasheet/results.tcl RUN_FOLDER..."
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

# verdict over the status column
set met 0
set missed {}
foreach row $table {
    set cells [lmap cell [split $row |] {string trim $cell}]
    set status [lindex $cells 8]
    if {[string match "met*" $status]} {
        incr met
    } else {
        lappend missed "[lindex $cells 1] ([lindex $cells 5])"
    }
}
if {[llength $missed] == 0} {
    puts "typical corner: all $met rows met"
} else {
    puts "typical corner: $met rows met, [llength $missed] not met: [join $missed {; }]"
    exit 1
}
