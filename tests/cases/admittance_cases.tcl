# Writes the node voltages and the record run folders that admittance.test reads.

namespace eval admittance_cases {
    variable pi 3.14159265358979
    variable points 261             ;# 0.1 to 40 GHz, 100 a decade, as the bench sweeps

    # RC NODE
    # R2 to ground beside R1 in series with C1.
    variable rc {r1 50.0 c1 1e-12 r2 1000.0}

    # NEGATIVE DIPS
    # G and Cp to ground beside two series RLC branches with negative R, each
    # resonant on a point of the sweep. The deeper dip is at 1 GHz in one case
    # and at 10 GHz in the other.
    variable shunt {g 0.5e-3 cp 0.5e-12}
    variable dips {
        low_deeper  {{-500.0 100e-9 1e9} {-1000.0 100e-9 10e9}}
        high_deeper {{-1000.0 100e-9 1e9} {-500.0 100e-9 10e9}}
    }

    variable corners {tt ff_hot ff_cold}
}

proc admittance_cases::frequencies {} {
    variable points
    return [lmap index [lsearch -all [lrepeat $points x] x] {expr {0.1e9 * 10.0 ** ($index / 100.0)}}]
}

proc admittance_cases::rc_admittance {frequency} {
    variable pi
    variable rc
    set omega [expr {2.0 * $pi * $frequency}]
    set r1 [dict get $rc r1]
    set c1 [dict get $rc c1]
    set x [expr {$omega * $r1 * $c1}]
    return [list [expr {1.0 / [dict get $rc r2] + $omega * $x * $c1 / (1.0 + $x * $x)}] \
        [expr {$omega * $c1 / (1.0 + $x * $x)}]]
}

proc admittance_cases::dip_admittance {frequency branches} {
    variable pi
    variable shunt
    set omega [expr {2.0 * $pi * $frequency}]
    set conductance [dict get $shunt g]
    set susceptance [expr {$omega * [dict get $shunt cp]}]
    foreach branch $branches {
        lassign $branch resistance inductance resonance
        set capacitance [expr {1.0 / ((2.0 * $pi * $resonance) ** 2 * $inductance)}]
        set reactance [expr {$omega * $inductance - 1.0 / ($omega * $capacitance)}]
        set magnitude [expr {$resistance * $resistance + $reactance * $reactance}]
        set conductance [expr {$conductance + $resistance / $magnitude}]
        set susceptance [expr {$susceptance - $reactance / $magnitude}]
    }
    return [list $conductance $susceptance]
}

# The voltage that 1 A gives across an admittance.
proc admittance_cases::voltage {admittance} {
    lassign $admittance conductance susceptance
    set magnitude [expr {$conductance * $conductance + $susceptance * $susceptance}]
    return [list [expr {$conductance / $magnitude}] [expr {-$susceptance / $magnitude}]]
}

proc admittance_cases::write_voltages {path name admittances} {
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts $handle [format " %-16s  %-16s  %-16s " frequency $name $name]
    foreach frequency [frequencies] admittance $admittances {
        puts $handle [format " %.10e  %.10e  %.10e " $frequency {*}[voltage $admittance]]
    }
    close $handle
}

# RECORD RUN FOLDERS
proc admittance_cases::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The figures and log lines of one corner, with G2 negative at low frequency.
proc admittance_cases::corner_lines {corner} {
    set figures {
        code 2
        g2_high_g_min_ms -1.6937 g2_high_g_min_ghz 0.5631 g2_high_b_ms 7.2147
        g2_picked_g_min_ms -1.4295 g2_picked_g_min_ghz 0.5255 g2_picked_b_ms 6.7047
        bufin_high_g_min_ms 2.1 bufin_high_g_min_ghz 12.0 bufin_high_b_ms -3.5
        bufin_picked_g_min_ms 2.2 bufin_picked_g_min_ghz 12.0 bufin_picked_b_ms -3.4
    }
    set log [join [list "corner $corner, 1.2 V, 27 C, seed ''" "core netlist cells.spice" \
        "corner pick: code 2, 12.9 dB, meets 9 dB" "codes 2 and 7, injected current 1.0 A, ac dec 100 0.1e9 40e9" \
        "node g2 code 2: lowest real part -1.4295 mS at 0.5255 GHz, susceptance 6.7047 mS there, negative from 0.1622 to 0.7919 GHz (susceptance 0.8356 to 13.9752 mS)" \
        "node bufin code 2: lowest real part 2.2000 mS at 12.0000 GHz, susceptance -3.4000 mS there, never negative" \
        "node g2 code 7: lowest real part -1.6937 mS at 0.5631 GHz, susceptance 7.2147 mS there, negative from 0.1731 to 0.8262 GHz (susceptance -0.8576 to 15.1251 mS)" \
        "node bufin code 7: lowest real part 2.1000 mS at 12.0000 GHz, susceptance -3.5000 mS there, never negative"] \n]
    return [list $figures $log]
}

proc admittance_cases::write_run {folder {broken {}}} {
    variable corners
    set spec [file join $folder spec]
    set values "row,where,value,unit,netlist\n"
    foreach corner $corners {
        lassign [corner_lines $corner] figures log
        set dir [file join $spec admittance $corner]
        set command ""
        foreach {name value} $figures {
            append command "$name = $value\n"
            append values "admittance_$name,$corner,$value,,configured\n"
        }
        if {$corner eq $broken} {
            set log "[lindex [split $log \n] 0]\nerror: ngspice reported \"Error: no such vector\""
            set command ""
        }
        write_text [file join $dir admittance.log] "$log\n"
        write_text [file join $dir command.log] $command
        write_text [file join $dir cells.spice] "* The cells of bench admittance\n* lna_core, extracted by the project\n"
    }
    write_text [file join $spec values.csv] $values
}

proc admittance_cases::write {folder} {
    variable dips
    file mkdir $folder
    write_voltages [file join $folder node_rc.txt] v_node [lmap frequency [frequencies] {rc_admittance $frequency}]
    foreach {name branches} $dips {
        write_voltages [file join $folder node_dip_$name.txt] v_node \
            [lmap frequency [frequencies] {dip_admittance $frequency $branches}]
    }

    # A letter O stands in for a digit on line 40.
    set handle [open [file join $folder node_rc.txt] r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 39 [string replace [lindex $lines 39] 5 5 O]
    write_text [file join $folder node_garbled.txt] [join $lines \n]

    write_run [file join $folder run_complete]
    write_run [file join $folder run_broken] ff_hot
}
