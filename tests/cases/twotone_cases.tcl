# Writes the two-tone waveforms that iip3.test reads.

source [file join [file dirname [info script]] rf_cases.tcl]

namespace eval twotone_cases {
    variable pi 3.14159265358979
    variable z0 50.0

    # KNOWN SPECTRUM
    # Frequency, peak V, degrees. The products differ by 6 dB, so a swap of
    # the two sides shows.
    variable known {
        0      0.02    0
        6.0e9  0.2     0
        6.1e9  0.18    30
        5.9e9  2e-3    110
        6.2e9  1e-3    -70
        6.3e9  1e-4    15
        12.1e9 0.01    45
    }

    # CUBIC AMPLIFIER
    # Matched input, voltage gain g1 to the 50 ohm load and a compressive
    # cubic term sized for an IIP3 of exactly -5 dBm. The square term lands
    # nowhere near 6 GHz and must not disturb the answer.
    variable g1 4.0
    variable g2 3.0
    variable iip3_dbm -5.0
    variable low 6.0e9
    variable high 6.1e9
    variable high_degrees 50.0

    # Uneven steps over the saved span of the bench.
    variable start 2.5e-9
    variable stop 13e-9
    variable step_seed 3161
    variable step_min 0.6e-12
    variable step_max 1.2e-12
}

proc twotone_cases::sample_times {stop} {
    variable start
    variable step_seed
    variable step_min
    variable step_max
    return [rf_cases::uneven_times $start $stop $step_seed $step_min $step_max]
}

# Peak EMF of the 50 ohm source, as compression::emf_peak gives it.
proc twotone_cases::emf {dbm} {
    variable z0
    return [expr {sqrt(8.0 * $z0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

proc twotone_cases::g3 {} {
    variable g1
    variable iip3_dbm
    set amplitude [expr {[emf $iip3_dbm] / 2.0}]
    return [expr {-4.0 * $g1 / (3.0 * $amplitude ** 2)}]
}

# WAVEFORMS
proc twotone_cases::known_rows {stop} {
    variable pi
    variable known
    set rows {}
    foreach time [sample_times $stop] {
        set value 0.0
        foreach {frequency amplitude degrees} $known {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $degrees * $pi / 180.0)}]
        }
        lappend rows [list [format %.10e $time] [format %.10e $value]]
    }
    return $rows
}

proc twotone_cases::cubic_rows {dbm} {
    variable pi
    variable stop
    variable g1
    variable g2
    variable low
    variable high
    variable high_degrees
    set g3 [g3]
    set amplitude [expr {[emf $dbm] / 2.0}]
    set rows {}
    foreach time [sample_times $stop] {
        set input [expr {$amplitude * (cos(2.0 * $pi * $low * $time)
            + cos(2.0 * $pi * $high * $time + $high_degrees * $pi / 180.0))}]
        set value [expr {$g1 * $input + $g2 * $input ** 2 + $g3 * $input ** 3}]
        lappend rows [list [format %.10e $time] [format %.10e $value]]
    }
    return $rows
}

# ALL CASES
proc twotone_cases::write {folder} {
    variable stop
    file mkdir $folder
    set names {time v(rfout)}

    set rows [known_rows $stop]
    rf_cases::write_table [file join $folder twotone_known.txt] $names $rows
    rf_cases::write_table [file join $folder twotone_ends_early.txt] $names [known_rows 12e-9]
    lset rows [expr {[llength $rows] / 2}] 1 nan
    rf_cases::write_table [file join $folder twotone_garbled.txt] $names $rows

    foreach dbm {-36 -33 -30} {
        rf_cases::write_table [file join $folder twotone_cubic_m[expr {-$dbm}].txt] $names [cubic_rows $dbm]
    }
}
