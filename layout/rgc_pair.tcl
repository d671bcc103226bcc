# ------------------------------------------------------------------------------
# rgc_pair.tcl  Layout of the signal and replica RGC arms
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- drawing helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

# Metals are painted before the cut and reach 0.05 um past it. Pads are 0.5 um
# tall so that a lone pad still meets the minimum metal area.
proc via {level x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    set lower_half [expr {$lower eq "metal1" ? 0.15 : 0.25}]
    rect $lower [expr {$x - 0.15}] [expr {$y - $lower_half}] [expr {$x + 0.15}] [expr {$y + $lower_half}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc port_label {name layer x y number} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $number
}

# ---------------------------------------------------------------- device cells

proc device {cell generator parameters} {
    load $cell -silent
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

set mos {viasrc 0 viadrn 0 viagate 100 topc 1 botc 0 conn_gates 1 doports 0 guard 0}
device rgc_fast   sg13_lv_nmos [dict merge $mos {w 2 l 0.13 nf 4}]
device rgc_sink   sg13_lv_nmos [dict merge $mos {w 4 l 1 nf 2}]
device rgc_diode  sg13_lv_nmos [dict merge $mos {w 1 l 0.13 nf 1}]
device rgc_source sg13_lv_pmos [dict merge $mos {w 1.2 l 1 nf 1}]

device rgc_rd   rppd  {w 1 l 7.5 bar 0 doports 0}
device rgc_rb   rppd  {w 1 l 20 bar 0 doports 0}
device rgc_rf   rppd  {w 0.5 l 24 bar 0 doports 0}
device rgc_rt   rppd  {w 0.5 l 56 bar 0 doports 0}
device rgc_rhigh  rhigh {w 0.5 l 60 bar 0 doports 0}

device rgc_c1   cap_cmim {w 20 l 20 doports 0}
device rgc_c2   cap_cmim {w 16 l 16 doports 0}
device rgc_cpd  cap_cmim {w 14.1 l 14.1 doports 0}

load rgc_pair -silent
snap internal

# ---------------------------------------------------------------- column positions
# Every net between blocks runs on one Metal4 column, the signal arm's left of
# the centre line and the replica arm's mirrored to the right.

array set column {
    sig  -9.4   rep   9.4
    in  -10.3   inr  10.3
    bgs -11.2   bgr  11.2
    g1s -12.1   g1r  12.1
    bds -13.0   bdr  13.0
    vss   0.0
}

# rep's column sits 1.1 um inside the mirror image of sig's, farther from
# the inr column; with the track orders below this keeps the two arms'
# extracted wiring within 1 fF.
set column(rep) 8.3

# ---------------------------------------------------------------- mos rows

# Stripe offsets of the generated units, drains first
set fast_drains  {-1.02 0 1.02}
set fast_sources {-0.51 0.51}
set sink_drains  {-1.38 1.38}
set sink_sources {0}

proc stripe {x y top track} {
    rect metal1 [expr {$x - 0.135}] [expr {$track - 0.15}] [expr {$x + 0.135}] [expr {$y + $top}]
    stack 1 3 $x $track
}

proc gate {x y strap track} {
    vwire metal2 $x [expr {$y + $strap}] $track 0.6
    via 2 $x $track
}

proc dummy_gate {x y top} {
    rect metal1 [expr {$x - 0.135}] [expr {$y + $top - 0.05}] [expr {$x + 0.135}] [expr {$y + $top + 0.3}]
}

# Substrate ring around a row: the tie strips at x1 and x2 are its sides,
# joined by diffusion strips above the gates and below the devices. The
# strips carry contacts only at a few points (gaps), on metal1 islands narrow
# enough to clear the stripes, since a full metal1 strip under the gate
# tracks added about 0.6 fF to g1 and bg.
proc ring {x1 x2 y1 y2 gaps} {
    foreach y [list $y1 $y2] {
        rect psd [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        foreach x $gaps {
            rect metal1 [expr {$x - 0.08}] [expr {$y - 0.3}] [expr {$x + 0.08}] [expr {$y + 0.3}]
            rect psc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        }
    }
}

proc tie {x y1 y2 track} {
    rect psd [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect psc [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x - 0.13}] [expr {min($track - 0.15, $y1 + 0.02)}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
    stack 1 3 $x $track
}

# One row of eight-finger units, dummy s r r s dummy
proc fast_row {y drain_s drain_r source_s source_r gate_s gate_r vss_track} {
    global fast_drains fast_sources
    foreach {x arm} {-7.25 d -4.35 s -1.45 r 1.45 r 4.35 s 7.25 d} {
        place rgc_fast $x $y
        switch $arm {
            s { set drain $drain_s; set source $source_s; set gate $gate_s }
            r { set drain $drain_r; set source $source_r; set gate $gate_r }
            d { set drain $vss_track; set source $vss_track; set gate "" }
        }
        foreach dx $fast_drains  { stripe [expr {$x + $dx}] $y 0.835 $drain }
        foreach dx $fast_sources { stripe [expr {$x + $dx}] $y 0.835 $source }
        if {$gate eq ""} {
            dummy_gate [expr {$x - 0.51}] $y 0.835
        } else {
            gate $x $y 1.1 $gate
        }
    }
    foreach x {-9.0 9.0} { tie $x [expr {$y - 1.7}] [expr {$y + 1.75}] $vss_track }
    ring -9.0 9.0 [expr {$y - 1.7}] [expr {$y + 1.6}] {-5.8 -2.9 0 2.9 5.8}
    hwire metal3 $vss_track -9.0 9.0
}

# M1 pair: drains sig and rep, sources in and inr, gates g1s and g1r
set y1 25.0
# Tracks of the arms' nets in the M1 row, the sink row and under the loads.
# The in and inr tracks swap sides between the two rows, so that each lies
# once next to vss. Under the loads sig keeps away from bds, whose swing
# would couple back as Miller capacitance.
array set m1_track   {sig 23.6 rep 22.7 in 21.5 inr 20.6}
array set sink_track {inr 6.0 in 5.1}
array set load_track {sig -20.4 rep -21.3 bdr -22.2 bds -23.1}
fast_row $y1 $m1_track(sig) $m1_track(rep) $m1_track(in) $m1_track(inr) 26.9 27.8 19.7
hwire metal3 26.9 $column(g1s) 4.35
hwire metal3 27.8 -4.35 $column(g1r)
hwire metal3 $m1_track(sig) $column(sig) 5.37
hwire metal3 $m1_track(rep) -5.37 $column(rep)
hwire metal3 $m1_track(in) $column(in) 4.86
hwire metal3 $m1_track(inr) -4.86 $column(inr)

# M2 pair: drains bds and bdr, sources vss, gates bgs and bgr
set y2 16.0
fast_row $y2 14.3 13.4 12.5 12.5 17.9 18.8 12.5
hwire metal3 17.9 $column(bgs) 4.35
hwire metal3 18.8 -4.35 $column(bgr)
hwire metal3 14.3 $column(bds) 5.37
hwire metal3 13.4 -5.37 $column(bdr)

# MS sinks: drains in and inr, sources vss, gates vbn
set y3 8.7
foreach {x arm} {-8.75 d -5.25 s -1.75 r 1.75 r 5.25 s 8.75 d} {
    place rgc_sink $x $y3
    switch $arm {
        s { set drain $sink_track(in); set source 4.2 }
        r { set drain $sink_track(inr); set source 4.2 }
        d { set drain 4.2; set source 4.2 }
    }
    foreach dx $sink_drains  { stripe [expr {$x + $dx}] $y3 1.835 $drain }
    foreach dx $sink_sources { stripe [expr {$x + $dx}] $y3 1.835 $source }
    if {$arm eq "d"} {
        dummy_gate $x $y3 1.835
    } else {
        gate $x $y3 2.1 11.6
    }
}
# this ring closes below the tracks, where no stripe crosses
foreach x {-10.7 10.7} { tie $x 3.35 [expr {$y3 + 2.95}] 4.2 }
ring -10.7 10.7 3.5 [expr {$y3 + 2.8}] {-8.0 -4.0 0 4.0 8.0}
hwire metal3 11.6 -5.25 5.25
hwire metal3 $sink_track(in) $column(in) 6.63
hwire metal3 $sink_track(inr) -6.63 $column(inr)
hwire metal3 4.2 -10.7 10.7

# ---------------------------------------------------------------- load resistors
# RD and RB are each split into two parallel halves of 1 um, placed dummy s r r s
# dummy so both arms share one centroid.

set yr -8.5
set pitch 2.9

# A dummy's ends go to its own ring, which is vss.
proc ring_tie {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via 1 $x $y
}

proc dummy_resistor {x y half_length} {
    foreach sign {1 -1} {
        set end  [expr {$y + $sign * ($half_length + 0.28)}]
        set ring [expr {$y + $sign * ($half_length + 0.99)}]
        vwire metal2 $x $end $ring 0.3
        ring_tie $x $ring
    }
}

set index 0
foreach {cell arm} {rb d rb s rd s rd r rb r rb r rd r rd s rb s rb d} {
    set x [expr {($index - 4.5) * $pitch}]
    incr index
    place rgc_$cell $x $yr
    if {$index < 10} {
        rect metal1 [expr {$x + 1.0}] [expr {$yr - 0.15}] [expr {$x + $pitch - 1.0}] [expr {$yr + 0.15}]
    }
    set half [expr {$cell eq "rd" ? 3.75 : 10.0}]
    set top    [expr {$yr + $half + 0.28}]
    set bottom [expr {$yr - $half - 0.28}]
    if {$arm eq "d"} {
        dummy_resistor $x $yr $half
        continue
    }
    vwire metal2 $x $top 2.7 0.3
    via 2 $x 2.7
    set bottom_track $load_track([dict get {rd,s sig rd,r rep rb,s bds rb,r bdr} $cell,$arm])
    vwire metal2 $x $bottom $bottom_track 0.3
    via 2 $x $bottom_track
}
hwire metal3 $load_track(sig) $column(sig) 7.25
hwire metal3 $load_track(rep) -7.25 $column(rep)
hwire metal3 $load_track(bds) $column(bds) 10.15
hwire metal3 $load_track(bdr) -10.15 $column(bdr)
stack 1 4 0 $yr

# ---------------------------------------------------------------- bias resistors
# Horizontal rows, each arm's gate end on its own side. The two arms' rows are
# neighbours, so their end lines differ by one row pitch only.

set rows {
    rhigh {vss vss}
    rhigh {g1s gr}
    rhigh {gr  g1r}
    rhigh {bgs vb2}
    rhigh {vb2 bgr}
    rf    {vdd gr}
    rt    {vss ir}
    rhigh {vss vss}
}
array set half_length {rhigh 30.0 rf 12.0 rt 28.0}

# End lines beside the block, and the tracks above it
array set end_line {
    g1s -31.8  bgs -32.7  vb2,l -33.6  gr,l -34.5  vdd,l -35.4
    g1r  31.8  bgr  32.7  vb2,r  33.6  gr,r  34.5  ir     35.4
}
array set track {g -25.0 b -25.9 vb2 -26.8 gr -27.7}
array set line_y {
    g1s -25.0  g1r -25.0  bgs -25.9  bgr -25.9
    vb2,l -26.8  vb2,r -26.8  gr,l -27.7  gr,r -27.7  vdd,l 2.7
}

set row_pitch 2.4
set y -29.5
set first_row $y
foreach {cell ends} $rows {
    place rgc_$cell 0 $y 90
    set half $half_length($cell)
    foreach net $ends side {l r} sign {-1 1} {
        set end  [expr {$sign * ($half + 0.28)}]
        if {$net eq "vss"} {
            set ring [expr {$sign * ($half + 0.99)}]
            hwire metal2 $y $end $ring 0.3
            ring_tie $ring $y
            continue
        }
        set key [expr {[info exists end_line($net)] ? $net : "$net,$side"}]
        set x $end_line($key)
        hwire metal2 $y $end $x 0.3
        stack 2 4 $x $y
        lappend line_y($key) $y
    }
    set last_row $y
    set y [expr {$y - $row_pitch}]
}

# Rings to vss through bridges on the centre line
rect metal1 -0.15 [expr {$last_row + 0.8}] 0.15 [expr {$first_row - 0.8}]
stack 1 4 0 [expr {$first_row - $row_pitch / 2.0}]

foreach {net key} {g1s g g1r g bgs b bgr b} {
    via 3 $end_line($net) $track($key)
    via 3 $column($net) $track($key)
    hwire metal3 $track($key) $end_line($net) $column($net)
}
foreach side {l r} {
    via 3 $end_line(vb2,$side) $track(vb2)
    via 3 $end_line(gr,$side) $track(gr)
}
hwire metal3 $track(vb2) $end_line(vb2,l) $end_line(vb2,r)
hwire metal3 $track(gr) $end_line(gr,l) $end_line(gr,r)

# ---------------------------------------------------------------- booster and gate bias
set yb [expr {$last_row - 3.2}]

# M1B, diode from gr to ir
set x 38.0
place rgc_diode $x $yb
rect metal1 [expr {$x - 0.385}] [expr {$yb + 0.3}] [expr {$x - 0.125}] [expr {$yb + 0.73}]
via 2 $x [expr {$yb + 0.625}]
hwire metal3 [expr {$yb + 0.625}] $x $end_line(gr,r)
lappend line_y(gr,r) [expr {$yb + 0.625}]
stack 1 2 [expr {$x + 0.255}] [expr {$yb - 0.1}]
vwire metal2 [expr {$x + 0.255}] [expr {$yb - 0.1}] [expr {$yb - 0.9}] 0.3
via 2 [expr {$x + 0.255}] [expr {$yb - 0.9}]
hwire metal3 [expr {$yb - 0.9}] [expr {$x + 0.255}] $end_line(ir)
lappend line_y(ir) [expr {$yb - 0.9}]

# M2B, diode from vb2 to vss
set x 40.5
place rgc_diode $x $yb
rect metal1 [expr {$x - 0.385}] [expr {$yb + 0.3}] [expr {$x - 0.125}] [expr {$yb + 0.73}]
vwire metal2 $x [expr {$yb + 0.625}] [expr {$yb + 1.5}] 0.3
via 2 $x [expr {$yb + 1.5}]
hwire metal3 [expr {$yb + 1.5}] $x $end_line(vb2,r)
lappend line_y(vb2,r) [expr {$yb + 1.5}]
rect metal1 [expr {$x + 0.125}] [expr {$yb - 1.7}] [expr {$x + 0.385}] [expr {$yb + 0.3}]

# substrate tie under both diodes
rect psd 37.2 [expr {$yb - 1.85}] 41.3 [expr {$yb - 1.55}]
rect psc 37.27 [expr {$yb - 1.78}] 41.23 [expr {$yb - 1.62}]
rect metal1 37.22 [expr {$yb - 1.83}] 41.28 [expr {$yb - 1.57}]
stack 1 3 39.5 [expr {$yb - 1.7}]
hwire metal3 [expr {$yb - 1.7}] 0 39.5

# P2B, source from vdd into vb2, in its own well with a 1 um tap
set x 43.5
place rgc_source $x $yb
rect nwell [expr {$x - 1.6}] [expr {$yb - 1.6}] [expr {$x + 3.4}] [expr {$yb + 1.6}]
rect nsd [expr {$x + 1.9}] [expr {$yb - 0.8}] [expr {$x + 2.9}] [expr {$yb + 0.8}]
rect nsc [expr {$x + 2.32}] [expr {$yb - 0.6}] [expr {$x + 2.48}] [expr {$yb + 0.6}]
rect metal1 [expr {$x + 2.25}] [expr {$yb - 0.65}] [expr {$x + 2.55}] [expr {$yb + 0.65}]
rect metal1 [expr {$x + 0.6}] [expr {$yb - 0.3}] [expr {$x + 2.55}] [expr {$yb + 0.0}]
stack 1 3 [expr {$x - 0.69}] [expr {$yb - 0.1}]
hwire metal3 [expr {$yb - 0.1}] [expr {$x - 0.69}] $end_line(vb2,r)
lappend line_y(vb2,r) [expr {$yb - 0.1}]
vwire metal2 $x [expr {$yb + 0.8}] [expr {$yb + 2.0}] 0.6
set vdd_right [expr {$x + 2.4}]
stack 1 4 $vdd_right $yb
vwire metal4 $vdd_right $yb 2.7
via 3 $vdd_right 2.7

# end lines, each from its lowest to its highest connection
foreach key [array names line_y] {
    set ys $line_y($key)
    vwire metal4 $end_line($key) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
foreach {key y} [list vb2,r [expr {$yb - 0.1}] vb2,r [expr {$yb + 1.5}] \
        gr,r [expr {$yb + 0.625}] ir [expr {$yb - 0.9}]] {
    via 3 $end_line($key) $y
}

# vdd along the top of the load resistors
hwire metal3 2.7 $end_line(vdd,l) $vdd_right
via 3 $end_line(vdd,l) 2.7

# ---------------------------------------------------------------- capacitors
# Bottom plates (Metal5) reach their column through a Metal5 tab. Top plates
# (TopMetal1) leave the plate on a strip that lands on a Metal5 island, because
# the bottom plate fills the Metal5 under the whole capacitor.

proc bottom_tab {plate_edge x y} {
    rect metal5 [expr {min($plate_edge, $x - 0.5)}] [expr {$y - 0.4}] \
        [expr {max($plate_edge, $x + 0.5)}] [expr {$y + 0.4}]
    stack 4 5 $x $y
}

proc top_tab {plate_inside x y} {
    rect metal6 [expr {min($plate_inside, $x - 0.9)}] [expr {$y - 0.9}] \
        [expr {max($plate_inside, $x + 0.9)}] [expr {$y + 0.9}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    stack 4 5 $x $y
}

foreach {side sign} {s -1 r 1} {
    place rgc_c2 [expr {$sign * 22.6}] 12.6
    place rgc_c1 [expr {$sign * 24.6}] 33.8
    set edge   [expr {$sign * 14.0}]
    set inside [expr {$sign * 15.5}]
    bottom_tab $edge $column(bd$side) 8.0
    top_tab $inside $column(g1$side) 16.0
    bottom_tab $edge $column([expr {$side eq "s" ? "in" : "inr"}]) 24.5
    top_tab $inside $column(bg$side) 27.5
}

# The dummy's tab sits at the plate's lower edge, so that the inr column
# stops near the in column's end. The in column carries a matching island
# and a metal1 plate that stands in for the dummy plate's own wiring.
place rgc_cpd 0 37.65
set dummy_tab 31.5
top_tab 5.5 $column(inr) $dummy_tab
rect metal5 [expr {$column(in) - 0.5}] [expr {$dummy_tab - 0.5}] [expr {$column(in) + 0.5}] [expr {$dummy_tab + 0.5}]
stack 4 5 $column(in) $dummy_tab
rect metal1 -11.8 28.6 -9.3 34.6
stack 1 4 $column(in) 29.0
rect metal5 -1.0 45.0 1.0 47.0

# ---------------------------------------------------------------- columns

vwire metal4 $column(sig) $m1_track(sig) $load_track(sig)
vwire metal4 $column(rep) $m1_track(rep) $load_track(rep)
vwire metal4 $column(in)  $dummy_tab $sink_track(in)
vwire metal4 $column(inr) $dummy_tab $sink_track(inr)
vwire metal4 $column(bgs) 27.5 $track(b)
vwire metal4 $column(bgr) 27.5 $track(b)
vwire metal4 $column(g1s) 26.9 $track(g)
vwire metal4 $column(g1r) 27.8 $track(g)
vwire metal4 $column(bds) 14.3 $load_track(bds)
vwire metal4 $column(bdr) 13.4 $load_track(bdr)
vwire metal4 $column(vss) 19.7 [expr {$yb - 1.7}]

foreach {net y} {
    bgs 17.9  bgr 18.8   g1s 26.9  g1r 27.8
    bds 14.3  bdr 13.4
    vss 19.7  vss 12.5   vss 4.2
} {
    via 3 $column($net) $y
}
foreach net {sig rep in inr} { via 3 $column($net) $m1_track($net) }
foreach net {in inr} { via 3 $column($net) $sink_track($net) }
foreach net {sig rep bds bdr} { via 3 $column($net) $load_track($net) }
via 3 0 [expr {$yb - 1.7}]

# ---------------------------------------------------------------- ports

port_label in    metal4 $column(in)  15.0   1
port_label sig   metal4 $column(sig) 0.0    2
port_label rep   metal4 $column(rep) 0.0    3
port_label pdref metal5 0.0          46.0   4
port_label vbn   metal3 0.0          11.6   5
port_label vbp   metal2 43.5         [expr {$yb + 1.9}] 6
port_label vdd   metal3 0.0          2.7    7
port_label vss   metal4 0.0          0.0    8

# ---------------------------------------------------------------- output

select top cell
file mkdir build/gds
gds write build/gds/rgc_pair.gds
quit -noprompt
