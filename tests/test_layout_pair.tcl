set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
foreach part {via_stack finger guard_ring resistor capacitor tile csc_driver fc_ota} {
    source [file join $root layout $part.tcl]
}

# Offset of the centroid of b from that of a, in units.
proc centroid_gap {order} {
    set sums {a 0 b 0}
    set counts {a 0 b 0}
    set index 0
    foreach side [split $order ""] {
        dict incr sums $side $index
        dict incr counts $side
        incr index
    }
    if {[dict get $counts a] != [dict get $counts b]} {
        return "unequal counts $counts"
    }
    format %.4f [expr {([dict get $sums b] - [dict get $sums a]) / double([dict get $counts a])}]
}

# PAIR ORDER
check pair_order_one {layout::pair_order 1} ab
check pair_order_two {layout::pair_order 2} abba
check pair_order_three {layout::pair_order 3} abbaab
check pair_order_four {layout::pair_order 4} abbaabba
check pair_order_eleven {layout::pair_order 11} abbaabbaabbaabbaabbaab
check pair_order_four_centroid {centroid_gap [layout::pair_order 4]} 0.0000
check pair_order_six_centroid {centroid_gap [layout::pair_order 6]} 0.0000
check pair_order_three_centroid {centroid_gap [layout::pair_order 3]} 0.3333
check pair_order_eleven_centroid {centroid_gap [layout::pair_order 11]} 0.0909

# PAIR TILE, MEASURED ONLY
set layout::dry 1
set layout::origin {0 0}

proc device {args} {
    dict replace {kind nfet drain f1 gate inp source tail body vss width 5 length 2.0 fingers 22} {*}$args
}

proc pair {a b} {
    set layout::extent {}
    layout::pair_tile [dict create kind pair a $a b $b]
}

proc pin_nets {tile} {
    lmap pin [dict get $tile pins] {list [dict get $pin net] [dict get $pin side] [llength [dict get $pin slots]]}
}

check pair_tile_pins {
    pin_nets [pair [device] [device drain f2 gate inn]]
} {{tail down 1} {f1 up 1} {f2 up 1} {inp up 1} {inn up 1} {vss down 1}}

# Gate a is reached at the left end and gate b at the right end, in both orders.
proc gate_slots {tile} {
    lassign [lrange [dict get $tile pins] 3 4] first second
    expr {[dict get $first slots] < [dict get $second slots]}
}
check pair_tile_gate_a_left {gate_slots [pair [device] [device drain f2 gate inn]]} 1
check pair_tile_gate_a_left_swapped {gate_slots [pair [device drain f2 gate inn] [device]]} 1

check pair_tile_drain_slots_apart {
    set tile [pair [device] [device drain f2 gate inn]]
    expr {[dict get [lindex [dict get $tile pins] 1] slots] != [dict get [lindex [dict get $tile pins] 2] slots]}
} 1

check_error pair_tile_unequal_width {pair [device] [device width 2]} {differs in width: 5 and 2}
check_error pair_tile_unequal_fingers {pair [device fingers 20] [device]} {differs in fingers: 20 and 22}
check_error pair_tile_unequal_source {pair [device] [device source vss]} {differs in source: tail and vss}
check_error pair_tile_pfet {pair [device kind pfet] [device kind pfet]} {pair of pfet devices is not drawn}
check_error pair_tile_odd_fingers {pair [device fingers 21] [device fingers 21]} {21 fingers is not drawn}
check_error pair_tile_narrow {pair [device width 1] [device width 1]} {do not fit in 1\.0 um}
check_error pair_tile_missing_width {pair [dict remove [device] width] [device]} {key "width" not known}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
