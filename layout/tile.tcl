namespace eval layout {
    # Design currents for sizing wires. An nfet is taken at 0.125 mA per um
    # of width at L = 0.15 um (the output devices at their 41 mA peak), less
    # in proportion for longer gates. A res_high_po segment is taken at the
    # kit's 0.5 mA per um of width.
    variable jgate 0.125
    variable jres 0.5

    # Nets that carry signal current only are sized for this at most (mA),
    # whatever the devices on them could carry.
    variable signal_most 5.0
    variable signal_nets {}

    # A wide finger is drawn as narrower ones in parallel: the poly, fed
    # from the gate bar at one end only, costs bandwidth at 7 um.
    variable finger_most 4.0

    variable drop_limit 8.0
    # widest drop onto a gate strap, none when empty
    variable gate_drop_most {}
    variable bus_least 0.4
    # Source and drain drops end face to face across this gap, and wide
    # met3 needs 0.4 um.
    variable bus_gap 0.5
    variable ring_gap 0.4
    variable halo_plain 0.5

    # Deep n-well: the n-well ring laps 1.1 um inside and 0.45 um outside
    # its edge, and the halo keeps two islands 6.3 um apart.
    variable nwell_inside 1.1
    variable nwell_outside 0.45
    variable pwell_gap 0.5
    variable halo_iso 2.7

    # A pfet's n-well laps its n-tap ring, and two wells keep 1.27 um apart.
    variable nwell_surround 0.2
    variable halo_pfet 0.7
}

proc layout::net_current {net current} {
    variable signal_most
    variable signal_nets
    if {$net in $signal_nets} {
        return [expr {min($current, $signal_most)}]
    }
    return $current
}

# BUS PLAN
# Number of drops and met2 width for a bus of the given current and length.
# Each drop feeds the bus on both sides, so a stretch carries at most
# I/(2k). A short bus is made taller until its drops' via2 cuts fit.
proc layout::bus_plan {current length {room {}}} {
    variable drop_limit
    variable bus_least
    if {$current <= 0} {
        return [list 1 $bus_least]
    }
    set drops [expr {max(1, int(ceil($current / $drop_limit)))}]
    set width [width_for m2 [expr {$current / (2.0 * $drops)}]]
    if {$room ne "" && $width > $room && $room >= $bus_least} {
        set drops [expr {max($drops, int(ceil($current / (2.0 * [width_for m2 1.0] * $room))))}]
        set width [width_for m2 [expr {$current / (2.0 * $drops)}]]
    }
    set width [grid [expr {max($bus_least, $width) + 0.004}]]
    set share [expr {$current / $drops}]
    set gap [expr {$drops > 1 ? 0.45 : 0.0}]
    while {[via_length via2 $width $share] > $length / $drops - $gap} {
        set width [expr {$width + 0.1}]
        if {$width > 20.0} {
            error "a bus of $length um cannot take $current mA"
        }
    }
    return [list $drops $width]
}

# A met2 strap that the router reaches from the channel on the given side
# (up or down), with the drops spread along it. A strap with no current
# gets one narrow drop at its left end, clear of the wide ones.
proc layout::pin {net side x0 y0 x1 y1 current drops} {
    set share [expr {$current / double($drops)}]
    set width [expr {max(0.4, [width_for m3 $share])}]
    set width [grid [expr {max($width, [via_length via2 [expr {$y1 - $y0}] $share]) + 0.004}]]
    set slots {}
    if {$current <= 0} {
        lappend slots [expr {$x0 + $width / 2.0 + 0.05}]
    } else {
        for {set i 0} {$i < $drops} {incr i} {
            lappend slots [expr {$x0 + ($i + 0.5) * ($x1 - $x0) / $drops}]
        }
    }
    return [dict create net $net side $side box [list $x0 $y0 $x1 $y1] \
                current $share slots $slots width $width]
}

# GATE PIN
# The gate strap is reached at both ends, over the dummies, where no drain
# drop stands in the way, by drops as wide as the room there allows.
proc layout::gate_pin {net x0 y0 x1 y1 drain} {
    variable space_m3
    variable bus_least
    variable gate_drop_most
    set pin [pin $net up $x0 $y0 $x1 $y1 0 1]
    set half [expr {[dict get $drain width] / 2.0 + $space_m3 + 0.005}]
    set left [expr {[lindex [dict get $drain slots] 0] - $half - $x0}]
    set right [expr {$x1 - [lindex [dict get $drain slots] end] - $half}]
    set width [expr {floor(min($left, $right) * 200.0) / 200.0}]
    if {$gate_drop_most ne ""} {
        set width [expr {min($width, $gate_drop_most)}]
    }
    if {$width < $bus_least} {
        return $pin
    }
    dict set pin width $width
    dict set pin slots [list [expr {$x0 + $width / 2.0}] [expr {$x1 - $width / 2.0}]]
    return $pin
}

