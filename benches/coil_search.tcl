#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

namespace eval coils {
    # Values in nH, each at most 5 nH. The core stays as drawn.
    variable grid {
        lin {3.0 4.0 5.0}
        lcg {3.5 4.0 4.5 5.0}
        lpk {1.5 2.0 2.5 3.0 3.5}
        lcs {1.5 2.0 2.5 3.0 3.5}
    }
    variable instances {lin xlin lcg xlcg lpk xlpk lcs xlcs}
    variable w0 3.6003e10       ;# as circuits/coil.spice
    variable centre 13.0        ;# the stretch window, 13 +/- 1.8 dB
    variable code [expr {$::argc > 0 ? [lindex $::argv 0] : 0}]
}

# Every element of one coil instance follows its inductance, as the coil model does.
proc coils::alter_lines {instance nh} {
    variable w0
    set henry [expr {$nh * 1e-9}]
    set path xlna.$instance
    return [list "alter l.$path.l1 = $henry" \
        "alter r.$path.r1 = [expr {$henry * $w0 / 20.0}]" \
        "alter r.$path.r2 = [expr {20.0 * $henry * $w0}]" \
        "alter c.$path.c1 = [expr {12e-15 * $nh}]" \
        "alter c.$path.c2 = [expr {12e-15 * $nh}]"]
}

proc coils::candidates {} {
    variable grid
    set sets {}
    foreach lin [dict get $grid lin] {
        foreach lcg [dict get $grid lcg] {
            foreach lpk [dict get $grid lpk] {
                foreach lcs [dict get $grid lcs] {
                    lappend sets [list $lin $lcg $lpk $lcs]
                }
            }
        }
    }
    return $sets
}

proc run_search {} {
    set corner [bench::corner]
    set dir [dict get $corner dir]
    bench::open_log [file join $dir coil_search.log]
    bench::note "corner [dict get $corner corner], [dict get $corner vdd] V, [dict get $corner temp] C, code $coils::code"

    # ONE SWEEP A CANDIDATE
    set candidates [coils::candidates]
    set control [list [bench::trim_lines $coils::code [dict get $corner vdd]] [bench::port_lines]]
    set outputs {}
    set index 0
    foreach values $candidates {
        foreach {label instance} $coils::instances nh $values {
            lappend control {*}[coils::alter_lines $instance $nh]
        }
        lappend control "sp lin 76 3.1e9 10.6e9 0" "wrdata candidate_$index.txt s_1_1 s_2_1"
        lappend outputs candidate_$index.txt
        incr index
    }
    bench::simulate $corner coils [bench::deck $corner "* keawideband coil search" [join $control \n]] $outputs

    # RANKING
    # The distance from the stretch window's centre to the farther of the
    # band's highest and lowest S21; 1.8 dB or less meets both stretch rows.
    set rows {}
    set index 0
    foreach values $candidates {
        set sparameters [rf::read_sparameters [file join $dir candidate_$index.txt] {s_1_1 s_2_1}]
        set gain [rf::band_gain $sparameters 3.1e9 10.6e9]
        set s11 {}
        foreach value [dict get $sparameters s_1_1] {
            lappend s11 [rf::db20 $value]
        }
        set low [dict get $gain s21_min_db]
        set high [dict get $gain s21_max_db]
        set spread [expr {max($high - $coils::centre, $coils::centre - $low)}]
        lappend rows [list {*}$values $low $high [rf::highest $s11] $spread]
        incr index
    }

    set ranked [lsort -real -index 7 $rows]
    set table [open [file join $dir coil_search.txt] w]
    puts $table "# lin_nh lcg_nh lpk_nh lcs_nh s21_min_db s21_max_db s11_max_db distance_db, best first"
    foreach row $ranked {
        puts $table [format "%.2f %.2f %.2f %.2f %.3f %.3f %.3f %.3f" {*}$row]
    }
    close $table

    set best [lindex $ranked 0]
    bench::note "[llength $rows] candidates, table in coil_search.txt"
    foreach name {lin_nh lcg_nh lpk_nh lcs_nh s21_min_db s21_max_db s11_max_db distance_db} value $best {
        bench::figure best_$name %.3f $value
    }
}

if {[catch run_search message]} {
    bench::fail $message
}
