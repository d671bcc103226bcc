# ------------------------------------------------------------------------------
# monte_carlo.tcl  Process and mismatch Monte Carlo of the pulse rows
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $record::root tcl model montecarlo.tcl]

# limits of the pulse rows
set limits {ratio_spread 0.03 ratio_error 0.08 isi_pct 8}

# Sample K draws with seed K. Seed 1 runs twice, and both runs must agree.
# A sample whose run fails counts against every row.
proc main {count} {
    global limits
    set out build/rec/monte_carlo
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count '$count' is not a positive integer"
    }
    set record::workers [expr {2 * $record::workers}]

    for {set seed 1} {$seed <= $count} {incr seed} {
        record::queue sample_$seed montecarlo tt $out/sample_$seed --at sample=$seed --samples 0
    }
    record::queue repeat_1 montecarlo tt $out/repeat_1 --at sample=1 --samples 0
    set started [clock milliseconds]
    set results [record::run failed]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    # reproducibility and independence of the draws
    set names [dict keys $limits]
    set checked {sample_1 repeat_1}
    if {$count > 1} {
        lappend checked sample_2
    }
    foreach key $checked {
        if {[dict exists $failed $key]} {
            error "$key: [dict get $failed $key]"
        }
    }
    set first  [lmap name $names {record::figure $results sample_1 $name}]
    set repeat [lmap name $names {record::figure $results repeat_1 $name}]
    if {$first ne $repeat} {
        error "seed 1 gave $first, then $repeat"
    }
    if {$count > 1} {
        set second [lmap name $names {record::figure $results sample_2 $name}]
        if {$first eq $second} {
            error "seeds 1 and 2 gave the same figures $first"
        }
    }

    # figures of every sample, and the samples that miss a row
    set samples {}
    set measured {}
    set missing [dict create]
    set lines [list [format "%-6s %14s %14s %14s" seed {*}$names]]
    for {set seed 1} {$seed <= $count} {incr seed} {
        if {[dict exists $failed sample_$seed]} {
            dict lappend missing all $seed
            lappend lines [format "%-6d %s" $seed [dict get $failed sample_$seed]]
            continue
        }
        lappend measured $seed
        set values [lmap name $names {record::figure $results sample_$seed $name}]
        set met 1
        foreach name $names value $values {
            dict lappend samples $name $value
            if {$value > [dict get $limits $name]} {
                dict lappend missing $name $seed
                set met 0
            }
        }
        if {!$met} {
            dict lappend missing all $seed
        }
        lappend lines [format "%-6d %14s %14s %14s" $seed {*}$values]
    }
    set channel [open [file join $record::root $out samples.txt] w]
    puts $channel [join $lines "\n"]
    close $channel

    if {[llength $measured] == 0} {
        error "every sample failed"
    }
    set rows {}
    foreach name $names {
        set limit [dict get $limits $name]
        set figures [montecarlo::statistics [dict get $samples $name] $limit]
        set digits [expr {$name eq "isi_pct" ? 2 : 3}]
        lappend rows [list $name $limit \
            [format %.${digits}f [dict get $figures mean]] \
            [format %.${digits}f [dict get $figures sigma]] \
            [format %.${digits}f [dict get $figures worst]] \
            [lindex $measured [dict get $figures worst_index]] \
            [format %.1f [expr {100.0 * [dict get $figures yield] * [llength $measured] / $count}]]]
    }
    set all_met $count
    if {[dict exists $missing all]} {
        set all_met [expr {$count - [llength [dict get $missing all]]}]
    }

    set text [list \
        "$count samples of process and mismatch at tt (seeds 1 to $count), drawn core extracted,\
        give the figures below. Seed 1 ran twice with the same figures." \
        "" \
        [record::table {Figure Limit Mean Sigma Worst "Worst seed" "Yield (%)"} $rows] \
        "" \
        [format "%d of %d samples meet all three rows. The run took %.1f min with %d workers." \
            $all_met $count $minutes $record::workers]]
    foreach name [concat $names all] {
        if {[dict exists $missing $name]} {
            lappend text "Seeds missing $name: [join [dict get $missing $name] {, }]."
        }
    }
    dict for {key message} $failed {
        lappend text "Run $key failed: $message"
    }
    record::publish $out [join $text "\n"]
}

record::main monte_carlo [list main [expr {[llength $argv] > 0 ? [lindex $argv 0] : 200}]]
