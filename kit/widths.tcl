# Finger widths, in um, that the sizer draws, by device. `make gmid` builds a
# gm/ID table at each of them and every corner (gmid/sweep.tcl), and the
# lookup refuses any other width (gmid::table_for). nfet_iso devices are
# nfet_01v8 and use the nfet tables. The kit's nfet_01v8 and pfet_01v8 change
# parameter set at W = 0.42, 0.55, 1, 3, 5 and 7 um, and within a set the
# per-um values still move with W (binned parameters and the W-dependent
# source and drain resistance), so every width has its own table.
namespace eval kit {
    variable finger_widths {
        nfet {1 2 5 7}
        pfet {1 2 5}
    }
}

proc kit::finger_widths {device} {
    variable finger_widths
    if {![dict exists $finger_widths $device]} {
        error "no finger widths for device '$device'; the devices are [dict keys $finger_widths]"
    }
    return [dict get $finger_widths $device]
}
