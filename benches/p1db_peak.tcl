#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib tone.tcl]

namespace eval peak {
    variable low_dbm -44.0
    variable high_dbm -12.0
    variable runs 6
    # The CG tank rings near 3.8 GHz for about 10 ns after the tone starts, so
    # the window opens at 13 ns, as in iip3.tcl, and holds about 5 ns.
    variable window_start 13e-9
    variable window_length 5e-9
    # A tone 40 dB under compression must give the .sp gain within 0.1 dB
    # before the window is trusted.
    variable check_dbm -46.0
    variable check_db 0.1
}

proc peak::run {} {
    variable low_dbm
    variable high_dbm
    variable runs
    variable window_start
    variable window_length
    variable check_dbm
    variable check_db

    set corner [bench::begin p1db_peak]
    set dir [dict get $corner dir]

    # TRIM SEARCH
    set pick [bench::corner_pick $corner]
    set code [dict get $pick code]
    set gains [dict get $pick gains]

    # GAIN PEAK
    # From the search's own .sp sweep at the picked code.
    set sparameters [rf::read_sparameters [file join $dir search_corner_$code.txt] s_2_1]
    set peak [rf::peak $sparameters 3.1e9 10.6e9]
    set frequency [dict get $peak frequency]
    set small_gain [dict get $peak s21_db]
    bench::note [format "code %d: highest S21 from 3.1 to 10.6 GHz %.4f dB at %.4g GHz" \
        $code $small_gain [expr {$frequency / 1e9}]]
    set window [tone::cycles_window $frequency $window_start $window_length]
    bench::note [format "window %.4g to %.4g ns, %d cycles, maximum step %.4g ps" \
        [expr {$window_start * 1e9}] [expr {[dict get $window stop] * 1e9}] \
        [expr {round(([dict get $window stop] - $window_start) * $frequency)}] [expr {[dict get $window max_step] * 1e12}]]

    # SMALL-SIGNAL CHECK
    set check_gain [tone::gain $corner $code $gains $window $check_dbm]
    set offset [expr {$check_gain - $small_gain}]
    bench::note [format "check: %.1f dBm gives %.4f dB against %.4f dB from .sp, %+.4f dB" \
        $check_dbm $check_gain $small_gain $offset]
    if {abs($offset) > $check_db} {
        error [format "the window is not trusted: at %.1f dBm the tone gives %.4f dB and .sp %.4f dB, more than %.2f dB apart" \
            $check_dbm $check_gain $small_gain $check_db]
    }

    # BISECTION
    set result [compression::search [list tone::gain $corner $code $gains $window] $small_gain $low_dbm $high_dbm $runs]
    foreach point [dict get $result points] {
        bench::note [format "code %d, %.3f dBm: %.4f dB, compression %.4f dB" $code {*}$point]
    }
    if {![dict get $result bracketed]} {
        bench::note [format "code %d: the 1 dB point is not bracketed in %.1f to %.1f dBm: the search ran into the %s end, and %.1f dBm is printed" \
            $code $low_dbm $high_dbm [dict get $result reached] [dict get $result ip1db_dbm]]
    }
    bench::note [format "code %d: input P-1dB %.3f dBm at %.4g GHz" $code [dict get $result ip1db_dbm] \
        [expr {$frequency / 1e9}]]

    # FIGURES
    bench::figure code %d $code
    bench::figure peak_ghz %.2f [expr {$frequency / 1e9}]
    bench::figure s21_peak_db %.3f $small_gain
    bench::figure check_offset_db %.4f [expr {abs($offset)}]
    bench::figure ip1db_dbm %.3f [dict get $result ip1db_dbm]
}

if {[catch peak::run message]} {
    bench::fail $message
}
