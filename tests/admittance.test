package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-admittance-[pid]]
source [file join $root benches lib admittance.tcl]
source [file join $root tests cases admittance_cases.tcl]

# CASE FILES
file delete -force $cases
admittance_cases::write $cases

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc case_result {name} {
    set voltage [admittance::read [file join $::cases $name] v_node]
    return [admittance::lowest_real [dict get $voltage frequencies] \
        [admittance::from_voltages [dict get $voltage voltages] 1.0]]
}

proc table {folder} {
    set status [catch {exec [info nameofexecutable] [file join $::root records admittance_table.tcl] \
        $folder "make admittance"} output]
    return [list $status $output]
}

# KNOWN NODES
# 1 A into R2 beside R1 C1 gives Y = 1/R2 + jwC1 / (1 + jwR1C1), whose real
# part rises with frequency, so the lowest is at 0.1 GHz.
test admittance-rc {an RC node gives its own conductance and susceptance at 0.1 GHz} -body {
    set result [case_result node_rc.txt]
    set omega [expr {2.0 * 3.14159265358979 * 0.1e9}]
    set x [expr {$omega * 50.0 * 1e-12}]
    list [near [dict get $result conductance] [expr {1e-3 + $omega * $x * 1e-12 / (1.0 + $x * $x)}] 1e-6] \
        [near [dict get $result frequency] 0.1e9 1e-9] \
        [near [dict get $result susceptance] [expr {$omega * 1e-12 / (1.0 + $x * $x)}] 1e-6] \
        [dict get $result negative]
} -result {1 1 1 {}}

test admittance-rc-values {the RC node's conductance is 1.0197 mS and its susceptance 0.6277 mS at 0.1 GHz} -body {
    set result [case_result node_rc.txt]
    list [format %.4f [expr {1e3 * [dict get $result conductance]}]] [format %.4f [expr {1e3 * [dict get $result susceptance]}]]
} -result {1.0197 0.6277}

# Each negative branch alone gives 1/R at its resonance, on top of 0.5 mS.
foreach {name frequency other} {low_deeper 1e9 10e9 high_deeper 10e9 1e9} {
    test admittance-dip-$name "the deeper dip of case $name is found at [expr {$frequency / 1e9}] GHz" -body {
        set result [case_result node_dip_$name.txt]
        set expected [admittance_cases::dip_admittance $frequency [dict get $admittance_cases::dips $name]]
        list [near [dict get $result frequency] $frequency 1e-6] \
            [near [dict get $result conductance] [lindex $expected 0] 1e-6] \
            [near [dict get $result conductance] -1.5e-3 0.02] \
            [near [dict get $result susceptance] [lindex $expected 1] 1e-6] \
            [expr {[dict get $result susceptance] > 0.0}]
    } -result {1 1 1 1 1}

    # G is zero where the branch's reactance is 866 ohm, either side of each resonance.
    test admittance-ranges-$name "case $name is negative in two ranges, one around each resonance" -body {
        set ranges [dict get [case_result node_dip_$name.txt] negative]
        set found {}
        foreach range $ranges resonance {1e9 10e9} {
            lassign $range start stop low high
            lappend found [expr {$start < $resonance && $resonance < $stop && $low <= $high}]
        }
        list [llength $ranges] {*}$found
    } -result {2 1 1}
}

test admittance-range-edges {the 1 GHz range of case high_deeper ends where the conductance crosses zero} -body {
    set ranges [dict get [case_result node_dip_high_deeper.txt] negative]
    set stop [lindex $ranges 0 1]
    set conductance [lindex [admittance_cases::dip_admittance $stop [dict get $admittance_cases::dips high_deeper]] 0]
    expr {abs($conductance) < 2e-5}
} -result 1

# BROKEN INPUTS
test admittance-missing {a missing voltage file is an error} -body {
    case_result no_such_node.txt
} -returnCodes error -match glob -result {*missing or unreadable*}

test admittance-garbled {a garbled voltage file is an error} -body {
    case_result node_garbled.txt
} -returnCodes error -match glob -result {*line 40 is garbled*}

test admittance-zero-voltage {a node voltage of zero is an error} -body {
    admittance::from_voltages {{1.0 0.0} {0.0 0.0}} 1.0
} -returnCodes error -result {a node voltage of zero has no admittance}

test admittance-falling-frequencies {frequencies that do not rise are an error} -body {
    set path [file join $::cases node_falling.txt]
    set handle [open $path w]
    puts $handle "frequency v_node v_node\n2e9 1 0\n1e9 1 0"
    close $handle
    admittance::read $path v_node
} -returnCodes error -match glob -result {*do not rise*}

# RECORD
test admittance-record-complete {a complete run folder gives the record, which names the negative range} -body {
    lassign [table [file join $::cases run_complete]] status output
    list $status [string match "*0.1731 to 0.8262 GHz*" $output] [string match "*passes through zero*" $output] \
        [string match "*``extracted`` key*" $output]
} -result {0 1 1 1}

test admittance-record-missing {a missing run folder fails the record} -body {
    lassign [table [file join $::cases no_such_run]] status output
    list $status [string match "*no result*" $output]
} -result {1 1}

test admittance-record-broken {a run folder with a corner that stopped fails the record} -body {
    lassign [table [file join $::cases run_broken]] status output
    list $status [string match "*bench stopped*" $output]
} -result {1 1}

file delete -force $cases
cleanupTests
