set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stimulus.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches bench.tcl]
source [file join $root benches prbs.tcl]
source [file join $root benches powerup.tcl]

set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
set portmap $bench::portmap

proc devices {netlist} {
    return [dict get [measure::read_netlist [case $netlist] csc_driver xdut $::portmap] mos]
}

proc stress {netlist waves} {
    set devices [devices $netlist]
    set data [measure::read_waves [case $waves] [measure::device_pairs $devices] {}]
    set worst [measure::pair_max $devices $data]
    return [list [format %.6g [dict get $worst value]] [dict get $worst device] [dict get $worst pair]]
}

proc forward {netlist waves} {
    set devices [devices $netlist]
    set data [measure::read_waves [case $waves] [measure::body_pairs $devices vdd 0] {}]
    set worst [measure::forward_bias $devices $data vdd 0]
    return [list [format %.6g [dict get $worst value]] [dict get $worst device] [dict get $worst junction]]
}

proc density {waves} {
    set found [measure::read_netlist [case resistors.spice] csc_driver xdut $::portmap]
    set resistors [dict get $found resistors]
    set data [measure::read_waves [case $waves] [measure::resistor_pairs $resistors] {}]
    set ohms {{sky130_fd_pr__res_high_po_5p73 l=20} 1000.0 {sky130_fd_pr__res_high_po l=45 w=1.41} 2000.0}
    set worst [measure::poly_density $resistors $data $ohms]
    return [list [format %.6g [dict get $worst value]] [dict get $worst resistor]]
}

proc gates {netlist waves {start 1e-9} {stop 4e-9}} {
    set devices [devices $netlist]
    set data [measure::read_waves [case $waves] {} [measure::gate_columns $devices {outn outp}]]
    set result {}
    dict for {net moving} [measure::gate_movement $devices {outn outp} $data $start $stop] {
        lappend result $net [format %.6g [dict get $moving value]] [dict get $moving device]
    }
    return $result
}

# PAIR VOLTAGE
check pair_just_past_limit {stress one_device.spice pair_past.txt} {1.951 xdut.xm1 gd}
check pair_just_under_limit {stress one_device.spice pair_under.txt} {1.949 xdut.xm1 gd}
check pair_worst_b_listed_second {stress two_devices_ab.spice two_devices_b_worse.txt} {1.85 xdut.xmb gs}
check pair_worst_b_listed_first {stress two_devices_ba.spice two_devices_b_worse.txt} {1.85 xdut.xmb gs}
check pair_worst_a_listed_first {stress two_devices_ab.spice two_devices_a_worse.txt} {1.9 xdut.xma db}
check pair_worst_a_listed_second {stress two_devices_ba.spice two_devices_a_worse.txt} {1.9 xdut.xma db}
check pair_time {
    set devices [devices one_device.spice]
    set data [measure::read_waves [case pair_past.txt] [measure::device_pairs $devices] {}]
    format %.3g [dict get [measure::pair_max $devices $data] time]
} 3e-09
check pair_reversed_lookup {
    set data [measure::read_waves [case pair_past.txt] {{outp inp}} {}]
    lmap value [measure::pair_extremes $data inp outp] {format %.6g $value}
} {-0.9 0 -1.951 3e-09}

# FORWARD BODY BIAS
check forward_well_just_past {forward junctions.spice junction_well_past.txt} {0.301 xdut.xmi bw}
check forward_well_just_past_reversed {forward junctions_reversed.spice junction_well_past.txt} {0.301 xdut.xmi bw}
check forward_pfet_just_past {forward junctions.spice junction_pfet_past.txt} {0.305 xdut.xmp db}
check forward_pfet_just_past_reversed {forward junctions_reversed.spice junction_pfet_past.txt} {0.305 xdut.xmp db}
check forward_substrate_nfet_has_no_well_junction {
    set device [lindex [devices junctions.spice] 0]
    lmap junction [measure::junctions $device vdd 0] {lindex $junction 0}
} {bs bd}
check forward_isolated_nfet_has_well_junction {
    set device [lindex [devices junctions.spice] 1]
    measure::junctions $device vdd 0
} {{bs xdut.ni xdut.ni} {bd xdut.ni outp} {bw xdut.ni vdd}}
check forward_pfet_junctions {
    set device [lindex [devices junctions.spice] 2]
    measure::junctions $device vdd 0
} {{sb vdd xdut.nw} {db xdut.np xdut.nw}}

