# ------------------------------------------------------------------------------
# wave.test  Strict wrdata reader and interpolation
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure wave.tcl]
source [file join $root tests cases synthetic.tcl]
customMatch near synthetic::near

proc case {name} {
    return [file join $::root tests cases $name]
}

# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

test wave-1.1 {transient file columns} -body {
    set data [wave::read [case tran_ok.dat] time]
    list [dict get $data names] [wave::x $data] [wave::column $data vdiff]
} -result {{time vdiff iin vint} {0.0 1e-12 3e-12 4e-12} {0.001 0.002 -0.004 0.0}}

test wave-1.2 {AC file gives one complex vector} -body {
    set data [wave::read [case ac_ok.dat] frequency]
    lassign [wave::complex $data] re im
    list [lindex $re 0] [lindex $im 2] [lindex [wave::complex $data t] 1 1]
} -result {0.999960523 -0.0625824087 -0.0198613356}

test wave-1.3 {complex column asked as real} -body {
    wave::column [wave::read [case ac_ok.dat]] t
} -returnCodes error -match glob -result {*column 't' is complex}

test wave-1.4 {interpolation between and at points} -body {
    set data [wave::read [case tran_ok.dat]]
    set xs [wave::x $data]
    set ys [wave::column $data vdiff]
    list [wave::at $xs $ys 2e-12] [wave::at $xs $ys 0.0] [wave::at $xs $ys 4e-12] \
        [wave::at $xs $ys 3.5e-12]
} -match near -result {-0.001 1e-15 0.001 1e-15 0.0 1e-15 -0.002 1e-15}

test wave-1.5 {interpolation outside the data} -body {
    set data [wave::read [case tran_ok.dat]]
    wave::at [wave::x $data] [wave::column $data vdiff] 5e-12
} -returnCodes error -match glob -result {*outside the data*}

test wave-1.6 {grid walk matches point interpolation} -body {
    set data [wave::read [case tran_ok.dat]]
    set xs [wave::x $data]
    set ys [wave::column $data vdiff]
    set grid [wave::grid $xs $ys 0.5e-12 0.5e-12 8]
    set points [lmap j {0 1 2 3 4 5 6 7} {wave::at $xs $ys [expr {0.5e-12 + $j * 0.5e-12}]}]
    expr {$grid eq $points}
} -result 1

test wave-1.7 {mean and range over a partial interval} -body {
    set data [wave::read [case tran_ok.dat]]
    set xs [wave::x $data]
    set ys [wave::column $data vdiff]
    concat [wave::mean $xs $ys 0.5e-12 3e-12] [wave::range $xs $ys 0.5e-12 3.5e-12]
} -match near -result {-0.00045 1e-15 -0.004 1e-15 0.002 1e-15}

# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

test wave-2.1 {missing file} -body {
    wave::read [case no_such_file.dat]
} -returnCodes error -match glob -result {wave: cannot read *no_such_file.dat*}

test wave-2.2 {empty file} -body {
    wave::read [case empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test wave-2.3 {header and no rows} -body {
    wave::read [case header_only.dat]
} -returnCodes error -match glob -result {*header_only.dat has 0 data rows*}

test wave-2.4 {one row} -body {
    wave::read [case one_row.dat]
} -returnCodes error -match glob -result {*one_row.dat has 1 data rows*}

test wave-2.5 {no header} -body {
    wave::read [case no_header.dat]
} -returnCodes error -match glob -result {*no_header.dat line 1: no header*}

test wave-2.6 {garbled number} -body {
    wave::read [case garbled.dat]
} -returnCodes error -match glob -result {*garbled.dat line 3: '2.0000O000e-03' is not a number}

test wave-2.7 {nan is not a number} -body {
    wave::read [case nan.dat]
} -returnCodes error -match glob -result {*nan.dat line 3: 'nan' is not a number}

test wave-2.8 {extra column} -body {
    wave::read [case columns.dat]
} -returnCodes error -match glob -result {*columns.dat line 3: 3 fields, header has 2}

test wave-2.9 {short row} -body {
    wave::read [case short_row.dat]
} -returnCodes error -match glob -result {*short_row.dat line 4: 1 fields, header has 2}

test wave-2.10 {time going back} -body {
    wave::read [case time_back.dat]
} -returnCodes error -match glob -result {*time_back.dat line 4: time 1e-12 does not increase}

test wave-2.11 {repeated time} -body {
    wave::read [case time_repeat.dat]
} -returnCodes error -match glob -result {*time_repeat.dat line 4: time 1e-12 does not increase}

test wave-2.12 {blank line inside the data} -body {
    wave::read [case blank_line.dat]
} -returnCodes error -match glob -result {*blank_line.dat line 3: 0 fields, header has 2}

test wave-2.13 {absent column} -body {
    wave::column [wave::read [case tran_ok.dat]] vout
} -returnCodes error -match glob -result {*tran_ok.dat has no column 'vout'}

test wave-2.14 {wrong first column} -body {
    wave::read [case ac_ok.dat] time
} -returnCodes error -match glob -result {*first column is 'frequency', expected 'time'}

test wave-2.15 {real file asked for a complex vector} -body {
    wave::complex [wave::read [case tran_ok.dat]]
} -returnCodes error -match glob -result {*expected one complex vector*}

cleanupTests
