#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib tone.tcl]
source [file join [file dirname [file normalize [info script]]] lib wake.tcl]

namespace eval model {
    variable ranges {full lp}
    variable grid_start 3.0e9
    variable grid_stop 11.0e9
    variable grid_points 81     ;# 0.1 GHz steps, thinned to the table grid
    variable grid_step 0.5e9
    # 6.0 GHz stays out of the tables, so the model's S21 there is an
    # interpolation and the comparison with the transistors means something.
    variable left_out 6.0e9
    # Steps of 0.5 GHz miss the CG tank's peak near 3.8 GHz by up to 1.7 dB,
    # so the table keeps every 0.1 GHz point below 4.5 GHz, and the gain peak
    # of each range wherever it falls.
    variable peak_stop 4.5e9
    variable small_dbm -30.0
    # Near the 6 GHz P-1dB row of each range, where the fitted cubic has to be
    # right. Each compresses about 0.4 dB on the schematic at tt.
    variable large_dbm {full -20.0 lp -22.0}
    variable overdrive_db 10.0

    # COMPRESSION AT THE GAIN PEAK
    # The CG tank rings near 3.8 GHz for about 10 ns after the tone starts, so
    # the window opens at 13 ns and holds about 5 ns. A tone 40 dB under
    # compression must give the .sp gain within 0.1 dB before the window is
    # trusted, and that tone is also the small level of the fit.
    variable peak_window_start 13e-9
    variable peak_window_length 5e-9
    variable check_dbm -46.0
    variable check_db 0.1
    variable peak_large_dbm -30.0
    # A band that peaks less than this over its 6 GHz gain keeps the 6 GHz
    # compression everywhere.
    variable peak_spread_db 0.5

    # A large tone that compresses outside fit_low_db to fit_high_db is run once
    # more at the level where the cubic puts fit_target_db, moved by at most
    # fit_step_db.
    variable fit_low_db 0.2
    variable fit_high_db 1.5
    variable fit_target_db 0.5
    variable fit_step_db 10.0

    # The transistors' P-1dB at the full range's peak, bisected around the
    # model's figure, at tt alone because each run lasts 18 ns. Three runs over
    # 2 dB each side bracket any point within 1.5 dB of the model's to 0.5 dB,
    # and one farther off is printed at the range end, which fails a 1 dB row
    # as it should.
    variable bisect_corners {tt}
    variable bisect_span_db 2.0
    variable bisect_runs 3

    variable figures {s21_6g_model_db nf_6g_model_db ip1db_model_dbm wake_model_ns gain_p1db_plus10_model_db
        peak_model_ghz ip1db_peak_model_dbm s21_6g_lp_model_db nf_6g_lp_model_db ip1db_lp_model_dbm
        peak_lp_model_ghz ip1db_peak_lp_model_dbm checks_passed}
}

# RANGES
# Each range runs in its own folder, with the LP pin that bench::circuit
# reads from bench::range.
proc model::range_corner {corner range} {
    set bench::range $range
    set dir [file join [dict get $corner dir] $range]
    file mkdir $dir
    dict set corner dir $dir
    return $corner
}

# The range's trim search at the corner, with the peak of the picked code's
# band sweep and its S21 at 6 GHz.
proc model::pick {corner} {
    set pick [bench::corner_pick $corner]
    set code [dict get $pick code]
    set sparameters [rf::read_sparameters [file join [dict get $corner dir] search_corner_$code.txt] s_2_1]
    set peak [rf::peak $sparameters 3.1e9 10.6e9]
    set s21_6g [rf::db20 [rf::spot [dict get $sparameters s_2_1] [dict get $sparameters frequency] 6e9]]
    bench::note [format "%s code %d: S21 %.4f dB at 6 GHz, highest %.4f dB at %.4g GHz" $bench::range $code \
        $s21_6g [dict get $peak s21_db] [expr {[dict get $peak frequency] / 1e9}]]
    return [dict merge $pick [dict create peak_hz [dict get $peak frequency] peak_db [dict get $peak s21_db] \
        s21_6g_db $s21_6g]]
}