# POLY CURRENT DENSITY
check density_just_past_limit {density density_past.txt} {500.1 xdut.xr1}
check density_just_under_limit {density density_under.txt} {499.1 xdut.xr1}
check density_generic_width {
    set found [measure::read_netlist [case resistors.spice] csc_driver xdut $portmap]
    lmap resistor [dict get $found resistors] {list [dict get $resistor width] [dict get $resistor key]}
} {{5.73 {sky130_fd_pr__res_high_po_5p73 l=20}} {1.41 {sky130_fd_pr__res_high_po l=45 w=1.41}}}
check_error density_without_resistance {
    set found [measure::read_netlist [case resistors.spice] csc_driver xdut $portmap]
    set resistors [dict get $found resistors]
    set data [measure::read_waves [case density_past.txt] [measure::resistor_pairs $resistors] {}]
    measure::poly_density $resistors $data {{sky130_fd_pr__res_high_po_5p73 l=20} 1000.0}
} {no resistance}
check_error density_zero_resistance {
    set found [measure::read_netlist [case resistors.spice] csc_driver xdut $portmap]
    set resistors [dict get $found resistors]
    set data [measure::read_waves [case density_past.txt] [measure::resistor_pairs $resistors] {}]
    measure::poly_density $resistors $data {{sky130_fd_pr__res_high_po_5p73 l=20} 0 {sky130_fd_pr__res_high_po l=45 w=1.41} 2000.0}
} {resistance of}

# WAVEFORM FILES
check_error waves_missing {measure::read_waves [case no_such_file.txt] {} {}} {no waveform file}
check_error waves_empty {measure::read_waves [case empty.txt] {} {}} {is empty}
check_error waves_header_only {measure::read_waves [case header_only.txt] {} {}} {holds 0 rows}
check_error waves_garbled {measure::read_waves [case garbled.txt] {} {}} {line 4: not a row of finite numbers}
check_error waves_short_row {measure::read_waves [case short_row.txt] {} {}} {line 3: expected 4 numbers}
check_error waves_nan {measure::read_waves [case nan.txt] {} {}} {line 3: not a row}
check_error waves_time_backwards {measure::read_waves [case backwards.txt] {} {}} {time runs back}
check_error waves_missing_column {measure::read_waves [case missing_column.txt] {{outp inp}} {}} {no column v\(inp\)}
check_error waves_missing_kept_column {measure::read_waves [case pair_past.txt] {} {i(vvdd)}} {no column i\(vvdd\)}
check waves_kept_series {
    dict get [measure::read_waves [case pair_past.txt] {} {v(outp)}] series v(outp)
} {2.000 2.500 2.900 2.951 2.300}

