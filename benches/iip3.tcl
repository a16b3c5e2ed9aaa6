#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] lib twotone.tcl]

namespace eval iip3 {
    variable low 6.0e9
    variable high 6.1e9
    variable levels {-39.0 -36.0 -33.0 -30.0}  ;# dBm for each tone
    # Fifth-order products fall at 5.8 and 6.3 GHz, so the floor is read
    # where only products of order 11 and above fall.
    variable floor_frequencies {5.4e9 6.6e9}
    variable floor_margin_db 20.0
    variable slope_min 2.7
    variable slope_max 3.3
    # The window opens at 13 ns, not at 3 ns as in p1db.tcl. The lightly
    # damped CG tank rings near 3.8 GHz once the tones switch on, and over 3
    # to 13 ns its skirt stands only 27 dB under a product at -36 dBm, which
    # it moves by 0.3 dB. Over 13 to 23 ns the tones and products agree within
    # 0.01 dB with a window at 23 to 33 ns (tt, code 0).
    variable window_start 13e-9
    variable stop 23e-9
    variable save_start 12.5e-9
    # Tighter than p1db.tcl, because the products sit 60 dB under the tones.
    # The lowest level runs once more at the p1db settings to show how far
    # the products move with the tolerances.
    variable max_step 1e-12
    variable options "method = gear reltol = 1e-6 vntol = 1e-9 abstol = 1e-15"
    variable check_max_step 1.6667e-12
    variable check_options "method = gear reltol = 1e-4"
    variable count 0
}

# One transient at one level, in its own ngspice process on the same circuit
# text with the second tone added.
proc iip3::measure {corner code gains dbm options max_step} {
    variable low
    variable high
    variable floor_frequencies
    variable window_start
    variable stop
    variable save_start
    variable count
    incr count
    set emf [compression::emf_peak $dbm]
    set name tran_$count
    set control [list [bench::trim_lines $code [dict get $corner vdd]] [bench::port_lines] \
        "sp lin 76 3.1e9 10.6e9 0" "wrdata ${name}_sp.txt s_2_1" \
        [bench::source_lines] "alter @vsource\[sin\] = \[ 0 $emf $low \]" \
        "alter @vtone2\[sin\] = \[ 0 $emf $high \]" \
        "option $options" "save v(rfout)" \
        "tran 1p $stop $save_start $max_step" "wrdata $name.txt v(rfout)"]
    set text [bench::deck $corner "* keawideband iip3 testbench" [join $control \n]]
    bench::simulate $corner $name [twotone::add_tone $text tone2 $high] [list ${name}_sp.txt $name.txt]

    set dir [dict get $corner dir]
    bench::check_same_sample $gains $code [rf::read_sparameters [file join $dir ${name}_sp.txt] s_2_1]
    lassign [twotone::products $low $high] product_low product_high
    set table [datafile::read [file join $dir $name.txt]]
    set amplitudes [twotone::amplitudes [datafile::scale $table] [datafile::real $table v(rfout)] \
        [list $low $high $product_low $product_high {*}$floor_frequencies] $window_start $stop]

    set result [dict create dbm $dbm]
    foreach key {tone_low tone_high product_low product_high} frequency [list $low $high $product_low $product_high] {
        dict set result $key [twotone::dbm [dict get $amplitudes $frequency]]
    }
    dict set result floors [lmap frequency $floor_frequencies {twotone::dbm [dict get $amplitudes $frequency]}]
    bench::note [format "run %d: code %d, %.3f dBm each tone, EMF %.6f V peak each, maximum step %.4g ps, %s" \
        $count $code $dbm $emf [expr {$max_step * 1e12}] $options]
    return $result
}

proc iip3::level_line {result} {
    return [format "%.3f dBm: tones out %.3f %.3f dBm, products out %.3f %.3f dBm, floor %s dBm" \
        [dict get $result dbm] [dict get $result tone_low] [dict get $result tone_high] \
        [dict get $result product_low] [dict get $result product_high] \
        [join [lmap value [dict get $result floors] {format %.3f $value}] " "]]
}

proc iip3::gigahertz {frequencies} {
    return [lmap frequency $frequencies {format %.4g [expr {$frequency / 1e9}]}]
}

