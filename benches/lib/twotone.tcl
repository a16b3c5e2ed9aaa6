source [file join [file dirname [info script]] compression.tcl]

namespace eval twotone {
    variable z0 50.0
}

# SECOND TONE
# Puts a second sine source in series with Vsource, so both tones see the same
# 50 ohm source resistor. The rest of the deck text is left as it was.
proc twotone::add_tone {text name frequency} {
    set pattern {(?n)^Vsource source 0 (.*)$}
    set count [regexp -all $pattern $text]
    if {$count != 1} {
        error "the deck has $count lines \"Vsource source 0 ...\", not one"
    }
    regsub $pattern $text "Vsource source $name \\1\nV$name $name 0 dc 0 sin(0 0 $frequency)" text
    return $text
}

# SPECTRUM
# Amplitude at each frequency over start to stop, which must hold whole cycles
# of every one.
proc twotone::amplitudes {times values frequencies start stop} {
    set result [dict create]
    foreach frequency $frequencies {
        dict set result $frequency [compression::fundamental $times $values $frequency $start $stop]
    }
    return $result
}

# Power in dBm that a peak amplitude delivers into a 50 ohm load.
proc twotone::dbm {amplitude} {
    variable z0
    compression::check_number $amplitude "amplitude"
    if {$amplitude <= 0.0} {
        error "an amplitude of $amplitude V has no power in dBm"
    }
    return [expr {10.0 * log10($amplitude ** 2 / (2.0 * $z0) / 1e-3)}]
}

# Third-order products of tones at low and high, below and above.
proc twotone::products {low high} {
    return [list [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]]
}

# INTERCEPT
# Input and output third-order intercepts in dBm from one level: the tone in,
# the tone out and the product out, each per tone.
proc twotone::intercept {input_dbm fundamental_dbm product_dbm} {
    foreach value [list $input_dbm $fundamental_dbm $product_dbm] {
        compression::check_number $value "level"
    }
    set half [expr {($fundamental_dbm - $product_dbm) / 2.0}]
    return [dict create iip3_dbm [expr {$input_dbm + $half}] oip3_dbm [expr {$fundamental_dbm + $half}]]
}

# SLOPE FIT
# Least-squares line through points of x and y. Returns slope and intercept.
proc twotone::fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "a fit needs as many y values as x values, not [llength $ys] and [llength $xs]"
    }
    if {[llength $xs] < 2} {
        error "a fit needs at least two points, not [llength $xs]"
    }
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        compression::check_number $x "fit point x"
        compression::check_number $y "fit point y"
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0.0} {
        error "a fit needs at least two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$mean_y - $slope * $mean_x}]]
}

# Where two fitted lines cross, as x and y.
proc twotone::crossing {first second} {
    set difference [expr {[dict get $first slope] - [dict get $second slope]}]
    if {abs($difference) < 1e-9} {
        error "parallel lines do not cross"
    }
    set x [expr {([dict get $second intercept] - [dict get $first intercept]) / $difference}]
    return [list $x [expr {[dict get $first slope] * $x + [dict get $first intercept]}]]
}