# NETLISTS
check_error netlist_missing {measure::read_netlist [case no_such.spice] csc_driver xdut $portmap} {no netlist}
check_error netlist_empty {measure::read_netlist [case empty.txt] csc_driver xdut $portmap} {holds no netlist}
check_error netlist_without_mos {measure::read_netlist [case no_mos.spice] csc_driver xdut $portmap} {no 1.8 V MOS device}
check_error netlist_ideal_source {measure::read_netlist [case ideal_source.spice] csc_driver xdut $portmap} {cannot read 'v1}
check_error netlist_unknown_cell {measure::read_netlist [case unknown_cell.spice] csc_driver xdut $portmap} {half_stage}
check_error netlist_other_ports {measure::read_netlist [case other_ports.spice] csc_driver xdut $portmap} {has the ports}
check_error netlist_three_terminal_mos {measure::read_netlist [case three_terminal_mos.spice] csc_driver xdut $portmap} {has 3 nodes}
check_error netlist_other_kit {measure::read_netlist [case nokit_device.spice] csc_driver xdut $portmap} {nokit_nfet_1v8}
check_error netlist_other_cell_name {measure::read_netlist [case one_device.spice] fc_ota xdut $portmap} {no .subckt fc_ota}
check netlist_first_definition {
    lmap device [devices twice_defined.spice] {dict get $device name}
} xdut.xm1
check netlist_hierarchy_devices {
    lmap device [devices hierarchy.spice] {
        list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]
    }
} {{xdut.xa.xm1 outn inp xdut.xa.mid 0} {xdut.xa.m2 xdut.xa.mid ibias 0 0} {xdut.xb.xm1 outp inn xdut.xb.mid 0} {xdut.xb.m2 xdut.xb.mid ibias 0 0}}
check netlist_hierarchy_sizes {
    set device [lindex [devices hierarchy.spice] 0]
    list [dict get $device w] [dict get $device l]
} {7.0 0.15}
check netlist_hierarchy_resistors_and_others {
    set found [measure::read_netlist [case hierarchy.spice] csc_driver xdut $portmap]
    list [lmap resistor [dict get $found resistors] {list [dict get $resistor name] [dict get $resistor a] [dict get $resistor b] [dict get $resistor width]}] \
        [lmap other [dict get $found others] {dict get $other name}]
} {{{xdut.xa.xr1 vdd outn 1.41} {xdut.xb.xr1 vdd outp 1.41}} xdut.xd1}
check netlist_extracted_wells {
    set found [measure::read_netlist [case extracted.spice] csc_driver xdut $portmap]
    lmap device [dict get $found mos] {
        list [dict get $device body_net] [lmap junction [measure::junctions $device vdd 0] {lindex $junction 0}]
    }
} {{xdut.z__1 {bs bd bw}} {0 {bs bd}}}
check netlist_extracted {
    set found [measure::read_netlist [case extracted.spice] csc_driver xdut $portmap]
    list [lmap device [dict get $found mos] {list [dict get $device name] [dict get $device d] [dict get $device b]}] \
        [lmap resistor [dict get $found resistors] {dict get $resistor key}]
} {{{xdut.x0 xdut.outn__1 xdut.z__1} {xdut.x1 xdut.z__2 xdut.vss__3}} {{sky130_fd_pr__res_high_po_5p73 l=23.4}}}

