namespace eval layout {
    variable ota_pairs {M1 M2}
}

# The input pair is drawn as one common-centroid tile. Every other tile is
# placed by the annealing, and no net is capped as a signal net.
proc layout::fc_ota {sizes} {
    variable floorplan
    variable signal_nets
    variable ota_pairs
    set floorplan {}
    set signal_nets {}

    # A pair whose devices differ (such as the ota_finger_removed fault)
    # is drawn as two plain tiles, so that lvs and the benches still judge it.
    set devices [dict get $sizes devices]
    foreach {first second} $ota_pairs {
        set a [dict get $devices $first]
        set b [dict get $devices $second]
        if {[catch {pair_tile_check $a $b} message]} {
            puts "fc_ota: $first and $second are drawn apart, because $message"
            continue
        }
        set pair [dict create kind pair a $a b $b]
        set devices [dict remove $devices $first $second]
        dict set devices $first$second $pair
    }
    assemble [dict replace $sizes devices $devices]
}
