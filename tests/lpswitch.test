package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-lpswitch-[pid]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib lpswitch.tcl]
source [file join $root benches lib wake.tcl]
source [file join $root tests cases lpswitch_cases.tcl]
file delete -force $scratch
file mkdir $scratch
lpswitch_cases::write $scratch

proc settle {name} {
    return [lpswitch::settle [file join $::scratch $name]]
}

proc figures {name} {
    return [lpswitch::figures [settle $name]]
}

# Settling of each current at each edge and of each edge, in ns, against the
# expected values. Linear interpolation between 1 ns samples is allowed 0.02 ns.
proc times {result expected} {
    set values {}
    foreach label {lp_on lp_off} {
        foreach name {istack ibuffer_bias} {
            lappend values [expr {1e9 * [dict get $result edges $label currents $name settle_s]}]
        }
        lappend values [expr {1e9 * [dict get $result edges $label settle_s]}]
    }
    lappend values [expr {1e9 * [dict get $result settle_s]}]
    set verdict {}
    foreach value $values wanted $expected {
        lappend verdict [expr {abs($value - $wanted) <= 0.02 ? "ok" : [format "%.3f, not %.3f" $value $wanted]}]
    }
    return $verdict
}

# TIMELINE
test lpswitch-edges {LP rises at 700 ns, and each edge settles for five budgets} -body {
    lassign [lpswitch::edges] on_label on on_stop off_label off stop
    list $on_label [format %.4g $on] $off_label [expr {$on_stop == $off}] \
        [expr {$off - $on >= 1.5e-6}] [expr {$stop - $off >= 1.5e-6}]
} -result {lp_on 7e-07 lp_off 1 1 1}

# SETTLING
# A step to r times the current settles to 2% at tau ln(|1/r - 1| / 0.02) after
# LP rises and at tau ln(|r - 1| / 0.02) after it falls. With r = 0.375 for the
# stack and 0.5 for the buffer, the factors are 4.4228 and 3.9120 on the way
# down and 3.4420 and 3.2189 on the way up.
test lpswitch-on-slower {stack slowest when LP rises, buffer slowest when it falls, rising edge worst} -body {
    times [settle lpswitch_on_slower.txt] {132.685 58.680 132.685 41.304 64.378 64.378 132.685}
} -result {ok ok ok ok ok ok ok}

test lpswitch-off-slower {buffer slowest when LP rises, stack slowest when it falls, falling edge worst} -body {
    times [settle lpswitch_off_slower.txt] {53.074 78.240 78.240 137.681 48.283 137.681 137.681}
} -result {ok ok ok ok ok ok ok}

test lpswitch-worst-edge {the worst edge is named} -body {
    list [dict get [settle lpswitch_on_slower.txt] worst_edge] [dict get [settle lpswitch_off_slower.txt] worst_edge]
} -result {lp_on lp_off}

# FIGURES
test lpswitch-figures {figures of both edges, the worst, each change and the return} -body {
    set figures [figures lpswitch_off_slower.txt]
    list [dict keys $figures] [format %.1f [dict get $figures lp_switch_ns]] [format %.1f [dict get $figures lp_on_ns]] \
        [format %.1f [dict get $figures lp_off_ns]] [format %.3f [dict get $figures lp_on_istack_change_pct]] \
        [format %.3f [dict get $figures lp_off_istack_change_pct]] [format %.3f [dict get $figures lp_on_ibuffer_bias_change_pct]] \
        [format %.3f [dict get $figures lp_off_ibuffer_bias_change_pct]] [format %.4f [dict get $figures lp_switch_end_error_pct]]
} -result {{lp_switch_ns lp_on_ns lp_off_ns lp_on_istack_change_pct lp_off_istack_change_pct lp_on_ibuffer_bias_change_pct lp_off_ibuffer_bias_change_pct lp_switch_end_error_pct} 137.7 78.2 137.7 -62.500 166.667 -50.000 100.000 0.0000}

# Each current settles against the value that it comes back to, so with the
# stack at 0.97 of its full value and the buffer at 0.99 the falling edge
# takes 10 ns ln((1 - 0.375 / 0.97) / 0.02) and 15 ns ln((1 - 0.5 / 0.99) / 0.02).
# The end error is the worse of the two currents, in both orders.
test lpswitch-stack-short {a stack that comes back 3% short and a buffer 1% short} -body {
    set result [settle lpswitch_stack_short.txt]
    set figures [lpswitch::figures $result]
    list [times $result {53.074 78.240 78.240 34.233 48.131 48.131 78.240}] \
        [format %.3f [dict get $figures lp_switch_end_error_pct]]
} -result {{ok ok ok ok ok ok ok} 3.000}

