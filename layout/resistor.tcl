namespace eval layout {
    # The head is as long as the kit's slotted contact needs (2.0 um cut
    # plus poly around it). The drawn body is 0.16 um shorter than the
    # model's l, which the extraction adds back.
    variable head 2.16
    variable body_delta 0.16
    variable res_space 0.48
}

# RESISTOR SEGMENT
# One res_high_po segment of width w and model length l, lower left at x 0.
# Returns the met1 pads of its bottom and top heads.
proc layout::res_segment {x width length} {
    variable head
    variable body_delta
    set body [expr {$length - $body_delta}]
    set top [expr {2 * $head + $body}]
    set xr [expr {$x + $width}]

    rect xpc $x 0 $xr $head
    rect ppres $x $head $xr [expr {$head + $body}]
    rect xpc $x [expr {$head + $body}] $xr $top

    set bottom [list [expr {$x + 0.02}] 0.06 [expr {$xr - 0.02}] [expr {$head - 0.055}]]
    set upper [list [expr {$x + 0.02}] [expr {$head + $body + 0.055}] \
                   [expr {$xr - 0.02}] [expr {$top - 0.06}]]
    rect m1 {*}$bottom
    rect m1 {*}$upper
    rect mcon [expr {$x + 0.08}] 0.09 [expr {$xr - 0.08}] [expr {$head - 0.085}]
    rect mcon [expr {$x + 0.08}] [expr {$head + $body + 0.085}] \
        [expr {$xr - 0.08}] [expr {$top - 0.09}]
    return [list $bottom $upper]
}

proc layout::res_height {length} {
    variable head
    variable body_delta
    return [expr {2 * $head + $length - $body_delta}]
}
