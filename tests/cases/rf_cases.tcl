# Writes the RF and transient test cases that rfmeasure.test and compression.test read.

namespace eval rf_cases {
    variable pi 3.14159265358979
    variable z0 50.0
    variable boltzmann 1.380649e-23
    variable t0 290.0

    variable sparameter_names {frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2}
    variable grid {0.1e9 3.1e9 6.0e9 10.6e9 20e9}

    # MATCHED PI ATTENUATOR
    # 150 ohm shunt arms around a 37.5 ohm series arm give S21 of exactly 1/2
    # in 50 ohm, which is the 6 dB that the K and mu answers assume.
    variable pi_shunt 150.0
    variable pi_series 37.5

    # FIVE-POINT SETS
    # Frequency, then S11, S21, S12 and S22 as {dB degrees}. Set b swaps the
    # S11 and S21 magnitudes of set a between 3.1 and 10.6 GHz. The 0.1 and
    # 20 GHz points are worse than the band and must be left out of it.
    variable set_a {
        0.1e9  {-1.0 -10}   {2.0 170}    {-30.0 -140} {-3.0 -60}
        3.1e9  {-8.0 -80}   {11.5 60}    {-28.0 110}  {-10.0 -80}
        6.0e9  {-15.0 -130} {13.0 -40}   {-25.0 10}   {-12.0 -100}
        10.6e9 {-9.5 160}   {10.2 -150}  {-22.0 -100} {-11.0 -120}
        20e9   {-2.0 -170}  {1.0 120}    {-18.0 170}  {-4.0 -140}
    }
    variable set_b {
        0.1e9  {-1.0 -10}   {2.0 170}    {-30.0 -140} {-3.0 -60}
        3.1e9  {-9.5 -80}   {10.2 60}    {-28.0 110}  {-10.0 -80}
        6.0e9  {-15.0 -130} {13.0 -40}   {-25.0 10}   {-12.0 -100}
        10.6e9 {-8.0 160}   {11.5 -150}  {-22.0 -100} {-11.0 -120}
        20e9   {-2.0 -170}  {1.0 120}    {-18.0 170}  {-4.0 -140}
    }

    # NOISE SETS
    variable noise_a {3.1e9 4.1 6.0e9 3.6 10.6e9 4.9} ;# frequency, NF in dB
    variable noise_b {3.1e9 4.9 6.0e9 3.6 10.6e9 4.1}

    # 6 GHZ TONE
    variable tone_frequency 6e9
    variable tone_dc 0.05
    variable tone_harmonics {1 0.2 40 3 0.03 -80} ;# order, peak V, degrees
    variable step_seed 6018
    variable step_min 1.2e-12
    variable step_max 2.5e-12
}

# TABLE LAYOUT
proc rf_cases::write_table {path names rows} {
    set handle [open $path w]
    fconfigure $handle -translation lf
    set line ""
    foreach name $names {
        append line [format " %-16s " $name]
    }
    puts $handle $line
    foreach row $rows {
        set line ""
        foreach field $row {
            append line " $field "
        }
        puts $handle $line
    }
    close $handle
}

proc rf_cases::numbers {values} {
    set fields {}
    foreach value $values {
        lappend fields [format %.10e $value]
    }
    return $fields
}

