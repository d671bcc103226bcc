# ------------------------------------------------------------------------------
# shaper1.tcl  Layout of the first shaping stage
# ------------------------------------------------------------------------------
# Run from the project root in Magic batch mode. Coordinates are in um, with
# the slice's axis of symmetry at x = 0: the p half (xp, outp, sa1) lies left,
# the n half right. Each row has its metal2 tracks below (sources, drains) and
# above (gates); metal3 spines at mirrored x join the rows. The stage is two
# such slices side by side, joined at their ports only.

set mos_keys {viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1 doports 0}
set pitch    0.6
set tie_x    10.8
set edge_x   11.4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {cut low high x y} {
    rect $low  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $high [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut  [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

proc mos_cell {name w l nf} {
    load $name
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $::mos_keys \
        [list w $w l $l nf $nf]]
    set ::device($name) [list $w $l $nf]
}

proc rppd_cell {name l} {
    load $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 2 l $l bar 0 doports 0]]
}

mos_cell sh1_input    6    0.15 2
mos_cell sh1_feedback 2.9  0.15 1
mos_cell sh1_tail_a   8    1    5
mos_cell sh1_tail_b   8    1    10
mos_cell sh1_tail_f   8    1    3
mos_cell sh1_cap_1    9.2  1    2
mos_cell sh1_cap_2    6.2  1    2
rppd_cell sh1_rdegen  2
rppd_cell sh1_rload_1 4.8
rppd_cell sh1_rload_2 6.7

load shaper1_slice

# ------------------------------------------------------------------------------
# Tracks and connections
# ------------------------------------------------------------------------------
# A net's track in a row is found under the net's name, or under its group
# when the p and n nets share one y (split tracks, left and right halves).

set cursor 0.0

proc group {net} {
    switch -- $net {
        xp - xn     { return x }
        outp - outn { return out }
        sa1 - sa2   { return sa }
        inp - inn   { return in }
        default     { return $net }
    }
}

proc tracks_below {row slots} {
    set n [llength $slots]
    set i 0
    foreach slot [lreverse $slots] {
        set ::track($row,$slot) [expr {$::cursor + 0.45 + $i * $::pitch}]
        incr i
    }
    set ::cursor [expr {$::cursor + 0.45 + ($n - 1) * $::pitch + 0.5}]
    return $::cursor
}

proc tracks_above {row slots top} {
    set i 0
    foreach slot $slots {
        set ::track($row,$slot) [expr {$top + 0.5 + $i * $::pitch}]
        incr i
    }
    set ::cursor [expr {$top + 0.5 + ($i - 1) * $::pitch + 0.15}]
}

proc track_y {row net} {
    if {[info exists ::track($row,$net)]} { return $::track($row,$net) }
    return $::track($row,[group $net])
}

proc hit {row net x} {
    lappend ::hits($row,$net) $x
}

# Strip i of a finger array sits at (i - nf/2) pitches from the centre; the
# generator draws strips from -w/2 - 0.025 to w/2 - 0.165 and the joined
# gate pad from w/2 + 0.045 to w/2 + 0.205 about its origin.
proc place_mos {cell x y row nets gate} {
    lassign $::device($cell) w l nf
    getcell $cell child 0 0 parent [um $x] [um $y]
    set gate_pitch [expr {$l + 0.38}]
    set i 0
    foreach net $nets {
        set xs [expr {$x + ($i - $nf / 2.0) * $gate_pitch}]
        set ty [track_y $row $net]
        rect metal1 [expr {$xs - 0.13}] [expr {$ty - 0.15}] [expr {$xs + 0.13}] [expr {$y - $w / 2.0}]
        lappend ::vias1 $xs $ty
        hit $row $net $xs
        incr i
    }
    if {$gate eq "vss"} {
        # dummy: gate pad tied to its vss strip
        set xs [expr {$x - $nf / 2.0 * $gate_pitch}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y + $w / 2.0 - 0.2}] [expr {$xs + 0.13}] [expr {$y + $w / 2.0 + 0.205}]
    } else {
        set ty [track_y $row $gate]
        rect metal1 [expr {$x - 0.15}] [expr {$y + $w / 2.0 + 0.045}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        lappend ::vias1 $x $ty
        hit $row $gate $x
    }
}

