namespace eval layout {
    variable ota_pairs {M1 M2}
    variable ota_interdigitated {MP1 MP2 MPF1 MPF2 MN1 MN2}
    variable ota_cascodes {MPC1 MPC2 MNC1 MNC2}

    # EXTRACTION SIZE
    # Every tap cut and every via2 cut of a gate drop becomes a node of the
    # extracted netlist. The OTA's rings take a tap cut every 24 um, against
    # the driver's 2 um, and its gate drops are held to 2 um wide instead
    # of filling the room at the strap ends. Its body currents are leakage
    # only and its gates draw no DC current.
    variable ota_tap_pitch 24.0
    variable ota_gate_drop 2.0
}

# Each matched pair is drawn as one tile: the input pair in common
# centroid, the others interdigitated. Every tile is placed by the
# annealing, and no net is capped as a signal net.
proc layout::fc_ota {sizes} {
    variable floorplan
    variable signal_nets
    variable substrate_pitch
    variable ota_pairs
    variable ota_interdigitated
    variable ota_cascodes
    variable ota_tap_pitch
    variable gate_drop_most
    variable ota_gate_drop
    set floorplan {}
    set signal_nets {}
    set substrate_pitch $ota_tap_pitch
    set gate_drop_most $ota_gate_drop

    # A pair whose devices differ (such as the ota_finger_removed fault)
    # is drawn as two plain tiles, so that lvs and the benches still judge it.
    set devices [dict get $sizes devices]
    foreach {names kind keys} [list \
            $ota_pairs pair {kind width length fingers source body} \
            $ota_interdigitated interdigit {kind width length fingers source body} \
            $ota_cascodes cascode {kind width length fingers gate body}] {
        foreach {first second} $names {
            set a [dict get $devices $first]
            set b [dict get $devices $second]
            if {[catch {matched_check $a $b $keys} message]} {
                puts "fc_ota: $first and $second are drawn apart, because $message"
                continue
            }
            set devices [dict remove $devices $first $second]
            dict set devices $first$second [dict create kind $kind a $a b $b]
        }
    }
    assemble [dict replace $sizes devices $devices]
}
