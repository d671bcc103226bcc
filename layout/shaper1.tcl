# ------------------------------------------------------------------------------
# shaper1.tcl  Layout of the first shaping stage
# ------------------------------------------------------------------------------
# Run from the project root in Magic batch mode. Coordinates are in um, with
# the slice's axis of symmetry at x = 0: the p half (xp, outp, sa1) lies left,
# the n half right. Each row has its metal2 tracks below (sources, drains) and
# above (gates); metal3 spines at mirrored x join the rows. A substrate ring
# encloses every row. The stage is two such slices side by side, joined at
# their ports only.

set mos_keys {viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1 doports 0}
set pitch    0.6
set tie_x    12.2
set edge_x   12.8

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

proc mos_cell {name w l nf {type nmos}} {
    load $name
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] $::mos_keys \
        [list w $w l $l nf $nf]]
    set ::device($name) [list $w $l $nf]
}

proc rppd_cell {name l} {
    load $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 2 l $l bar 0 doports 0]]
}

mos_cell  sh1_input    6      0.15  2
mos_cell  sh1_feedback 2.9    0.15  1
mos_cell  sh1_tail_a   8      1     10
mos_cell  sh1_tail_b   8      1     10
mos_cell  sh1_tail_f   8      1     3
mos_cell  sh1_tail_d   8      1     1
mos_cell  sh1_fix_x    5.395  1     2
mos_cell  sh1_fix_out  3.39   1     2
rppd_cell sh1_rdegen   2
rppd_cell sh1_rload_1  4.8
rppd_cell sh1_rload_2  6.7

# trim_cap's unit widths wu, wsw and wp at the nodes x and out
array set unit_width   {x 0.41 out 0.30}
array set switch_width {x 7.84 out 5.76}
array set pullup_width {x 1.64 out 1.2}

# finger width of a count of units, on the 1 nm grid
proc scaled {units width} { return [expr {round($units * $width * 1000) / 1000.0}] }

# A cell name gives the finger width in units and the finger count.
foreach bank {x out} {
    foreach {units nf} {4 4  4 2  4 1  2 1  1 1} {
        mos_cell sh1_${bank}_cap${units}x$nf [scaled $units $unit_width($bank)] 1 $nf
        mos_cell sh1_${bank}_sw${units}x$nf [scaled $units $switch_width($bank)] 0.13 $nf
    }
    foreach {units nf} {8 2  8 1  4 1  2 1  1 1} {
        mos_cell sh1_${bank}_pu${units}x$nf [scaled $units $pullup_width($bank)] 0.13 $nf pmos
    }
}

load shaper1_slice

# ------------------------------------------------------------------------------
# Tracks and connections
# ------------------------------------------------------------------------------
# A net's track in a row is found under the net's name, or under its group
# when the p and n nets share one y (split tracks, left and right halves).

set cursor 0.0
set ring_ys {}

