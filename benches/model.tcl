#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib tone.tcl]
source [file join [file dirname [file normalize [info script]]] lib wake.tcl]

namespace eval model {
    variable grid_start 3.0e9
    variable grid_stop 11.0e9
    variable grid_points 81     ;# 0.1 GHz steps, thinned to the table grid
    variable grid_step 0.5e9
    # 6.0 GHz stays out of the tables, so the model's S21 there is an
    # interpolation and the comparison with the transistors means something.
    variable left_out 6.0e9
    # Steps of 0.5 GHz miss the CG tank's peak near 3.8 GHz by up to 1.7 dB,
    # which would put the model's P-1dB at the peak too high, so the table keeps
    # every 0.1 GHz point below 4.5 GHz.
    variable peak_stop 4.5e9
    variable small_dbm -30.0
    # Close to the limit of the input P-1dB row, where the fitted cubic has to
    # be right. The extracted core compresses about 0.4 dB there.
    variable large_dbm -20.0
    variable overdrive_db 10.0
    variable figures {s21_6g_model_db nf_6g_model_db ip1db_model_dbm wake_model_ns gain_p1db_plus10_model_db checks_passed}
}

# GAIN AND NOISE TABLES
# All eight codes, so the model follows the trim pins and not only the
# picked code.
proc model::tables {corner gains code} {
    variable grid_start
    variable grid_stop
    variable grid_points
    set vdd [dict get $corner vdd]
    set control {}
    set outputs {}
    set noise_plot 1
    for {set table_code 0} {$table_code < 8} {incr table_code} {
        lappend control [bench::trim_lines $table_code $vdd] [bench::port_lines] \
            "sp lin $grid_points $grid_start $grid_stop 0" "wrdata table_sp_$table_code.txt s_2_1" \
            [bench::source_lines] "noise v(RFOUT) vsource lin $grid_points $grid_start $grid_stop" \
            "setplot noise$noise_plot" "wrdata table_noise_$table_code.txt inoise_spectrum"
        lappend outputs table_sp_$table_code.txt table_noise_$table_code.txt
        incr noise_plot 2
    }

    # Same band sweep as the search, to show the mismatch sample held
    lappend control [bench::trim_lines $code $vdd] [bench::port_lines] \
        "sp lin 76 3.1e9 10.6e9 0" "wrdata table_check.txt s_2_1"
    lappend outputs table_check.txt
    bench::simulate $corner tables [bench::deck $corner "* keawideband model tables" [join $control \n]] $outputs

    set dir [dict get $corner dir]
    bench::check_same_sample $gains $code [rf::read_sparameters [file join $dir table_check.txt] s_2_1]
    set result [dict create]
    for {set table_code 0} {$table_code < 8} {incr table_code} {
        set sparameters [rf::read_sparameters [file join $dir table_sp_$table_code.txt] s_2_1]
        set noise [rf::read_noise [file join $dir table_noise_$table_code.txt]]
        set gain_rows [grid_rows [dict get $sparameters frequency] [dict get $sparameters s_2_1] rf::db20]
        set nf_rows [grid_rows [dict get $noise frequency] [dict get $noise inoise] rf::noise_figure_db]
        dict set result $table_code [dict create gain $gain_rows nf $nf_rows]
    }
    return $result
}

# Pairs of GHz and value on the table grid.
proc model::grid_rows {frequencies values convert} {
    variable grid_points
    variable grid_start
    variable grid_step
    variable left_out
    variable peak_stop
    if {[llength $frequencies] != $grid_points || [llength $values] != $grid_points} {
        error "a table has [llength $frequencies] frequencies, not $grid_points"
    }
    set rows {}
    foreach frequency $frequencies value $values {
        set steps [expr {($frequency - $grid_start) / $grid_step}]
        set on_grid [expr {abs($steps - round($steps)) < 1e-4}]
        if {abs($frequency - $left_out) < 1e6 || !($on_grid || $frequency < $peak_stop)} {
            continue
        }
        lappend rows [expr {$frequency / 1e9}] [$convert $value]
    }
    if {[llength $rows] != 56} {
        error "the table grid has [expr {[llength $rows] / 2}] points, not 28"
    }
    return $rows
}

# CUBIC
# S21 = a1 - a3 x^2 for an incident amplitude x (half the EMF), through two
# levels.
proc model::cubic {small_dbm small_db large_dbm large_db} {
    set x_small [expr {[compression::emf_peak $small_dbm] / 2.0}]
    set x_large [expr {[compression::emf_peak $large_dbm] / 2.0}]
    set gain_small [expr {10.0 ** ($small_db / 20.0)}]
    set gain_large [expr {10.0 ** ($large_db / 20.0)}]
    set a3 [expr {($gain_small - $gain_large) / ($x_large ** 2 - $x_small ** 2)}]
    if {$a3 <= 0.0} {
        error [format "S21 at 6 GHz does not fall from %.1f to %.1f dBm (%.4f and %.4f dB), so there is no cubic to fit" \
            $small_dbm $large_dbm $small_db $large_db]
    }
    return [dict create a1 [expr {$gain_small + $a3 * $x_small ** 2}] a3 $a3]
}

