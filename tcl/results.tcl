# ------------------------------------------------------------------------------
# results.tcl  Results table of the typical-corner bench runs
# ------------------------------------------------------------------------------

package require csv

proc read_values {folder} {
    set path [file join $folder spec values.csv]
    if {[catch {open $path r} channel]} {
        error "results: no values in $folder ($channel)"
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path has an unknown header '[lindex $lines 0]'"
    }
    if {[llength $lines] < 2} {
        error "results: $path holds no figure"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "results: $path: unreadable line '$line'"
        }
        lappend rows $fields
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
        lappend table {*}[read_values $folder]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "| Row | Where | Value | Unit | Netlist |"
puts "|---|---|---|---|---|"
foreach entry $table {
    lassign $entry row where value unit netlist
    puts [format "| %s | %s | %.4g | %s | %s |" $row $where $value $unit $netlist]
}
