# ------------------------------------------------------------------------------
# monte_carlo_sample.tcl  One process and mismatch sample of the pulse bench
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl model montecarlo.tcl]
source [file join $root tcl common ngspice.tcl]

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The at parameter arrives as a number such as 3.0; the seed is its whole value.
proc sample_seed {} {
    set value [setting SIGNOFF_SAMPLE]
    if {![string is double -strict $value] || $value < 1 || $value != round($value)} {
        error "sample '$value' is not a whole number from 1"
    }
    return [expr {int(round($value))}]
}

proc main {} {
    global root
    set folder  [setting SIGNOFF_DIR]
    set netlist [setting SIGNOFF_NETLIST]
    set seed    [sample_seed]

    # deck: own header, the cells, then the pulse bench without its title
    set bench [split [string trimright [slurp [file join $root benches pulse.sp]] "\n"] "\n"]
    set header [montecarlo::header [slurp [setting SIGNOFF_HEADER]] $seed]
    set deck [join [list \
        "* Skova-Shaper pulse bench, process and mismatch sample $seed" \
        $header \
        ".include $netlist" \
        [string map [list {$ROOT} $root] [join [lrange $bench 1 end] "\n"]]] "\n"]
    set channel [open [file join $folder sample.sp] w]
    puts $channel $deck
    close $channel

    ngspice::run $folder [file join $folder sample.sp] "sample $seed"

    set figures [exec tclsh [file join $root tcl post pulse.tcl] $folder]
    puts "seed = $seed"
    puts $figures
}

if {[catch main message]} {
    puts stderr "monte_carlo_sample: $message"
    exit 1
}
