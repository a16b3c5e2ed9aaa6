set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Magic goes on to its prompt after an error in a script and then leaves with
# status 0, so a failed step prints its trace and leaves with status 1 here.
foreach script {primitives bias_pd rf_row} {
    if {[catch {source layout/$script.tcl}]} {
        puts stderr $::errorInfo
        exit 1
    }
}

namespace eval core {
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
    variable bias_origin {220.1 156.1}
}

# PINS
# Direction and use of each port in the LEF view. The coil pins are inout.
namespace eval core {
    variable pin_kind [dict create RFIN {input analog} RFOUT {output analog} \
        VDD {inout power} VSS {inout ground} PD {input signal} TRIM2 {input signal} \
        TRIM1 {input signal} TRIM0 {input signal} LP {input signal}]
}

proc core::pin {name layer x1 y1 x2 y2} {
    variable pin_kind
    lassign {inout analog} class use
    if {[dict exists $pin_kind $name]} {
        lassign [dict get $pin_kind $name] class use
    }
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    port class $class
    port use $use
    select clear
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
    # bias_pd pins: PD TRIM2 TRIM1 TRIM0 IB1 VB1 IB4 VB4 GB VDD VSS LP, 5 um apart.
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
    # The control pins leave bias_pd on Metal2 and step up the right edge in
    # the order of its pins, so that no two of them cross.
    foreach name {PD TRIM2 TRIM1 TRIM0 LP} row {0 1 2 3 4} {
        set x [+ $bx 2 [* 5 [lsearch $biaslayout::pins $name]]]
        set y [+ 144.0 [* 1.6 $row]]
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

# LEF
# Every port is written as a pin with the whole of its net, and the other
# shapes as obstructions.
proc core::write_lef {path} {
    load lna_core
    select top cell
    lef write $path
    select clear
}

# BUILD
# The old views are removed first, so that a failed build leaves none behind.
proc core::build {} {
    file delete build/layout/lna_core.gds build/layout/lna_core.wells build/layout/lna_core.lef
    lna_core
    write_gds build/layout/lna_core.gds
    write_wells build/layout/lna_core.wells
    write_lef build/layout/lna_core.lef
}

if {[catch {core::build}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
