package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-iip3-[pid]]
set cases [file join $scratch cases]
set attenuator [file join $root tests cases attenuator]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib twotone.tcl]
source [file join $root tests cases twotone_cases.tcl]

# CASE FILES
file delete -force $scratch
twotone_cases::write $cases

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Spectrum of a case file at the bench's window.
proc case_amplitudes {name frequencies {stop 13e-9}} {
    set table [datafile::read [file join $::cases $name]]
    return [twotone::amplitudes [datafile::scale $table] [datafile::real $table v(rfout)] $frequencies 3e-9 $stop]
}

# Tone and product levels of a cubic case, in dBm, as the bench takes them.
proc cubic_levels {dbm} {
    set amplitudes [case_amplitudes twotone_cubic_m[expr {-$dbm}].txt {6.0e9 6.1e9 5.9e9 6.2e9}]
    return [lmap frequency {6.0e9 6.1e9 5.9e9 6.2e9} {twotone::dbm [dict get $amplitudes $frequency]}]
}

# Closed form of the cubic case at a level: the tone is g1 a (1 - 3 r) and
# each product g1 a r, where r is the square of a over its value at the IIP3.
proc cubic_expected {dbm} {
    set r [expr {10.0 ** (($dbm - $twotone_cases::iip3_dbm) / 10.0)}]
    set tone_dbm [expr {$dbm + 20.0 * log10($twotone_cases::g1 * (1.0 - 3.0 * $r))}]
    set product_dbm [expr {$dbm + 20.0 * log10($twotone_cases::g1 * $r)}]
    return [list $tone_dbm $product_dbm]
}

# PRODUCTS AND POWER
test iip3-products {the third-order products of 6.0 and 6.1 GHz are at 5.9 and 6.2 GHz} -body {
    lmap frequency [twotone::products 6.0e9 6.1e9] {format %.4g [expr {$frequency / 1e9}]}
} -result {5.9 6.2}

test iip3-dbm {0.316228 V peak is 0 dBm and 1 V peak is 10 dBm in 50 ohm} -body {
    list [near [twotone::dbm 0.316228] 0.0 1e-4] [near [twotone::dbm 1.0] 10.0 1e-9]
} -result {1 1}

test iip3-dbm-zero {no amplitude has no power} -body {
    twotone::dbm 0.0
} -returnCodes error -result {an amplitude of 0.0 V has no power in dBm}

test iip3-dbm-garbled {an amplitude that is no number is an error} -body {
    twotone::dbm nan
} -returnCodes error -match glob -result {amplitude is not a number*}

# SPECTRUM
test iip3-known-spectrum {each line of a known spectrum is read at its own amplitude} -body {
    set amplitudes [case_amplitudes twotone_known.txt {6.0e9 6.1e9 5.9e9 6.2e9 6.3e9 6.6e9}]
    set wrong {}
    foreach {frequency expected} {6.0e9 0.2 6.1e9 0.18 5.9e9 2e-3 6.2e9 1e-3 6.3e9 1e-4} {
        if {![near [dict get $amplitudes $frequency] $expected [expr {0.005 * $expected}]]} {
            lappend wrong "$frequency [dict get $amplitudes $frequency]"
        }
    }
    if {[dict get $amplitudes 6.6e9] > 1e-6} {
        lappend wrong "6.6e9 [dict get $amplitudes 6.6e9]"
    }
    return $wrong
} -result {}

test iip3-part-cycle {a window that is not whole cycles of every frequency is an error} -body {
    case_amplitudes twotone_known.txt {6.0e9 6.1e9} 12.95e-9
} -returnCodes error -match glob -result {*not a whole number of cycles*}

test iip3-ends-early {a waveform that ends inside the window is an error} -body {
    case_amplitudes twotone_ends_early.txt {6.0e9}
} -returnCodes error -match glob -result {*does not cover the window*}

test iip3-garbled {a garbled waveform is an error} -body {
    case_amplitudes twotone_garbled.txt {6.0e9}
} -returnCodes error -match glob -result {*garbled: nan*}

test iip3-missing {a missing waveform is an error} -body {
    case_amplitudes no_such_file.txt {6.0e9}
} -returnCodes error -match glob -result {*missing or unreadable*}

# INTERCEPT
test iip3-intercept {-36 dBm in, -24 dBm out and products at -84 dBm give -6 and 6 dBm} -body {
    set result [twotone::intercept -36.0 -24.0 -84.0]
    list [dict get $result iip3_dbm] [dict get $result oip3_dbm]
} -result {-6.0 6.0}

