#!/usr/bin/env tclsh
# Usage: tclsh sizer/csc_driver.tcl ?-spec FILE? ?-out FILE? ?-report FILE? ?-tables DIR? ?-mode csc|fixed_gate?

set sizer_folder [file dirname [file normalize [info script]]]
source [file join $sizer_folder driver.tcl]
source [file join $sizer_folder smallsignal.tcl]
source [file join $sizer_folder sizes.tcl]
source [file join $sizer_folder .. kit limits.tcl]

namespace eval sizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable specification_keys {
        swing_vppd load_ohm pullup_ohm load_pf source_ohm vdd vcore input_cm input_pp input_range stress_v
        ibias_ua ibias_tolerance cm_tolerance corners supply_ma reserve_ma gain_db bandwidth_ghz
        pullup_ua_um tail_margin_v
    }
    variable method_keys {
        design_corner output_min_ma output_gmid mirror_ratio cascode_gmid z_top_margin z_floor_margin
        y_floor_margin cascode_length tail_margin tail_gmid resistor_ua_um ry_floor_ma
        steering_low steering_high delay_ratio_max capacitor_side wiring_ff wiring_fingers output_source_ohm reserve_ff
        fixed_gate_capacitors fixed_gate_divider_ua
    }
    variable margin 0.1
    variable predictions
}

# INPUT

proc sizer::read_specification {path} {
    variable specification_keys
    variable method_keys
    lassign [sizes::read_specification $path $specification_keys $method_keys] specification method
    foreach key $specification_keys {
        if {$key eq "corners"} {
            continue
        }
        set value [dict get $specification $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$path: specification $key '$value' is not a non-negative number"
        }
    }
    foreach key {swing_vppd load_ohm pullup_ohm source_ohm vdd input_pp supply_ma pullup_ua_um stress_v} {
        if {[dict get $specification $key] <= 0} {
            error "$path: specification $key must be above zero"
        }
    }
    if {[dict get $specification stress_v] > [kit::limit nfet_01v8 vds_max]} {
        error "$path: specification stress_v [dict get $specification stress_v] V is above the kit's [kit::limit nfet_01v8 vds_max] V"
    }
    foreach key $method_keys {
        if {$key in {design_corner wiring_ff reserve_ff}} {
            continue
        }
        set value [dict get $method $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$path: method $key '$value' is not a non-negative number"
        }
    }
    foreach key {wiring_ff reserve_ff} {
        set value [dict get $method $key]
        if {![string is list $value] || [llength $value] % 2} {
            error "$path: method $key is not a list of nodes and capacitances"
        }
        foreach node {x y z out} {
            if {![dict exists $value $node] || ![string is double -strict [dict get $value $node]]} {
                error "$path: method $key has no capacitance for node $node"
            }
        }
    }
    return [dict create specification $specification method $method path $path]
}

proc sizer::load_corners {input} {
    set corners [corners $input]
    dict set input corners $corners
    dict set input corner_names [lmap corner $corners {dict get $corner name}]
    return $input
}

proc sizer::corners {input} {
    variable root
    set path [dict get $input specification corners]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $root $path]
    }
    return [gmid::read_corners $path]
}

# DEVICES

proc sizer::fet {kind drain gate source body width length fingers} {
    return [dict create kind $kind drain $drain gate $gate source $source body $body \
        width $width length $length fingers $fingers]
}

