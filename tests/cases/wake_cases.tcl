# Writes the wake-up test waveforms, in the layout that ngspice's wrdata gives.

namespace eval wake_cases {
    variable names {
        @n.xlna.xcore.xbias.xmn1.nsg13_lv_nmos[ids]
        @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[ids]
        @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[ids]
    }
    variable running {50e-6 2.5e-3 7e-3}  ;# reference, stack, buffer
    variable rise 100e-9
    variable fall 300e-9
    variable stop 700e-9
    variable decay 2e-9                   ;# clamps pull each current down
}

# SHAPES
# Each shape gives a fraction of the running current after the falling edge.
proc wake_cases::recover {tau t} {
    return [expr {1.0 - exp(-$t / $tau)}]
}

proc wake_cases::overshoot {tau t} {
    return [expr {1.0 + 0.5 * exp(-$t / $tau)}]
}

proc wake_cases::short {tau t} {
    return [expr {0.95 * (1.0 - exp(-$t / $tau))}]
}

# Piecewise linear through 0, 1.10, 0.95, 1.03 and 1.00 at 50 ns steps.
proc wake_cases::ringing {t} {
    set points {0.0 0.0 50e-9 1.10 100e-9 0.95 150e-9 1.03 200e-9 1.00}
    set previous_t 0.0
    set previous_v 0.0
    foreach {tp vp} $points {
        if {$t <= $tp} {
            if {$tp == $previous_t} {
                return $vp
            }
            return [expr {$previous_v + ($vp - $previous_v) * ($t - $previous_t) / ($tp - $previous_t)}]
        }
        set previous_t $tp
        set previous_v $vp
    }
    return 1.0
}

# WAVEFORMS
# shapes holds one command prefix per current, called with the time after
# the falling edge, or "on" for a current that the pulse never moves.
proc wake_cases::pulse_value {current shape t rise fall} {
    variable decay
    # Sample times carry rounding, so the edges are compared with 1 fs to spare.
    if {$shape eq "on" || $t <= $rise + 1e-15} {
        return $current
    }
    if {$t <= $fall + 1e-15} {
        return [expr {$current * exp(-($t - $rise) / $decay)}]
    }
    return [expr {$current * [{*}$shape [expr {$t - $fall}]]}]
}

proc wake_cases::write_file {path columns shapes end rise fall} {
    variable names
    variable running
    set handle [open $path w]
    set items {}
    foreach index $columns {
        lappend items [format "%-17s " [lindex $names $index]]
    }
    puts $handle [format " %-17s %s" time [join $items { }]]
    for {set step 0} {$step * 1e-9 <= $end + 1e-15} {incr step} {
        set t [expr {$step * 1e-9}]
        set line [format " %.10e " $t]
        foreach index $columns {
            set value [pulse_value [lindex $running $index] [lindex $shapes $index] $t $rise $fall]
            append line [format " %.10e " $value]
        }
        puts $handle $line
    }
    close $handle
}

# Writes every case into folder, and returns the list of file names.
proc wake_cases::write {folder} {
    variable stop
    variable rise
    variable fall
    set all {0 1 2}
    set cases [list \
        wake_settle_order_a.txt $all [list {recover 20e-9} {recover 30e-9} {recover 10e-9}] $stop \
        wake_settle_order_b.txt $all [list {recover 30e-9} {recover 10e-9} {recover 20e-9}] $stop \
        wake_ringing.txt $all [list {recover 10e-9} ringing {overshoot 10e-9}] $stop \
        wake_no_return.txt $all [list {recover 20e-9} {recover 30e-9} {short 10e-9}] $stop \
        wake_stuck_on.txt $all [list {recover 20e-9} {recover 30e-9} on] $stop \
        wake_missing_column.txt {0 1} [list {recover 20e-9} {recover 30e-9} {recover 10e-9}] $stop \
        wake_ends_before_fall.txt $all [list {recover 20e-9} {recover 30e-9} {recover 10e-9}] 250e-9 \
        wake_garbled.txt $all [list {recover 20e-9} {recover 30e-9} {recover 10e-9}] $stop]
    set written {}
    foreach {name columns shapes end} $cases {
        write_file [file join $folder $name] $columns $shapes $end $rise $fall
        lappend written $name
    }

    # Wake-up from a long power-down: off from the start, PD falls at 100 ns.
    set from_off [list \
        wake_from_off.txt [list {recover 20e-9} {recover 30e-9} {recover 10e-9}] \
        wake_from_off_stuck_on.txt [list {recover 20e-9} on {recover 10e-9}]]
    foreach {name shapes} $from_off {
        write_file [file join $folder $name] $all $shapes 400e-9 -1.0 100e-9
        lappend written $name
    }

    # One exponent marker is broken on the row at 350 ns, line 352 of the file.
    set path [file join $folder wake_garbled.txt]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 351 [string replace [lindex $lines 351] 13 13 x]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $written
}
