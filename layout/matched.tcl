namespace eval layout {
    # m2 between the gate straps of the two rows of a common-centroid pair
    variable row_gap 0.4
    # m2 between straps stacked over or under a row
    variable strap_gap 0.3
    # units in one interdigitated row before the tile folds into two rows
    variable interdigit_row_most 32
}

# UNIT ORDERS
# Two rows of units of two fingers for two devices of count units each.
# The first row runs ABBA as pair_order gives it, the second the same with
# a and b swapped, so both centroids meet in x and in y.
proc layout::pair_rows {count} {
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        error "a pair of $count units a side cannot fill two balanced rows; it needs an even count"
    }
    set first [pair_order [expr {$count / 2}]]
    return [list $first [string map {a b b a} $first]]
}

# ABAB units of two fingers for two devices of the given fingers each
proc layout::interdigit_order {fingers} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "an interdigitated device of $fingers fingers is not drawn; units take two fingers"
    }
    return [string repeat ab [expr {$fingers / 2}]]
}

# One ABAB row, or for a long row of an even count of units a side, two
# rows of half the units, the second with a and b swapped.
proc layout::interdigit_rows {fingers} {
    variable interdigit_row_most
    set order [interdigit_order $fingers]
    if {[string length $order] <= $interdigit_row_most || $fingers % 4} {
        return [list $order]
    }
    set first [interdigit_order [expr {$fingers / 2}]]
    return [list $first [string map {a b b a} $first]]
}

proc layout::matched_check {a b keys} {
    foreach key $keys {
        if {[dict get $a $key] ne [dict get $b $key]} {
            error "the pair differs in $key: [dict get $a $key] and [dict get $b $key]"
        }
    }
    if {[dict get $a kind] ni {nfet pfet}} {
        error "a pair of [dict get $a kind] devices is not drawn"
    }
}

# FINGER SPLIT
# A device wider than finger_most a finger is drawn as narrower fingers in
# parallel, as mos_tile draws it. The interdigitated and cascode pairs
# follow, because the mirror references of MP1/MP2 and MPF1/MPF2 (MPB and
# MPD) are mos_tile devices, and a 5 um pfet finger falls in another model
# bin than a 2.5 um one. Drawn at 5 um against references at 2.5 um, the
# OTA's outputs sat at 0.11 V in the openloop bench instead of at vcm.
proc layout::split_fingers {device} {
    variable finger_most
    set width [expr {double([dict get $device width])}]
    set split [expr {int(ceil($width / $finger_most - 1e-6))}]
    dict set device width [expr {$width / $split}]
    dict set device fingers [expr {[dict get $device fingers] * $split}]
    return $device
}