test iip3-intercept-garbled {a level that is no number is an error} -body {
    twotone::intercept -36.0 {} -84.0
} -returnCodes error -match glob -result {level is not a number*}

# The trapezoid sum over uneven steps leaves each tone about 110 dB down in
# every bin, which moves a product 62 dB under its tone by up to 0.04 dB.
test iip3-cubic-levels {tones and products of the cubic amplifier at -36 dBm match the closed form} -body {
    lassign [cubic_levels -36] tone_low tone_high product_low product_high
    lassign [cubic_expected -36] tone product
    list [near $tone_low $tone 0.01] [near $tone_high $tone 0.01] \
        [near $product_low $product 0.05] [near $product_high $product 0.05]
} -result {1 1 1 1}

test iip3-cubic-intercept {the cubic amplifier gives its -5 dBm IIP3, less the known compression, from -36 dBm} -body {
    lassign [cubic_levels -36] tone_low tone_high product_low product_high
    set r [expr {10.0 ** ((-36.0 + 5.0) / 10.0)}]
    set expected [expr {-5.0 + 10.0 * log10(1.0 - 3.0 * $r)}]
    set result [twotone::intercept -36.0 $tone_low $product_low]
    list [near [dict get $result iip3_dbm] $expected 0.01] \
        [near [dict get $result oip3_dbm] [expr {$expected + 20.0 * log10(4.0 * (1.0 - 3.0 * $r))}] 0.01]
} -result {1 1}

# SLOPE FIT
test iip3-fit-exact {points on a line give its slope and intercept} -body {
    set fit [twotone::fit {-36.0 -33.0 -30.0} {-101.0 -92.0 -83.0}]
    list [near [dict get $fit slope] 3.0 1e-12] [near [dict get $fit intercept] 7.0 1e-9]
} -result {1 1}

test iip3-fit-scatter {three scattered points give the least-squares line} -body {
    set fit [twotone::fit {1 2 3} {2 4 7}]
    list [near [dict get $fit slope] 2.5 1e-12] [near [dict get $fit intercept] [expr {-2.0 / 3.0}] 1e-12]
} -result {1 1}

test iip3-fit-cubic {the cubic amplifier gives slopes of 3 for both products and its known fundamental slope} -body {
    set levels {-36 -33 -30}
    set rows [lmap dbm $levels {cubic_levels $dbm}]
    set tones [lmap row $rows {expr {([lindex $row 0] + [lindex $row 1]) / 2.0}}]
    set expected [twotone::fit $levels [lmap dbm $levels {lindex [cubic_expected $dbm] 0}]]
    list [near [dict get [twotone::fit $levels $tones] slope] [dict get $expected slope] 0.003] \
        [near [dict get [twotone::fit $levels [lmap row $rows {lindex $row 2}]] slope] 3.0 0.005] \
        [near [dict get [twotone::fit $levels [lmap row $rows {lindex $row 3}]] slope] 3.0 0.005]
} -result {1 1 1}

test iip3-crossing {lines of slope 1 and 3 through 12 and 22 dB cross at -5 in and 7 out} -body {
    lassign [twotone::crossing {slope 1.0 intercept 12.0} {slope 3.0 intercept 22.0}] x y
    list [near $x -5.0 1e-12] [near $y 7.0 1e-12]
} -result {1 1}

test iip3-crossing-parallel {parallel lines are an error} -body {
    twotone::crossing {slope 3.0 intercept 12.0} {slope 3.0 intercept 22.0}
} -returnCodes error -result {parallel lines do not cross}

test iip3-fit-one {a fit of one point is an error} -body {
    twotone::fit {-36.0} {-83.0}
} -returnCodes error -result {a fit needs at least two points, not 1}

test iip3-fit-unequal {a fit with a y value missing is an error} -body {
    twotone::fit {-36.0 -33.0 -30.0} {-83.0 -74.0}
} -returnCodes error -result {a fit needs as many y values as x values, not 2 and 3}

test iip3-fit-same-level {a fit at one level only is an error} -body {
    twotone::fit {-36.0 -36.0} {-83.0 -83.1}
} -returnCodes error -result {a fit needs at least two different x values}

test iip3-fit-garbled {a fit point that is no number is an error} -body {
    twotone::fit {-36.0 -33.0 -30.0} {-83.0 -nan -65.0}
} -returnCodes error -match glob -result {fit point y is not a number*}

# SECOND TONE
proc circuit_text {} {
    set netlist [file join $::root tests cases attenuator cells.spice]
    set corner [dict create header /models.spice netlist $netlist vdd 1.2 temp 27]
    return [bench::circuit $corner "* title"]
}

