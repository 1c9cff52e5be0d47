namespace eval layout {
    variable ring_width 0.5
    variable tap_layers {p {psd psc} n {nsd nsc}}

    # TAP CUT PITCH
    # The resistance extraction makes a node of every contact cut and ties
    # each finger's body to the tap cuts above and below it, through 585 ohm
    # a cut. Continuous contact rows made most of the extracted resistor
    # pieces and most of the prbs bench's time. Single cuts at these pitches
    # trade that time against body bias and bandwidth, as measured in the
    # note Driver benches, Extraction size.
    variable well_pitch 1.0       ;# p-well ring of an isolated nfet
    variable substrate_pitch 2.0  ;# nfet ring on the substrate, n-well ring
    variable resistor_pitch 5.0   ;# resistor ring, li only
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

# one contact cut centred at x y
proc layout::cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# GUARD RING
# Tap diffusion and li all round, with single tap cuts at the pitch. With
# metal, met1 also runs all round and takes an mcon over each tap cut.
# Returns the outer box.
proc layout::guard_ring {kind x0 y0 x1 y1 pitch metal} {
    variable ring_width
    variable tap_layers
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

    set places {}
    foreach x [sites $x0 $x1 $pitch] {
        lappend places [list $x [expr {$y0 - $half}]] [list $x [expr {$y1 + $half}]]
    }
    foreach y [sites $y0 $y1 $pitch] {
        lappend places [list [expr {$x0 - $half}] $y] [list [expr {$x1 + $half}] $y]
    }
    foreach place $places {
        cut $contact {*}$place
        if {$metal} {
            cut mcon {*}$place
        }
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}

# RING PIN
# A met2 strap over the bottom side of the ring, with a via1 over each tap
# cut. A ring without metal gets a met1 pad and an mcon under each via.
proc layout::ring_pin {net inner pitch metal} {
    variable ring_width
    lassign $inner x0 y0 x1 y1
    set pin [list $x0 [expr {$y0 - $ring_width}] $x1 $y0]
    set half [expr {$ring_width / 2.0}]
    set y [expr {$y0 - $half}]
    rect m2 {*}$pin
    foreach x [sites $x0 $x1 $pitch] {
        set pad [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        if {!$metal} {
            rect m1 {*}$pad
            cut mcon $x $y
        }
        via via1 {*}$pad
    }
    return [pin $net down {*}$pin 0 1]
}