proc group {net} {
    if {[regexp {^(x|out)[pn]_c([0-4])$} $net -> node bit]} {
        return ${node}_c$bit
    }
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

# A shield slot is a vss track across the slice, held by the edge spines.
set shield_ys {}
proc shield {row slot} {
    set y [track_y $row $slot]
    rect metal2 [expr {-$::edge_x - 0.15}] [expr {$y - 0.15}] [expr {$::edge_x + 0.15}] [expr {$y + 0.15}]
    lappend ::shield_ys [list "" $y]
}

# Strip i of a finger array sits at (i - nf/2) pitches from the centre; the
# generator draws strips from -w/2 - 0.025 to w/2 - 0.165 and the joined
# gate pad from w/2 + 0.045 to w/2 + 0.205 about its origin. A flipped cell
# (180 degrees) has its gate pad below and its strips' tracks above. A net
# listed in direct() runs straight to that rail on metal1, without a track.
proc place_mos {cell x y row nets gate {flip 0}} {
    lassign $::device($cell) w l nf
    if {$flip} {
        getcell $cell 180 child 0 0 parent [um $x] [um $y]
        set side -1
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
        set side 1
    }
    set strip_end [expr {$y - $side * $w / 2.0}]
    set pad_edge  [expr {$y + $side * ($w / 2.0 + 0.045)}]
    set gate_pitch [expr {$l + 0.38}]
    set i 0
    foreach net $nets {
        set xs [expr {$x + ($i - $nf / 2.0) * $gate_pitch}]
        incr i
        if {[info exists ::direct($row,$net)]} {
            set rail $::direct($row,$net)
            rect metal1 [expr {$xs - 0.13}] [expr {$rail - $side * 0.13}] [expr {$xs + 0.13}] $strip_end
            continue
        }
        set ty [track_y $row $net]
        rect metal1 [expr {$xs - 0.13}] [expr {$ty - $side * 0.15}] [expr {$xs + 0.13}] $strip_end
        lappend ::vias1 $xs $ty
        hit $row $net $xs
    }
    if {$gate eq "vss"} {
        # dummy: gate pad tied to its vss strip
        set xs [expr {$x - $nf / 2.0 * $gate_pitch}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y + $w / 2.0 - 0.2}] [expr {$xs + 0.13}] [expr {$y + $w / 2.0 + 0.205}]
    } else {
        set ty [track_y $row $gate]
        rect metal1 [expr {$x - 0.15}] $pad_edge [expr {$x + 0.15}] [expr {$ty + $side * 0.15}]
        lappend ::vias1 $x $ty
        hit $row $gate $x
    }
}

# Mirror image of a left-half placement on the right half, p nets made n
proc mirror_net {net} {
    return [string map {xp xn outp outn sa1 sa2} $net]
}

proc place_pair {cell x y row nets gate {flip 0}} {
    place_mos $cell [expr {-$x}] $y $row $nets $gate $flip
    set mirrored {}
    foreach net [lreverse $nets] { lappend mirrored [mirror_net $net] }
    place_mos $cell $x $y $row $mirrored [mirror_net $gate] $flip
}

# Substrate ring: a ptap strip across the slice at every row boundary, and
# two upright strips at +-tie_x drawn once all rows are placed. The psd runs
# 0.07 um around the contact and metal1 0.05 um beyond it. The strip's
# contact stops short of the upright ones, since Magic refuses an L-shaped
# contact.
proc ring {} {
    set y [expr {$::cursor + 0.4}]
    rect psd    [expr {-$::tie_x - 0.15}] [expr {$y - 0.15}] [expr {$::tie_x + 0.15}] [expr {$y + 0.15}]
    rect psc    [expr {-$::tie_x + 0.4}]  [expr {$y - 0.08}] [expr {$::tie_x - 0.4}]  [expr {$y + 0.08}]
    rect metal1 [expr {-$::tie_x - 0.13}] [expr {$y - 0.13}] [expr {$::tie_x + 0.13}] [expr {$y + 0.13}]
    lappend ::ring_ys $y
    set ::cursor [expr {$::cursor + 0.8}]
    return $y
}

