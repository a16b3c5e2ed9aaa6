#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib admittance.tcl]

namespace eval admittance_bench {
    variable high_code 7
    variable sweep "ac dec 100 0.1e9 40e9"
    variable current 1.0            ;# A, AC magnitude of the injected current
}

# PROBED NETS
# G2 is a net inside the core, named xcs_g2 once extracted flat and xcs.g2 in
# the schematic. BUFIN is a pin of the core.
proc admittance_bench::nodes {corner} {
    set netlist [bench::read_text [dict get $corner netlist]]
    if {[regexp {(?i)\sxcs_g2(\s|$)} $netlist]} {
        set g2 xlna.xcore.xcs_g2
    } elseif {[regexp -line {(?i)^\.subckt\s+cs_stage\s} $netlist]} {
        set g2 xlna.xcore.xcs.g2
    } else {
        error "the core netlist has neither a net xcs_g2 nor a block cs_stage, so G2 cannot be probed"
    }
    if {![regexp -line {(?i)^\.subckt\s+lna_core\s.*\sBUFIN(\s|$)} $netlist]} {
        error "lna_core has no pin BUFIN"
    }
    return [dict create g2 $g2 bufin xlna.bufin]
}

# Each probe is a current source that the run switches on alone.
proc admittance_bench::add_probes {text nodes} {
    set pattern {(?n)^Xlna .*$}
    if {[regexp -all $pattern $text] != 1} {
        error "the deck has no single Xlna line"
    }
    set probes [lmap {name node} $nodes {format "Iprobe_%s 0 %s dc 0 ac 0" $name $node}]
    regsub $pattern $text "&\n[join $probes \n]" text
    return $text
}

proc admittance_bench::run {} {
    variable high_code
    variable sweep
    variable current

    set corner [bench::begin admittance]
    set dir [dict get $corner dir]

    # TRIM SEARCH
    set pick [bench::corner_pick $corner]
    set codes [lsort -unique -integer [list $high_code [dict get $pick code]]]
    bench::note "codes [join $codes { and }], injected current $current A, $sweep"

    # AC RUNS
    # Every port is terminated in 50 ohm and the source's own AC drive is off.
    set nodes [nodes $corner]
    set control [list [bench::source_lines] "alter @vsource\[acmag\] = 0" "alter @vport1\[acmag\] = 0"]
    set outputs {}
    foreach code $codes {
        lappend control [bench::trim_lines $code [dict get $corner vdd]]
        foreach {name node} $nodes {
            foreach {other ignored} $nodes {
                lappend control "alter @iprobe_$other\[acmag\] = [expr {$other eq $name ? $current : 0}]"
            }
            lappend control $sweep "let v_$name = v($node)" "wrdata ${name}_$code.txt v_$name"
            lappend outputs ${name}_$code.txt
        }
    }
    set text [bench::deck $corner "* keawideband node admittance testbench" [join $control \n]]
    bench::simulate $corner probe [add_probes $text $nodes] $outputs

    # LOWEST REAL PART
    set results [dict create]
    foreach code $codes {
        foreach {name node} $nodes {
            set voltage [admittance::read [file join $dir ${name}_$code.txt] v_$name]
            set result [admittance::lowest_real [dict get $voltage frequencies] \
                [admittance::from_voltages [dict get $voltage voltages] $current]]
            bench::note [admittance::summary $name $code $result]
            dict set results $name $code $result
        }
    }

    # FIGURES
    bench::figure code %d [dict get $pick code]
    foreach {name node} $nodes {
        foreach code [list $high_code [dict get $pick code]] label {high picked} {
            set result [dict get $results $name $code]
            bench::figure ${name}_${label}_g_min_ms %.4f [expr {1e3 * [dict get $result conductance]}]
            bench::figure ${name}_${label}_g_min_ghz %.4f [expr {[dict get $result frequency] / 1e9}]
            bench::figure ${name}_${label}_b_ms %.4f [expr {1e3 * [dict get $result susceptance]}]
        }
    }
}

if {[catch admittance_bench::run message]} {
    bench::fail $message
}
