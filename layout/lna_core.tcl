set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# DRAWING PRIMITIVES
# Coordinates are in um and snap to the 5 nm grid.
namespace eval core {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

proc core::grid {value} {
    return [format %.3f [/ [round [* $value 200.0]] 200.0]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [grid [min $x1 $x2]]um [grid [min $y1 $y2]]um [grid [max $x1 $x2]]um [grid [max $y1 $y2]]um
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

# A cell with its origin at ($x, $y), optionally rotated.
proc core::put {cell x y {orient ""}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
}

# BIAS AND POWER-DOWN
namespace eval biaslayout {
    namespace path ::core
    variable top bias_pd
    variable bus_y
    variable bus_x
    variable spine_x
    variable spine_width
    variable spine_y
    variable cursor
}

# Via1 on a Metal1 riser, whose Metal1 needs 0.05 um of endcap beyond the cut
proc biaslayout::riser_via {x y} {
    vias 1 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

# DEVICE CELLS
# One subcell for each device size, drawn by the kit's generator with both
# gate contacts and no gate vias, so the device is centred on its origin.

proc biaslayout::generated {name type parameters} {
    variable top
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name
        sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $parameters]
        load $top
    }
    return $name
}

proc biaslayout::mos {type w l nf x y {polycov 100}} {
    set name [string map {. p} bias_pd_${type}_${w}_${l}_${nf}_$polycov]
    set parameters [list w $w l $l nf $nf topc 1 botc 1 viagate 0 guard 0 doports 0 polycov $polycov]
    put [generated $name sg13_lv_$type $parameters] $x $y

    # Contact and gate-contact offsets as the generator computes them
    set contact_gap [expr {$w < 0.2995 ? 0.22 : 0.19}]
    set pad_gap [expr {$w < 0.1595 ? 0.23 : 0.22}]
    if {$w < 0.2995 && $l < 0.2995} {
        set pad_gap [expr {$pad_gap + (0.3 - $w) / 2.0}]
    }
    set pitch [expr {$l + 2 * $contact_gap}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set pad_half [expr {max(($l - 0.14) * $polycov / 100.0, 0.16) / 2.0 + 0.05}]
    return [dict create x $x y $y w $w l $l nf $nf contacts $contacts gates $gates \
        pad [expr {$w / 2.0 + $pad_gap}] pad_half $pad_half]
}

proc biaslayout::half_width {w l nf} {
    set contact_gap [expr {$w < 0.2995 ? 0.22 : 0.19}]
    return [expr {$nf * ($l + 2 * $contact_gap) / 2.0 + 0.15}]
}

# Next device of a row of small devices, 1 um clear of the last one
proc biaslayout::next_mos {row type w l nf y {polycov 100}} {
    variable cursor
    set half [half_width $w $l $nf]
    set x [expr {$cursor($row) + $half}]
    set cursor($row) [expr {$x + $half + 1.0}]
    return [mos $type $w $l $nf $x $y $polycov]
}

# CHANNELS AND SPINES
# Device terminals leave on Metal2 columns, each row has a channel of Metal3
# buses above and below it, and a net that spans several channels runs on a
# Metal4 spine. Coordinates are in um from the lower-left corner of bias_pd.

# Buses of a channel at a 0.6 um pitch, starting next to y. Returns the far edge.
proc biaslayout::channel {name y direction nets} {
    variable bus_y
    set step [expr {$direction eq "up" ? 0.6 : -0.6}]
    set level [expr {$y + $step / 2.0}]
    foreach net $nets {
        set bus_y($name,$net) $level
        set level [expr {$level + $step}]
    }
    return [expr {$level - $step / 2.0}]
}

proc biaslayout::spine {net x {width 0.3}} {
    variable spine_x
    variable spine_width
    set spine_x($net) $x
    set spine_width($net) $width
}

# Metal2 column from (x, y) to the bus of net, with its via2
proc biaslayout::to_bus {channel net x y} {
    variable bus_y
    variable bus_x
    set level $bus_y($channel,$net)
    set end [expr {$level > $y ? $level + 0.15 : $level - 0.15}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    vias 2 3 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    lappend bus_x($channel,$net) $x
}

# Metal3 from (x, y) to the spine of net, with its via3
proc biaslayout::to_spine {net x y} {
    variable spine_x
    variable spine_width
    variable spine_y
    set sx $spine_x($net)
    set half [expr {$spine_width($net) / 2.0}]
    rect m3 [expr {min($x, $sx - $half) - 0.25}] [expr {$y - 0.15}] \
        [expr {max($x, $sx + $half) + 0.25}] [expr {$y + 0.15}]
    vias 3 4 [expr {$sx - $half + 0.05}] [expr {$y - 0.1}] [expr {$sx + $half - 0.05}] [expr {$y + 0.1}]
    lappend spine_y($net) $y
}

proc biaslayout::finish_buses {} {
    variable bus_y
    variable bus_x
    variable spine_x
    foreach key [lsort [array names bus_y]] {
        lassign [split $key ,] channel net
        if {![info exists bus_x($key)]} {
            error "bus $net of channel $channel has no connection"
        }
        set xs [lsort -real $bus_x($key)]
        set level $bus_y($key)
        if {[info exists spine_x($net)]} {
            to_spine $net [lindex $xs 0] $level
            to_spine $net [lindex $xs end] $level
        } elseif {[llength $xs] < 2} {
            error "net $net of channel $channel has one connection and no spine"
        }
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$level - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$level + 0.15}]
    }
}

proc biaslayout::finish_spines {} {
    variable spine_x
    variable spine_width
    variable spine_y
    foreach net [array names spine_y] {
        set ys [lsort -real $spine_y($net)]
        set half [expr {$spine_width($net) / 2.0}]
        rect m4 [expr {$spine_x($net) - $half}] [expr {[lindex $ys 0] - 0.25}] \
            [expr {$spine_x($net) + $half}] [expr {[lindex $ys end] + 0.25}]
    }
}

# WIRING OF ONE DEVICE

# Even contacts go up to one bus, odd contacts down to another
proc biaslayout::terminals {device upper up_net lower down_net} {
    set y [dict get $device y]
    set k 0
    foreach x [dict get $device contacts] {
        if {$k % 2 == 0} {
            if {$up_net ne ""} {to_bus $upper $up_net $x $y}
        } elseif {$down_net ne ""} {
            to_bus $lower $down_net $x $y
        }
        incr k
    }

    # Narrow contacts are below the minimum Metal1 area, so the outer ones
    # are widened away from the gate
    if {[dict get $device w] < 0.45} {
        set first [lindex [dict get $device contacts] 0]
        set last [lindex [dict get $device contacts] end]
        rect m1 [expr {$first - 0.3}] [expr {$y - 0.105}] [expr {$first + 0.15}] [expr {$y + 0.105}]
        rect m1 [expr {$last - 0.15}] [expr {$y - 0.105}] [expr {$last + 0.3}] [expr {$y + 0.105}]
    }
}

# Gate contacts on one side joined on Metal1 and taken to a bus. A long gate
# rises from its own centre; a short one rises over the contact column that
# leaves on the other side, the only column clear of Metal2 there.
proc biaslayout::gate {device side channel net} {
    dict with device {}
    set sign [expr {$side eq "top" ? 1 : -1}]
    set level [expr {$y + $sign * $pad}]
    if {$l >= 0.5} {
        set riser [lindex $gates 0]
    } elseif {$side eq "top"} {
        set riser [lindex $contacts 1]
    } else {
        set riser [lindex $contacts 0]
    }
    rect m1 [expr {min([lindex $gates 0] - $pad_half, $riser - 0.105)}] [expr {$level - 0.08}] \
        [expr {max([lindex $gates end] + $pad_half, $riser + 0.105)}] [expr {$level + 0.08}]
    set via_level [expr {$level + $sign * 0.25}]
    rect m1 [expr {$riser - 0.105}] [expr {$level - $sign * 0.08}] \
        [expr {$riser + 0.105}] $via_level
    riser_via $riser $via_level
    to_bus $channel $net $riser [expr {$via_level - $sign * 0.15}]
    spare_gate $device [expr {$side eq "top" ? "bottom" : "top"}]
}

# Gate contacts that carry no wire still need the minimum Metal1 area: a
# single one is stretched away from the device, several are joined.
proc biaslayout::spare_gate {device side} {
    dict with device {}
    set sign [expr {$side eq "top" ? 1 : -1}]
    set level [expr {$y + $sign * $pad}]
    rect m1 [expr {[lindex $gates 0] - $pad_half}] [expr {$level - $sign * 0.08}] \
        [expr {[lindex $gates end] + $pad_half}] [expr {$level + $sign * 0.28}]
}

# Gate contacts of a row joined on Metal1, without risers
proc biaslayout::gate_strip {first last} {
    set level [expr {[dict get $first y] + [dict get $first pad]}]
    rect m1 [expr {[dict get $first x] - [dict get $first pad_half]}] [expr {$level - 0.08}] \
        [expr {[dict get $last x] + [dict get $last pad_half]}] [expr {$level + 0.08}]
}

proc biaslayout::gate_riser {device channel net} {
    set x [dict get $device x]
    set level [expr {[dict get $device y] + [dict get $device pad]}]
    set via_level [expr {$level + 0.25}]
    rect m1 [expr {$x - 0.105}] [expr {$level - 0.08}] [expr {$x + 0.105}] $via_level
    riser_via $x $via_level
    to_bus $channel $net $x [expr {$via_level - 0.15}]
    spare_gate $device bottom
}

# A dummy has gate, source and drain on one Metal1 plate, joined to the tap at level
# One small device of row small_n or small_p, drain up to the row's upper
# channel, source down to its lower one, gate contact on top.
proc biaslayout::small {row type w l nf high low gate {polycov 100}} {
    variable ${row}_y
    set device [next_mos $row $type $w $l $nf [set ${row}_y] $polycov]
    terminals $device ${row}_high $high ${row}_low $low
    gate $device top ${row}_high $gate
    return $device
}

proc biaslayout::dummy {device level} {
    dict with device {}
    set reach [expr {$pad + 0.08}]
    rect m1 [expr {[lindex $contacts 0] - 0.15}] [expr {min($y - $reach, $level)}] \
        [expr {[lindex $contacts end] + 0.15}] [expr {max($y + $reach, $level)}]
}

# TAPS, PINS AND UNIT ORDER

# Tap strip with its Metal1 carried to the spine of net, where a via stack lands.
# The diffusion stops short of the stack.
proc biaslayout::tap {kind x1 x2 y net} {
    variable spine_x
    variable spine_width
    variable spine_y
    set sx $spine_x($net)
    set half [expr {$spine_width($net) / 2.0}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set pieces [list $x1 $x2]
    if {$sx + $half + 1.0 > $x1 && $sx - $half - 1.0 < $x2} {
        set pieces [list $x1 [expr {$sx - $half - 1.0}] [expr {$sx + $half + 1.0}] $x2]
    }
    foreach {start end} $pieces {
        if {$end - $start < 1.0} continue
        rect $diffusion [expr {$start - 0.07}] [expr {$y - 0.22}] [expr {$end + 0.07}] [expr {$y + 0.22}]
        rect $contact $start [expr {$y - 0.15}] $end [expr {$y + 0.15}]
    }
    rect m1 [expr {min($x1, $sx - $half)}] [expr {$y - 0.15}] [expr {max($x2, $sx + $half)}] [expr {$y + 0.15}]
    vias 1 4 [expr {$sx - $half + 0.1}] [expr {$y - 0.1}] [expr {$sx + $half - 0.1}] [expr {$y + 0.1}]
    foreach layer {m2 m3} {
        rect $layer [expr {$sx - $half}] [expr {$y - 0.15}] [expr {$sx + $half}] [expr {$y + 0.15}]
    }
    lappend spine_y($net) $y
}

# Metal2 pin at the bottom edge, stacked up to the spine of its net
proc biaslayout::pin {net index} {
    variable spine_y
    set x [expr {2.0 + 5.0 * $index}]
    rect m2 $x 0 [expr {$x + 2.0}] 3.0
    label $net c m2
    port make [expr {$index + 1}]
    foreach layer {m3 m4} {
        rect $layer $x 1.8 [expr {$x + 2.0}] 2.8
    }
    foreach layer {via2 via3} {
        rect $layer [expr {$x + 0.1}] 1.9 [expr {$x + 1.9}] 2.7
    }
    lappend spine_y($net) 2.3
}

# Units of several devices spread evenly along a row
proc biaslayout::interleave {counts} {
    set total 0
    foreach {name count} $counts {
        incr total $count
        set placed($name) 0
    }
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set best_lag -1e9
        foreach {name count} $counts {
            if {$placed($name) >= $count} continue
            set lag [expr {($slot + 0.5) * $count / double($total) - $placed($name)}]
            if {$lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

# FLOORPLAN

namespace eval biaslayout {
    variable pitch 1.6              ;# unit pitch of the matched rows
    variable first_unit 3.0         ;# centre of the left dummy of each matched row

    # small NMOS row
    variable small_n_tap 3.9
    variable small_n_y 10.0
    # small PMOS row
    variable small_p_tap 23.5
    variable small_p_y 26.4
    # NMOS mirror row
    variable mirror_n_tap 36.3
    variable mirror_n_y 41.2
    # reference resistor
    variable resistor_y 47.3
    # PMOS mirror and switch rows
    variable pmos_bottom_tap 54.5
    variable switch_y 60.5
    variable mirror_p_y 68.5
    variable pmos_top_tap 73.8
    # MIM capacitor centre
    variable cap_x 88.2
    variable cap_y 26.0
}

proc biaslayout::floorplan {} {
    variable small_n_y
    variable small_p_y
    variable mirror_n_y
    variable switch_y
    variable mirror_p_y

    channel small_n_low [expr {$small_n_y - 2.5}] down {DRAIN2 VBP VBN KICK VSS}
    channel small_n_high [expr {$small_n_y + 3.0}] up \
        {INJECT SENSE KICK VBP VBN PDB ON2B ON1B ON0B TRIM2 TRIM1 TRIM0 PD VB1 VB4 GB}
    channel small_p_low [expr {$small_p_y - 1.8}] down {VDD}
    channel small_p_high [expr {$small_p_y + 2.0}] up \
        {KICK VBN PDB ON2B ON1B ON0B TRIM2 TRIM1 TRIM0 PD VBP GB}
    channel mirror_n_low [expr {$mirror_n_y - 3.2}] down {SOURCE2 VSS}
    channel mirror_n_high [expr {$mirror_n_y + 3.4}] up {VBN DRAIN2}
    channel switch_low [expr {$switch_y - 2.5}] down {VDD VSS ON2B ON1B ON0B}
    channel between [expr {$switch_y + 1.9}] up {REF1 REF2 BASE OUT4 LEG2 LEG1 LEG0}
    channel mirror_p_high [expr {$mirror_p_y + 2.4}] up {VBP VBN IB1 IB4}

    # Pin nets rise above their pins, and inner nets use the gaps between them
    set index 0
    foreach net {PD TRIM2 TRIM1 TRIM0 IB1 VB1 IB4 VB4 GB VDD VSS} {
        if {$net in {VDD VSS}} {
            spine $net [expr {3.0 + 5.0 * $index}] 2.0
        } else {
            spine $net [expr {3.0 + 5.0 * $index}]
        }
        incr index
    }
    set index 0
    foreach net {VBP VBN PDB KICK ON2B ON1B ON0B DRAIN2} {
        spine $net [expr {5.5 + 5.0 * $index}]
        incr index
    }
    spine SOURCE2 1.0
}

# BIAS GENERATOR

proc bias_gen {} {
    namespace upvar biaslayout pitch pitch first_unit first_unit \
        mirror_n_y mirror_n_y \
        mirror_n_tap mirror_n_tap resistor_y resistor_y switch_y switch_y \
        mirror_p_y mirror_p_y pmos_bottom_tap pmos_bottom_tap pmos_top_tap pmos_top_tap

    # PMOS MIRROR AND SOURCE SWITCHES
    # Every unit is 3 um wide. The switch units lie below the leg units in the same order.
    set unit_mirror {3 0.5}
    set unit_switch {3 0.13}
    set legs {
        XMP1 8  VBN XSR1 VSS  REF1
        XMP2 8  VBP XSR2 VSS  REF2
        XMB  16 IB1 XSB  VSS  BASE
        XM4  26 IB4 XS4  VSS  OUT4
        XML2 4  IB1 XSL2 ON2B LEG2
        XML1 2  IB1 XSL1 ON1B LEG1
        XML0 1  IB1 XSL0 ON0B LEG0
    }
    set counts {}
    foreach {name units drain switch_name switch_gate source} $legs {
        lappend counts $name $units
        set leg($name) [list $drain $switch_gate $source]
    }
    set order [concat DUMMY [biaslayout::interleave $counts] DUMMY]
    set offset [expr {0.44 + 0.255}]   ;# switch drain under the mirror source
    set x $first_unit
    set mirrors {}
    foreach name $order {
        set mirror [biaslayout::mos pmos {*}$unit_mirror 1 $x $mirror_p_y]
        set switch_unit [biaslayout::mos pmos {*}$unit_switch 1 [expr {$x + $offset}] $switch_y]
        if {$name eq "DUMMY"} {
            biaslayout::dummy $mirror $pmos_top_tap
            biaslayout::dummy $switch_unit $pmos_bottom_tap
        } else {
            lassign $leg($name) drain switch_gate source
            biaslayout::terminals $mirror mirror_p_high $drain between $source
            biaslayout::gate_riser $mirror mirror_p_high VBP
            biaslayout::terminals $switch_unit between $source switch_low VDD
            biaslayout::gate $switch_unit bottom switch_low $switch_gate
            lappend mirrors $mirror
        }
        set x [expr {$x + $pitch}]
    }
    biaslayout::gate_strip [lindex $mirrors 0] [lindex $mirrors end]
    set pmos_right [expr {$x - $pitch + $offset + 1.0}]
    biaslayout::tap n 1.0 $pmos_right $pmos_bottom_tap VDD
    biaslayout::tap n 1.0 $pmos_right $pmos_top_tap VDD
    core::rect nwell 0 [expr {$pmos_bottom_tap - 0.5}] [expr {$pmos_right + 0.5}] [expr {$pmos_top_tap + 0.5}]

    # NMOS MIRROR, COMMON CENTROID
    set unit_nmos {5 0.5}
    set half [biaslayout::interleave {XMN1 2 XMN2 16}]
    set order [concat DUMMY $half [lreverse $half] DUMMY]
    set x $first_unit
    set units {}
    foreach name $order {
        set unit [biaslayout::mos nmos {*}$unit_nmos 1 $x $mirror_n_y]
        switch $name {
            DUMMY {biaslayout::dummy $unit $mirror_n_tap}
            XMN1 {biaslayout::terminals $unit mirror_n_high VBN mirror_n_low VSS}
            XMN2 {biaslayout::terminals $unit mirror_n_high DRAIN2 mirror_n_low SOURCE2}
        }
        if {$name ne "DUMMY"} {
            biaslayout::gate_riser $unit mirror_n_high VBN
            lappend units $unit
        }
        set x [expr {$x + $pitch}]
    }
    biaslayout::gate_strip [lindex $units 0] [lindex $units end]
    biaslayout::tap p 1.0 [expr {$x - $pitch + 1.0}] $mirror_n_tap VSS

    # REFERENCE RESISTOR
    # Four rsil bars side by side, in series SOURCE2, RES1, RES2, RES3, VSS.
    set bar [biaslayout::generated bias_pd_rsil_1_63p45 rsil {w 1 l 63.45 bar 0 guard 0 doports 0}]
    set centre 35.0
    set end 31.925                      ;# bar centre to contact centre
    set left [expr {$centre - $end}]
    set right [expr {$centre + $end}]
    for {set k 0} {$k < 4} {incr k} {
        set level($k) [expr {$resistor_y + 2.0 * $k}]
        core::put $bar $centre $level($k) 90
    }
    foreach {from to side} [list 0 1 $right 1 2 $left 2 3 $right] {
        core::rect m2 [expr {$side - 0.145}] $level($from) [expr {$side + 0.145}] $level($to)
    }
    core::vias 2 3 [expr {$left - 0.1}] [expr {$level(0) - 0.1}] [expr {$left + 0.1}] [expr {$level(0) + 0.1}]
    biaslayout::to_spine SOURCE2 $left $level(0)
    core::vias 2 3 [expr {$left - 0.1}] [expr {$level(3) - 0.1}] [expr {$left + 0.1}] [expr {$level(3) + 0.1}]
    biaslayout::to_spine VSS $left $level(3)

    # SMALL NMOS: DRAIN SWITCH, START-UP, TRIM INVERTERS
    biaslayout::small small_n nmos 4 0.13 4 VBP DRAIN2 PDB                   ;# XSN2
    biaslayout::small small_n nmos 1 0.13 1 INJECT VBP KICK                  ;# XMS1
    biaslayout::small small_n nmos 1 0.13 1 INJECT VBN PDB                   ;# XMS2
    biaslayout::small small_n nmos 2 0.5 1 SENSE KICK VBN                    ;# XMS3
    biaslayout::small small_n nmos 1 0.13 1 SENSE VSS PDB                    ;# XMS6
    foreach bit {2 1 0} {
        biaslayout::small small_n nmos 0.3 0.13 1 ON${bit}B VSS TRIM$bit     ;# XIN2, XIN1, XIN0
    }

    # SMALL PMOS: START-UP PULL-UPS, TRIM INVERTERS
    # XMS4 gets a half-length gate contact: at full length the generator puts
    # its Metal1 0.15 um from the dogbone source and drain contacts (M1.b).
    biaslayout::small small_p pmos 0.15 20 1 KICK VDD VBN 50                 ;# XMS4
    biaslayout::small small_p pmos 0.5 0.13 1 KICK VDD PDB                   ;# XMS5
    foreach bit {2 1 0} {
        biaslayout::small small_p pmos 0.5 0.13 1 ON${bit}B VDD TRIM$bit     ;# XIP2, XIP1, XIP0
    }
}

# POWER-DOWN CONTROL

proc pd_ctrl {} {
    namespace upvar biaslayout bus_y bus_y bus_x bus_x cap_x cap_x cap_y cap_y

    # SMALL NMOS: PD INVERTER AND CLAMPS
    biaslayout::small small_n nmos 0.5 0.13 1 PDB VSS PD                     ;# XIN
    biaslayout::small small_n nmos 1 0.13 1 VBN VSS PD                       ;# XCLN
    foreach net {VB1 VB4 GB} {
        biaslayout::small small_n nmos 2 0.13 1 $net VSS PD                  ;# XCL1, XCL4, XCLG
    }

    # SMALL PMOS: PD INVERTER, VBP CLAMP, GB HEADER
    biaslayout::small small_p pmos 1 0.13 1 PDB VDD PD                       ;# XIP
    biaslayout::small small_p pmos 1 0.13 1 VBP VDD PDB                      ;# XCLP
    biaslayout::small small_p pmos 2 0.2 10 GB VDD PD                        ;# XH

    # GATE RETURN CAPACITOR
    # The top plate (GB) is reached on TopMetal1 from a via stack on the GB bus
    # left of the plate. The bottom plate (VSS) lands on the Metal4 VSS strap.
    set cap [biaslayout::generated bias_pd_cap_cmim_40 cap_cmim {w 40 l 40 doports 0}]
    core::put $cap $cap_x $cap_y
    set plate [expr {$cap_x - 20.6}]
    set level $bus_y(small_n_high,GB)
    set x [expr {$plate - 8.0}]
    lappend bus_x(small_n_high,GB) $x
    core::vias 3 4 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    core::rect m4 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
    core::vias 4 5 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    core::rect m5 [expr {$x - 0.5}] [expr {$level - 0.5}] [expr {$x + 0.5}] [expr {$level + 0.5}]
    core::rect via5 [expr {$x - 0.31}] [expr {$level - 0.31}] [expr {$x + 0.31}] [expr {$level + 0.31}]
    core::rect m6 [expr {$x - 1.0}] [expr {$level - 1.0}] [expr {$plate + 3.0}] [expr {$level + 1.0}]

    core::rect m5 [expr {$plate + 0.4}] 3.2 [expr {$plate + 40.8}] [expr {$cap_y - 19.0}]
    core::vias 4 5 [expr {$cap_x - 19.0}] 3.6 [expr {$cap_x + 19.0}] 4.6
    core::rect m4 52.0 3.0 [expr {$plate + 41.2}] 5.2
}

# MACRO CELL

# Builds the cell bias_pd and returns its bounding box in um. The cell that
# was being edited is loaded again at the end.
proc bias_pd {} {
    namespace upvar biaslayout top top cursor cursor bus_y bus_y bus_x bus_x \
        spine_x spine_x spine_width spine_width spine_y spine_y \
        small_n_tap small_n_tap small_p_tap small_p_tap small_p_y small_p_y
    set caller [cellname list self]
    array unset bus_y
    array unset bus_x
    array unset spine_x
    array unset spine_width
    array unset spine_y
    set cursor(small_n) 2.0
    set cursor(small_p) 2.0

    load $top
    biaslayout::floorplan
    bias_gen
    pd_ctrl

    # SMALL ROW TAPS AND WELL
    biaslayout::tap p 1.0 [expr {$cursor(small_n) - 0.5}] $small_n_tap VSS
    biaslayout::tap n 1.0 [expr {$cursor(small_p) - 0.5}] $small_p_tap VDD
    core::rect nwell 0.5 [expr {$small_p_tap - 0.5}] $cursor(small_p) [expr {$small_p_y + 2.0}]

    # PINS
    set index 0
    foreach net {PD TRIM2 TRIM1 TRIM0 IB1 VB1 IB4 VB4 GB VDD VSS} {
        biaslayout::pin $net $index
        incr index
    }

    biaslayout::finish_buses
    biaslayout::finish_spines

    select top cell
    set saved_units [units]
    units microns
    set bounds [box values]
    units {*}$saved_units
    select clear
    if {$caller ne $top && ![string match (*) $caller]} {
        load $caller
    }
    return $bounds
}

# RF BLOCKS AND TOP CELL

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
    variable c1_left 37.6          ;# clear of M1r's VSS riser
    variable cf_room 32            ;# side of the largest Cf
    variable cout_left 265.0       ;# right of M4 and M4r at 256 um
    variable bias_origin {220.1 157}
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
    rect m6 $at(vdd) [lindex $vdd_strap 0] 340 [lindex $vdd_strap 1]
    rect m6 $at(vdd) 0 [+ $at(vdd) 3.0] [lindex $vdd_strap 1]

    # BIAS TRACKS
    # bias_pd pins: PD TRIM2 TRIM1 TRIM0 IB1 VB1 IB4 VB4 GB VDD VSS, 5 um apart.
    # Each output drops on Metal3 to its track, which runs on Metal2 to the
    # Metal3 risers of the RF blocks.
    foreach net {IB1 VB1 IB4 VB4 GB} index {4 5 6 7 8} start [list 24.5 2.0 $at(ib4) $at(vb4) $at(gb)] {
        set x [+ $bx 2.5 [* 5 $index]]
        rect m3 $x [dict get $track $net] [+ $x 1] [+ $by 1]
        vias 2 3 $x $by [+ $x 1] [+ $by 1]
        track_via $net $x
        rect m2 $start [dict get $track $net] [+ $x 1] [track_top $net]
    }
    track_via IB1 24.5
    track_via VB1 2.0
    track_via IB4 $at(ib4)
    track_via VB4 $at(vb4)
    track_via VB4 228.5
    track_via GB $at(gb) 0.8
    track_via GB $at(rb)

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
    pin CGD m6 $at(cgd) 0 [+ $at(cgd) 3.6] 1.8
    pin G2IN m5 $at(g2in) 0 [+ $at(g2in) 2.0] 1.8
    pin MID m6 $at(mid) 0 [+ $at(mid) 3.0] 1.8
    pin CSD m5 $at(csd) 0 [+ $at(csd) 4.0] 1.8
    pin BUFIN m5 $at(bufin) 0 [+ $at(bufin) 2.0] 1.8
    pin RFOUT m6 $at(rfout) 0 [+ $at(rfout) 3.5] 1.8
    pin VDD m6 $at(vdd) 0 [+ $at(vdd) 3.0] 1.8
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

# WELL LIST
# The benches add the kit's isolbox at these sizes, because Magic extracts no
# junction for an isolated p-well. The size is that of the nBuLay box, whose
# inner 1.05 um a side the isolbox model takes as the NWell ring.
proc core::write_wells {path} {
    variable wells
    set file [open $path w]
    puts $file "# block instance net w_um l_um, written by layout/lna_core.tcl"
    foreach well $wells {
        puts $file $well
    }
    close $file
}

core::lna_core
core::write_gds build/layout/lna_core.gds
core::write_wells build/layout/lna_core.wells
quit -noprompt
