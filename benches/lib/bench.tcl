source [file join [file dirname [info script]] datafile.tcl]
source [file join [file dirname [info script]] rfmeasure.tcl]
source [file join [file dirname [info script]] .. .. trim trim.tcl]

namespace eval bench {
    variable root [pwd]         ;# benches start in the project's root
    variable log {}
    # Trim insertion is at the low supply and the hot end, where the gain at a
    # fixed code is lowest, so the code that a part keeps holds at every corner.
    variable trim_vdd 1.08
    variable trim_temp 85.0
    # Gain range: full, or lp with the LP pin high. Each range has its own gain
    # row, which the trim search meets at the lowest code.
    variable range full
    variable gain_rows {full 9.0 lp 6.0}
}

# GAIN RANGE
# A bench runs the full range unless its command line says --range lp.
proc bench::take_range {arguments} {
    variable range
    variable gain_rows
    switch -- [llength $arguments] {
        0 {set range full}
        2 {
            lassign $arguments option value
            if {$option ne "--range" || ![dict exists $gain_rows $value]} {
                error "usage: BENCH ?--range full|lp?"
            }
            set range $value
        }
        default {error "usage: BENCH ?--range full|lp?"}
    }
    return $range
}

proc bench::gain_row {} {
    variable range
    variable gain_rows
    return [dict get $gain_rows $range]
}

proc bench::lp_level {corner} {
    variable range
    return [expr {$range eq "lp" ? [dict get $corner vdd] : 0}]
}

# ENVIRONMENT
proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::corner {} {
    set corner [dict create]
    foreach name {HEADER NETLIST DIR CORNER VDD TEMP} {
        dict set corner [string tolower $name] [setting $name]
    }
    dict set corner seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    foreach name {header netlist} {
        if {![file readable [dict get $corner $name]]} {
            error "[dict get $corner $name] is missing"
        }
    }
    foreach name {vdd temp} {
        if {![string is double -strict [dict get $corner $name]]} {
            error "SIGNOFF_[string toupper $name] is not a number"
        }
    }
    file mkdir [dict get $corner dir]
    return $corner
}

# LOG
proc bench::open_log {path} {
    variable log
    set log [open $path w]
}

proc bench::note {message} {
    variable log
    if {$log ne ""} {
        puts $log $message
        flush $log
    }
}

# Figures are the only lines on standard output, one each.
proc bench::figure {name format value} {
    set text [format $format $value]
    puts "$name = $text"
    note "figure $name = $text"
}

proc bench::fail {message} {
    note "error: $message"
    puts stderr $message
    exit 1
}

proc bench::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# BENCH START
# Opens the bench's log in its run folder and notes the corner.
proc bench::begin {name} {
    set corner [corner]
    open_log [file join [dict get $corner dir] $name.log]
    note "corner [dict get $corner corner], [dict get $corner vdd] V, [dict get $corner temp] C, seed '[dict get $corner seed]'"
    note "core netlist [dict get $corner netlist]"
    note "range [set [namespace current]::range]"
    return $corner
}

# The code that the trim search picks at the corner itself, with its gains.
proc bench::corner_pick {corner} {
    set pick [dict get [search $corner 0] corner]
    if {![dict get $pick met]} {
        note "no code meets [format %g [gain_row]] dB at this corner, so code [dict get $pick code] (the highest gain) is used"
    }
    return $pick
}

# NGSPICE
# Runs one deck in the work folder. Every listed output is deleted first, so a
# run that stops early can never leave an old file to be read.
proc bench::simulate {corner name text outputs} {
    set dir [dict get $corner dir]
    set deck [file join $dir $name.sp]
    set log_path [file join $dir ngspice_$name.log]
    set err_path [file join $dir ngspice_$name.err]
    foreach file $outputs {
        file delete -force [file join $dir $file]
    }
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    set here [pwd]
    cd $dir
    # stdout and stderr go to two files: ngspice buffers stdout and not
    # stderr, so in one file a note can land inside an analysis line.
    set status [catch {exec ngspice -b $deck >$log_path 2>$err_path} message]
    cd $here

    set log_text [read_text $log_path]
    set err_text [read_text $err_path]
    if {$status} {
        error "ngspice failed on $deck ($message), see $log_path and $err_path"
    }
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|[Uu]ndefined parameter|is not a valid|Too (few|many) parameters|can't find|not found}
    foreach text [list $log_text $err_text] path [list $log_path $err_path] {
        foreach line [split $text \n] {
            if {[regexp $pattern $line]} {
                error "ngspice reported \"[string trim $line]\" on $deck, see $path"
            }
        }
    }
    foreach file $outputs {
        if {![file exists [file join $dir $file]]} {
            error "ngspice wrote no $file for $deck, see $log_path"
        }
    }
    note "ran $deck"
    return $log_text
}

