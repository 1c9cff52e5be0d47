set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies dc_sweep dc_sweep.tcl]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

proc plan_of {netlist} {
    return [dcsweep::plan [bench::driver_netlist [case $netlist]]]
}

proc steps_of {netlist sweep} {
    set plan [plan_of $netlist]
    return [dcsweep::steps [dcsweep::read_sweep [case $sweep] [dict get $plan columns]] $plan]
}

proc range_of {sweep} {
    set range [dcsweep::monotonic_range [steps_of dc_sweep_ab.spice $sweep]]
    return [list [dict get $range low] [dict get $range high] [dict get $range folds_low] [dict get $range folds_high]]
}

proc worst_of {netlist sweep} {
    set worst [dcsweep::worst_pair [steps_of $netlist $sweep]]
    return [list [format %.4g [dict get $worst value]] [dict get $worst device] [dict get $worst pair] [format %.4g [dict get $worst vin]]]
}

proc step_pair {netlist sweep index} {
    set pair [dict get [lindex [steps_of $netlist $sweep] $index] pair]
    return [list [format %.4g [dict get $pair value]] [dict get $pair device] [dict get $pair pair]]
}

proc lowest_of {sweep net} {
    set found [dcsweep::lowest [steps_of dc_sweep_ab.spice $sweep] $net]
    return [list [format %.4g [dict get $found value]] [format %.4g [dict get $found vin]] \
        [format %.4g [dict get $found vdsat]] [dict get $found device]]
}

proc swing_of {sweep} {
    set found [dcsweep::largest_swing [steps_of dc_sweep_ab.spice $sweep]]
    return [list [format %.4g [dict get $found value]] [format %.4g [dict get $found vin]]]
}

# PLAN
check dc_sweep_plan_vdsat {
    set plan [plan_of dc_sweep_ab.spice]
    list [lmap entry [dict get $plan vdsat z] {lindex $entry 0}] [lmap entry [dict get $plan vdsat zb] {lindex $entry 0}] \
        [dict get $plan nodes z] [dict get $plan nodes outp]
} {xdut.xm11 xdut.xm12 xdut.z outp}
check_error dc_sweep_plan_no_z {plan_of dc_sweep_no_z.spice} {no MOS device has its drain on z}

# MONOTONIC RANGE
check dc_sweep_monotonic {range_of dc_sweep_good.txt} {-0.2 0.2 0 0}
check dc_sweep_fold_high_one_step {range_of dc_sweep_fold_high.txt} {-0.2 0.1 0 1}
check dc_sweep_edge_high_inside_tolerance {range_of dc_sweep_edge_high.txt} {-0.2 0.2 0 0}
check dc_sweep_fold_low_one_step {range_of dc_sweep_fold_low.txt} {-0.1 0.2 1 0}
check dc_sweep_edge_low_inside_tolerance {range_of dc_sweep_edge_low.txt} {-0.2 0.2 0 0}
check dc_sweep_falling_output {range_of dc_sweep_falling.txt} {-0.2 0.2 0 0}
check_error dc_sweep_flat_centre {range_of dc_sweep_flat.txt} {does not move at zero input}
check_error dc_sweep_one_side {range_of dc_sweep_one_side.txt} {does not run to both sides}
check_error dc_sweep_no_steps {dcsweep::monotonic_range {}} {a sweep of 0 steps}

# WORST PAIR
check dc_sweep_pair_last_step_worse {worst_of dc_sweep_ab.spice dc_sweep_good.txt} {2.1 xdut.xm13 ds 0.2}
check dc_sweep_pair_first_step_worse {worst_of dc_sweep_ab.spice dc_sweep_pair_first.txt} {2.15 xdut.xm14 ds -0.2}
check dc_sweep_pair_devices_reversed {worst_of dc_sweep_ba.spice dc_sweep_good.txt} {2.1 xdut.xm13 ds 0.2}
check dc_sweep_step_pair_listed_last {step_pair dc_sweep_ab.spice dc_sweep_good.txt 0} {2 xdut.xm14 ds}
check dc_sweep_step_pair_listed_first {step_pair dc_sweep_ba.spice dc_sweep_good.txt 0} {2 xdut.xm14 ds}
check_error dc_sweep_pair_no_steps {dcsweep::worst_pair {}} {no step}

# LOWEST Z AND LARGEST OUTPUT
check dc_sweep_lowest_z_last {lowest_of dc_sweep_good.txt z} {0.3 0.2 0.22 xdut.xm11}
check dc_sweep_lowest_zb_first {lowest_of dc_sweep_good.txt zb} {0.4 -0.2 0.2 xdut.xm12}
check dc_sweep_lowest_zb_lower_first {lowest_of dc_sweep_pair_first.txt zb} {0.25 -0.2 0.2 xdut.xm12}
check dc_sweep_swing_last {swing_of dc_sweep_good.txt} {0.85 0.2}
check dc_sweep_swing_first {swing_of dc_sweep_falling.txt} {0.9 -0.2}

# SWEEP FILE
check_error dc_sweep_missing_column {steps_of dc_sweep_ab.spice dc_sweep_no_column.txt} {has no column v\(xdut.zb\)}
check_error dc_sweep_garbled_number {steps_of dc_sweep_ab.spice dc_sweep_garbled.txt} {line 3: '0.6O' in v\(xdut.zb\) is not a finite number}
check_error dc_sweep_short_row {steps_of dc_sweep_ab.spice dc_sweep_short_row.txt} {line 5: 10 numbers, expected 11}
check_error dc_sweep_backwards {steps_of dc_sweep_ab.spice dc_sweep_backwards.txt} {line 5: the sweep does not rise}
check_error dc_sweep_header_only {steps_of dc_sweep_ab.spice dc_sweep_header_only.txt} {holds 0 rows}
check_error dc_sweep_empty_file {steps_of dc_sweep_ab.spice empty.txt} {is empty}
check_error dc_sweep_no_file {steps_of dc_sweep_ab.spice dc_sweep_none.txt} {no sweep data}

# REPORTS
check dc_sweep_markdown_row {
    set figures [dcsweep::figures [steps_of dc_sweep_ab.spice dc_sweep_fold_high.txt]]
    lindex [split [dcsweep::markdown [list tt $figures] test] \n] end-1
} {| tt | no, folds back above | -0.200 to 0.100 | 2.100 | XM13 ds | 0.200 | 0.300 | 0.200 | 0.220 | 0.400 | -0.200 | 0.200 | 0.800 | -0.200 |}
check_error dc_sweep_markdown_empty {dcsweep::markdown {} test} {no corner was run}

# DECK AND CORNERS
check dc_sweep_deck {
    set corner {name tt_hot process tt temp 125 res high cap high vdd 3.3 vcore 1.8}
    set deck [dcsweep::deck $corner /netlist.spice [plan_of dc_sweep_ab.spice] sweep.txt]
    list [regexp {res_high__cap_high\.spice} $deck] [regexp -line {^\.temp 125$} $deck] \
        [regexp -line {^Einp sp cm diff 0 0\.5$} $deck] [regexp -line {^Einn sn cm diff 0 -0\.5$} $deck] \
        [regexp -line {^dc vdiff -0\.5 0\.5 0\.01$} $deck] [expr {$dcsweep::step <= 0.02}]
} {1 1 1 1 1 1}
check_error dc_sweep_unknown_corner {dcsweep::main nokit} {no corner nokit}
check_error dc_sweep_unknown_option {dcsweep::main -fast} {unknown option -fast}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
