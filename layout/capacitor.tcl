namespace eval layout {
    # met3 around the MIM layer, and the via3 region inside it; the kit's
    # own cell uses the same 0.2 um on both
    variable plate_surround 0.2
    variable contact_inset 0.2
    variable top_surround 0.005

    # Unrelated met3 keeps 1.34 um from the MIM layer (capm.11 in Magic's
    # rules, capm.2b in the KLayout deck). The top-plate strap stands that
    # far off; a neighbour's met3 stands off by the plate surround, this
    # halo and at least halo_plain of its own.
    variable plate_clearance 1.4
    variable strap_height 0.5
    variable halo_cap 0.7
}

# MIM CAPACITOR TILE
# One sky130_fd_pr__cap_mim_m3_1 of width w (x) and length l (y), lower
# left of the MIM layer at 0 0. The top plate is met4 over a via3 region
# and rises to a met2 strap above the cap, clear of the bottom plate; the
# met3 bottom plate runs down onto a met2 strap under the cap.
proc layout::capacitor_tile {device} {
    variable plate_surround
    variable contact_inset
    variable top_surround
    variable plate_clearance
    variable strap_height
    variable halo_cap

    set width [expr {double([dict get $device width])}]
    set length [expr {double([dict get $device length])}]
    if {$width < 2.0 || $length < 2.0} {
        error "MIM capacitor $width x $length um is under 2 um"
    }
    set out $plate_surround
    set in $contact_inset
    set edge [expr {$contact_inset - $top_surround}]

    # plates
    rect m3 -$out -$out [expr {$width + $out}] [expr {$length + $out}]
    rect mimcap 0 0 $width $length
    rect mimcc $in $in [expr {$width - $in}] [expr {$length - $in}]

    # top plate strap
    set ty0 [expr {$length + $plate_clearance}]
    set ty1 [expr {$ty0 + $strap_height}]
    set top [list -$out $ty0 [expr {$width + $out}] $ty1]
    rect m4 $edge $edge [expr {$width - $edge}] $ty1
    via_stack m2 m4 {*}$top

    # bottom plate strap
    set bottom [list -$out [expr {-$out - $strap_height}] [expr {$width + $out}] -$out]
    via_stack m2 m3 {*}$bottom

    set pins {}
    lappend pins [pin [dict get $device top] up {*}$top 0 1]
    lappend pins [pin [dict get $device bottom] down {*}$bottom 0 1]
    return [dict create pins $pins halo $halo_cap]
}
