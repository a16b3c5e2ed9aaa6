source [file join [file dirname [info script]] compression.tcl]

namespace eval tone {
    variable frequency 6e9
    # The window opens at 3 ns and holds 18 cycles, well inside Rb Cc (about
    # 14 ns) and Rb1 Cb1 (about 9.5 ns). The gate networks sit on their bypass
    # capacitors and do not drift under the tone: P-1dB from this window is
    # within 0.06 dB of one at 24 to 30 ns, so the extracted runs stop at 6 ns.
    variable stop 6e-9
    variable window_start 3e-9
    variable save_start 2.5e-9
    variable max_step 1.6667e-12
    variable count 0
}

# WINDOWS
# The 6 GHz window that p1db.tcl measures in.
proc tone::window {} {
    variable frequency
    variable stop
    variable window_start
    variable save_start
    variable max_step
    return [dict create frequency $frequency start $window_start stop $stop save $save_start max_step $max_step]
}

# Whole cycles at frequency from start, as many as fit in about length.
proc tone::cycles_window {frequency start length} {
    variable max_step
    compression::check_number $frequency "tone frequency"
    if {$frequency <= 0.0 || $start <= 0.0 || $length <= 0.0} {
        error "a window needs a positive frequency, start and length"
    }
    set cycles [expr {max(1, round($length * $frequency))}]
    # The stop time is cut to the ten digits that wrdata prints, or the last
    # sample of the file can fall a hair short of it.
    set stop [expr {double([format %.9e [expr {$start + $cycles / double($frequency)}]])}]
    return [dict create frequency $frequency start $start stop $stop save [expr {$start - 0.5e-9}] max_step $max_step]
}

# TRANSIENT
# One transient at one input level, in its own ngspice process on the same
# circuit text, so the mismatch sample stays the same. Returns S21 in dB at the
# window's frequency.
proc tone::gain {corner code gains window dbm} {
    variable count
    incr count
    set frequency [dict get $window frequency]
    set stop [dict get $window stop]
    set emf [compression::emf_peak $dbm]
    set name tran_$count
    set ghz [format %.4g [expr {$frequency / 1e9}]]
    set control [list [bench::trim_lines $code [dict get $corner vdd]] [bench::port_lines] \
        "sp lin 76 3.1e9 10.6e9 0" "wrdata ${name}_sp.txt s_2_1" \
        [bench::source_lines] "alter @vsource\[sin\] = \[ 0 $emf $frequency \]" \
        "option method = gear reltol = 1e-4" "save v(rfout)" \
        "tran 1p $stop [dict get $window save] [dict get $window max_step]" "wrdata $name.txt v(rfout)"]
    bench::simulate $corner $name [bench::deck $corner "* keawideband $ghz GHz tone testbench" [join $control \n]] \
        [list ${name}_sp.txt $name.txt]

    set dir [dict get $corner dir]
    bench::check_same_sample $gains $code [rf::read_sparameters [file join $dir ${name}_sp.txt] s_2_1]
    set gain [compression::transient_gain [file join $dir $name.txt] v(rfout) $frequency \
        [dict get $window start] $stop $emf]
    bench::note [format "run %d: code %d, %.3f dBm in, EMF %.5f V peak, S21 at %s GHz %.4f dB" \
        $count $code $dbm $emf $ghz $gain]
    return $gain
}
