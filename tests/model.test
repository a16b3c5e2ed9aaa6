package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build tests model]
set image [file join $build lna_model_tb.vvp]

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

proc sweep_at {run ghz} {
    foreach record [records $run ip1db_sweep] {
        if {abs([lindex $record 0] - $ghz) < 1e-6} {
            return [lindex $record 1]
        }
    }
    error "no ip1db_sweep line at $ghz GHz"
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

set known_run [run_case model_known.par +known]
set plain_run [run_case model_known.par]
set records_run [run_case model_known.par +records]

# COMPILE
test model-compile {model and testbench compile with -g2012 and no warnings} -body {
    list $compile_status $compile_output
} -result {0 {}}

# KNOWN FILE
# The known file picks code 2, with a1 = 5, a3 = 125 and wake_ns = 62.5. At 6 GHz
# the gain of code 2 is 16 dB, midway between 15 and 17 dB, and the NF is 3.5 dB,
# midway between 3.0 and 4.0 dB. With r = (a3 / a1) u^2 = 10^1.6 x^2 the gain is
# 16 + 20 log10(1 - r). At -30 dBm (x = 0.01 V) r = 0.00398107. At the 1 dB point
# 1 - r = 10^(-1/20) (1 - r at -60 dBm), so r = 0.1087526 and the input power is
# 10 log10(10 r) - 16 dBm. Ten dB higher the output is held at (2/3) a1 u_t, and the
# gain is 16 + 20 log10((2/3) / sqrt(3 * 10 r)).
test model-known-passes {the known file passes with +known and prints the six figure lines in order} -body {
    list [lindex $known_run 0] [dict keys [figures $known_run]]
} -result {0 {s21_6g_model_db nf_6g_model_db ip1db_model_dbm wake_model_ns gain_p1db_plus10_model_db checks_passed}}

test model-known-s21 {gain at 6 GHz and -30 dBm is 15.965352 dB} -body {
    near [figure $known_run s21_6g_model_db] 15.965352 2e-6
} -result 1

test model-known-nf {noise figure at 6 GHz is 3.5 dB} -body {
    near [figure $known_run nf_6g_model_db] 3.5 2e-6
} -result 1

test model-known-ip1db {input P-1dB at 6 GHz is -15.635603 dBm} -body {
    near [figure $known_run ip1db_model_dbm] -15.635603 2e-6
} -result 1

test model-known-wake {wake-up is 62.5 ns} -body {
    near [figure $known_run wake_model_ns] 62.5 2e-6
} -result 1

test model-known-plus10 {gain 10 dB over the 1 dB point is 7.342565 dB on the held output} -body {
    near [figure $known_run gain_p1db_plus10_model_db] 7.342565 2e-6
} -result 1

test model-known-checks {+known adds its checks to those of a plain run, with the same figures} -body {
    set known [figures $known_run]
    set plain [figures $plain_run]
    set same 1
    foreach name {s21_6g_model_db nf_6g_model_db ip1db_model_dbm wake_model_ns gain_p1db_plus10_model_db} {
        if {[dict get $known $name] ne [dict get $plain $name]} {
            set same 0
        }
    }
    list [lindex $plain_run 0] [expr {[dict get $plain checks_passed] > 100}] \
        [expr {[dict get $known checks_passed] > [dict get $plain checks_passed] + 12}] $same
} -result {0 1 1 1}

# RECORDS
test model-records-count {+records prints 81 curve lines and 76 sweep lines ahead of the figures} -body {
    set lines [split [lindex $records_run 1] \n]
    set last_record [lindex [lsearch -all -regexp $lines {^(p1db_curve|ip1db_sweep) }] end]
    set first_figure [lsearch -regexp $lines {^s21_6g_model_db = }]
    list [lindex $records_run 0] [llength [records $records_run p1db_curve]] \
        [llength [records $records_run ip1db_sweep]] [expr {$last_record < $first_figure}]
} -result {0 81 76 1}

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

test model-records-sweep-high-gain-above {ip1db at 7.0 GHz (17 dB) is 5.8 dB under 3.1 GHz (11.2 dB)} -body {
    near [expr {[sweep_at $records_run 3.1] - [sweep_at $records_run 7.0]}] 5.8 1e-3
} -result 1

test model-records-sweep-high-gain-below {ip1db at 7.0 GHz (17 dB) is 7.2 dB under 10.6 GHz (9.8 dB)} -body {
    near [expr {[sweep_at $records_run 10.6] - [sweep_at $records_run 7.0]}] 7.2 1e-3
} -result 1

test model-records-sweep-grid {ip1db at 7.0 GHz is 1 dB under the 6 GHz figure, as the gain is 1 dB higher} -body {
    near [expr {[figure $records_run ip1db_model_dbm] - [sweep_at $records_run 7.0]}] 1.0 1e-3
} -result 1

# OTHER VALID FILES
# The grid of the transistor benches, 3.0 to 11.0 GHz without 6.0 GHz, with the
# cubic of the known file. Code 3 gives 16 dB and an NF of 3.4 dB at 5.5 and 6.5 GHz.
test model-bench-grid {a 16-point grid without 6 GHz passes and interpolates at 6 GHz} -body {
    set text "code 3\nwake_ns 85.2\na1 5.0\na3 125.0\n"
    foreach kind {gain nf} {
        for {set code 0} {$code < 8} {incr code} {
            for {set step 0} {$step <= 16} {incr step} {
                set ghz [expr {3.0 + 0.5 * $step}]
                if {$ghz == 6.0} {
                    continue
                }
                if {$kind eq "gain"} {
                    set value [expr {12.0 + 0.5 * $code + 3.0 - abs($ghz - 6.0)}]
                } else {
                    set value [expr {3.0 + 0.1 * $code + 0.2 * abs($ghz - 6.0)}]
                }
                append text [format "%s %d %.1f %.4f\n" $kind $code $ghz $value]
            }
        }
    }
    set run [simulate +parameters=[write_file bench_grid.par $text]]
    list [lindex $run 0] [near [figure $run s21_6g_model_db] 15.965352 2e-6] \
        [near [figure $run nf_6g_model_db] 3.4 2e-6] [near [figure $run wake_model_ns] 85.2 2e-6]
} -result {0 1 1 1}

test model-crlf {a file with CR LF line ends gives the same figures} -body {
    set channel [open [file join $cases model_known.par]]
    set text [string map [list \n \r\n] [read $channel]]
    close $channel
    set run [simulate +parameters=[write_file crlf.par $text]]
    list [lindex $run 0] [figure $run s21_6g_model_db] [figure $run ip1db_model_dbm]
} -result {0 15.965352 -15.635603}

test model-linear {a3 = 0 has no P-1dB, so the run fails} -body {
    set channel [open [file join $cases model_known.par]]
    set text [string map {"a3 125.0" "a3 0"} [read $channel]]
    close $channel
    set run [simulate +parameters=[write_file linear.par $text]]
    list [lindex $run 0] [string match {*a3 is 0 in *linear.par, so the model never compresses and has no P-1dB*} [lindex $run 1]]
} -result {1 1}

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
proc garbled {name} {
    set run [run_case $name]
    if {[regexp {lna_model: (parameter file .*)} [lindex $run 1] -> message]} {
        set message [string map [list [file join $::cases $name] FILE] [lindex [split $message \n] 0]]
    } else {
        set message [lindex $run 1]
    }
    return [list [lindex $run 0] $message]
}

test model-garbled-not-a-number {a value with a unit stuck to it} -body {
    garbled model_garbled_not_a_number.par
} -result {1 {parameter file FILE line 21 is garbled: gain 2 7.0 17.0dB (17.0dB is not a number)}}

test model-garbled-nan {a noise figure of nan} -body {
    garbled model_garbled_nan.par
} -result {1 {parameter file FILE line 59 is garbled: nf 2 4.0 nan (nan is not a number)}}

test model-garbled-missing-code {no nf lines for code 5} -body {
    garbled model_garbled_missing_code.par
} -result {1 {parameter file FILE has no nf line for code 5}}

test model-garbled-duplicate-scalar {a3 given twice} -body {
    garbled model_garbled_duplicate_scalar.par
} -result {1 {parameter file FILE line 8 is garbled: a3 100.0 (a3 given twice, first on line 7)}}

test model-garbled-field-count {a gain line without its value} -body {
    garbled model_garbled_field_count.par
} -result {1 {parameter file FILE line 31 is garbled: gain 4 7.0 (3 fields where gain takes 4)}}

test model-garbled-unknown-key {a misspelt key} -body {
    garbled model_garbled_unknown_key.par
} -result {1 {parameter file FILE line 25 is garbled: gian 3 5.0 15.5 (unknown key gian)}}

test model-garbled-not-rising {two frequencies of code 5 in falling order} -body {
    garbled model_garbled_not_rising.par
} -result {1 {parameter file FILE line 37 is garbled: gain 5 7.0 18.5 (7 GHz does not rise from 9 GHz on line 36)}}

test model-garbled-missing-a1 {no a1 line} -body {
    garbled model_garbled_missing_a1.par
} -result {1 {parameter file FILE has no line for a1}}

test model-garbled-code-out-of-range {a picked code of 8} -body {
    garbled model_garbled_code_out_of_range.par
} -result {1 {parameter file FILE line 4 is garbled: code 8 (code 8, outside 0 to 7)}}

test model-garbled-grid-mismatch {code 3 has 5.5 GHz where the others have 5.0 GHz} -body {
    garbled model_garbled_grid_mismatch.par
} -result {1 {parameter file FILE line 25 is garbled: gain 3 5.5 15.5 (gain grid of code 3 differs from code 0 at point 2)}}

test model-garbled-grid-short {code 5 has no 11 GHz gain point} -body {
    garbled model_garbled_grid_short.par
} -result {1 {parameter file FILE line 37 is garbled: gain 5 9.0 14.5 (code 5 has 4 gain points, code 0 has 5)}}

cleanupTests