# GAIN, NOISE AND GATE TABLES
# All eight codes, so the model follows the trim pins and not only the
# picked code. keep lists frequencies that the tables hold besides the grid.
# The gate table is M2's gate voltage over the incident amplitude (half the
# source EMF), from an AC run with the 50 ohm source and load.
proc model::tables {corner gains code keep} {
    variable grid_start
    variable grid_stop
    variable grid_points
    set vdd [dict get $corner vdd]
    set gate [gate_node [dict get $corner netlist]]
    set control {}
    set outputs {}
    set noise_plot 1
    for {set table_code 0} {$table_code < 8} {incr table_code} {
        lappend control [bench::trim_lines $table_code $vdd] [bench::port_lines] \
            "sp lin $grid_points $grid_start $grid_stop 0" "wrdata table_sp_$table_code.txt s_2_1" \
            [bench::source_lines] "noise v(RFOUT) vsource lin $grid_points $grid_start $grid_stop" \
            "setplot noise$noise_plot" "wrdata table_noise_$table_code.txt inoise_spectrum" \
            "ac lin $grid_points $grid_start $grid_stop" "let gate = 2 * v($gate)" \
            "wrdata table_gate_$table_code.txt gate"
        lappend outputs table_sp_$table_code.txt table_noise_$table_code.txt table_gate_$table_code.txt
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
        set gain_rows [grid_rows [dict get $sparameters frequency] [dict get $sparameters s_2_1] rf::db20 $keep]
        set nf_rows [grid_rows [dict get $noise frequency] [dict get $noise inoise] rf::noise_figure_db $keep]
        set gate [datafile::read [file join $dir table_gate_$table_code.txt]]
        set gate_rows [grid_rows [datafile::scale $gate] [datafile::complex $gate gate] rf::db20 $keep]
        dict set result $table_code [dict create gain $gain_rows nf $nf_rows gate $gate_rows]
    }
    return $result
}

# M2's gate is a net inside the core, xcs_g2 once extracted flat and xcs.g2
# in the block netlists.
proc model::gate_node {netlist_path} {
    set netlist [bench::read_text $netlist_path]
    if {[regexp {(?i)\sxcs_g2(\s|$)} $netlist]} {
        return xlna.xcore.xcs_g2
    }
    if {[regexp -line {(?i)^\.subckt\s+cs_stage\s} $netlist]} {
        return xlna.xcore.xcs.g2
    }
    error "the core netlist has neither a net xcs_g2 nor a block cs_stage, so M2's gate cannot be probed"
}

# Frequencies of the table in Hz: the 0.5 GHz grid, every 0.1 GHz below
# peak_stop and the kept ones, without left_out.
proc model::table_frequencies {keep} {
    variable grid_start
    variable grid_stop
    variable grid_step
    variable left_out
    variable peak_stop
    set frequencies {}
    for {set step 0} {$grid_start + $step * $grid_step <= $grid_stop + 1e6} {incr step} {
        lappend frequencies [expr {$grid_start + $step * $grid_step}]
    }
    for {set step 1} {$grid_start + $step * 1e8 < $peak_stop - 1e6} {incr step} {
        lappend frequencies [expr {$grid_start + $step * 1e8}]
    }
    lappend frequencies {*}$keep
    set result {}
    foreach frequency [lsort -real $frequencies] {
        if {abs($frequency - $left_out) < 1e6} {
            continue
        }
        if {[llength $result] && abs($frequency - [lindex $result end]) < 1e6} {
            continue
        }
        lappend result $frequency
    }
    return $result
}

# Pairs of GHz and value on the table's frequencies, which the sweep must hold.
proc model::grid_rows {frequencies values convert keep} {
    variable grid_points
    if {[llength $frequencies] != $grid_points || [llength $values] != $grid_points} {
        error "a table has [llength $frequencies] frequencies, not $grid_points"
    }
    set rows {}
    foreach wanted [table_frequencies $keep] {
        set found 0
        foreach frequency $frequencies value $values {
            if {abs($frequency - $wanted) < 1e6} {
                lappend rows [expr {$frequency / 1e9}] [$convert $value]
                set found 1
                break
            }
        }
        if {!$found} {
            error [format "the table sweep has no point at %.4g GHz" [expr {$wanted / 1e9}]]
        }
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
        error [format "S21 does not fall from %.1f to %.1f dBm (%.4f and %.4f dB), so there is no cubic to fit" \
            $small_dbm $large_dbm $small_db $large_db]
    }
    return [dict create a1 [expr {$gain_small + $a3 * $x_small ** 2}] a3 $a3]
}

