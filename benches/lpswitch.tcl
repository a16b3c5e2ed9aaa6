#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib lpswitch.tcl]

proc run_lpswitch {} {
    set corner [bench::begin lpswitch]
    foreach {name value} [lpswitch::measure $corner] {
        bench::figure $name [expr {[string match *_pct $name] ? "%.4f" : "%.3f"}] $value
    }
}

# The bench runs both ranges itself.
if {[llength $argv]} {
    bench::fail "usage: lpswitch.tcl"
}
if {[catch run_lpswitch message]} {
    bench::fail $message
}
