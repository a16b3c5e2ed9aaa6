package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wells]
source [file join $root benches lib bench.tcl]

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc well_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^Xwell_}]
}

# Lines of one subcircuit, from its .subckt line to its .ends line
proc block_lines {text block} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\.subckt $block "]
    set last [lsearch -regexp $lines "^\\.ends $block\$"]
    return [lrange $lines $first $last]
}

# LIST
test wells-read-known {both wells with their sizes, in file order} -body {
    bench::read_wells [file join $cases known.wells]
} -result {{cs_stage xcs S2 22.2 6.95} {out_buffer xbuf S3 31.9 7.4}}

test wells-read-missing {a missing list is an error} -body {
    bench::read_wells [file join $cases absent.wells]
} -returnCodes error -match glob -result {*absent.wells is missing*}

test wells-read-short {a line with four fields is an error} -body {
    bench::read_wells [file join $cases short_line.wells]
} -returnCodes error -match glob -result {*not a well line*}

test wells-read-negative {a negative length is an error} -body {
    bench::read_wells [file join $cases negative.wells]
} -returnCodes error -match glob -result {*not a size in um*}

test wells-read-word {a word for a width is an error} -body {
    bench::read_wells [file join $cases not_a_number.wells]
} -returnCodes error -match glob -result {*not a size in um*}

test wells-read-empty {a list with no well is an error} -body {
    bench::read_wells [file join $cases empty.wells]
} -returnCodes error -match glob -result {*lists no well*}

# JUNCTIONS IN THE NETLIST
test wells-flat {the extraction gets both junctions inside lna_core, on the flattened nets} -body {
    set text [bench::with_wells [case_text flat.spice] [bench::read_wells [file join $cases known.wells]]]
    list [well_lines $text] [lindex [block_lines $text lna_core] end-1]
} -result {{{Xwell_xcs_s2 xcs_s2 VDD VSS isolbox w=22.2u l=6.95u} {Xwell_xbuf_s3 xbuf_s3 VDD VSS isolbox w=31.9u l=7.4u}} {Xwell_xbuf_s3 xbuf_s3 VDD VSS isolbox w=31.9u l=7.4u}}

test wells-blocks {the schematic gets each junction inside its own block, on the block's net} -body {
    set text [bench::with_wells [case_text blocks.spice] [bench::read_wells [file join $cases known.wells]]]
    list [well_lines [join [block_lines $text cs_stage] \n]] [well_lines [join [block_lines $text out_buffer] \n]] \
        [well_lines [join [block_lines $text lna_core] \n]]
} -result {{{Xwell_xcs_s2 S2 VDD VSS isolbox w=22.2u l=6.95u}} {{Xwell_xbuf_s3 S3 VDD VSS isolbox w=31.9u l=7.4u}} {}}

test wells-missing-net {a listed net that the core lacks is an error} -body {
    bench::with_wells [case_text no_s3.spice] [bench::read_wells [file join $cases known.wells]]
} -returnCodes error -match glob -result {*xbuf_s3 of the well list is not in the core's netlist*}

test wells-no-core {a netlist without lna_core is left as it is} -body {
    set text "* stand-in\n.subckt other A B\nR1 A B 50\n.ends other\n"
    expr {[bench::with_wells $text [bench::read_wells [file join $cases known.wells]]] eq $text}
} -result 1

cleanupTests
