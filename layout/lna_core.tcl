set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source layout/bias_pd.tcl

namespace eval core {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # DEVICE SIZES
    # Total w, l and ng as in circuits/; the MOS generator takes w per finger.
    variable size
    set size(M1)   {nmos 92 0.13 46}
    set size(M1r)  {nmos 2.5 0.13 1}
    set size(Rb1)  {rppd 1 7}
    set size(Cb1)  {cmim 58 58}
    set size(C1)   {cmim 41 41}
    set size(R1)   {rppd 0.5 2.1}
    set size(M2)   {nmos 64 0.13 32}
    set size(Rs2)  {rsil 20 10}
    set size(Cs2)  {cmim 72 72}
    set size(Cmid) {cmim 75 75}
    set size(Rd)   {rppd 2 2.8}
    set size(Cc)   {cmim 52 52}
    set size(Rb)   {rppd 0.5 6.6}
    set size(M3)   {nmos 102 0.13 51}
    set size(M4)   {nmos 128 0.13 64}
    set size(M4r)  {nmos 2.6 0.13 2}
    set size(Rb4)  {rppd 1 7}
    set size(Cb4)  {cmim 52 52}
    set size(Cout) {cmim 68 68}
    set size(Cdec) {cmim 63 63}

    # FLOORPLAN
    # The RF row stands on the coil edge (y = 0). Above it, a channel holds
    # the bias tracks under the VSS strap and the VDD strap, then come the
    # bypass row and the decoupling row with bias_pd in its right corner.
    variable track [dict create IB4 73.0 VB4 74.4 GB 75.8 VB1 77.2 IB1 78.6]
    variable vss_strap {73 80}     ;# Metal5, over the bias tracks
    variable vdd_strap {80 85}     ;# TopMetal1
    variable exit {86.7 88.5}      ;# landing pads of the bypass row's top plates
    variable row2 89.0
    variable row3 168.0
    variable bias_origin {220.1 157}
    variable block {}
    variable extblock {}
}