# vss track of a row landed on both upright ring strips
proc ring_ties {row} {
    set ty [track_y $row vss]
    foreach x [list [expr {-$::tie_x}] $::tie_x] {
        lappend ::vias1 $x $ty
        hit $row vss $x
    }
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

set tail_half [expr {[lindex $device(sh1_tail_f) 0] / 2.0}]
ring

# feedback tail
set bottom [tracks_below r0 {sf vss}]
set y0 [expr {$bottom + $tail_half + 0.275}]
tracks_above r0 {vbn} [expr {$y0 + $tail_half + 0.275}]
place_mos sh1_tail_f 0 $y0 r0 {vss sf vss sf} vbn
ring_ties r0
ring

# forward tail
set bottom [tracks_below r1 {sb vss}]
set y1 [expr {$bottom + $tail_half + 0.275}]
tracks_above r1 {vbn} [expr {$y1 + $tail_half + 0.275}]
place_mos sh1_tail_b 0 $y1 r1 {vss sb vss sb vss sb vss sb vss sb vss} vbn
ring_ties r1
ring

# Input tails, interleaved sa1 sa2 sa2 sa1 sa1 sa2 sa2 sa1 sa1 sa2 on shared
# vss strips between dummies. Five fingers each cannot share one centroid on
# a line; each tail is the other's mirror image, and the two centroids lie a
# fifth of a finger pitch (0.28 um) apart.
set bottom [tracks_below r2 {sa1 sa2 vss}]
set y2 [expr {$bottom + $tail_half + 0.275}]
tracks_above r2 {vbn} [expr {$y2 + $tail_half + 0.275}]
place_mos sh1_tail_a 0 $y2 r2 {sa1 vss sa2 vss sa1 vss sa2 vss sa1 vss sa2} vbn
place_pair sh1_tail_d 8.19 $y2 r2 {vss vss} vss
ring_ties r2
ring

# degeneration
set bottom [tracks_below rd {vss}]
set y_degen [expr {$bottom + 1.9}]
getcell sh1_rdegen 90 child 0 0 parent [um 0] [um $y_degen]
set ty [track_y rd vss]
rect metal1 -0.15 [expr {$y_degen - 1.5}] 0.15 [expr {$ty - 0.15}]
lappend vias1 0 $ty
hit rd vss 0
ring_ties rd
set cursor [expr {$y_degen + 2.1}]
ring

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
ring_ties r3
# The inn track is the outer one; a wider gap to the ring keeps the two
# inputs' capacitance to vss within 0.3 fF.
set cursor [expr {$cursor + 1.2}]
ring

# forward pair
# sb next to the devices, so that outp and outn each have one quiet
# neighbour track here: their extracted totals agree within 0.5 fF
set bottom [tracks_below r4 {sb outp outn vss}]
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
ring_ties r4
ring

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
ring_ties r5
ring

# fixed parts of the shaping capacitors, bottoms aligned
set bottom [tracks_below r6 {vss}]
set tallest [lindex $device(sh1_fix_x) 0]
tracks_above r6 {x out} [expr {$bottom + $tallest + 0.5}]
foreach {x cell gate} {
    2.2 sh1_fix_x   xp
    6.0 sh1_fix_out outp
} {
    set w [lindex $device($cell) 0]
    place_pair $cell $x [expr {$bottom + $w / 2.0 + 0.275}] r6 {vss vss vss} $gate
}
ring_ties r6
ring

# ------------------------------------------------------------------------------
# Trim banks
# ------------------------------------------------------------------------------
# The binary parts of each node sit in two capacitor rows next to the fixed
# parts, so that the node spines grow by these rows only; gates are on a node
# track shared by a row and the flipped row above it. The switches sit above
# the loads in one group a node, an nmos row, the trim tracks and a flipped
# pmos row in an n-well closed by its ntap. Part k of a node joins its rows
# on a metal3 link of its own, which crosses the loads.

array set link_x {
    x   {4.4 5.0 5.6 6.2 7.8}
    out {8.4 9.0 9.6 10.2 10.8}
}
array set trim_x {0 -1.6 1 -0.8 2 0.0 3 0.8 4 1.6}
set vdd_x 11.4

# Finger nets of a part, outer strip first, for the left half
proc part_nets {net rail nf} {
    if {$nf == 1} { return [list $rail $net] }
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $net : $rail}]
    }
    return $nets
}

proc repeat {net count} { return [lrepeat [expr {$count + 1}] $net] }

proc width {cell} { return [lindex $::device($cell) 0] }

proc tallest {cells} {
    set high 0.0
    foreach cell $cells { set high [expr {max($high, [width $cell])}] }
    return $high
}

