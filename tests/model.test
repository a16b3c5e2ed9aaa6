package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build tests model]
set image [file join $build lna_model_tb.vvp]
source [file join $root benches model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# BUILD
# A missing iverilog or vvp makes exec fail, so every test below fails with it.
file delete -force $build
file mkdir $build
set compile_status [catch {
    exec iverilog -g2012 -Wall -o $image [file join $root model lna_model.sv] [file join $root model lna_model_tb.sv] 2>@1
} compile_output]

proc simulate {args} {
    set status [catch {exec vvp -n $::image {*}$args 2>@1} output]
    return [list $status $output]
}

proc run_case {name args} {
    return [simulate +parameters=[file join $::cases $name] {*}$args]
}

proc figures {run} {
    set result {}
    foreach line [split [lindex $run 1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {run name} {
    return [dict get [figures $run] $name]
}

proc records {run kind} {
    set result {}
    foreach line [split [lindex $run 1] \n] {
        if {[lindex $line 0] eq $kind} {
            lappend result [lrange $line 1 end]
        }
    }
    return $result
}

proc sweep_at {run ghz {kind ip1db_sweep}} {
    foreach record [records $run $kind] {
        if {abs([lindex $record 0] - $ghz) < 1e-6} {
            return [lindex $record 1]
        }
    }
    error "no $kind line at $ghz GHz"
}

# Gain of the p1db curve at an input power, interpolated between its lines.
proc curve_gain {run dbm} {
    set previous {}
    foreach record [records $run p1db_curve] {
        lassign $record pin pout gain
        if {$previous ne {} && $pin >= $dbm} {
            lassign $previous pin0 pout0 gain0
            return [expr {$gain0 + ($gain - $gain0) * ($dbm - $pin0) / ($pin - $pin0)}]
        }
        set previous $record
    }
    error "no p1db_curve lines around $dbm dBm"
}

proc write_file {name text} {
    set path [file join $::build $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set known_run [run_case model_known.par +known]
set plain_run [run_case model_known.par]
set records_run [run_case model_known.par +records]
set figure_names {s21_6g_model_db nf_6g_model_db ip1db_model_dbm wake_model_ns gain_p1db_plus10_model_db
    peak_model_ghz ip1db_peak_model_dbm s21_6g_lp_model_db nf_6g_lp_model_db ip1db_lp_model_dbm
    peak_lp_model_ghz ip1db_peak_lp_model_dbm checks_passed}

# COMPILE
test model-compile {model and testbench compile with -g2012 and no warnings} -body {
    list $compile_status $compile_output
} -result {0 {}}

# KNOWN FILE
# tests/cases/model_known.par picks code 2 in the full range and code 5 in LP.
# Each compression line sets an output scale V = sqrt(a1^3 / a3): full 1 V at
# 6 GHz and 0.5 V at 7 GHz, LP 0.5 V at 6 GHz and 0.25 V at 7 GHz. The gain is
# G + 20 log10(1 - (g x / V)^2), and the 1 dB point is taken against -60 dBm.
# At 6 GHz the full range is 16 dB with V = 1 V: 15.965352 dB at -30 dBm and
# P-1dB -15.635603 dBm. Ten dB higher the output is held at 2 V / (3 sqrt(3)),
# which gives 7.342565 dB. At 7 GHz (17 dB, V = 0.5 V) P-1dB is -22.655631 dBm.
# LP at 6 GHz is 14.5 dB with V = 0.5 V: 14.401523 dB at -30 dBm and P-1dB
# -20.155943 dBm, and at 7 GHz (15.5 dB, V = 0.25 V) -27.174925 dBm.
test model-known-passes {the known file passes with +known and prints the figure lines in order} -body {
    list [lindex $known_run 0] [dict keys [figures $known_run]]
} -result [list 0 [list {*}$figure_names]]

test model-known-s21 {full range, gain at 6 GHz and -30 dBm is 15.965352 dB} -body {
    near [figure $known_run s21_6g_model_db] 15.965352 2e-6
} -result 1

test model-known-nf {full range, noise figure at 6 GHz is 3.5 dB} -body {
    near [figure $known_run nf_6g_model_db] 3.5 2e-6
} -result 1

test model-known-ip1db {full range, input P-1dB at 6 GHz is -15.635603 dBm} -body {
    near [figure $known_run ip1db_model_dbm] -15.635603 2e-6
} -result 1

test model-known-wake {wake-up is 62.5 ns} -body {
    near [figure $known_run wake_model_ns] 62.5 2e-6
} -result 1

test model-known-plus10 {gain 10 dB over the 1 dB point is 7.342565 dB on the held output} -body {
    near [figure $known_run gain_p1db_plus10_model_db] 7.342565 2e-6
} -result 1

test model-known-peak {full range, the peak is the 7 GHz anchor, with P-1dB -22.655631 dBm} -body {
    list [figure $known_run peak_model_ghz] [near [figure $known_run ip1db_peak_model_dbm] -22.655631 2e-6]
} -result {7.000000 1}

test model-known-lp-s21 {LP, gain at 6 GHz and -30 dBm is 14.401523 dB} -body {
    near [figure $known_run s21_6g_lp_model_db] 14.401523 2e-6
} -result 1

test model-known-lp-nf {LP, noise figure of code 5 at 6 GHz is 3.3 + 0.5 + 0.5 = 4.3 dB} -body {
    near [figure $known_run nf_6g_lp_model_db] 4.3 2e-6
} -result 1

test model-known-lp-ip1db {LP, input P-1dB at 6 GHz is -20.155943 dBm} -body {
    near [figure $known_run ip1db_lp_model_dbm] -20.155943 2e-6
} -result 1

test model-known-lp-peak {LP, the peak is the 7 GHz anchor, with P-1dB -27.174925 dBm} -body {
    list [figure $known_run peak_lp_model_ghz] [near [figure $known_run ip1db_peak_lp_model_dbm] -27.174925 2e-6]
} -result {7.000000 1}

test model-known-checks {+known adds its checks to those of a plain run, with the same figures} -body {
    set known [figures $known_run]
    set plain [figures $plain_run]
    set same 1
    foreach name [lrange $figure_names 0 end-1] {
        if {[dict get $known $name] ne [dict get $plain $name]} {
            set same 0
        }
    }
    list [lindex $plain_run 0] [expr {[dict get $plain checks_passed] > 1000}] \
        [expr {[dict get $known checks_passed] > [dict get $plain checks_passed] + 30}] $same
} -result {0 1 1 1}

# RECORDS
test model-records-count {+records prints 81 curve lines and 76 sweep lines in each range ahead of the figures} -body {
    set lines [split [lindex $records_run 1] \n]
    set last_record [lindex [lsearch -all -regexp $lines {^(p1db_curve|ip1db_sweep)}] end]
    set first_figure [lsearch -regexp $lines {^s21_6g_model_db = }]
    list [lindex $records_run 0] [llength [records $records_run p1db_curve]] \
        [llength [records $records_run ip1db_sweep]] [llength [records $records_run p1db_curve_lp]] \
        [llength [records $records_run ip1db_sweep_lp]] [expr {$last_record < $first_figure}]
} -result {0 81 76 81 76 1}

test model-records-curve-ends {the curve runs from -40 to 0 dBm, with pout = pin + gain} -body {
    set curve [records $records_run p1db_curve]
    lassign [lindex $curve 0] pin pout gain
    lassign [lindex $curve end] last_pin
    list $pin $last_pin [near $pout [expr {$pin + $gain}] 2e-6] [near $gain 15.996541 2e-6]
} -result {-40.000000 0.000000 1 1}

test model-records-curve-1db {the curve gain is 1 dB under its -60 dBm value at ip1db_model_dbm} -body {
    set gain [curve_gain $records_run [figure $records_run ip1db_model_dbm]]
    near $gain [expr {16.0 + 20.0 * log10(1.0 - 10.0 ** 1.6 * 1e-7) - 1.0}] 0.005
} -result 1

test model-records-lp-curve {the LP curve starts at 14.5 + 20 log10(1 - 0.0112725) dB, from V = 0.5 V} -body {
    lassign [lindex [records $records_run p1db_curve_lp] 0] pin pout gain
    list $pin [near $gain [expr {14.5 + 20.0 * log10(1.0 - (10.0 ** (14.5 / 20.0) * sqrt(1e-5) / 0.5) ** 2)}] 2e-6]
} -result {-40.000000 1}

# Where the gate gain of code 2 is under its 17.4 dB at 6 GHz, the input level
# is held at the 6 GHz one, so P-1dB is -15.635603 dBm at 3.1 GHz (gate 12.5 dB)
# and at 10.6 GHz (gate 6.8 dB), against -22.655631 dBm at 7 GHz.
test model-records-sweep-high-gain-above {ip1db at 7.0 GHz is 7.020028 dB under 3.1 GHz, where the gate gain is low} -body {
    near [expr {[sweep_at $records_run 3.1] - [sweep_at $records_run 7.0]}] 7.020028 1e-3
} -result 1

test model-records-sweep-high-gain-below {ip1db at 7.0 GHz is 7.020028 dB under 10.6 GHz} -body {
    near [expr {[sweep_at $records_run 10.6] - [sweep_at $records_run 7.0]}] 7.020028 1e-3
} -result 1

test model-records-sweep-grid {ip1db at 7.0 GHz is 7.020028 dB under the 6 GHz figure, 1 dB of gain and 6.02 dB of scale} -body {
    near [expr {[figure $records_run ip1db_model_dbm] - [sweep_at $records_run 7.0]}] 7.020028 1e-3
} -result 1

test model-records-sweep-between {ip1db at 6.5 GHz, halfway up in gain, is -19.145727 dBm} -body {
    near [sweep_at $records_run 6.5] -19.145727 1e-4
} -result 1

test model-records-sweep-lp {LP ip1db is -23.665744 dBm at 6.5 GHz and -27.174925 dBm at 7 GHz} -body {
    list [near [sweep_at $records_run 6.5 ip1db_sweep_lp] -23.665744 1e-4] \
        [near [sweep_at $records_run 7.0 ip1db_sweep_lp] -27.174925 1e-4]
} -result {1 1}

# OTHER VALID FILES
# The grid of the transistor benches, 3.0 to 11.0 GHz without 6.0 GHz, with the
# cubics of the known file at 6 GHz alone. Code 3 gives 16 dB and an NF of 3.4
# dB at 5.5 and 6.5 GHz in the full range, and 3 dB less gain in LP.
test model-bench-grid {a 16-point grid without 6 GHz and one anchor a range passes and interpolates at 6 GHz} -body {
    set text "wake_ns 85.2\ncode full 3\ncode lp 3\ncompression full 6.0 5.0 125.0\ncompression lp 6.0 4.0 256.0\n"
    foreach kind {gain nf gate} {
        foreach range {full lp} offset {0.0 -3.0} {
            for {set code 0} {$code < 8} {incr code} {
                for {set step 0} {$step <= 16} {incr step} {
                    set ghz [expr {3.0 + 0.5 * $step}]
                    if {$ghz == 6.0} {
                        continue
                    }
                    switch $kind {
                        gain {set value [expr {12.0 + 0.5 * $code + 3.0 - abs($ghz - 6.0) + $offset}]}
                        nf {set value [expr {3.0 + 0.1 * $code + 0.2 * abs($ghz - 6.0)}]}
                        gate {set value [expr {10.0 + 0.2 * $code - abs($ghz - 4.0)}]}
                    }
                    append text [format "%s %s %d %.1f %.4f\n" $kind $range $code $ghz $value]
                }
            }
        }
    }
    set run [simulate +parameters=[write_file bench_grid.par $text]]
    list [lindex $run 0] [near [figure $run s21_6g_model_db] 15.965352 2e-6] \
        [near [figure $run nf_6g_model_db] 3.4 2e-6] [near [figure $run wake_model_ns] 85.2 2e-6] \
        [figure $run peak_model_ghz] [near [figure $run ip1db_peak_model_dbm] [figure $run ip1db_model_dbm] 1e-9]
} -result {0 1 1 1 6.000000 1}

test model-crlf {a file with CR LF line ends gives the same figures} -body {
    set run [simulate +parameters=[write_file crlf.par [string map [list \n \r\n] [read_case model_known.par]]]]
    list [lindex $run 0] [figure $run s21_6g_model_db] [figure $run ip1db_model_dbm] [figure $run ip1db_peak_lp_model_dbm]
} -result {0 15.965352 -15.635603 -27.174925}

test model-anchor-order {anchors written high gain first give the same figures} -body {
    set text [string map {"compression full 6.0 5.0 125.0\ncompression full 7.0 8.0 2048.0"
        "compression full 7.0 8.0 2048.0\ncompression full 6.0 5.0 125.0"
        "compression lp 6.0 4.0 256.0\ncompression lp 7.0 5.0 2000.0"
        "compression lp 7.0 5.0 2000.0\ncompression lp 6.0 4.0 256.0"} [read_case model_known.par]]
    set run [simulate +parameters=[write_file anchor_order.par $text] +known]
    set same 1
    foreach name [lrange $::figure_names 0 end-1] {
        if {[figure $run $name] ne [figure $::known_run $name]} {
            set same 0
        }
    }
    list [lindex $run 0] [regexp {compression full 7.0 8.0 2048.0\ncompression full 6.0} $text] $same
} -result {0 1 1}

# MISSING INPUT
test model-no-plusarg {a run without +parameters fails} -body {
    set run [simulate]
    list [lindex $run 0] [string match {*lna_model_tb: no parameter file, give +parameters=PATH*} [lindex $run 1]]
} -result {1 1}

test model-missing-file {a missing parameter file fails} -body {
    set run [run_case no_such_file.par]
    list [lindex $run 0] [string match {*lna_model: cannot open parameter file *no_such_file.par*} [lindex $run 1]]
} -result {1 1}

# GARBLED FILES
# Written by tests/cases/model_cases.tcl, each with one fault.
proc garbled {name} {
    set run [run_case $name]
    if {[regexp {lna_model: (parameter file .*)} [lindex $run 1] -> message]} {
        set message [string map [list [file join $::cases $name] FILE] [lindex [split $message \n] 0]]
    } else {
        set message [lindex $run 1]
    }
    return [list [lindex $run 0] $message]
}

test model-linear {a3 = 0 has no P-1dB, so the run fails} -body {
    garbled model_garbled_linear.par
} -result {1 {parameter file FILE line 12 is garbled: compression full 6.0 5.0 0 (a3 must be above 0)}}

test model-garbled-not-a-number {a value with a unit stuck to it} -body {
    garbled model_garbled_not_a_number.par
} -result {1 {parameter file FILE line 29 is garbled: gain full 2 7.0 17.0dB (17.0dB is not a number)}}

test model-garbled-nan {a noise figure of nan} -body {
    garbled model_garbled_nan.par
} -result {1 {parameter file FILE line 107 is garbled: nf full 2 4.0 nan (nan is not a number)}}

test model-garbled-missing-code {no nf lines for code 5 of the full range} -body {
    garbled model_garbled_missing_code.par
} -result {1 {parameter file FILE has no nf line for range full code 5}}

test model-garbled-duplicate-scalar {wake_ns given twice} -body {
    garbled model_garbled_duplicate_scalar.par
} -result {1 {parameter file FILE line 10 is garbled: wake_ns 70.0 (wake_ns given twice, first on line 9)}}

test model-garbled-duplicate-code {the LP code given twice} -body {
    garbled model_garbled_duplicate_code.par
} -result {1 {parameter file FILE line 12 is garbled: code lp 6 (code of range lp given twice, first on line 11)}}

test model-garbled-field-count {a gain line without its value} -body {
    garbled model_garbled_field_count.par
} -result {1 {parameter file FILE line 39 is garbled: gain full 4 7.0 (4 fields where gain takes 5)}}

test model-garbled-unknown-key {a misspelt key} -body {
    garbled model_garbled_unknown_key.par
} -result {1 {parameter file FILE line 33 is garbled: gian full 3 5.0 15.5 (unknown key gian)}}

test model-garbled-unknown-range {a range that is neither full nor lp} -body {
    garbled model_garbled_unknown_range.par
} -result {1 {parameter file FILE line 73 is garbled: gain low 3 5.0 12.5 (range low is not full or lp)}}

test model-garbled-not-rising {two frequencies of code 5 in falling order} -body {
    garbled model_garbled_not_rising.par
} -result {1 {parameter file FILE line 45 is garbled: gain full 5 7.0 18.5 (7 GHz does not rise from 9 GHz on line 44)}}

test model-garbled-missing-compression {no compression line for LP} -body {
    garbled model_garbled_missing_compression.par
} -result {1 {parameter file FILE has no compression line for range lp}}

test model-garbled-third-compression {three compression lines for the full range} -body {
    garbled model_garbled_third_compression.par
} -result {1 {parameter file FILE line 14 is garbled: compression full 9.0 6.0 500.0 (more than 2 compression lines for range full)}}

test model-garbled-compression-twice {two LP compression lines at 6 GHz} -body {
    garbled model_garbled_compression_twice.par
} -result {1 {parameter file FILE line 15 is garbled: compression lp 6.0 5.0 2000.0 (compression of range lp at 6 GHz given twice, first on line 14)}}

test model-garbled-anchors-close {two full-range anchors 0.03 dB apart in gate gain} -body {
    garbled model_garbled_anchors_close.par
} -result {1 {parameter file FILE line 13 is garbled: compression full 6.01 8.0 2048.0 (the gate gains of code 2 at 6 and 6.01 GHz are 0.0300 dB apart, at least 0.1 dB are needed)}}

test model-garbled-missing-gate {no gate lines for LP code 7} -body {
    garbled model_garbled_missing_gate.par
} -result {1 {parameter file FILE has no gate line for range lp code 7}}

test model-garbled-code-out-of-range {a picked code of 8} -body {
    garbled model_garbled_code_out_of_range.par
} -result {1 {parameter file FILE line 10 is garbled: code full 8 (code 8, outside 0 to 7)}}

test model-garbled-grid-mismatch {code 3 has 5.5 GHz where the others have 5.0 GHz} -body {
    garbled model_garbled_grid_mismatch.par
} -result {1 {parameter file FILE line 33 is garbled: gain full 3 5.5 15.5 (gain grid of range full code 3 differs from range full code 0 at point 2)}}

test model-garbled-grid-mismatch-lp {LP code 6 has 9.5 GHz where the full range has 9.0 GHz} -body {
    garbled model_garbled_grid_mismatch_lp.par
} -result {1 {parameter file FILE line 90 is garbled: gain lp 6 9.5 12.0 (gain grid of range lp code 6 differs from range full code 0 at point 4)}}

test model-garbled-grid-short {code 5 has no 11 GHz gain point} -body {
    garbled model_garbled_grid_short.par
} -result {1 {parameter file FILE line 45 is garbled: gain full 5 9.0 14.5 (range full code 5 has 4 gain points, range full code 0 has 5)}}

# BENCH PROCEDURES
# The cubic through -30 dBm at 16 dB and -20 dBm at 15.5 dB, with x = EMF / 2:
# x = 0.01 and 0.0316228 V, a3 = (10^0.8 - 10^0.775) / (0.001 - 0.0001) =
# 392.168899 and a1 = 10^0.8 + a3 x^2 = 6.348790.
test model-cubic-known {two levels give the known a1 and a3} -body {
    set cubic [model::cubic -30.0 16.0 -20.0 15.5]
    list [near [dict get $cubic a1] 6.348790 1e-6] [near [dict get $cubic a3] 392.168899 1e-5]
} -result {1 1}

test model-cubic-rising {a gain that rises with level has no cubic} -body {
    model::cubic -30.0 15.5 -20.0 16.0
} -returnCodes error -match glob -result {S21 does not fall from -30.0 to -20.0 dBm*}

# With r = 1 - 10^(-c / 20), the level moves by 10 log10(r(0.5) / r(c)), at most
# 10 dB: 0.125 dB at -30 dBm moves to -24.072588 dBm, 2 dB at -20 dBm to
# -25.654590 dBm, and 0.01 dB at -20 dBm would move 16.9 dB and stops at -10 dBm.
test model-next-level-up {too little compression moves the large tone up} -body {
    near [model::next_level -30.0 0.125] -24.072588 1e-6
} -result 1

test model-next-level-down {too much compression moves the large tone down} -body {
    near [model::next_level -20.0 2.0] -25.654590 1e-6
} -result 1

test model-next-level-cap {the move stops at 10 dB, and no compression moves the full 10 dB} -body {
    list [model::next_level -20.0 0.01] [model::next_level -20.0 0.0] [model::next_level -20.0 -0.2]
} -result {-10.0 -10.0 -10.0}

test model-next-level-garbled {a compression that is not a number fails} -body {
    model::next_level -20.0 nan
} -returnCodes error -result {compression at -20.00 dBm is not a number: 'nan'}

test model-table-frequencies {the grid of 28 points gains a kept 7.3 GHz, while 4.1 GHz is on it and 6.0 GHz stays out} -body {
    set frequencies [model::table_frequencies {4.1e9 7.3e9 6.0e9}]
    list [llength [model::table_frequencies {}]] [llength $frequencies] \
        [expr {[lsearch -real $frequencies 7.3e9] >= 0}] [expr {[lsearch -real $frequencies 6.0e9] >= 0}] \
        [format %.1f [expr {[lindex $frequencies 0] / 1e9}]] [format %.1f [expr {[lindex $frequencies end] / 1e9}]]
} -result {28 29 1 0 3.0 11.0}

proc sweep_of {points} {
    set frequencies {}
    set values {}
    for {set step 0} {$step < $points} {incr step} {
        lappend frequencies [expr {3.0e9 + $step * 1e8}]
        lappend values [expr {10.0 + 0.1 * $step}]
    }
    return [list $frequencies $values]
}

proc same {value} {
    return $value
}

test model-grid-rows {the rows hold the kept point's own value} -body {
    lassign [sweep_of 81] frequencies values
    set rows [model::grid_rows $frequencies $values same {7.3e9}]
    set index [lsearch -real [dict keys $rows] 7.3]
    list [expr {[llength $rows] / 2}] [format %.2f [lindex $rows [expr {2 * $index + 1}]]]
} -result {29 14.30}

test model-grid-rows-short {a sweep of 80 points fails} -body {
    lassign [sweep_of 80] frequencies values
    model::grid_rows $frequencies $values same {}
} -returnCodes error -result {a table has 80 frequencies, not 81}

test model-grid-rows-missing {a kept frequency off the sweep fails} -body {
    lassign [sweep_of 81] frequencies values
    model::grid_rows $frequencies $values same {7.35e9}
} -returnCodes error -result {the table sweep has no point at 7.35 GHz}

# PARAMETER WRITER
# The writer's file for the numbers of the known file must give the known
# file's figures.
proc known_ranges {} {
    set ranges [dict create]
    foreach range {full lp} code {2 5} gain_offset {0.0 -3.0} nf_offset {0.0 0.5} gate_offset {0.0 -2.0} \
            anchors {{6e9 5.0 125.0 7e9 8.0 2048.0} {6e9 4.0 256.0 7e9 5.0 2000.0}} {
        set tables [dict create]
        for {set table_code 0} {$table_code < 8} {incr table_code} {
            set gain {}
            foreach ghz {3.0 5.0 7.0 9.0 11.0} base {10.0 14.0 16.0 12.0 8.0} {
                lappend gain $ghz [expr {$base + 0.5 * $table_code + $gain_offset}]
            }
            set nf {}
            foreach ghz {2.0 4.0 8.0 12.0} base {3.8 2.8 3.8 5.8} {
                lappend nf $ghz [expr {$base + 0.1 * $table_code + $nf_offset}]
            }
            set gate {}
            foreach ghz {3.0 5.0 7.0 9.0 11.0} base {12.0 14.0 20.0 8.0 6.0} {
                lappend gate $ghz [expr {$base + 0.2 * $table_code + $gate_offset}]
            }
            dict set tables $table_code [dict create gain $gain nf $nf gate $gate]
        }
        set list {}
        foreach {hz a1 a3} $anchors {
            lappend list [dict create hz $hz a1 $a1 a3 $a3]
        }
        dict set ranges $range [dict create code $code anchors $list tables $tables]
    }
    return $ranges
}

set writer_corner [dict create corner test vdd 1.2 temp 27 seed {}]

test model-writer-known {the written file gives the known file's figures} -body {
    set path [file join $build writer.par]
    model::write_parameters $path $writer_corner 62.5 [known_ranges]
    set run [simulate +parameters=$path +known]
    set written [figures $run]
    set known [figures $known_run]
    set same 1
    foreach name [lrange $figure_names 0 end-1] {
        if {[dict get $written $name] ne [dict get $known $name]} {
            set same 0
        }
    }
    list [lindex $run 0] $same
} -result {0 1}

test model-writer-lines {the file holds the code and both anchors of each range, and 40 gain, 32 nf and 40 gate lines a range} -body {
    set path [file join $build writer_lines.par]
    model::write_parameters $path $writer_corner 62.5 [known_ranges]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^code full 2$} $text] [regexp -all -line {^code lp 5$} $text] \
        [regexp -all -line {^compression full 7\.000 8 2048$} $text] [regexp -all -line {^compression lp } $text] \
        [regexp -all -line {^gain lp } $text] [regexp -all -line {^nf full } $text] [regexp -all -line {^gate lp } $text]
} -result {1 1 1 2 40 32 40}

test model-writer-one-anchor {a range with one anchor writes one compression line, and the model takes its peak at 6 GHz} -body {
    set ranges [known_ranges]
    dict set ranges lp anchors [lrange [dict get $ranges lp anchors] 0 0]
    set path [file join $build writer_one.par]
    model::write_parameters $path $writer_corner 62.5 $ranges
    set run [simulate +parameters=$path]
    list [lindex $run 0] [figure $run peak_lp_model_ghz] \
        [near [figure $run ip1db_peak_lp_model_dbm] [figure $run ip1db_lp_model_dbm] 1e-9]
} -result {0 6.000000 1}

# FIGURE PARSER
test model-figures-missing {a testbench log without ip1db_peak_model_dbm fails} -body {
    set lines [lsearch -all -inline -not -regexp [split [lindex $known_run 1] \n] {^ip1db_peak_model_dbm }]
    model::figures [join $lines \n]
} -returnCodes error -result {the model's testbench printed no ip1db_peak_model_dbm}

test model-figures-nan {a figure of nan fails} -body {
    model::figures [string map {"s21_6g_lp_model_db = 14.401523" "s21_6g_lp_model_db = nan"} [lindex $known_run 1]]
} -returnCodes error -result {model figure s21_6g_lp_model_db is not a number: 'nan'}

test model-figures-twice {a figure printed twice fails} -body {
    model::figures "[lindex $known_run 1]\nnf_6g_lp_model_db = 4.3"
} -returnCodes error -result {the model's testbench printed nf_6g_lp_model_db twice}

cleanupTests
