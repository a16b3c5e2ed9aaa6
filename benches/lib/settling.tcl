source [file join [file dirname [info script]] datafile.tcl]

namespace eval settling {
    variable band 0.02
}

proc settling::value_at {times values time} {
    set previous_time {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous_time eq "" || $t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "waveform ends before [format %g $time] s"
}

# Last time after start at which values / reference leaves or enters 1 +/- band,
# or {} if it never does. Both band edges are watched, so a current that rings
# through the band is caught as well as one that settles from one side.
proc settling::last_crossing {times values reference band start} {
    set last {}
    set previous_time {}
    foreach t $times v $values {
        set x [expr {$v / $reference - 1.0}]
        if {$previous_time ne "" && $t > $start} {
            foreach edge [list $band [expr {-$band}]] {
                if {($previous_x - $edge) * ($x - $edge) < 0.0 || ($x == $edge && $previous_x != $edge)} {
                    set crossing [expr {$previous_time + ($edge - $previous_x) * ($t - $previous_time) / ($x - $previous_x)}]
                    if {$crossing >= $start && ($last eq "" || $crossing > $last)} {
                        set last $crossing
                    }
                }
            }
        }
        set previous_time $t
        set previous_x $x
    }
    return $last
}

# Wake-up of each named current in a transient file. The value just before the
# power-down pulse (at rise) is the target, and times are taken from the falling
# edge (fall). A current that ends outside the band gives the whole run.
proc settling::wake {path names rise fall} {
    variable band
    set table [datafile::read $path]
    set times [datafile::scale $table]
    if {[lindex $times 0] > $rise || [lindex $times end] <= $fall} {
        error "waveform in $path does not span the power-down pulse"
    }
    set end [lindex $times end]
    set whole_run [expr {$end - $fall}]

    set result [dict create run_s $whole_run currents {} reasons {}]
    set worst_wake 0.0
    set worst_error 0.0
    foreach name $names {
        set values [datafile::real $table $name]
        set before [value_at $times $values $rise]
        if {$before == 0.0} {
            error "$name is zero before the power-down pulse in $path"
        }
        set end_error [expr {abs([lindex $values end] / $before - 1.0)}]
        set at_fall [expr {abs([value_at $times $values $fall] / $before - 1.0)}]
        set crossing [last_crossing $times $values $before $band $fall]

        if {$end_error > $band} {
            set wake $whole_run
            dict lappend result reasons "$name ends [format %.2f [expr {100.0 * $end_error}]]% away from its value before the pulse"
        } elseif {$crossing eq ""} {
            if {$at_fall > $band} {
                error "$name in $path leaves the band with no crossing found"
            }
            error "$name in $path never left the band, so the pulse did not power it down"
        } else {
            set wake [expr {$crossing - $fall}]
        }
        dict set result currents $name [dict create before $before wake_s $wake end_error_pct [expr {100.0 * $end_error}]]
        set worst_wake [expr {max($worst_wake, $wake)}]
        set worst_error [expr {max($worst_error, 100.0 * $end_error)}]
    }

    if {$worst_error > 100.0 * $band} {
        set worst_wake $whole_run
    }
    dict set result wake_s $worst_wake
    dict set result end_error_pct $worst_error
    return $result
}

# Wake-up of each named current from a long power-down that ends at fall. The
# value at stop, taken before any later pulse, is the target, and only the
# samples up to stop are searched.
proc settling::wake_from_off {path names fall stop} {
    variable band
    set table [datafile::read $path]
    set times [datafile::scale $table]
    if {[lindex $times 0] > $fall || [lindex $times end] < $stop} {
        error "waveform in $path does not span the wake-up from $fall s to $stop s"
    }
    set last [lsearch -bisect -real $times $stop]

    set result [dict create currents {}]
    set worst_wake 0.0
    foreach name $names {
        set values [datafile::real $table $name]
        set final [value_at $times $values $stop]
        if {$final == 0.0} {
            error "$name is zero at [format %g $stop] s in $path"
        }
        set crossing [last_crossing [lrange $times 0 $last] [lrange $values 0 $last] $final $band $fall]
        if {$crossing eq ""} {
            error "$name in $path never left the band, so it was not powered down"
        }
        set wake [expr {$crossing - $fall}]
        dict set result currents $name [dict create final $final wake_s $wake]
        set worst_wake [expr {max($worst_wake, $wake)}]
    }
    dict set result wake_s $worst_wake
    return $result
}

# Settling of each named current after each edge of one run, such as a range
# switch and its return. edges holds a label, the time at which the control
# starts to move, and the end of the edge's span, where its final value is
# taken. A current that never leaves the band did not answer the edge, and is
# an error.
proc settling::steps {path names edges} {
    variable band
    if {![llength $edges] || [llength $edges] % 3} {
        error "edges must be label, start and stop for each edge"
    }
    set table [datafile::read $path]
    set times [datafile::scale $table]
    set columns [dict create]
    foreach name $names {
        dict set columns $name [datafile::real $table $name]
    }

    set result [dict create edges {}]
    set worst 0.0
    set worst_edge {}
    foreach {label start stop} $edges {
        if {![string is double -strict $start] || ![string is double -strict $stop] || $stop <= $start} {
            error "edge $label has no span from $start to $stop"
        }
        if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
            error "waveform in $path does not span the edge $label from $start s to $stop s"
        }
        set last [lsearch -bisect -real $times $stop]

        set edge [dict create currents {}]
        set edge_worst 0.0
        foreach name $names {
            set values [dict get $columns $name]
            set before [value_at $times $values $start]
            set final [value_at $times $values $stop]
            if {$before == 0.0 || $final == 0.0} {
                error "$name is zero at the edge $label or at the end of its span in $path"
            }
            set crossing [last_crossing [lrange $times 0 $last] [lrange $values 0 $last] $final $band $start]
            if {$crossing eq ""} {
                error "$name in $path never left the band after the edge $label, so the edge did not move it"
            }
            set settle [expr {$crossing - $start}]
            dict set edge currents $name [dict create before $before final $final settle_s $settle \
                change_pct [expr {100.0 * ($final / $before - 1.0)}]]
            set edge_worst [expr {max($edge_worst, $settle)}]
        }
        dict set edge settle_s $edge_worst
        dict set result edges $label $edge
        if {$worst_edge eq "" || $edge_worst > $worst} {
            set worst $edge_worst
            set worst_edge $label
        }
    }
    dict set result settle_s $worst
    dict set result worst_edge $worst_edge
    return $result
}
