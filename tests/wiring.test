package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib wiring.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc known {} {
    return [wiring::read_netlist [file join $::cases wiring_known.spice]]
}

# Femtofarads on the net that a schematic name finds in a case netlist.
proc femtofarads {text name} {
    set net [wiring::find_net [wiring::nets $text] $name]
    return [expr {1e15 * [wiring::net_capacitance [wiring::capacitors $text] $net]}]
}

# VALUES
test wiring-value-scales {plain, exponent and scaled values} -body {
    list [wiring::value 2] [near [wiring::value 1.5e-15] 1.5e-15 1e-27] [near [wiring::value 1.5f] 1.5e-15 1e-27] \
        [near [wiring::value 2MEG] 2e6 1e-6] [near [wiring::value .5p] 0.5e-12 1e-24]
} -result {2.0 1 1 1 1}

test wiring-value-garbled {a value that is no number is an error} -body {
    wiring::value 2.0e-1x5
} -returnCodes error -result {'2.0e-1x5' is not a number}

# SUM PER NET
# CGD carries 10, 2.5 and 1.5 fF, G2 (xcs_g2) 1.5, 12 and 0.25 fF, G3 one
# capacitor written over a continuation line, and BUFIN 6 fF beside Cc.
test wiring-sum-known {each net's capacitors add up to the known sum} -body {
    set text [known]
    lmap name {CGD G2 G2IN CSD BUFIN G3 RFIN} {format %.3f [femtofarads $text $name]}
} -result {14.000 13.750 0.250 4.000 6.000 3.000 2.500}

test wiring-sum-either-terminal {a capacitor counts on the net at either terminal} -body {
    set capacitors {{Ca a b 1e-15} {Cb b a 2e-15} {Cc c a 4e-15}}
    list [near [wiring::net_capacitance $capacitors a] 7e-15 1e-20] [near [wiring::net_capacitance $capacitors b] 3e-15 1e-20]
} -result {1 1}

test wiring-sum-mim-left-out {a MIM capacitor is an X line and adds nothing to its nets} -body {
    set text [known]
    list [format %.3f [femtofarads $text S3]] [format %.3f [femtofarads $text RFOUT]]
} -result {0.000 0.000}

test wiring-nets-by-block {inner nets are found by their block's name and ports by their own} -body {
    set nets [wiring::nets [known]]
    lmap name {CGD G2 G3 S2 S3 rfin} {wiring::find_net $nets $name}
} -result {CGD xcs_g2 xbuf_g3 xcs_s2 xbuf_s3 RFIN}

test wiring-net-missing {a name that no net carries is an error} -body {
    wiring::find_net [wiring::nets [known]] G4
} -returnCodes error -result {no net G4 in the netlist}

test wiring-net-ambiguous {a name that two blocks carry is an error} -body {
    set text [wiring::read_netlist [file join $cases wiring_ambiguous.spice]]
    wiring::find_net [wiring::nets $text] G2
} -returnCodes error -result {G2 matches several nets: xcs_g2, xfb_g2}

# HIGHEST NET
test wiring-highest-first {the higher of two unequal nets stands when it comes first} -body {
    wiring::highest {CGD 14.0 G2 13.75}
} -result {CGD 14.0}

test wiring-highest-second {the higher of two unequal nets stands when it comes second} -body {
    wiring::highest {G2 13.75 CGD 14.0}
} -result {CGD 14.0}

test wiring-highest-known {of the known netlist's budget nets, CGD is highest} -body {
    set text [known]
    set values [dict create]
    foreach name {CGD G2IN G2 CSD BUFIN G3} {
        dict set values $name [femtofarads $text $name]
    }
    lassign [wiring::highest $values] net value
    list $net [format %.3f $value]
} -result {CGD 14.000}

test wiring-highest-none {no nets have no highest} -body {
    wiring::highest {}
} -returnCodes error -result {no nets to take the highest of}

# STRIPPING
test wiring-strip-known {every C line goes with its continuation, and the rest stays line for line} -body {
    set text [known]
    set stripped [wiring::strip $text]
    set kept [dict get $stripped text]
    set expected [lsearch -all -inline -not -regexp [split $text \n] {^[Cc]|^\+ 3e-15}]
    list [dict get $stripped removed] [string equal $kept [join $expected \n]] \
        [regexp -line {^[Cc+]} $kept] [regexp -all -line {^X} $kept]
} -result {8 1 0 5}