test lpswitch-buffer-high {a stack that comes back 1% short and a buffer 4% high} -body {
    set result [settle lpswitch_buffer_high.txt]
    set figures [lpswitch::figures $result]
    list [times $result {53.074 78.240 78.240 34.359 48.849 48.849 78.240}] \
        [format %.3f [dict get $figures lp_switch_end_error_pct]]
} -result {{ok ok ok ok ok ok ok} 4.000}

test lpswitch-ratios {LP over full at each edge} -body {
    set ratios [lpswitch::ratios [settle lpswitch_on_slower.txt]]
    lmap {label name} {lp_on istack lp_on ibuffer_bias lp_off istack lp_off ibuffer_bias} {
        format %.4f [dict get $ratios $label $name]
    }
} -result {0.3750 0.5000 0.3750 0.5000}

# RANGE THAT DID NOT SWITCH
test lpswitch-stuck {a stack that LP never moves is an error} -body {
    settle lpswitch_stack_stuck.txt
} -returnCodes error -match glob -result {istack in * never left the band after the edge lp_on*}

test lpswitch-weak {a stack that LP moves by 5% fails the range check} -body {
    figures lpswitch_stack_weak.txt
} -returnCodes error -match glob -result {at lp_on istack in LP is 0.950 of its full value, outside 0.1 to 0.9*}

test lpswitch-inverted {currents that LP raises fail the range check} -body {
    figures lpswitch_inverted.txt
} -returnCodes error -match glob -result {at lp_on istack in LP is 2.667 of its full value*}

test lpswitch-shut-down {a buffer that LP shuts down fails the range check} -body {
    figures lpswitch_shut_down.txt
} -returnCodes error -match glob -result {at lp_on ibuffer_bias in LP is 0.050 of its full value*}

# A stack of 0.285 uA, a ten-thousandth of its running value.
test lpswitch-not-running {a stack under 1 uA before LP rises is an error} -body {
    figures lpswitch_not_running.txt
} -returnCodes error -match glob -result {istack carries 2.85e-07 A before LP rises, so the macro was not running}

# BAD INPUT
test lpswitch-missing {a missing waveform is an error} -body {
    settle no_such_file.txt
} -returnCodes error -match glob -result {*missing or unreadable*}

test lpswitch-garbled {a garbled waveform is an error} -body {
    settle lpswitch_garbled.txt
} -returnCodes error -match glob -result {*line 1002 is garbled*}

test lpswitch-missing-column {a waveform without the buffer current is an error} -body {
    settle lpswitch_missing_column.txt
} -returnCodes error -match glob -result {*0 columns named ibuffer_bias*}

test lpswitch-ends-early {a waveform that stops inside the last span is an error} -body {
    settle lpswitch_ends_early.txt
} -returnCodes error -match glob -result {*does not span the edge lp_off*}

test lpswitch-bad-edges {an edge without a span is an error} -body {
    settling::steps [file join $scratch lpswitch_on_slower.txt] istack {lp_on 700e-9 700e-9}
} -returnCodes error -result {edge lp_on has no span from 700e-9 to 700e-9}

test lpswitch-edge-count {edges must come in threes} -body {
    settling::steps [file join $scratch lpswitch_on_slower.txt] istack {lp_on 700e-9}
} -returnCodes error -result {edges must be label, start and stop for each edge}

# DECKS
# The sign-off netlist of the attenuator holds no core, so the decks can be
# written without the well list.
set corner [dict create header [file join $root tests cases attenuator header_27.spice] \
    netlist [file join $root tests cases attenuator cells.spice] dir $scratch corner test vdd 1.2 temp 27 seed {}]

