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
    return [lsearch -all -inline -regexp [split $text \n] {^Dwell_}]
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
} -result {{{Dwell_xcs_s2 xcs_s2 VDD well_junction area=97.48 pj=46.9} {Dwell_xbuf_s3 xbuf_s3 VDD well_junction area=157.9 pj=67.2}} {Dwell_xbuf_s3 xbuf_s3 VDD well_junction area=157.9 pj=67.2}}

test wells-blocks {the schematic gets each junction inside its own block, on the block's net} -body {
    set text [bench::with_wells [case_text blocks.spice] [bench::read_wells [file join $cases known.wells]]]
    list [well_lines [join [block_lines $text cs_stage] \n]] [well_lines [join [block_lines $text out_buffer] \n]] \
        [well_lines [join [block_lines $text lna_core] \n]]
} -result {{{Dwell_xcs_s2 S2 VDD well_junction area=97.48 pj=46.9}} {{Dwell_xbuf_s3 S3 VDD well_junction area=157.9 pj=67.2}} {}}

test wells-missing-net {a listed net that the core lacks is an error} -body {
    bench::with_wells [case_text no_s3.spice] [bench::read_wells [file join $cases known.wells]]
} -returnCodes error -match glob -result {*xbuf_s3 of the well list is not in the core's netlist*}

test wells-model-once {the junction model follows the netlist once, outside every subcircuit} -body {
    set text [bench::with_wells [case_text flat.spice] [bench::read_wells [file join $cases known.wells]]]
    list [llength [lsearch -all [split $text \n] ".model well_junction *"]] [lindex [split [string trim $text] \n] end]
} -result [list 1 $bench::well_model]

# The junction of a 22.2 by 6.95 um well at zero bias holds
# 967.2 aF/um2 times 97.485 um2 and 436 aF/um times 46.9 um, 114.7 fF.
test wells-junction-capacitance {ngspice sees 114.7 fF on an unbiased well of 22.2 by 6.95 um} -body {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-wells-[pid]]
    file mkdir $work
    set deck [file join $work junction.sp]
    set handle [open $deck w]
    puts $handle "* well junction\nVac well 0 dc 0 ac 1\nVdd vdd 0 dc 0\n[bench::well_junction j well 22.2 6.95]"
    puts $handle "$bench::well_model\n.control\nac lin 1 1e9 1e9\nlet c = imag(-i(vac)) / (2 * pi * 1e9)\nprint c\n.endc\n.end"
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    file delete -force $work
    if {![regexp {c = ([-0-9.eE+]+)} $output -> capacitance]} {
        error "no capacitance in the ngspice output"
    }
    expr {abs($capacitance - 114.7e-15) < 1e-15}
} -result 1

test wells-no-core {a netlist without lna_core is left as it is} -body {
    set text "* stand-in\n.subckt other A B\nR1 A B 50\n.ends other\n"
    expr {[bench::with_wells $text [bench::read_wells [file join $cases known.wells]]] eq $text}
} -result 1

cleanupTests