proc iip3::run {} {
    variable low
    variable high
    variable levels
    variable floor_frequencies
    variable floor_margin_db
    variable slope_min
    variable slope_max
    variable window_start
    variable stop
    variable max_step
    variable options
    variable check_max_step
    variable check_options

    set corner [bench::begin iip3]
    set dir [dict get $corner dir]

    # TRIM SEARCH
    set pick [bench::corner_pick $corner]
    set code [dict get $pick code]
    set gains [dict get $pick gains]

    # TWO TONES
    bench::note [format "tones %s GHz, third-order products %s GHz, floor read at %s GHz" \
        [join [gigahertz [list $low $high]] " and "] [join [gigahertz [twotone::products $low $high]] " and "] \
        [join [gigahertz $floor_frequencies] " and "]]
    bench::note [format "window %.4g to %.4g ns, maximum step %.4g ps, options %s" \
        [expr {$window_start * 1e9}] [expr {$stop * 1e9}] [expr {$max_step * 1e12}] $options]
    set results [lmap dbm $levels {measure $corner $code $gains $dbm $options $max_step}]
    foreach result $results {
        bench::note "level [level_line $result]"
    }

    # TOLERANCE CHECK
    set check [measure $corner $code $gains [lindex $levels 0] $check_options $check_max_step]
    bench::note "check [level_line $check]"
    set first [lindex $results 0]
    bench::note [format "check: at %.3f dBm a maximum step of %.4g ps and options %s move the products by %.3f and %.3f dB" \
        [dict get $first dbm] [expr {$check_max_step * 1e12}] $check_options \
        [expr {[dict get $check product_low] - [dict get $first product_low]}] \
        [expr {[dict get $check product_high] - [dict get $first product_high]}]]

    # SLOPES
    set inputs [lmap result $results {dict get $result dbm}]
    set fundamental [twotone::fit $inputs [lmap result $results \
        {expr {([dict get $result tone_low] + [dict get $result tone_high]) / 2.0}}]]
    bench::note [format "fundamental slope %.3f" [dict get $fundamental slope]]
    set sides [dict create]
    lassign [gigahertz [twotone::products $low $high]] product_low product_high
    set products [dict create low $product_low high $product_high]
    foreach side {low high} {
        set fit [twotone::fit $inputs [lmap result $results {dict get $result product_$side}]]
        set intercept [twotone::intercept [dict get $first dbm] [dict get $first tone_$side] [dict get $first product_$side]]
        lassign [twotone::crossing $fundamental $fit] fit_iip3 fit_oip3
        bench::note [format "%s side: IM3 slope %.3f, IIP3 %.3f dBm and OIP3 %.3f dBm at %.3f dBm, fitted lines cross at %.3f dBm in, %.3f dBm out" \
            $side [dict get $fit slope] [dict get $intercept iip3_dbm] [dict get $intercept oip3_dbm] \
            [dict get $first dbm] $fit_iip3 $fit_oip3]
        dict set sides $side [dict merge $intercept [dict create slope [dict get $fit slope]]]
        if {[dict get $fit slope] < $slope_min || [dict get $fit slope] > $slope_max} {
            bench::note [format "FAIL: the IM3 slope of the %s GHz product is %.3f, outside %.1f to %.1f" \
                [dict get $products $side] [dict get $fit slope] $slope_min $slope_max]
        }
    }

    # The lower IIP3 of the two sides stands, and so does the IM3 slope
    # farther from 3.
    set worst [expr {[dict get $sides low iip3_dbm] <= [dict get $sides high iip3_dbm] ? "low" : "high"}]
    set steep [expr {abs([dict get $sides low slope] - 3.0) >= abs([dict get $sides high slope] - 3.0) ? "low" : "high"}]

    # NUMERICAL FLOOR
    set smallest [tcl::mathfunc::min {*}[concat {*}[lmap result $results \
        {list [dict get $result product_low] [dict get $result product_high]}]]]
    set floor [tcl::mathfunc::max {*}[concat {*}[lmap result $results {dict get $result floors}]]]
    set margin [expr {$smallest - $floor}]
    bench::note [format "floor: highest %.3f dBm against the smallest product %.3f dBm, %.2f dB under" \
        $floor $smallest $margin]
    if {$margin < $floor_margin_db} {
        bench::note [format "FAIL: the floor is %.2f dB under the smallest product, not %.1f dB" $margin $floor_margin_db]
    }

    # FIGURES
    bench::figure code %d $code
    bench::figure iip3_dbm %.3f [dict get $sides $worst iip3_dbm]
    bench::figure oip3_dbm %.3f [dict get $sides $worst oip3_dbm]
    bench::figure im3_slope %.3f [dict get $sides $steep slope]
    bench::figure fundamental_slope %.3f [dict get $fundamental slope]
    bench::figure floor_margin_db %.2f $margin
}

if {[catch iip3::run message]} {
    bench::fail $message
}