# Level for a second large tone, where the cubic through the first puts
# fit_target_db of compression.
proc model::next_level {level_dbm compression_db} {
    variable fit_target_db
    variable fit_step_db
    compression::check_number $compression_db "compression at [format %.2f $level_dbm] dBm"
    if {$compression_db <= 0.0} {
        return [expr {$level_dbm + $fit_step_db}]
    }
    set ratio [expr {(1.0 - 10.0 ** (-$fit_target_db / 20.0)) / (1.0 - 10.0 ** (-$compression_db / 20.0))}]
    set move [expr {10.0 * log10($ratio)}]
    return [expr {$level_dbm + max(-$fit_step_db, min($fit_step_db, $move))}]
}

# The cubic through a small level that has run and a large one, which runs
# again once if its compression is out of the fit's range.
proc model::fit {corner code gains window small_dbm small_db large_dbm} {
    variable fit_low_db
    variable fit_high_db
    set ghz [format %.4g [expr {[dict get $window frequency] / 1e9}]]
    set large_db [tone::gain $corner $code $gains $window $large_dbm]
    set compression [expr {$small_db - $large_db}]
    if {$compression < $fit_low_db || $compression > $fit_high_db} {
        set level [next_level $large_dbm $compression]
        bench::note [format "%s GHz: %.4f dB of compression at %.2f dBm is outside %.2f to %.2f dB, so the large tone runs at %.2f dBm" \
            $ghz $compression $large_dbm $fit_low_db $fit_high_db $level]
        set large_dbm $level
        set large_db [tone::gain $corner $code $gains $window $large_dbm]
        set compression [expr {$small_db - $large_db}]
    }
    set cubic [cubic $small_dbm $small_db $large_dbm $large_db]
    bench::note [format "%s GHz: %.4f dB at %.2f dBm, %.4f dB at %.2f dBm, a1 %.5f, a3 %.5f 1/V^2" $ghz \
        $small_db $small_dbm $large_db $large_dbm [dict get $cubic a1] [dict get $cubic a3]]
    return [dict merge $cubic [dict create large_dbm $large_dbm compression_db $compression]]
}

# The window at the gain peak, trusted once a small tone gives the .sp gain.
proc model::peak_window {corner code gains frequency small_gain} {
    variable peak_window_start
    variable peak_window_length
    variable check_dbm
    set window [tone::cycles_window $frequency $peak_window_start $peak_window_length]
    set check_gain [tone::gain $corner $code $gains $window $check_dbm]
    set offset [expr {$check_gain - $small_gain}]
    bench::note [format "check at %.4g GHz: %.1f dBm gives %.4f dB against %.4f dB from .sp, %+.4f dB" \
        [expr {$frequency / 1e9}] $check_dbm $check_gain $small_gain $offset]
    return [dict create window $window gain_db $check_gain offset_db $offset]
}

