namespace eval layout {
    variable space_m3 0.45
    variable space_m4 0.45
    variable trunk_least 0.4
    variable search_step 0.1
    variable array_most 7

    # SIGNAL PATH FLOORPLAN
    # Rows from the bottom, left to right, each name with whether the tile
    # stands upside down. X and X' meet in the channel over the bottom row,
    # where the M11 and M12 gates face the M7 and M8 drains and the M10 and
    # M9 sources; Z and Z' lie in the same channel, under M13 and M14; the
    # outputs, Y, Y' and the tail meet in the channel above. The annealing
    # places all other devices in rows over these.
    variable driver_floorplan {
        {M11 0 MD 0 RX 1 RXB 1 MDB 0 M12 0}
        {M13 0 CY 0 CNB 1 M10 0 M7 1 M8 1 M9 0 CN 1 CYB 0 M14 0}
        {RPN.1 0 RPN.2 0 RY 0 RS 1 M5 1 M6 1 RSB 1 RYB 0 RPP.2 0 RPP.1 0}
    }
    variable driver_signal_nets {x xb y yb}
    variable floorplan {}
}

proc layout::overlaps {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 - $space < $bx1 && $bx0 < $ax1 + $space &&
                  $ay0 - $space < $by1 && $by0 < $ay1 + $space}]
}

# The net of the first shape too close to the box, or "". A shape of the
# same net may overlap or touch the box, but not stand just apart from it.
proc layout::blocked {shapes net box space} {
    foreach shape $shapes {
        lassign $shape other rect
        if {![overlaps $box $rect $space]} {
            continue
        }
        if {$other ne $net || ![overlaps $box $rect 0.0001]} {
            return $other
        }
    }
    return ""
}

