# Writes the step responses that ringdown.test reads.

source [file join [file dirname [info script]] rf_cases.tcl]

namespace eval ringdown_cases {
    variable pi 3.14159265358979
    # 8 ns is exactly 60 half cycles at 3.75 GHz, so the late window opens on
    # a crest and a decaying ring's ratio is exp(-8 ns / tau).
    variable frequency 3.75e9
    variable amplitude 0.02
    variable edge 0.1e-9
    variable stop 12.5e-9
    variable step_seed 3750
    variable step_min 1.2e-12
    variable step_max 2.5e-12

    # Name, delay after the edge, decay time constant (negative grows, empty
    # holds), settled offset and whether a small precursor runs ahead.
    variable rings {
        decaying_known  0.0    2.5e-9  0.002 0
        sustained       0.0    {}      0.0   0
        growing         0.0    -20e-9  0.0   0
        early_fast      0.0    2.0e-9  0.0   0
        late_slow       1.5e-9 4.0e-9  0.0   1
        early_slow      0.0    4.0e-9  0.0   0
        late_fast       1.5e-9 2.0e-9  0.0   1
    }
}

proc ringdown_cases::times {stop} {
    variable step_seed
    variable step_min
    variable step_max
    return [rf_cases::uneven_times 0.0 $stop $step_seed $step_min $step_max]
}

# A ring that starts at the edge plus delay as a sine from zero.
proc ringdown_cases::value {time delay tau offset precursor} {
    variable pi
    variable frequency
    variable amplitude
    variable edge
    set value 0.0
    if {$time > $edge} {
        set value $offset
    }
    if {$precursor} {
        set value [expr {$value - 0.1 * $amplitude * exp(-pow(($time - $edge - 0.3e-9) / 0.1e-9, 2))}]
    }
    set start [expr {$edge + $delay}]
    if {$time > $start} {
        set age [expr {$time - $start}]
        set envelope [expr {$tau eq "" ? 1.0 : exp(-$age / $tau)}]
        set value [expr {$value + $amplitude * $envelope * sin(2.0 * $pi * $frequency * $age)}]
    }
    return $value
}

proc ringdown_cases::write_file {path names rows} {
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts $handle [join [lmap name $names {format " %-16s " $name}] ""]
    foreach row $rows {
        puts $handle [join [lmap field $row {format " %.10e " $field}] ""]
    }
    close $handle
}

proc ringdown_cases::rows {delay tau offset precursor stop} {
    return [lmap time [times $stop] {list $time [value $time $delay $tau $offset $precursor]}]
}

proc ringdown_cases::write {folder} {
    variable rings
    variable stop
    file mkdir $folder
    set names {time v(rfout)}
    foreach {name delay tau offset precursor} $rings {
        write_file [file join $folder ring_$name.txt] $names [rows $delay $tau $offset $precursor $stop]
    }

    # Ends at 9 ns, inside the late window of a first peak near 0.17 ns.
    write_file [file join $folder ring_too_short.txt] $names [rows 0.0 2.5e-9 0.0 0 9e-9]

    # No response at all.
    write_file [file join $folder ring_flat.txt] $names [lmap time [times $stop] {list $time 0.0}]

    # A letter O stands in for a digit in the middle of the file.
    set rows [rows 0.0 2.5e-9 0.0 0 $stop]
    set middle [expr {[llength $rows] / 2}]
    lset rows $middle 1 [string map {e O} [format %.10e [lindex $rows $middle 1]]]
    set handle [open [file join $folder ring_garbled.txt] w]
    puts $handle " time v(rfout)"
    foreach row $rows {
        puts $handle " [lindex $row 0] [lindex $row 1]"
    }
    close $handle
}
