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

# One 6 GHz transient at one input level, in its own ngspice process on the
# same circuit text, so the mismatch sample stays the same. Returns S21 in dB.
proc tone::gain {corner code gains dbm} {
    variable frequency
    variable stop
    variable window_start
    variable save_start
    variable max_step
    variable count
    incr count
    set emf [compression::emf_peak $dbm]
    set name tran_$count
    set control [list [bench::trim_lines $code [dict get $corner vdd]] [bench::port_lines] \
        "sp lin 76 3.1e9 10.6e9 0" "wrdata ${name}_sp.txt s_2_1" \
        [bench::source_lines] "alter @vsource\[sin\] = \[ 0 $emf $frequency \]" \
        "option method = gear reltol = 1e-4" "save v(rfout)" \
        "tran 1p $stop $save_start $max_step" "wrdata $name.txt v(rfout)"]
    bench::simulate $corner $name [bench::deck $corner "* keawideband 6 GHz tone testbench" [join $control \n]] \
        [list ${name}_sp.txt $name.txt]

    set dir [dict get $corner dir]
    bench::check_same_sample $gains $code [rf::read_sparameters [file join $dir ${name}_sp.txt] s_2_1]
    set gain [compression::transient_gain [file join $dir $name.txt] v(rfout) $frequency $window_start $stop $emf]
    bench::note [format "run %d: code %d, %.3f dBm in, EMF %.5f V peak, S21 at 6 GHz %.4f dB" \
        $count $code $dbm $emf $gain]
    return $gain
}
