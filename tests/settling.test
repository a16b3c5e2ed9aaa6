package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-settling-[pid]]
source [file join $root benches lib settling.tcl]
source [file join $root tests cases wake_cases.tcl]
file delete -force $cases
file mkdir $cases
wake_cases::write $cases

set names {
    @n.xlna.xcore.xbias.xmn1.nsg13_lv_nmos[ids]
    @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[ids]
    @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[ids]
}

# Every case file holds the pulse from 100 ns to 300 ns and ends at 700 ns.
proc wake {name} {
    return [settling::wake [file join $::cases $name] $::names 100e-9 300e-9]
}

# Wake-up of each current and the worst, against the expected times in ns.
# Linear interpolation between 1 ns samples is allowed 0.02 ns.
proc times {result expected} {
    set values {}
    foreach name $::names {
        lappend values [expr {1e9 * [dict get $result currents $name wake_s]}]
    }
    lappend values [expr {1e9 * [dict get $result wake_s]}]
    set verdict {}
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > 0.02} {
            lappend verdict [format "%.3f, not %.3f" $value $wanted]
        } else {
            lappend verdict ok
        }
    }
    return $verdict
}

# SETTLING
# Recovery 1 - exp(-t / tau) reaches 2% at tau ln 50: 78.24, 117.36 and 39.12 ns
# for 20, 30 and 10 ns.
test settling-from-below-a {currents that settle from below, the stack slowest} -body {
    times [wake wake_settle_order_a.txt] {78.240 117.361 39.120 117.361}
} -result {ok ok ok ok}

test settling-from-below-b {the same with the reference slowest} -body {
    times [wake wake_settle_order_b.txt] {117.361 39.120 78.240 117.361}
} -result {ok ok ok ok}

# The stack current runs 0, 1.10, 0.95, 1.03 and 1.00 of its value at 50 ns
# steps, so it last leaves the band at 166.67 ns. The buffer current comes down
# from 1.5 times with 10 ns, which gives 10 ln 25 = 32.19 ns.
test settling-ringing {a current that rings through the band and one that settles from above} -body {
    times [wake wake_ringing.txt] {39.120 166.667 32.189 166.667}
} -result {ok ok ok ok}

test settling-before {the target is the value before the pulse} -body {
    set result [wake wake_settle_order_a.txt]
    list [format %.4g [dict get $result currents [lindex $names 0] before]] \
        [format %.4g [dict get $result currents [lindex $names 2] before]]
} -result {5e-05 0.007}

test settling-no-return {a current that ends 5% low gives the whole run} -body {
    set result [wake wake_no_return.txt]
    list [format %.1f [expr {1e9 * [dict get $result wake_s]}]] [format %.3f [dict get $result end_error_pct]] \
        [llength [dict get $result reasons]]
} -result {400.0 5.000 1}

test settling-end-error {settled currents end within the band} -body {
    expr {[dict get [wake wake_settle_order_a.txt] end_error_pct] < 0.001}
} -result 1

test settling-last-crossing {a crossing before the start is not counted} -body {
    settling::last_crossing {0 1 2 3 4} {0.0 1.5 1.0 1.0 1.0} 1.0 0.02 2.5
} -result {}

test settling-crossing-interpolated {the crossing is interpolated between samples} -body {
    format %.4f [settling::last_crossing {0 1 2 3} {0.0 0.5 0.96 1.0} 1.0 0.02 0.0]
} -result 2.5000

# WAKE-UP FROM A LONG POWER-DOWN
# The currents are off from the start and PD falls at 100 ns. With the target
# at 400 ns the stack has not quite arrived (1 - exp(-10)), so it enters the
# band at -30 ln(1 - 0.98 (1 - exp(-10))) = 117.294 ns, not 30 ln 50.
proc from_off {name stop} {
    return [settling::wake_from_off [file join $::cases $name] $::names 100e-9 $stop]
}

test settling-from-off {currents that start from off settle with 20, 30 and 10 ns} -body {
    times [from_off wake_from_off.txt 400e-9] {78.240 117.294 39.120 117.294}
} -result {ok ok ok ok}

# With the target taken at 150 ns, the stack is at 1 - exp(-50/30) of its
# running value, and it enters 2% below that target at -30 ln(1 - 0.98 (1 - exp(-5/3))).
test settling-from-off-target {the target is the value at stop, not at the end of the file} -body {
    set result [from_off wake_from_off.txt 150e-9]
    set expected [expr {-30.0 * log(1.0 - 0.98 * (1.0 - exp(-5.0 / 3.0)))}]
    set stack [expr {1e9 * [dict get $result currents [lindex $names 1] wake_s]}]
    expr {abs($stack - $expected) < 0.02}
} -result 1

test settling-from-off-stuck-on {a current that was never off is an error} -body {
    from_off wake_from_off_stuck_on.txt 400e-9
} -returnCodes error -match glob -result {*never left the band*}

test settling-from-off-short {a waveform that ends before stop is an error} -body {
    from_off wake_from_off.txt 500e-9
} -returnCodes error -match glob -result {*does not span the wake-up*}

# BAD INPUT
test settling-stuck-on {a current that the pulse never moved is an error} -body {
    wake wake_stuck_on.txt
} -returnCodes error -match glob -result {*never left the band*}

test settling-garbled {a garbled waveform is an error} -body {
    wake wake_garbled.txt
} -returnCodes error -match glob -result {*line 352 is garbled*}

test settling-missing {a missing waveform is an error} -body {
    wake no_such_file.txt
} -returnCodes error -match glob -result {*missing or unreadable*}

test settling-missing-column {a waveform without the buffer current is an error} -body {
    wake wake_missing_column.txt
} -returnCodes error -match glob -result {*0 columns named @n.xlna.xcore.xbuf.xm4*}

test settling-ends-before-fall {a waveform that stops inside the pulse is an error} -body {
    wake wake_ends_before_fall.txt
} -returnCodes error -match glob -result {*does not span the power-down pulse*}

file delete -force $cases
cleanupTests
