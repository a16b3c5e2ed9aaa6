#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib tone.tcl]

namespace eval p1db {
    variable low_dbm -36.0
    variable high_dbm 4.0
    variable runs 6             ;# transients for each code, about 8 times dearer once extracted
}

# SMALL SIGNAL
# S21 at 6 GHz from .sp at each listed code, in one ngspice process.
proc p1db::small_signal {corner gains codes} {
    set control {}
    set outputs {}
    foreach code $codes {
        lappend control [bench::trim_lines $code [dict get $corner vdd]] [bench::port_lines] \
            "sp lin 76 3.1e9 10.6e9 0" "wrdata small_$code.txt s_2_1"
        lappend outputs small_$code.txt
    }
    bench::simulate $corner small [bench::deck $corner "* keawideband p1db small signal" [join $control \n]] $outputs

    set result [dict create]
    foreach code $codes {
        set sparameters [rf::read_sparameters [file join [dict get $corner dir] small_$code.txt] s_2_1]
        bench::check_same_sample $gains $code $sparameters
        set gain [rf::db20 [rf::spot [dict get $sparameters s_2_1] [dict get $sparameters frequency] $tone::frequency]]
        bench::note [format "code %d: S21 at 6 GHz from .sp %.4f dB" $code $gain]
        dict set result $code $gain
    }
    return $result
}

proc p1db::bisect {corner code gains small_gain} {
    variable low_dbm
    variable high_dbm
    variable runs
    set result [compression::search [list tone::gain $corner $code $gains [tone::window]] $small_gain $low_dbm $high_dbm $runs]
    foreach point [dict get $result points] {
        bench::note [format "code %d, %.3f dBm: %.4f dB, compression %.4f dB" $code {*}$point]
    }
    if {![dict get $result bracketed]} {
        bench::note [format "code %d: the 1 dB point is not bracketed in %.1f to %.1f dBm: the search ran into the %s end, and %.1f dBm is printed" \
            $code $low_dbm $high_dbm [dict get $result reached] [dict get $result ip1db_dbm]]
    }
    bench::note [format "code %d: input P-1dB %.3f dBm" $code [dict get $result ip1db_dbm]]
    return [dict get $result ip1db_dbm]
}

proc run_p1db {} {
    bench::take_range $::argv
    set corner [bench::begin p1db]

    # TRIM SEARCH
    # Both codes run at the corner's own supply and temperature.
    set search [bench::search $corner 1]
    set pick [dict get $search corner]
    set code [dict get $pick code]
    set code_fixed [dict get $search insertion code]
    set gains [dict get $pick gains]
    if {![dict get $pick met]} {
        bench::note "no code meets [format %g [bench::gain_row]] dB at this corner, so code $code (the highest gain) is used"
    }

    # SMALL SIGNAL AND BISECTION
    set small [p1db::small_signal $corner $gains [lsort -unique -integer [list $code $code_fixed]]]
    set ip1db [p1db::bisect $corner $code $gains [dict get $small $code]]
    if {$code_fixed == $code} {
        set ip1db_fixed $ip1db
        bench::note "the code kept from trim insertion is the picked code, so no further runs"
    } else {
        set ip1db_fixed [p1db::bisect $corner $code_fixed $gains [dict get $small $code_fixed]]
    }

    # FIGURES
    bench::figure code %d $code
    bench::figure ip1db_dbm %.3f $ip1db
    bench::figure code_fixed %d $code_fixed
    bench::figure ip1db_fixed_dbm %.3f $ip1db_fixed
}

if {[catch run_p1db message]} {
    bench::fail $message
}