# COMPRESSION ANCHORS
# A cubic at 6 GHz and, where the band peaks well over the 6 GHz gain and the
# window there is trusted, one at the peak. The -30 dBm tone is also the
# transistors' S21 for the agreement. An untrusted window leaves the model
# without its peak anchor and is printed, so that its row fails while the
# others are still judged.
proc model::anchors {corner range pick} {
    variable small_dbm
    variable large_dbm
    variable peak_large_dbm
    variable peak_spread_db
    variable check_dbm
    variable check_db
    set code [dict get $pick code]
    set gains [dict get $pick gains]

    set small_db [tone::gain $corner $code $gains [tone::window] $small_dbm]
    set anchors [list [dict merge [fit $corner $code $gains [tone::window] $small_dbm $small_db \
        [dict get $large_dbm $range]] [dict create hz $tone::frequency]]]
    set result [dict create small_db $small_db]

    set peak_hz [dict get $pick peak_hz]
    set spread [expr {[dict get $pick peak_db] - [dict get $pick s21_6g_db]}]
    if {$spread < $peak_spread_db || abs($peak_hz - $tone::frequency) < 1e6} {
        bench::note [format "%s: the band peaks %.3f dB over its 6 GHz gain, so the 6 GHz compression stands everywhere" \
            $range $spread]
    } else {
        set check [peak_window $corner $code $gains $peak_hz [dict get $pick peak_db]]
        dict set result check_offset_db [dict get $check offset_db]
        if {abs([dict get $check offset_db]) > $check_db} {
            bench::note [format "%s: the window at %.4g GHz is not trusted (more than %.2f dB off .sp), so the model has no peak anchor" \
                $range [expr {$peak_hz / 1e9}] $check_db]
        } else {
            set window [dict get $check window]
            lappend anchors [dict merge [fit $corner $code $gains $window $check_dbm [dict get $check gain_db] \
                $peak_large_dbm] [dict create hz $peak_hz]]
            dict set result peak_window $window
        }
    }
    dict set result anchors $anchors
    return $result
}