# Gate-source voltage at which a device carries the current given.
proc sizer::vgs_for {device corner current vds {vsb 0.0}} {
    set low 0.0
    set high 1.8
    if {[device::current $device $corner $high $vds $vsb] < $current} {
        error "a [dict get $device kind] of [dict get $device fingers] x [dict get $device width] um cannot carry [format %.3g [expr {$current * 1e3}]] mA below VGS 1.8 V at $corner"
    }
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[device::current $device $corner $middle $vds $vsb] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Current per um of a finger of the width given at gm/ID target.
proc sizer::density {kind width length gmid vds corner} {
    set table [device::table $kind $width $corner]
    set point [gmid::lookup $table L $length VDS $vds VSB 0 gmid $gmid]
    return [list [dict get $point ID] [dict get $point VGS]]
}

proc sizer::resistor {plus minus width ohms current density corner {arrangement parallel}} {
    if {$arrangement eq "parallel"} {
        set segments [expr {max(1, int(ceil($current * 1e6 / ($density * $width) - 1e-9)))}]
    } else {
        set segments [expr {max(1, int(ceil($ohms / 20000.0)))}]
        if {$current * 1e6 > $density * $width} {
            error "[format %.0f $ohms] ohm in series of $width um segments carries [format %.0f [expr {$current * 1e6 / $width}]] uA/um"
        }
    }
    set length [device::resistor_length $width $ohms $segments $arrangement $corner]
    if {$length < 1.0} {
        error "[format %.1f $ohms] ohm from $plus to $minus needs $segments segments of [format %.2f $length] um, below 1 um"
    }
    return [dict create kind res_high_po plus $plus minus $minus body vss width $width \
        length [format %.2f $length] segments $segments arrangement $arrangement]
}

# THE METHOD

# Sizes the driver at the design corner for the swing and one steering
# fraction of the pair (the share of the tail current that the pair moves at
# the specified input amplitude). Returns the devices and the design levels.
proc sizer::design {input steering mode} {
    variable margin
    set spec [dict get $input specification]
    set method [dict get $input method]
    set corner [dict get $method design_corner]
    set vdd [dict get $spec vdd]
    set limit [dict get $spec stress_v]

    # output current range
    set pullup [dict get $spec pullup_ohm]
    set load [dict get $spec load_ohm]
    set rl [expr {$pullup * $load / ($pullup + $load)}]
    set i_min [expr {[dict get $method output_min_ma] * 1e-3}]
    set i_step [expr {[dict get $spec swing_vppd] / 2.0 / $rl}]
    set i_max [expr {$i_min + $i_step}]
    set i_q [expr {0.5 * ($i_min + $i_max)}]
    set out_high [expr {$vdd - $rl * $i_min}]
    set out_low [expr {$vdd - $rl * $i_max}]

    # output devices
    lassign [density nfet 7 0.15 [dict get $method output_gmid] 0.6 $corner] j_out
    set output_fingers [expr {max(2, int(round($i_q / ($j_out * 7.0))))}]
    set m11 [fet nfet z x vss vss 7 0.15 $output_fingers]
    set m13 [fet nfet_iso outn y z z 7 0.15 $output_fingers]

    # levels at both ends of the swing
    set vdsat_low [dict get [device::point $m11 $corner [vgs_for $m11 $corner $i_max 0.6] 0.6 0] VDSAT]
    set z_low [expr {$vdsat_low + $margin + [dict get $method z_floor_margin]}]
    if {$mode ne "csc"} {
        # the fixed gate leaves M13 at its saturation edge, so Z sits VDSAT13
        # below OUT and must stay above M11's floor
        set vdsat13 [dict get [device::point $m13 $corner [vgs_for $m13 $corner $i_max 0.3] 0.3 0] VDSAT]
        set z_low [expr {$out_low - $vdsat13}]
        if {$z_low < $vdsat_low + $margin} {
            error "bound y_floor: with the gate at the fixed-gate level Z falls to [format %.3f $z_low] V at the bottom of the swing, under VDSAT11 + $margin V = [format %.3f [expr {$vdsat_low + $margin}]] V, at $corner"
        }
    }
    set vgs13_max [vgs_for $m13 $corner $i_max [expr {$out_low - $z_low}]]
    set vdsat13 [dict get [device::point $m13 $corner $vgs13_max [expr {$out_low - $z_low}] 0] VDSAT]
    if {$mode eq "csc" && $out_low - $z_low < $vdsat13 + $margin} {
        error "bound output_saturation: OUT at the bottom of the swing, [format %.3f $out_low] V, leaves M13 [format %.3f [expr {$out_low - $z_low - $vdsat13}]] V above VDSAT with Z at its floor [format %.3f $z_low] V, under the $margin V margin, at $corner"
    }
    # the fixed-gate variant does not place Z at the top; its design levels
    # keep to the kit's limit so that the stress limit only judges it
    set reference [expr {$mode eq "csc" ? $limit : [kit::limit nfet_01v8 vds_max]}]
    set z_high [expr {$out_high - ($reference - $margin) + [dict get $method z_top_margin]}]
    if {$mode eq "csc" && $z_high > $limit - $margin} {
        error "bound z_window: Z at the top of the swing would be [format %.3f $z_high] V, above [expr {$limit - $margin}] V on M11, at $corner"
    }
    set y_high [expr {$z_high + [vgs_for $m13 $corner $i_min [expr {$out_high - $z_high}]]}]
    set y_low [expr {$z_low + $vgs13_max}]
    set x_high [vgs_for $m11 $corner $i_max $z_low]
    set x_low [vgs_for $m11 $corner $i_min $z_high]
    set z_mid [expr {0.5 * ($z_low + $z_high)}]
    set x_q [vgs_for $m11 $corner $i_q $z_mid]

    # X-node diode, a mirror of M11
    set diode_fingers [expr {max(1, int(round($output_fingers / [dict get $method mirror_ratio])))}]
    set ratio [expr {double($output_fingers) / $diode_fingers}]
    set i_diode [expr {$i_q / $ratio}]
    set md [fet nfet x x vss vss 7 0.15 $diode_fingers]

    set devices [dict create]
    set levels [dict create out_high $out_high out_low $out_low z_high $z_high z_low $z_low \
        y_high $y_high y_low $y_low x_high $x_high x_low $x_low x_q $x_q i_min $i_min i_max $i_max i_q $i_q \
        mirror_ratio $ratio steering $steering load_ohm $rl]

    set density [dict get $method resistor_ua_um]
    if {$mode eq "csc"} {
        # cascode feed of X: M10 carries the diode's current at rest, so the
        # replica (M10R over MDR) is a true scale of M10 over MD
        set y_mid [expr {0.5 * ($y_high + $y_low)}]
        set cascode_length [dict get $method cascode_length]
        lassign [density nfet 2 $cascode_length [dict get $method cascode_gmid] [expr {$y_mid - $x_q}] $corner] j_cascode
        set cascode_fingers [expr {max(1, int(round($i_diode / ($j_cascode * 2.0))))}]
        set multiple [expr {max(1, int(round(double($cascode_fingers) / $diode_fingers)))}]

        # M10 grows until R_Y carries its floor at the top of the swing: a
        # wider M10 moves more current over the X swing, so R_Y can be lower
        set floor [expr {[dict get $method ry_floor_ma] * 1e-3}]
        while 1 {
            set cascode_fingers [expr {$diode_fingers * $multiple}]
            set m10 [fet nfet_iso yb ibias x x 2 $cascode_length $cascode_fingers]
            set vb [expr {$x_q + [vgs_for $m10 $corner $i_diode [expr {$y_mid - $x_q}]]}]
            set i_feed_low [device::current $m10 $corner [expr {$vb - $x_high}] [expr {$y_high - $x_high}] 0]
            set i_feed_high [device::current $m10 $corner [expr {$vb - $x_low}] [expr {$y_low - $x_low}] 0]
            if {$i_feed_high - $i_feed_low <= 0} {
                error "bound y_swing: M10 does not move its current between the X levels at $corner"
            }

            # Y divider: R_Y from VDD, R_S to VSS
            set rp [expr {($y_high - $y_low) / ($i_feed_high - $i_feed_low)}]
            set divider [expr {$y_high + $i_feed_low * $rp}]
            if {$divider >= $vdd} {
                error "bound y_divider: Y at the top of the swing needs a divider of [format %.3f $divider] V, above VDD"
            }
            set ry [expr {$rp * $vdd / $divider}]
            set rs [expr {$rp * $vdd / ($vdd - $divider)}]
            set i_ry_low [expr {($vdd - $y_high) / $ry}]
            if {$i_ry_low >= $floor} {
                break
            }
            if {$cascode_fingers >= 200} {
                error "bound ry_floor: R_Y carries [format %.2f [expr {$i_ry_low * 1e3}]] mA at the top of the swing with M10 at $cascode_fingers fingers, below the floor of [dict get $method ry_floor_ma] mA, at $corner"
            }
            incr multiple
        }
        set i_ry_high [expr {($vdd - $y_low) / $ry}]
        set delta_feed [expr {$i_feed_high - $i_feed_low}]
        dict set levels vb $vb
        dict set levels r_y $ry
        dict set levels r_s $rs
        dict set levels gm10_r_y [expr {[dict get [device::point $m10 $corner [expr {$vb - $x_q}] [expr {$y_mid - $x_q}] 0] gm] * $rp}]
    } else {
        # R_X alone feeds X, so it also carries the diode's change
        set delta_feed [expr {($x_high - $x_low) * $i_diode / ($vdd - $x_q)}]
    }

    # X node: R_X carries the pair's half current at rest
    set delta_x [expr {$x_high - $x_low}]
    set share [expr {$steering - $delta_x / (2.0 * ($vdd - $x_q))}]
    if {$share <= 0.05} {
        error "bound steering: the pair would have to steer more than [format %.2f $steering] of its tail to move X by [format %.3f $delta_x] V at $corner"
    }
    set i_tail [expr {($delta_feed + $i_step / $ratio) / $share}]
    if {$mode eq "csc"} {
        set rx [expr {($vdd - $x_q) / ($i_tail / 2.0)}]
    } else {
        set rx [expr {($vdd - $x_q) / ($i_tail / 2.0 + $i_diode)}]
    }

    # input pair: fingers that steer the fraction asked at the input amplitude
    set amplitude [expr {[dict get $spec input_pp] / 2.0}]
    set cm [dict get $spec input_cm]
    set pair_fingers [pair_fingers $corner $i_tail $amplitude $cm $x_q $steering]
    set m7 [fet nfet x inn tail vss 5 0.15 $pair_fingers]
    set m8 [fet nfet xb inp tail vss 5 0.15 $pair_fingers]

    # tail: saturated with margin at the stated input common mode at every
    # corner; the pair's gate-source voltage sets the room the tail has
    set room {}
    foreach other [dict get $input corner_names] {
        dict set room $other [tail_voltage $m7 $other [expr {$i_tail / 2.0}] $cm $x_q]
    }
    set v_tail [dict get $room $corner]
    lassign [density nfet 5 0.5 [dict get $method tail_gmid] [expr {max(0.05, $v_tail)}] $corner] j_tail
    set tail_fingers [expr {max(2, 2 * int(ceil($i_tail / ($j_tail * 5.0) / 2.0)))}]
    while 1 {
        set tail_device [fet nfet tail nt vss vss 5 0.5 $tail_fingers]
        set worst ""
        foreach {other available} $room {
            set vds [expr {max(0.05, $available)}]
            set vdsat [dict get [device::point $tail_device $other [vgs_for $tail_device $other $i_tail $vds] $vds 0] VDSAT]
            set left [expr {$available - $vdsat}]
            if {$worst eq "" || $left < [lindex $worst 0]} {
                set worst [list $left $other]
            }
        }
        if {[lindex $worst 0] >= [dict get $method tail_margin]} {
            break
        }
        if {$tail_fingers >= 400} {
            error "bound tail_margin: the tail has [format %.3f [lindex $worst 0]] V above VDSAT at common mode [format %.2f $cm] V with $tail_fingers fingers, under [dict get $method tail_margin] V, at [lindex $worst 1]"
        }
        incr tail_fingers 2
    }
    set m5 [fet nfet tail nt vss vss 5 0.5 [expr {$tail_fingers / 2}]]
    set m6 [fet nfet tail nt vss vss 5 0.5 [expr {$tail_fingers / 2}]]

    # tail reference: one finger of the tail's leaf from VDD through RT
    set reference_current [expr {$i_tail / $tail_fingers}]
    set m4 [fet nfet nt nt vss vss 5 0.5 1]
    set nt [vgs_for $m4 $corner $reference_current 0.6]
    set nt [vgs_for $m4 $corner $reference_current $nt]
    set rt [expr {($vdd - $nt) / $reference_current}]

    dict set devices M4 $m4
    dict set devices M5 $m5
    dict set devices M6 $m6
    dict set devices M7 $m7
    dict set devices M8 $m8
    if {$mode eq "csc"} {
        dict set devices M9 [fet nfet_iso y ibias xb xb 2 $cascode_length $cascode_fingers]
        dict set devices M10 $m10
    }
    dict set devices M11 $m11
    dict set devices M12 [fet nfet zb xb vss vss 7 0.15 $output_fingers]
    dict set devices M13 $m13
    dict set devices M14 [fet nfet_iso outp yb zb zb 7 0.15 $output_fingers]

    # resistors
    set i_rx [expr {($vdd - $x_low) / $rx}]
    dict set devices RX [resistor vdd x 5.73 $rx $i_rx $density $corner]
    dict set devices RXB [resistor vdd xb 5.73 $rx $i_rx $density $corner]
    if {$mode eq "csc"} {
        dict set devices RY [resistor vdd y 5.73 $ry $i_ry_high $density $corner]
        dict set devices RYB [resistor vdd yb 5.73 $ry $i_ry_high $density $corner]
        dict set devices RS [resistor y vss 5.73 $rs [expr {$y_high / $rs}] $density $corner]
        dict set devices RSB [resistor yb vss 5.73 $rs [expr {$y_high / $rs}] $density $corner]
    }
    dict set devices RT [resistor vdd nt 0.69 $rt $reference_current $density $corner series]

    if {$mode eq "csc"} {
        # gate bias replica: one finger of MD's leaf under M10's fingers over
        # the same ratio
        set replica_scale $diode_fingers
        set replica_current [expr {$i_diode / $replica_scale}]
        set iref [expr {[dict get $spec ibias_ua] * 1e-6}]
        if {$replica_current <= 1.5 * $iref} {
            error "bound replica: the replica carries [format %.0f [expr {$replica_current * 1e6}]] uA, too little above the [dict get $spec ibias_ua] uA reference to hold the gate when ibias moves"
        }
        set mdr [fet nfet xr xr vss vss 7 0.15 1]
        set m10r [fet nfet_iso ibias ibias xr xr 2 $cascode_length [expr {$cascode_fingers / $replica_scale}]]
        set xr [vgs_for $mdr $corner $replica_current 0.6]
        set xr [vgs_for $mdr $corner $replica_current $xr]
        set vgs_r [vgs_for $m10r $corner $replica_current 0.6]
        set vgs_r [vgs_for $m10r $corner $replica_current $vgs_r]
        set vb_replica [expr {$xr + $vgs_r}]
        set rb [expr {($vdd - $vb_replica) / ($replica_current - $iref)}]
        dict set devices RB [resistor vdd ibias 1.41 $rb $replica_current $density $corner series]
        dict set devices M10R $m10r
        dict set devices MDR $mdr
        dict set levels vb_replica $vb_replica
    }
    dict set devices MD $md
    dict set devices MDB [fet nfet xb xb vss vss 7 0.15 $diode_fingers]

    # negative-capacitance pair
    set side [dict get $method capacitor_side]
    dict set devices CN [dict create kind cap_mim top x bottom outp width $side length $side]
    dict set devices CNB [dict create kind cap_mim top xb bottom outn width $side length $side]

    if {$mode ne "csc"} {
        # fixed gate: a divider of VDD per gate, held by MIM capacitors
        set level [expr {[dict exists $input fixed_level] ? [dict get $input fixed_level] : $y_low}]
        set current [expr {[dict get $method fixed_gate_divider_ua] * 1e-6}]
        set top [expr {($vdd - $level) / $current}]
        set bottom [expr {$level / $current}]
        foreach {upper lower node} {RY RS y RYB RSB yb} {
            dict set devices $upper [resistor vdd $node 1.41 $top $current $density $corner series]
            dict set devices $lower [resistor $node vss 1.41 $bottom $current $density $corner series]
        }
        for {set k 1} {$k <= [dict get $method fixed_gate_capacitors]} {incr k} {
            dict set devices CF$k [dict create kind cap_mim top y bottom vss width 38 length 38]
            dict set devices CFB$k [dict create kind cap_mim top yb bottom vss width 38 length 38]
        }
        dict set levels y_fixed $level
    }

    # pull-ups, sized for the peak current at the low resistor corner. The
    # design swing asked can sit well under the target, so the larger of the
    # two sets the peak.
    set pullup_vppd [dict get $spec swing_vppd]
    if {[dict exists $input target_vppd]} {
        set pullup_vppd [expr {max($pullup_vppd, [dict get $input target_vppd])}]
    }
    set peak [expr {($rl * $i_min + $pullup_vppd / 2.0) / $pullup}]
    set pullup_segments [expr {int(ceil($peak * 1.25 * 1e6 / ([dict get $method resistor_ua_um] * 5.73)))}]
    set segment_length [device::resistor_length 5.73 $pullup $pullup_segments parallel $corner]
    dict set devices RPN [dict create kind res_high_po plus vdd minus outn body vss width 5.73 \
        length [format %.2f $segment_length] segments $pullup_segments arrangement parallel]
    dict set devices RPP [dict create kind res_high_po plus vdd minus outp body vss width 5.73 \
        length [format %.2f $segment_length] segments $pullup_segments arrangement parallel]

    dict set levels i_tail $i_tail
    dict set levels r_x $rx
    dict set levels r_t $rt
    dict set levels v_tail $v_tail
    return [dict create devices $devices levels $levels]
}

# Fingers of W = 5 um at which the pair, with the tail current given, moves
# the fraction asked of its tail at the input amplitude.
# More fingers steer more of the tail at the same input, so the pair is the
# widest that stays at or under the fraction asked.
proc sizer::pair_fingers {corner i_tail amplitude cm x_q steering} {
    set chosen ""
    foreach fingers {2 4 6 8 10 12 14 16 18 20 22 24 28 32 36 40 48 56 64} {
        if {[steered $corner $fingers $i_tail $amplitude $cm $x_q] > $steering} {
            break
        }
        set chosen $fingers
    }
    if {$chosen eq ""} {
        error "bound steering: even 2 fingers steer more than [format %.2f $steering] of the tail at +-[expr {$amplitude / 2}] V per input"
    }
    return $chosen
}

proc sizer::steered {corner fingers i_tail amplitude cm x_q} {
    set pair [fet nfet x inn tail vss 5 0.15 $fingers]
    set low 0.0
    set high $cm
    for {set k 0} {$k < 40} {incr k} {
        set tail [expr {0.5 * ($low + $high)}]
        set sum [expr {[device::current $pair $corner [expr {$cm + $amplitude / 2 - $tail}] [expr {$x_q - $tail}] $tail] \
            + [device::current $pair $corner [expr {$cm - $amplitude / 2 - $tail}] [expr {$x_q - $tail}] $tail]}]
        if {$sum > $i_tail} {
            set low $tail
        } else {
            set high $tail
        }
    }
    set on [device::current $pair $corner [expr {$cm + $amplitude / 2 - $tail}] [expr {$x_q - $tail}] $tail]
    set off [device::current $pair $corner [expr {$cm - $amplitude / 2 - $tail}] [expr {$x_q - $tail}] $tail]
    return [expr {($on - $off) / $i_tail}]
}

proc sizer::tail_voltage {pair corner current cm x_q} {
    set low 0.0
    set high $cm
    for {set k 0} {$k < 40} {incr k} {
        set tail [expr {0.5 * ($low + $high)}]
        if {[device::current $pair $corner [expr {$cm - $tail}] [expr {$x_q - $tail}] $tail] > $current} {
            set low $tail
        } else {
            set high $tail
        }
    }
    return $tail
}

# PREDICTION

proc sizer::conditions {input corner_name vin {ibias_scale 1.0} {cm_shift 0.0}} {
    set spec [dict get $input specification]
    set cm [expr {[dict get $spec input_cm] + $cm_shift}]
    return [dict create vdd [dict get $spec vdd] ibias [expr {[dict get $spec ibias_ua] * 1e-6 * $ibias_scale}] \
        load [dict get $spec load_ohm] inp [expr {$cm + $vin / 2.0}] inn [expr {$cm - $vin / 2.0}]]
}

proc sizer::operate {input devices corner vin {ibias_scale 1.0} {cm_shift 0.0}} {
    set sizes [dict create devices $devices]
    set circuit [driver::circuit $sizes $corner [conditions $input $corner $vin $ibias_scale $cm_shift]]
    try {
        set operating [driver::solve $circuit]
        dict set operating ohms [driver::get $circuit ohms]
    } finally {
        driver::release $circuit
    }
    set spec [dict get $input specification]
    set currents [dict get $operating currents]
    set outputs [expr {[dict get $operating devices M13 ID] + [dict get $operating devices M14 ID]}]
    set supply [expr {$outputs + [dict get $currents RX] + [dict get $currents RXB] + [dict get $currents RY] \
        + [dict get $currents RYB] + [dict get $currents RT] + [dict get $spec ibias_ua] * 1e-6 * $ibias_scale}]
    if {[dict exists $currents RB]} {
        set supply [expr {$supply + [dict get $currents RB]}]
    }
    dict set operating supply $supply
    set nodes [dict get $operating nodes]
    dict set operating differential [expr {[dict get $nodes outp] - [dict get $nodes outn]}]
    return $operating
}

# Largest terminal pair of every MOS device of an operating point.
proc sizer::largest_pair {devices operating} {
    set nodes [dict get $operating nodes]
    set worst [list 0.0 "" ""]
    foreach {name device} $devices {
        if {[dict get $device kind] ni {nfet nfet_iso pfet}} {
            continue
        }
        set terminals {drain gate source body}
        foreach {first second label} {gate source GS gate drain GD drain source DS gate body GB drain body DB source body SB} {
            set value [expr {abs([dict get $nodes [dict get $device $first]] - [dict get $nodes [dict get $device $second]])}]
            if {$value > [lindex $worst 0]} {
                set worst [list $value $name $label]
            }
        }
    }
    return $worst
}

# Wiring allowance at a node, in F: the allowance of the method scaled by the
# size of the output stage against the stage it was calibrated on, and the
# offset loop's reserve.
proc sizer::allowance {input devices node} {
    set method [dict get $input method]
    set device [expr {$node in {x z} ? "M11" : "M13"}]
    # half of the allowance follows the stage's size, half is routing
    set scale [expr {0.5 + 0.5 * double([dict get $devices $device fingers]) * [dict get $devices $device width] \
        / ([dict get $method wiring_fingers] * 7.0)}]
    return [expr {([dict get $method wiring_ff $node] * $scale + [dict get $method reserve_ff $node]) * 1e-15}]
}

# The half circuit at rest, for gain and bandwidth, with the wiring
# allowance and the offset loop's reserve at each node.
proc sizer::small_signal {input devices operating corner} {
    set spec [dict get $input specification]
    set method [dict get $input method]
    set points [dict get $operating devices]
    set ohms [dict get $operating ohms]
    foreach name {M7 M9 M10 M11 M13 MD} {
        if {[dict exists $points $name]} {
            set p($name) [dict get $points $name]
        }
    }
    foreach node {x y z out} {
        set extra($node) [allowance $input $devices $node]
    }
    set cn [device::capacitance [dict get $devices CN] $corner]

    # the output device's source sees the vss wiring
    set degeneration [expr {1.0 + [dict get $p(M11) gm_pin] * [dict get $method output_source_ohm]}]
    dict set p(M11) gm_pin [expr {[dict get $p(M11) gm_pin] / $degeneration}]
    dict set p(M11) gds_pin [expr {[dict get $p(M11) gds_pin] / $degeneration}]
    set stamps [list \
        g g gnd [expr {1.0 / [dict get $spec source_ohm]}] \
        m x g [dict get $p(M7) gm_pin] g x gnd [dict get $p(M7) gds_pin] \
        c g gnd [dict get $p(M7) CGS] c g x [dict get $p(M7) CGD] c x gnd [dict get $p(M7) CDB] \
        g x gnd [expr {1.0 / [dict get $ohms RX]}] \
        g x gnd [expr {[dict get $p(MD) gm_pin] + [dict get $p(MD) gds_pin]}] \
        c x gnd [expr {[dict get $p(MD) CGS] + [dict get $p(MD) CDB]}] \
        m z x [dict get $p(M11) gm_pin] g z gnd [dict get $p(M11) gds_pin] \
        c x gnd [dict get $p(M11) CGS] c x z [dict get $p(M11) CGD] c z gnd [dict get $p(M11) CDB] \
        m out y [dict get $p(M13) gm_pin] m out z [expr {-[dict get $p(M13) gm_pin]}] g out z [dict get $p(M13) gds_pin] \
        m z y [expr {-[dict get $p(M13) gm_pin]}] m z z [dict get $p(M13) gm_pin] \
        c y z [dict get $p(M13) CGS] c y out [dict get $p(M13) CGD] c out z [dict get $p(M13) CDB] \
        g out gnd [expr {1.0 / [dict get $ohms RPN] + 1.0 / [dict get $spec load_ohm]}] \
        c out gnd [expr {[dict get $spec load_pf] * 1e-12}] \
        c x -out $cn c out -x $cn \
        c x gnd $extra(x) c y gnd $extra(y) c z gnd $extra(z) c out gnd $extra(out)]
    if {[dict exists $devices CY]} {
        lappend stamps c y gnd [device::capacitance [dict get $devices CY] $corner]
    }
    if {[info exists p(M10)]} {
        lappend stamps \
            g x gnd [dict get $p(M10) gm_pin] g x -y [dict get $p(M10) gds_pin] c x gnd [dict get $p(M10) CGS] c x -y [dict get $p(M10) CDB] \
            m y x [dict get $p(M9) gm_pin] g y -x [dict get $p(M9) gds_pin] c y gnd [dict get $p(M9) CGD] c y -x [dict get $p(M9) CDB] \
            g y gnd [expr {1.0 / [dict get $ohms RY] + 1.0 / [dict get $ohms RS]}]
    } else {
        # the fixed gate is an AC ground
        lappend stamps g y gnd 1.0
    }
    return [dict create stamps $stamps source_ohm [dict get $spec source_ohm]]
}

# The X edge after an ideal input step: X starts at its level of the other
# input and settles by C dX/dt = the current balance at X, with the pair, the
# tail, M10 and Y' at the new input's operating point and the X capacitance
# at rest. The time from 10% to 90% of the step is the edge's time.
proc sizer::x_edge {input devices corner from to rest} {
    set sizes [dict create devices $devices]
    set circuit [driver::circuit $sizes $corner [conditions $input $corner [dict get $to vin]]]
    try {
        set nodes [dict get $to operating nodes]
        set start [dict get $from operating nodes x]
        set end [dict get $nodes x]
        set points [dict get $rest devices]

        # CN counts as a plain capacitance: OUTP lags X, so its Miller
        # gain does not act on the edge the way it does in the ac model
        set capacitance [expr {[dict get $points M11 CGG] + [dict get $points MD CGG] + [dict get $points M7 CDB] \
            + [dict get $points M7 CGD] + [allowance $input $devices x] + [device::capacitance [dict get $devices CN] $corner]}]
        if {[dict exists $points M10]} {
            set capacitance [expr {$capacitance + [dict get $points M10 CGS]}]
        }
        set step [expr {$end - $start}]
        if {abs($step) < 1e-3} {
            error "X moves [format %.1f [expr {1e3 * abs($step)}]] mV between the input levels at $corner"
        }
        set function [list driver::x_balance $circuit a [dict get $nodes inn] [dict get $nodes tail] [dict get $nodes ibias]]
        set x $start
        set time 0.0
        set dt 0.2e-12
        set t10 ""
        set t90 ""
        for {set k 0} {$k < 20000} {incr k} {
            set fraction [expr {($x - $start) / $step}]
            if {$t10 eq "" && $fraction >= 0.1} {
                set t10 $time
            }
            if {$fraction >= 0.9} {
                set t90 $time
                break
            }
            # midpoint step
            set slope [expr {[{*}$function $x] / $capacitance}]
            set half [expr {$x + 0.5 * $dt * $slope}]
            set x [expr {$x + $dt * [{*}$function $half] / $capacitance}]
            set time [expr {$time + $dt}]
        }
        if {$t90 eq ""} {
            error "the X edge does not reach 90% of its step in 20000 steps at $corner"
        }
    } finally {
        driver::release $circuit
    }
    return [expr {$t90 - $t10}]
}

# Everything that is simulated for one design at one corner. The bounds only
# compare it with limits, so a prediction is kept for the same devices and
# operating conditions.
proc sizer::predict {input devices corner} {
    variable predictions
    set spec [dict get $input specification]
    set key [list $devices $corner [dict remove $spec gain_db bandwidth_ghz supply_ma reserve_ma pullup_ua_um stress_v tail_margin_v] \
        [dict remove [dict get $input method] delay_ratio_max y_floor_margin]]
    if {[info exists predictions($key)]} {
        return $predictions($key)
    }
    set result [simulate $input $devices $corner]
    set predictions($key) $result
    return $result
}

proc sizer::simulate {input devices corner} {
    variable margin
    set spec [dict get $input specification]
    set amplitude [expr {[dict get $spec input_pp] / 2.0}]
    set high [operate $input $devices $corner $amplitude]
    set low [operate $input $devices $corner [expr {-$amplitude}]]
    set rest [operate $input $devices $corner 0.0]

    set model [small_signal $input $devices $rest $corner]
    lassign [smallsignal::bandwidth $model] gain bandwidth

    # side a (X, M11, M13, OUTN) carries the largest current at +amplitude,
    # where X is high
    set rise [x_edge $input $devices $corner [dict create operating $low] \
        [dict create operating $high vin $amplitude] $rest]
    set fall [x_edge $input $devices $corner [dict create operating $high] \
        [dict create operating $low vin [expr {-$amplitude}]] $rest]

    set result [dict create \
        swing_vppd [expr {[dict get $high differential] - [dict get $low differential]}] \
        supply_ma [expr {1e3 * max([dict get $high supply], [dict get $low supply], [dict get $rest supply])}] \
        gain_db [expr {20 * log10($gain)}] bandwidth_ghz [expr {$bandwidth / 1e9}] \
        x_rise_ps [expr {$rise * 1e12}] x_fall_ps [expr {$fall * 1e12}] \
        delay_ratio [expr {max($rise, $fall) / min($rise, $fall)}]]
    foreach {level operating} [list low_out $high high_out $low rest $rest] {
        set nodes [dict get $operating nodes]
        set values {}
        foreach node {x y z outn xb yb zb outp tail nt ibias} {
            dict set values $node [format %.4f [dict get $nodes $node]]
        }
        dict set values current_ma [format %.3f [expr {1e3 * [dict get $operating devices M13 ID]}]]
        dict set result levels $level $values
        set gms {}
        set pins {}
        foreach {name point} [dict get $operating devices] {
            dict set gms $name [format %.5g [dict get $point gm]]
            dict set pins $name [format %.5g [dict get $point gm_pin]]
        }
        dict set result gm $level $gms
        dict set result gm_pin $level $pins
    }
    dict set result operating [list $high $low $rest]

    set range [dict get $spec input_range]
    set steps 5
    set points {}
    for {set k 1} {$k <= $steps} {incr k} {
        set vin [expr {$range * $k / $steps}]
        lappend points $vin [operate $input $devices $corner $vin]
    }
    dict set result range $points

    set tolerance [dict get $spec ibias_tolerance]
    set shift [dict get $spec cm_tolerance]
    set cases {}
    foreach scale [list [expr {1 + $tolerance}] [expr {1 - $tolerance}]] {
        foreach cm [list $shift [expr {-$shift}]] {
            foreach vin [list $amplitude [expr {-$amplitude}]] {
                dict set cases [list $scale $cm $vin] [operate $input $devices $corner $vin $scale $cm]
            }
        }
    }
    dict set result tolerance $cases
    return $result
}

# BOUNDS

# Every bound at one corner, as a list of {name value limit sense text}; a
# bound is broken when value falls on the wrong side of limit.
proc sizer::corner_bounds {input devices corner prediction mode} {
    variable margin
    set spec [dict get $input specification]
    set method [dict get $input method]
    set stress_limit [expr {[dict get $spec stress_v] - $margin}]
    lassign [dict get $prediction operating] high low rest
    set bounds {}

    # stress and saturation at both ends of the swing
    foreach {level operating} [list "bottom of the swing" $high "top of the swing" $low "rest" $rest] {
        lassign [largest_pair $devices $operating] value device pair
        if {$mode eq "csc" || $device ni {M13 M14}} {
            lappend bounds [list stress $value $stress_limit max "$pair of $device at the $level"]
        }
        set points [dict get $operating devices]
        set nodes [dict get $operating nodes]
        foreach name {M5 M6} {
            lappend bounds [list tail_margin [expr {[dict get $points $name VDS] - [dict get $points $name VDSAT]}] \
                [dict get $spec tail_margin_v] min "VDS - VDSAT of $name at the $level"]
        }
    }
    set points [dict get $high devices]
    set floor [expr {$margin + [dict get $method y_floor_margin]}]
    lappend bounds [list y_floor [expr {[dict get $points M11 VDS] - [dict get $points M11 VDSAT]}] $floor min \
        "Z above VDSAT11 at the largest output current of the specified input"]
    # the fixed gate sits at the rule's level rounded down to 1 mV, and the
    # level's iteration stops within 0.5 mV, so the variant may sit 2 mV past
    lappend bounds [list output_saturation [expr {[dict get $points M13 VDS] - [dict get $points M13 VDSAT]}] \
        [expr {$mode eq "csc" ? 0.0 : -0.002}] min "VDS - VDSAT of M13 at the largest output current"]

    # the stated input range: monotonic, and Z above its floor at the end
    set range [dict get $spec input_range]
    set previous [dict get $rest differential]
    set folded ""
    foreach {vin operating} [dict get $prediction range] {
        set value [dict get $operating differential]
        if {$value <= $previous && $folded eq ""} {
            set folded $vin
        }
        set previous $value
    }
    lappend bounds [list monotonic [expr {$folded eq "" ? 1 : 0}] 1 min \
        [expr {$folded eq "" ? "DC transfer monotonic to +-$range V" : "DC transfer folds back before $folded V"}]]
    set points [dict get $operating devices]
    lappend bounds [list y_floor [expr {[dict get $points M11 VDS] - [dict get $points M11 VDSAT]}] $floor min \
        "Z above VDSAT11 at the end of the input range, $range V"]
    lassign [largest_pair $devices $operating] value device pair
    if {$mode eq "csc" || $device ni {M13 M14}} {
        lappend bounds [list stress $value $stress_limit max "$pair of $device at the end of the input range"]
    }

    # supply and stress with ibias and the common mode off nominal
    set supply_limit [expr {[dict get $spec supply_ma] - [dict get $spec reserve_ma]}]
    lappend bounds [list supply [dict get $prediction supply_ma] $supply_limit max "supply current, loop reserve kept"]
    foreach {key operating} [dict get $prediction tolerance] {
        lassign $key scale cm vin
        set case "ibias x[format %.2f $scale], common mode [format %+.2f $cm] V"
        lappend bounds [list supply [expr {1e3 * [dict get $operating supply]}] $supply_limit max "supply current at $case"]
        lassign [largest_pair $devices $operating] value device pair
        if {$mode eq "csc" || $device ni {M13 M14}} {
            lappend bounds [list stress $value $stress_limit max "$pair of $device at $case"]
        }
    }

    # resistors and pull-ups
    set ohms [dict get $high ohms]
    set currents [dict get $high currents]
    foreach {name device} $devices {
        if {[dict get $device kind] ne "res_high_po" || ![dict exists $currents $name]} {
            continue
        }
        set current [expr {abs([dict get $currents $name])}]
        foreach operating [list $low $rest] {
            set current [expr {max($current, abs([dict get $operating currents $name]))}]
        }
        set per_segment [expr {[dict get $device arrangement] eq "parallel" ? $current / [dict get $device segments] : $current}]
        set density [expr {$per_segment * 1e6 / [dict get $device width]}]
        set limit [expr {$name in {RPN RPP} ? [dict get $spec pullup_ua_um] : [kit::limit res_high_po current_max_ua_um]}]
        lappend bounds [list resistor_density $density $limit max "current per um of $name"]
    }

    # small signal, with the wiring allowance
    lappend bounds [list gain [dict get $prediction gain_db] [dict get $spec gain_db] min "gain at 100 MHz"]
    lappend bounds [list bandwidth [dict get $prediction bandwidth_ghz] [dict get $spec bandwidth_ghz] min "upper -3 dB frequency"]
    lappend bounds [list delay_ratio [dict get $prediction delay_ratio] [dict get $method delay_ratio_max] max "slower over faster X time constant"]
    lappend bounds [list swing [dict get $prediction swing_vppd] 2.0 min "swing at the specified input"]
    return $bounds
}

# A bound of a corner: {name corner value limit sense text}.
proc sizer::broken {bound} {
    lassign $bound name corner value limit sense
    return [expr {$sense eq "max" ? $value > $limit + 1e-12 : $value < $limit - 1e-12}]
}

# FIXED-GATE RULE

# The highest fixed gate that keeps M13 saturated at the bottom of the swing:
# Y = OUT_min + VGS13(I_max) - VDSAT13, taken at the corner where it is lowest.
proc sizer::fixed_gate_rule {predictions} {
    set rule ""
    foreach {corner prediction} $predictions {
        lassign [dict get $prediction operating] high
        set point [dict get $high devices M13]
        set out [dict get $high nodes outn]
        set level [expr {$out + [dict get $point VGS] - [dict get $point VDSAT]}]
        set entry [dict create level [format %.4f $level] corner $corner out_min [format %.4f $out] \
            vgs13 [format %.4f [dict get $point VGS]] vdsat13 [format %.4f [dict get $point VDSAT]] \
            current_ma [format %.3f [expr {1e3 * [dict get $point ID]}]]]
        dict set rule corners $corner $entry
        if {![dict exists $rule level] || $level < [dict get $rule level]} {
            dict set rule level [format %.4f $level]
            dict set rule corner $corner
        }
    }
    return $rule
}

# SIZING

# One design at a steering fraction, with the design swing moved until the
# predicted swing at the design corner meets the target.
proc sizer::calibrated {input steering mode} {
    set corner [dict get $input method design_corner]
    set target [dict get $input specification swing_vppd]
    set asked $target
    for {set k 0} {$k < 6} {incr k} {
        set trial [dict replace $input specification [dict replace [dict get $input specification] swing_vppd $asked]]
        dict set trial target_vppd $target
        set design [design $trial $steering $mode]
        set prediction [predict $input [dict get $design devices] $corner]
        set swing [dict get $prediction swing_vppd]
        if {abs($swing - $target) <= 0.01 * $target} {
            break
        }
        set asked [expr {$asked * $target / $swing}]
    }
    dict set design asked_vppd $asked
    dict set design prediction $prediction
    return $design
}

proc sizer::verify {input devices mode} {
    set predictions {}
    set bounds {}
    foreach corner [dict get $input corner_names] {
        set prediction [predict $input $devices $corner]
        dict set predictions $corner $prediction
        foreach bound [corner_bounds $input $devices $corner $prediction $mode] {
            lappend bounds [linsert $bound 1 $corner]
        }
    }
    return [list $predictions $bounds]
}

# The worst case of every bound over all corners and cases.
proc sizer::worst_bounds {bounds} {
    set worst {}
    foreach bound $bounds {
        lassign $bound name corner value limit sense text
        set key $name
        if {![dict exists $worst $key]} {
            dict set worst $key $bound
            continue
        }
        set held [lindex [dict get $worst $key] 2]
        if {($sense eq "max" && $value > $held) || ($sense eq "min" && $value < $held)} {
            dict set worst $key $bound
        }
    }
    return $worst
}

proc sizer::describe {bound} {
    lassign $bound name corner value limit sense text
    set relation [expr {$sense eq "max" ? "at most" : "at least"}]
    return "bound $name: $text is [format %.4g $value] at $corner ($relation [format %.4g $limit])"
}

# Tries steering fractions from the highest down (the least tail current
# first) and keeps the first design that holds every bound at every corner.
proc sizer::size {input mode} {
    set method [dict get $input method]
    set attempts {}
    set steering [dict get $method steering_high]
    while {$steering >= [dict get $method steering_low] - 1e-9} {
        set trial $input
        if {[catch {calibrated $trial $steering $mode} design]} {
            lappend attempts [dict create steering $steering refused [list $design]]
            set steering [expr {$steering - 0.05}]
            continue
        }
        lassign [verify $trial [dict get $design devices] $mode] predictions bounds

        # the fixed gate sits at the rule's level for the variant's own swing
        if {$mode ne "csc"} {
            for {set k 0} {$k < 4} {incr k} {
                set level [expr {floor(1000.0 * [dict get [fixed_gate_rule $predictions] level]) / 1000.0}]
                if {abs($level - [dict get $design levels y_fixed]) < 0.0005} {
                    break
                }
                dict set trial fixed_level $level
                set design [calibrated $trial $steering $mode]
                lassign [verify $trial [dict get $design devices] $mode] predictions bounds
            }
        }

        set failures [lmap bound $bounds {expr {[broken $bound] ? [describe $bound] : [continue]}}]
        lappend attempts [dict create steering $steering refused $failures \
            swing_vppd [dict get $design prediction swing_vppd] supply_ma [dict get $design prediction supply_ma]]
        if {![llength $failures]} {
            return [dict create design $design predictions $predictions bounds $bounds attempts $attempts]
        }
        set steering [expr {$steering - 0.05}]
    }
    set lines [list "no design holds every bound; attempts from the highest steering fraction:"]
    foreach attempt $attempts {
        set refused [dict get $attempt refused]
        lappend lines "  steering [format %.2f [dict get $attempt steering]]: [llength $refused] broken; [join $refused "; "]"
    }
    error [join $lines \n]
}

# OUTPUT

variable sizer::order {M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 RX RXB RY RYB RS RSB RT RB M10R MDR MD MDB CN CNB RPN RPP}

proc sizer::device_text {name device} {
    set fields {}
    foreach {key value} $device {
        # A whole number keeps its decimal point, because the layout scripts
        # divide widths in Tcl and an integer width would be divided as one.
        if {[string is double -strict $value] && $key in {width length}} {
            set value [format %g $value]
            if {[string is integer -strict $value]} {
                append value .0
            }
        }
        lappend fields $key $value
    }
    return "        $name {$fields}"
}

proc sizer::round_dict {values} {
    set result {}
    foreach {key value} $values {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.5g $value]
        }
        lappend result $key $value
    }
    return $result
}

