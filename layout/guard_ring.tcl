namespace eval layout {
    variable ring_width 0.5
    variable tap_layers {p {psd psc} n {nsd nsc}}

    # TAP CONTACTS
    # The resistance extraction makes a node of every contact cut, and ties
    # each finger's body to the nearest tap cuts. A transistor ring has a
    # short row of tap_cuts cuts at every tap_pitch, with an mcon row over
    # it; a resistor ring has one cut at every resistor_pitch.
    variable tap_pitch 5.0
    variable tap_cuts 1
    variable resistor_pitch 5.0
}

# sites along a side at no more than the pitch, none at the ends
proc layout::sites {start end pitch} {
    set count [expr {max(1, int(ceil(($end - $start) / $pitch - 1e-6)))}]
    set step [expr {($end - $start) / $count}]
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [grid [expr {$start + ($i + 0.5) * $step}]]
    }
    return $list
}

# contact region of the given length along x or y, centred at x y
proc layout::contact_row {layer along x y length} {
    set a [expr {$length / 2.0}]
    set b 0.085
    if {$along eq "y"} {
        lassign [list $a $b] b a
    }
    rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# GUARD RING
# Tap diffusion and li all round; a transistor ring (metal 1) also has
# met1 all round. Returns the outer box.
proc layout::guard_ring {kind x0 y0 x1 y1 {metal 0}} {
    variable ring_width
    variable tap_layers
    variable tap_pitch
    variable tap_cuts
    variable resistor_pitch
    lassign [dict get $tap_layers $kind] diffusion contact
    set w $ring_width
    set half [expr {$w / 2.0}]
    set ox0 [expr {$x0 - $w}]
    set oy0 [expr {$y0 - $w}]
    set ox1 [expr {$x1 + $w}]
    set oy1 [expr {$y1 + $w}]
    foreach box [list [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
                     [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]] {
        rect $diffusion {*}$box
        rect li {*}$box
        if {$metal} {
            rect m1 {*}$box
        }
    }

    if {$metal} {
        set pitch $tap_pitch
        set length [expr {0.17 + ($tap_cuts - 1) * 0.34}]
    } else {
        set pitch $resistor_pitch
        set length 0.17
    }
    foreach side [list [list x $x0 $x1 [expr {$y0 - $half}]] [list x $x0 $x1 [expr {$y1 + $half}]] \
                      [list y $y0 $y1 [expr {$x0 - $half}]] [list y $y0 $y1 [expr {$x1 + $half}]]] {
        lassign $side along start end across
        set room [expr {$end - $start - 0.2}]
        set size [expr {min($length, 0.17 + floor(($room - 0.17) / 0.34 + 1e-6) * 0.34)}]
        foreach place [sites $start $end $pitch] {
            set centre [expr {$along eq "x" ? [list $place $across] : [list $across $place]}]
            contact_row $contact $along {*}$centre $size
            if {$metal} {
                contact_row mcon $along {*}$centre $size
            }
        }
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}

# RING PIN
# A met2 strap over the bottom side of the ring, with a via1 at each tap
# site. A resistor ring's li meets met1 only in pads under these vias.
proc layout::ring_pin {net inner {metal 0}} {
    variable ring_width
    variable tap_pitch
    variable resistor_pitch
    lassign $inner x0 y0 x1 y1
    set pin [list $x0 [expr {$y0 - $ring_width}] $x1 $y0]
    set half [expr {$ring_width / 2.0}]
    set y [expr {$y0 - $half}]
    rect m2 {*}$pin
    foreach x [sites $x0 $x1 [expr {$metal ? $tap_pitch : $resistor_pitch}]] {
        set pad [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        if {!$metal} {
            rect m1 {*}$pad
            contact_row mcon x $x $y 0.17
        }
        via via1 {*}$pad
    }
    return [pin $net down {*}$pin 0 1]
}
