#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib wake.tcl]

proc run_wake {} {
    set corner [bench::begin wake]
    foreach {name value} [wake::measure $corner] {
        bench::figure $name [expr {$name eq "wake_end_error_pct" ? "%.4f" : "%.3f"}] $value
    }
}

if {[catch {bench::take_range $argv} message]} {
    bench::fail $message
}
if {[catch run_wake message]} {
    bench::fail $message
}
