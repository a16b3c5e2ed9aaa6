package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-ringdown-[pid]]
source [file join $root benches lib datafile.tcl]
source [file join $root benches lib ringdown.tcl]
source [file join $root tests cases ringdown_cases.tcl]

# CASE FILES
file delete -force $cases
ringdown_cases::write $cases

# The row's own limit, read from the configuration.
proc row_limit {} {
    set handle [open [file join $::root signoff keawideband.toml] r]
    set text [read $handle]
    close $handle
    if {![regexp {name = "ring_down"\nfigure = "ringdown.ring_ratio"\nmax = ([0-9.]+)} $text -> limit]} {
        error "keawideband.toml has no row ring_down with a max"
    }
    return $limit
}

proc case_result {name} {
    set table [datafile::read [file join $::cases ring_$name.txt]]
    return [ringdown::measure [datafile::scale $table] [datafile::real $table v(rfout)] $ringdown_cases::edge]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# First crest of |sin| under the envelope exp(-t / tau).
proc first_crest {delay tau} {
    set omega [expr {2.0 * $ringdown_cases::pi * $ringdown_cases::frequency}]
    return [expr {$ringdown_cases::edge + $delay + atan($omega * $tau) / $omega}]
}

# KNOWN RATIOS
test ringdown-decaying {a ring with a 2.5 ns decay and a settled offset gives exp(-3.2)} -body {
    set result [case_result decaying_known]
    list [near [dict get $result ratio] [expr {exp(-3.2)}] 0.05] [expr {[dict get $result ratio] < [row_limit]}] \
        [near [dict get $result settled] 0.002 0.05]
} -result {1 1 1}

test ringdown-sustained {a ring that holds its amplitude gives 1 and fails the row} -body {
    set ratio [dict get [case_result sustained] ratio]
    list [near $ratio 1.0 0.01] [expr {$ratio > [row_limit]}]
} -result {1 1}

test ringdown-growing {a ring that grows over a 20 ns time constant gives exp(0.4) and fails the row} -body {
    set ratio [dict get [case_result growing] ratio]
    list [near $ratio [expr {exp(0.4)}] 0.02] [expr {$ratio > [row_limit]}]
} -result {1 1}

# WINDOWS FOLLOW THE PEAK
# A fast and a slow ring, each once early and once 1.5 ns late, so windows at
# fixed times would give the late rings a wrong ratio.
foreach {name delay tau} {early_fast 0.0 2.0e-9 late_slow 1.5e-9 4.0e-9 early_slow 0.0 4.0e-9 late_fast 1.5e-9 2.0e-9} {
    test ringdown-$name "ring $name: the first peak and the ratio follow the ring itself" -body {
        set result [case_result $name]
        list [expr {abs([dict get $result peak] - [first_crest $delay $tau]) < 5e-12}] \
            [near [dict get $result ratio] [expr {exp(-8e-9 / $tau)}] 0.02] \
            [expr {abs([dict get $result late_start] - [dict get $result peak] - 8e-9) < 1e-15}]
    } -result {1 1 1}
}

test ringdown-peak-early-first {the early fast ring has the lower ratio of the fast and slow pair} -body {
    expr {[dict get [case_result early_fast] ratio] < [dict get [case_result late_slow] ratio]}
} -result 1

test ringdown-peak-late-first {the late fast ring has the lower ratio of the slow and fast pair} -body {
    expr {[dict get [case_result late_fast] ratio] < [dict get [case_result early_slow] ratio]}
} -result 1

# BROKEN INPUTS
test ringdown-missing {a missing waveform is an error} -body {
    case_result no_such_ring
} -returnCodes error -match glob -result {*missing or unreadable*}

test ringdown-garbled {a garbled waveform is an error} -body {
    case_result garbled
} -returnCodes error -match glob -result {*garbled*}

test ringdown-too-short {a waveform that ends inside the late window is an error} -body {
    case_result too_short
} -returnCodes error -match glob -result {*before the late window closes*}

test ringdown-flat {a waveform that never moves is an error} -body {
    case_result flat
} -returnCodes error -result {the waveform does not move after the edge}

test ringdown-not-a-number {a sample that is no number is an error} -body {
    ringdown::measure {0 1e-9 2e-9} {0.0 nan 0.0} 0.5e-9
} -returnCodes error -match glob -result {*not a number*}

test ringdown-edge-outside {an edge after the waveform ends is an error} -body {
    set table [datafile::read [file join $::cases ring_sustained.txt]]
    ringdown::measure [datafile::scale $table] [datafile::real $table v(rfout)] 20e-9
} -returnCodes error -match glob -result {*does not hold the edge*}

file delete -force $cases
cleanupTests
