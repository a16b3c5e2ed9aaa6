# Prints the figures of a make crossings run as the reStructuredText table of
# doc/crossings.rst. The table in that document is this script's output.
#
#   tclsh crossings/table.tcl BUILD_DIR
#
# BUILD_DIR is the folder that make crossings writes (build/crossings). Each
# figure is read from the "name = value" lines that its bench wrote in its run
# folder. A missing run folder, log or figure is an error, never an empty cell.

set corners {ss_cold_hv ff_hot_lv ss_bcs_hot ff_wcs_cold}

# configuration folder, bench, run folder suffix after the corner, figures
set figures {
    keawideband rf {} {code s21_min_db s21_max_db s21_3g1_db s21_6g_db s21_10g6_db s11_max_db nf_max_db k_min
        mu_min trim_met code_fixed s21_min_fixed_db s11_max_fixed_db nf_max_fixed_db k_min_fixed}
    keawideband p1db {} {ip1db_dbm ip1db_fixed_dbm}
    keawideband power {} {supply_mw}
    keawideband pdown {} {ipd_ua}
    keawideband wake {} {wake_ns wake_vbn_ns wake_end_error_pct}
    keawideband startup {} {istack_ma}
    keawideband ringdown {} {ring_ratio}
    keawideband rf_lp {} {code s21_min_db s21_max_db s21_6g_db s11_max_db nf_max_db k_min mu_min trim_met
        code_fixed s21_min_fixed_db}
    keawideband p1db_lp {} {ip1db_dbm ip1db_fixed_dbm}
    keawideband_lp power _lp_1.0 {supply_mw}
    keawideband_lp startup _lp_1.0 {istack_ma}
    keawideband wake_lp {} {wake_ns wake_end_error_pct}
    keawideband lpswitch {} {lp_switch_ns}
    keawideband ringdown_lp {} {ring_ratio}
    budgets stack {} {m1_margin_mv m4_margin_mv rs2_drop_mv leg_margin_mv coil_drop_mv}
    budgets bias_gen {} {leg_margin_mv diode_branch_v startup_ua}
}

proc read_figures {dir} {
    set log ""
    foreach name {command.log run.log} {
        if {[file exists [file join $dir $name]]} {
            set log [file join $dir $name]
            break
        }
    }
    if {$log eq ""} {
        error "no command.log or run.log in $dir"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (-?[0-9.eE+-]+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh crossings/table.tcl BUILD_DIR"
    exit 2
}
set build [lindex $argv 0]

puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Figure"
foreach corner $corners {
    puts "     - $corner"
}
foreach {config bench suffix names} $figures {
    foreach corner $corners {
        set values($corner) [read_figures [file join $build $config spec $bench $corner$suffix]]
    }
    foreach name $names {
        puts "   * - ``$bench.$name``[expr {$suffix eq "" ? "" : " with [string map {_ " = "} [string trimleft $suffix _]]"}]"
        foreach corner $corners {
            if {![dict exists $values($corner) $name]} {
                puts stderr "no figure $name from $bench at $corner$suffix in $build"
                exit 1
            }
            puts "     - [dict get $values($corner) $name]"
        }
    }
}
