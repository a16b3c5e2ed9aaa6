namespace eval wiring {
    variable value_pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    array set scales {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# NETLIST TEXT
proc wiring::read_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Logical lines, each a list of its physical lines, with every continuation
# line (+) kept with the line that it continues.
proc wiring::statements {text} {
    set statements {}
    set current {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $current]} {
            lappend current $line
            continue
        }
        if {[llength $current]} {
            lappend statements $current
        }
        set current [list $line]
    }
    if {[llength $current]} {
        lappend statements $current
    }
    return $statements
}

proc wiring::fields {statement} {
    set fields {}
    foreach line $statement {
        set line [string trimleft $line]
        if {[string index $line 0] eq "+"} {
            set line [string range $line 1 end]
        }
        lappend fields {*}[regexp -all -inline {\S+} $line]
    }
    return $fields
}

proc wiring::is_capacitor {statement} {
    return [string equal -nocase [string index [string trimleft [lindex $statement 0]] 0] c]
}

# A SPICE number with an optional scale (1.5e-15, 1.5f, 2meg).
proc wiring::value {text} {
    variable value_pattern
    variable scales
    if {![regexp -nocase $value_pattern $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * $scales([string tolower $scale])}]
}

# CAPACITORS
# Every C line as {name node node farads}. A netlist without one holds no
# extracted wiring, so it is an error.
proc wiring::capacitors {text} {
    set capacitors {}
    foreach statement [statements $text] {
        if {![is_capacitor $statement]} {
            continue
        }
        set fields [fields $statement]
        if {[llength $fields] != 4 || [catch {value [lindex $fields 3]} farads] || $farads < 0.0} {
            error "garbled capacitor line: [join $statement { }]"
        }
        lappend capacitors [list {*}[lrange $fields 0 2] $farads]
    }
    if {![llength $capacitors]} {
        error "the netlist holds no capacitors"
    }
    return $capacitors
}

# NETS
# Nets named on subcircuit lines, capacitors, resistors and subcircuit
# instances. The last field before an instance's parameters is its subcircuit.
proc wiring::nets {text} {
    set nets [dict create]
    foreach statement [statements $text] {
        set fields [fields $statement]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            set nodes [lrange $fields 2 end]
        } elseif {$kind in {c r}} {
            set nodes [lrange $fields 1 2]
        } elseif {$kind eq "x"} {
            set nodes {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend nodes $field
            }
            set nodes [lrange $nodes 0 end-1]
        } else {
            continue
        }
        foreach node $nodes {
            if {[string first = $node] < 0} {
                dict set nets [string tolower $node] $node
            }
        }
    }
    return [dict values $nets]
}

# The net of a schematic name: the net of that name, else the one net inside
# a block that ends in _NAME (G2 is xcs_g2 in the flat extraction).
proc wiring::find_net {nets name} {
    foreach net $nets {
        if {[string equal -nocase $net $name]} {
            return $net
        }
    }
    set matches [lsearch -all -inline -nocase -glob $nets *_$name]
    if {[llength $matches] == 1} {
        return [lindex $matches 0]
    }
    if {![llength $matches]} {
        error "no net $name in the netlist"
    }
    error "$name matches several nets: [join [lsort $matches] {, }]"
}

# Sum of the capacitors with a terminal on net, in farads.
proc wiring::net_capacitance {capacitors net} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name first second farads
        if {[string equal -nocase $first $net] || [string equal -nocase $second $net]} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# Of a dict of net against capacitance, the net with the most and its value.
proc wiring::highest {values} {
    if {![dict size $values]} {
        error "no nets to take the highest of"
    }
    set worst {}
    dict for {net value} $values {
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $net $value]
        }
    }
    return $worst
}

# STRIPPING
# The netlist without its C lines, or with a net given, without the C lines
# that have a terminal on that net. MIM capacitors are subcircuit instances
# (X lines), so they stay.
proc wiring::strip {text {net ""}} {
    capacitors $text
    set kept {}
    set removed 0
    foreach statement [statements $text] {
        if {[is_capacitor $statement] && ($net eq "" || [touches $statement $net])} {
            incr removed
        } else {
            lappend kept {*}$statement
        }
    }
    return [dict create text [join $kept \n] removed $removed]
}

proc wiring::touches {statement net} {
    lassign [fields $statement] name first second
    return [expr {[string equal -nocase $first $net] || [string equal -nocase $second $net]}]
}

# The netlist without the C lines of the net that a schematic name finds.
proc wiring::strip_net {text name} {
    set net [find_net [nets $text] $name]
    return [dict merge [strip $text $net] [dict create net $net]]
}
