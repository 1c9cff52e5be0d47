set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies levels corners.tcl]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

proc text {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

# BOTTOM OF SWING LOG
check levels_log_good {
    set values [read_values [text levels_log_good.txt] good]
    list [format %.4g [dict get $values level]] [format %.4g [dict get $values i_max]]
} {2.329 0.03779}
check_error levels_log_no_level {read_values [text levels_log_no_level.txt] short} {short gives no value of level}
check_error levels_log_nan {read_values [text levels_log_nan.txt] nan} {nan gives no value of vgs13}
check_error levels_log_error_line {read_values [text levels_log_error.txt] failed} {failed: Error: unknown subckt}
check_error levels_log_empty {read_values "" empty} {empty gives no value of out_max}

# LOWEST LEVEL
check levels_lowest_second {lowest_level {tt {level 2.329} tt_hot {level 2.229}}} {tt_hot 2.229}
check levels_lowest_first {lowest_level {tt_hot {level 2.229} tt {level 2.329}}} {tt_hot 2.229}
check levels_lowest_just_under {lowest_level {ss_hot {level 2.2291} tt_hot {level 2.229}}} {tt_hot 2.229}
check_error levels_lowest_none {lowest_level {}} {no corner was run}

# CORNERS AND MODEL CARDS
check levels_locked_corners {
    set corners [read_corners [file join $root signoff csc_driver.limits.toml]]
    set tt_hot [lsearch -inline -index 1 $corners tt_hot]
    list [llength $corners] [dict get $tt_hot res] [dict get $tt_hot vdd] [dict get $tt_hot vcore]
} {11 high 3.3 1.8}
check_error levels_corner_without_vcore {read_corners [case levels_corners_no_vcore.toml]} {corner ss_cold gives no vdd or no vcore}
check levels_low_passives {
    set text [model_lines {name ss_cold process ss temp -40 res low cap low}]
    list [regexp {parameters_res_low\.spice} $text] [regexp {res_low__cap_low\.spice} $text] [regexp {_nom|res_typical} $text]
} {1 1 0}
check levels_nominal_passives {
    set text [model_lines {name tt process tt temp 27 res {} cap {}}]
    list [regexp {parameters_res_nom\.spice} $text] [regexp {res_typical__cap_typical\.spice} $text]
} {1 1}
check_error levels_unknown_process {model_lines {name nokit process nokit temp 27 res {} cap {}}} {has no section nokit}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
