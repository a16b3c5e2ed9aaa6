namespace eval ringdown {
    # The CG tank rings near 3.7 GHz for about 10 ns after an edge. The early
    # window holds about seven of its cycles from the first peak, and the late
    # window opens 8 ns later, where a healthy ring is down by more than 20 dB.
    variable early_length 2e-9
    variable late_offset 8e-9
    variable late_length 2e-9
    # The first peak is the first local maximum that reaches this share of
    # the largest deviation, so a small precursor before the main swing is
    # passed over.
    variable peak_fraction 0.5
    variable min_samples 20         ;# in each window
}

proc ringdown::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "the waveform has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "the waveform holds [llength $times] samples"
    }
    set previous {}
    foreach time $times value $values {
        foreach number [list $time $value] {
            if {![string is double -strict $number] || $number != $number || abs($number) > 1e300} {
                error "the waveform holds a sample that is not a number: $number"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            error "the waveform's times do not rise at [format %g $time] s"
        }
        set previous $time
    }
}

# Value at a time, linear between samples.
proc ringdown::value_at {times values time} {
    set previous_time {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous_time eq ""} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "the waveform ends before [format %g $time] s"
}

# Mean over start to stop by the trapezoid rule on the samples inside.
proc ringdown::mean {times values start stop} {
    set area 0.0
    set previous_time {}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        } else {
            set first $t
        }
        set previous_time $t
        set previous_value $v
    }
    if {$previous_time eq "" || $previous_time == $first} {
        error "no samples between [format %g $start] and [format %g $stop] s"
    }
    return [expr {$area / ($previous_time - $first)}]
}

# Largest deviation from a level over start to stop, with its sample count.
proc ringdown::largest_deviation {times values level start stop} {
    set largest 0.0
    set count 0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        incr count
        set largest [expr {max($largest, abs($v - $level))}]
    }
    return [list $largest $count]
}

# First peak of the response to an edge at the given time: the first local
# maximum of the deviation from the level before the edge that reaches
# peak_fraction of the largest deviation.
proc ringdown::first_peak {times values edge} {
    variable peak_fraction
    set before [value_at $times $values $edge]
    set deviations {}
    set after {}
    foreach t $times v $values {
        if {$t > $edge} {
            lappend after $t
            lappend deviations [expr {abs($v - $before)}]
        }
    }
    if {[llength $after] < 3} {
        error "the waveform holds [llength $after] samples after the edge"
    }
    set largest [tcl::mathfunc::max {*}$deviations]
    if {$largest == 0.0} {
        error "the waveform does not move after the edge"
    }
    set threshold [expr {$peak_fraction * $largest}]
    set last [expr {[llength $deviations] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set deviation [lindex $deviations $index]
        if {$deviation < $threshold} continue
        if {$deviation > [lindex $deviations [expr {$index + 1}]]
                && ($index == 0 || $deviation >= [lindex $deviations [expr {$index - 1}]])} {
            return [lindex $after $index]
        }
    }
    error "the response has no peak before the waveform ends"
}

# RING RATIO
# Largest deviation from the settled value in the late window over that in the
# early window. The settled value is the mean of the late window.
proc ringdown::measure {times values edge} {
    variable early_length
    variable late_offset
    variable late_length
    variable min_samples
    check_waveform $times $values
    if {[lindex $times 0] > $edge || [lindex $times end] <= $edge} {
        error "the waveform from [format %g [lindex $times 0]] to [format %g [lindex $times end]] s does not hold the edge at [format %g $edge] s"
    }

    set peak [first_peak $times $values $edge]
    set early_start $peak
    set early_stop [expr {$peak + $early_length}]
    set late_start [expr {$peak + $late_offset}]
    set late_stop [expr {$late_start + $late_length}]
    if {[lindex $times end] < $late_stop} {
        error [format "the waveform ends at %.4g ns, before the late window closes at %.4g ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$late_stop * 1e9}]]
    }

    set settled [mean $times $values $late_start $late_stop]
    lassign [largest_deviation $times $values $settled $early_start $early_stop] early early_count
    lassign [largest_deviation $times $values $settled $late_start $late_stop] late late_count
    foreach count [list $early_count $late_count] window {early late} {
        if {$count < $min_samples} {
            error "the $window window holds $count samples, not $min_samples or more"
        }
    }
    if {$early == 0.0} {
        error "the early window does not move"
    }
    return [dict create ratio [expr {$late / $early}] peak $peak settled $settled early $early late $late \
        early_start $early_start early_stop $early_stop late_start $late_start late_stop $late_stop]
}

proc ringdown::summary {result} {
    return [format "first peak at %.4f ns, settled value %.6g V, early window %.4f to %.4f ns with %.6g V, late window %.4f to %.4f ns with %.6g V, ratio %.4f" \
        [expr {[dict get $result peak] * 1e9}] [dict get $result settled] \
        [expr {[dict get $result early_start] * 1e9}] [expr {[dict get $result early_stop] * 1e9}] [dict get $result early] \
        [expr {[dict get $result late_start] * 1e9}] [expr {[dict get $result late_stop] * 1e9}] [dict get $result late] \
        [dict get $result ratio]]
}
