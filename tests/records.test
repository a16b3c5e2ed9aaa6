package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc record {folder} {
    return [exec [info nameofexecutable] [file join $::root records trim_samples.tcl] \
        [file join $::cases $folder] rf_lp 6.0 Title "Text of the sizing."]
}

# TRIM SAMPLES
test trim-samples-count {the record counts the runs and the one that misses, by the trim's own flag} -body {
    regexp -inline {3 runs, 1 under 6.0 dB, lowest 5.780 dB} [string map {\n " "} [record trim_samples]]
} -result {{3 runs, 1 under 6.0 dB, lowest 5.780 dB}}

test trim-samples-rows {each run keeps its own code, gain, flag and current, in run order} -body {
    set text [record trim_samples]
    set rows {}
    foreach {all run code gain met current} [regexp -all -inline \
            {\* - (ss_\w+)\n     - (\d)\n     - ([-0-9.]+)\n     - (yes|no)\n     - ([0-9.]+)} $text] {
        lappend rows [list $run $code $gain $met $current]
    }
    set rows
} -result {{ss_cold 1 6.495 yes 3.7834} {ss_hot 5 6.222 yes 4.0429} {ss_hot_sample_1 7 5.780 no 3.6634}}

test trim-samples-missing {a run folder without runs is an error} -body {
    record no_such_folder
} -returnCodes error -match glob -result {*no run folders*}

test trim-samples-garbled {a pick line that is not a code is an error} -body {
    record trim_samples_garbled
} -returnCodes error -match glob -result {*no corner pick line*}

cleanupTests
