source [file join [file dirname [info script]] settling.tcl]

namespace eval wake {
    variable release 0.5e-6     ;# end of the power-down that the run starts in
    variable rise 2e-6          ;# PD pulse after 1.5 us of normal running
    variable width 200e-9
    variable edge 100e-12
    # LP leaves the bench's range 50 ns into the pulse and comes back 50 ns
    # before PD falls, so the restart follows a range change in power-down.
    variable away 50e-9
    variable back 150e-9
    variable budget 300e-9
    variable code 0             ;# least stack current, slowest to recharge
    variable running_floor 1e-6
    # Currents from branches outside the core, which keep their names once the
    # core is extracted. The stack leaves through Lin and the source resistor, and
    # the supply current less the stack is the buffer and the bias.
    variable currents {
        istack istack
        ibuffer_bias ibuffer_bias
    }
    # No branch outside the core carries the reference alone, so its gate net
    # VBN stands in. It is a voltage and takes no part in wake_ns.
    variable reference vbn
    variable saved {i(vsupply) i(l.xlna.xlin.l1) @r.xlna.xlin.r2[i] @rsource[i] v(xlna.xcore.vbn)}
}

proc wake::deck {corner} {
    variable release
    variable rise
    variable width
    variable edge
    variable budget
    variable code
    variable away
    variable back
    variable saved
    set vdd [dict get $corner vdd]
    set fall [expr {$rise + $edge + $width}]
    # The run goes on for five budgets after the falling edge has finished.
    set stop [expr {$fall + $edge + 5.0 * $budget}]
    set pd [format "pwl(0 %s %g %s %g 0 %g 0 %g %s %g %s %g 0)" $vdd $release $vdd [expr {$release + $edge}] \
        $rise [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}]]

    set trim {}
    foreach bit {2 1 0} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        append trim "Vtrim$bit trim${bit}_drive 0 dc $level\nRtrim$bit trim${bit}_drive TRIM$bit 1k\n"
    }
    set home [bench::lp_level $corner]
    set other [expr {$home == 0 ? $vdd : 0}]
    set lp [format "pwl(0 %s %g %s %g %s %g %s %g %s)" $home [expr {$rise + $away}] $home \
        [expr {$rise + $away + $edge}] $other [expr {$rise + $back}] $other [expr {$rise + $back + $edge}] $home]
    append trim "Vlp lp_drive 0 dc $home $lp\nRlp lp_drive LP 1k\n"
    return [string map [list @MACRO@ [bench::macro_lines $corner] @PD@ $pd @STOP@ $stop \
        @TRIM@ $trim @SAVE@ [join $saved " "]] {* keawideband wake-up testbench
@MACRO@
* CONTROL PINS
* The run starts in power-down, wakes, runs, and is powered down once more by a
* short pulse, so both a wake-up from rest and a restart are measured. LP goes
* to the other range and back during the pulse.
Vpd pd_drive 0 dc 0 @PD@
Rpd pd_drive PD 1k
@TRIM@
Xlna RFIN RFOUT VDD 0 PD TRIM2 TRIM1 TRIM0 LP lna

* SOURCE AND LOAD
Rsource RFIN 0 50
Rload RFOUT 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
option method = gear reltol = 1e-4
save @SAVE@
tran 1n @STOP@ 0 1n
let istack = i(l.xlna.xlin.l1) + @r.xlna.xlin.r2[i] + @rsource[i]
let ibuffer_bias = -i(vsupply) - istack
let vbn = v(xlna.xcore.vbn)
wrdata wake.txt istack ibuffer_bias vbn
.endc
.end
}]
}

# Runs the wake-up transient and returns its figures in printing order.
proc wake::measure {corner} {
    set dir [dict get $corner dir]
    bench::simulate $corner wake [wake::deck $corner] wake.txt

    set fall [expr {$wake::rise + $wake::edge + $wake::width}]
    set path [file join $dir wake.txt]
    set result [settling::wake $path [dict values $wake::currents] $wake::rise $fall]
    set whole_run [dict get $result run_s]
    bench::note [format "PD rises at %.4f us and falls at %.4f us, run ends %.1f ns after the fall" \
        [expr {1e6 * $wake::rise}] [expr {1e6 * $fall}] [expr {1e9 * $whole_run}]]

    # Drift before the pulse shows whether the macro had settled.
    set table [datafile::read $path]
    set times [datafile::scale $table]
    set running 1
    set wakes [dict create]
    foreach {label name} $wake::currents {
        set current [dict get $result currents $name]
        set before [dict get $current before]
        set earlier [settling::value_at $times [datafile::real $table $name] [expr {$wake::rise - 100e-9}]]
        bench::note [format "%s: %.4f uA before the pulse, drift %.3f%% over the 100 ns before it, restart %.2f ns, end error %.3f%%" \
            $label [expr {1e6 * $before}] [expr {100.0 * ($before / $earlier - 1.0)}] \
            [expr {1e9 * [dict get $current wake_s]}] [dict get $current end_error_pct]]
        if {abs($before) < $wake::running_floor} {
            set running 0
            bench::note "$label carries under 1 uA before the pulse, so the macro was not running"
        }
        dict set wakes $label [expr {1e9 * [dict get $current wake_s]}]
    }
    foreach reason [dict get $result reasons] {
        bench::note "$reason, so the restart is the whole run from the falling edge"
    }

    set restart_ns [expr {1e9 * [dict get $result wake_s]}]
    set end_error [dict get $result end_error_pct]
    if {$running} {
        # WAKE-UP FROM REST
        # Measured against the same values before the pulse.
        set from_off [settling::wake_from_off $path [dict values $wake::currents] $wake::release $wake::rise]
        set rest_ns [expr {1e9 * [dict get $from_off wake_s]}]
        foreach {label name} $wake::currents {
            set value [expr {1e9 * [dict get $from_off currents $name wake_s]}]
            bench::note [format "%s: wake-up from rest %.2f ns" $label $value]
            dict set wakes $label [expr {max([dict get $wakes $label], $value)}]
        }
    } else {
        set restart_ns [expr {1e9 * $whole_run}]
        set rest_ns $restart_ns
        foreach label [dict keys $wakes] {
            dict set wakes $label $restart_ns
        }
        set end_error 100.0
        bench::note "wake-up is reported as the whole run because the macro was not running before the pulse"
    }

    # REFERENCE
    set reference [list $wake::reference]
    set vbn_ns [expr {1e9 * $whole_run}]
    if {$running} {
        set vbn [settling::wake $path $reference $wake::rise $fall]
        set vbn_rest [settling::wake_from_off $path $reference $wake::release $wake::rise]
        set vbn_ns [expr {1e9 * max([dict get $vbn wake_s], [dict get $vbn_rest wake_s])}]
        bench::note [format "VBN: %.4f V before the pulse, restart %.2f ns, wake-up from rest %.2f ns, end error %.3f%%" \
            [dict get $vbn currents $wake::reference before] [expr {1e9 * [dict get $vbn wake_s]}] \
            [expr {1e9 * [dict get $vbn_rest wake_s]}] [dict get $vbn end_error_pct]]
    }

    set figures [dict create wake_ns [expr {max($rest_ns, $restart_ns)}] wake_rest_ns $rest_ns \
        wake_restart_ns $restart_ns]
    foreach label [dict keys $wake::currents] {
        dict set figures wake_${label}_ns [dict get $wakes $label]
    }
    dict set figures wake_vbn_ns $vbn_ns
    dict set figures wake_end_error_pct $end_error
    return $figures
}
