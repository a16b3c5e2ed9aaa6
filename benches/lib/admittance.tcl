source [file join [file dirname [info script]] datafile.tcl]

namespace eval admittance {}

# Node voltage from an AC run with a 1 A current into the node, as wrdata
# writes it: frequency, then the real and imaginary part of the voltage.
proc admittance::read {path name} {
    set table [datafile::read $path]
    set frequencies [datafile::scale $table]
    set voltages [datafile::complex $table $name]
    set previous {}
    foreach frequency $frequencies {
        if {$frequency <= 0.0 || ($previous ne "" && $frequency <= $previous)} {
            error "data file $path: the frequencies do not rise from above zero at [format %g $frequency] Hz"
        }
        set previous $frequency
    }
    return [dict create frequencies $frequencies voltages $voltages]
}

# Y = I / V for the given current in A.
proc admittance::from_voltages {voltages current} {
    set admittances {}
    foreach voltage $voltages {
        lassign $voltage real imaginary
        set magnitude [expr {$real * $real + $imaginary * $imaginary}]
        if {$magnitude == 0.0} {
            error "a node voltage of zero has no admittance"
        }
        lappend admittances [list [expr {$current * $real / $magnitude}] [expr {-$current * $imaginary / $magnitude}]]
    }
    return $admittances
}

# Lowest conductance with its frequency and the susceptance there, and the
# ranges where the conductance is negative: each edge interpolated linearly,
# with the lowest and highest susceptance of the points inside.
proc admittance::lowest_real {frequencies admittances} {
    if {[llength $frequencies] != [llength $admittances] || [llength $frequencies] < 2} {
        error "an admittance needs two or more points, one for each frequency"
    }
    set lowest {}
    set ranges {}
    set range {}
    set previous_frequency {}
    foreach frequency $frequencies admittance $admittances {
        lassign $admittance conductance susceptance
        if {$lowest eq "" || $conductance < [lindex $lowest 0]} {
            set lowest [list $conductance $frequency $susceptance]
        }
        if {$conductance < 0.0 && $range eq ""} {
            set start $frequency
            if {$previous_frequency ne ""} {
                set start [expr {$previous_frequency + ($frequency - $previous_frequency) \
                    * $previous_conductance / ($previous_conductance - $conductance)}]
            }
            set range [list $start {} $susceptance $susceptance]
        } elseif {$conductance >= 0.0 && $range ne ""} {
            lset range 1 [expr {$previous_frequency + ($frequency - $previous_frequency) \
                * $previous_conductance / ($previous_conductance - $conductance)}]
            lappend ranges $range
            set range {}
        }
        if {$conductance < 0.0} {
            lset range 2 [expr {min([lindex $range 2], $susceptance)}]
            lset range 3 [expr {max([lindex $range 3], $susceptance)}]
        }
        set previous_frequency $frequency
        set previous_conductance $conductance
    }
    if {$range ne ""} {
        lset range 1 $previous_frequency
        lappend ranges $range
    }
    lassign $lowest conductance frequency susceptance
    return [dict create conductance $conductance frequency $frequency susceptance $susceptance negative $ranges]
}

# The log line that records/admittance_table.tcl reads.
proc admittance::summary {node code result} {
    set text [format "node %s code %d: lowest real part %.4f mS at %.4f GHz, susceptance %.4f mS there" \
        $node $code [expr {1e3 * [dict get $result conductance]}] [expr {[dict get $result frequency] / 1e9}] \
        [expr {1e3 * [dict get $result susceptance]}]]
    set ranges [lmap range [dict get $result negative] {
        lassign $range start stop low high
        format "%.4f to %.4f GHz (susceptance %.4f to %.4f mS)" [expr {$start / 1e9}] [expr {$stop / 1e9}] \
            [expr {1e3 * $low}] [expr {1e3 * $high}]}]
    if {[llength $ranges]} {
        append text ", negative from [join $ranges {; }]"
    } else {
        append text ", never negative"
    }
    return $text
}