# Temperatures that ngspice reports, one for each analysis, in order.
proc bench::temperatures {log_text} {
    set values {}
    foreach {line value} [regexp -all -inline {Doing analysis at TEMP = ([-0-9.eE+]+)} $log_text] {
        lappend values $value
    }
    return $values
}

# ISOLATED WELLS
# Magic extracts no junction for the isolated p-wells of M2 and M3, and the
# kit's isolbox in a block file stops LVS. Each run therefore adds the
# junction of each well to the core, at the size that the layout script drew
# and listed in build/layout/lna_core.wells (block, instance, net, w, l of the
# nBuLay box in um). The kit's isolbox gives a few volts on an unbiased well
# at -40 C in ngspice, so only its capacitance is taken: a diode with the
# isolbox's area and sidewall terms, on the p-well inside the 1.05 um ring.
namespace eval bench {
    variable well_model ".model well_junction d is=1e-25 cj=967.2e-18 cjsw=436e-18 mj=0.3436 mjsw=0.3234 vj=0.7312 php=0.7036"
}

proc bench::well_junction {name net width length} {
    set area [expr {($width - 2.1) * ($length - 2.1)}]
    set perimeter [expr {2.0 * ($width + $length) - 8.4 - 3.0}]
    return [format "D%s %s VDD well_junction area=%.4g pj=%.4g" $name $net $area $perimeter]
}

proc bench::read_wells {path} {
    if {![file readable $path]} {
        error "$path is missing, so the isolated wells of the core have no junction"
    }
    set text [read_text $path]
    set wells {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5} {
            error "$path: not a well line: $line"
        }
        lassign $line block instance net width length
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: not a size in um: $line"
            }
        }
        lappend wells [list $block $instance $net $width $length]
    }
    if {![llength $wells]} {
        error "$path lists no well"
    }
    return $wells
}

# A hierarchical netlist gets each junction inside its block, a flat
# extraction gets it inside lna_core on the flattened net name. A netlist
# without lna_core (a stand-in for the macro) has no well.
proc bench::with_wells {netlist wells} {
    set blocks [regexp -all -inline -line {^\.subckt\s+(\S+)} $netlist]
    set names {}
    foreach {line name} $blocks {
        lappend names [string tolower $name]
    }
    if {"lna_core" ni $names} {
        return $netlist
    }
    set flat {}
    foreach well $wells {
        lassign $well block instance net width length
        set name well_[string tolower $instance]_[string tolower $net]
        if {[string tolower $block] in $names} {
            set pattern "(?in)^\\.ends\\s+$block\\s*$"
            if {![regexp -indices $pattern $netlist where]} {
                error "block $block of the well list has no .ends line"
            }
            set netlist [string replace $netlist [lindex $where 0] [lindex $where 0] \
                "[well_junction $name $net $width $length]\n."]
        } else {
            set flat_net [string tolower ${instance}_$net]
            if {![regexp "(?i)\\s${flat_net}(\\s|\$)" $netlist]} {
                error "net $flat_net of the well list is not in the core's netlist"
            }
            lappend flat [well_junction $name $flat_net $width $length]
        }
    }
    if {[llength $flat]} {
        if {![regexp -indices {(?in)^\.ends\s+lna_core\s*$} $netlist where]} {
            error "lna_core has no .ends line"
        }
        set netlist [string replace $netlist [lindex $where 0] [lindex $where 0] "[join $flat \n]\n."]
    }
    variable well_model
    return "$netlist\n$well_model\n"
}

# CIRCUIT
# Models, the core from the sign-off netlist with its well junctions, the
# macro's own level and its supply through the package.
proc bench::macro_lines {corner} {
    variable root
    set circuits [file join $root circuits]
    set netlist [read_text [dict get $corner netlist]]
    if {[regexp -line {(?i)^\.subckt\s+lna_core\s} $netlist]} {
        set netlist [with_wells $netlist [read_wells [file join $root build layout lna_core.wells]]]
    }
    return [string map [list @HEADER@ [dict get $corner header] @NETLIST@ $netlist \
        @CIRCUITS@ $circuits @VDD@ [dict get $corner vdd]] {.include "@HEADER@"
@NETLIST@
.include "@CIRCUITS@/coil.spice"
.include "@CIRCUITS@/lna.spice"

* SUPPLY
Vsupply supply 0 dc @VDD@
Lsupply supply supply_filtered 0.5n
Rsupply supply_filtered VDD 0.5
}]
}