# Two capacitor rows on one node track. A part is {bit units nf x}. Gate pads
# line up along the node track, whatever the finger width.
proc cap_pair {bank row_low row_high parts_low parts_high slots_low slots_high} {
    foreach side {low high} {
        set cells($side) {}
        foreach part [set parts_$side] {
            lassign $part bit units nf
            lappend cells($side) sh1_${bank}_cap${units}x$nf
        }
    }
    set bottom [tracks_below $row_low $slots_low]
    set y_node [expr {$bottom + 0.275 + [tallest $cells(low)] + 0.655}]
    set ::track($row_low,$bank)  $y_node
    set ::track($row_high,$bank) $y_node
    set top [expr {$y_node + 0.655 + [tallest $cells(high)]}]
    set i 0
    foreach slot $slots_high {
        set ::track($row_high,$slot) [expr {$top + 0.525 + $i * $::pitch}]
        incr i
    }
    set ::cursor [expr {$top + 0.525 + ($i - 1) * $::pitch + 0.15}]
    foreach {row parts flip} [list $row_low $parts_low 0 $row_high $parts_high 1] {
        foreach part $parts {
            lassign $part bit units nf x
            set cell sh1_${bank}_cap${units}x$nf
            set half [expr {[width $cell] / 2.0}]
            set y [expr {$flip ? $y_node + 0.655 + $half : $y_node - 0.655 - $half}]
            place_pair $cell $x $y $row [repeat ${bank}p_c$bit $nf] ${bank}p $flip
        }
    }
}

# Switch group: nmos switches with their bottoms aligned, trim tracks, pmos
# pull-ups with their gate pads aligned, and the ntap. A part is
# {bit switch_units switch_nf pullup_units pullup_nf x}.
proc switch_group {bank row_n row_p parts ring_y} {
    set slots {}
    set trims {}
    set switches {}
    set pullups {}
    foreach part $parts {
        lassign $part bit units_n nf_n units_p nf_p
        lappend slots ${bank}_c$bit
        lappend trims trim$bit
        lappend switches sh1_${bank}_sw${units_n}x$nf_n
        lappend pullups  sh1_${bank}_pu${units_p}x$nf_p
    }
    set bottom [tracks_below $row_n $slots]
    set i 0
    foreach trim $trims {
        set y [expr {$bottom + 0.275 + [tallest $switches] + 0.655 + $i * $::pitch}]
        set ::track($row_n,$trim) $y
        set ::track($row_p,$trim) $y
        hit $row_n $trim [expr {-$::edge_x + 0.25}]
        hit $row_n $trim [expr {$::edge_x - 0.25}]
        incr i
    }
    set low_p [expr {$y + 0.655}]
    set top_p [expr {$low_p + [tallest $pullups]}]
    set i 0
    foreach slot $slots {
        set y [expr {$top_p + 0.525 + $i * $::pitch}]
        set ::track($row_p,$slot) $y
        incr i
    }
    set y_tap [expr {$y + 0.95}]
    set ::direct($row_n,vss) $ring_y
    set ::direct($row_p,vdd) $y_tap
    set ::track($row_p,vdd) $y_tap

    foreach part $parts {
        lassign $part bit units_n nf_n units_p nf_p x
        set cell sh1_${bank}_sw${units_n}x$nf_n
        set y_n [expr {$bottom + 0.275 + [width $cell] / 2.0}]
        place_pair $cell $x $y_n $row_n [part_nets ${bank}p_c$bit vss $nf_n] trim$bit
        set cell sh1_${bank}_pu${units_p}x$nf_p
        set y_p [expr {$low_p + [width $cell] / 2.0}]
        place_pair $cell $x $y_p $row_p [part_nets ${bank}p_c$bit vdd $nf_p] trim$bit 1
    }

    # well and its tap, kept 0.5 um inside the ring
    set well_x [expr {$::tie_x - 0.65}]
    rect nwell  [expr {-$well_x}] [expr {$low_p - 0.35}] $well_x [expr {$y_tap + 0.85}]
    set tap_x [expr {$::tie_x - 1.0}]
    rect nsd    [expr {-$tap_x}] [expr {$y_tap - 0.5}] $tap_x [expr {$y_tap + 0.5}]
    rect nsc    [expr {-$tap_x + 0.07}] [expr {$y_tap - 0.08}] [expr {$tap_x - 0.07}] [expr {$y_tap + 0.08}]
    rect metal1 [expr {-$tap_x + 0.02}] [expr {$y_tap - 0.18}] [expr {$tap_x - 0.02}] [expr {$y_tap + 0.18}]
    foreach x {-9.0 -5.0 -1.0 1.0 5.0 9.0} {
        lappend ::vias1 $x $y_tap
        hit $row_p vdd $x
    }
    set ::cursor [expr {$y_tap + 1.0}]
}

