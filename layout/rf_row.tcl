# RF BLOCKS

namespace eval core {
    # DEVICE SIZES
    # Total w, l and ng as in circuits/; the MOS generator takes w per finger.
    variable size
    set size(M1)   {nmos 92 0.13 46}
    set size(M1r)  {nmos 2.5 0.13 1}
    set size(Rb1)  {rppd 1 7}
    set size(Cb1)  {cmim 58 58}
    set size(C1)   {cmim 41 41}
    set size(R1)   {rppd 0.5 2.3}
    set size(M2)   {nmos 64 0.13 32}
    set size(Rs2)  {rsil 20 10}
    set size(Cs2)  {cmim 72 72}
    set size(Cmid) {cmim 75 75}
    set size(Rd)   {rppd 2 3.6}
    set size(Rf)   {rppd 0.5 4}
    set size(Cf)   {cmim 26 26}
    set size(Cc)   {cmim 30 30}
    set size(Rb)   {rppd 0.5 6.6}
    set size(M3)   {nmos 102 0.13 51}
    set size(M4)   {nmos 128 0.13 64}
    set size(M4r)  {nmos 2.6 0.13 2}
    set size(Rb4)  {rppd 1 7}
    set size(Cb4)  {cmim 52 52}
    set size(Cout) {cmim 68 68}
    set size(Cdec) {cmim 63 63}

    # PLACEMENT IN THE ROW
    variable c1_left 37.6          ;# clear of M1r's VSS riser
    variable cf_room 32            ;# side of the largest Cf
    variable cout_left 265.0       ;# right of M4 and M4r at 256 um
    variable block {}
    variable wells {}
    variable extblock {}
}

# DEVICE CELLS AND BLOCKS
proc core::make_device {cell generator params} {
    variable block
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    load $block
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

# The ring's upper side joins the upper bus, for devices with their source on top.
proc core::ring_to_top {device} {
    dict with device {}
    set y1 [- $ring_top 0.15]
    rect m1 [- $x0 0.1] $y1 [+ $x1 0.1] [+ $y1 0.3]
    vias 1 2 [- $x0 0.1] $y1 [+ $x1 0.1] [+ $y1 0.3]
    rect m2 [- $x0 0.1] $y1 [+ $x1 0.1] [lindex $top 0]
}

# A ring of $width inside the box from ($x1, $y1) to ($x2, $y2).
proc core::frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [+ $y1 $width]
    rect $layer $x1 [- $y2 $width] $x2 $y2
    rect $layer $x1 $y1 [+ $x1 $width] $y2
    rect $layer [- $x2 $width] $y1 $x2 $y2
}