# GATE ISLAND
# The gate bar is cut into islands, one over each source strip, that join
# the two fingers beside it. Each island is fed from the gate strap at its
# middle. A continuous bar in parallel with the strap made a ladder, which
# the extracted netlist cannot reduce to a few resistors per finger.
proc layout::gate_island {x length row bary0 pcy0} {
    variable sd
    variable bar_height
    set x0 [expr {max(0.0, $x - $length)}]
    set x1 [expr {min($row, $x + $sd + $length)}]
    set centre [expr {$x + $sd / 2.0}]
    set room [expr {2.0 * min($centre - $x0, $x1 - $centre) - 0.1}]
    set cuts [expr {int(($room - 0.17) / 0.34 + 1e-6) + 1}]
    set half [expr {(0.17 + ($cuts - 1) * 0.34) / 2.0}]
    set pcy1 [expr {$pcy0 + 0.17}]
    rect poly $x0 $bary0 $x1 [expr {$bary0 + $bar_height}]
    rect pc [expr {$centre - $half}] $pcy0 [expr {$centre + $half}] $pcy1
    rect li [expr {$centre - $half - 0.08}] [expr {$pcy0 - 0.04}] \
        [expr {$centre + $half + 0.08}] [expr {$pcy1 + 0.04}]
}

# MOS TILE
# A row of gate fingers with an end dummy at each side and a closed tap
# ring, p-tap for an nfet and n-tap in its own n-well for a pfet. Sources
# are strapped on met2 over the lower half of the diffusion, drains over
# the upper half, gates on met2 above the gate bar. An isolated nfet also
# gets its p-well, the n-well ring and deep n-well.
proc layout::mos_tile {device} {
    variable finger_most
    variable sd
    variable strip_m1
    variable bar_gap
    variable bar_height
    variable pc_gap
    variable diff_space
    variable poly_overhang
    variable jgate
    variable bus_gap
    variable bus_least
    variable ring_gap
    variable ring_width
    variable halo_plain
    variable nwell_inside
    variable nwell_outside
    variable pwell_gap
    variable halo_iso
    variable well_pitch
    variable substrate_pitch
    variable diffusion
    variable diff_contact
    variable nwell_surround
    variable halo_pfet

    set pfet [expr {[dict get $device kind] eq "pfet"}]
    # A poly contact keeps 0.235 um from p+ diffusion against 0.23 from n+,
    # and the bar grows with it to keep its lap of the contact.
    if {$pfet} {
        set diffusion pdiff
        set diff_contact pdc
        set pc_gap 0.24
        set bar_height 0.35
    } else {
        set diffusion ndiff
        set diff_contact ndc
        set pc_gap 0.23
        set bar_height 0.33
    }

    set width [expr {double([dict get $device width])}]
    set length [expr {double([dict get $device length])}]
    set fingers [dict get $device fingers]
    set split [expr {int(ceil($width / $finger_most - 1e-6))}]
    set width [expr {$width / $split}]
    set fingers [expr {$fingers * $split}]
    set body [dict get $device body]
    set row [row_width $length $fingers]
    set current [expr {$jgate * $width * $fingers * 0.15 / $length}]
    set mid [expr {$width / 2.0}]
    set room [expr {$mid - $bus_gap / 2.0}]

    # buses
    set source_current [net_current [dict get $device source] $current]
    set drain_current [net_current [dict get $device drain] $current]
    lassign [bus_plan $source_current $row $room] source_drops source_bus
    lassign [bus_plan $drain_current $row $room] drain_drops drain_bus
    set sy1 [expr {$mid - $bus_gap / 2.0}]
    set sy0 [expr {$sy1 - $source_bus}]
    set dy0 [expr {$mid + $bus_gap / 2.0}]
    set dy1 [expr {$dy0 + $drain_bus}]
    set gy0 [expr {max($width + 0.5, $dy1 + $bus_gap)}]
    set gy1 [expr {$gy0 + $bus_least}]

    # fingers
    finger_row $width $length $fingers

    # gate bar
    set bary0 [expr {$width + $bar_gap}]
    set pcy0 [expr {$width + $pc_gap}]
    set pcy1 [expr {$pcy0 + 0.17}]
    for {set i 0} {$i <= $fingers} {incr i 2} {
        gate_island [expr {$i * ($sd + $length)}] $length $row $bary0 $pcy0
    }

    # straps
    rect m2 0 $sy0 $row $sy1
    rect m2 0 $dy0 $row $dy1
    set half [expr {$strip_m1 / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$i * ($sd + $length)}]
        set centre [sd_centre $i $length]
        if {$i % 2 == 0} {
            sd_strip $x $width $sy0 $width
            via via1 [expr {$centre - $half}] $sy0 [expr {$centre + $half}] $sy1 0 {0 0.03}
            gate_riser $centre $width $pcy0 $pcy1 $gy0 $gy1
        } else {
            sd_strip $x $width 0 $dy1
            via via1 [expr {$centre - $half}] $dy0 [expr {$centre + $half}] $dy1 0 {0 0.03}
        }
    }

    # dummies
    set dummy [expr {2 * $sd + $length}]
    set left [expr {-$diff_space - $dummy}]
    set right [expr {$row + $diff_space}]
    set left_li [dummy_finger $left $width $length]
    set right_li [dummy_finger $right $width $length]

    # guard ring
    set inner [list [expr {$left - $ring_gap}] \
                   [expr {min(-$poly_overhang, $sy0) - $ring_gap}] \
                   [expr {$right + $dummy + $ring_gap}] [expr {$gy1 + $ring_gap}]]
    set isolated [expr {[dict get $device kind] eq "nfet_iso"}]
    set pitch [expr {$isolated ? $well_pitch : $substrate_pitch}]
    set outer [guard_ring [expr {$pfet ? "n" : "p"}] {*}$inner $pitch 1]
    rect li [lindex $inner 0] $pcy0 [lindex $left_li 1] $pcy1
    rect li [lindex $right_li 0] $pcy0 [lindex $inner 2] $pcy1

    # The gate strap runs on over the dummies, so that its drops can pass
    # the drain drops.
    set gx0 [expr {[lindex $inner 0] + 0.1}]
    set gx1 [expr {[lindex $inner 2] - 0.1}]
    rect m2 $gx0 $gy0 $gx1 $gy1

    set drain_pin [pin [dict get $device drain] up 0 $dy0 $row $dy1 $drain_current $drain_drops]
    set pins {}
    lappend pins [pin [dict get $device source] down 0 $sy0 $row $sy1 $source_current $source_drops]
    lappend pins $drain_pin
    lappend pins [gate_pin [dict get $device gate] $gx0 $gy0 $gx1 $gy1 $drain_pin]
    lappend pins [ring_pin $body $inner $pitch 1]

    if {$pfet} {
        lassign $outer ox0 oy0 ox1 oy1
        rect nwell [expr {$ox0 - $nwell_surround}] [expr {$oy0 - $nwell_surround}] \
            [expr {$ox1 + $nwell_surround}] [expr {$oy1 + $nwell_surround}]
        return [dict create pins $pins halo $halo_pfet]
    }
    if {!$isolated} {
        return [dict create pins $pins halo $halo_plain]
    }

    # DEEP N-WELL
    lassign $outer ox0 oy0 ox1 oy1
    set well [list [expr {$ox0 - $pwell_gap}] [expr {$oy0 - $pwell_gap}] \
                  [expr {$ox1 + $pwell_gap}] [expr {$oy1 + $pwell_gap}]]
    lassign $well wx0 wy0 wx1 wy1
    set band [expr {$nwell_inside + $nwell_outside}]
    set tap_gap [expr {($band - $ring_width) / 2.0}]
    rect pwell {*}$well
    rect nwell [expr {$wx0 - $band}] [expr {$wy0 - $band}] $wx0 [expr {$wy1 + $band}]
    rect nwell $wx1 [expr {$wy0 - $band}] [expr {$wx1 + $band}] [expr {$wy1 + $band}]
    rect nwell $wx0 [expr {$wy0 - $band}] $wx1 $wy0
    rect nwell $wx0 $wy1 $wx1 [expr {$wy1 + $band}]
    rect dnwell [expr {$wx0 - $nwell_inside}] [expr {$wy0 - $nwell_inside}] \
        [expr {$wx1 + $nwell_inside}] [expr {$wy1 + $nwell_inside}]
    set ntap [list [expr {$wx0 - $tap_gap}] [expr {$wy0 - $tap_gap}] \
                  [expr {$wx1 + $tap_gap}] [expr {$wy1 + $tap_gap}]]
    guard_ring n {*}$ntap $substrate_pitch 1
    lappend pins [ring_pin vdd $ntap $substrate_pitch 1]
    return [dict create pins $pins halo $halo_iso]
}

