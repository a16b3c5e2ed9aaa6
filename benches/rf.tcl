#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

proc run_rf {} {
    bench::take_range $::argv
    set corner [bench::begin rf]
    set dir [dict get $corner dir]

    # TRIM SEARCH
    set search [bench::search $corner 1]
    set pick [dict get $search corner]
    set fixed [dict get $search insertion]
    set code [dict get $pick code]
    set code_fixed [dict get $fixed code]

    # FINAL RUNS AT THE CORNER
    # The picked code and the code picked at trim insertion both run at the
    # corner's own temperature and supply.
    set vdd [dict get $corner vdd]
    set control {}
    set outputs {}
    set noise_plot 1
    foreach {label chosen} [list picked $code fixed $code_fixed] {
        lappend control [bench::trim_lines $chosen $vdd] [bench::port_lines] \
            "sp lin 200 0.1e9 20e9 0" "wrdata sp_$label.txt s_1_1 s_2_1 s_1_2 s_2_2" \
            [bench::source_lines] "noise v(RFOUT) vsource lin 76 3.1e9 10.6e9" \
            "setplot noise$noise_plot" "wrdata noise_$label.txt inoise_spectrum"
        lappend outputs sp_$label.txt noise_$label.txt
        incr noise_plot 2
    }
    bench::simulate $corner final [bench::deck $corner "* keawideband rf testbench" [join $control \n]] $outputs

    set gains [dict get $pick gains]
    set figures [dict create]
    foreach {label chosen} [list picked $code fixed $code_fixed] {
        bench::check_same_sample $gains $chosen [rf::read_sparameters [file join $dir sp_$label.txt]]
        dict set figures $label [rf::figures [file join $dir sp_$label.txt] [file join $dir noise_$label.txt]]
    }

    # FIGURES
    set main [dict get $figures picked]
    bench::figure code %d $code
    foreach name {s21_min_db s21_max_db s21_6g_db s11_max_db nf_max_db} {
        bench::figure $name %.4f [dict get $main $name]
    }
    foreach name {k_min mu_min} {
        bench::figure $name %.6g [dict get $main $name]
    }
    foreach name {s21_3g1_db s21_10g6_db s11_3g1_db s11_6g_db s11_10g6_db nf_3g1_db nf_6g_db nf_10g6_db} {
        bench::figure $name %.4f [dict get $main $name]
    }
    bench::figure trim_met %d [dict get $pick met]
    if {![dict get $pick met]} {
        bench::note "no code meets [format %g [bench::gain_row]] dB at this corner, so code $code (the highest gain) is reported"
    }

    set other [dict get $figures fixed]
    bench::figure code_fixed %d $code_fixed
    foreach {name source} {s21_min_fixed_db s21_min_db s11_max_fixed_db s11_max_db nf_max_fixed_db nf_max_db} {
        bench::figure $name %.4f [dict get $other $source]
    }
    bench::figure k_min_fixed %.6g [dict get $other k_min]
    bench::figure mu_min_fixed %.6g [dict get $other mu_min]
}

if {[catch run_rf message]} {
    bench::fail $message
}