# GATE MOVEMENT
check gates_worst_b_listed_second {gates gates_ab.spice gates_b_worse.txt} {outn 0.02 xdut.xmb outp 0.005 xdut.xmc}
check gates_worst_b_listed_first {gates gates_ba.spice gates_b_worse.txt} {outn 0.02 xdut.xmb outp 0.005 xdut.xmc}
check gates_worst_a_listed_first {gates gates_ab.spice gates_a_worse.txt} {outn 0.02 xdut.xma outp 0.005 xdut.xmc}
check gates_worst_a_listed_second {gates gates_ba.spice gates_a_worse.txt} {outn 0.02 xdut.xma outp 0.005 xdut.xmc}
check gates_window_takes_later_step {gates gates_ab.spice gates_b_worse.txt 1e-9 5e-9} {outn 0.1 xdut.xmb outp 0.005 xdut.xmc}
check gates_window_interpolates {gates gates_ab.spice gates_b_worse.txt 1.5e-9 2.5e-9} {outn 0.01 xdut.xmb outp 0.0025 xdut.xmc}
check gates_columns {measure::gate_columns [devices gates_ab.spice] {outn outp}} {v(xdut.ga) v(xdut.gb) v(xdut.gc)}
proc settled {netlist waves samples} {
    set devices [devices $netlist]
    set data [measure::read_waves [case $waves] {} [measure::gate_columns $devices {outn outp}]]
    set result {}
    dict for {net moving} [measure::gate_movement $devices {outn outp} $data 1e-9 4e-9 $samples] {
        lappend result $net [format %.6g [dict get $moving settled]]
    }
    return $result
}
check gates_settled_b_listed_second {settled gates_ab.spice gates_b_worse.txt {1.5e-9 2e-9 3e-9}} {outn 0.02 outp 0.005}
check gates_settled_b_listed_first {settled gates_ba.spice gates_b_worse.txt {1.5e-9 2e-9 3e-9}} {outn 0.02 outp 0.005}
check gates_settled_a_listed_first {settled gates_ab.spice gates_a_worse.txt {1.5e-9 2e-9 3e-9}} {outn 0.02 outp 0.005}
check gates_settled_a_listed_second {settled gates_ba.spice gates_a_worse.txt {1.5e-9 2e-9 3e-9}} {outn 0.02 outp 0.005}
check gates_settled_between_samples {settled gates_ab.spice gates_b_worse.txt {1.5e-9 3e-9}} {outn 0.01 outp 0.0025}
check gates_settled_without_samples {
    set devices [devices gates_ab.spice]
    set data [measure::read_waves [case gates_b_worse.txt] {} [measure::gate_columns $devices {outn outp}]]
    dict exists [measure::gate_movement $devices {outn outp} $data 1e-9 4e-9] outn settled
} 0
check_error gates_settled_sample_outside {settled gates_ab.spice gates_b_worse.txt {1.5e-9 7e-9}} {outside the run}
proc quiet {netlist nodes} {
    set devices [devices $netlist]
    set data [measure::read_waves [case gates_pieces.txt] {} [measure::gate_columns $devices {outn outp} $nodes]]
    set result {}
    dict for {net moving} [measure::gate_movement $devices {outn outp} $data 1e-9 4e-9 {1.5e-9 2e-9 3e-9} $nodes] {
        lappend result $net [format %.6g [dict get $moving quiet]] [dict get $moving quiet_node] \
            [format %.6g [dict get $moving value]]
    }
    return $result
}
check gates_piece_columns {
    measure::gate_columns [devices gates_ab.spice] {outn outp} {xdut.nd xdut.gb__1 xdut.ga__2}
} {v(xdut.ga) v(xdut.ga__2) v(xdut.gb) v(xdut.gb__1) v(xdut.gc)}
check gates_quiet_listed_first {quiet gates_ab.spice {xdut.ga__2 xdut.gb__1 xdut.nd}} {outn 0.003 xdut.ga__2 0.02 outp 0.005 xdut.gc 0.005}
check gates_quiet_listed_second {quiet gates_ab.spice {xdut.nd xdut.gb__1 xdut.ga__2}} {outn 0.003 xdut.ga__2 0.02 outp 0.005 xdut.gc 0.005}
check gates_quiet_devices_reversed {quiet gates_ba.spice {xdut.gb__1 xdut.ga__2}} {outn 0.003 xdut.ga__2 0.02 outp 0.005 xdut.gc 0.005}
check gates_quiet_device_piece {quiet gates_ab.spice {xdut.nd}} {outn 0.019 xdut.ga 0.02 outp 0.005 xdut.gc 0.005}
check piece_net_names {lmap node {xdut.yfixb__a_4714_68252t45 xdut.y outn xdut.x1.n__3} {measure::piece_net $node}} {yfixb y outn n}
check_error gates_missing_vector {gates gates_ab.spice gates_no_gc.txt} {no column v\(xdut.gc\)}
check_error gates_vector_not_kept {
    set devices [devices gates_ab.spice]
    set data [measure::read_waves [case gates_b_worse.txt] {} {v(xdut.ga) v(xdut.gb)}]
    measure::gate_movement $devices {outn outp} $data 1e-9 4e-9
} {v\(xdut.gc\) was not kept}
check_error gates_garbled_value {
    set devices [devices gates_ab.spice]
    set data [dict create series [dict create time {0 1e-9 2e-9} v(xdut.ga) {2.23 2.24 2.23} \
        v(xdut.gb) {2.23 2,25 2.23} v(xdut.gc) {2.23 2.23 2.23}]]
    measure::gate_movement $devices {outn outp} $data 0 2e-9
} {v\(xdut.gb\) holds '2,25'}
check_error gates_short_vector {
    set devices [devices gates_ab.spice]
    set data [dict create series [dict create time {0 1e-9 2e-9} v(xdut.ga) {2.23 2.24 2.23} \
        v(xdut.gb) {2.23 2.25} v(xdut.gc) {2.23 2.23 2.23}]]
    measure::gate_movement $devices {outn outp} $data 0 2e-9
} {v\(xdut.gb\) holds 2 samples}
check_error gates_garbled_file {gates gates_ab.spice gates_garbled.txt} {not a row of finite numbers}
check_error gates_no_device_on_outp {measure::gate_columns [devices gates_outn_only.spice] {outn outp}} {no MOS device has its drain on outp}
check_error gates_window_outside {gates gates_ab.spice gates_b_worse.txt 1e-9 6e-9} {outside the run}

