package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root trim trim.tcl]

proc pick {name {row ""}} {
    return [trim::pick [file join $::cases $name] $row]
}

proc summary {name {row ""}} {
    set result [pick $name $row]
    return [list [dict get $result code] [format %.3f [dict get $result gain_db]] [dict get $result met]]
}

# PICKS
test trim-known {a rising table gives the lowest code at 9 dB} -body {
    summary trim_known.table
} -result {3 9.300 1}

test trim-exact {9.0 dB meets and 8.999999 dB does not} -body {
    summary trim_exact.table
} -result {4 9.000 1}

test trim-ties-met {equal gains that meet go to the lowest code} -body {
    summary trim_ties_met.table
} -result {2 9.600 1}

test trim-ties-none {equal best gains with no code meeting go to the lower code} -body {
    summary trim_ties_none.table
} -result {3 8.700 0}

test trim-unequal-lower-weaker {the lower of two meeting codes wins though it has less gain} -body {
    summary trim_unequal_lower_weaker.table
} -result {2 9.100 1}

test trim-unequal-lower-stronger {the lower of two meeting codes wins, table in falling order} -body {
    summary trim_unequal_lower_stronger.table
} -result {2 10.600 1}

test trim-none-best-low {with no code meeting, the highest gain is picked at a low code} -body {
    summary trim_none_best_low.table
} -result {1 8.900 0}

test trim-none-best-high {with no code meeting, the highest gain is picked at a high code} -body {
    summary trim_none_best_high.table
} -result {6 8.900 0}

test trim-gap {a failing code between two that meet does not move the pick} -body {
    summary trim_gap.table
} -result {1 9.200 1}

test trim-none {no code meeting is a flagged result with the best gain} -body {
    summary trim_none.table
} -result {7 8.290 0}

# LOW-POWER ROW
test trim-lp-known {the low-power row of 6 dB picks the lowest code that meets it} -body {
    summary trim_lp_known.table 6.0
} -result {4 6.200 1}

test trim-lp-same-table {the same table picks a higher code for 9 dB than for 6 dB} -body {
    list [summary trim_lp_known.table 6.0] [summary trim_lp_known.table]
} -result {{4 6.200 1} {7 7.900 0}}

test trim-lp-exact {6.0 dB meets the low-power row and 5.999999 dB does not} -body {
    summary trim_lp_exact.table 6.0
} -result {3 6.000 1}

test trim-lp-ties {equal gains that meet 6 dB go to the lowest code} -body {
    summary trim_lp_ties.table 6.0
} -result {1 6.400 1}

test trim-lp-unequal-rising {of two meeting codes the lower wins, table in rising order} -body {
    summary trim_lp_unequal_rising.table 6.0
} -result {2 6.100 1}

test trim-lp-unequal-falling {of two meeting codes the lower wins, table in falling order} -body {
    summary trim_lp_unequal_falling.table 6.0
} -result {2 6.800 1}

test trim-lp-none {with no code meeting 6 dB the highest gain is flagged} -body {
    summary trim_lp_none.table 6.0
} -result {5 5.700 0}

test trim-lp-missing {a missing table is an error with the low-power row too} -body {
    pick no_such_table.table 6.0
} -returnCodes error -match glob -result {*missing or unreadable*}

test trim-row-garbled {a gain row that is not a number is an error} -body {
    pick trim_lp_known.table 6dB
} -returnCodes error -match glob -result {*not a number of dB*}

# BAD TABLES
test trim-missing {a missing table is an error} -body {
    pick no_such_table.table
} -returnCodes error -match glob -result {*missing or unreadable*}

test trim-garbled {a garbled gain is an error} -body {
    pick trim_garbled.table
} -returnCodes error -match glob -result {*line 4 is garbled*}

test trim-extra-field {a line with a third field is an error} -body {
    pick trim_extra_field.table
} -returnCodes error -match glob -result {*line 4 is garbled*}

test trim-nan {a gain that is not a number is an error} -body {
    pick trim_nan.table
} -returnCodes error -match glob -result {*garbled*}

test trim-out-of-range {a code above 7 is an error} -body {
    pick trim_code_out_of_range.table
} -returnCodes error -match glob -result {*code 8, outside 0 to 7*}

test trim-duplicate {a code given twice is an error} -body {
    pick trim_duplicate.table
} -returnCodes error -match glob -result {*code 3 twice*}

test trim-incomplete {a table without every code is an error} -body {
    pick trim_incomplete.table
} -returnCodes error -match glob -result {*no line for code 3*}

test trim-empty {an empty table is an error} -body {
    pick trim_empty.table
} -returnCodes error -match glob -result {*no line for code 0*}

# COMMAND LINE
test trim-command-line {the script prints the pick} -body {
    exec [info nameofexecutable] [file join $root trim trim.tcl] [file join $cases trim_known.table]
} -result {code 3 s21_min_db 9.300 met 1}

test trim-command-line-none {no code meeting still exits 0 with the flag} -body {
    exec [info nameofexecutable] [file join $root trim trim.tcl] [file join $cases trim_none.table]
} -result {code 7 s21_min_db 8.290 met 0}

test trim-command-line-row {the script takes the gain row as an option} -body {
    exec [info nameofexecutable] [file join $root trim trim.tcl] --row 6 [file join $cases trim_lp_known.table]
} -result {code 4 s21_min_db 6.200 met 1}

test trim-command-line-missing {a missing table exits non-zero} -body {
    list [catch {exec [info nameofexecutable] [file join $root trim trim.tcl] [file join $cases no_such_table.table]} message] \
        [string match {*missing or unreadable*} $message]
} -result {1 1}

cleanupTests