test iip3-add-tone {the second tone sits in series with Vsource and every other line stays} -body {
    set before [split [circuit_text] \n]
    set after [split [twotone::add_tone [circuit_text] tone2 6.1e9] \n]
    set index [lsearch -glob $before {Vsource *}]
    list [llength $after] [expr {[llength $before] + 1}] [lrange $after $index $index+1] \
        [expr {[lrange $after 0 $index-1] eq [lrange $before 0 $index-1]}] \
        [expr {[lrange $after $index+2 end] eq [lrange $before $index+1 end]}]
} -match glob -result {* * {{Vsource source tone2 dc 0 ac 1 sin(0 0 6e9)} {Vtone2 tone2 0 dc 0 sin(0 0 6.1e9)}} 1 1}

test iip3-add-tone-count {the second tone adds exactly one line} -body {
    expr {[llength [split [twotone::add_tone [circuit_text] tone2 6.1e9] \n]] - [llength [split [circuit_text] \n]]}
} -result 1

test iip3-add-tone-none {a deck without the source line is an error} -body {
    twotone::add_tone "* title\nR1 a 0 50\n" tone2 6.1e9
} -returnCodes error -result {the deck has 0 lines "Vsource source 0 ...", not one}

test iip3-add-tone-twice {a deck with two source lines is an error} -body {
    set text [circuit_text]
    twotone::add_tone "$text\nVsource source 0 dc 0\n" tone2 6.1e9
} -returnCodes error -result {the deck has 2 lines "Vsource source 0 ...", not one}

# BENCH ON THE ATTENUATOR
# The matched 6 dB pi attenuator stands in for the macro. It is linear, so
# each tone comes out exactly 6.02 dB down and no product rises out of the
# floor, which the floor and slope checks must then report as failed.
proc run_iip3 {} {
    set work [file join $::scratch bench]
    file delete -force $work
    file mkdir $work
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [file join $::attenuator header_27.spice] \
        SIGNOFF_NETLIST [file join $::attenuator cells.spice] SIGNOFF_DIR $work SIGNOFF_CORNER test \
        SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_SEED {}]
    set here [pwd]
    cd $::attenuator
    set status [catch {exec [info nameofexecutable] [file join $::root benches iip3.tcl]} output]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "iip3 failed: $output"
    }
    return [list $output $work]
}

test iip3-bench-attenuator {tones come out 6.02 dB down, and the floor and slope checks fail without products} -body {
    lassign [run_iip3] output work
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9.]+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }
    set log [read_text [file join $work iip3.log]]
    list [lsort [dict keys $figures]] [dict get $figures code] [dict get $figures fundamental_slope] \
        [expr {[dict get $figures floor_margin_db] < 20.0}] \
        [regexp {level -36\.000 dBm: tones out -42\.02[01] -42\.02[01] dBm} $log] \
        [regexp {level -30\.000 dBm: tones out -36\.02[01] -36\.02[01] dBm} $log] \
        [regexp {(?n)^FAIL: the floor is -?[0-9.]+ dB under the smallest product, not 20.0 dB$} $log] [llength [glob -directory $work tran_*.sp]] \
        [regexp {(?n)^Vtone2 tone2 0 dc 0 sin\(0 0 6\.1e9\)$} [read_text [file join $work tran_1.sp]]] \
        [regexp {(?n)^FAIL: the IM3 slope of the 5\.9 GHz product is 1\.000, outside 2\.7 to 3\.3$} $log]
} -result {{code floor_margin_db fundamental_slope iip3_dbm im3_slope oip3_dbm} 0 1.000 1 1 1 1 5 1 1}

