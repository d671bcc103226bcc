# ------------------------------------------------------------------------------
# wave.tcl  Strict reader and interpolation for ngspice wrdata files
# ------------------------------------------------------------------------------

namespace eval wave {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict with keys file, names and columns (one list per column).
proc wave::read {path {xname ""}} {
    variable number
    if {[catch {open $path r} channel]} {
        error "wave: cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set lines [split [string trimright $text] "\n"]
    if {[string trim $text] eq ""} {
        error "wave: $path is empty"
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    if {$count < 2} {
        error "wave: $path line 1: no header of column names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "wave: $path line 1: no header, found number '$name'"
        }
    }
    if {$xname ne "" && [lindex $names 0] ne $xname} {
        error "wave: $path line 1: first column is '[lindex $names 0]', expected '$xname'"
    }

    # rows, checked one regexp a line
    set pattern "^\\s*$number"
    append pattern [string repeat "\\s+$number" [expr {$count - 1}]] {\s*$}
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} {
        error "wave: $path has [llength $rows] data rows, needs at least 2"
    }
    set lineNumber 1
    foreach row $rows {
        incr lineNumber
        if {![regexp $pattern $row]} {
            set fields [regexp -all -inline {\S+} $row]
            if {[llength $fields] != $count} {
                error "wave: $path line $lineNumber: [llength $fields] fields, header has $count"
            }
            foreach field $fields {
                if {![regexp "^$number\$" $field]} {
                    error "wave: $path line $lineNumber: '$field' is not a number"
                }
            }
            error "wave: $path line $lineNumber: unreadable row"
        }
    }

    # columns
    set columns {}
    for {set column 0} {$column < $count} {incr column} {
        lappend columns [lmap row $rows {expr {double([lindex $row $column])}}]
    }

    set previous [lindex $columns 0 0]
    set lineNumber 2
    foreach x [lrange [lindex $columns 0] 1 end] {
        incr lineNumber
        if {$x <= $previous} {
            error "wave: $path line $lineNumber: [lindex $names 0] $x does not increase"
        }
        set previous $x
    }
    return [dict create file $path names $names columns $columns]
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

proc wave::x {data} {
    return [lindex [dict get $data columns] 0]
}

# A real column, named exactly once in the header
proc wave::column {data name} {
    set indices [lsearch -all -exact [dict get $data names] $name]
    if {[llength $indices] == 0} {
        error "wave: [dict get $data file] has no column '$name'"
    }
    if {[llength $indices] > 1} {
        error "wave: [dict get $data file]: column '$name' is complex"
    }
    return [lindex [dict get $data columns] [lindex $indices 0]]
}

# A complex vector as {re im}. Without a name, the file must hold exactly one.
proc wave::complex {data {name ""}} {
    set names [lrange [dict get $data names] 1 end]
    if {$name eq ""} {
        if {[llength $names] != 2 || [lindex $names 0] ne [lindex $names 1]} {
            error "wave: [dict get $data file]: expected one complex vector, found columns '$names'"
        }
        set name [lindex $names 0]
    }
    set indices [lsearch -all -exact [dict get $data names] $name]
    if {[llength $indices] != 2 || [lindex $indices 1] != [lindex $indices 0] + 1} {
        error "wave: [dict get $data file] has no complex column '$name'"
    }
    set columns [dict get $data columns]
    return [list [lindex $columns [lindex $indices 0]] [lindex $columns [lindex $indices 1]]]
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

proc wave::at {xs ys x} {
    set first [lindex $xs 0]
    set last  [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "wave: x = $x outside the data ($first to $last)"
    }
    set i [lsearch -real -sorted -bisect $xs $x]
    if {$i >= [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    return [expr {$y0 + ([lindex $ys $i+1] - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Samples at x0 + j*step, j = 0 .. count-1, walking the data once
proc wave::grid {xs ys x0 step count} {
    set xEnd [expr {$x0 + ($count - 1) * $step}]
    if {$x0 < [lindex $xs 0] || $xEnd > [lindex $xs end]} {
        error "wave: grid $x0 to $xEnd outside the data ([lindex $xs 0] to [lindex $xs end])"
    }
    set last [expr {[llength $xs] - 2}]
    set i [lsearch -real -sorted -bisect $xs $x0]
    if {$i > $last} { set i $last }
    set xa [lindex $xs $i]
    set xb [lindex $xs $i+1]
    set ya [lindex $ys $i]
    set yb [lindex $ys $i+1]
    set samples {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$x0 + $j * $step}]
        while {$x > $xb && $i < $last} {
            incr i
            set xa $xb
            set ya $yb
            set xb [lindex $xs $i+1]
            set yb [lindex $ys $i+1]
        }
        lappend samples [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
    }
    return $samples
}

# Exact mean of the piecewise-linear curve over [a, b]
proc wave::mean {xs ys a b} {
    if {$b <= $a} {
        error "wave: empty interval $a to $b"
    }
    set ya [at $xs $ys $a]
    set yb [at $xs $ys $b]
    set first [expr {[lsearch -real -sorted -bisect $xs $a] + 1}]
    set area 0.0
    set xPrevious $a
    set yPrevious $ya
    for {set i $first} {$i < [llength $xs]} {incr i} {
        set x [lindex $xs $i]
        if {$x >= $b} { break }
        set y [lindex $ys $i]
        set area [expr {$area + 0.5 * ($y + $yPrevious) * ($x - $xPrevious)}]
        set xPrevious $x
        set yPrevious $y
    }
    set area [expr {$area + 0.5 * ($yb + $yPrevious) * ($b - $xPrevious)}]
    return [expr {$area / ($b - $a)}]
}

# Lowest and highest value over [a, b], interval ends included
proc wave::range {xs ys a b} {
    set low  [at $xs $ys $a]
    set high $low
    set y [at $xs $ys $b]
    if {$y < $low}  { set low $y }
    if {$y > $high} { set high $y }
    set first [expr {[lsearch -real -sorted -bisect $xs $a] + 1}]
    for {set i $first} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] >= $b} { break }
        set y [lindex $ys $i]
        if {$y < $low}  { set low $y }
        if {$y > $high} { set high $y }
    }
    return [list $low $high]
}

package provide skova::wave 1.0
