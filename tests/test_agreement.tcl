set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies agreement agreement.tcl]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

proc text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc prediction {name {corner tt}} {
    return [agreement::corner_prediction [agreement::read_prediction [case $name]] $corner $::devices]
}

proc simulation {name} {
    return [agreement::read_op [text [case $name]] $name $::devices]
}

proc made {quantity item error} {
    return [dict create quantity $quantity item $item level low_out corner tt error $error miss [agreement::is_miss $error]]
}

set devices {M7 sky130_fd_pr__nfet_01v8 M13 sky130_fd_pr__nfet_01v8}

# PREDICTIONS
check agreement_prediction_good {
    set found [prediction agreement_predicted.tcl]
    list [dict get $found gm high_out M13] [dict get $found levels rest tail] [dict get $found levels low_out current_ma] [dict get $found gain_db]
} {0.0899 0.37 38.6 20.0}
check_error agreement_prediction_no_corner {prediction agreement_predicted.tcl tt_hot} {no prediction at corner tt_hot}
check_error agreement_prediction_no_device {
    set devices {M7 sky130_fd_pr__nfet_01v8 M13 sky130_fd_pr__nfet_01v8 M99 sky130_fd_pr__nfet_01v8}
    try {prediction agreement_predicted.tcl} finally {set devices {M7 sky130_fd_pr__nfet_01v8 M13 sky130_fd_pr__nfet_01v8}}
} {the prediction at tt has no gm low_out M99$}
check_error agreement_prediction_device_left_out {prediction agreement_predicted_no_m13.tcl} {has no gm high_out M13$}
check_error agreement_prediction_garbled {prediction agreement_predicted_garbled.tcl} {gm of M13 at rest, tt is '0.12x', not a number}
check_error agreement_prediction_none {prediction agreement_predicted_none.tcl} {sets no variable predicted}
check_error agreement_prediction_no_file {prediction agreement_predicted_absent.tcl} {no sizing file}
check agreement_conditions {
    agreement::bench_conditions [agreement::read_prediction [case agreement_predicted.tcl]]
} {vdd 3.3 vcore 1.8 ibias_ua 50.0 load_ohm 100.0 input_cm 1.2 input_pp 0.5}
check_error agreement_conditions_no_ibias {
    agreement::bench_conditions [agreement::read_prediction [case agreement_predicted_no_ibias.tcl]]
} {has no specification ibias_ua}

# OPERATING POINTS
check agreement_op_good {
    set found [simulation agreement_op.txt]
    list [dict get $found high_out gm M13] [dict get $found low_out id M7] [dict get $found rest v tail]
} {0.1 4.99e-6 0.33}
check_error agreement_op_missing {simulation agreement_op_missing.txt} {agreement_op_missing.txt gives no value of v_rest_tail}
check_error agreement_op_garbled {simulation agreement_op_garbled.txt} {gm_high_out_m13 in agreement_op_garbled.txt is 'nan', not a number}
check_error agreement_op_twice {simulation agreement_op_twice.txt} {gives gm_rest_m7 more than once}
check_error agreement_op_no_device {
    agreement::read_op [text [case agreement_op.txt]] log [dict merge $devices {M99 sky130_fd_pr__nfet_01v8}]
} {log gives no value of gm_low_out_m99}
check_error agreement_op_empty {agreement::read_op "" empty $devices} {empty gives no value of v_low_out_x}

# MISSES AND OFF DEVICES
set rows [agreement::compare_dc tt [prediction agreement_predicted.tcl] [simulation agreement_op.txt] $devices]
proc row_of {quantity item level} {
    return [agreement::find $::rows $quantity $item $level tt]
}
check agreement_misses {
    lmap row $rows {expr {[dict get $row miss] ? [dict values [dict filter $row key quantity item level state]] : [continue]}}
} {{gm M7 low_out off} {gm M13 high_out on} {voltage tail rest {}}}
check agreement_miss_past_limit_over {format %.4f [dict get [row_of gm M7 low_out] error]} 0.1010
check agreement_miss_past_limit_under {format %.4f [dict get [row_of gm M13 high_out] error]} -0.1010
check agreement_inside_limit {
    lmap item {M13 M7} level {low_out high_out} {
        set row [row_of gm $item $level]
        list [format %.4f [dict get $row error]] [dict get $row miss]
    }
} {{0.0990 0} {0.0990 0}}
check agreement_voltage_miss {
    set row [row_of voltage tail rest]
    list [format %.4f [dict get $row error]] [dict get $row miss]
} {0.1212 1}
check agreement_current_in_ma {format %.3f [dict get [row_of current M13 high_out] simulated]} 2.010
check agreement_is_miss_edges {
    lmap error {0.1001 0.0999 -0.1001 -0.0999 Inf} {agreement::is_miss $error}
} {1 0 1 0 1}
check agreement_relative_zero {list [agreement::relative 0.0 0.0] [agreement::relative 1.0 0.0]} {0.0 Inf}