# S-PARAMETERS
proc rf_cases::polar {db degrees} {
    variable pi
    set magnitude [expr {10.0 ** ($db / 20.0)}]
    set radians [expr {$degrees * $pi / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

proc rf_cases::set_rows {points} {
    set rows {}
    foreach {frequency s11 s21 s12 s22} $points {
        set values [list $frequency]
        foreach parameter [list $s11 $s21 $s12 $s22] {
            lappend values {*}[polar {*}$parameter]
        }
        lappend rows [numbers $values]
    }
    return $rows
}

# The ABCD terms are kept normalized to z0 so that they stay exact in binary
# and the matched ports come out as true zeros.
proc rf_cases::pi_rows {} {
    variable z0
    variable grid
    variable pi_shunt
    variable pi_series
    set a [expr {1.0 + $pi_series / $pi_shunt}]
    set b [expr {$pi_series / $z0}]
    set c [expr {(2.0 * $pi_shunt + $pi_series) * $z0 / ($pi_shunt * $pi_shunt)}]
    set d $a
    set sum [expr {$a + $b + $c + $d}]
    set s11 [expr {($a + $b - $c - $d) / $sum}]
    set s21 [expr {2.0 / $sum}]
    set s12 [expr {2.0 * ($a * $d - $b * $c) / $sum}]
    set s22 [expr {(-$a + $b - $c + $d) / $sum}]

    set rows {}
    foreach frequency $grid {
        lappend rows [numbers [list $frequency $s11 0.0 $s21 0.0 $s12 0.0 $s22 0.0]]
    }
    return $rows
}

# NOISE
# Input-referred noise at the source EMF for the given NF over 50 ohm at 290 K.
proc rf_cases::noise_rows {points} {
    variable boltzmann
    variable t0
    variable z0
    set rows {}
    foreach {frequency nf} $points {
        set inoise [expr {sqrt(4.0 * $boltzmann * $t0 * $z0 * 10.0 ** ($nf / 10.0))}]
        lappend rows [numbers [list $frequency $inoise]]
    }
    return $rows
}

# TRANSIENT
# Uneven steps as a transient run leaves them, drawn from a seeded generator
# so that every run writes the same samples. The last sample lands on stop,
# and a draw that would leave a sliver of a step before it is dropped.
proc rf_cases::sample_times {stop} {
    variable step_seed
    variable step_min
    variable step_max
    return [uneven_times 0.0 $stop $step_seed $step_min $step_max]
}

proc rf_cases::uneven_times {start stop seed step_min step_max} {
    expr {srand($seed)}
    set times [list $start]
    set time $start
    while {1} {
        set time [expr {$time + $step_min + ($step_max - $step_min) * rand()}]
        if {$time > $stop - 0.5 * $step_min} {
            break
        }
        lappend times $time
    }
    lappend times $stop
    return $times
}

proc rf_cases::tone {time} {
    variable pi
    variable tone_frequency
    variable tone_dc
    variable tone_harmonics
    set value $tone_dc
    foreach {order amplitude degrees} $tone_harmonics {
        set phase [expr {2.0 * $pi * $order * $tone_frequency * $time + $degrees * $pi / 180.0}]
        set value [expr {$value + $amplitude * cos($phase)}]
    }
    return $value
}

proc rf_cases::tone_rows {stop} {
    set rows {}
    foreach time [sample_times $stop] {
        lappend rows [numbers [list $time [tone $time]]]
    }
    return $rows
}

# ALL CASES
proc rf_cases::write {folder} {
    variable sparameter_names
    variable set_a
    variable set_b
    variable noise_a
    variable noise_b
    file mkdir $folder

    # S-parameter files
    set names $sparameter_names
    set rows_a [set_rows $set_a]
    write_table [file join $folder sp_five_points_a.txt] $names $rows_a
    write_table [file join $folder sp_five_points_b.txt] $names [set_rows $set_b]
    write_table [file join $folder sp_matched_pi.txt] $names [pi_rows]
    write_table [file join $folder sp_without_6g.txt] $names [lreplace $rows_a 2 2]
    write_table [file join $folder sp_header_only.txt] $names {}

    set rows {}
    foreach row $rows_a {
        lappend rows [lrange $row 0 6]
    }
    write_table [file join $folder sp_missing_column.txt] [lrange $names 0 6] $rows

    # Broken S-parameter files
    # Row 1 is the 3.1 GHz point, which is line 3 of the file.
    set rows $rows_a
    lset rows 1 2 nan
    write_table [file join $folder sp_garbled.txt] $names $rows

    set rows $rows_a
    lset rows 1 [lreplace [lindex $rows 1] 1 1]
    write_table [file join $folder sp_short_row.txt] $names $rows

    # Noise files
    set names {frequency inoise_spectrum}
    set rows [noise_rows $noise_a]
    write_table [file join $folder noise_three_points_a.txt] $names $rows
    write_table [file join $folder noise_three_points_b.txt] $names [noise_rows $noise_b]

    # A letter O stands in for the last digit of the 6 GHz value on line 3.
    lset rows 1 1 [string replace [lindex $rows 1 1] 11 11 O]
    write_table [file join $folder noise_garbled.txt] $names $rows

    # Transient files
    set names {time v(rfout)}
    set rows [tone_rows 2e-9]
    write_table [file join $folder tran_sine_6g.txt] $names $rows
    write_table [file join $folder tran_ends_early.txt] $names [tone_rows 1.5e-9]

    lset rows [expr {[llength $rows] / 2}] 1 -nan
    write_table [file join $folder tran_garbled.txt] $names $rows
}