proc sizer::sizing_text {input result mode command} {
    variable order
    set design [dict get $result design]
    set devices [dict get $design devices]
    set lines [list "# Written by $command; do not edit." \
        "# Widths are per finger in um, lengths in um, resistor lengths per segment." \
        "set sizes \{" "    cell csc_driver" "    ports \{vdd vcore vss inp inn outp outn ibias\}" "    devices \{"]
    foreach name $order {
        if {[dict exists $devices $name]} {
            lappend lines [device_text $name [dict get $devices $name]]
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $order} {
            lappend lines [device_text $name [dict get $devices $name]]
        }
    }
    lappend lines "    \}" "\}" ""

    set corners {}
    foreach {corner prediction} [dict get $result predictions] {
        set entry [round_dict [dict remove $prediction levels gm gm_pin operating range tolerance]]
        dict set entry levels [dict get $prediction levels]
        dict set entry gm [dict get $prediction gm]
        dict set entry gm_pin [dict get $prediction gm_pin]
        lassign [dict get $prediction operating] high low rest
        set branches {}
        foreach {name value} [dict get $rest currents] {
            dict set branches $name [format %.4f [expr {1e3 * $value}]]
        }
        dict set entry branch_ma $branches
        dict set corners $corner $entry
    }
    set worst {}
    foreach {name bound} [worst_bounds [dict get $result bounds]] {
        lassign $bound name corner value limit sense text
        dict set worst $name [list corner $corner value [format %.4g $value] limit $limit sense $sense where $text]
    }
    set predicted [dict create mode $mode \
        product [expr {$mode eq "csc" ? "yes" : "no: a comparison variant for the fixed-gate study"}] \
        specification [dict get $input specification] method [dict get $input method] \
        steering [dict get $design levels steering] design_levels [round_dict [dict get $design levels]] \
        corners $corners bounds $worst fixed_gate [fixed_gate_rule [dict get $result predictions]]]
    lappend lines "# Predictions of the sizer at every corner; the agreement study compares them" \
        "# with ngspice. gm is the model's internal value, gm_pin the value at the pins." \
        "set predicted \{"
    foreach {key value} $predicted {
        if {$key eq "corners"} {
            lappend lines "    corners \{"
            foreach {corner entry} $value {
                lappend lines "        $corner \{"
                foreach {field content} $entry {
                    lappend lines "            $field [list $content]"
                }
                lappend lines "        \}"
            }
            lappend lines "    \}"
        } elseif {$key in {bounds fixed_gate method specification design_levels}} {
            lappend lines "    $key \{"
            foreach {field content} $value {
                lappend lines "        $field [list $content]"
            }
            lappend lines "    \}"
        } else {
            lappend lines "    $key [list $value]"
        }
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc sizer::write_file {path text} {
    set part $path.part
    set handle [open $part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $part $path
}

# MAIN

proc sizer::main {argv} {
    variable root
    set options [dict create -spec [file join $root sizer specs csc_driver.tcl] \
        -out [file join $root sizes csc_driver.tcl] -report "" \
        -tables [file join $root build gmid] -mode csc]
    if {[llength $argv] % 2} {
        error "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key; the options are [dict keys $options]"
        }
        dict set options $key $value
    }
    set mode [dict get $options -mode]
    if {$mode ni {csc fixed_gate}} {
        error "unknown mode '$mode'; the modes are csc and fixed_gate"
    }
    device::use_folder [dict get $options -tables]
    set input [load_corners [read_specification [dict get $options -spec]]]
    set start [clock milliseconds]
    set result [size $input $mode]
    set command "tclsh sizer/csc_driver.tcl from [file tail [dict get $options -spec]]"
    if {$mode ne "csc"} {
        append command " in the fixed-gate mode"
    }
    set text [sizing_text $input $result $mode $command]
    write_file [dict get $options -out] $text
    if {[dict get $options -report] ne ""} {
        write_file [dict get $options -report] [report_text $input $result $mode $command]
    }
    summary $input $result $mode
    puts [format "sized in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc sizer::summary {input result mode} {
    set design [dict get $result design]
    puts "steering [dict get $design levels steering], swing asked [format %.3f [dict get $design asked_vppd]] Vppd"
    foreach {name bound} [worst_bounds [dict get $result bounds]] {
        puts "  [describe $bound][expr {[broken $bound] ? ", BROKEN" : ""}]"
    }
    if {$mode ne "csc"} {
        set limit [dict get $input specification stress_v]
        foreach {corner prediction} [dict get $result predictions] {
            set worst 0.0
            foreach operating [dict get $prediction operating] {
                lassign [largest_pair [dict get $design devices] $operating] value device pair
                set worst [expr {max($worst, $value)}]
            }
            puts [format "  %-8s predicted largest pair %.3f V, %+.3f V over %.2f V" $corner $worst [expr {$worst - $limit}] $limit]
        }
        puts "comparison variant, not a product"
    }
    set rule [dict get [fixed_gate_rule [dict get $result predictions]]]
    puts "fixed-gate level [dict get $rule level] V at [dict get $rule corner]"
}

proc sizer::table {header rows} {
    set lines [list "| [join $header " | "] |" "|[string repeat "---|" [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row " | "] |"
    }
    return [join $lines \n]
}

proc sizer::report_text {input result mode command} {
    set design [dict get $result design]
    set devices [dict get $design devices]
    set levels [dict get $design levels]
    set spec [dict get $input specification]
    set corner [dict get $input method design_corner]
    set out {}
    lappend out "<!-- Written by $command; do not edit. -->" "# Driver sizing" ""
    if {$mode ne "csc"} {
        lappend out "This is the fixed-gate comparison variant, not a product. The gates of M13 and M14 sit at the fixed-gate rule's level, and the sizer does not refuse it on stress." ""
    }
    lappend out "The sizer follows the method of \"A 40-Gb/s Modulator Driver Using Cascade Swing Compensation in 90 nm CMOS\", Section II-B. The swing and the load give the output current range. The levels of Z at both ends of the swing keep M11 above its saturation floor and M13 within the stress limit with margin, and Y follows from M13's gate voltage at both currents. M10 carries the diode's current at rest, so the gate bias is a scaled replica of the X-node path, and its current swing with R_Y and R_S gives the Y swing. R_X carries the pair's half current at rest, and the tail follows from the share of it that the pair steers at the specified input. Widths come from the gm/ID tables at the widths that are drawn, and every corner is then solved in DC from the same tables."
    lappend out "" "The sizer tries steering fractions from the highest down and keeps the first design that holds every bound at every corner. This one steers [dict get $levels steering] of the tail at [dict get $spec input_pp] Vppd in."
    lappend out "" "## Specification" "" [table {quantity value} [lmap {key value} $spec {list $key $value}]]
    lappend out "" "## Method" "" [table {choice value} [lmap {key value} [dict get $input method] {list $key $value}]]

    lappend out "" "## Devices" ""
    set rows {}
    foreach {name device} $devices {
        if {[dict get $device kind] in {nfet nfet_iso pfet}} {
            lappend rows [list $name [dict get $device kind] [dict get $device width] [dict get $device length] [dict get $device fingers] \
                "[dict get $device drain] [dict get $device gate] [dict get $device source] [dict get $device body]"]
        }
    }
    lappend out [table {device kind "W per finger (um)" "L (um)" fingers "drain gate source body"} $rows]
    set rows {}
    foreach {name device} $devices {
        if {[dict get $device kind] eq "res_high_po"} {
            lappend rows [list $name "[dict get $device plus], [dict get $device minus]" [dict get $device width] \
                [dict get $device length] "[dict get $device segments] in [dict get $device arrangement]" \
                [format %.0f [device::resistance $device $corner]]]
        }
    }
    lappend out "" [table [list resistor "from, to" "W (um)" "L per segment (um)" segments "ohm at $corner"] $rows]
    set rows {}
    foreach {name device} $devices {
        if {[dict get $device kind] eq "cap_mim"} {
            lappend rows [list $name "[dict get $device top], [dict get $device bottom]" "[dict get $device width] x [dict get $device length]" \
                [format %.0f [expr {1e15 * [device::capacitance $device $corner]}]]]
        }
    }
    lappend out "" [table [list capacitor "top, bottom" "W x L (um)" "fF at $corner"] $rows]

    lappend out "" "## Design levels at $corner" "" [table {level value} [lmap {key value} [round_dict $levels] {list $key $value}]]

    lappend out "" "## Predictions" "" "DC from the tables at every corner. Gain and bandwidth come from the half circuit at rest with the wiring allowance of the method. The X time constants are the X capacitance over the X conductance at the level that each edge settles to." ""
    set rows {}
    foreach {name prediction} [dict get $result predictions] {
        lappend rows [list $name [format %.3f [dict get $prediction swing_vppd]] [format %.2f [dict get $prediction supply_ma]] \
            [format %.2f [dict get $prediction gain_db]] [format %.3f [dict get $prediction bandwidth_ghz]] \
            [format %.1f [dict get $prediction x_rise_ps]] [format %.1f [dict get $prediction x_fall_ps]]]
    }
    lappend out [table {corner "swing (Vppd)" "supply (mA)" "gain (dB)" "bandwidth (GHz)" "X rise (ps)" "X fall (ps)"} $rows]
    lappend out "" "Node voltages with OUTN at the bottom (+[expr {[dict get $spec input_pp] / 2.0}] V in) and at the top of its swing:" ""
    set rows {}
    foreach {name prediction} [dict get $result predictions] {
        set low [dict get $prediction levels low_out]
        set high [dict get $prediction levels high_out]
        lappend rows [list $name {*}[lmap node {x y z outn current_ma} {dict get $low $node}] {*}[lmap node {x y z outn current_ma} {dict get $high $node}]]
    }
    lappend out [table {corner "X" "Y" "Z" "OUTN" "I13 (mA)" "X" "Y" "Z" "OUTN" "I13 (mA)"} $rows]

    lappend out "" "## Bounds" "" "The worst case of each bound over the corners, the two ends of the swing, the input range and ibias and the common mode off nominal." ""
    set rows {}
    foreach {name bound} [worst_bounds [dict get $result bounds]] {
        lassign $bound name where value limit sense text
        lappend rows [list $name $text [format %.4g $value] [expr {$sense eq "max" ? "at most" : "at least"}]\ $limit $where \
            [expr {[broken $bound] ? "broken" : "held"}]]
    }
    lappend out [table {bound where worst limit corner state} $rows]

    set rule [fixed_gate_rule [dict get $result predictions]]
    lappend out "" "## Fixed-gate level" "" "The highest fixed gate that keeps M13 saturated at the bottom of the swing is Y = OUT_min + VGS13(I_max) - VDSAT13. It is lowest at [dict get $rule corner], [dict get $rule level] V, and the y_node_fixed fault takes that level." ""
    set rows {}
    foreach {name entry} [dict get $rule corners] {
        lappend rows [list $name {*}[lmap key {out_min current_ma vgs13 vdsat13 level} {dict get $entry $key}]]
    }
    lappend out [table {corner "OUT_min (V)" "I_max (mA)" "VGS13 (V)" "VDSAT13 (V)" "level (V)"} $rows]

    lappend out "" "## Attempts" "" "Steering fractions tried before this design, with the bounds that refused them." ""
    set rows {}
    foreach attempt [dict get $result attempts] {
        set refused [dict get $attempt refused]
        lappend rows [list [format %.2f [dict get $attempt steering]] [expr {[llength $refused] ? [join $refused "; "] : "none"}]]
    }
    lappend out [table {steering refused} $rows]
    return [join $out \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizer::main $argv} message]} {
        puts stderr "sizer refused, nothing written: $message"
        exit 1
    }
}