# diffusion, contacts and gate bar for a device kind
proc layout::use_kind {kind} {
    variable diffusion
    variable diff_contact
    variable pc_gap
    variable bar_height
    if {$kind eq "pfet"} {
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
}

# Runs the script with the drawing mirrored in y and raised by height, so
# that local y becomes height - y in the tile.
proc layout::mirrored_at {height script} {
    variable origin
    variable flip
    set saved [list $origin $flip]
    lassign $origin ox oy
    set origin [list $ox [expr {$flip ? $oy - $height : $oy + $height}]]
    set flip [expr {!$flip}]
    try {
        return [uplevel 1 $script]
    } finally {
        lassign $saved origin flip
    }
}

# x span of the ring inside, around a row with its dummies
proc layout::row_span {row length} {
    variable sd
    variable diff_space
    variable ring_gap
    set dummy [expr {2 * $sd + $length}]
    return [list [expr {-$diff_space - $dummy - $ring_gap}] \
                [expr {$row + $diff_space + $dummy + $ring_gap}]]
}

# dummies at both ends, tied on li to the ring
proc layout::row_dummies {row width length x0 x1} {
    variable sd
    variable diff_space
    variable pc_gap
    set dummy [expr {2 * $sd + $length}]
    set left_li [dummy_finger [expr {-$diff_space - $dummy}] $width $length]
    set right_li [dummy_finger [expr {$row + $diff_space}] $width $length]
    set pcy0 [expr {$width + $pc_gap}]
    set pcy1 [expr {$pcy0 + 0.17}]
    rect li $x0 $pcy0 [lindex $left_li 1] $pcy1
    rect li [lindex $right_li 0] $pcy0 $x1 $pcy1
}

# Slots of a strap's drops, shifted by a fraction of their spacing, so
# that the drops of a and b stand apart.
proc layout::spread_slots {pin row drops shift} {
    set places {}
    for {set k 0} {$k < $drops} {incr k} {
        lappend places [expr {($k + $shift) * $row / $drops}]
    }
    dict set pin slots $places
    return $pin
}

# Gate pins reached over the dummies: one pin with a drop at each end when
# a and b share the gate, else a at the left end and b at the right end.
proc layout::end_gate_pins {gates straps x0 x1 span} {
    set pins {}
    if {[dict get $gates a] eq [dict get $gates b]} {
        lassign [dict get $straps a] y0 y1
        rect m2 $x0 $y0 $x1 $y1
        set pin [gate_pin [dict get $gates a] $x0 $y0 $x1 $y1 $span]
        set drop [expr {min([dict get $pin width], 2.0)}]
        dict set pin width $drop
        dict set pin slots [list [expr {$x0 + $drop / 2.0}] [expr {$x1 - $drop / 2.0}]]
        return [list $pin]
    }
    foreach side {a b} end {0 end} {
        lassign [dict get $straps $side] y0 y1
        rect m2 $x0 $y0 $x1 $y1
        set pin [gate_pin [dict get $gates $side] $x0 $y0 $x1 $y1 $span]
        set drop [expr {min([dict get $pin width], 2.0)}]
        dict set pin width $drop
        dict set pin slots [expr {$end eq "end" ? $x1 - $drop / 2.0 : $x0 + $drop / 2.0}]
        lappend pins $pin
    }
    return $pins
}

# SHARED-SOURCE ROW
# Units of a and b in the given order, each two fingers around its drain
# strip, on one diffusion with the sources shared between neighbours. The
# source strap lies over the lower half of the diffusion and the drain
# straps of a and b over the upper half. Each unit's gate island lies over
# its drain strip and rises on met1 to the gate strap of its device, or to
# the one gate strap when a and b share the gate. Drains and gates face
# the given side, the source faces down. Returns the pins, the y span and
# the x span of the ring inside.
proc layout::pair_row {a b order side} {
    variable sd
    variable strip_m1
    variable bar_gap
    variable bar_height
    variable pc_gap
    variable poly_overhang
    variable jgate
    variable bus_gap
    variable bus_least
    variable strap_gap
    variable diffusion

    use_kind [dict get $a kind]
    set width [expr {double([dict get $a width])}]
    set length [expr {double([dict get $a length])}]
    set units [string length $order]
    set fingers [expr {2 * $units}]
    set row [row_width $length $fingers]
    set current [expr {$jgate * $width * $units * 0.15 / $length}]
    set mid [expr {$width / 2.0}]
    set room [expr {$mid - $bus_gap / 2.0}]
    set drains [dict create a [dict get $a drain] b [dict get $b drain]]
    set gates [dict create a [dict get $a gate] b [dict get $b gate]]

    # buses
    set source_current [net_current [dict get $a source] [expr {2.0 * $current}]]
    set drain_current [net_current [dict get $a drain] $current]
    lassign [bus_plan $source_current $row $room] source_drops source_bus
    lassign [bus_plan $drain_current $row $room] drain_drops drain_bus
    set sy1 [expr {$mid - $bus_gap / 2.0}]
    set sy0 [expr {$sy1 - $source_bus}]
    set straps [dict create]
    dict set straps a [list [expr {$mid + $bus_gap / 2.0}] [expr {$mid + $bus_gap / 2.0 + $drain_bus}]]
    set y [expr {[lindex [dict get $straps a] 1] + $strap_gap}]
    dict set straps b [list $y [expr {$y + $drain_bus}]]

    # A row too narrow for both drain straps over its diffusion takes all
    # three straps under it, and its drains face down.
    if {$y + $drain_bus > $width} {
        set side down
        set sy1 [expr {-$poly_overhang - $strap_gap}]
        set sy0 [expr {$sy1 - $source_bus}]
        set y [expr {$sy0 - $strap_gap}]
        foreach part {a b} {
            dict set straps $part [list [expr {$y - $drain_bus}] $y]
            set y [expr {$y - $drain_bus - $strap_gap}]
        }
        set y [expr {$width - $drain_bus}]
    }
    set gy [expr {max($width + 0.5, $y + $drain_bus + $bus_gap)}]
    set gate_straps [dict create a [list $gy [expr {$gy + $bus_least}]]]
    if {[dict get $gates a] ne [dict get $gates b]} {
        set gy [expr {$gy + $bus_least + 0.3}]
    }
    dict set gate_straps b [list $gy [expr {$gy + $bus_least}]]
    set top [expr {$gy + $bus_least}]

    # fingers
    finger_row $width $length $fingers

    # gate islands, one a unit
    set bary0 [expr {$width + $bar_gap}]
    set pcy0 [expr {$width + $pc_gap}]
    set pcy1 [expr {$pcy0 + 0.17}]
    for {set i 1} {$i < $fingers} {incr i 2} {
        gate_island [expr {$i * ($sd + $length)}] $length $row $bary0 $pcy0
    }

    # straps
    rect m2 0 $sy0 $row $sy1
    foreach part {a b} {
        rect m2 0 {*}[lindex [dict get $straps $part] 0] $row [lindex [dict get $straps $part] 1]
    }
    set half [expr {$strip_m1 / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$i * ($sd + $length)}]
        set centre [sd_centre $i $length]
        if {$i % 2 == 0} {
            sd_strip $x $width $sy0 $width
            via via1 [expr {$centre - $half}] $sy0 [expr {$centre + $half}] $sy1 0 {0 0.03}
            continue
        }
        set part [string index $order [expr {$i / 2}]]
        lassign [dict get $straps $part] dy0 dy1
        sd_strip $x $width $dy0 $dy1
        via via1 [expr {$centre - $half}] $dy0 [expr {$centre + $half}] $dy1 0 {0 0.03}
        lassign [dict get $gate_straps $part] gy0 gy1
        gate_riser $centre $width $pcy0 $pcy1 $gy0 $gy1
    }

    lassign [row_span $row $length] x0 x1
    row_dummies $row $width $length $x0 $x1

    # pins
    set pins {}
    lappend pins [pin [dict get $a source] down 0 $sy0 $row $sy1 $source_current $source_drops]
    set slots {}
    set widest 0.0
    foreach part {a b} shift {0.25 0.75} {
        lassign [dict get $straps $part] dy0 dy1
        set drain [pin [dict get $drains $part] $side 0 $dy0 $row $dy1 $drain_current $drain_drops]
        set drain [spread_slots $drain $row $drain_drops $shift]
        lappend pins $drain
        lappend slots {*}[dict get $drain slots]
        set widest [expr {max($widest, [dict get $drain width])}]
    }
    set span [dict create slots [lsort -real $slots] width $widest]
    foreach pin [end_gate_pins $gates $gate_straps [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $span] {
        dict set pin side $side
        lappend pins $pin
    }
    set bottom [expr {min(-$poly_overhang, $sy0, [lindex [dict get $straps b] 0])}]
    return [dict create pins $pins bottom $bottom top $top \
                x0 $x0 x1 $x1]
}

# Closed tap ring around the rows, with the pfet's n-well; returns the
# tile with its body pin.
proc layout::ring_tile {device pins inner} {
    variable substrate_pitch
    variable nwell_surround
    variable halo_pfet
    variable halo_plain
    set pfet [expr {[dict get $device kind] eq "pfet"}]
    set outer [guard_ring [expr {$pfet ? "n" : "p"}] {*}$inner $substrate_pitch 1]
    lappend pins [ring_pin [dict get $device body] $inner $substrate_pitch 1]
    if {!$pfet} {
        return [dict create pins $pins halo $halo_plain]
    }
    lassign $outer ox0 oy0 ox1 oy1
    rect nwell [expr {$ox0 - $nwell_surround}] [expr {$oy0 - $nwell_surround}] \
        [expr {$ox1 + $nwell_surround}] [expr {$oy1 + $nwell_surround}]
    return [dict create pins $pins halo $halo_pfet]
}

# MIRRORED ROWS
# Two shared-source rows in the given orders. The second row is mirrored
# over the first, so the gate straps of both rows meet in the middle of
# the tile. The first row faces down and the second up, and each drain or
# gate net is joined in the channels.
proc layout::mirrored_rows {a b first second} {
    variable ring_gap
    variable row_gap
    set lower [pair_row $a $b $first down]
    set height [grid [expr {2.0 * [dict get $lower top] + $row_gap}]]
    set upper [mirrored_at $height {pair_row $a $b $second down}]

    set pins [dict get $lower pins]
    foreach pin [dict get $upper pins] {
        lappend pins [shifted [mirrored_pin $pin] 0 $height]
    }
    set inner [list [dict get $lower x0] [expr {[dict get $lower bottom] - $ring_gap}] \
                   [dict get $lower x1] [expr {$height - [dict get $upper bottom] + $ring_gap}]]
    return [ring_tile $a $pins $inner]
}

# COMMON-CENTROID PAIR TILE
# Two nfets of equal size with a common source, in mirrored rows of the
# pair_rows orders. The input pair mirrors no reference and keeps the
# sizer's finger width, as in the schematic.
proc layout::pair_tile {device} {
    set a [dict get $device a]
    set b [dict get $device b]
    pair_tile_check $a $b
    if {[dict get $a fingers] % 2} {
        error "a pair device of [dict get $a fingers] fingers is not drawn; units take two fingers"
    }
    mirrored_rows $a $b {*}[pair_rows [expr {[dict get $a fingers] / 2}]]
}

proc layout::pair_tile_check {a b} {
    matched_check $a $b {kind width length fingers source body}
    if {[dict get $a kind] ne "nfet"} {
        error "a pair of [dict get $a kind] devices is not drawn"
    }
}

# INTERDIGITATED TILE
# Two devices of equal size with a common source, in the interdigit_rows
# orders: one row whose drains and gates face up, or two mirrored rows.
proc layout::interdigit_tile {device} {
    variable ring_gap
    set a [dict get $device a]
    set b [dict get $device b]
    matched_check $a $b {kind width length fingers source body}
    set a [split_fingers $a]
    set b [split_fingers $b]
    set rows [interdigit_rows [dict get $a fingers]]
    if {[llength $rows] == 2} {
        return [mirrored_rows $a $b {*}$rows]
    }
    set row [pair_row $a $b [lindex $rows 0] up]
    set inner [list [dict get $row x0] [expr {[dict get $row bottom] - $ring_gap}] \
                   [dict get $row x1] [expr {[dict get $row top] + $ring_gap}]]
    return [ring_tile $a [dict get $row pins] $inner]
}

# CASCODE TILE
# Two devices of equal size with a common gate but their own sources and
# drains, in ABAB units of two fingers. Neighbouring units cannot share a
# source strip, so each unit stands on its own diffusion, one diffusion
# space from the next. The drain straps of a and b lie under the
# diffusion and face down. The source straps lie over the gate strap and
# face up, reached by met1 from the source strips, which no gate island
# covers.
proc layout::cascode_tile {device} {
    variable sd
    variable strip_m1
    variable bar_gap
    variable bar_height
    variable pc_gap
    variable diff_space
    variable poly_overhang
    variable jgate
    variable bus_least
    variable ring_gap
    variable strap_gap
    variable diffusion

    set a [dict get $device a]
    set b [dict get $device b]
    matched_check $a $b {kind width length fingers gate body}
    set a [split_fingers $a]
    set b [split_fingers $b]
    set order [interdigit_order [dict get $a fingers]]
    use_kind [dict get $a kind]
    set width [expr {double([dict get $a width])}]
    set length [expr {double([dict get $a length])}]
    set unit [row_width $length 2]
    set pitch [expr {$unit + $diff_space}]
    set units [string length $order]
    set row [expr {$units * $pitch - $diff_space}]
    set current [expr {$jgate * $width * [dict get $a fingers] * 0.15 / $length}]
    set sources [dict create a [dict get $a source] b [dict get $b source]]
    set drains [dict create a [dict get $a drain] b [dict get $b drain]]

    # buses
    set source_current [net_current [dict get $a source] $current]
    set drain_current [net_current [dict get $a drain] $current]
    lassign [bus_plan $source_current $row] source_drops source_bus
    lassign [bus_plan $drain_current $row] drain_drops drain_bus
    set y [expr {-$poly_overhang - $strap_gap}]
    set drain_straps [dict create]
    foreach part {a b} {
        dict set drain_straps $part [list [expr {$y - $drain_bus}] $y]
        set y [expr {$y - $drain_bus - $strap_gap}]
    }
    set gy0 [expr {$width + 0.5}]
    set gy1 [expr {$gy0 + $bus_least}]
    set y [expr {$gy1 + $strap_gap}]
    set source_straps [dict create]
    foreach part {a b} {
        dict set source_straps $part [list $y [expr {$y + $source_bus}]]
        set y [expr {$y + $source_bus + $strap_gap}]
    }
    set top [lindex [dict get $source_straps b] 1]
    set bottom [lindex [dict get $drain_straps b] 0]

    # units
    set bary0 [expr {$width + $bar_gap}]
    set pcy0 [expr {$width + $pc_gap}]
    set pcy1 [expr {$pcy0 + 0.17}]
    set half [expr {$strip_m1 / 2.0}]
    for {set u 0} {$u < $units} {incr u} {
        set part [string index $order $u]
        set x [expr {$u * $pitch}]
        rect $diffusion $x 0 [expr {$x + $sd}] $width
        finger [expr {$x + $sd}] $width $length
        finger [expr {$x + 2 * $sd + $length}] $width $length
        gate_island [expr {$x + $sd + $length}] $length $row $bary0 $pcy0

        lassign [dict get $source_straps $part] sy0 sy1
        foreach strip [list $x [expr {$x + 2 * ($sd + $length)}]] {
            set centre [expr {$strip + $sd / 2.0}]
            sd_strip $strip $width 0 $sy1
            via via1 [expr {$centre - $half}] $sy0 [expr {$centre + $half}] $sy1 0 {0 0.03}
        }

        set strip [expr {$x + $sd + $length}]
        set centre [expr {$strip + $sd / 2.0}]
        lassign [dict get $drain_straps $part] dy0 dy1
        sd_strip $strip $width $dy0 $width
        via via1 [expr {$centre - $half}] $dy0 [expr {$centre + $half}] $dy1 0 {0 0.03}
        gate_riser $centre $width $pcy0 $pcy1 $gy0 $gy1
    }

    lassign [row_span $row $length] x0 x1
    row_dummies $row $width $length $x0 $x1

    # straps and pins
    set pins {}
    set slots {}
    set widest 0.0
    foreach part {a b} shift {0.25 0.75} {
        lassign [dict get $drain_straps $part] dy0 dy1
        rect m2 0 $dy0 $row $dy1
        set pin [pin [dict get $drains $part] down 0 $dy0 $row $dy1 $drain_current $drain_drops]
        lappend pins [spread_slots $pin $row $drain_drops $shift]

        lassign [dict get $source_straps $part] sy0 sy1
        rect m2 0 $sy0 $row $sy1
        set pin [pin [dict get $sources $part] up 0 $sy0 $row $sy1 $source_current $source_drops]
        set pin [spread_slots $pin $row $source_drops $shift]
        lappend pins $pin
        lappend slots {*}[dict get $pin slots]
        set widest [expr {max($widest, [dict get $pin width])}]
    }
    set span [dict create slots [lsort -real $slots] width $widest]
    set gates [dict create a [dict get $a gate] b [dict get $b gate]]
    set straps [dict create a [list $gy0 $gy1] b [list $gy0 $gy1]]
    lappend pins {*}[end_gate_pins $gates $straps [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] $span]

    set inner [list $x0 [expr {min(-$poly_overhang, $bottom) - $ring_gap}] \
                   $x1 [expr {$top + $ring_gap}]]
    return [ring_tile $a $pins $inner]
}