# SWING

# A differential output that follows the bits after delay with a linear edge
# of ramp seconds between levels high and low.
proc synthetic_output {bits timing delay ramp high low} {
    set period [dict get $timing period]
    set first_edge [dict get $timing first_edge]
    set times {0.0}
    set values [list [expr {($high + $low) / 2.0}]]
    set level [lindex $values 0]
    set k 0
    foreach bit $bits {
        set target [expr {$bit ? $high : $low}]
        set start [expr {$first_edge + $k * $period + $delay - $ramp / 2.0}]
        lappend times $start [expr {$start + $ramp}]
        lappend values $level $target
        set level $target
        incr k
    }
    lappend times [expr {$first_edge + ($k + 2) * $period}]
    lappend values $level
    return [list $times $values]
}

set bits [stimulus::prbs7 137]
set timing [stimulus::bit_timing 500e-12 50e-12]
lassign [synthetic_output $bits $timing 80e-12 40e-12 1.1 -0.9] times diff
check_near swing_known {dict get [measure::swing $times $diff $bits $timing 8 127] swing} 2.0 1e-9
check_near swing_delay {dict get [measure::swing $times $diff $bits $timing 8 127] delay} 80e-12 1e-15
check_near swing_levels {dict get [measure::swing $times $diff $bits $timing 8 127] ones} 1.1 1e-9
set inverted [lmap bit $bits {expr {1 - $bit}}]
check_near swing_swapped_bits {dict get [measure::swing $times $diff $inverted $timing 8 127] swing} -2.0 1e-9
lassign [synthetic_output $bits $timing 330e-12 20e-12 1.0 -1.0] times diff
check_near swing_delay_past_half_bit {dict get [measure::swing $times $diff $bits $timing 8 127] swing} 2.0 1e-9
check_error swing_window_outside {measure::swing $times $diff $bits $timing 8 200} {not all in the pattern}
check_error swing_window_at_first_bit {measure::swing $times $diff $bits $timing 0 127} {not all in the pattern}
set flat [lrepeat [llength $times] 0.5]
check_error swing_flat_output {measure::swing $times $flat $bits $timing 8 127} {crosses its mean level after only 0}
check_error swing_no_edges {measure::swing $times $diff [lrepeat 137 1] $timing 8 127} {no input edge}

