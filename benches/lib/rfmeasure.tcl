source [file join [file dirname [info script]] datafile.tcl]

namespace eval rf {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable z0 50.0
}

# COMPLEX ARITHMETIC
proc rf::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rf::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc rf::conj {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc rf::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc rf::db20 {a} {
    set magnitude [cabs $a]
    if {$magnitude <= 0.0} {
        error "zero magnitude has no value in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# STABILITY
proc rf::rollett_k {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop <= 0.0} {
        error "K is undefined where S12 S21 is zero"
    }
    return [expr {(1.0 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + [cabs $delta] ** 2) / (2.0 * $loop)}]
}

# Edwards-Sinsky mu seen from the load side (port 1 held by its source).
proc rf::mu {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator <= 0.0} {
        error "mu is undefined here"
    }
    return [expr {(1.0 - [cabs $s11] ** 2) / $denominator}]
}

# WORST OF
proc rf::lowest {values} {
    if {[llength $values] == 0} {
        error "no values to take the lowest of"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc rf::highest {values} {
    if {[llength $values] == 0} {
        error "no values to take the highest of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# FREQUENCY GRID
proc rf::same_frequency {a b} {
    return [expr {abs($a - $b) <= 1e-6 * abs($b)}]
}

proc rf::index_of {frequencies frequency} {
    set index 0
    foreach value $frequencies {
        if {[same_frequency $value $frequency]} {
            return $index
        }
        incr index
    }
    error "no point at [format %g $frequency] Hz on the grid"
}

# Indexes from low to high, both ends on the grid.
proc rf::band {frequencies low high} {
    set first [index_of $frequencies $low]
    set last [index_of $frequencies $high]
    set indexes {}
    set index 0
    foreach value $frequencies {
        if {$index >= $first && $index <= $last} {
            lappend indexes $index
        }
        incr index
    }
    return $indexes
}

proc rf::pick {values indexes} {
    set picked {}
    foreach index $indexes {
        lappend picked [lindex $values $index]
    }
    return $picked
}

# FILES
proc rf::read_sparameters {path {names {s_1_1 s_2_1 s_1_2 s_2_2}}} {
    set table [datafile::read $path]
    set result [dict create frequency [datafile::scale $table]]
    foreach name $names {
        dict set result $name [datafile::complex $table $name]
    }
    return $result
}

proc rf::read_noise {path} {
    set table [datafile::read $path]
    return [dict create frequency [datafile::scale $table] \
        inoise [datafile::real $table inoise_spectrum]]
}

# NOISE FIGURE
# Input-referred noise (V/sqrt(Hz) at the source EMF) over a 50 ohm source at 290 K.
proc rf::noise_figure_db {inoise} {
    variable boltzmann
    variable t0
    variable z0
    if {$inoise <= 0.0} {
        error "input noise of $inoise has no noise figure"
    }
    return [expr {10.0 * log10($inoise ** 2 / (4.0 * $boltzmann * $t0 * $z0))}]
}

# FIGURES
proc rf::stability {sparameters} {
    set k {}
    set mu {}
    foreach s11 [dict get $sparameters s_1_1] s21 [dict get $sparameters s_2_1] \
            s12 [dict get $sparameters s_1_2] s22 [dict get $sparameters s_2_2] {
        lappend k [rollett_k $s11 $s21 $s12 $s22]
        lappend mu [mu $s11 $s21 $s12 $s22]
    }
    return [dict create k_min [lowest $k] mu_min [lowest $mu]]
}

proc rf::band_gain {sparameters low high} {
    set indexes [band [dict get $sparameters frequency] $low $high]
    set s21 {}
    foreach value [pick [dict get $sparameters s_2_1] $indexes] {
        lappend s21 [db20 $value]
    }
    return [dict create s21_min_db [lowest $s21] s21_max_db [highest $s21]]
}

# Frequency and S21 in dB of the highest S21 from low to high. Of equal
# points the lowest in frequency stands.
proc rf::peak {sparameters low high} {
    set frequencies [dict get $sparameters frequency]
    set values [dict get $sparameters s_2_1]
    set peak {}
    foreach index [band $frequencies $low $high] {
        set gain [db20 [lindex $values $index]]
        if {$peak eq "" || $gain > [dict get $peak s21_db]} {
            set peak [dict create frequency [lindex $frequencies $index] s21_db $gain]
        }
    }
    return $peak
}

proc rf::spot {values frequencies frequency} {
    return [lindex $values [index_of $frequencies $frequency]]
}

# Band and spot figures from a .sp file and a .noise file.
proc rf::figures {sparameter_path noise_path} {
    set sparameters [read_sparameters $sparameter_path]
    set noise [read_noise $noise_path]
    set frequencies [dict get $sparameters frequency]
    set indexes [band $frequencies 3.1e9 10.6e9]

    set s21 {}
    foreach value [dict get $sparameters s_2_1] {
        lappend s21 [db20 $value]
    }
    set s11 {}
    foreach value [dict get $sparameters s_1_1] {
        lappend s11 [db20 $value]
    }
    set nf {}
    foreach value [dict get $noise inoise] {
        lappend nf [noise_figure_db $value]
    }
    set noise_frequencies [dict get $noise frequency]
    set noise_indexes [band $noise_frequencies 3.1e9 10.6e9]

    set figures [dict create \
        s21_min_db [lowest [pick $s21 $indexes]] \
        s21_max_db [highest [pick $s21 $indexes]] \
        s11_max_db [highest [pick $s11 $indexes]] \
        nf_max_db [highest [pick $nf $noise_indexes]]]
    # K and mu cover the whole sweep, which must run from 0.1 to 20 GHz.
    band $frequencies 0.1e9 20e9
    set figures [dict merge $figures [stability $sparameters]]
    foreach {label frequency} {3g1 3.1e9 6g 6.0e9 10g6 10.6e9} {
        dict set figures s21_${label}_db [spot $s21 $frequencies $frequency]
        dict set figures s11_${label}_db [spot $s11 $frequencies $frequency]
        dict set figures nf_${label}_db [spot $nf $noise_frequencies $frequency]
    }
    return $figures
}