# DRAWING HELPERS
proc core::grid {value} {
    return [format %.3f [/ [round [* $value 200.0]] 200.0]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Vias from metal $from up to metal $to over one rectangle; Magic places the cuts.
# TopVia1 is drawn 0.32 um inside the rectangle, because Magic keeps only
# 0.1 um around its cuts and TopMetal1 must enclose them by 0.42 um.
proc core::vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect m5 $x1 $y1 $x2 $y2
            rect m6 $x1 $y1 $x2 $y2
            rect via5 [+ $x1 0.32] [+ $y1 0.32] [- $x2 0.32] [- $y2 0.32]
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

proc core::make_device {cell generator params} {
    variable block
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    load $block
}

proc core::put {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

proc core::open_cell {name} {
    variable block $name
    load $name
}

# An nmos finger array in its own substrate ring, whose left outer edge is at
# $left, with the diffusion centred on $y. Drains and sources run on Metal2
# straps to buses of Metal2 to Metal4 above and below the ring, and the gates
# meet in a Metal1 bar at the left end.
proc core::nmos {name left y drain bus {cover 50}} {
    variable size
    lassign $size($name) type w l ng
    set finger [/ $w [double $ng]]
    set side [expr {$drain eq "up" ? -1 : 1}]

    # Gate contacts sit on the source side only, away from the drain
    # contacts, and diffusion contacts cover only the middle $cover % of each
    # finger, with vias on the middle 10 % less. Both cut the drain to source
    # and gate to drain coupling of the contact columns. One-sided gate
    # contacts move the diffusion 0.095 um off the cell's centre.
    set via [- $cover 10]
    make_device dev_$name sg13_lv_nmos [list w $finger l $l nf $ng guard 1 conn_gates 1 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] viagate 0 viadrn $via viasrc $via \
        diffcov $cover doports 0 set_x_to_guard 1.2 set_y_to_guard 0.6]
    set pitch [+ $l 0.38]
    set half [/ $finger 2.0]
    set x0 [+ $left 1.5]
    set x1 [+ $x0 [* $ng $pitch]]
    put dev_$name [/ [+ $x0 $x1] 2.0] [+ $y [* $side 0.095]]

    # GATE BAR
    set row [+ $y [* $side [+ $half 0.22]]]
    set bar [- $x0 0.75]
    rect m1 $bar [min [- $y 0.15] [- $row 0.08]] [+ $bar 0.3] [max [+ $y 0.15] [+ $row 0.08]]
    rect m1 $bar [- $row 0.08] [+ $x0 0.1] [+ $row 0.08]
    vias 1 2 $bar [- $y 0.15] [+ $bar 0.3] [+ $y 0.15]

    # STRAPS AND BUSES
    set top [list [+ $y $half 1.3] [+ $y $half 1.3 $bus]]
    set bottom [list [- $y $half 1.3 $bus] [- $y $half 1.3]]
    for {set k 0} {$k <= $ng} {incr k} {
        set xc [+ $x0 [* $k $pitch]]
        if {($k % 2 == 0) == ($drain eq "up")} {
            rect m2 [- $xc 0.1] $y [+ $xc 0.1] [lindex $top 1]
        } else {
            rect m2 [- $xc 0.1] [lindex $bottom 0] [+ $xc 0.1] $y
        }
    }
    foreach band [list $top $bottom] {
        rect m2 [- $x0 0.1] [lindex $band 0] [+ $x1 0.1] [lindex $band 1]
        vias 2 4 [- $x0 0.1] [lindex $band 0] [+ $x1 0.1] [lindex $band 1]
    }
    set ring [+ $half 0.875]
    return [dict create x0 $x0 x1 $x1 y $y half $half top $top bottom $bottom bar $bar \
        left [- $x0 1.35] right [+ $x1 1.35] outer [+ $x1 1.5] \
        ring_top [+ $y [* $side 0.095] $ring] ring_bottom [- [+ $y [* $side 0.095]] $ring]]
}

# The ring's lower side joins the lower bus, for devices with their source on VSS.
proc core::ring_to_bottom {device} {
    dict with device {}
    set y1 [- $ring_bottom 0.15]
    rect m1 [- $x0 0.1] $y1 [+ $x1 0.1] [+ $y1 0.3]
    vias 1 2 [- $x0 0.1] $y1 [+ $x1 0.1] [+ $y1 0.3]
    rect m2 [- $x0 0.1] [lindex $bottom 1] [+ $x1 0.1] [+ $y1 0.3]
}

# A Metal1 to Metal4 tap on the ring's right side.
proc core::ring_tap {device} {
    dict with device {}
    rect m1 [- $right 0.2] [- $y 0.5] [+ $right 0.2] [+ $y 0.5]
    vias 1 4 [- $right 0.2] [- $y 0.5] [+ $right 0.2] [+ $y 0.5]
    return [- $right 0.2]
}

proc core::ring_bridge {first second} {
    set y [dict get $first y]
    rect m1 [- [dict get $first right] 0.08] [- $y 0.5] [+ [dict get $second left] 0.08] [+ $y 0.5]
}

# Gate to drain, for the mirror diodes.
proc core::diode {device} {
    dict with device {}
    rect m2 $bar [- $y 0.15] [+ $bar 0.3] [lindex $top 1]
    rect m2 $bar [lindex $top 0] [+ $x0 0.1] [lindex $top 1]
    vias 2 4 $bar [lindex $top 0] [+ $x0 0.1] [lindex $top 1]
}

# A resistor standing upright at ($x, $y); returns the centres of its end pads.
proc core::resistor {name x y} {
    variable size
    variable extblock
    lassign $size($name) type w l
    # Magic writes EXTBlock around rsil as well, so the rsil ring is moved
    # out to keep 0.31 um between that EXTBlock and its pSD.
    set params [list w $w l $l bar 0 doports 0]
    if {$type eq "rsil"} {
        lappend params res_diff_spacing 0.75 end_spacing 0.75
    }
    make_device dev_$name $type $params
    put dev_$name $x $y
    if {$type eq "rppd"} {
        set half [+ [/ $w 2.0] 0.18]
        set end [+ [/ $l 2.0] 0.61]
        dict set extblock dev_$name [list [- $half] [- $end] $half $end]
    }
    set pad [+ [/ $l 2.0] [expr {$type eq "rsil" ? 0.2 : 0.24}]]
    return [dict create x $x top [+ $y $pad] bottom [- $y $pad] half [- [/ $w 2.0] 0.07]]
}

# A MIM capacitor whose bottom plate has its lower-left corner at ($x, $y).
proc core::mim {name cell x y} {
    variable size
    lassign $size($name) type w l
    if {[lsearch [cellname list allcells] $cell] < 0} {
        make_device $cell cap_cmim [list w $w l $l doports 0]
    }
    put $cell [+ $x [/ $w 2.0] 0.6] [+ $y [/ $l 2.0] 0.6]
    return [list $x $y [+ $x $w 1.2] [+ $y $l 1.2]]
}

# Metal4 from a tap at ($x, $y) up to the VSS strap.
proc core::vss_riser {x y {width 1.0}} {
    variable vss_strap
    lassign $vss_strap y1 y2
    rect m4 $x $y [+ $x $width] $y2
    vias 4 5 $x [+ $y1 0.5] [+ $x $width] [- $y2 0.5]
}

# A bypass row top plate comes down at $x to Metal $level.
proc core::plate_exit {x level} {
    variable exit
    variable row2
    rect m6 $x [lindex $exit 0] [+ $x 1.8] [+ $row2 1.5]
    vias $level 6 $x [lindex $exit 0] [+ $x 1.8] [lindex $exit 1]
}

# Via2 from a Metal3 riser at $x onto the bias track of $net.
proc core::track_via {net x {width 1.0}} {
    variable track
    set y [dict get $track $net]
    vias 2 3 $x $y [+ $x $width] [+ $y 0.8]
}

proc core::track_top {net} {
    variable track
    return [+ [dict get $track $net] 0.8]
}

proc core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# COMMON-GATE STAGE
proc core::cg_stage {} {
    variable at
    variable exit
    variable row2
    open_cell cg_stage
    # M1 and M2 carry 0.2 mA a contact column, so two contacts a column will do.
    set m1 [nmos M1 4.77 8 up 2.0 30]
    set m1r [nmos M1r [+ [dict get $m1 outer] 0.5] 8 up 1.0]
    diode $m1r
    ring_to_bottom $m1r
    ring_bridge $m1 $m1r
    vss_riser [ring_tap $m1r] [dict get $m1r y]

    # RFIN AND CGD
    # Both carry the stack current, so their pads hold several TopVia1 cuts.
    lassign [dict get $m1 bottom] y1 y2
    vias 4 6 9.4 [+ $y1 0.1] 12.4 [- $y2 0.1]
    rect m6 9.4 0 12.4 [- $y2 0.1]
    lassign [dict get $m1 top] y1 y2
    set x [- [dict get $m1 x1] 3.6]
    vias 4 6 $x [+ $y1 0.1] [+ $x 3.6] [- $y2 0.1]
    rect m6 $x [+ $y1 0.1] 40.0 [- $y2 0.1]
    rect m6 37.0 0 40.0 [- $y2 0.1]

    # VB1
    set bar [dict get $m1 bar]
    rect m2 2.0 7.85 [+ $bar 0.3] 8.15
    rect m2 2.0 7.5 3.0 8.5
    vias 2 3 2.0 7.5 3.0 8.5
    rect m3 2.0 7.5 3.5 [lindex $exit 1]
    set rb1 [resistor Rb1 10 25]
    set y [dict get $rb1 bottom]
    rect m2 2.0 [- $y 0.2] [+ [dict get $rb1 x] [dict get $rb1 half]] [+ $y 0.2]
    vias 2 3 2.0 [- $y 0.5] 3.0 [+ $y 0.5]
    set cb1 [mim Cb1 dev_Cb1 2 $row2]
    plate_exit 3.0 3
    rect m5 20 79 30 [+ $row2 0.5]

    # IB1
    set y [dict get $rb1 top]
    rect m2 [- [dict get $rb1 x] [dict get $rb1 half]] [- $y 0.2] 25.5 [+ $y 0.2]
    vias 2 3 24.5 [- $y 0.5] 25.5 [+ $y 0.5]
    set top [lindex [dict get $m1r top] 1]
    rect m3 24.5 13.5 25.5 [track_top IB1]
    rect m3 24.5 13.5 [+ [dict get $m1r x1] 0.1] 14.5
    rect m3 [- [dict get $m1r x1] 0.9] [- $top 0.5] [+ [dict get $m1r x1] 0.1] 14.5
    set at(cb1) $cb1
}

# COMMON-SOURCE STAGE
proc core::cs_stage {} {
    variable at
    variable exit
    variable row2
    open_cell cs_stage
    set c1 [mim C1 dev_C1 44 3]
    set m2 [nmos M2 97.79 8 down 2.0 30]
    vss_riser [ring_tap $m2] [dict get $m2 y]

    # G2IN
    rect m5 48 0 50 [+ [lindex $c1 1] 0.5]

    # G2
    set x [lindex $c1 2]
    rect m6 [- $x 1.2] 7.1 [+ $x 2.6] 8.9
    vias 5 6 [+ $x 0.8] 7.1 [+ $x 2.6] 8.9
    rect m5 [+ $x 0.8] 7.1 97.0 8.9
    vias 2 5 95.2 7.1 97.0 8.9
    rect m2 95.2 7.85 [+ [dict get $m2 bar] 0.3] 8.15
    set r1 [resistor R1 96 20]
    rect m2 95.8 8.5 96.2 [+ [dict get $r1 bottom] 0.2]
    set y [dict get $r1 top]
    rect m2 95.6 [- $y 0.2] 96.4 [+ $y 1.7]
    vias 2 3 95.6 [+ $y 0.7] 96.4 [+ $y 1.7]
    rect m3 95.6 [+ $y 0.7] 96.4 [track_top GB]

    # CSD
    lassign [dict get $m2 bottom] y1 y2
    set x [- [dict get $m2 x1] 4.0]
    vias 4 5 $x [+ $y1 0.1] [+ $x 4.0] [- $y2 0.1]
    rect m5 $x 0 [+ $x 4.0] [- $y2 0.1]
    set at(csd) $x
    rect m5 $x [+ $y1 0.1] 132.5 [- $y2 0.1]
    set rd [resistor Rd 124.5 20]
    rect m2 124.0 4.0 125.0 [+ [dict get $rd bottom] 0.2]
    rect m2 [- [dict get $m2 x1] 0.2] 4.0 125.0 5.5

    # VDD OF RD
    set y [dict get $rd top]
    rect m2 [- 124.5 [dict get $rd half]] [- $y 0.2] [+ 124.5 [dict get $rd half]] [+ $y 1.6]
    vias 2 6 123.5 [- $y 0.2] 125.5 [+ $y 1.6]

    # S2, RS2 AND MID
    set rs2 [resistor Rs2 110 26]
    rect m2 105.5 [- [lindex [dict get $m2 top] 1] 0.3] 114.5 [+ [dict get $rs2 bottom] 0.1]
    set y [dict get $rs2 top]
    rect m2 105.5 [- $y 0.1] 114.5 35.0
    vias 2 6 107.0 33.0 113.0 35.0
    rect m6 90.5 33.0 113.0 35.0
    rect m6 90.5 0 93.5 35.0
    rect m4 107.0 33.0 116.0 35.0
    rect m4 114.0 33.0 116.0 [lindex $exit 1]
    vias 4 5 114.0 [lindex $exit 0] 116.0 [lindex $exit 1]
    rect m5 114.0 [lindex $exit 0] 116.0 [+ $row2 0.5]
    set cs2 [mim Cs2 dev_Cs2 63.2 $row2]
    rect m4 103.6 [lindex [dict get $m2 top] 0] 104.4 [lindex $exit 1]
    plate_exit 103.1 4

    # CMID
    # Cmid's top plate meets Cs2's bottom plate in the gap between them.
    set cmid [mim Cmid dev_Cmid [+ [lindex $cs2 2] 4.0] $row2]
    set x [lindex $cs2 2]
    rect m5 [- $x 0.4] 129.1 [+ $x 3.0] 130.9
    rect m6 [+ $x 1.2] 129.1 [+ $x 5.6] 130.9
    vias 5 6 [+ $x 1.2] 129.1 [+ $x 3.0] 130.9
    rect m5 170 79 180 [+ $row2 0.5]
    set at(cmid) $cmid
}

# OUTPUT BUFFER
proc core::out_buffer {} {
    variable at
    variable size
    variable exit
    variable row2
    variable vdd_strap
    open_cell out_buffer
    set cc [mim Cc dev_Cc 132 3]
    set m4 [nmos M4 190.18 8 up 3.0]
    set centre [/ [+ [dict get $m4 x0] [dict get $m4 x1]] 2.0]
    set m3_half [* [lindex $size(M3) 3] [+ [lindex $size(M3) 2] 0.38] 0.5]
    set m3 [nmos M3 [- $centre $m3_half 1.5] 15.6 up 3.0]
    set m4r [nmos M4r [+ [dict get $m4 outer] 0.5] 8 up 1.0]
    diode $m4r
    ring_to_bottom $m4
    ring_to_bottom $m4r
    ring_bridge $m4 $m4r
    set x [dict get $m3 right]
    rect m1 [- $x 0.15] [- [dict get $m4 ring_top] 0.08] [+ $x 0.15] [+ [dict get $m3 ring_bottom] 0.08]

    # VSS
    # The M4 source bus passes under M4r, below M4r's own bus, to the riser.
    set tap [ring_tap $m4r]
    lassign [dict get $m4 bottom] y1 y2
    set y3 [- [lindex [dict get $m4r bottom] 0] 0.3]
    foreach layer {m2 m3 m4} {
        rect $layer [+ [dict get $m4 x1] 0.1] $y1 [+ $tap 3.0] $y3
    }
    vias 2 4 $tap $y1 [+ $tap 3.0] $y3
    vss_riser $tap $y1 3.0

    # G3
    set x [lindex $cc 2]
    rect m6 [- $x 1.2] 14.7 191.3 16.5
    vias 2 6 189.5 14.7 191.3 16.5
    rect m2 189.5 15.45 [+ [dict get $m3 bar] 0.3] 15.75
    set rb [resistor Rb 190.4 30]
    rect m2 190.2 15.0 190.6 [+ [dict get $rb bottom] 0.2]
    set y [dict get $rb top]
    rect m2 190.0 [- $y 0.2] 191.0 [+ $y 1.2]
    vias 2 3 190.0 [+ $y 0.2] 191.0 [+ $y 1.2]
    rect m3 190.0 [+ $y 0.2] 191.0 [track_top GB]

    # VB4 AND IB4
    rect m2 187.8 7.85 [+ [dict get $m4 bar] 0.3] 8.15
    rect m2 187.8 7.5 188.8 8.5
    vias 2 3 187.8 7.5 188.8 8.5
    rect m3 187.8 7.5 188.8 [track_top VB4]
    set rb4 [resistor Rb4 229 28]
    set y [dict get $rb4 top]
    rect m2 [- 229 [dict get $rb4 half]] [- $y 0.2] [+ 229 [dict get $rb4 half]] [+ $y 1.4]
    vias 2 3 228.5 [+ $y 0.4] 229.5 [+ $y 1.4]
    rect m3 228.5 [+ $y 0.4] 229.5 [lindex $exit 1]
    set y [dict get $rb4 bottom]
    rect m2 [- 229 [dict get $rb4 half]] [- $y 0.2] 233.0 [+ $y 0.2]
    vias 2 3 232.0 [- $y 0.5] 233.0 [+ $y 0.5]
    lassign [dict get $m4r top] y1 y2
    rect m3 [- [dict get $m4r x1] 0.5] $y1 233.0 $y2
    rect m3 232.0 $y1 233.0 [track_top IB4]
    set cb4 [mim Cb4 dev_Cb4 [+ [lindex $at(cmid) 2] 3.5] $row2]
    plate_exit 228.5 3
    rect m5 250 79 260 [+ $row2 0.5]

    # S3 AND RFOUT
    set cout [mim Cout dev_Cout 236 3]
    lassign [dict get $m4 top] y1 y2
    set x [- [dict get $m4 x1] 1.9]
    vias 4 5 $x [+ $y1 0.6] [+ $x 1.8] [- $y2 0.6]
    rect m5 $x [+ $y1 0.6] [+ [lindex $cout 0] 0.5] [- $y2 0.6]
    set x [lindex $cout 2]
    rect m6 [- $x 1.2] 30.0 [+ $x 4.5] 33.0
    rect m6 [+ $x 1.0] 0 [+ $x 4.5] 33.0

    # VDD OF M3
    lassign $vdd_strap v1 v2
    rect m4 198.0 [lindex [dict get $m3 top] 0] 204.0 [- $v2 0.5]
    vias 4 6 198.0 [+ $v1 0.5] 204.0 [- $v2 0.5]
    set at(cb4) $cb4
}

# SUPPLY DECOUPLING
proc core::decoupling {} {
    variable at
    variable row2
    variable row3
    variable vdd_strap
    open_cell decoupling
    set first [mim Cdec dev_Cdec [+ [lindex $at(cb4) 2] 2.5] $row2]
    set upper {}
    foreach x {2 69.2 136.4} {
        lappend upper [mim Cdec dev_Cdec $x $row3]
    }

    # first plate to the channel straps
    rect m6 300 [- [lindex $vdd_strap 1] 1.0] 310 [+ $row2 1.5]
    rect m5 285 79 295 [+ $row2 0.5]

    # upper row: VSS down through Cb1 and Cmid, VDD from the strap past Cmid
    set cb1 $at(cb1)
    set cmid $at(cmid)
    rect m5 20 [- [lindex $cb1 3] 0.5] 30 [+ $row3 0.5]
    rect m5 170 [- [lindex $cmid 3] 0.5] 180 [+ $row3 0.5]
    set x [+ [lindex $cmid 2] 0.84]
    rect m6 $x [lindex $vdd_strap 0] [+ $x 1.82] [+ $row3 6.0]
    rect m6 [- [lindex [lindex $upper 2] 2] 1.6] [+ $row3 4.0] [+ $x 1.82] [+ $row3 6.0]
    foreach left [lrange $upper 0 1] right [lrange $upper 1 2] {
        rect m6 [- [lindex $left 2] 1.5] [+ $row3 30] [+ [lindex $right 0] 1.5] [+ $row3 34]
        rect m5 [- [lindex $left 2] 0.5] [+ $row3 17] [+ [lindex $right 0] 0.5] [+ $row3 21]
    }
}

# TOP CELL
proc core::lna_core {} {
    variable at
    variable bias_origin
    variable track
    variable vss_strap
    variable vdd_strap
    bias_pd
    cg_stage
    cs_stage
    out_buffer
    decoupling
    open_cell lna_core
    foreach cell {cg_stage cs_stage out_buffer decoupling} {
        put $cell 0 0
    }
    put bias_pd {*}$bias_origin
    lassign $bias_origin bx by

    # SUPPLY STRAPS
    # Every crossing passes under them on Metal2 to Metal4.
    rect m5 0 [lindex $vss_strap 0] 340 [lindex $vss_strap 1]
    rect m6 120 [lindex $vdd_strap 0] 340 [lindex $vdd_strap 1]
    # VDD comes up 7 um clear of Cc, whose top plate is G3.
    rect m6 122.5 0 125.5 [lindex $vdd_strap 1]

    # BIAS TRACKS
    # bias_pd pins: PD TRIM2 TRIM1 TRIM0 IB1 VB1 IB4 VB4 GB VDD VSS, 5 um apart.
    # Each output drops on Metal3 to its track, which runs on Metal2 to the
    # Metal3 risers of the RF blocks.
    foreach net {IB1 VB1 IB4 VB4 GB} index {4 5 6 7 8} start {24.5 2.0 232.0 187.8 95.6} {
        set x [+ $bx 2.5 [* 5 $index]]
        rect m3 $x [dict get $track $net] [+ $x 1] [+ $by 1]
        vias 2 3 $x $by [+ $x 1] [+ $by 1]
        track_via $net $x
        rect m2 $start [dict get $track $net] [+ $x 1] [track_top $net]
    }
    track_via IB1 24.5
    track_via VB1 2.0
    track_via IB4 232.0
    track_via VB4 187.8
    track_via VB4 228.5
    track_via GB 95.6 0.8
    track_via GB 190.0

    # BIAS SUPPLY
    set x [+ $bx 47]
    rect m2 $x 150.6 [+ $x 2] [+ $by 0.5]
    vias 2 6 $x 150.6 [+ $x 2] 152.4
    rect m6 $x 150.6 277.5 152.4
    set x [+ $bx 52]
    rect m2 $x 150.6 [+ $x 2] [+ $by 0.5]
    vias 2 5 $x 150.6 [+ $x 2] 152.4
    rect m5 $x 150.6 276.3 152.4

    # PINS
    pin RFIN m6 9.4 0 12.4 1.8
    pin CGD m6 37.0 0 40.0 1.8
    pin G2IN m5 48 0 50 1.8
    pin MID m6 90.5 0 93.5 1.8
    pin CSD m5 $at(csd) 0 [+ $at(csd) 4.0] 1.8
    pin RFOUT m6 306.2 0 309.7 1.8
    pin VDD m6 122.5 0 125.5 1.8
    pin VSS m5 0 [lindex $vss_strap 0] 2 [lindex $vss_strap 1]
    foreach name {PD TRIM2 TRIM1 TRIM0} index {0 1 2 3} {
        set x [+ $bx 2 [* 5 $index]]
        set y [+ 144.0 [* 1.6 $index]]
        rect m2 $x $y [+ $x 2] [+ $by 0.5]
        rect m2 $x $y 340 [+ $y 0.8]
        pin $name m2 339 $y 340 [+ $y 0.8]
    }
}

# GDS
# Magic writes rppd without its EXTBlock layer (111/0), so one rectangle per
# rppd cell, 0.18 um around the resistor poly, is added to the written file.
# The records are placed in Magic's 1 nm database unit.
proc core::write_gds {path} {
    variable extblock
    load lna_core
    file mkdir [file dirname $path]
    gds write $path

    set file [open $path rb]
    set data [read $file]
    close $file
    set patched {}
    set name {}
    set position 0
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$length == 0} {
            append patched [string range $data $position end]
            break
        }
        if {$type == 0x06} {
            set name [string trimright [string range $data [+ $position 4] [+ $position $length -1]] \0]
        } elseif {$type == 0x07 && [dict exists $extblock $name]} {
            lassign [lmap value [dict get $extblock $name] {expr {round($value * 1000)}}] x1 y1 x2 y2
            append patched [binary format Scc 4 0x08 0x00] \
                [binary format SccS 6 0x0D 0x02 111] [binary format SccS 6 0x0E 0x02 0] \
                [binary format SccI10 44 0x10 0x03 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
                [binary format Scc 4 0x11 0x00]
        }
        append patched [string range $data $position [+ $position $length -1]]
        incr position $length
    }
    set file [open $path wb]
    puts -nonewline $file $patched
    close $file
}

core::lna_core
core::write_gds build/layout/lna_core.gds
quit -noprompt