# ISOLATED P-WELL
# nBuLay under the device and its substrate ring, with an NWell ring and its
# n+ tap around them. The kit's deep_nwell_draw leaves only 0.365 um of NWell
# inside the nBuLay (nmosi.d asks 0.62 um), so the well is drawn here. From
# the ring's outer active edge: NWell from 0.4 um (nmosi.c, 0.39 um), n+ tap
# at 0.8 to 1.24 um, nBuLay edge at 1.45 um (nmosi.b, 1.24 um), NWell out to
# 1.85 um, which leaves 1.05 um of NWell inside the nBuLay. The substrate ring
# is a plain ptap, not butted to n+, so no nSD:block is needed.
# Returns the centre lines of the tap ring.
proc core::isolated_well {device block instance net} {
    variable wells
    set x1 [- [dict get $device left] 0.15]
    set x2 [+ [dict get $device right] 0.15]
    set y1 [- [dict get $device ring_bottom] 0.15]
    set y2 [+ [dict get $device ring_top] 0.15]
    lappend wells [list $block $instance $net [grid [+ [- $x2 $x1] 2.9]] [grid [+ [- $y2 $y1] 2.9]]]
    tech unlock *
    rect dnwell [- $x1 1.45] [- $y1 1.45] [+ $x2 1.45] [+ $y2 1.45]
    frame nwell [- $x1 1.85] [- $y1 1.85] [+ $x2 1.85] [+ $y2 1.85] 1.45
    frame nsd [- $x1 1.24] [- $y1 1.24] [+ $x2 1.24] [+ $y2 1.24] 0.44
    frame nsc [- $x1 1.17] [- $y1 1.17] [+ $x2 1.17] [+ $y2 1.17] 0.3
    frame m1 [- $x1 1.17] [- $y1 1.17] [+ $x2 1.17] [+ $y2 1.17] 0.3
    return [dict create left [- $x1 1.02] right [+ $x2 1.02] bottom [- $y1 1.02] top [+ $y2 1.02]]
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

# From the top of a gate resistor at ($x, $y) up to the GB track: a Metal2
# pad from the resistor to $top above it, $half to each side of $x, and a
# Metal3 riser up to $end, the track by default.
proc core::gb_riser {x half y top {end ""}} {
    if {$end eq ""} {
        set end [track_top GB]
    }
    set x1 [- $x $half]
    set x2 [+ $x $half]
    rect m2 $x1 [- $y 0.2] $x2 [+ $y $top]
    vias 2 3 $x1 [+ $y $top -1.0] $x2 [+ $y $top]
    rect m3 $x1 [+ $y $top -1.0] $x2 $end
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
    # CGD drops to its pin straight from the end of M1's drain bus.
    lassign [dict get $m1 top] y1 y2
    set x [- [dict get $m1 x1] 3.6]
    vias 4 6 $x [+ $y1 0.1] [+ $x 3.6] [- $y2 0.1]
    rect m6 $x 0 [+ $x 3.6] [- $y2 0.1]
    set at(cgd) $x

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
# Along the coil edge: C1, the MID pin, M2, the VDD pin with Rd, then Cc.
# Cf stands above M2 beside C1's corner, in room for the largest Cf, and the
# risers to Cs2 pass right of that room.
proc core::cs_stage {} {
    variable at
    variable exit
    variable row2
    variable c1_left
    variable cf_room
    variable size
    open_cell cs_stage
    set c1 [mim C1 dev_C1 $c1_left 3]
    set gap [lindex $c1 2]
    set mid [+ $gap 4.3]
    set m2 [nmos M2 [+ $mid 7.29] 8 down 1.2 30]
    set cf_left [+ $gap 1.8]
    set room [+ $cf_left $cf_room 1.2]
    set vdd [+ $room 0.9]
    set at(mid) $mid
    set at(vdd) $vdd
    set at(cc) [+ $vdd 4.0]
    ring_to_top $m2
    set well [isolated_well $m2 cs_stage xcs S2]

    # G2IN
    rect m5 [+ $c1_left 4.0] 0 [+ $c1_left 6.0] [+ [lindex $c1 1] 0.5]
    set at(g2in) [+ $c1_left 4.0]

    # G2
    set bar [dict get $m2 bar]
    rect m6 [- $gap 1.2] 7.1 [+ $gap 2.6] 8.9
    vias 5 6 [+ $gap 0.8] 7.1 [+ $gap 2.6] 8.9
    rect m5 [+ $gap 0.8] 7.1 [- $bar 0.89] 8.9
    vias 2 5 [- $bar 2.69] 7.1 [- $bar 0.89] 8.9
    rect m2 [- $bar 2.69] 7.85 [+ $bar 0.3] 8.15
    set r1 [resistor R1 [- $bar 1.89] 20]
    set x [dict get $r1 x]
    rect m2 [- $x 0.2] 8.5 [+ $x 0.2] [+ [dict get $r1 bottom] 0.2]

    # GB OF R1
    # GB rises in the gap between C1 and Cf, not under Cf's bottom plate.
    gb_riser $x 0.4 [dict get $r1 top] 1.7 36.2
    rect m3 [+ $gap 0.5] 35.4 [+ $x 0.4] 36.2
    rect m3 [+ $gap 0.5] 35.4 [+ $gap 1.3] [track_top GB]
    set at(gb) [+ $gap 0.5]

    # FEEDBACK
    # G2IN reaches Cf's top plate on TopMetal1 over C1's corner. Rf stands
    # just above Cc's corner, and its lower end drops to CSD on a Metal2 riser
    # between Rd's VDD stack and Cc. CSD stays off Cc's plates, because any
    # coupling from CSD to BUFIN bypasses Lsp.
    set cf [mim Cf dev_Cf $cf_left 37.5]
    rect m5 [- $gap 1.3] 44.7 [+ $gap 0.5] 48.1
    vias 5 6 [- $gap 1.3] 46.3 [+ $gap 0.5] 48.1
    rect m6 [- $gap 1.3] 46.3 [+ $cf_left 1.5] 48.1
    set cc_top [+ 3 [lindex $size(Cc) 2] 1.2]
    set rf [resistor Rf [+ $at(cc) 1.5] [+ $cc_top 1.54 [/ [lindex $size(Rf) 2] 2.0]]]
    set x [dict get $rf x]
    set y [dict get $rf top]
    rect m2 [- $x 0.9] [- $y 0.2] [+ $x 0.9] [+ $y 1.8]
    vias 2 5 [- $x 0.9] $y [+ $x 0.9] [+ $y 1.8]
    rect m5 [- [lindex $cf 2] 0.5] $y [+ $x 0.9] [+ $y 1.8]
    set riser [- $at(cc) 1.25]
    set y [dict get $rf bottom]
    rect m2 $riser [- $y 0.4] [+ $x 0.25] [+ $y 0.2]

    # CSD
    lassign [dict get $m2 bottom] y1 y2
    set x [- [dict get $m2 x1] 4.0]
    vias 4 5 $x [+ $y1 0.1] [+ $x 4.0] [- $y2 0.1]
    rect m5 $x 0 [+ $x 4.0] [- $y2 0.1]
    set at(csd) $x
    set rd [resistor Rd [+ $vdd 1.5] 11.5]
    set x [dict get $rd x]
    rect m2 [- $x 0.5] [+ $y1 0.1] [+ $x 0.5] [+ [dict get $rd bottom] 0.2]
    rect m2 [dict get $m2 x1] [+ $y1 0.1] [+ $riser 0.3] [- $y2 0.1]
    rect m2 $riser [+ $y1 0.1] [+ $riser 0.3] [dict get $rf bottom]

    # VDD OF RD AND THE M2 WELL
    set y [dict get $rd top]
    rect m2 [- $x [dict get $rd half]] [- $y 0.2] [+ $x [dict get $rd half]] [+ $y 1.6]
    vias 2 6 [- $x 1.0] [- $y 0.2] [+ $x 1.0] [+ $y 1.6]
    set tap [dict get $well right]
    rect m1 [- $tap 0.2] 9.5 [+ $tap 0.2] 11.0
    vias 1 2 [- $tap 0.2] 9.5 [+ $tap 0.2] 11.0
    rect m2 [- $tap 0.2] 9.5 [+ $tap 0.2] [+ $y 0.5]
    rect m2 [- $tap 0.2] [- $y 0.5] $x [+ $y 0.5]

    # S2, RS2 AND MID
    set rs2 [resistor Rs2 [+ [dict get $m2 bar] 11.31] 26]
    set x [dict get $rs2 x]
    rect m2 [- $x 4.5] [- [lindex [dict get $m2 top] 1] 0.3] [+ $x 4.5] [+ [dict get $rs2 bottom] 0.1]
    set y [dict get $rs2 top]
    rect m2 [- $x 4.5] [- $y 0.1] [+ $x 4.5] 35.0
    vias 2 6 [- $x 3.0] 33.0 [+ $x 3.0] 35.0
    rect m6 $mid 33.0 [+ $x 3.0] 35.0
    rect m6 $mid 0 [+ $mid 3.0] 35.0

    # Both risers to Cs2 pass right of Cf's room, under the VDD pin's
    # TopMetal1: S2 on Metal3, MID on Metal4.
    rect m4 [- $x 3.0] 33.0 [+ $room 4.5] 35.0
    rect m4 [+ $room 2.9] 33.0 [+ $room 4.5] [lindex $exit 1]
    vias 4 5 [+ $room 2.9] [lindex $exit 0] [+ $room 4.9] [lindex $exit 1]
    rect m5 [+ $room 2.9] [lindex $exit 0] [+ $room 4.9] [+ $row2 0.5]
    set cs2 [mim Cs2 dev_Cs2 63.2 $row2]
    lassign [dict get $m2 top] y1 y2
    rect m3 [dict get $m2 x1] $y1 [+ $room 1.0] $y2
    rect m3 [+ $room 0.2] $y1 [+ $room 1.0] [lindex $exit 1]
    plate_exit [+ $room 0.2] 3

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
# Cc stands between the BUFIN pin and M3's gate. M3 and M4 stand side by side
# with S3 on both lower buses, and M4r at the end of M4.
proc core::out_buffer {} {
    variable at
    variable exit
    variable row2
    variable vdd_strap
    variable cout_left
    open_cell out_buffer
    set cc [mim Cc dev_Cc $at(cc) 3]
    set edge [lindex $cc 2]
    set m3 [nmos M3 [+ $edge 3.1] 8 up 3.0]
    set m4 [nmos M4 [+ [dict get $m3 outer] 3.0] 8 down 3.0]
    set m4r [nmos M4r [+ [dict get $m4 outer] 0.5] 8 up 1.0]
    diode $m4r
    ring_to_bottom $m3
    ring_to_top $m4
    ring_to_bottom $m4r
    ring_bridge $m4 $m4r

    # BUFIN
    rect m5 $at(cc) 0 [+ $at(cc) 2.0] [+ [lindex $cc 1] 0.5]
    set at(bufin) $at(cc)

    # M3 WELL
    # The tap ring's upper side lies under M3's drain bus, which is VDD.
    set well [isolated_well $m3 out_buffer xbuf S3]
    set y [dict get $well top]
    vias 1 2 [- [dict get $m3 x0] 0.1] [- $y 0.15] [+ [dict get $m3 x1] 0.1] [+ $y 0.15]

    # S3
    lassign [dict get $m3 bottom] y1 y2
    foreach layer {m2 m3 m4} {
        rect $layer [dict get $m3 x1] $y1 [dict get $m4 x0] $y2
    }

    # VSS
    vss_riser [+ [dict get $m4 x0] 20.0] [lindex [dict get $m4 top] 0] 3.0
    set tap [ring_tap $m4r]
    vss_riser $tap [dict get $m4r y]

    # G3
    rect m6 [- $edge 1.2] 7.1 [+ $edge 2.9] 8.9
    vias 2 6 [+ $edge 1.1] 7.1 [+ $edge 2.9] 8.9
    rect m2 [+ $edge 1.1] 7.85 [+ [dict get $m3 bar] 0.3] 8.15
    set rb [resistor Rb [+ $edge 2.0] 20]
    set x [dict get $rb x]
    rect m2 [- $x 0.2] 8.5 [+ $x 0.2] [+ [dict get $rb bottom] 0.2]
    gb_riser $x 0.5 [dict get $rb top] 1.2
    set at(rb) [- $x 0.5]

    # VB4 AND IB4
    set x [- [dict get $m4 bar] 3.13]
    set at(vb4) $x
    rect m2 $x 7.85 [+ [dict get $m4 bar] 0.3] 8.15
    rect m2 $x 7.5 [+ $x 1.0] 8.5
    vias 2 3 $x 7.5 [+ $x 1.0] 8.5
    rect m3 $x 7.5 [+ $x 1.0] [track_top VB4]
    set rb4 [resistor Rb4 229 28]
    set y [dict get $rb4 top]
    rect m2 [- 229 [dict get $rb4 half]] [- $y 0.2] [+ 229 [dict get $rb4 half]] [+ $y 1.4]
    vias 2 3 228.5 [+ $y 0.4] 229.5 [+ $y 1.4]
    rect m3 228.5 [+ $y 0.4] 229.5 [lindex $exit 1]
    # The IB4 riser keeps 1.5 um from Rb4's VB4 riser when M4 is short.
    set x [max [+ $tap 1.6] 231.0]
    set at(ib4) $x
    set y [dict get $rb4 bottom]
    rect m2 [- 229 [dict get $rb4 half]] [- $y 0.2] [+ $x 1.0] [+ $y 0.2]
    vias 2 3 $x [- $y 0.5] [+ $x 1.0] [+ $y 0.5]
    lassign [dict get $m4r top] y1 y2
    rect m3 [- [dict get $m4r x1] 0.5] $y1 [+ $x 1.0] $y2
    rect m3 $x $y1 [+ $x 1.0] [track_top IB4]
    set cb4 [mim Cb4 dev_Cb4 [+ [lindex $at(cmid) 2] 3.5] $row2]
    plate_exit 228.5 3
    rect m5 250 79 260 [+ $row2 0.5]

    # S3 AND RFOUT
    set cout [mim Cout dev_Cout $cout_left 3]
    set at(rfout) [+ [lindex $cout 2] 1.0]
    lassign [dict get $m4 bottom] y1 y2
    set x [- [dict get $m4 x1] 1.9]
    vias 4 5 $x [+ $y1 0.6] [+ $x 1.8] [- $y2 0.6]
    rect m5 $x [+ $y1 0.6] [+ [lindex $cout 0] 0.5] [- $y2 0.6]
    set x [lindex $cout 2]
    rect m6 [- $x 1.2] 30.0 [+ $x 4.5] 33.0
    rect m6 [+ $x 1.0] 0 [+ $x 4.5] 33.0

    # VDD OF M3
    # Its landing on the VDD strap must stay clear of the Metal5 link from
    # Cmid down to the VSS strap at x = 170.
    lassign $vdd_strap v1 v2
    set x [+ [dict get $m3 x0] 1.0]
    rect m4 $x [lindex [dict get $m3 top] 0] [+ $x 6.0] [- $v2 0.5]
    vias 4 6 $x [+ $v1 0.5] [+ $x 6.0] [- $v2 0.5]
    set at(cb4) $cb4
}