# AVERAGE AND CROSSING
check_near average_triangle {measure::average {0 1 2 3 4} {0 2 0 2 0} 0 4} 1.0 1e-12
check_near average_partial {measure::average {0 1 2} {0 2 0} 0.5 1.5} 1.5 1e-12
check_error average_outside {measure::average {0 1 2} {0 2 0} 0.5 2.5} {outside the run}
check_error average_reversed {measure::average {0 1 2} {0 2 0} 1.5 0.5} {stop after start}
check_near crossing_rising {measure::crossing {0 1 2} {-1 1 3} 0.5 0 2} 0.75 1e-12
check_near crossing_falling {measure::crossing {0 1 2} {3 1 -1} 0.5 0 2} 1.25 1e-12
check crossing_none {measure::crossing {0 1 2} {3 1 -1} 5 0 2} {}

# STIMULUS
check prbs7_period {
    set pattern [stimulus::prbs7 254]
    list [expr {[lrange $pattern 0 126] eq [lrange $pattern 127 end]}] [::tcl::mathop::+ {*}[lrange $pattern 0 126]]
} {1 64}
check prbs7_no_shorter_period {
    set pattern [stimulus::prbs7 254]
    set shorter 0
    foreach period {1 7 63} {
        if {[lrange $pattern 0 126-$period] eq [lrange $pattern $period 126]} {
            incr shorter
        }
    }
    set shorter
} 0
check ramp_events {stimulus::ramp_pwl 0 {{1e-8 3.3 1e-6} {2e-6 0 1e-8}}} {0 0 1e-08 0 1.01e-06 3.3 2e-06 3.3 2.01e-06 0}
check_error ramp_out_of_order {stimulus::ramp_pwl 0 {{1e-6 3.3 1e-6} {1.5e-6 0 1e-8}}} {in time order}
check input_params_common_mode {dict get [stimulus::input_params [case input_params.spice]] vin_cm} 0.9
check_error input_params_missing {stimulus::input_params [case no_such.spice]} {no bench parameter file}
check_error input_params_incomplete {stimulus::input_params [case one_device.spice]} {sets no .param}
check spice_numbers {lmap word {200f 50u 1.5meg 2k 3.3 1e-9 {{7.0}}} {format %.6g [measure::spice_number $word]}} {2e-13 5e-05 1.5e+06 2000 3.3 1e-09 7}
check_error spice_number_expression {measure::spice_number {{w*2}}} {not a number}

# FIGURES
check figure_line {bench::figure vpair_max 1.9512345678} {}
check_error figure_infinite {bench::figure vpair_max Inf} {came out as Inf}
check_error figure_overflow {bench::figure vpair_max [expr {1e200 * 1e200}]} {came out as Inf}
check_error figure_empty {bench::figure swing_vppd ""} {came out as}

# SEGMENT RESISTANCE FILE
check_error resistances_missing {bench::read_resistances [case no_such.txt]} {no segment resistances}
check_error resistances_garbled {bench::read_resistances [case garbled.txt]} {cannot read}

# STIMULUS RECORD
set scratch [file join $root build benches tests]
file mkdir $scratch
check stimulus_record_round_trip {
    set bits [stimulus::prbs7 9]
    prbs::write_stimulus $scratch $bits [stimulus::bit_timing 500e-12 50e-12]
    set record [prbs::read_stimulus $scratch]
    list [dict get $record bits] [dict get $record first_edge] [dict get $record lead]
} {{0 0 0 0 0 0 1 0 0} 2.5e-11 4}
check_error stimulus_record_missing {prbs::read_stimulus [case empty_folder_without_record]} {no stimulus record}
check_error stimulus_record_bad_bit {prbs::read_stimulus [case stimulus_bad_bit]} {bits hold '2'}
check_error stimulus_record_no_lead {prbs::read_stimulus [case stimulus_no_lead]} {gives no lead}

