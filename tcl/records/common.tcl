# ------------------------------------------------------------------------------
# common.tcl  Simulation pool and tables of the record scripts
# ------------------------------------------------------------------------------

namespace eval record {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable config  signoff/records.toml
    variable workers [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
    variable pending {}
    variable running 0
    variable results [dict create]
    variable failures {}
}

if {![string is integer -strict $record::workers] || $record::workers < 1} {
    puts stderr "records: JOBS must be a whole number of at least 1, not '$record::workers'"
    exit 2
}

# ------------------------------------------------------------------ simulation pool

# Queues one `signoff sim` run. Its figures land under key in the results.
proc record::queue {key bench corner out args} {
    variable pending
    lappend pending [list $key $bench $corner $out $args]
}

proc record::start {job} {
    variable root
    variable config
    variable running
    lassign $job key bench corner out extra
    file delete -force [file join $root $out] [file join $root $out.log]
    file mkdir [file dirname [file join $root $out]]
    set log [open [file join $root $out.log] w]
    set command [list signoff sim $config $bench --corner $corner --out $out {*}$extra]
    puts $log $command
    flush $log
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    set sampled [expr {[lsearch -exact $extra --samples] >= 0
        && [lindex $extra [expr {[lsearch -exact $extra --samples] + 1}]] ne "0"}]
    fileevent $pipe readable [list record::collect $pipe $log $key $out $sampled]
    incr running
}

# A run with mismatch samples leaves a folder a sample; its rows are read
# from values.csv by the caller, so only the run itself is checked here.
proc record::collect {pipe log key out {sampled 0}} {
    variable running
    variable results
    variable failures
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    close $log
    incr running -1
    if {$failed} {
        lappend failures "$key: signoff sim failed, see $out.log"
    } elseif {$sampled} {
        dict set results $key {}
    } elseif {[catch {read_values $out} figures]} {
        lappend failures "$key: $figures"
    } else {
        dict set results $key $figures
    }
    record::feed
}

proc record::feed {} {
    variable pending
    variable running
    variable workers
    while {$running < $workers && [llength $pending] > 0} {
        set job [lindex $pending 0]
        set pending [lrange $pending 1 end]
        record::start $job
    }
    if {$running == 0 && [llength $pending] == 0} {
        set ::record::done 1
    }
}

# Runs every queued job, workers at a time, and returns the figures by key.
# Any failed run stops the record with every failure listed, unless the
# caller names a variable to receive the failures by key.
proc record::run {{kept ""}} {
    variable results
    variable failures
    variable root
    cd $root
    set ::record::done 0
    record::feed
    if {!$::record::done} {
        vwait ::record::done
    }
    if {$kept ne ""} {
        upvar 1 $kept failed
        set failed [dict create]
        foreach failure $failures {
            regexp {^([^:]+): (.*)$} $failure -> key message
            dict set failed $key $message
        }
    } elseif {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
    return $results
}

# ------------------------------------------------------------------ figures

# Reads the figures that the one run under out printed, from its ngspice log
# and its post script's log, or from a command bench's log. signoff keeps
# only rows in values.csv, and these benches have none.
proc record::read_values {out} {
    variable root
    set folders [glob -nocomplain -type d [file join $root $out spec * *]]
    if {[llength $folders] != 1} {
        error "$out holds [llength $folders] run folders, expected one"
    }
    set folder [lindex $folders 0]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    foreach name {run.log post.log command.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path r]
        foreach line [split [read $channel] "\n"] {
            if {[regexp "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $line -> key value]} {
                dict set figures $key $value
            }
        }
        close $channel
    }
    if {[dict size $figures] == 0} {
        error "$folder printed no figure"
    }
    return $figures
}

# Returns one figure, and fails when the run did not print it.
proc record::figure {results key name} {
    if {![dict exists $results $key]} {
        error "no run for $key"
    }
    set figures [dict get $results $key]
    if {![dict exists $figures $name]} {
        error "$key printed no $name"
    }
    return [dict get $figures $name]
}

# Names of the figures beyond their limits: zt_dbohm is a lower limit, every
# other name an upper one.
proc record::beyond {figures limits} {
    set failed {}
    dict for {name limit} $limits {
        set value [dict get $figures $name]
        if {($name eq "zt_dbohm" && $value < $limit) || ($name ne "zt_dbohm" && $value > $limit)} {
            lappend failed $name
        }
    }
    return $failed
}

# ------------------------------------------------------------------ tables

# Formats a reStructuredText simple table from a header list and rows.
proc record::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule [record::line $header $widths] $rule]
    foreach row $rows {
        lappend lines [record::line $row $widths]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

proc record::line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts "  "]]
}

# Writes the text to the record's folder and prints it.
proc record::publish {out text} {
    variable root
    file mkdir [file join $root $out]
    set channel [open [file join $root $out table.txt] w]
    puts $channel $text
    close $channel
    puts $text
}

# Runs a record's main procedure and exits with 1 and the message on an error.
proc record::main {tag command} {
    if {[catch {uplevel #0 $command} message]} {
        puts stderr "$tag: $message"
        exit 1
    }
}