test lpswitch-deck-drive {LP rises at 700 ns and falls at 2200.1 ns, PD falls at 100 ns, code 0} -body {
    set deck [lpswitch::deck $corner]
    list [regexp -line {^Vlp lp_drive 0 dc 0 pwl\(0 0 7e-07 0 7.001e-07 1.2 2.2001e-06 1.2 2.2002e-06 0\)$} $deck] \
        [regexp -line {^Vpd pd_drive 0 dc 0 pwl\(0 1.2 1e-07 1.2 1.001e-07 0\)$} $deck] \
        [regexp -all -line {^Vtrim[210] trim[210]_drive 0 dc 0$} $deck] [regexp -line {^tran 1n 3.7002e-06 0 1n$} $deck]
} -result {1 1 3 1}

test wake-deck-lp {in LP the wake run goes to the full range and back during the pulse} -body {
    set bench::range lp
    set deck [wake::deck $corner]
    set bench::range full
    regexp -line {^Vlp lp_drive 0 dc 1.2 pwl\(0 1.2 2.05e-06 1.2 2.0501e-06 0 2.15e-06 0 2.1501e-06 1.2\)$} $deck
} -result 1

test wake-deck-full {in the full range the wake run goes to LP and back during the pulse} -body {
    regexp -line {^Vlp lp_drive 0 dc 0 pwl\(0 0 2.05e-06 0 2.0501e-06 1.2 2.15e-06 1.2 2.1501e-06 0\)$} [wake::deck $corner]
} -result 1

# BENCHES ON A STAND-IN
# The stand-in macro draws 2.85 mA of stack current and 8.6 mA of buffer and
# bias current, 0.375 and 0.5 of them in LP, each settling with one time
# constant (20 and 10 ns). ngspice steps at most 1 ns, so 0.3 ns is allowed.
proc run_bench {bench arguments} {
    set work [file join $::scratch $bench-[join $arguments -]]
    set folder [file join $work root]
    file mkdir $work
    file copy [file join $::root tests cases lp_macro] $folder
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [file join $::root tests cases attenuator header_27.spice] \
        SIGNOFF_NETLIST [file join $::root tests cases attenuator cells.spice] SIGNOFF_DIR $work \
        SIGNOFF_CORNER test SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_SEED {}]
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches $bench.tcl] {*}$arguments} output]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "$bench failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9.]+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc check {figures expected} {
    set wrong {}
    foreach {name value tolerance} $expected {
        if {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend wrong "$name [dict get $figures $name]"
        }
    }
    return $wrong
}

# 20 ns ln(250 / 3) = 88.457 ns and 10 ns ln 50 = 39.120 ns as LP rises,
# 20 ns ln 31.25 = 68.840 ns and 10 ns ln 25 = 32.189 ns as it falls.
test lpswitch-stand-in {the switch bench on the stand-in} -body {
    check [run_bench lpswitch {}] {lp_switch_ns 88.457 0.3 lp_on_ns 88.457 0.3 lp_off_ns 68.840 0.3
        lp_on_istack_change_pct -62.5 0.05 lp_off_istack_change_pct 166.667 0.1
        lp_on_ibuffer_bias_change_pct -50.0 0.05 lp_off_ibuffer_bias_change_pct 100.0 0.1
        lp_switch_end_error_pct 0.0 0.01}
} -result {}

test lpswitch-stand-in-range {the switch bench takes no range} -body {
    run_bench lpswitch {--range lp}
} -returnCodes error -match glob -result {lpswitch failed: usage: lpswitch.tcl*}

# From off, 20 ns ln 50 = 78.240 ns for the stack and 39.120 ns for the buffer.
# LP must be back at its range when PD falls, or the restart ends 167% away.
test wake-stand-in-lp {the wake bench in LP on the stand-in} -body {
    check [run_bench wake {--range lp}] {wake_ns 78.240 0.3 wake_rest_ns 78.240 0.3 wake_restart_ns 78.240 0.3
        wake_istack_ns 78.240 0.3 wake_ibuffer_bias_ns 39.120 0.3 wake_end_error_pct 0.0 0.01}
} -result {}

test wake-stand-in-full {the wake bench in the full range on the stand-in} -body {
    check [run_bench wake {}] {wake_ns 78.240 0.3 wake_istack_ns 78.240 0.3 wake_ibuffer_bias_ns 39.120 0.3
        wake_end_error_pct 0.0 0.01}
} -result {}

test wake-stand-in-bad-range {a range that does not exist is refused} -body {
    run_bench wake {--range half}
} -returnCodes error -match glob -result {wake failed: usage: BENCH ?--range full|lp?*}

file delete -force $scratch
cleanupTests
