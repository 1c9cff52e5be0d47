namespace eval layout {
    # diffusion between two gates, and the contact strip centred in it
    variable sd 0.33
    variable contact_gap 0.08
    variable strip_m1 0.26
    variable poly_overhang 0.13

    # gate bar above the diffusion, and its contact strip
    variable bar_gap 0.15
    variable bar_height 0.33
    variable pc_gap 0.23
    variable diff_space 0.27

    # diffusion and its contact, set by the tile for an nfet or a pfet
    variable diffusion ndiff
    variable diff_contact ndc
}

# S/D strip at x, met1 from y0 to y1
proc layout::sd_strip {x width {y0 0} {y1 {}}} {
    variable sd
    variable contact_gap
    variable strip_m1
    variable diff_contact
    if {$y1 eq ""} {
        set y1 $width
    }
    set cx0 [expr {$x + $contact_gap}]
    set cx1 [expr {$x + $sd - $contact_gap}]
    set mid [expr {$x + $sd / 2.0}]
    rect li $cx0 -0.02 $cx1 [expr {$width + 0.02}]
    rect m1 [expr {$mid - $strip_m1 / 2.0}] [expr {min(0.0, $y0)}] \
        [expr {$mid + $strip_m1 / 2.0}] [expr {max($width, $y1)}]
    rect $diff_contact $cx0 0.06 $cx1 [expr {$width - 0.06}]
    rect mcon $cx0 0.06 $cx1 [expr {$width - 0.06}]
}

proc layout::sd_centre {index length} {
    variable sd
    return [expr {$index * ($sd + $length) + $sd / 2.0}]
}

proc layout::row_width {length fingers} {
    variable sd
    return [expr {($fingers + 1) * $sd + $fingers * $length}]
}

# FINGER
# One gate of width w and length l whose left edge is at x, with the S/D
# diffusion to its right. The poly runs up to the gate bar.
proc layout::finger {x width length} {
    variable sd
    variable poly_overhang
    variable bar_gap
    variable diffusion
    rect $diffusion $x 0 [expr {$x + $length + $sd}] $width
    rect poly $x -$poly_overhang [expr {$x + $length}] [expr {$width + $bar_gap}]
}

# Diffusion and gate fingers of a row, from x 0
proc layout::finger_row {width length fingers} {
    variable sd
    variable diffusion
    rect $diffusion 0 0 $sd $width
    for {set j 0} {$j < $fingers} {incr j} {
        finger [expr {$sd + $j * ($sd + $length)}] $width $length
    }
}

# Poly contact over the strip at centre, raised on met1 to the gate strap
proc layout::gate_riser {centre width pcy0 pcy1 gy0 gy1} {
    variable strip_m1
    set half [expr {$strip_m1 / 2.0}]
    rect m1 [expr {$centre - $half}] [expr {$width + 0.17}] [expr {$centre + $half}] $gy1
    rect mcon [expr {$centre - 0.085}] $pcy0 [expr {$centre + 0.085}] $pcy1
    via via1 [expr {$centre - $half}] $gy0 [expr {$centre + $half}] $gy1 0 {0 0.03}
}

# END DUMMY
# A gate on its own diffusion island, left edge at x. Gate, drain and source
# meet on li at the height of the gate bar; the tile runs that li on to the
# guard ring. Returns the x span of the li.
proc layout::dummy_finger {x width length} {
    variable sd
    variable contact_gap
    variable poly_overhang
    variable bar_gap
    variable bar_height
    variable pc_gap
    variable diffusion
    variable diff_contact
    set right [expr {$x + 2 * $sd + $length}]
    set gate [expr {$x + $sd + $length / 2.0}]
    set pad [expr {max($length / 2.0, 0.165)}]
    set pcy0 [expr {$width + $pc_gap}]
    set pcy1 [expr {$pcy0 + 0.17}]

    rect $diffusion $x 0 $right $width
    rect poly [expr {$x + $sd}] -$poly_overhang [expr {$x + $sd + $length}] \
        [expr {$width + $bar_gap}]
    rect poly [expr {$gate - $pad}] [expr {$width + $bar_gap}] [expr {$gate + $pad}] \
        [expr {$width + $bar_gap + $bar_height}]

    set lx0 [expr {$x + $contact_gap}]
    set lx1 [expr {$right - $contact_gap}]
    rect li $lx0 -0.02 [expr {$x + $sd - $contact_gap}] $pcy1
    rect li [expr {$right - $sd + $contact_gap}] -0.02 $lx1 $pcy1
    rect li $lx0 $pcy0 $lx1 $pcy1
    rect $diff_contact $lx0 0.06 [expr {$x + $sd - $contact_gap}] [expr {$width - 0.06}]
    rect $diff_contact [expr {$right - $sd + $contact_gap}] 0.06 $lx1 [expr {$width - 0.06}]
    rect pc [expr {$gate - 0.085}] $pcy0 [expr {$gate + 0.085}] $pcy1
    return [list $lx0 $lx1]
}
