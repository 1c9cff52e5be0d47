namespace eval layout {
    variable origin {0 0}
    variable flip 0
    variable dry 0
    variable extent {}

    # CURRENT DENSITY
    # The installed kit carries no electromigration table. These DC limits
    # are our assumption (mA per um of width, mA per via cut); met3 and met4
    # are taken at twice met1 for their greater thickness.
    variable jmetal {li 0.1 m1 1.0 m2 1.0 m3 2.0 m4 2.0}
    variable jcut {mcon 0.1 via1 0.15 via2 0.2 via3 0.2}

    # cut size and pitch as the GDS writer draws them
    variable cut {mcon {0.17 0.36} via1 {0.15 0.32} via2 {0.2 0.4} via3 {0.2 0.4}}

    # inset of a via region inside the metals above and below it
    variable inset {mcon 0.03 via1 0.03 via2 0.05 via3 0.04}
    variable minvia {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    variable levels {li m1 m2 m3 m4}
    variable vias {mcon via1 via2 via3}
}

proc layout::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paints in the current cell at the current origin, mirrored in y when flip
# is set. In a dry run nothing is painted and only the extent is kept, so a
# tile can be measured first.
proc layout::rect {layer x0 y0 x1 y1} {
    variable origin
    variable flip
    variable dry
    variable extent
    lassign $origin ox oy
    if {$flip} {
        set y0 [expr {-$y0}]
        set y1 [expr {-$y1}]
    }
    set ax0 [grid [expr {min($x0, $x1) + $ox}]]
    set ay0 [grid [expr {min($y0, $y1) + $oy}]]
    set ax1 [grid [expr {max($x0, $x1) + $ox}]]
    set ay1 [grid [expr {max($y0, $y1) + $oy}]]
    if {$ax1 <= $ax0 || $ay1 <= $ay0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    if {$extent eq ""} {
        set extent [list $ax0 $ay0 $ax1 $ay1]
    } else {
        lassign $extent ex0 ey0 ex1 ey1
        set extent [list [expr {min($ex0, $ax0)}] [expr {min($ey0, $ay0)}] \
                        [expr {max($ex1, $ax1)}] [expr {max($ey1, $ay1)}]]
    }
    if {$dry} {
        return
    }
    box values ${ax0}um ${ay0}um ${ax1}um ${ay1}um
    paint $layer
}

proc layout::label_port {name layer x0 y0 x1 y1 index} {
    variable origin
    lassign $origin ox oy
    box values [grid [expr {$x0 + $ox}]]um [grid [expr {$y0 + $oy}]]um \
        [grid [expr {$x1 + $ox}]]um [grid [expr {$y1 + $oy}]]um
    label $name c $layer
    port make $index
}

proc layout::width_for {layer current} {
    variable jmetal
    return [expr {$current / [dict get $jmetal $layer]}]
}

# cuts in a via region
proc layout::cuts_in {via width height} {
    variable cut
    variable minvia
    lassign [dict get $cut $via] size pitch
    set border [expr {([dict get $minvia $via] - $size) / 2.0}]
    set nx [expr {int(($width - 2 * $border - $size) / $pitch + 1e-6) + 1}]
    set ny [expr {int(($height - 2 * $border - $size) / $pitch + 1e-6) + 1}]
    return [expr {max($nx, 1) * max($ny, 1)}]
}

# One via region between two metals, inset from the overlap it is given
# (by the default inset, or by the given insets across x and y). Fails when
# the overlap cannot hold the cuts that the current needs.
proc layout::via {via x0 y0 x1 y1 {current 0} {insets {}}} {
    variable inset
    variable minvia
    variable jcut
    if {$insets eq ""} {
        set insets [list [dict get $inset $via] [dict get $inset $via]]
    }
    lassign $insets mx my
    set vx0 [expr {$x0 + $mx}]
    set vy0 [expr {$y0 + $my}]
    set vx1 [expr {$x1 - $mx}]
    set vy1 [expr {$y1 - $my}]
    set least [dict get $minvia $via]
    if {$vx1 - $vx0 < $least - 1e-6 || $vy1 - $vy0 < $least - 1e-6} {
        error "$via region too small at $x0 $y0 $x1 $y1"
    }
    set need [expr {int(ceil($current / [dict get $jcut $via]))}]
    set have [cuts_in $via [expr {$vx1 - $vx0}] [expr {$vy1 - $vy0}]]
    if {$have < $need} {
        error "$via at $x0 $y0 holds $have cuts, $current mA needs $need"
    }
    rect $via $vx0 $vy0 $vx1 $vy1
}

# VIA STACK
# Metal on every level from the lower to the upper one over the given
# rectangle, with a via region on each step sized for the current.
proc layout::via_stack {from to x0 y0 x1 y1 {current 0}} {
    variable levels
    variable vias
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low < 0 || $high <= $low} {
        error "bad via stack $from to $to"
    }
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $levels $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        via [lindex $vias $level] $x0 $y0 $x1 $y1 $current
    }
}

# Length of a via region, with its insets, that holds the cuts for the
# current when the metal across it is the given width.
proc layout::via_length {via across current} {
    variable cut
    variable inset
    variable minvia
    variable jcut
    lassign [dict get $cut $via] size pitch
    set margin [dict get $inset $via]
    set border [expr {([dict get $minvia $via] - $size) / 2.0}]
    set room [expr {$across - 2 * $margin - 2 * $border - $size}]
    if {$room < -1e-6} {
        error "$via does not fit across $across um"
    }
    set columns [expr {int($room / $pitch + 1e-6) + 1}]
    set need [expr {max(1, int(ceil($current / [dict get $jcut $via])))}]
    set rows [expr {int(ceil($need / double($columns)))}]
    set length [expr {2 * $border + $size + ($rows - 1) * $pitch}]
    return [grid [expr {max($length, [dict get $minvia $via]) + 2 * $margin + 0.004}]]
}
