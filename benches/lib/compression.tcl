source [file join [file dirname [info script]] datafile.tcl]

namespace eval compression {
    variable z0 50.0
    variable pi 3.14159265358979
}

# SOURCE LEVEL
# Peak EMF of a 50 ohm source whose available power is dbm.
proc compression::emf_peak {dbm} {
    variable z0
    return [expr {sqrt(8.0 * $z0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# FUNDAMENTAL
proc compression::interpolate {times values time} {
    set index 0
    foreach t [lrange $times 1 end] {
        if {$t >= $time} {
            break
        }
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Amplitude of the component at frequency over start to stop, which must hold
# whole cycles. The samples may be unevenly spaced, as a transient leaves them.
proc compression::fundamental {times values frequency start stop} {
    variable pi
    set cycles [expr {($stop - $start) * $frequency}]
    if {$cycles < 1.0 - 1e-6 || abs($cycles - round($cycles)) > 1e-6} {
        error "window of [format %g $cycles] cycles is not a whole number of cycles"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "waveform does not cover the window [format %g $start] to [format %g $stop] s"
    }

    set window_times [list $start]
    set window_values [list [interpolate $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $stop
    lappend window_values [interpolate $times $values $stop]

    set omega [expr {2.0 * $pi * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set previous_time {}
    foreach t $window_times v $window_values {
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        if {$previous_time ne ""} {
            set step [expr {$t - $previous_time}]
            set in_phase [expr {$in_phase + 0.5 * $step * ($c + $previous_c)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($s + $previous_s)}]
        }
        set previous_time $t
        set previous_c $c
        set previous_s $s
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / ($stop - $start)}]
}

# S21 in dB from a transient file of time and output voltage, S21 = 2 Vout / EMF.
proc compression::transient_gain {path name frequency start stop emf} {
    set table [datafile::read $path]
    set amplitude [fundamental [datafile::scale $table] [datafile::real $table $name] $frequency $start $stop]
    if {$amplitude <= 0.0} {
        error "no output at [format %g $frequency] Hz in $path"
    }
    return [expr {20.0 * log10(2.0 * $amplitude / $emf)}]
}

# BISECTION
# Input level in dBm where the gain has fallen 1 dB below small_gain_db, which
# comes from .sp. measure is a command prefix that takes a level in dBm and
# returns the gain in dB, and it is called exactly runs times.
proc compression::search {measure small_gain_db low_dbm high_dbm runs} {
    check_number $small_gain_db "small-signal gain"
    if {$runs < 2} {
        error "a search needs at least two runs"
    }
    set points {}
    set low $low_dbm
    set high $high_dbm
    set below {}
    set above {}
    for {set run 0} {$run < $runs} {incr run} {
        set level [expr {($low + $high) / 2.0}]
        set gain [{*}$measure $level]
        check_number $gain "gain at [format %.3f $level] dBm"
        set compression [expr {$small_gain_db - $gain}]
        lappend points [list $level $gain $compression]
        if {$compression < 1.0} {
            set low $level
            set below [list $level $compression]
        } else {
            set high $level
            set above [list $level $compression]
        }
    }

    set result [dict create small_gain_db $small_gain_db points $points]
    if {$below ne "" && $above ne ""} {
        lassign $below level_below compression_below
        lassign $above level_above compression_above
        set level [expr {$level_below + (1.0 - $compression_below) * ($level_above - $level_below)
            / ($compression_above - $compression_below)}]
        return [dict merge $result [dict create ip1db_dbm $level bracketed 1 reached {}]]
    }

    # Not bracketed, so the end of the range that the search ran into stands.
    if {$above eq ""} {
        return [dict merge $result [dict create ip1db_dbm $high_dbm bracketed 0 reached high]]
    }
    return [dict merge $result [dict create ip1db_dbm $low_dbm bracketed 0 reached low]]
}

# NaN and infinity pass string is double, so the value goes through expr too.
proc compression::check_number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "$what is not a number: '$value'"
    }
}
