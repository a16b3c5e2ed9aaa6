source [file join [file dirname [info script]] settling.tcl]

namespace eval lpswitch {
    variable release 100e-9     ;# end of the power-down that starts the reference
    variable on 700e-9          ;# LP rises two budgets after the wake-up
    variable edge 100e-12
    variable budget 300e-9
    variable spans 5.0          ;# each edge settles for five budgets
    # Code 0 carries the least stack current, so the bias networks follow
    # an edge slowest there.
    variable code 0
    # LP must keep between a tenth and nine tenths of each current. The ratio
    # follows the number of kept units, so the band is wide, and it still
    # fails an LP that did nothing, shut the bias down or runs inverted.
    variable ratio_band {0.1 0.9}
    variable running_floor 1e-6
    variable currents {istack ibuffer_bias}
    variable saved {i(vsupply) i(l.xlna.xlin.l1) @r.xlna.xlin.r2[i] @rsource[i]}
}

# EDGES
# The full range settles until on, LP rises and holds for its span, then LP
# falls and the full range settles to the end of the run.
proc lpswitch::edges {} {
    variable on
    variable edge
    variable budget
    variable spans
    # Times are rounded to ten digits, as wrdata prints them, so the last
    # sample of the run is not read as ending before its own stop time.
    set span [expr {$spans * $budget}]
    set off [format %.10g [expr {$on + $edge + $span}]]
    set stop [format %.10g [expr {$off + $edge + $span}]]
    return [list lp_on $on $off lp_off $off $stop]
}

proc lpswitch::deck {corner} {
    variable release
    variable edge
    variable code
    variable saved
    set vdd [dict get $corner vdd]
    lassign [edges] - on off - - stop
    set pd [format "pwl(0 %s %g %s %g 0)" $vdd $release $vdd [expr {$release + $edge}]]
    set lp [format "pwl(0 0 %g 0 %g %s %g %s %g 0)" $on [expr {$on + $edge}] $vdd $off $vdd [expr {$off + $edge}]]

    set trim {}
    foreach bit {2 1 0} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        append trim "Vtrim$bit trim${bit}_drive 0 dc $level\nRtrim$bit trim${bit}_drive TRIM$bit 1k\n"
    }
    return [string map [list @MACRO@ [bench::macro_lines $corner] @PD@ $pd @LP@ $lp @STOP@ $stop \
        @TRIM@ $trim @SAVE@ [join $saved " "]] {* keawideband low-power range switch testbench
@MACRO@
* CONTROL PINS
* A short power-down starts the reference, then LP rises and falls while
* the macro runs.
Vpd pd_drive 0 dc 0 @PD@
Rpd pd_drive PD 1k
@TRIM@
Vlp lp_drive 0 dc 0 @LP@
Rlp lp_drive LP 1k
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
wrdata lpswitch.txt istack ibuffer_bias
.endc
.end
}]
}

# RANGE CHECK
# Each edge's LP current over its full current, for every current.
proc lpswitch::ratios {result} {
    variable currents
    set ratios [dict create]
    foreach label {lp_on lp_off} {
        foreach name $currents {
            set current [dict get $result edges $label currents $name]
            set before [dict get $current before]
            set final [dict get $current final]
            dict set ratios $label $name [expr {$label eq "lp_on" ? $final / $before : $before / $final}]
        }
    }
    return $ratios
}

proc lpswitch::check_ratios {ratios} {
    variable ratio_band
    lassign $ratio_band low high
    dict for {label values} $ratios {
        dict for {name ratio} $values {
            if {$ratio < $low || $ratio > $high} {
                error [format "at %s %s in LP is %.3f of its full value, outside %g to %g, so the range did not switch" \
                    $label $name $ratio $low $high]
            }
        }
    }
}

# FIGURES
proc lpswitch::settle {path} {
    variable currents
    return [settling::steps $path $currents [edges]]
}

# Settling times in ns, the change of each current at each edge, and the full
# currents at the end of the run against those before LP rose.
proc lpswitch::figures {result} {
    variable currents
    variable running_floor
    foreach name $currents {
        set before [dict get $result edges lp_on currents $name before]
        if {abs($before) < $running_floor} {
            error [format "%s carries %.3g A before LP rises, so the macro was not running" $name $before]
        }
    }
    check_ratios [ratios $result]

    set figures [dict create lp_switch_ns [expr {1e9 * [dict get $result settle_s]}]]
    foreach label {lp_on lp_off} {
        dict set figures ${label}_ns [expr {1e9 * [dict get $result edges $label settle_s]}]
    }
    set end_error 0.0
    foreach name $currents {
        foreach label {lp_on lp_off} {
            dict set figures ${label}_${name}_change_pct [dict get $result edges $label currents $name change_pct]
        }
        set first [dict get $result edges lp_on currents $name before]
        set last [dict get $result edges lp_off currents $name final]
        set end_error [expr {max($end_error, 100.0 * abs($last / $first - 1.0))}]
    }
    dict set figures lp_switch_end_error_pct $end_error
    return $figures
}

# Runs the switch transient and returns its figures in printing order.
proc lpswitch::measure {corner} {
    variable currents
    variable on
    set dir [dict get $corner dir]
    bench::simulate $corner lpswitch [deck $corner] lpswitch.txt
    set path [file join $dir lpswitch.txt]

    # Drift before LP rises shows whether the wake-up had finished.
    set table [datafile::read $path]
    set times [datafile::scale $table]
    foreach name $currents {
        set values [datafile::real $table $name]
        set before [settling::value_at $times $values $on]
        set earlier [settling::value_at $times $values [expr {$on - 100e-9}]]
        bench::note [format "%s: %.4f uA before LP rises, drift %.3f%% over the 100 ns before it" \
            $name [expr {1e6 * $before}] [expr {100.0 * ($before / $earlier - 1.0)}]]
    }

    set result [settle $path]
    foreach label {lp_on lp_off} {
        foreach name $currents {
            set current [dict get $result edges $label currents $name]
            bench::note [format "%s: %s from %.4f to %.4f uA (%+.2f%%), settled in %.2f ns" $label $name \
                [expr {1e6 * [dict get $current before]}] [expr {1e6 * [dict get $current final]}] \
                [dict get $current change_pct] [expr {1e9 * [dict get $current settle_s]}]]
        }
    }
    return [figures $result]
}