foreach bank {x out} {
    cap_pair $bank ${bank}A ${bank}B {{4 4 4 3.16}} {{3 4 2 1.78} {2 4 1 4.45} {1 2 1 6.43} {0 1 1 8.41}} \
        [list ${bank}_c4] [list ${bank}_c3 ${bank}_c2 ${bank}_c1 ${bank}_c0]
    ring
}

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
ring_ties r7
set vdd_y [expr {$head + 8.6}]
rect metal2 [expr {-$edge_x}] [expr {$vdd_y - 0.3}] $edge_x [expr {$vdd_y + 0.3}]
set cursor [expr {$head + 8.95}]
set ring_y [ring]

foreach bank {x out} {
    switch_group $bank ${bank}Gn ${bank}Gp {
        {4 4 4 8 2 1.42} {3 4 2 8 1 3.55} {2 4 1 4 1 4.915} {1 2 1 2 1 6.025} {0 1 1 1 1 7.135}
    } $ring_y
    set ring_y [ring]
}

foreach bank {x out} {
    set xs $link_x($bank)
    pair ${bank}p_c4 ${bank}n_c4 [lindex $xs 4] [list ${bank}A ${bank}Gn ${bank}Gp]
    foreach bit {3 2 1 0} {
        pair ${bank}p_c$bit ${bank}n_c$bit [lindex $xs $bit] [list ${bank}B ${bank}Gn ${bank}Gp]
    }
}

foreach bit {0 1 2 3 4} {
    spine trim$bit $trim_x($bit) {xGn outGn}
}

# upright ring strips
foreach x [list [expr {-$tie_x}] $tie_x] {
    set low  [lindex $ring_ys 0]
    set high [lindex $ring_ys end]
    rect psd    [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    rect psc    [expr {$x - 0.08}] $low                 [expr {$x + 0.08}] $high
    rect metal1 [expr {$x - 0.13}] [expr {$low - 0.13}] [expr {$x + 0.13}] [expr {$high + 0.13}]
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

pair sf  sf  0.3  {{r0} {r5}}
pair sb  sb  2.0  {{r1} {r4}}
pair vbn vbn 4.4  {{r0} {r1} {r2}}
pair vss vss $edge_x [concat {{r0} {r1} {r2} {rd} {r3} {r4} {r5} {r6} {r7}} $shield_ys]
pair sa1 sa2 1.24 [list {r2} [list "" $y_degen] {r3}]
pair xp  xn  2.8  [list {r3} {r4} {r5} {r6} {xA} [list "" $head]]
pair outp outn 3.6 {{r4} {r5} {r6} {outA}}
pair vdd vdd $vdd_x [list {xGp} {outGp} [list "" $vdd_y]]

# Output spines run on to the head height and jog there on metal4 to the
# outer loads, so that the part links can cross the jog on metal3.
foreach side {-1 1} {
    rect metal3 [expr {$side * 3.45}] [track_y outA outp] [expr {$side * 3.75}] $head
    via via3 metal3 metal4 [expr {$side * 3.6}] $head
    via via3 metal3 metal4 [expr {$side * 7.0}] $head
    rect metal3 [expr {$side * 6.85}] [expr {$head - 0.25}] [expr {$side * 7.15}] [expr {$head + 0.25}]
    rect metal4 [expr {$side * 3.45}] [expr {$head - 0.15}] [expr {$side * 7.15}] [expr {$head + 0.15}]
    lappend vias2 [expr {$side * 7.0}] $head
}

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
# axis, and the trim tracks and vdd rail, which run to the slice edges, abut.
# Each port track is carried across the gap at its own height: inputs and
# bias on metal2, which no other net uses there, and the outputs on metal4
# above the spines.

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
foreach bit {0 1 2 3 4} {
    label_port trim$bit metal2 0.0 [track_y xGn trim$bit]
}
label_port vdd  metal2 0.0 $vdd_y
label_port vss  metal3 0.0 [track_y r3 vss]

select top cell
puts "shaper1 bounding box [box values]"
drc catchup
drc count total

file mkdir build/gds
gds write build/gds/shaper1.gds
quit -noprompt
