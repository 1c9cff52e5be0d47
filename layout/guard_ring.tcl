namespace eval layout {
    variable ring_width 0.5
    variable tap_layers {p {psd psc} n {nsd nsc}}
}

# RING SEGMENT
proc layout::ring_segment {kind x0 y0 x1 y1} {
    variable tap_layers
    lassign [dict get $tap_layers $kind] diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set mid [expr {($y0 + $y1) / 2.0}]
        set box [list $x0 [expr {$mid - 0.085}] $x1 [expr {$mid + 0.085}]]
    } else {
        set mid [expr {($x0 + $x1) / 2.0}]
        set box [list [expr {$mid - 0.085}] $y0 [expr {$mid + 0.085}] $y1]
    }
    rect $contact {*}$box
    rect mcon {*}$box
}

# RING CORNER
proc layout::ring_corner {kind x0 y0 x1 y1} {
    variable tap_layers
    rect [lindex [dict get $tap_layers $kind] 0] $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
}

# GUARD RING
# Returns the outer box.
proc layout::guard_ring {kind x0 y0 x1 y1} {
    variable ring_width
    set w $ring_width
    set ox0 [expr {$x0 - $w}]
    set oy0 [expr {$y0 - $w}]
    set ox1 [expr {$x1 + $w}]
    set oy1 [expr {$y1 + $w}]
    ring_corner $kind $ox0 $oy0 $x0 $y0
    ring_corner $kind $x1 $oy0 $ox1 $y0
    ring_corner $kind $ox0 $y1 $x0 $oy1
    ring_corner $kind $x1 $y1 $ox1 $oy1
    ring_segment $kind $x0 $oy0 $x1 $y0
    ring_segment $kind $x0 $y1 $x1 $oy1
    ring_segment $kind $ox0 $y0 $x0 $y1
    ring_segment $kind $x1 $y0 $ox1 $y1
    return [list $ox0 $oy0 $ox1 $oy1]
}
