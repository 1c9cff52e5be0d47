set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
foreach part {via_stack finger guard_ring resistor capacitor tile matched csc_driver fc_ota} {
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

# Offset of the centroid of b from that of a over rows of units, in units
# across and in rows up.
proc centroid_offset {rows} {
    set sums {a {0 0} b {0 0}}
    set counts {a 0 b 0}
    set y 0
    foreach order $rows {
        set x 0
        foreach side [split $order ""] {
            lassign [dict get $sums $side] sx sy
            dict set sums $side [list [expr {$sx + $x}] [expr {$sy + $y}]]
            dict incr counts $side
            incr x
        }
        incr y
    }
    if {[dict get $counts a] != [dict get $counts b]} {
        return "unequal counts $counts"
    }
    set n [expr {double([dict get $counts a])}]
    lassign [dict get $sums a] ax ay
    lassign [dict get $sums b] bx by
    format "%.4f %.4f" [expr {($bx - $ax) / $n}] [expr {($by - $ay) / $n}]
}

# TWO-ROW ORDER
check pair_rows_four {layout::pair_rows 4} {abba baab}
check pair_rows_eight {layout::pair_rows 8} {abbaabba baabbaab}
check pair_rows_ten {layout::pair_rows 10} {abbaabbaab baabbaabba}
check pair_rows_four_centroid {centroid_offset [layout::pair_rows 4]} {0.0000 0.0000}
check pair_rows_eight_centroid {centroid_offset [layout::pair_rows 8]} {0.0000 0.0000}
check pair_rows_ten_centroid {centroid_offset [layout::pair_rows 10]} {0.0000 0.0000}
check pair_rows_first_row_alone {centroid_offset [lrange [layout::pair_rows 10] 0 0]} {0.2000 0.0000}
check_error pair_rows_three {layout::pair_rows 3} {3 units a side cannot fill two balanced rows}
check_error pair_rows_five {layout::pair_rows 5} {5 units a side cannot fill two balanced rows}
check_error pair_rows_none {layout::pair_rows 0} {0 units a side}
check_error pair_rows_garbled {layout::pair_rows 4x} {4x units a side}
check_error pair_rows_missing {layout::pair_rows {}} {cannot fill two balanced rows}

# ABAB ORDER
check interdigit_two {layout::interdigit_order 2} ab
check interdigit_six {layout::interdigit_order 6} ababab
check interdigit_six_centroid {centroid_offset [list [layout::interdigit_order 6]]} {1.0000 0.0000}
check interdigit_rows_short {layout::interdigit_rows 12} abababababab
check interdigit_rows_at_most {string length [lindex [layout::interdigit_rows 32] 0]} 32
check interdigit_rows_long {
    lmap row [layout::interdigit_rows 56] {string range $row 0 3}
} {abab baba}
check interdigit_rows_long_centroid {centroid_offset [layout::interdigit_rows 56]} {0.0000 0.0000}
check interdigit_rows_just_past {llength [layout::interdigit_rows 36]} 2
check interdigit_rows_odd_half {llength [layout::interdigit_rows 34]} 1
check_error interdigit_rows_odd {layout::interdigit_rows 35} {35 fingers is not drawn}
check_error interdigit_odd {layout::interdigit_order 5} {5 fingers is not drawn; units take two fingers}
check_error interdigit_one {layout::interdigit_order 1} {1 fingers is not drawn}
check_error interdigit_garbled {layout::interdigit_order six} {six fingers is not drawn}

# TILES, MEASURED ONLY
set layout::dry 1
set layout::origin {0 0}

proc device {args} {
    dict replace {kind nfet drain f1 gate inp source tail body vss width 5 length 2.0 fingers 20} {*}$args
}

proc pair {a b} {
    set layout::extent {}
    layout::pair_tile [dict create kind pair a $a b $b]
}

proc interdigit {a b} {
    set layout::extent {}
    layout::interdigit_tile [dict create kind interdigit a $a b $b]
}

proc cascode {a b} {
    set layout::extent {}
    layout::cascode_tile [dict create kind cascode a $a b $b]
}

proc pin_nets {tile} {
    lmap pin [dict get $tile pins] {list [dict get $pin net] [dict get $pin side] [llength [dict get $pin slots]]}
}

# The lower row faces down and the mirrored upper row up.
check pair_tile_pins {
    pin_nets [pair [device] [device drain f2 gate inn]]
} {{tail down 1} {f1 down 1} {f2 down 1} {inp down 1} {inn down 1} {tail up 1} {f1 up 1} {f2 up 1} {inp up 1} {inn up 1} {vss down 1}}

# The upper row's pins lie over the lower row's, mirrored about the middle.
check pair_tile_rows_mirrored {
    set pins [dict get [pair [device] [device drain f2 gate inn]] pins]
    lassign [dict get [lindex $pins 0] box] - low0 - low1
    lassign [dict get [lindex $pins 5] box] - high0 - high1
    lassign [dict get [lindex $pins 3] box] - gate0 - gate1
    lassign [dict get [lindex $pins 8] box] - upper0 - upper1
    expr {$high0 > $upper1 && $upper0 > $gate1 && $gate0 > $low1 &&
          abs(($low0 + $high1) - ($gate1 + $upper0)) < 0.011}
} 1

# Gate a is reached at the left end and gate b at the right end, in both orders.
proc gate_slots {tile first second} {
    set pins [dict get $tile pins]
    expr {[dict get [lindex $pins $first] slots] < [dict get [lindex $pins $second] slots]}
}
check pair_tile_gate_a_left {gate_slots [pair [device] [device drain f2 gate inn]] 3 4} 1
check pair_tile_gate_a_left_swapped {gate_slots [pair [device drain f2 gate inn] [device]] 3 4} 1

check pair_tile_drain_slots_apart {
    set tile [pair [device] [device drain f2 gate inn]]
    expr {[dict get [lindex [dict get $tile pins] 1] slots] != [dict get [lindex [dict get $tile pins] 2] slots]}
} 1

check_error pair_tile_unequal_width {pair [device] [device width 2]} {differs in width: 5 and 2}
check_error pair_tile_unequal_width_swapped {pair [device width 2] [device]} {differs in width: 2 and 5}
check_error pair_tile_unequal_fingers {pair [device fingers 16] [device]} {differs in fingers: 16 and 20}
check_error pair_tile_unequal_source {pair [device] [device source vss]} {differs in source: tail and vss}
check_error pair_tile_pfet {pair [device kind pfet] [device kind pfet]} {pair of pfet devices is not drawn}
check_error pair_tile_odd_fingers {pair [device fingers 21] [device fingers 21]} {21 fingers is not drawn}
check_error pair_tile_unbalanced {pair [device fingers 18] [device fingers 18]} {9 units a side cannot fill two balanced rows}
check_error pair_tile_missing_width {pair [dict remove [device] width] [device]} {key "width" not known}

# A shared gate takes one strap reached at both ends. A row too narrow for
# its drain straps, such as 5 um pfet fingers split in two, takes its
# straps under the diffusion and faces down. The 56 split fingers of
# MP1/MP2 fold into two rows.
proc pfet {args} {
    dict replace {kind pfet drain f1 gate bp source vcore body vcore width 5 length 2.0 fingers 28} {*}$args
}
check interdigit_tile_pins {
    set tile [interdigit [pfet] [pfet drain f2]]
    list [pin_nets $tile] [dict get $tile halo]
} {{{vcore down 1} {f1 down 1} {f2 down 1} {bp down 2} {vcore up 1} {f1 up 1} {f2 up 1} {bp up 2} {vcore down 1}} 0.7}
check interdigit_tile_one_row {
    pin_nets [interdigit [pfet fingers 6 gate cmfb] [pfet fingers 6 gate cmfb drain f2]]
} {{vcore down 1} {f1 down 1} {f2 down 1} {cmfb down 2} {vcore down 1}}
check interdigit_tile_narrow {
    pin_nets [interdigit [device width 2 gate ibias source vss drain s1 fingers 12] \
                  [device width 2 gate ibias source vss drain s2 fingers 12]]
} {{vss down 1} {s1 down 1} {s2 down 1} {ibias down 2} {vss down 1}}
check interdigit_tile_own_gates {
    pin_nets [interdigit [device width 4 fingers 6] [device width 4 fingers 6 drain f2 gate inn]]
} {{tail down 1} {f1 up 1} {f2 up 1} {inp up 1} {inn up 1} {vss down 1}}
check_error interdigit_tile_odd {interdigit [pfet width 2 fingers 7] [pfet width 2 fingers 7 drain f2]} {7 fingers is not drawn}
check_error interdigit_tile_unequal_length {interdigit [pfet] [pfet length 0.5]} {differs in length: 2.0 and 0.5}
check_error interdigit_tile_unequal_length_swapped {interdigit [pfet length 0.5] [pfet]} {differs in length: 0.5 and 2.0}
check_error interdigit_tile_unequal_source {interdigit [pfet] [pfet source f1]} {differs in source: vcore and f1}

# Cascodes: own sources up, own drains down, the shared gate up.
proc cascode_device {args} {
    dict replace {kind pfet drain outn gate bpc source f1 body vcore width 5 length 0.5 fingers 6} {*}$args
}
check cascode_tile_pins {
    pin_nets [cascode [cascode_device] [cascode_device drain outp source f2]]
} {{outn down 1} {f1 up 1} {outp down 1} {f2 up 1} {bpc up 2} {vcore down 1}}
check cascode_tile_narrow_nfet {
    pin_nets [cascode [cascode_device kind nfet width 2 gate bnc source s1 body vss fingers 2] \
                  [cascode_device kind nfet width 2 gate bnc source s2 drain outp body vss fingers 2]]
} {{outn down 1} {s1 up 1} {outp down 1} {s2 up 1} {bnc up 2} {vss down 1}}

# Fingers of 5 um are drawn as two of 2.5 um, as mos_tile draws them.
check interdigit_tile_split {
    set layout::extent {}
    set narrow [layout::interdigit_tile [dict create kind interdigit a [pfet width 2.5 fingers 56] \
                                             b [pfet width 2.5 fingers 56 drain f2]]]
    set narrow_extent $layout::extent
    interdigit [pfet] [pfet drain f2]
    expr {$layout::extent eq $narrow_extent}
} 1

# Units stand one diffusion space apart, so the row of twelve units of
# 2.5 um fingers is twelve units and eleven spaces wide, with a dummy, the
# ring and the n-well at each end.
check_near cascode_tile_width {
    set tile [cascode [cascode_device] [cascode_device drain outp source f2]]
    lassign $layout::extent x0 - x1
    expr {$x1 - $x0}
} [expr {12 * (3 * 0.33 + 2 * 0.5) + 11 * 0.27 + 2 * (0.27 + 2 * 0.33 + 0.5 + 0.4 + 0.5 + 0.2)}] 0.011
check_error cascode_tile_odd {cascode [cascode_device width 2 fingers 3] [cascode_device width 2 fingers 3 source f2]} {3 fingers is not drawn}
check_error cascode_tile_unequal_gate {cascode [cascode_device] [cascode_device gate bp]} {differs in gate: bpc and bp}
check_error cascode_tile_unequal_gate_swapped {cascode [cascode_device gate bp] [cascode_device]} {differs in gate: bp and bpc}
check_error cascode_tile_resistor {cascode [cascode_device kind res_high_po] [cascode_device kind res_high_po]} {pair of res_high_po devices is not drawn}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