test wiring-strip-twice {a stripped netlist holds no capacitors to strip} -body {
    wiring::strip [dict get [wiring::strip [known]] text]
} -returnCodes error -result {the netlist holds no capacitors}

test wiring-strip-garbled {a garbled capacitor stops the stripping} -body {
    wiring::strip [wiring::read_netlist [file join $cases wiring_garbled_value.spice]]
} -returnCodes error -result {garbled capacitor line: Cw1 CGD RFIN 2.0e-1x5}

# STRIPPING ONE NET
# The known netlist less the C lines that a pattern names, line for line.
proc known_without {pattern} {
    return [join [lsearch -all -inline -not -regexp [split [known] \n] $pattern] \n]
}

test wiring-strip-net-cgd {CGD loses its three capacitors and every other line stays} -body {
    set stripped [wiring::strip_net [known] CGD]
    list [dict get $stripped net] [dict get $stripped removed] \
        [string equal [dict get $stripped text] [known_without {^Cw[012] }]]
} -result {CGD 3 1}

test wiring-strip-net-g2 {G2 loses its capacitors in the block, the one to CGD among them} -body {
    set stripped [wiring::strip_net [known] G2]
    list [dict get $stripped net] [dict get $stripped removed] \
        [string equal [dict get $stripped text] [known_without {^Cw[246] }]]
} -result {xcs_g2 3 1}

test wiring-strip-net-g3 {G3 loses its capacitor with the continuation line} -body {
    set stripped [wiring::strip_net [known] G3]
    list [dict get $stripped net] [dict get $stripped removed] \
        [string equal [dict get $stripped text] [known_without {^cw5 |^\+ 3e-15}]]
} -result {xbuf_g3 1 1}

test wiring-strip-net-bufin {BUFIN loses its wiring capacitor and keeps Cc, a MIM capacitor} -body {
    set stripped [wiring::strip_net [known] BUFIN]
    list [dict get $stripped net] [dict get $stripped removed] \
        [string equal [dict get $stripped text] [known_without {^Cw7 }]] \
        [regexp -line {^X4 xbuf_g3 BUFIN cap_cmim} [dict get $stripped text]]
} -result {BUFIN 1 1 1}

test wiring-strip-net-each-side {a capacitor between two budget nets goes with either net} -body {
    lmap name {CGD G2 G2IN} {regexp -line {^Cw2 } [dict get [wiring::strip_net [known] $name] text]}
} -result {0 0 1}

test wiring-strip-net-none {a net without C lines keeps the netlist as it is} -body {
    set stripped [wiring::strip_net [known] S3]
    list [dict get $stripped net] [dict get $stripped removed] [string equal [dict get $stripped text] [known]]
} -result {xbuf_s3 0 1}

test wiring-strip-net-missing {a net that the netlist does not hold is an error} -body {
    wiring::strip_net [wiring::read_netlist [file join $cases wiring_previous_pins.spice]] BUFIN
} -returnCodes error -result {no net BUFIN in the netlist}

test wiring-strip-net-ambiguous {a name that two blocks carry is an error} -body {
    wiring::strip_net [wiring::read_netlist [file join $cases wiring_ambiguous.spice]] G2
} -returnCodes error -result {G2 matches several nets: xcs_g2, xfb_g2}

test wiring-strip-net-garbled {a garbled capacitor stops the stripping of one net} -body {
    wiring::strip_net [wiring::read_netlist [file join $cases wiring_garbled_value.spice]] CGD
} -returnCodes error -result {garbled capacitor line: Cw1 CGD RFIN 2.0e-1x5}

# BAD INPUT
test wiring-missing {a missing netlist is an error} -body {
    wiring::read_netlist [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist *no_such_netlist.spice is missing or unreadable}

test wiring-garbled-value {a capacitor whose value is no number is an error} -body {
    wiring::capacitors [wiring::read_netlist [file join $cases wiring_garbled_value.spice]]
} -returnCodes error -result {garbled capacitor line: Cw1 CGD RFIN 2.0e-1x5}

test wiring-garbled-fields {a capacitor without its value is an error} -body {
    wiring::capacitors [wiring::read_netlist [file join $cases wiring_garbled_fields.spice]]
} -returnCodes error -result {garbled capacitor line: Cw1 CGD RFIN}

test wiring-no-capacitors {a netlist extracted without capacitors is an error} -body {
    wiring::capacitors [wiring::read_netlist [file join $cases wiring_no_capacitors.spice]]
} -returnCodes error -result {the netlist holds no capacitors}

cleanupTests
