package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-rfmeasure-[pid]]
source [file join $root benches lib rfmeasure.tcl]
source [file join $root tests cases rf_cases.tcl]

# CASE FILES
file delete -force $cases
rf_cases::write $cases

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc polar {magnitude degrees} {
    set radians [expr {$degrees * 3.14159265358979 / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# Expected K and mu were worked out apart from this code, from the same formulas.
set matched_pi {{0 0} {0.5 0} {0.5 0} {0 0}}
set unmatched_tee {{0.126213592233 0} {0.485436893204 0} {0.485436893204 0} {0.174757281553 0}}
set amplifier [list [polar 0.6 -120] [polar 4 80] [polar 0.08 30] [polar 0.5 -45]]
set unstable [list [polar 0.9 -60] [polar 5 100] [polar 0.1 40] [polar 0.8 -30]]

# STABILITY
test rf-k-matched-pi {a matched 6 dB pi attenuator has K of 2.125} -body {
    near [rf::rollett_k {*}$matched_pi] 2.125 1e-9
} -result 1

test rf-mu-matched-pi {a matched 6 dB pi attenuator has mu of 4} -body {
    near [rf::mu {*}$matched_pi] 4.0 1e-9
} -result 1

test rf-k-unmatched {an unmatched tee attenuator (20, 30 ohm series, 100 ohm shunt) has K of 2.12} -body {
    near [rf::rollett_k {*}$unmatched_tee] 2.12 1e-9
} -result 1

test rf-mu-unmatched {the same tee has mu of 2.25} -body {
    near [rf::mu {*}$unmatched_tee] 2.25 1e-9
} -result 1

test rf-k-non-reciprocal {a non-reciprocal amplifier has K of 0.883853} -body {
    near [rf::rollett_k {*}$amplifier] 0.883853277 1e-8
} -result 1

test rf-mu-non-reciprocal {the same amplifier has mu of 0.904895, not its port 2 value 0.925285} -body {
    near [rf::mu {*}$amplifier] 0.904895002 1e-8
} -result 1

test rf-unstable {a potentially unstable amplifier has K of 0.781207 and mu of 0.218130} -body {
    list [near [rf::rollett_k {*}$unstable] 0.781207079 1e-8] [near [rf::mu {*}$unstable] 0.218130060 1e-8]
} -result {1 1}

test rf-k-unilateral {K with S12 of zero is an error} -body {
    rf::rollett_k {0.3 0} {3 0} {0 0} {0.2 0}
} -returnCodes error -match glob -result {*undefined*}

test rf-stability-order-a {the lowest K and mu are found with the worst point first} -body {
    set sweep [dict create frequency {1e9 2e9} s_1_1 [list [lindex $amplifier 0] {0 0}] \
        s_2_1 [list [lindex $amplifier 1] {0.5 0}] s_1_2 [list [lindex $amplifier 2] {0.5 0}] \
        s_2_2 [list [lindex $amplifier 3] {0 0}]]
    set result [rf::stability $sweep]
    list [near [dict get $result k_min] 0.883853277 1e-8] [near [dict get $result mu_min] 0.904895002 1e-8]
} -result {1 1}

test rf-stability-order-b {the lowest K and mu are found with the worst point last} -body {
    set sweep [dict create frequency {1e9 2e9} s_1_1 [list {0 0} [lindex $amplifier 0]] \
        s_2_1 [list {0.5 0} [lindex $amplifier 1]] s_1_2 [list {0.5 0} [lindex $amplifier 2]] \
        s_2_2 [list {0 0} [lindex $amplifier 3]]]
    set result [rf::stability $sweep]
    list [near [dict get $result k_min] 0.883853277 1e-8] [near [dict get $result mu_min] 0.904895002 1e-8]
} -result {1 1}

test rf-stability-file {K and mu from a file of a matched pi attenuator} -body {
    set result [rf::stability [rf::read_sparameters [file join $cases sp_matched_pi.txt]]]
    list [near [dict get $result k_min] 2.125 1e-9] [near [dict get $result mu_min] 4.0 1e-9]
} -result {1 1}

# WORST OF
test rf-lowest-both-orders {the lowest value wherever it stands} -body {
    list [rf::lowest {3.5 -1.25 2.0}] [rf::lowest {-1.25 2.0 3.5}] [rf::lowest {2.0 3.5 -1.25}]
} -result {-1.25 -1.25 -1.25}

test rf-highest-both-orders {the highest value wherever it stands} -body {
    list [rf::highest {-7.5 -12.0 -3.25}] [rf::highest {-3.25 -12.0 -7.5}]
} -result {-3.25 -3.25}

test rf-lowest-empty {no values is an error} -body {
    rf::lowest {}
} -returnCodes error -match glob -result {*no values*}

# NOISE FIGURE
test rf-nf-source-only {input noise of the source alone is 0 dB} -body {
    near [rf::noise_figure_db [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]] 0.0 1e-9
} -result 1

test rf-nf-doubled {twice the source noise power is 3.0103 dB} -body {
    near [rf::noise_figure_db [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]] 3.0103 1e-4
} -result 1

test rf-nf-zero {zero input noise is an error} -body {
    rf::noise_figure_db 0.0
} -returnCodes error -match glob -result {*no noise figure*}

# FIGURES FROM FILES
# Set a has S21 lowest at 10.6 GHz and S11 and NF highest at 3.1 and 10.6 GHz.
# Set b moves each of them to the other end. Lower S21 and higher S11 sit
# outside the band at 0.1 and 20 GHz and must be left out.
proc figures {set} {
    set result [rf::figures [file join $::cases sp_five_points_$set.txt] [file join $::cases noise_three_points_$set.txt]]
    set rounded {}
    foreach name [lsort [dict keys $result]] {
        lappend rounded $name [format %.4f [dict get $result $name]]
    }
    return $rounded
}

test rf-figures-a {band and spot figures, worst at one end} -body {
    figures a
} -result {k_min 1.1075 mu_min 1.0761 nf_10g6_db 4.9000 nf_3g1_db 4.1000 nf_6g_db 3.6000 nf_max_db 4.9000 s11_10g6_db -9.5000 s11_3g1_db -8.0000 s11_6g_db -15.0000 s11_max_db -8.0000 s21_10g6_db 10.2000 s21_3g1_db 11.5000 s21_6g_db 13.0000 s21_max_db 13.0000 s21_min_db 10.2000}

test rf-figures-b {band and spot figures, worst at the other end} -body {
    figures b
} -result {k_min 1.1075 mu_min 1.0761 nf_10g6_db 4.1000 nf_3g1_db 4.9000 nf_6g_db 3.6000 nf_max_db 4.9000 s11_10g6_db -8.0000 s11_3g1_db -9.5000 s11_6g_db -15.0000 s11_max_db -8.0000 s21_10g6_db 11.5000 s21_3g1_db 10.2000 s21_6g_db 13.0000 s21_max_db 13.0000 s21_min_db 10.2000}

test rf-band-gain {band S21 leaves out the points outside 3.1 to 10.6 GHz} -body {
    set result [rf::band_gain [rf::read_sparameters [file join $cases sp_five_points_a.txt]] 3.1e9 10.6e9]
    list [format %.4f [dict get $result s21_min_db]] [format %.4f [dict get $result s21_max_db]]
} -result {10.2000 13.0000}

# BAD FILES
test rf-file-missing {a missing S-parameter file is an error} -body {
    rf::read_sparameters [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*missing or unreadable*}

test rf-file-garbled {a field that is not a number is an error} -body {
    rf::read_sparameters [file join $cases sp_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is garbled: nan*}

test rf-file-missing-column {a file without S22 is an error} -body {
    rf::read_sparameters [file join $cases sp_missing_column.txt]
} -returnCodes error -match glob -result {*no complex column s_2_2*}

test rf-file-header-only {a file with no rows is an error} -body {
    rf::read_sparameters [file join $cases sp_header_only.txt]
} -returnCodes error -match glob -result {*holds no data*}

test rf-file-short-row {a row with a field missing is an error} -body {
    rf::read_sparameters [file join $cases sp_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 8 fields, not 9*}

test rf-file-noise-garbled {a garbled noise file is an error} -body {
    rf::read_noise [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is garbled*}

test rf-file-no-6g {a sweep without the 6 GHz point is an error} -body {
    rf::figures [file join $cases sp_without_6g.txt] [file join $cases noise_three_points_a.txt]
} -returnCodes error -match glob -result {*no point at 6e+09 Hz*}

test rf-file-band-end {a noise sweep that stops short of 10.6 GHz is an error} -body {
    rf::band {3.1e9 6.0e9 10.5e9} 3.1e9 10.6e9
} -returnCodes error -match glob -result {*no point at 1.06e+10 Hz*}

test rf-zero-s11 {S11 of exactly zero has no dB value and is an error} -body {
    rf::db20 {0 0}
} -returnCodes error -match glob -result {*zero magnitude*}

# GAIN PEAK
# S21 of 2, 3, 2.83 and 4 at 3.1, 3.8, 6.0 and 10.6 GHz in one file, with 4 and
# 2 at the ends swapped in the other, and higher points outside the band.
set peak_cases [file join $root tests cases]

proc peak_of {name} {
    set peak [rf::peak [rf::read_sparameters [file join $::peak_cases $name] s_2_1] 3.1e9 10.6e9]
    return [list [format %.4g [dict get $peak frequency]] [format %.4f [dict get $peak s21_db]]]
}

test rf-peak-high-end {the highest in-band S21 stands when it lies at the top of the band} -body {
    peak_of peak_high_end.txt
} -result {1.06e+10 12.0412}

test rf-peak-low-end {the highest in-band S21 stands when it lies at the bottom of the band} -body {
    peak_of peak_low_end.txt
} -result {3.1e+09 12.0412}

test rf-peak-garbled {a garbled sweep is an error} -body {
    peak_of peak_garbled.txt
} -returnCodes error -match glob -result {*garbled: nan*}

test rf-peak-missing {a missing sweep is an error} -body {
    peak_of no_such_sweep.txt
} -returnCodes error -match glob -result {*missing or unreadable*}

test rf-peak-off-grid {a band whose ends are not on the grid is an error} -body {
    rf::peak [rf::read_sparameters [file join $peak_cases peak_low_end.txt] s_2_1] 3.1e9 10.0e9
} -returnCodes error -result {no point at 1e+10 Hz on the grid}

file delete -force $cases
cleanupTests
