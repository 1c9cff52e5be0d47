set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
source [file join $root sizer csc_driver.tcl]

# The sizer reads the tables that `make gmid` builds. Without them every
# case below fails rather than being skipped.
set tables [file join $root build gmid]
device::use_folder $tables
set scratch [file join $root build tests sizer]
file delete -force $scratch
file mkdir $scratch

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of the test specification with some entries replaced.
proc spec_with {name changes} {
    set text [text_of [case sizer_spec.tcl]]
    foreach {key value} $changes {
        if {![regsub -line "^(\\s+)$key (\\{\[^\}\]*\\}|\\S+)\$" $text "\\1$key $value" text]} {
            error "no entry $key in the test specification"
        }
    }
    set path [file join $::scratch $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc size_with {name changes {mode csc}} {
    set input [sizer::load_corners [sizer::read_specification [spec_with $name $changes]]]
    return [sizer::size $input $mode]
}

proc worst {result name} {
    return [lindex [dict get [sizer::worst_bounds [dict get $result bounds]] $name] 2]
}

# INPUT
check_error sizer_spec_missing {sizer::read_specification [file join $scratch none.tcl]} {no specification file}
check_error sizer_spec_garbled {sizer::read_specification [case sizer_spec_garbled.tcl]} {sizer_spec_garbled.tcl: }
check_error sizer_spec_no_key {
    set text [text_of [case sizer_spec.tcl]]
    regsub -line {^\s+gain_db \S+$} $text {} text
    set path [file join $scratch no_gain.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    sizer::read_specification $path
} {specification has no gain_db}
check_error sizer_spec_unknown_key {
    set path [file join $scratch unknown.tcl]
    set handle [open $path w]
    puts $handle "[text_of [case sizer_spec.tcl]]\ndict set method colour blue"
    close $handle
    sizer::read_specification $path
} {unknown method key 'colour'}
check_error sizer_spec_not_number {sizer::read_specification [spec_with bad_swing {swing_vppd 3.0x}]} {specification swing_vppd '3.0x' is not a non-negative number}
check_error sizer_spec_stress_above_kit {sizer::read_specification [spec_with loose_stress {stress_v 1.96}]} {stress_v 1.96 V is above the kit's 1.95 V}
check_error sizer_spec_command {sizer::read_specification [case sizer_spec_command.tcl]} {invalid command name "exec"}
check_error sizer_no_tables {
    device::use_folder [file join $scratch empty]
    try {
        size_with no_tables {}
    } finally {
        device::use_folder $tables
    }
} {no gm/ID table|no passive table}

# FEASIBLE CASE
# Target 3.0 Vppd into 100 ohm on chip parallel to the 100 ohm load: 50 ohm
# per side, so each side moves 1.5 V and its current 30 mA.
set probe [size_with probe {}]
set design [dict get $probe design]
set tt [dict get $probe predictions tt]
check_near sizer_hand_current_step {
    expr {[dict get $design levels i_max] - [dict get $design levels i_min]}
} [expr {[dict get $design asked_vppd] / 2.0 / 50.0}] 1e-9
check_near sizer_hand_bottom {dict get $design levels out_low} [expr {3.3 - 50.0 * [dict get $design levels i_max]}] 1e-9
check_near sizer_hand_predicted_step {
    expr {[dict get $tt levels low_out current_ma] - [dict get $tt levels high_out current_ma]}
} 30.0 0.3
check_near sizer_hand_swing {dict get $tt swing_vppd} 3.0 0.03
check_near sizer_swing_from_currents {
    expr {2 * 0.05 * ([dict get $tt levels low_out current_ma] - [dict get $tt levels high_out current_ma])}
} [dict get $tt swing_vppd] 0.01

# The pull-ups take the peak of the target swing even when the design swing
# asked of the method sits under it.
check sizer_pullups_follow_target {
    set input [sizer::load_corners [sizer::read_specification [spec_with pullup_target {swing_vppd 2.0}]]]
    set asked [dict get [sizer::design $input 0.95 csc] devices RPN segments]
    dict set input target_vppd 3.0
    set target [dict get [sizer::design $input 0.95 csc] devices RPN segments]
    expr {$target > $asked}
} 1

# BOUNDS JUST PAST AND JUST INSIDE
# Each limit is set a hair past, then a hair inside, the probe's own worst
# value; the design does not change with these limits.
set gain [worst $probe gain]
check_error sizer_gain_past {size_with gain_past [list gain_db [expr {$gain + 0.01}]]} {bound gain: gain at 100 MHz}
check sizer_gain_inside {dict exists [size_with gain_inside [list gain_db [expr {$gain - 0.01}]]] design} 1

set bandwidth [worst $probe bandwidth]
check_error sizer_bandwidth_past {size_with bandwidth_past [list bandwidth_ghz [expr {$bandwidth + 0.001}]]} {bound bandwidth: upper -3 dB frequency}
check sizer_bandwidth_inside {dict exists [size_with bandwidth_inside [list bandwidth_ghz [expr {$bandwidth - 0.001}]]] design} 1

# the wiring allowance is part of the prediction: without it the same
# limit is met
check sizer_bandwidth_allowance {
    dict exists [size_with no_allowance [list bandwidth_ghz [expr {$bandwidth + 0.001}] wiring_ff {{x 0 y 0 z 0 out 0}}]] design
} 1

set supply [worst $probe supply]
set nominal [dict get $tt supply_ma]
check sizer_supply_worst_off_nominal {expr {$supply > $nominal}} 1
check_error sizer_supply_ibias_high {
    size_with supply_ibias [list supply_ma [expr {3 + 0.5 * ($nominal + $supply)}]]
} {bound supply: supply current at ibias x1.20}
check sizer_supply_inside {dict exists [size_with supply_inside [list supply_ma [expr {3 + $supply + 0.01}]]] design} 1
check_error sizer_supply_reserve {
    size_with supply_reserve [list supply_ma [expr {$supply + 0.01}] reserve_ma 0.02]
} {bound supply}

set density [worst $probe resistor_density]
check_error sizer_pullup_past {size_with pullup_past [list pullup_ua_um [expr {$density - 0.1}]]} {bound resistor_density: current per um of RP}
check sizer_pullup_inside {dict exists [size_with pullup_inside [list pullup_ua_um [expr {$density + 0.1}]]] design} 1

set ratio [worst $probe delay_ratio]
check_error sizer_delay_ratio_past {size_with ratio_past [list delay_ratio_max [expr {$ratio - 0.001}]]} {bound delay_ratio}
check sizer_delay_ratio_inside {dict exists [size_with ratio_inside [list delay_ratio_max [expr {$ratio + 0.001}]]] design} 1

set tail [worst $probe tail_margin]
check_error sizer_tail_past {size_with tail_past [list tail_margin_v [expr {$tail + 0.001}]]} {bound tail_margin: VDS - VDSAT of M[56]}
check sizer_tail_inside {dict exists [size_with tail_inside [list tail_margin_v [expr {$tail - 0.001}]]] design} 1

set floor [worst $probe y_floor]
check_error sizer_y_floor_past {size_with floor_past [list y_floor_margin [expr {$floor - 0.1 + 0.001}]]} {bound y_floor: Z above VDSAT11}
check sizer_y_floor_inside {dict exists [size_with floor_inside [list y_floor_margin [expr {$floor - 0.1 - 0.001}]]] design} 1

# Z at the top of the swing is OUT_max - (stress_v - 0.1) + z_top_margin and
# must stay under stress_v - 0.1 on M11
set out_high [dict get $design levels out_high]
set edge [expr {2 * (1.95 - 0.1) - $out_high}]
check_error sizer_z_window_past {size_with z_past [list z_top_margin [expr {$edge + 0.001}]]} {bound z_window}
check sizer_z_window_inside {
    set outcome [catch {size_with z_inside [list z_top_margin [expr {$edge - 0.001}]]} message]
    expr {$outcome == 0 || ![string match *z_window* $message]}
} 1

# WIDTHS AND LENGTHS AS WRITTEN
check sizer_whole_width_keeps_point {sizer::device_text M1 {kind nfet width 7 length 0.15 fingers 3}} \
    {        M1 {kind nfet width 7.0 length 0.15 fingers 3}}
check sizer_whole_length_keeps_point {sizer::device_text M1 {kind nfet width 2.5 length 1 fingers 1}} \
    {        M1 {kind nfet width 2.5 length 1.0 fingers 1}}
check sizer_fraction_as_given {sizer::device_text R1 {kind res_high_po width 5.73 length 22.66 segments 2}} \
    {        R1 {kind res_high_po width 5.73 length 22.66 segments 2}}
check sizer_fingers_stay_integer {sizer::device_text M1 {kind nfet width 2 length 0.15 fingers 20}} \
    {        M1 {kind nfet width 2.0 length 0.15 fingers 20}}

# PICKING THE WORST
check sizer_broken_max_past {sizer::broken {stress tt 1.8501 1.85 max x}} 1
check sizer_broken_max_at {sizer::broken {stress tt 1.85 1.85 max x}} 0
check sizer_broken_min_past {sizer::broken {gain tt 13.999 14 min x}} 1
check sizer_broken_min_inside {sizer::broken {gain tt 14.001 14 min x}} 0
check sizer_worst_max_second {lindex [dict get [sizer::worst_bounds {{stress tt 1.7 1.85 max a} {stress ss 1.8 1.85 max b}}] stress] 1} ss
check sizer_worst_max_first {lindex [dict get [sizer::worst_bounds {{stress ss 1.8 1.85 max b} {stress tt 1.7 1.85 max a}}] stress] 1} ss
check sizer_worst_min_second {lindex [dict get [sizer::worst_bounds {{gain tt 18 14 min a} {gain ff 16 14 min b}}] gain] 1} ff
check sizer_worst_min_first {lindex [dict get [sizer::worst_bounds {{gain ff 16 14 min b} {gain tt 18 14 min a}}] gain] 1} ff

proc rule_case {first second} {
    set predictions {}
    foreach {corner out vgs vdsat} [list {*}$first {*}$second] {
        set high [dict create nodes [dict create outn $out] devices [dict create M13 [dict create VGS $vgs VDSAT $vdsat ID 0.03]]]
        dict set predictions $corner [dict create operating [list $high {} {}]]
    }
    set rule [sizer::fixed_gate_rule $predictions]
    return [list [dict get $rule corner] [dict get $rule level]]
}
check sizer_rule_lowest_second {rule_case {tt 1.5 1.0 0.2} {ss 1.4 1.0 0.2}} {ss 2.2000}
check sizer_rule_lowest_first {rule_case {ss 1.4 1.0 0.2} {tt 1.5 1.0 0.2}} {ss 2.2000}
check sizer_rule_hand {rule_case {tt 1.345 1.26 0.24} {}} {tt 2.3650}

proc pair_case {values} {
    set devices [dict create \
        MA [dict create kind nfet drain a gate b source vss body vss] \
        MB [dict create kind nfet drain c gate d source vss body vss]]
    set operating [dict create nodes [dict merge {vss 0.0} $values]]
    return [lrange [sizer::largest_pair $devices $operating] 1 2]
}
check sizer_pair_second {pair_case {a 1.0 b 0.5 c 1.9 d 0.4}} {MB DS}
check sizer_pair_first {pair_case {a 1.9 b 0.5 c 1.0 d 0.4}} {MA DS}
check sizer_pair_gate {pair_case {a 0.1 b 1.2 c 1.0 d 0.4}} {MA GS}

check_error sizer_vgs_beyond_table {
    sizer::vgs_for [sizer::fet nfet d g s b 7 0.15 1] tt 1.0 0.9
} {cannot carry 1e\+03 mA below VGS 1.8 V}

# OUTPUT FILES
set refused [spec_with refused [list gain_db [expr {$gain + 0.5}]]]
set written [file join $scratch refused_sizes.tcl]
check sizer_refused_writes_nothing {
    catch {exec tclsh [file join $root sizer csc_driver.tcl] -spec $refused -out $written -tables $tables} message
    list [file exists $written] [string match "*sizer refused, nothing written*bound gain*" $message]
} {0 1}

set accepted [file join $scratch accepted_sizes.tcl]
set report [file join $scratch accepted_report.md]
exec tclsh [file join $root sizer csc_driver.tcl] -spec [spec_with accepted {}] -out $accepted -report $report -tables $tables
check sizer_written_reads {dict get [sizes::read_file $accepted] cell} csc_driver
check sizer_written_first_line {lindex [split [text_of $accepted] \n] 0} {# Written by tclsh sizer/csc_driver.tcl from accepted.tcl; do not edit.}
check sizer_written_level {
    set child [interp create -safe]
    $child eval [text_of $accepted]
    set level [$child eval {dict get $predicted fixed_gate level}]
    interp delete $child
    expr {abs($level - [dict get [sizer::fixed_gate_rule [dict get $probe predictions]] level]) < 1e-4}
} 1
check sizer_written_no_cy {regexp {\mCY\M} [text_of $accepted]} 0
check sizer_report_bounds {regexp {## Bounds} [text_of $report]} 1

# FIXED-GATE MODE
# Past the saturation edge the variant is refused. At 3.8 Vppd the fixed gate
# sits low enough that M13's drain-source at the top of the swing is the
# largest pair; with the stress limit just under it the variant is written
# and prints its excess.
set loose {swing_vppd 3.8 supply_ma 150 delay_ratio_max 5 bandwidth_ghz 0.5 gain_db 5}
set fixed [size_with fixed_probe $loose fixed_gate]
set fixed_floor [worst $fixed y_floor]
check_error sizer_fixed_saturation_past {
    size_with fixed_floor_past [list {*}$loose y_floor_margin [expr {$fixed_floor - 0.1 + 0.001}]] fixed_gate
} {bound y_floor}
set fixed_pair {0.0}
foreach operating [dict get $fixed predictions tt operating] {
    set pair [sizer::largest_pair [dict get $fixed design devices] $operating]
    if {[lindex $pair 0] > [lindex $fixed_pair 0]} {
        set fixed_pair $pair
    }
}
check sizer_fixed_largest_is_cascode {regexp {^M1[34] DS$} [lrange $fixed_pair 1 2]} 1
set stress_edge [format %.3f [expr {[lindex $fixed_pair 0] - 0.0005}]]
set variant [file join $scratch fixed_sizes.tcl]
check sizer_fixed_stress_past_written {
    set output [exec tclsh [file join $root sizer csc_driver.tcl] -spec [spec_with fixed_stress [list {*}$loose stress_v $stress_edge]] \
        -out $variant -tables $tables -mode fixed_gate]
    list [file exists $variant] [regexp {tt\s+predicted largest pair \S+ V, \+0\.00\d V over} $output] \
        [regexp {comparison variant, not a product} $output]
} {1 1 1}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
