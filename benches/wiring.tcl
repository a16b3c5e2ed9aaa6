#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib wiring.tcl]

namespace eval wiring {
    variable budget_nets {CGD G2IN G2 CSD BUFIN G3}   ;# high-impedance, 30 fF each
    variable reported_nets {S2 S3 RFIN RFOUT}
    variable code 0
    variable frequency 10.6e9
}

# S21 in dB at the frequency, at the code, from one .sp run on the corner's
# netlist.
proc wiring::s21 {corner label} {
    variable code
    variable frequency
    set control [list [bench::trim_lines $code [dict get $corner vdd]] [bench::port_lines] \
        "sp lin 76 3.1e9 10.6e9 0" "wrdata sp_$label.txt s_2_1"]
    bench::simulate $corner sp_$label [bench::deck $corner "* keawideband wiring testbench, $label" \
        [join $control \n]] [list sp_$label.txt]
    set sparameters [rf::read_sparameters [file join [dict get $corner dir] sp_$label.txt] s_2_1]
    return [rf::db20 [rf::spot [dict get $sparameters s_2_1] [dict get $sparameters frequency] $frequency]]
}

proc wiring::write_netlist {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc wiring::run {} {
    variable budget_nets
    variable reported_nets
    variable code
    set corner [bench::begin wiring]
    set dir [dict get $corner dir]

    # CAPACITANCE PER NET
    set text [read_netlist [dict get $corner netlist]]
    set capacitors [capacitors $text]
    set nets [nets $text]
    bench::note "[llength $capacitors] capacitors on [llength $nets] nets"
    set figures {}
    set budget [dict create]
    foreach name [concat $budget_nets $reported_nets] {
        set net [find_net $nets $name]
        set femtofarads [expr {1e15 * [net_capacitance $capacitors $net]}]
        bench::note [format "%s (%s): %.2f fF" $name $net $femtofarads]
        lappend figures [string tolower $name]_ff $femtofarads
        if {$name in $budget_nets} {
            dict set budget $name $femtofarads
        }
    }
    lassign [highest $budget] worst_net worst_ff
    bench::note [format "highest of %s: %s with %.2f fF" [join $budget_nets {, }] $worst_net $worst_ff]

    # STRIPPED COPY
    set stripped [strip $text]
    set stripped_path [write_netlist [file join $dir stripped.spice] [dict get $stripped text]]
    bench::note "[dict get $stripped removed] capacitors removed into $stripped_path"

    # LAYOUT COST
    set extracted_db [s21 $corner extracted]
    set stripped_db [s21 [dict replace $corner netlist $stripped_path] stripped]
    bench::note [format "code %d, S21 at 10.6 GHz: %.4f dB extracted, %.4f dB without wiring capacitors" \
        $code $extracted_db $stripped_db]

    # COST PER NET
    # A capacitor between two budget nets goes with either net, so the nets'
    # figures are not meant to add up to the layout cost.
    set gains {}
    foreach name $budget_nets {
        set label without_[string tolower $name]
        set without [strip_net $text $name]
        set path [write_netlist [file join $dir $label.spice] [dict get $without text]]
        set without_db [s21 [dict replace $corner netlist $path] $label]
        set gain [expr {$without_db - $extracted_db}]
        bench::note [format "%s (%s): %d capacitors removed into %s, S21 at 10.6 GHz %.4f dB, %+.4f dB on the extraction" \
            $name [dict get $without net] [dict get $without removed] $path $without_db $gain]
        lappend gains gain_${label}_db $gain
    }

    # FIGURES
    foreach {name value} $figures {
        bench::figure $name %.2f $value
    }
    bench::figure s21_10g6_db %.3f $extracted_db
    bench::figure s21_10g6_stripped_db %.3f $stripped_db
    bench::figure layout_cost_db %.3f [expr {$stripped_db - $extracted_db}]
    foreach {name value} $gains {
        bench::figure $name %.3f $value
    }
}

if {[catch wiring::run message]} {
    bench::fail $message
}