# PARAMETER FILE
# ranges maps each range to its code, anchors and tables.
proc model::write_parameters {path corner wake_ns ranges} {
    set handle [open $path w]
    puts $handle "# keawideband model parameters, generated by benches/model.tcl; do not edit"
    puts $handle [format "# corner %s, %s V, %s C, seed '%s', from the sign-off netlist" [dict get $corner corner] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $corner seed]]
    puts $handle [format "wake_ns %.4f" $wake_ns]
    dict for {range data} $ranges {
        puts $handle "code $range [dict get $data code]"
    }
    dict for {range data} $ranges {
        foreach anchor [dict get $data anchors] {
            puts $handle [format "compression %s %.3f %.8g %.8g" $range [expr {[dict get $anchor hz] / 1e9}] \
                [dict get $anchor a1] [dict get $anchor a3]]
        }
    }
    foreach kind {gain nf gate} {
        dict for {range data} $ranges {
            for {set table_code 0} {$table_code < 8} {incr table_code} {
                foreach {ghz value} [dict get $data tables $table_code $kind] {
                    puts $handle [format "%s %s %d %.3f %.6f" $kind $range $table_code $ghz $value]
                }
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
    set text [bench::read_text $log_path]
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

# TRANSISTORS AT THE PEAK
# Bisection of the P-1dB at the peak, around the model's figure.
proc model::peak_bisection {corner pick window model_dbm} {
    variable bisect_span_db
    variable bisect_runs
    set low [expr {$model_dbm - $bisect_span_db}]
    set high [expr {$model_dbm + $bisect_span_db}]
    set result [compression::search [list tone::gain $corner [dict get $pick code] [dict get $pick gains] $window] \
        [dict get $pick peak_db] $low $high $bisect_runs]
    foreach point [dict get $result points] {
        bench::note [format "peak bisection, %.3f dBm: %.4f dB, compression %.4f dB" {*}$point]
    }
    if {![dict get $result bracketed]} {
        bench::note [format "the 1 dB point at the peak is not within %.1f to %.1f dBm: the search ran into the %s end, and %.1f dBm is printed" \
            $low $high [dict get $result reached] [dict get $result ip1db_dbm]]
    }
    return [dict get $result ip1db_dbm]
}

proc run_model {} {
    set corner [bench::corner]
    set dir [dict get $corner dir]
    bench::open_log [file join $dir model.log]
    bench::note "corner [dict get $corner corner], [dict get $corner vdd] V, [dict get $corner temp] C, seed '[dict get $corner seed]'"

    # TRIM SEARCH
    # Both ranges first, because the tables keep both ranges' peaks.
    set picks [dict create]
    set keep {}
    foreach range $model::ranges {
        set pick [model::pick [model::range_corner $corner $range]]
        dict set picks $range $pick
        lappend keep [dict get $pick peak_hz]
    }

    # TRANSISTOR RUNS
    set ranges [dict create]
    foreach range $model::ranges {
        set range_corner [model::range_corner $corner $range]
        set pick [dict get $picks $range]
        set tables [model::tables $range_corner [dict get $pick gains] [dict get $pick code] $keep]
        set anchors [model::anchors $range_corner $range $pick]
        dict set ranges $range [dict merge $anchors [dict create code [dict get $pick code] tables $tables]]
    }
    # The wake run is at its own code, the one with the least stack current,
    # in the full range.
    set bench::range full
    set wake_ns [dict get [wake::measure $corner] wake_ns]

    # MODEL
    set parameters [file join $dir lna_model.par]
    model::write_parameters $parameters $corner $wake_ns $ranges
    set result [model::figures [model::icarus $dir $parameters]]
    bench::note "model testbench: [dict get $result checks_passed] checks passed"
    foreach {range name} {full peak_model_ghz lp peak_lp_model_ghz} {
        set anchor [lindex [dict get $ranges $range anchors] end]
        if {abs([dict get $result $name] * 1e9 - [dict get $anchor hz]) > 1e6} {
            error "the model's $range peak is at [dict get $result $name] GHz, its highest anchor at [expr {[dict get $anchor hz] / 1e9}] GHz"
        }
    }

    # OVERDRIVE
    set full_corner [model::range_corner $corner full]
    set full [dict get $picks full]
    set overdrive_dbm [expr {[dict get $result ip1db_model_dbm] + $model::overdrive_db}]
    set overdrive_db [tone::gain $full_corner [dict get $full code] [dict get $full gains] [tone::window] $overdrive_dbm]

    # PEAK AGREEMENT
    set bisect 0
    if {[dict get $corner corner] in $model::bisect_corners} {
        if {[dict exists $ranges full peak_window]} {
            set bisect 1
            set peak_dbm [model::peak_bisection $full_corner $full [dict get $ranges full peak_window] \
                [dict get $result ip1db_peak_model_dbm]]
        } else {
            bench::note "the full range has no peak anchor, so the transistors are not bisected at the peak"
        }
    }

    # FIGURES
    bench::figure code %d [dict get $ranges full code]
    bench::figure code_lp %d [dict get $ranges lp code]
    foreach {range suffix} {full "" lp _lp} {
        set transistor [dict get $ranges $range small_db]
        set model_db [dict get $result s21_6g${suffix}_model_db]
        bench::figure s21_6g${suffix}_transistor_db %.4f $transistor
        bench::figure s21_6g${suffix}_model_db %.4f $model_db
        bench::figure s21_error${suffix}_db %.4f [expr {abs($model_db - $transistor)}]
        bench::figure nf_6g${suffix}_model_db %.4f [dict get $result nf_6g${suffix}_model_db]
        bench::figure ip1db${suffix}_model_dbm %.3f [dict get $result ip1db${suffix}_model_dbm]
        bench::figure peak${suffix}_ghz %.2f [expr {[dict get $picks $range peak_hz] / 1e9}]
        bench::figure ip1db_peak${suffix}_model_dbm %.3f [dict get $result ip1db_peak${suffix}_model_dbm]
        if {[dict exists $ranges $range check_offset_db]} {
            bench::figure check_offset${suffix}_db %.4f [expr {abs([dict get $ranges $range check_offset_db])}]
        }
    }
    bench::figure wake_model_ns %.3f [dict get $result wake_model_ns]
    bench::figure gain_p1db_plus10_model_db %.4f [dict get $result gain_p1db_plus10_model_db]
    bench::figure gain_p1db_plus10_transistor_db %.4f $overdrive_db
    if {$bisect} {
        bench::figure ip1db_peak_transistor_dbm %.3f $peak_dbm
        bench::figure ip1db_peak_error_db %.3f [expr {abs([dict get $result ip1db_peak_model_dbm] - $peak_dbm)}]
    }
}

# The records and the tests source this file for its procedures.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch run_model message]} {
        bench::fail $message
    }
}