# RESISTOR TILE
# Segments side by side, heads up and down, in a p-tap ring tied to the
# body. Parallel segments share a plus strap over the upper heads and a
# minus strap under the lower ones; a series chain turns on met1 links.
proc layout::resistor_tile {device} {
    variable res_space
    variable jres
    variable ring_gap
    variable halo_plain
    variable resistor_pitch

    set width [expr {double([dict get $device width])}]
    set length [expr {double([dict get $device length])}]
    set count [dict get $device segments]
    set pitch [expr {$width + $res_space}]
    set total [expr {$count * $width + ($count - 1) * $res_space}]
    set height [res_height $length]
    set plus [dict get $device plus]
    set minus [dict get $device minus]

    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        lappend heads [res_segment [expr {$i * $pitch}] $width $length]
    }

    set pins {}
    set low 0.0
    set high $height
    switch [dict get $device arrangement] {
        parallel {
            set current [expr {$jres * $width * $count}]
            lassign [bus_plan $current $total] drops bus
            lassign [lindex $heads 0 1] - ty0 - ty1
            lassign [lindex $heads 0 0] - by0 - by1
            set top [list 0 $ty0 $total [expr {max($ty1, $ty0 + $bus)}]]
            set bottom [list 0 [expr {min($by0, $by1 - $bus)}] $total $by1]
            rect m2 {*}$top
            rect m2 {*}$bottom
            foreach head $heads {
                via via1 {*}[lindex $head 1] [expr {$current / $count}]
                via via1 {*}[lindex $head 0] [expr {$current / $count}]
            }
            lappend pins [pin $plus up {*}$top $current $drops]
            lappend pins [pin $minus down {*}$bottom $current $drops]
            set low [expr {min($low, [lindex $bottom 1])}]
            set high [expr {max($high, [lindex $top 3])}]
        }
        series {
            set current [expr {$jres * $width}]
            for {set i 0} {$i < $count - 1} {incr i} {
                set end [expr {$i % 2 == 0 ? 0 : 1}]
                lassign [lindex $heads $i $end] x0 y0
                lassign [lindex $heads [expr {$i + 1}] $end] - - x1 y1
                rect m1 $x0 $y0 $x1 $y1
            }
            set last [expr {($count - 1) % 2 == 0 ? 0 : 1}]
            set minus_side [expr {$last ? "up" : "down"}]
            foreach {net side pad} [list $plus up [lindex $heads 0 1] \
                                        $minus $minus_side [lindex $heads end $last]] {
                via_stack m1 m2 {*}$pad $current
                lappend pins [pin $net $side {*}$pad $current 1]
            }
        }
        default {
            error "unknown resistor arrangement [dict get $device arrangement]"
        }
    }

    set inner [list [expr {-$ring_gap - 0.2}] [expr {$low - $ring_gap - 0.1}] \
                   [expr {$total + $ring_gap + 0.2}] [expr {$high + $ring_gap + 0.1}]]
    guard_ring p {*}$inner $resistor_pitch 0
    lappend pins [ring_pin [dict get $device body] $inner $resistor_pitch 0]
    return [dict create pins $pins halo $halo_plain]
}

proc layout::tile {device} {
    switch [dict get $device kind] {
        nfet - nfet_iso - pfet {
            return [mos_tile $device]
        }
        pair {
            return [pair_tile $device]
        }
        interdigit {
            return [interdigit_tile $device]
        }
        cascode {
            return [cascode_tile $device]
        }
        res_high_po {
            return [resistor_tile $device]
        }
        cap_mim {
            return [capacitor_tile $device]
        }
        default {
            error "no tile for device kind [dict get $device kind]"
        }
    }
}

# PAIR ORDER
# Units of two fingers around one drain strip for two devices of n units
# each, as a string of a and b. The first half runs ABBA. For even n the
# second half mirrors it, so both centroids lie at the middle of the row.
# For odd n no order of one row can do that, and the second half mirrors
# the first with a and b swapped, which leaves the centroids 1/n of a unit
# apart, the least possible.
proc layout::pair_order {count} {
    set half {}
    for {set i 0} {$i < $count} {incr i} {
        append half [string index abba [expr {$i % 4}]]
    }
    if {$count % 2 == 0} {
        return $half[string reverse $half]
    }
    return $half[string reverse [string map {a b b a} $half]]
}
