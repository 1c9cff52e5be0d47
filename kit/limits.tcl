# Terminal and current limits of the devices in the signal path. Every limit
# is the kit's, with the page it is read from.
namespace eval kit {
    variable limits {
        nfet_01v8 {
            source {SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET, Operating Voltages where SPICE models are valid}
            vds_max 1.95
            vgs_max 1.95
            vbs_forward_max 0.3
            vbs_reverse_max 1.95
        }
        pfet_01v8 {
            source {SkyWater SKY130 PDK documentation, Device Details, 1.8V PMOS FET, Operating Voltages where SPICE models are valid}
            vds_max 1.95
            vgs_max 1.95
            vbs_forward_max 0.1
            vbs_reverse_max 1.95
        }
        res_high_po {
            source {SkyWater SKY130 PDK documentation, Device Details, P+ poly precision resistors}
            current_max_ua_um 500
            current_preferred_ua_um 100
        }
    }
}

proc kit::limit {device name} {
    variable limits
    if {![dict exists $limits $device]} {
        error "no recorded limits for device '$device'"
    }
    if {![dict exists $limits $device $name]} {
        error "no recorded limit '$name' for $device"
    }
    return [dict get $limits $device $name]
}