# Every run of one corner and sample uses this same text, so the mismatch that
# ngspice draws while it reads the netlist is the same in each process.
proc bench::circuit {corner title} {
    # The source resistor sits at 290 K through dtemp, because ngspice-45
    # gives a resistor's own temp= the wrong noise temperature.
    set dtemp [expr {16.85 - [dict get $corner temp]}]
    return [string map [list @TITLE@ $title @MACRO@ [macro_lines $corner] @DTEMP@ $dtemp \
        @LP@ [lp_level $corner]] {@TITLE@
@MACRO@
* CONTROL PINS
Vpd pd_drive 0 dc 0
Rpd pd_drive PD 1k
Vtrim2 trim2_drive 0 dc 0
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 dc 0
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 dc 0
Rtrim0 trim0_drive TRIM0 1k
Vlp lp_drive 0 dc @LP@
Rlp lp_drive LP 1k

Xlna RFIN RFOUT VDD 0 PD TRIM2 TRIM1 TRIM0 LP lna

* PORTS
* The links close for .sp and open for .noise and transients, where the
* source and load below take over. Open means 1 Tohm.
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Rlink1 port1 RFIN 1m noisy=0
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Rlink2 port2 RFOUT 1m noisy=0

* SOURCE AND LOAD
Vsource source 0 dc 0 ac 1 sin(0 0 6e9)
Rsource source RFIN 1e12 dtemp=@DTEMP@
Rload RFOUT 0 1e12 noisy=0
}]
}

# BIAS TRANSIENT
# A transient of the macro with its pins driven by PWL sources, which writes
# the stack current and the buffer and bias current to output. pd and lp are
# the sources' values after "dc", extra holds more control lines before the
# write and vectors more vectors to write.
proc bench::bias_deck {corner title comment code pd lp stop saved output {extra {}} {vectors {}}} {
    set vdd [dict get $corner vdd]
    set trim {}
    foreach bit {2 1 0} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        append trim "Vtrim$bit trim${bit}_drive 0 dc $level\nRtrim$bit trim${bit}_drive TRIM$bit 1k\n"
    }
    set comment_lines [join [lmap line [split $comment \n] {string cat "* " $line}] \n]
    set extra_lines [expr {[llength $extra] ? "[join $extra \n]\n" : ""}]
    return [string map [list @TITLE@ $title @MACRO@ [macro_lines $corner] @COMMENT@ $comment_lines \
        @PD@ $pd @LP@ $lp @TRIM@ $trim @STOP@ $stop @SAVE@ [join $saved " "] @EXTRA@ $extra_lines \
        @OUTPUT@ $output @VECTORS@ [join [concat istack ibuffer_bias $vectors] " "]] {@TITLE@
@MACRO@
* CONTROL PINS
@COMMENT@
Vpd pd_drive 0 dc @PD@
Rpd pd_drive PD 1k
@TRIM@Vlp lp_drive 0 dc @LP@
Rlp lp_drive LP 1k
Xlna RFIN RFOUT VDD 0 PD TRIM2 TRIM1 TRIM0 LP lna

* SOURCE AND LOAD
Rsource RFIN 0 50
Rload RFOUT 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
option method = gear reltol = 1e-4
save @SAVE@
tran 1n @STOP@ 0 1n
let istack = i(l.xlna.xlin.l1) + @r.xlna.xlin.r2[i] + @rsource[i]
let ibuffer_bias = -i(vsupply) - istack
@EXTRA@wrdata @OUTPUT@ @VECTORS@
.endc
.end
}]
}

# CONTROL LINES
proc bench::trim_lines {code vdd} {
    set lines {}
    foreach bit {2 1 0} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        lappend lines "alter vtrim$bit dc = $level"
    }
    return [join $lines \n]
}

proc bench::port_lines {} {
    return "alter rsource resistance = 1e12\nalter rload resistance = 1e12\nalter rlink1 resistance = 1m\nalter rlink2 resistance = 1m"
}