# Just under and just over 5% of the largest current
check agreement_off_edge {
    list [dict get [row_of gm M7 low_out] state] [format %.4f [dict get [row_of gm M7 low_out] share]] \
        [dict get [row_of gm M13 high_out] state] [format %.5f [dict get [row_of gm M13 high_out] share]]
} {off 0.0499 on 0.05025}
check agreement_off_exact {
    agreement::device_states {low_out {id {M1 1.0}} high_out {id {M1 0.5}} rest {id {M1 0.25}}} M1
} {low_out {on 1.0} high_out {on 0.5} rest {on 0.25}}
check agreement_off_none_flowing {
    dict get [agreement::device_states {low_out {id {M1 0}} high_out {id {M1 0}} rest {id {M1 0}}} M1] rest
} {off 0.0}
check agreement_pending_rows {
    lmap line [split [string trim [agreement::pending_text $rows]] \n] {lindex $line 0}
} {liastack:agreement:M13_gm_high_out_tt liastack:agreement:M7_gm_low_out_tt liastack:agreement:tail_voltage_rest_tt}
check agreement_pending_reason {
    regexp -inline {M7 gm .*} [lindex [split [agreement::pending_text $rows] \n] 1]
} {{M7 gm at low_out, tt: sizer 1.101 mS, ngspice .op 1 mS (+10.1%); the device is off at this level, at 5.0% of its largest current}}
check agreement_pending_none {agreement::pending_text [lmap row $rows {expr {[dict get $row miss] ? [continue] : $row}}]} {}
check agreement_markdown_bold {
    set text [agreement::markdown $rows tt "case" "tclsh case" [agreement::bench_conditions [agreement::read_prediction [case agreement_predicted.tcl]]] ""]
    list [regexp {\| M7 \| \*\*\+10\.1% off\*\* \|} $text] [regexp {\| tail \| \*\*\+40 mV, \+12\.1%\*\* \|} $text] [regexp {\| tt \| 1 of 5 \| 1 of 1 \| 1 of 33 \| 0 of 3 \| - \| - \|} $text]
} {1 1 1}

# WORST MISS
check agreement_worst_second {dict get [agreement::worst [list [made gm M7 0.12] [made gm M13 -0.15]]] item} M13
check agreement_worst_first {dict get [agreement::worst [list [made gm M13 -0.15] [made gm M7 0.12]]] item} M13
check agreement_worst_equal {dict get [agreement::worst [list [made gm M7 0.15] [made gm M13 -0.15]]] item} M7
check agreement_worst_skips_inside {dict get [agreement::worst [list [made gm M7 0.05] [made gm M13 0.11] [made gm M8 0.09]]] item} M13
check agreement_worst_none {agreement::worst [list [made gm M7 0.05] [made gm M13 -0.09]]} {}
check agreement_largest_without_miss {dict get [agreement::largest [list [made gm M7 0.05] [made gm M13 -0.09]]] item} M13

# SIGNOFF VALUES
check agreement_values_good {
    set values [agreement::read_values [case agreement_values_tt.csv]]
    set rows [agreement::compare_ac tt [prediction agreement_predicted.tcl] $values values]
    lmap row $rows {list [dict get $row quantity] [dict get $row simulated] [format %.4f [dict get $row error]] [dict get $row miss] [dict get $row netlist]}
} {{gain 18.44634 0.0842 0 layout} {bandwidth 2.954665 -0.1539 1 layout}}
check_error agreement_values_no_corner {
    agreement::compare_ac tt_hot {gain_db 20 bandwidth_ghz 2.5} [agreement::read_values [case agreement_values_tt.csv]] values.csv
} {values.csv has no gain at tt_hot}
check_error agreement_values_garbled {agreement::read_values [case agreement_values_garbled.csv]} {gain at tt in .* is '18.4x634', not a number}
check_error agreement_values_header {agreement::read_values [case agreement_values_header.csv]} {the header is 'row,where,value,unit', not}
check_error agreement_values_twice {agreement::read_values [case agreement_values_twice.csv]} {:4: gain at tt given twice}
check_error agreement_values_missing {agreement::read_values [case agreement_values_absent.csv]} {no values file at .*agreement_values_absent.csv}
check_error agreement_values_not_given {agreement::read_values ""} {no values file at ''}
check_error agreement_values_empty {agreement::read_values [case empty.txt]} {the header is '', not}

# DECK PARTS
check agreement_input_levels {
    lmap value [concat {*}[dict values [agreement::input_levels {input_cm 1.2 input_pp 0.5}]]] {format %.3f $value}
} {1.325 1.075 1.075 1.325 1.200 1.200}
check agreement_device_vector {agreement::device_vector M10R sky130_fd_pr__nfet_01v8 gm} {@m.xdut.xm10r.msky130_fd_pr__nfet_01v8[gm]}
check agreement_node_vectors {lmap node {x tail outn ibias} {agreement::node_vector $node}} {v(xdut.x) v(xdut.tail) v(outn) v(ibias)}

# NGSPICE LOG
# The numbers are read by eye from the lines gm_low_out_m8, v_low_out_outn and
# id_high_out_m13 of the tt log of the example sizing.
check agreement_log_tt {
    set example {}
    foreach name {M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M10R MDR MD MDB} {
        dict set example $name sky130_fd_pr__nfet_01v8
    }
    set found [agreement::read_op [text [file join $root tests fixtures agreement_op_tt.txt]] tt $example]
    list [dict get $found low_out gm M8] [dict get $found low_out v outn] [dict get $found high_out id M13]
} {0.03500308 1.368552 0.004456829}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
