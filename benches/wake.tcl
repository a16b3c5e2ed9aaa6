#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib wake.tcl]

proc run_wake {} {
    set corner [bench::corner]
    bench::open_log [file join [dict get $corner dir] wake.log]
    bench::note "corner [dict get $corner corner], [dict get $corner vdd] V, [dict get $corner temp] C, seed '[dict get $corner seed]'"

    foreach {name value} [wake::measure $corner] {
        bench::figure $name [expr {$name eq "wake_end_error_pct" ? "%.4f" : "%.3f"}] $value
    }
}

if {[catch run_wake message]} {
    bench::fail $message
}
