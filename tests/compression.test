package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-compression-[pid]]
source [file join $root benches lib compression.tcl]
source [file join $root benches lib tone.tcl]
source [file join $root tests cases rf_cases.tcl]

# CASE FILES
file delete -force $cases
rf_cases::write $cases

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ANALYTIC CURVES
# Each curve counts its calls, so the run limit can be checked. The small-signal
# gain is given as the .sp run would give it, 12 dB.
set calls 0

# Cubic amplifier, output a1 A - (3/4) a3 A^3 at the fundamental, sized for a
# 1 dB point at -17 dBm from the small-signal gain.
proc cubic {dbm} {
    incr ::calls
    set a17 [compression::emf_peak -17.0]
    set c [expr {(1.0 - 10.0 ** (-1.0 / 20.0)) / ($a17 ** 2)}]
    set amplitude [compression::emf_peak $dbm]
    return [expr {12.0 + 20.0 * log10(1.0 - $c * $amplitude ** 2)}]
}

# Compression that rises 0.5 dB per dB above -25 dBm, 1 dB at -23 dBm exactly.
proc linear_knee {dbm} {
    incr ::calls
    return [expr {12.0 - max(0.0, 0.5 * ($dbm + 25.0))}]
}

proc flat {dbm} {
    incr ::calls
    return 12.0
}

# Already 8 dB down at -36 dBm and falling fast.
proc crushed {dbm} {
    incr ::calls
    return [expr {12.0 - 10.0 ** (($dbm + 45.0) / 10.0)}]
}

proc broken {dbm} {
    error "simulation failed at $dbm dBm"
}

proc garbled {dbm} {
    incr ::calls
    return -nan
}

proc search {curve {small_gain 12.0}} {
    set ::calls 0
    return [compression::search $curve $small_gain -36.0 4.0 6]
}

# SOURCE LEVEL
test compression-emf {peak EMF of a 50 ohm source at -20 and 0 dBm} -body {
    list [near [compression::emf_peak -20.0] 0.0632456 1e-6] [near [compression::emf_peak 0.0] 0.632456 1e-6]
} -result {1 1}

# BISECTION
test compression-cubic {a cubic curve gives its known 1 dB point in six runs} -body {
    set result [search cubic]
    list [near [dict get $result ip1db_dbm] -17.0 0.02] [dict get $result bracketed] $::calls
} -result {1 1 6}

test compression-small-gain-sets-point {a small-signal gain 1 dB higher moves the point to the cubic's 0 dB compression} -body {
    set result [search cubic 13.0]
    list [expr {[dict get $result ip1db_dbm] < -30.0}] $::calls
} -result {1 6}

test compression-interpolated {the result is interpolated between the last bracketing runs} -body {
    set result [search linear_knee]
    list [near [dict get $result ip1db_dbm] -23.0 1e-9] [dict get $result bracketed]
} -result {1 1}

test compression-no-small-run {no run is made at a small-signal level, and the first is mid-range} -body {
    set result [search linear_knee]
    list [llength [dict get $result points]] [lrange [lindex [dict get $result points] 0] 0 1] \
        [dict get $result small_gain_db]
} -result {6 {-16.0 7.5} 12.0}

test compression-never {a curve that never compresses gives the top of the range, flagged} -body {
    set result [search flat]
    list [dict get $result ip1db_dbm] [dict get $result bracketed] [dict get $result reached] $::calls
} -result {4.0 0 high 6}

test compression-crushed {a curve compressed at the bottom gives the bottom of the range, flagged} -body {
    set result [search crushed]
    list [dict get $result ip1db_dbm] [dict get $result bracketed] [dict get $result reached] $::calls
} -result {-36.0 0 low 6}

test compression-failure {a failed run stops the search} -body {
    search broken
} -returnCodes error -match glob -result {simulation failed*}

test compression-garbled-run {a run that returns no number stops the search} -body {
    search garbled
} -returnCodes error -match glob -result {gain at -16.000 dBm is not a number*}

test compression-garbled-small {a small-signal gain that is no number is an error, before any run} -body {
    set ::calls 0
    list [catch {compression::search cubic nan -36.0 4.0 6} message] $message $::calls
} -result {1 {small-signal gain is not a number: 'nan'} 0}