proc layout::shifted {pin dx dy} {
    lassign [dict get $pin box] x0 y0 x1 y1
    dict set pin box [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                          [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    set slots {}
    foreach slot [dict get $pin slots] {
        lappend slots [expr {$slot + $dx}]
    }
    dict set pin slots $slots
    return $pin
}

# PLACEMENT
# Tiles go into rows, with a routing channel under each row and one above
# the top row. A strap that faces up is reached from the channel above its
# row, one that faces down from the channel below. Each tile's row, and
# whether it stands upside down, are chosen by annealing (fixed seed) so
# that each net, weighted by its current, spans few channels, within a
# width limit per row. Devices of the floorplan keep their rows.
proc layout::footprint {tile} {
    lassign [dict get $tile extent] x0 y0 x1 y1
    set halo [dict get $tile halo]
    return [list [expr {$x1 - $x0 + 2 * $halo}] [expr {$y1 - $y0 + 2 * $halo}]]
}

proc layout::spread {names tiles rows flips} {
    set uses [dict create]
    foreach name $names {
        set row [dict get $rows $name]
        set flip [dict get $flips $name]
        foreach pin [dict get $tiles $name pins] {
            set up [expr {([dict get $pin side] eq "up") != $flip}]
            set channel [expr {$up ? $row + 1 : $row}]
            set weight [expr {1.0 + [dict get $pin current] * [llength [dict get $pin slots]]}]
            dict lappend uses [dict get $pin net] [list $channel $weight]
        }
    }
    set cost 0.0
    dict for {net list} $uses {
        set list [lsort -integer -index 0 $list]
        set sum 0.0
        foreach use $list {
            set sum [expr {$sum + [lindex $use 1]}]
        }
        set run 0.0
        foreach use $list {
            set run [expr {$run + [lindex $use 1]}]
            if {$run >= $sum / 2.0} {
                set middle [lindex $use 0]
                break
            }
        }
        foreach use $list {
            lassign $use channel weight
            set cost [expr {$cost + $weight * abs($channel - $middle)}]
        }
    }
    return $cost
}

proc layout::overflow {names tiles rows limit} {
    set widths [dict create]
    foreach name $names {
        set row [dict get $rows $name]
        set width [lindex [footprint [dict get $tiles $name]] 0]
        if {[dict exists $widths $row]} {
            set width [expr {$width + [dict get $widths $row]}]
        }
        dict set widths $row $width
    }
    set over 0.0
    dict for {row width} $widths {
        set over [expr {$over + max(0.0, $width - $limit)}]
    }
    return $over
}

proc layout::assign_rows {names tiles} {
    variable floorplan
    set rows [dict create]
    set flips [dict create]
    set first 0
    foreach list $floorplan {
        foreach {name flip} $list {
            if {$name in $names} {
                dict set rows $name $first
                dict set flips $name $flip
            }
        }
        incr first
    }
    set free [lmap name $names {
        if {[dict exists $rows $name]} continue
        set name
    }]

    set area 0.0
    set widest 0.0
    set total 0.0
    foreach name $names {
        lassign [footprint [dict get $tiles $name]] w h
        set area [expr {$area + $w * $h}]
        set widest [expr {max($widest, $w)}]
        if {$name in $free} {
            set total [expr {$total + $w}]
        }
    }
    set limit [expr {max($widest, 1.4 * sqrt($area))}]
    set count [expr {$first + int(ceil($total / $limit)) + 1}]

    set row $first
    set width 0.0
    foreach name $free {
        set w [lindex [footprint [dict get $tiles $name]] 0]
        if {$width > 0 && $width + $w > $limit} {
            incr row
            set width 0.0
        }
        dict set rows $name $row
        dict set flips $name 0
        set width [expr {$width + $w}]
    }

    expr {srand(1)}
    set cost [expr {[spread $names $tiles $rows $flips] + 100.0 * [overflow $names $tiles $rows $limit]}]
    set steps [expr {[llength $free] ? 40000 : 0}]
    for {set step 0} {$step < $steps} {incr step} {
        set heat [expr {20.0 * pow(0.0005, double($step) / $steps)}]
        set trial $rows
        set trial_flips $flips
        set name [lindex $free [expr {int(rand() * [llength $free])}]]
        set move [expr {rand()}]
        if {$move < 0.4} {
            dict set trial $name [expr {$first + int(rand() * ($count - $first))}]
        } elseif {$move < 0.8} {
            set other [lindex $free [expr {int(rand() * [llength $free])}]]
            dict set trial $name [dict get $rows $other]
            dict set trial $other [dict get $rows $name]
        } else {
            dict set trial_flips $name [expr {1 - [dict get $flips $name]}]
        }
        set next [expr {[spread $names $tiles $trial $trial_flips] + 100.0 * [overflow $names $tiles $trial $limit]}]
        if {$next <= $cost || rand() < exp(($cost - $next) / $heat)} {
            set rows $trial
            set flips $trial_flips
            set cost $next
        }
    }

    # drop empty rows
    set used [lsort -integer -unique [dict values $rows]]
    set packed [dict create]
    foreach name $names {
        dict set packed $name [lsearch $used [dict get $rows $name]]
    }
    return [list $packed $flips]
}

# tile turned upside down
proc layout::mirrored {tile} {
    lassign [dict get $tile extent] x0 y0 x1 y1
    dict set tile extent [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
    set pins {}
    foreach pin [dict get $tile pins] {
        lappend pins [mirrored_pin $pin]
    }
    dict set tile pins $pins
    return $tile
}

proc layout::mirrored_pin {pin} {
    lassign [dict get $pin box] x0 y0 x1 y1
    dict set pin box [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
    dict set pin side [expr {[dict get $pin side] eq "up" ? "down" : "up"}]
    return $pin
}

# Parallel resistor arrays of many segments are cut into tiles of at most
# this many, which rows can take apart.
proc layout::units {devices} {
    variable array_most
    set units [dict create]
    dict for {name device} $devices {
        set count [expr {[dict exists $device segments] ? [dict get $device segments] : 1}]
        if {[dict get $device kind] ne "res_high_po" ||
            [dict get $device arrangement] ne "parallel" || $count <= $array_most} {
            dict set units $name $device
            continue
        }
        set parts [expr {int(ceil($count / double($array_most)))}]
        for {set part 0} {$part < $parts} {incr part} {
            set share [expr {($count * ($part + 1)) / $parts - ($count * $part) / $parts}]
            dict set units $name.[expr {$part + 1}] [dict replace $device segments $share]
        }
    }
    return $units
}

# Within a row, tiles are ordered by the mean x of the straps they join in
# other rows, a few sweeps, so that connected tiles stand over each other.
# Rows of the floorplan keep its order.
proc layout::row_positions {order tiles} {
    set centres [dict create]
    foreach row $order {
        set x 0.0
        foreach name $row {
            set w [lindex [footprint [dict get $tiles $name]] 0]
            dict set centres $name [expr {$x + $w / 2.0}]
            set x [expr {$x + $w}]
        }
    }
    return $centres
}

proc layout::order_rows {names tiles rows} {
    variable floorplan
    set fixed {}
    foreach list $floorplan {
        foreach {name -} $list {
            if {$name in $names} {
                lappend fixed $name
            }
        }
    }
    set names [concat $fixed [lmap name $names {
        if {$name in $fixed} continue
        set name
    }]]
    set count [expr {[tcl::mathfunc::max {*}[dict values $rows]] + 1}]
    set order {}
    for {set row 0} {$row < $count} {incr row} {
        set list {}
        foreach name $names {
            if {[dict get $rows $name] == $row} {
                lappend list $name
            }
        }
        lappend order $list
    }
    set weights [dict create]
    foreach name $names {
        foreach pin [dict get $tiles $name pins] {
            set weight [expr {1.0 + [dict get $pin current] * [llength [dict get $pin slots]]}]
            dict lappend weights [dict get $pin net] [list $name $weight]
        }
    }
    for {set sweep 0} {$sweep < 6} {incr sweep} {
        set centres [row_positions $order $tiles]
        set next {}
        foreach list $order {
            set held 0
            foreach name $list {
                if {$name in $fixed} {
                    set held 1
                }
            }
            if {$held} {
                lappend next $list
                continue
            }
            set keyed {}
            foreach name $list {
                set sum 0.0
                set mass 0.0
                foreach pin [dict get $tiles $name pins] {
                    foreach use [dict get $weights [dict get $pin net]] {
                        lassign $use other weight
                        if {[dict get $rows $other] != [dict get $rows $name]} {
                            set sum [expr {$sum + $weight * [dict get $centres $other]}]
                            set mass [expr {$mass + $weight}]
                        }
                    }
                }
                set key [expr {$mass > 0 ? $sum / $mass : [dict get $centres $name]}]
                lappend keyed [list $key $name]
            }
            set sorted {}
            foreach item [lsort -real -index 0 $keyed] {
                lappend sorted [lindex $item 1]
            }
            lappend next $sorted
        }
        set order $next
    }
    return $order
}

# ROUTING
# Each channel holds met4 tracks: nets reached only from the row below lie
# lowest, nets reached only from the row above highest. Of the nets reached
# from both sides, the one with the most current gets one track in the
# middle; the others get a lower track for the row below and an upper one
# for the row above, nested around it, so no drop crosses a track that
# drops of another net end on. Vertical met3 drops join each strap to its
# track. A net in more than one channel gets a met3 spine left of the
# tiles that joins all its tracks; the split tracks of any other net are
# joined by a met3 bridge. Vias are cut only where met3 of a net meets its
# own strap or track, so no two nets can touch.

# Width of a track for its current, and at least as wide as the deepest
# via3 that a drop into it needs (given as a dict of depths).
proc layout::track_width {current {depths {}}} {
    variable trunk_least
    set width [expr {max($trunk_least, [width_for m4 $current])}]
    foreach depth [dict values $depths] {
        set width [expr {max($width, $depth)}]
    }
    return [grid [expr {$width + 0.004}]]
}

proc layout::channels {pins} {
    set depths [dict create]
    set reach [dict create]
    set total [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set current [expr {[dict get $pin current] * [llength [dict get $pin slots]]}]
        if {[dict exists $total $net]} {
            set current_total [expr {[dict get $total $net] + $current}]
        } else {
            set current_total $current
        }
        dict set total $net $current_total
        set key [list [dict get $pin channel] $net]
        if {![dict exists $reach $key]} {
            dict set reach $key {below 0.0 above 0.0 from_below 0 from_above 0}
        }
        set part [expr {[dict get $pin side] eq "up" ? "below" : "above"}]
        dict set reach $key $part [expr {[dict get $reach $key $part] + $current}]
        dict set reach $key from_$part 1
        set depth [via_length via3 [dict get $pin width] [dict get $pin current]]
        set deep [list {*}$key $part]
        if {![dict exists $depths $deep] || [dict get $depths $deep] < $depth} {
            dict set depths $deep $depth
        }
    }

    set plan [dict create]
    set groups [dict create]
    dict for {key use} $reach {
        lassign $key channel net
        set half [expr {[dict get $total $net] / 2.0}]
        set below [expr {min($half, [dict get $use below])}]
        set above [expr {min($half, [dict get $use above])}]
        if {![dict get $use from_above]} {
            dict lappend groups $channel [list 0 $net $below]
        } elseif {![dict get $use from_below]} {
            dict lappend groups $channel [list 4 $net $above]
        } else {
            dict lappend groups $channel [list 2 $net [expr {min($half, $below + $above)}] $below $above]
        }
    }
    dict for {channel list} $groups {
        set tracks {}
        set at_least {}
        dict for {key depth} $depths {
            lassign $key at net part
            if {$at == $channel} {
                dict set at_least $net $part $depth
            }
        }
        foreach rank {0 2 4} {
            set members [lsort -index 1 [lsearch -all -inline -index 0 $list $rank]]
            if {$rank != 2} {
                foreach member $members {
                    lassign $member - net current
                    lappend tracks [list $net all [track_width $current [dict get $at_least $net]] $current]
                }
                continue
            }
            set members [lsort -real -decreasing -index 2 $members]
            set lower {}
            set upper {}
            foreach member [lrange $members 1 end] {
                lassign $member - net - below above
                set need [dict get $at_least $net]
                set lower [linsert $lower 0 [list $net lower [track_width $below [dict filter $need key below]] $below]]
                lappend upper [list $net upper [track_width $above [dict filter $need key above]] $above]
            }
            lappend tracks {*}$lower
            if {[llength $members]} {
                lassign [lindex $members 0] - net current
                lappend tracks [list $net all [track_width $current [dict get $at_least $net]] $current]
            }
            lappend tracks {*}$upper
        }
        dict set plan $channel $tracks
    }
    return [list $plan $total]
}

proc layout::channel_height {list} {
    variable space_m4
    set height 0.6
    foreach track $list {
        set height [expr {$height + [lindex $track 2] + $space_m4 + 0.05}]
    }
    return $height
}

# free met3 column nearest the first candidate
proc layout::free_column {m3 net width y0 y1 candidates} {
    variable space_m3
    foreach centre $candidates {
        set x0 [grid [expr {$centre - $width / 2.0}]]
        set box [list $x0 $y0 [expr {$x0 + $width}] $y1]
        if {[blocked $m3 $net $box $space_m3] eq ""} {
            return $box
        }
    }
    return ""
}

proc layout::route {pins plan total layout_left layout_right} {
    variable space_m3
    variable space_m4
    variable search_step

    # x span of the straps behind each track
    set span [dict create]
    foreach pin $pins {
        set channel [dict get $pin channel]
        set net [dict get $pin net]
        set part [track_part $plan $channel $net [dict get $pin side]]
        set key [list $channel $net $part]
        lassign [dict get $pin box] x0 - x1
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] a b
            set x0 [expr {min($a, $x0)}]
            set x1 [expr {max($b, $x1)}]
        }
        dict set span $key [list $x0 $x1]
    }

    # spines
    set channels_of [dict create]
    dict for {channel list} [dict get $plan tracks] {
        foreach track $list {
            set net [lindex $track 0]
            if {![dict exists $channels_of $net] ||
                [lsearch [dict get $channels_of $net] $channel] < 0} {
                dict lappend channels_of $net $channel
            }
        }
    }
    set spines [dict create]
    set cursor [expr {$layout_left - 0.6}]
    foreach net [lsort [dict keys $channels_of]] {
        set list [lsort -integer [dict get $channels_of $net]]
        if {[llength $list] < 2} {
            continue
        }
        set below 0.0
        set cut 0.0
        set net_total [dict get $total $net]
        foreach channel [lrange $list 0 end-1] {
            foreach track [dict get $plan tracks $channel] {
                if {[lindex $track 0] eq $net} {
                    set below [expr {$below + [lindex $track 3]}]
                }
            }
            set cut [expr {max($cut, min($below, $net_total - $below))}]
        }
        set width [expr {max(0.4, [width_for m3 $cut])}]
        foreach channel $list {
            foreach track [dict get $plan tracks $channel] {
                lassign $track name - height current
                if {$name eq $net} {
                    set width [expr {max($width, [via_length via3 $height [expr {min($cut, $current)}]])}]
                }
            }
        }
        set width [grid [expr {$width + 0.004}]]
        dict set spines $net [list [expr {$cursor - $width}] $cursor $cut]
        set cursor [expr {$cursor - $width - $space_m3 - 0.1}]
    }

    # tracks
    set tracks [dict create]
    set carried [dict create]
    dict for {channel list} [dict get $plan tracks] {
        set y [expr {[dict get $plan bottom $channel] + 0.3}]
        foreach track $list {
            lassign $track net part width current
            set key [list $channel $net $part]
            if {[dict exists $span $key]} {
                lassign [dict get $span $key] x0 x1
            } else {
                lassign [dict get $span [list $channel $net all]] x0 x1
            }
            if {[dict exists $spines $net]} {
                set x0 [lindex [dict get $spines $net] 0]
            }
            if {$x1 - $x0 < 1.0} {
                set x1 [expr {$x0 + 1.0}]
            }
            dict set tracks $key [list $x0 $y $x1 [expr {$y + $width}]]
            dict set carried $key $current
            set y [expr {$y + $width + $space_m4 + 0.05}]
        }
    }

    set m3 {}
    set cuts {}
    dict for {net spine} $spines {
        lassign $spine sx0 sx1 cut
        set low {}
        set high {}
        dict for {key box} $tracks {
            if {[lindex $key 1] ne $net} {
                continue
            }
            lassign $box - ty0 - ty1
            set low [expr {$low eq "" ? $ty0 : min($low, $ty0)}]
            set high [expr {$high eq "" ? $ty1 : max($high, $ty1)}]
            lappend cuts [list via3 $sx0 $ty0 $sx1 $ty1 [expr {min($cut, [dict get $carried $key])}]]
        }
        lappend m3 [list $net [list $sx0 $low $sx1 $high]]
    }

    # drops, largest current first
    set queue {}
    foreach pin $pins {
        lappend queue [list [dict get $pin current] $pin]
    }
    foreach item [lsort -real -decreasing -index 0 $queue] {
        set pin [lindex $item 1]
        set net [dict get $pin net]
        set channel [dict get $pin channel]
        set width [dict get $pin width]
        set share [dict get $pin current]
        lassign [dict get $pin box] bx0 by0 bx1 by1
        set part [track_part $plan $channel $net [dict get $pin side]]
        lassign [dict get $tracks [list $channel $net $part]] tx0 ty0 tx1 ty1
        set width [expr {max($width, [via_length via3 [expr {$ty1 - $ty0}] $share])}]
        set depth [expr {min($ty1 - $ty0, max(0.4, [via_length via3 $width $share]))}]
        set lo [expr {min(max($by0, $ty0), $ty1 - $depth)}]
        set hi [expr {$lo + $depth}]
        set y0 [expr {min($by0, $lo)}]
        set y1 [expr {max($by1, $hi)}]
        if {$y1 - $y0 < 0.7} {
            set y1 [expr {$y0 + 0.7}]
        }
        set least [expr {$bx0 + $width / 2.0}]
        set most [expr {$bx1 - $width / 2.0}]
        if {$most < $least} {
            error "strap of $net at $bx0 $by0 is narrower than its drop"
        }
        foreach slot [dict get $pin slots] {
            set candidates {}
            set reach [expr {int(($most - $least) / $search_step) + 2}]
            for {set step 0} {$step <= 2 * $reach} {incr step} {
                set centre [expr {$slot + ($step + 1) / 2 * $search_step * ($step % 2 ? 1 : -1)}]
                if {$centre >= $least - 1e-6 && $centre <= $most + 1e-6} {
                    lappend candidates $centre
                }
            }
            set found [free_column $m3 $net $width $y0 $y1 $candidates]
            if {$found eq ""} {
                set against {}
                foreach centre $candidates {
                    set x0 [grid [expr {$centre - $width / 2.0}]]
                    lappend against [blocked $m3 $net [list $x0 $y0 [expr {$x0 + $width}] $y1] $space_m3]
                }
                error "no free column for a drop of $net at $bx0 $by0 (blocked by [lsort -unique $against])"
            }
            lappend m3 [list $net $found]
            lassign $found x0 - x1
            lappend cuts [list via2 $x0 $by0 $x1 $by1 $share]
            lappend cuts [list via3 $x0 $lo $x1 $hi $share]
        }
    }

    # bridges between split tracks of a net with no spine
    dict for {key lower} $tracks {
        lassign $key channel net part
        if {$part ne "lower" || [dict exists $spines $net]} {
            continue
        }
        set upper_key [list $channel $net upper]
        set upper [dict get $tracks $upper_key]
        set current [expr {min([dict get $carried $key], [dict get $carried $upper_key])}]
        lassign $lower lx0 ly0 lx1 ly1
        lassign $upper ux0 uy0 ux1 uy1
        set width [expr {max(0.4, [width_for m3 $current])}]
        foreach height [list [expr {$ly1 - $ly0}] [expr {$uy1 - $uy0}]] {
            set width [expr {max($width, [via_length via3 $height $current])}]
        }
        set width [grid [expr {$width + 0.004}]]
        set start [expr {max($lx0, $ux0) + $width / 2.0}]
        set candidates {}
        for {set x $start} {$x < $layout_right + $width + 1.0} {set x [expr {$x + 0.5}]} {
            lappend candidates $x
        }
        set found [free_column $m3 $net $width $ly0 $uy1 $candidates]
        if {$found eq ""} {
            error "no free column for the bridge of $net in channel $channel"
        }
        lappend m3 [list $net $found]
        lassign $found x0 - x1
        foreach part_key [list $key $upper_key] {
            lassign [dict get $tracks $part_key] tx0 ty0 tx1 ty1
            set box [list [expr {min($tx0, $x0)}] $ty0 [expr {max($tx1, $x1)}] $ty1]
            dict set tracks $part_key $box
            lappend cuts [list via3 $x0 $ty0 $x1 $ty1 $current]
        }
    }

    dict for {key box} $tracks {
        rect m4 {*}$box
    }
    foreach shape $m3 {
        rect m3 {*}[lindex $shape 1]
    }
    foreach cut $cuts {
        via {*}$cut
    }
    return $tracks
}

# track that a strap joins
proc layout::track_part {plan channel net side} {
    foreach track [dict get $plan tracks $channel] {
        lassign $track name part
        if {$name ne $net} {
            continue
        }
        if {$part eq "all" || ($part eq "lower" && $side eq "up") ||
            ($part eq "upper" && $side eq "down")} {
            return $part
        }
    }
    error "no track of $net in channel $channel for a strap facing $side"
}

proc layout::csc_driver {sizes} {
    variable floorplan
    variable signal_nets
    variable driver_floorplan
    variable driver_signal_nets
    set floorplan $driver_floorplan
    set signal_nets $driver_signal_nets
    assemble $sizes
}

# ASSEMBLY
# Tiles of every device, placed in rows by the floorplan in force and the
# annealing, then routed in the channels; each port is labelled on a track.
proc layout::assemble {sizes} {
    variable origin
    variable flip
    variable dry
    variable extent

    set devices [units [dict get $sizes devices]]
    set names [dict keys $devices]

    set tiles [dict create]
    foreach name $names {
        set origin {0 0}
        set dry 1
        set extent {}
        set tile [tile [dict get $devices $name]]
        dict set tile extent $extent
        dict set tiles $name $tile
    }
    lassign [assign_rows $names $tiles] rows flips
    foreach name $names {
        if {[dict get $flips $name]} {
            dict set tiles $name [mirrored [dict get $tiles $name]]
        }
    }
    set count [expr {[tcl::mathfunc::max {*}[dict values $rows]] + 1}]
    set order [order_rows $names $tiles $rows]

    # channel contents, which fix the channel heights
    set relative {}
    foreach name $names {
        foreach pin [dict get $tiles $name pins] {
            set row [dict get $rows $name]
            dict set pin channel [expr {[dict get $pin side] eq "up" ? $row + 1 : $row}]
            lappend relative $pin
        }
    }
    lassign [channels $relative] tracks total
    set plan [dict create tracks $tracks]

    # rows and channels, bottom up
    set y 0.0
    set pins {}
    set dry 0
    for {set row 0} {$row <= $count} {incr row} {
        set list {}
        if {[dict exists $tracks $row]} {
            set list [dict get $tracks $row]
        }
        dict set plan bottom $row $y
        set y [expr {$y + [channel_height $list]}]
        if {$row == $count} {
            break
        }
        set x 0.0
        set top $y
        foreach name [lindex $order $row] {
            set tile [dict get $tiles $name]
            set halo [dict get $tile halo]
            lassign [dict get $tile extent] x0 y0 x1 y1
            set dx [grid [expr {$x + $halo - $x0}]]
            set dy [grid [expr {$y + $halo - $y0}]]
            set origin [list $dx $dy]
            set flip [dict get $flips $name]
            set painted [tile [dict get $devices $name]]
            set flip 0
            foreach pin [dict get $painted pins] {
                if {[dict get $flips $name]} {
                    set pin [mirrored_pin $pin]
                }
                set pin [shifted $pin $dx $dy]
                dict set pin channel [expr {[dict get $pin side] eq "up" ? $row + 1 : $row}]
                lappend pins $pin
            }
            set x [expr {$x + $x1 - $x0 + 2 * $halo}]
            set top [expr {max($top, $y + $y1 - $y0 + 2 * $halo)}]
        }
        set y $top
    }

    set right 0.0
    foreach pin $pins {
        set right [expr {max($right, [lindex [dict get $pin box] 2])}]
    }
    set origin {0 0}
    set placed [route $pins $plan $total 0.0 $right]

    set index 0
    foreach port [dict get $sizes ports] {
        incr index
        # on the widest track of the net, where its current gathers
        set found {}
        set widest 0.0
        dict for {key box} $placed {
            lassign $box - y0 - y1
            if {[lindex $key 1] eq $port && $y1 - $y0 > $widest} {
                set found $box
                set widest [expr {$y1 - $y0}]
            }
        }
        if {$found eq ""} {
            # a port that no device uses yet gets a pad of its own
            set found [list [expr {4.0 * $index}] -3.0 [expr {4.0 * $index + 2.0}] -1.0]
            rect m4 {*}$found
        }
        lassign $found x0 y0 x1 y1
        set mid [expr {($x0 + $x1) / 2.0}]
        set half [expr {min(1.0, ($x1 - $x0) / 2.0)}]
        label_port $port m4 [expr {$mid - $half}] $y0 [expr {$mid + $half}] $y1 $index
    }
}