# NGSPICE RUNS
foreach deck {ngspice_error.sp ngspice_no_analysis.sp ngspice_op.sp} {
    file copy -force [case $deck] [file join $scratch $deck]
}
check_error ngspice_error_line {
    bench::ngspice [file join $scratch ngspice_error.sp] [file join $scratch ngspice_error.log]
} {ngspice: .*no_such_cell}
check_error ngspice_no_analysis {
    bench::ngspice [file join $scratch ngspice_no_analysis.sp] [file join $scratch ngspice_no_analysis.log]
} {empty netlist|ran no analysis}
check ngspice_divider {
    set text [bench::ngspice [file join $scratch ngspice_op.sp] [file join $scratch ngspice_op.log]]
    regexp -line {^v\(b\) = (\S+)} $text -> value
    format %.6g $value
} 0.5
check_error ngspice_missing_tool {
    set path $::env(PATH)
    set ::env(PATH) $scratch
    try {
        bench::ngspice [file join $scratch ngspice_op.sp] [file join $scratch ngspice_op.log]
    } finally {
        set ::env(PATH) $path
    }
} {ngspice did not start}
check_error environment_unset {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    try {
        bench::environment
    } finally {
        array set ::env $saved
    }
} {SIGNOFF_HEADER is not set}

# POWER-UP CASES
check powerup_every_case_builds {
    set nominal {vdd 3.3 vcore 1.8 ibias 5e-5 tail 1.0}
    set built 0
    dict for {name case} $powerup::cases {
        foreach source {vdd vcore ibias tail} {
            if {$source eq "tail" && ![dict exists $case tail]} {
                continue
            }
            powerup::source_pwl $case $source $nominal
        }
        incr built
    }
    set built
} 8
check powerup_vdd_first_slow_ramp {
    powerup::source_pwl [dict get $powerup::cases vdd_first_slow] vdd {vdd 3.3 vcore 1.8 ibias 5e-5}
} {pwl(0 0 1e-08 0 1.01e-06 3.3)}
check powerup_powerdown_starts_up {
    powerup::source_pwl [dict get $powerup::cases powerdown_vcore_first] vcore {vdd 3.3 vcore 1.8 ibias 5e-5}
} {pwl(0 1.8 5e-08 1.8 6e-08 0)}
check powerup_ibias_open_stays_off {
    powerup::source_pwl [dict get $powerup::cases ibias_open] ibias {vdd 3.3 vcore 1.8 ibias 5e-5}
} {pwl(0 0)}

check powerup_tail_lost_keeps_ibias {
    powerup::source_pwl [dict get $powerup::cases fault_tail_lost] ibias {vdd 3.3 vcore 1.8 ibias 5e-5 tail 1.0}
} {pwl(0 5e-05)}
check powerup_tail_lost_cuts_tail {
    powerup::source_pwl [dict get $powerup::cases fault_tail_lost] tail {vdd 3.3 vcore 1.8 ibias 5e-5 tail 1.0}
} {pwl(0 1 2e-08 1 3e-08 0)}

# TAIL LOSS
proc tail_found {netlist} {
    return [measure::read_netlist [case $netlist] csc_driver xdut $::portmap]
}

# Before, after and the time of the largest after, as the bench checks them
proc tail {waves} {
    set found [tail_found tail_mirror.spice]
    set waves [measure::read_waves [case $waves] {} [concat {*}[powerup::tail_columns $found]]]
    set case [dict get $powerup::cases fault_tail_lost]
    set loss [powerup::measure_tail $waves $found $case]
    powerup::check_tail fault_tail_lost [dict get $loss current]
    return [lmap key {before after at} {format %.6g [dict get $loss current $key]}]
}