test compression-missing-small {a missing small-signal gain is an error} -body {
    compression::search cubic {} -36.0 4.0 6
} -returnCodes error -match glob -result {small-signal gain is not a number*}

test compression-one-run {a search of one run is refused} -body {
    compression::search cubic 12.0 -36.0 4.0 1
} -returnCodes error -result {a search needs at least two runs}

# FUNDAMENTAL
# The file holds 0.05 V of DC, 0.2 V at 6 GHz and 0.03 V at 18 GHz, sampled unevenly.
test compression-fundamental {the 6 GHz amplitude of an unevenly sampled tone} -body {
    set table [datafile::read [file join $cases tran_sine_6g.txt]]
    near [compression::fundamental [datafile::scale $table] [datafile::real $table v(rfout)] 6e9 1e-9 2e-9] 0.2 2e-4
} -result 1

test compression-gain {S21 from the same tone against a 0.2 V EMF is 6.0206 dB} -body {
    near [compression::transient_gain [file join $cases tran_sine_6g.txt] v(rfout) 6e9 1e-9 2e-9 0.2] 6.0206 0.002
} -result 1

test compression-part-cycle {a window that is not whole cycles is an error} -body {
    compression::transient_gain [file join $cases tran_sine_6g.txt] v(rfout) 6e9 1e-9 1.9e-9 0.2
} -returnCodes error -match glob -result {*not a whole number of cycles*}

test compression-ends-early {a waveform that ends inside the window is an error} -body {
    compression::transient_gain [file join $cases tran_ends_early.txt] v(rfout) 6e9 1e-9 2e-9 0.2
} -returnCodes error -match glob -result {*does not cover the window*}

test compression-garbled {a garbled waveform is an error} -body {
    compression::transient_gain [file join $cases tran_garbled.txt] v(rfout) 6e9 1e-9 2e-9 0.2
} -returnCodes error -match glob -result {*garbled: -nan*}

test compression-missing {a missing waveform is an error} -body {
    compression::transient_gain [file join $cases no_such_file.txt] v(rfout) 6e9 1e-9 2e-9 0.2
} -returnCodes error -match glob -result {*missing or unreadable*}

test compression-wrong-name {a waveform without the named vector is an error} -body {
    compression::transient_gain [file join $cases tran_sine_6g.txt] v(out) 6e9 1e-9 2e-9 0.2
} -returnCodes error -match glob -result {*0 columns named v(out)*}

# CASE FILES
test compression-cases-repeatable {a second write of the cases gives the same waveform} -body {
    set again [file join $cases again]
    rf_cases::write $again
    set texts {}
    foreach folder [list $cases $again] {
        set handle [open [file join $folder tran_sine_6g.txt] r]
        lappend texts [read $handle]
        close $handle
    }
    string equal {*}$texts
} -cleanup {
    file delete -force $again
} -result 1

# TONE WINDOWS
test compression-window-6g {the window of p1db.tcl holds 18 whole cycles at 6 GHz} -body {
    set window [tone::window]
    list [dict get $window frequency] [format %.6f [expr {([dict get $window stop] - [dict get $window start]) * 6e9}]]
} -result {6e9 18.000000}

test compression-window-peak {a 3.8 GHz window from 13 ns holds 19 whole cycles and stops at 18 ns} -body {
    set window [tone::cycles_window 3.8e9 13e-9 5e-9]
    list [dict get $window stop] [format %.4g [dict get $window save]] [dict get $window max_step]
} -result {1.8e-8 1.25e-08 1.6667e-12}

test compression-window-whole-cycles {a window at 3.9 GHz rounds to 20 whole cycles that the fundamental accepts} -body {
    set window [tone::cycles_window 3.9e9 13e-9 5e-9]
    set cycles [expr {([dict get $window stop] - 13e-9) * 3.9e9}]
    list [expr {abs($cycles - 20.0) < 1e-6}] [format %.9e [dict get $window stop]]
} -result {1 1.812820513e-08}

test compression-window-bad {a window needs a positive frequency} -body {
    tone::cycles_window 0 13e-9 5e-9
} -returnCodes error -result {a window needs a positive frequency, start and length}

test compression-window-garbled {a frequency that is no number is an error} -body {
    tone::cycles_window nan 13e-9 5e-9
} -returnCodes error -result {tone frequency is not a number: 'nan'}

file delete -force $cases
cleanupTests