proc bench::source_lines {} {
    return "alter rsource resistance = 50\nalter rload resistance = 50\nalter rlink1 resistance = 1e12\nalter rlink2 resistance = 1e12"
}

proc bench::deck {corner title control} {
    return "[circuit $corner $title]\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n$control\n.endc\n.end\n"
}

# TRIM SEARCH
# S21 over the band at all eight codes, at the corner and, with insertion set,
# again at the trim insertion temperature and supply. Each set of conditions
# gets its own table, which trim/trim.tcl reads to pick the code.
proc bench::search {corner insertion} {
    variable trim_vdd
    variable trim_temp
    set vdd [dict get $corner vdd]
    set conditions [list corner $vdd [dict get $corner temp]]
    if {$insertion} {
        lappend conditions insertion $trim_vdd $trim_temp
    }

    set control {}
    set outputs {}
    foreach {label supply temperature} $conditions {
        if {$label eq "insertion"} {
            lappend control "option temp = $temperature" "alter vsupply dc = $supply"
        }
        lappend control [trim_lines 0 $supply] "op" "wrdata op_$label.txt v(vdd) i(vsupply)"
        lappend outputs op_$label.txt
        for {set code 0} {$code < 8} {incr code} {
            lappend control [trim_lines $code $supply] "sp lin 76 3.1e9 10.6e9 0" \
                "wrdata search_${label}_$code.txt s_2_1"
            lappend outputs search_${label}_$code.txt
        }
    }
    set log_text [simulate $corner search [deck $corner "* keawideband trim search" [join $control \n]] $outputs]
    check_temperatures $log_text $conditions

    set dir [dict get $corner dir]
    set result [dict create]
    foreach {label supply temperature} $conditions {
        set op [datafile::read [file join $dir op_$label.txt]]
        note [format "%s: %.3f V, %.2f C, VDD pin %.4f V, supply current %.4f mA" $label $supply $temperature \
            [lindex [datafile::real $op v(vdd)] 0] [expr {-1e3 * [lindex [datafile::real $op i(vsupply)] 0]}]]

        set table_path [file join $dir trim_table_$label.txt]
        set handle [open $table_path w]
        puts $handle "# code, lowest S21 in dB from 3.1 to 10.6 GHz, [dict get $corner corner] at $supply V and $temperature C"
        set gains [dict create]
        for {set code 0} {$code < 8} {incr code} {
            set sparameters [rf::read_sparameters [file join $dir search_${label}_$code.txt] s_2_1]
            set gain [dict get [rf::band_gain $sparameters 3.1e9 10.6e9] s21_min_db]
            dict set gains $code $gain
            puts $handle [format "%d %.6f" $code $gain]
            note [format "%s code %d: lowest S21 %.3f dB" $label $code $gain]
        }
        close $handle

        set row [gain_row]
        set pick [trim::pick $table_path $row]
        note [format "%s pick: code %d, %.3f dB, %s" $label [dict get $pick code] [dict get $pick gain_db] \
            [expr {[dict get $pick met] ? "meets [format %g $row] dB" : "no code meets [format %g $row] dB"}]]
        dict set result $label [dict merge $pick [dict create gains $gains]]
    }
    return $result
}

# ngspice reports the temperature of every analysis. The insertion runs must
# show the insertion temperature, or the override did not take.
proc bench::check_temperatures {log_text conditions} {
    set reported [temperatures $log_text]
    set expected {}
    foreach {label supply temperature} $conditions {
        for {set count 0} {$count < 9} {incr count} {
            lappend expected $temperature
        }
    }
    if {[llength $reported] != [llength $expected]} {
        error "ngspice reported [llength $reported] analyses, not [llength $expected]"
    }
    foreach value $reported wanted $expected {
        if {abs($value - $wanted) > 0.01} {
            error "an analysis ran at $value C, not $wanted C"
        }
    }
    note "analysis temperatures: [lsort -unique -real $reported] C"
}

# The same mismatch sample must give the same gain in a later process.
proc bench::check_same_sample {gains code sparameters} {
    set gain [dict get [rf::band_gain $sparameters 3.1e9 10.6e9] s21_min_db]
    set searched [dict get $gains $code]
    if {abs($gain - $searched) > 0.001} {
        error [format "code %d gives %.4f dB now and gave %.4f dB in the search, so the circuit or its mismatch changed" \
            $code $gain $searched]
    }
}