# PARAMETER FILE
proc model::write_parameters {path corner code wake_ns cubic tables} {
    set handle [open $path w]
    puts $handle "# keawideband model parameters, generated by benches/model.tcl; do not edit"
    puts $handle [format "# corner %s, %s V, %s C, seed '%s', from the sign-off netlist" [dict get $corner corner] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $corner seed]]
    puts $handle "code $code"
    puts $handle [format "wake_ns %.4f" $wake_ns]
    puts $handle [format "a1 %.8g" [dict get $cubic a1]]
    puts $handle [format "a3 %.8g" [dict get $cubic a3]]
    foreach kind {gain nf} {
        for {set table_code 0} {$table_code < 8} {incr table_code} {
            foreach {ghz value} [dict get $tables $table_code $kind] {
                puts $handle [format "%s %d %.3f %.6f" $kind $table_code $ghz $value]
            }
        }
    }
    close $handle
}

# ICARUS RUN
# Compiles the model with its testbench into dir and runs it on one parameter
# file. The testbench checks itself and stops with an error on a failed check.
proc model::icarus {dir parameters {plusargs {}}} {
    set sources [file join $bench::root model]
    set compiled [file join $dir lna_model_tb.vvp]
    set log_path [file join $dir lna_model_tb.log]
    file delete -force $compiled $log_path
    if {[catch {exec iverilog -g2012 -o $compiled [file join $sources lna_model.sv] \
            [file join $sources lna_model_tb.sv] 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    set status [catch {exec vvp -n $compiled +parameters=$parameters {*}$plusargs >$log_path 2>@1} message]
    set handle [open $log_path r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "the model's testbench failed ($message), see $log_path"
    }
    return $text
}

proc model::figures {text} {
    variable figures
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $figures} {
            compression::check_number $value "model figure $name"
            if {[dict exists $result $name]} {
                error "the model's testbench printed $name twice"
            }
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "the model's testbench printed no $name"
        }
    }
    if {[dict get $result checks_passed] < 1} {
        error "the model's testbench ran no checks"
    }
    return $result
}

proc run_model {} {
    set corner [bench::corner]
    set dir [dict get $corner dir]
    bench::open_log [file join $dir model.log]
    bench::note "corner [dict get $corner corner], [dict get $corner vdd] V, [dict get $corner temp] C, seed '[dict get $corner seed]'"

    # TRIM SEARCH
    set pick [dict get [bench::search $corner 0] corner]
    set code [dict get $pick code]
    set gains [dict get $pick gains]
    if {![dict get $pick met]} {
        bench::note "no code meets 9 dB at this corner, so code $code (the highest gain) is used"
    }

    # TRANSISTOR RUNS
    set tables [model::tables $corner $gains $code]
    set small_db [tone::gain $corner $code $gains [tone::window] $model::small_dbm]
    set large_db [tone::gain $corner $code $gains [tone::window] $model::large_dbm]
    set cubic [model::cubic $model::small_dbm $small_db $model::large_dbm $large_db]
    bench::note [format "cubic: a1 %.5f, a3 %.5f 1/V^2" [dict get $cubic a1] [dict get $cubic a3]]
    # The wake run is at its own code, the one with the least stack current.
    set wake_ns [dict get [wake::measure $corner] wake_ns]

    # MODEL
    set parameters [file join $dir lna_model.par]
    model::write_parameters $parameters $corner $code $wake_ns $cubic $tables
    set result [model::figures [model::icarus $dir $parameters]]
    bench::note "model testbench: [dict get $result checks_passed] checks passed"

    # OVERDRIVE
    set overdrive_dbm [expr {[dict get $result ip1db_model_dbm] + $model::overdrive_db}]
    set overdrive_db [tone::gain $corner $code $gains [tone::window] $overdrive_dbm]

    # FIGURES
    bench::figure code %d $code
    bench::figure s21_6g_transistor_db %.4f $small_db
    bench::figure s21_6g_model_db %.4f [dict get $result s21_6g_model_db]
    bench::figure s21_error_db %.4f [expr {abs([dict get $result s21_6g_model_db] - $small_db)}]
    bench::figure nf_6g_model_db %.4f [dict get $result nf_6g_model_db]
    bench::figure ip1db_model_dbm %.3f [dict get $result ip1db_model_dbm]
    bench::figure wake_model_ns %.3f [dict get $result wake_model_ns]
    bench::figure gain_p1db_plus10_model_db %.4f [dict get $result gain_p1db_plus10_model_db]
    bench::figure gain_p1db_plus10_transistor_db %.4f $overdrive_db
}

# The records source this file for its procedures.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch run_model message]} {
        bench::fail $message
    }
}
