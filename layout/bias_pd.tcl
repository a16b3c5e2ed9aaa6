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

# Buses of a channel at a 0.6 um pitch, starting next to y. Nets grouped in
# braces share one level, which finish_buses refuses if their buses overlap.
# Returns the far edge.
proc biaslayout::channel {name y direction nets} {
    variable bus_y
    set step [expr {$direction eq "up" ? 0.6 : -0.6}]
    set level [expr {$y + $step / 2.0}]
    foreach group $nets {
        foreach net $group {
            set bus_y($name,$net) $level
        }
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
    variable spine_width
    foreach key [lsort [array names bus_y]] {
        lassign [split $key ,] channel net
        if {![info exists bus_x($key)]} {
            error "bus $net of channel $channel has no connection"
        }
        set xs [lsort -real $bus_x($key)]
        set level $bus_y($key)
        set left [lindex $xs 0]
        set right [lindex $xs end]
        if {[info exists spine_x($net)]} {
            to_spine $net $left $level
            to_spine $net $right $level
            set half [expr {$spine_width($net) / 2.0}]
            set left [expr {min($left, $spine_x($net) - $half)}]
            set right [expr {max($right, $spine_x($net) + $half)}]
        } elseif {[llength $xs] < 2} {
            error "net $net of channel $channel has one connection and no spine"
        }
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$level - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$level + 0.15}]

        # Shared levels keep 0.5 um between their buses
        set from [expr {$left - 0.25}]
        set to [expr {$right + 0.25}]
        lappend span($channel,$level)
        foreach {other start end} $span($channel,$level) {
            if {$from < $end + 0.5 && $to > $start - 0.5} {
                error "buses $other and $net overlap on channel $channel"
            }
        }
        lappend span($channel,$level) $net $from $to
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
    variable pins {PD TRIM2 TRIM1 TRIM0 IB1 VB1 IB4 VB4 GB VDD VSS LP}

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
    variable switch_y 61.1
    variable mirror_p_y 70.3
    variable pmos_top_tap 75.6
    # MIM capacitor centre
    variable cap_x 88.2
    variable cap_y 26.0
}

proc biaslayout::floorplan {} {
    variable pins
    variable small_n_y
    variable small_p_y
    variable mirror_n_y
    variable switch_y
    variable mirror_p_y

    channel small_n_low [expr {$small_n_y - 2.5}] down {DRAIN2 VBP VBN KICK VSS}
    # The range buffer stands at the right end of the small rows, so its
    # nets share the levels of nets that end on the left.
    channel small_n_high [expr {$small_n_y + 3.0}] up \
        {{INJECT LP} {SENSE LPB} {KICK LPS} VBP VBN PDB ON2B ON1B ON0B TRIM2 TRIM1 TRIM0 PD VB1 VB4 GB}
    channel small_p_low [expr {$small_p_y - 1.8}] down {VDD}
    channel small_p_high [expr {$small_p_y + 2.0}] up \
        {{KICK LP} {VBN LPB} {PDB LPS} ON2B ON1B ON0B TRIM2 TRIM1 TRIM0 PD VBP GB}
    channel mirror_n_low [expr {$mirror_n_y - 3.2}] down {SOURCE2 VSS}
    channel mirror_n_high [expr {$mirror_n_y + 3.4}] up {VBN DRAIN2}
    channel switch_low [expr {$switch_y - 2.5}] down {VDD VSS ON2B ON1B ON0B LPS}
    channel between [expr {$switch_y + 1.9}] up {REF1 REF2 BASE BASEF OUT4 OUT4F LEG2 LEG1 LEG0}
    channel mirror_p_high [expr {$mirror_p_y + 2.4}] up {VBP VBN IB1 IB4}

    # Pin nets rise above their pins, and inner nets use the gaps between them
    set index 0
    foreach net $pins {
        if {$net in {VDD VSS}} {
            spine $net [expr {3.0 + 5.0 * $index}] 2.0
        } else {
            spine $net [expr {3.0 + 5.0 * $index}]
        }
        incr index
    }
    set index 0
    foreach net {VBP VBN PDB KICK ON2B ON1B ON0B DRAIN2 LPB LPS} {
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
        XMB  10 IB1 XSB  VSS  BASE
        XMBF 6  IB1 XSBF LPS  BASEF
        XM4  9  IB4 XS4  VSS  OUT4
        XM4F 17 IB4 XS4F LPS  OUT4F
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
    namespace upvar biaslayout bus_y bus_y bus_x bus_x cap_x cap_x cap_y cap_y spine_x spine_x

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
    # left of the plate. The bottom plate (VSS) runs on Metal5 to the VSS
    # spine, over the LP spine.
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

    set x $spine_x(VSS)
    core::rect m5 [expr {$x - 1.0}] 3.2 [expr {$plate + 40.8}] [expr {$cap_y - 19.0}]
    core::vias 4 5 [expr {$x - 0.9}] 3.6 [expr {$x + 0.9}] 4.6
}

# RANGE BUFFER
# Part of bias_gen, drawn after pd_ctrl at the right end of the small rows

proc range_buffer {} {
    biaslayout::small small_n nmos 0.3 0.13 1 LPB VSS LP                     ;# XINL
    biaslayout::small small_n nmos 0.5 0.13 1 LPS VSS LPB                    ;# XINS
    biaslayout::small small_p pmos 0.5 0.13 1 LPB VDD LP                     ;# XIPL
    biaslayout::small small_p pmos 1 0.13 1 LPS VDD LPB                      ;# XIPS
}

# MACRO CELL

# Builds the cell bias_pd and returns its bounding box in um. The cell that
# was being edited is loaded again at the end.
proc bias_pd {} {
    namespace upvar biaslayout top top cursor cursor bus_y bus_y bus_x bus_x \
        spine_x spine_x spine_width spine_width spine_y spine_y \
        small_n_tap small_n_tap small_p_tap small_p_tap small_p_y small_p_y pins pins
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
    range_buffer

    # SMALL ROW TAPS AND WELL
    biaslayout::tap p 1.0 [expr {$cursor(small_n) - 0.5}] $small_n_tap VSS
    biaslayout::tap n 1.0 [expr {$cursor(small_p) - 0.5}] $small_p_tap VDD
    core::rect nwell 0.5 [expr {$small_p_tap - 0.5}] $cursor(small_p) [expr {$small_p_y + 2.0}]

    # PINS
    set index 0
    foreach net $pins {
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
