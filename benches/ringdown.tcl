#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib ringdown.tcl]

namespace eval ringdown_bench {
    variable code 7                 ;# highest gm and gain
    variable emf 0.01               ;# V step of the source EMF, small signal
    variable delay 0.1e-9
    variable rise 5e-12
    variable stop 11e-9
    variable max_step 2e-12
}

# STEP SOURCE
# The step source goes in series with the sine source, which stays at zero.
proc ringdown_bench::add_step {text} {
    variable emf
    variable delay
    variable rise
    set pattern {(?n)^Vsource source 0 (.*)$}
    set count [regexp -all $pattern $text]
    if {$count != 1} {
        error "the deck has $count lines \"Vsource source 0 ...\", not one"
    }
    set step [format "Vstep step 0 dc 0 pwl(0 0 %.6g 0 %.6g %.6g)" $delay [expr {$delay + $rise}] $emf]
    regsub $pattern $text "Vsource source step \\1\n$step" text
    return $text
}

proc ringdown_bench::run {} {
    variable code
    variable emf
    variable delay
    variable rise
    variable stop
    variable max_step

    bench::take_range $::argv
    set corner [bench::begin ringdown]
    set dir [dict get $corner dir]

    # TRANSIENT
    set control [list [bench::trim_lines $code [dict get $corner vdd]] [bench::source_lines] \
        "option method = gear reltol = 1e-4" "save v(rfout)" \
        "tran 1p $stop 0 $max_step" "wrdata step.txt v(rfout)"]
    set text [bench::deck $corner "* keawideband ring-down testbench" [join $control \n]]
    bench::simulate $corner step [add_step $text] {step.txt}
    bench::note [format "code %d, %.4g mV step at %.4g ns with a %.4g ps rise, maximum step %.4g ps, stop %.4g ns" \
        $code [expr {$emf * 1e3}] [expr {$delay * 1e9}] [expr {$rise * 1e12}] [expr {$max_step * 1e12}] [expr {$stop * 1e9}]]

    # RING
    set table [datafile::read [file join $dir step.txt]]
    set result [ringdown::measure [datafile::scale $table] [datafile::real $table v(rfout)] $delay]
    bench::note [ringdown::summary $result]

    # FIGURES
    bench::figure ring_ratio %.4g [dict get $result ratio]
    bench::figure peak_ns %.4f [expr {[dict get $result peak] * 1e9}]
    bench::figure early_start_ns %.4f [expr {[dict get $result early_start] * 1e9}]
    bench::figure late_start_ns %.4f [expr {[dict get $result late_start] * 1e9}]
    bench::figure late_stop_ns %.4f [expr {[dict get $result late_stop] * 1e9}]
}

if {[catch ringdown_bench::run message]} {
    bench::fail $message
}