check tail_node_merged {bench::inner_node [tail_found tail_mirror.spice] nt} xdut.nt__a_1_2n3
check tail_node_schematic {bench::inner_node [tail_found tail_no_mirror.spice] nt} xdut.nt
check_error tail_node_split {bench::inner_node [tail_found tail_split.spice] nt} {net nt is split into 2 nodes}
check tail_node_after_merge {
    set target /tmp/tail_merge_test_[pid].spice
    bench::merge_wiring [case tail_split.spice] $target
    try {
        bench::inner_node [measure::read_netlist $target csc_driver xdut $::portmap] nt
    } finally {
        file delete $target
    }
} xdut.nt__a_1_2n3
check_error tail_node_missing {bench::inner_node [tail_found one_device.spice] nt} {has no net nt}
check tail_mirror_devices {
    lmap device [lindex [powerup::tail_devices [tail_found tail_mirror.spice]] 1] {dict get $device name}
} {xdut.x1 xdut.x2}
check_error tail_no_mirror {powerup::tail_devices [tail_found tail_no_mirror.spice]} {no device mirrors the tail reference node xdut.nt}
check tail_current_vector {
    bench::drain_current [lindex [powerup::tail_devices [tail_found tail_mirror.spice]] 1 0]
} {@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]}
check_error tail_just_past_limit {tail tail_past.txt} {still carries 0.000102 A at 100 ns, more than 0.05 of its 0.002 A}
check tail_just_under_limit {tail tail_under.txt} {0.002 9.8e-05 1e-07}
check tail_largest_early {tail tail_early.txt} {0.002 9e-05 1e-07}
check tail_largest_late {tail tail_late.txt} {0.002 9e-05 2e-07}
check tail_signed_currents {tail tail_signed.txt} {0.002 9.8e-05 1e-07}
check_error tail_still_flowing {tail tail_flowing_after.txt} {the tail still carries 0.002 A}
check_error tail_none_before {tail tail_none_before.txt} {no tail current before its tail event}
check_error tail_missing_current {tail tail_missing_current.txt} {has no column @m.xdut.x2.msky130_fd_pr__nfet_01v8\[id\]}
check_error tail_garbled {tail tail_garbled.txt} {not a row of finite numbers}
check_error tail_run_too_short {tail tail_short.txt} {lies outside the run}
check tail_reference_voltage {
    set found [tail_found tail_mirror.spice]
    set waves [measure::read_waves [case tail_under.txt] {} [concat {*}[powerup::tail_columns $found]]]
    set loss [powerup::measure_tail $waves $found [dict get $powerup::cases fault_tail_lost]]
    lmap key {before after} {format %.6g [dict get $loss voltage $key]}
} {1.1 0.0001}
check_error tail_event_two_steps {
    powerup::tail_event {start {tail 1} tail {{20e-9 0 10e-9} {50e-9 1 10e-9}}}
} {must go from level 1 to 0 in one event}
check_error tail_event_no_start {
    powerup::tail_event {start {vdd 1} tail {{20e-9 0 10e-9}}}
} {key "tail" not known}
check_error tail_no_columns {powerup::mirror_current {series {time {0 1}}} {}} {no mirror current to sum}

# TERMINAL NETS
check terminal_nets_of_extracted_device {measure::terminal_nets {name xdut.x518 d xdut.outp__label5xt84 g xdut.yb__a_1_2t3 s xdut.zb__w_3_4t5 b xdut.zb__w_3_4t6}} {d outp g yb s zb b zb}
check terminal_nets_of_schematic_device {measure::terminal_nets {name xdut.xm14 d outp g xdut.yb s xdut.zb b xdut.zb}} {d outp g yb s zb b zb}

# WIRING MERGE
proc merged {netlist} {
    set target /tmp/merge_test_[pid].spice
    set count [bench::merge_wiring [case $netlist] $target]
    set handle [open $target]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    file delete $target
    return [list $count $lines]
}
check merge_shorts_wiring {merged wiring.spice} [list 4 [list \
    {.subckt cell a b vss} \
    {x0 a g__p1 vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=0.15} \
    {x1 b__p2 vss vss sky130_fd_pr__res_high_po_5p73 l=10} \
    {cw0 a vss 1e-15} \
    {cw2 b b__p2 3e-16} \
    {.ends cell}]]
check_error merge_unknown_element {merged wiring_unknown.spice} {no rule to merge the card 'l1}
check_error merge_short_resistor_card {merged wiring_short_card.spice} {cannot read the resistor card}
check_error merge_missing_netlist {merged no_such.spice} {no netlist at}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
