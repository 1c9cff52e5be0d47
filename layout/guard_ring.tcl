namespace eval layout {
    variable ring_width 0.5
    variable tap_layers {p {psd psc} n {nsd nsc}}

    # A ring carries only body current, so its contacts stand apart. Each
    # cut is its own node in the resistance extraction, and a continuous
    # row of them made most of the net's resistor pieces.
    variable tap_pitch 5.0
}

# contact sites along a side, evenly spread, none at the ends
proc layout::tap_sites {start end} {
    variable tap_pitch
    set count [expr {max(1, int(ceil(($end - $start) / $tap_pitch - 1e-6)))}]
    set step [expr {($end - $start) / $count}]
    set sites {}
    for {set i 0} {$i < $count} {incr i} {
        lappend sites [grid [expr {$start + ($i + 0.5) * $step}]]
    }
    return $sites
}

# one contact cut centred at x y
proc layout::tap_contact {kind x y} {
    variable tap_layers
    set contact [lindex [dict get $tap_layers $kind] 1]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# GUARD RING
# Tap diffusion and li all round, with single contacts on each side.
# Returns the outer box.
proc layout::guard_ring {kind x0 y0 x1 y1} {
    variable ring_width
    variable tap_layers
    set w $ring_width
    set ox0 [expr {$x0 - $w}]
    set oy0 [expr {$y0 - $w}]
    set ox1 [expr {$x1 + $w}]
    set oy1 [expr {$y1 + $w}]
    set diffusion [lindex [dict get $tap_layers $kind] 0]
    foreach box [list [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
                     [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]] {
        rect $diffusion {*}$box
        rect li {*}$box
    }
    set half [expr {$w / 2.0}]
    foreach x [tap_sites $x0 $x1] {
        tap_contact $kind $x [expr {$y0 - $half}]
        tap_contact $kind $x [expr {$y1 + $half}]
    }
    foreach y [tap_sites $y0 $y1] {
        tap_contact $kind [expr {$x0 - $half}] $y
        tap_contact $kind [expr {$x1 + $half}] $y
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}
