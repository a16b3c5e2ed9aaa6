#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib compression.tcl]

namespace eval p1db {
    variable frequency 6e9
    variable small_dbm -40.0
    variable low_dbm -36.0
    variable high_dbm 4.0
    variable runs 8
    # The gate networks have a time constant of at most 6 ns, so the window
    # opens at 24 ns, four of them after the tone starts, and holds 36 cycles.
    variable stop 30e-9
    variable window_start 24e-9
    variable save_start 23e-9
    variable max_step 1.6667e-12
    variable count 0
}

# One transient at one input level, in its own ngspice process on the same
# circuit text, so the mismatch sample stays the same.
proc p1db::measure {corner code gains dbm} {
    variable frequency
    variable stop
    variable window_start
    variable save_start
    variable max_step
    variable count
    incr count
    set emf [compression::emf_peak $dbm]
    set name tran_$count
    set control [list [bench::trim_lines $code [dict get $corner vdd]] [bench::port_lines] \
        "sp lin 76 3.1e9 10.6e9 0" "wrdata ${name}_sp.txt s_2_1" \
        [bench::source_lines] "alter @vsource\[sin\] = \[ 0 $emf $frequency \]" \
        "option method = gear reltol = 1e-4" "save v(rfout)" \
        "tran 1p $stop $save_start $max_step" "wrdata $name.txt v(rfout)"]
    bench::simulate $corner $name [bench::deck $corner "* keawideband p1db testbench" [join $control \n]] \
        [list ${name}_sp.txt $name.txt]

    set dir [dict get $corner dir]
    set sparameters [rf::read_sparameters [file join $dir ${name}_sp.txt] s_2_1]
    bench::check_same_sample $gains $code $sparameters
    if {$count == 1} {
        bench::note [format "S21 at 6 GHz from .sp %.4f dB" \
            [rf::db20 [rf::spot [dict get $sparameters s_2_1] [dict get $sparameters frequency] $frequency]]]
    }
    set gain [compression::transient_gain [file join $dir $name.txt] v(rfout) $frequency $window_start $stop $emf]
    bench::note [format "run %d: %.3f dBm in, EMF %.5f V peak, S21 at 6 GHz %.4f dB" $count $dbm $emf $gain]
    return $gain
}

proc run_p1db {} {
    set corner [bench::corner]
    set dir [dict get $corner dir]
    bench::open_log [file join $dir p1db.log]
    bench::note "corner [dict get $corner corner], [dict get $corner vdd] V, [dict get $corner temp] C, seed '[dict get $corner seed]'"

    # TRIM SEARCH
    set pick [dict get [bench::search $corner 0] corner]
    set code [dict get $pick code]
    set gains [dict get $pick gains]

    # SMALL SIGNAL AND BISECTION
    set result [compression::search [list p1db::measure $corner $code $gains] \
        $p1db::small_dbm $p1db::low_dbm $p1db::high_dbm $p1db::runs]
    bench::note [format "small-signal S21 at 6 GHz %.4f dB from the transient" [dict get $result small_gain_db]]
    foreach point [dict get $result points] {
        bench::note [format "%.3f dBm: %.4f dB, compression %.4f dB" {*}$point]
    }
    if {![dict get $result bracketed]} {
        bench::note [format "the 1 dB point is not bracketed in %.1f to %.1f dBm: the search ran into the %s end, and %.1f dBm is printed" \
            $p1db::low_dbm $p1db::high_dbm [dict get $result reached] [dict get $result ip1db_dbm]]
    }
    if {![dict get $pick met]} {
        bench::note "no code meets 9 dB at this corner, so code $code (the highest gain) is used"
    }

    # FIGURES
    bench::figure code %d $code
    bench::figure ip1db_dbm %.3f [dict get $result ip1db_dbm]
}

if {[catch run_p1db message]} {
    bench::fail $message
}
