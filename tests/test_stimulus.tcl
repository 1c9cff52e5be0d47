set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches prbs.tcl]

set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

# Breakpoints of the pwl source named name, referred to node reference
proc source_points {deck name reference} {
    regsub -all {\n\+} $deck " " joined
    set found [regexp -all -inline -line "^$name \\S+ (\\S+) pwl\\((\[^)\]*)\\)\\s*\$" $joined]
    if {[llength $found] != 3} {
        error "the deck holds [expr {[llength $found] / 3}] pwl sources $name"
    }
    lassign $found -> node points
    if {$node ne $reference} {
        error "$name returns to $node, not $reference"
    }
    if {[llength $points] % 2 || [llength $points] < 4} {
        error "$name has an odd or short list of points"
    }
    return $points
}

# Peak-to-peak of Vinp - Vinn in a deck, both returning to the node cm
proc deck_input_peak_to_peak {deck} {
    set positive [source_points $deck Vinp cm]
    set negative [source_points $deck Vinn cm]
    if {[llength $positive] != [llength $negative]} {
        error "Vinp and Vinn have different breakpoints"
    }
    set values {}
    foreach {time_p value_p} $positive {time_n value_n} $negative {
        if {$time_p != $time_n} {
            error "Vinp and Vinn break at $time_p and $time_n"
        }
        lappend values [expr {$value_p - $value_n}]
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc read_case {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc input_level {waves expected} {
    set data [measure::read_waves [case $waves] {} {v(inp) v(inn)}]
    format %.6g [bench::check_input_level $data 1e-9 5e-9 $expected]
}

# SIDES OF THE INPUT
check side_positive {
    stimulus::side_pwl {1 1 0} [stimulus::bit_timing 500e-12 50e-12] 0.5 1
} {0 0 5e-11 0.125 1e-09 0.125 1.05e-09 -0.125 1.5e-09 -0.125}
check side_negative {
    stimulus::side_pwl {1 1 0} [stimulus::bit_timing 500e-12 50e-12] 0.5 -1
} {0 0 5e-11 -0.125 1e-09 -0.125 1.05e-09 0.125 1.5e-09 0.125}
check_error side_edge_too_long {stimulus::side_pwl {1 0} [stimulus::bit_timing 500e-12 600e-12] 0.5 1} {does not fit}
check_error side_bad_sign {stimulus::side_pwl {1 0} [stimulus::bit_timing 500e-12 50e-12] 0.5 2} {is 1 or -1}
check_error side_garbled_level {stimulus::side_pwl {1 0} [stimulus::bit_timing 500e-12 50e-12] 0.5V 1} {positive number}

# DECK INPUT LEVEL
set environment [dict create header /no/header.spice netlist [case one_device.spice] corner tt dir /no/folder]
set found [bench::driver_netlist [case one_device.spice]]
set params [bench::input_params]
set deck [prbs::deck $environment $found $params [prbs::pattern] [prbs::timing]]
check_near deck_input_is_vin_diff_pp {deck_input_peak_to_peak $deck} [dict get $params vin_diff_pp] 1e-9
check_near deck_input_half_volt {deck_input_peak_to_peak $deck} 0.5 1e-9
check deck_sources_into_pins {
    list [regexp -line {^Rsp sp inp } $deck] [regexp -line {^Rsn sn inn } $deck] [regexp -line {^Vcm cm 0 } $deck]
} {1 1 1}
check_near deck_reader_sees_doubled_level {deck_input_peak_to_peak [read_case deck_doubled_input.sp]} 1.0 1e-9
check_error deck_reader_without_vinn {deck_input_peak_to_peak [read_case ngspice_op.sp]} {0 pwl sources Vinp}

# PEAK-TO-PEAK
check_near peak_first {measure::peak_to_peak {0 1 2 3 4} {9 0.3 -0.2 0.1 -9} 1 3} 0.5 1e-12
check_near trough_first {measure::peak_to_peak {0 1 2 3 4} {9 -0.2 0.3 0.1 -9} 1 3} 0.5 1e-12
check_near peak_to_peak_interpolated_ends {measure::peak_to_peak {0 1 2} {0 1 0} 0.25 0.5} 0.25 1e-12
check_error peak_to_peak_reversed {measure::peak_to_peak {0 1 2} {0 1 0} 1 0.5} {stop after start}
check_error peak_to_peak_outside {measure::peak_to_peak {0 1 2} {0 1 0} 1 3} {outside the run}

# INPUT LEVEL AT THE PINS
check_error input_just_past_high {input_level input_past_high.txt 0.5} {swings 0.5102 Vppd}
check input_just_inside_high {input_level input_inside_high.txt 0.5} 0.5098
check_error input_just_past_low {input_level input_past_low.txt 0.5} {swings 0.4898 Vppd}
check input_just_inside_low {input_level input_inside_low.txt 0.5} 0.4902
check_error input_no_inn_column {input_level input_no_inn.txt 0.5} {no column v\(inn\)}
check_error input_inn_not_kept {
    set data [measure::read_waves [case input_inside_high.txt] {} {v(inp)}]
    bench::check_input_level $data 1e-9 5e-9 0.5
} {v\(inn\) was not kept}
check_error input_garbled_file {input_level input_garbled.txt 0.5} {line 3: not a row}
check_error input_garbled_value {
    set data [dict create series [dict create time {0 1e-9 2e-9} v(inp) {1.2 1.325 1.O75} v(inn) {1.2 1.075 1.325}]]
    bench::check_input_level $data 0 2e-9 0.5
} {'1.O75', which is not a number}
check_error input_garbled_expected {input_level input_inside_high.txt 0.5V} {positive number}
check_error input_ragged_series {
    set data [dict create series [dict create time {0 1e-9 2e-9} v(inp) {1.2 1.325} v(inn) {1.2 1.075 1.325}]]
    bench::check_input_level $data 0 2e-9 0.5
} {one value for each time point}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