# RECORD TABLE
# Each folder under tests/cases/iip3_records stands for one run of the iip3
# bench, or of the p1db bench where its name begins with p1db_.
proc table_run {folder {p1db p1db_lowest_first}} {
    set records [file join $::root tests cases iip3_records]
    set status [catch {exec [info nameofexecutable] [file join $::root records iip3_table.tcl] \
        [file join $records $folder] [file join $records $p1db] "make iip3"} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

test iip3-table-complete {three passed corners give the table and exit 0} -body {
    lassign [table_run complete] status output
    list $status [string match ".. Generated by records/iip3_table.tcl from make iip3.*" $output] \
        [regexp -all {(?n)^     - passed$} $output] [regexp {``make iip3``} $output] \
        [regexp {(?n)^   \* - ss_cold\n     - 0\n     - 0\.987\n     - 3\.011 / 3\.012\n} $output] \
        [regexp {(?n)^(There is no result|The record fails) at} $output]
} -result {0 1 3 1 1 0}

test iip3-table-broken {a failed slope, a missing corner and a stopped bench are each written down, and the exit is 1} -body {
    lassign [table_run broken] status output
    list $status [regexp -all {(?n)^     - passed$} $output] \
        [regexp {(?n)^The record fails at ss_hot:\n\n- the IM3 slope of the 5\.9 GHz product is 3\.420, outside 2\.7 to 3\.3$} $output] \
        [regexp {(?n)^There is no result at ss_cold:\n\n- there is no run folder \S+/ss_cold$} $output] \
        [regexp {(?n)^There is no result at ff_hot:\n\n- the bench stopped with "ngspice failed on } $output] \
        [regexp {(?n)^ff_hot$} $output]
} -result {1 1 1 1 1 1}

test iip3-table-garbled {a figure that is no number leaves the corner without a result} -body {
    lassign [table_run garbled] status output
    list $status [regexp {(?n)^There is no result at tt:$} $output] [regexp {(?n)^- the bench printed no figure iip3_dbm$} $output]
} -result {1 1 1}

test iip3-table-no-values {a run without values.csv is incomplete} -body {
    lassign [table_run no_values] status output
    list $status [regexp {(?n)^The run is incomplete:\n\n- signoff left no \S+/values\.csv$} $output]
} -result {1 1}

test iip3-table-schematic {a run on the schematic netlist has no result} -body {
    lassign [table_run schematic] status output
    list $status [regexp {(?n)^There is no result at tt:\n\n- cells\.spice in \S+ does not hold the extracted lna_core$} $output]
} -result {1 1}

test iip3-table-missing-folder {a run folder that does not exist gives no result at any corner} -body {
    lassign [table_run no_such_run] status output
    list $status [regexp -all {There is no result at} $output]
} -result {1 3}

# P-1DB OF THE TABLE
# The highest tone level of the complete run is -30 dBm. Sentences are matched
# with their line breaks as spaces.
proc flat {text} {
    return [regsub -all {\s+} $text " "]
}

test iip3-table-p1db-first {the lowest P-1dB stands when its corner comes first} -body {
    lassign [table_run complete p1db_lowest_first] status output
    list $status [regexp {The highest level is 13\.1 dB under the lowest extracted P-1dB at 6 GHz of the run in ``\S+/p1db_lowest_first`` \(-16\.902 dBm at ss_cold on code 0\)\.} [flat $output]]
} -result {0 1}

test iip3-table-p1db-last {the lowest P-1dB stands when its corner comes last} -body {
    lassign [table_run complete p1db_lowest_last] status output
    list $status [regexp {The highest level is 13\.4 dB under the lowest extracted P-1dB at 6 GHz of the run in ``\S+/p1db_lowest_last`` \(-16\.615 dBm at tt on code 0\)\.} [flat $output]]
} -result {0 1}

test iip3-table-p1db-garbled {a P-1dB that is no number fails the record, and the other corners give no P-1dB} -body {
    lassign [table_run complete p1db_garbled] status output
    list $status [regexp {(?n)^- the P-1dB run at ss_cold printed no figure ip1db_dbm$} $output] \
        [regexp {P-1dB at 6 GHz} $output] [regexp {dBm of available power\. The third-order products} [flat $output]]
} -result {1 1 0 1}

test iip3-table-p1db-schematic {a P-1dB run on the schematic fails the record and gives no P-1dB} -body {
    lassign [table_run complete p1db_schematic] status output
    list $status [regexp {(?n)^- the P-1dB run at tt does not hold the extracted lna_core in \S+$} $output] \
        [regexp {P-1dB at 6 GHz} $output] [regexp {dBm of available power\. The third-order products} [flat $output]]
} -result {1 1 0 1}

test iip3-table-p1db-missing {a P-1dB run folder that does not exist fails the record} -body {
    lassign [table_run complete no_such_run] status output
    list $status [regexp {(?n)^The run is incomplete:\n\n- the P-1dB run \S+/no_such_run holds no corner under \S+$} $output] \
        [regexp {P-1dB at 6 GHz} $output]
} -result {1 1 0}

test iip3-table-usage {without the command the table prints its usage and exits 2} -body {
    catch {exec [info nameofexecutable] [file join $::root records iip3_table.tcl] build/records/iip3 \
        build/records/iip3_p1db} output options
    list [lindex [dict get $options -errorcode] 2] [string match "usage: *" $output]
} -result {2 1}

file delete -force $scratch
cleanupTests