# Substrate tie: psd 0.07 around the contact, metal1 0.05 beyond it
proc tie {x y1 y2 row} {
    rect psd    [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    set ty [track_y $row vss]
    rect metal1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    rect psc    [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    lappend ::vias1 $x $ty
    hit $row vss $x
}

proc both_ties {y1 y2 row} {
    tie [expr {-$::tie_x}] $y1 $y2 $row
    tie $::tie_x $y1 $y2 $row
}

proc spine {net x points} {
    set ys {}
    foreach point $points {
        lassign $point row y
        if {$row ne ""} {
            set y [track_y $row $net]
            hit $row $net $x
        }
        lappend ys $y
        lappend ::vias2 $x $y
    }
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

proc pair {net_p net_n x points} {
    spine $net_p [expr {-$x}] $points
    spine $net_n $x $points
}

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# Pairs are common-centroid (A B B A) between dummies tied to vss. The second
# half of a row uses the same cells with source and drain strips exchanged, so
# that every drain faces the axis the same way as its mirror image.

# feedback tail
set tail_half [expr {[lindex $device(sh1_tail_f) 0] / 2.0}]
set bottom [tracks_below r0 {sf vss}]
set y0 [expr {$bottom + $tail_half + 0.275}]
tracks_above r0 {vbn} [expr {$y0 + $tail_half + 0.275}]
place_mos sh1_tail_f 0 $y0 r0 {vss sf vss sf} vbn
both_ties [expr {$y0 - $tail_half}] [expr {$y0 + $tail_half - 0.2}] r0

# forward tail
set bottom [tracks_below r1 {sb vss}]
set y1 [expr {$bottom + $tail_half + 0.275}]
tracks_above r1 {vbn} [expr {$y1 + $tail_half + 0.275}]
place_mos sh1_tail_b 0 $y1 r1 {vss sb vss sb vss sb vss sb vss sb vss} vbn
both_ties [expr {$y1 - $tail_half}] [expr {$y1 + $tail_half - 0.2}] r1

# input tails and degeneration
set bottom [tracks_below r2 {sa vss}]
set y2 [expr {$bottom + $tail_half + 0.275}]
tracks_above r2 {vbn} [expr {$y2 + $tail_half + 0.275}]
place_mos sh1_tail_a -6.34 $y2 r2 {vss sa1 vss sa1 vss sa1} vbn
place_mos sh1_tail_a  6.34 $y2 r2 {sa2 vss sa2 vss sa2 vss} vbn
getcell sh1_rdegen 90 child 0 0 parent [um 0] [um $y2]
set ty [track_y r2 vss]
rect metal1 -0.15 [expr {$y2 - 1.5}] 0.15 [expr {$ty - 0.15}]
lappend vias1 0 $ty
hit r2 vss 0
both_ties [expr {$y2 - $tail_half}] [expr {$y2 + $tail_half - 0.2}] r2

# input pair
set bottom [tracks_below r3 {sa1 xn xp sa2 vss}]
set y3 [expr {$bottom + 3.275}]
tracks_above r3 {inp inn} [expr {$y3 + 3.275}]
foreach {x nets gate} {
    -5.5 {vss vss vss} vss
    -3.3 {sa1 xn sa1}  inp
    -1.1 {sa2 xp sa2}  inn
     1.1 {sa2 xp sa2}  inn
     3.3 {sa1 xn sa1}  inp
     5.5 {vss vss vss} vss
} {
    place_mos sh1_input $x $y3 r3 $nets $gate
}
both_ties [expr {$y3 - 3.0}] [expr {$y3 + 2.8}] r3

# forward pair
set bottom [tracks_below r4 {outp outn sb vss}]
set y4 [expr {$bottom + 3.275}]
tracks_above r4 {xn xp} [expr {$y4 + 3.275}]
foreach {x nets gate} {
    -5.5 {vss vss vss}   vss
    -3.3 {sb outn sb}    xp
    -1.1 {sb outp sb}    xn
     1.1 {sb outp sb}    xn
     3.3 {sb outn sb}    xp
     5.5 {vss vss vss}   vss
} {
    place_mos sh1_input $x $y4 r4 $nets $gate
}
both_ties [expr {$y4 - 3.0}] [expr {$y4 + 2.8}] r4

# feedback pair
set bottom [tracks_below r5 {xp xn sf vss}]
set y5 [expr {$bottom + 1.725}]
tracks_above r5 {outn outp} [expr {$y5 + 1.725}]
foreach {x nets gate} {
    -4.0 {vss vss} vss
    -2.4 {sf xp}   outp
    -0.8 {sf xn}   outn
     0.8 {xn sf}   outn
     2.4 {xp sf}   outp
     4.0 {vss vss} vss
} {
    place_mos sh1_feedback $x $y5 r5 $nets $gate
}
both_ties [expr {$y5 - 1.4}] [expr {$y5 + 1.25}] r5

# shaping capacitors, bottoms aligned
set bottom [tracks_below r6 {vss}]
tracks_above r6 {x out} [expr {$bottom + 10.55}]
foreach {x cell gate} {
    -6.0 sh1_cap_2 outp
    -2.2 sh1_cap_1 xp
     2.2 sh1_cap_1 xn
     6.0 sh1_cap_2 outn
} {
    set w [lindex $device($cell) 0]
    place_mos $cell $x [expr {$bottom + $w / 2.0 + 0.275}] r6 {vss vss vss} $gate
}
both_ties [expr {$bottom + 0.3}] [expr {$bottom + 6.9}] r6

# loads, bottom heads aligned; each ring is tied to the vss track below
set bottom [tracks_below r7 {vss}]
set head [expr {$bottom + 0.9}]
set ty [track_y r7 vss]
foreach {x cell l} {-7.0 sh1_rload_2 6.7  -2.8 sh1_rload_1 4.8  2.8 sh1_rload_1 4.8  7.0 sh1_rload_2 6.7} {
    getcell $cell child 0 0 parent [um $x] [um [expr {$head + $l / 2.0 + 0.24}]]
    rect metal1 [expr {$x - 0.15}] [expr {$head - 0.75}] [expr {$x + 0.15}] [expr {$ty - 0.15}]
    lappend vias1 $x $ty
    hit r7 vss $x
    set top [expr {$head + $l + 0.48}]
    rect metal2 [expr {$x - 0.3}] $top [expr {$x + 0.3}] [expr {$head + 8.9}]
}
set vdd_y [expr {$head + 8.6}]
rect metal2 -7.3 [expr {$vdd_y - 0.3}] 7.3 [expr {$vdd_y + 0.3}]

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

pair sf  sf  0.3  {{r0} {r5}}
pair sb  sb  2.0  {{r1} {r4}}
pair vbn vbn 4.4  {{r0} {r1} {r2}}
pair vss vss $edge_x {{r0} {r1} {r2} {r3} {r4} {r5} {r6} {r7}}
pair sa1 sa2 1.24 [list {r2} [list "" $y2] {r3}]
pair xp  xn  2.8  [list {r3} {r4} {r5} {r6} [list "" $head]]
pair outp outn 3.6 {{r4} {r5} {r6}}

# output spines jog at the head height to the outer loads
foreach side {-1 1} {
    rect metal3 [expr {$side * 3.45}] [expr {$head - 0.15}] [expr {$side * 7.15}] [expr {$head + 0.15}]
    lappend vias2 [expr {$side * 7.0}] $head
}
rect metal3 -3.75 [track_y r6 outp] -3.45 $head
rect metal3  3.45 [track_y r6 outn]  3.75 $head

# ------------------------------------------------------------------------------
# Track metal
# ------------------------------------------------------------------------------
# Every track spans the same width as its mirror partner, so the p and n nets
# carry equal metal2.

foreach key [array names hits] {
    lassign [split $key ,] row net
    set span 0.0
    set inner 1e9
    foreach other [array names hits $row,*] {
        if {[group [lindex [split $other ,] 1]] ne [group $net]} continue
        foreach x $hits($other) {
            set span  [expr {max($span, abs($x) + 0.25)}]
            set inner [expr {min($inner, abs($x) - 0.25)}]
        }
    }
    set y [track_y $row $net]
    if {[info exists track($row,$net)]} {
        rect metal2 [expr {-$span}] [expr {$y - 0.15}] $span [expr {$y + 0.15}]
    } else {
        set side [expr {[lindex $hits($key) 0] < 0 ? -1 : 1}]
        set inner [expr {max($inner, 0.3)}]
        rect metal2 [expr {$side * $inner}] [expr {$y - 0.15}] [expr {$side * $span}] [expr {$y + 0.15}]
    }
}

foreach {x y} $vias1 { via via1 metal1 metal2 $x $y }
foreach {x y} $vias2 { via via2 metal2 metal3 $x $y }

# ------------------------------------------------------------------------------
# Slice labels
# ------------------------------------------------------------------------------

label_port inp  metal2 -3.4 [track_y r3 inp]
label_port inn  metal2  3.4 [track_y r3 inn]
label_port outp metal3 -3.6 [track_y r5 outp]
label_port outn metal3  3.6 [track_y r5 outn]
label_port vbn  metal2 -4.4 [track_y r0 vbn]
label_port vdd  metal2  0.0 $vdd_y
label_port vss  metal3 [expr {-$edge_x}] [track_y r3 vss]

# ------------------------------------------------------------------------------
# Two slices and their joins
# ------------------------------------------------------------------------------
# The slice centres lie at +-edge_x, so the inner vss spines coincide on the
# axis. Each port track is carried across the gap at its own height: inputs,
# bias and vdd on metal2, which no other net uses there, and the outputs on
# metal4 above the spines.

load shaper1
set slice_x $edge_x
foreach x [list [expr {-$slice_x}] $slice_x] {
    box 0 0 0 0
    getcell shaper1_slice child 0 0 parent [um $x] 0um
}

# half width of a track's metal2, as drawn above for its group
proc track_half {row net} {
    set span 0.0
    foreach key [array names ::hits $row,*] {
        if {[group [lindex [split $key ,] 1]] ne [group $net]} continue
        foreach x $::hits($key) {
            set span [expr {max($span, abs($x) + 0.25)}]
        }
    }
    return $span
}

proc bridge {row net} {
    set inner [expr {$::slice_x - [track_half $row $net]}]
    set y [track_y $row $net]
    rect metal2 [expr {-$inner - 0.15}] [expr {$y - 0.15}] [expr {$inner + 0.15}] [expr {$y + 0.15}]
}
bridge r3 inp
bridge r3 inn
bridge r0 vbn
rect metal2 [expr {-$slice_x + 7.3}] [expr {$vdd_y - 0.3}] [expr {$slice_x - 7.3}] [expr {$vdd_y + 0.3}]

foreach {net dx} {outp -3.6 outn 3.6} {
    set y [track_y r5 $net]
    set left  [expr {-$slice_x + $dx}]
    set right [expr {$slice_x + $dx}]
    foreach x [list $left $right] {
        via via3 metal3 metal4 $x $y
    }
    rect metal4 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
}

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

label_port inp  metal2 0.0 [track_y r3 inp]
label_port inn  metal2 0.0 [track_y r3 inn]
label_port outp metal4 [expr {-$slice_x - 3.6}] [track_y r5 outp]
label_port outn metal4 [expr {$slice_x + 3.6}] [track_y r5 outn]
label_port vbn  metal2 0.0 [track_y r0 vbn]
label_port vdd  metal2 0.0 $vdd_y
label_port vss  metal3 0.0 [track_y r3 vss]

select top cell
puts "shaper1 bounding box [box values]"
drc catchup
drc count total

file mkdir build/gds
gds write build/gds/shaper1.gds
quit -noprompt
