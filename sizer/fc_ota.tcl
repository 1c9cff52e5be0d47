#!/usr/bin/env tclsh
# Usage: tclsh sizer/fc_ota.tcl ?-spec FILE? ?-out FILE? ?-models FILE?

set sizer_folder [file dirname [file normalize [info script]]]
source [file join $sizer_folder .. gmid lookup.tcl]
source [file join $sizer_folder .. gmid corners.tcl]
source [file join $sizer_folder sizes.tcl]

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable specification_keys {vcore input_cm output_cm ibias_ua gain_db offset_mv corners design_corner}
    variable method_keys {tail_ua cascode_ua cmfb_share_ua cmfb_tail_ua top_vsd sink_vds capacitor_um devices}
    variable roles {mirror input top top_cmfb pcascode ncascode cmfb pbias nbias}
    variable biased_roles {mirror input top top_cmfb pcascode ncascode cmfb}
    variable ports {vcore vss inp inn outp outn vcm ibias sensep sensen}
}

# INPUT

proc ota::read_specification {path} {
    variable specification_keys
    variable method_keys
    variable roles
    variable biased_roles
    lassign [sizes::read_specification $path $specification_keys $method_keys] specification method
    foreach {name value keys} [list specification $specification $specification_keys method $method $method_keys] {
        foreach key $keys {
            if {$key ni {corners design_corner devices} && ![string is double -strict [dict get $value $key]]} {
                error "$path: $name $key '[dict get $value $key]' is not a number"
            }
        }
    }

    set devices [dict get $method devices]
    foreach role $roles {
        if {![dict exists $devices $role]} {
            error "$path: method devices has no $role"
        }
        set device [dict get $devices $role]
        set wanted [expr {$role in $biased_roles ? {kind width length gmid} : {kind width length}}]
        foreach key $wanted {
            if {![dict exists $device $key]} {
                error "$path: device $role has no $key"
            }
        }
        set kind [dict get $device kind]
        if {$kind ni {nfet pfet}} {
            error "$path: device $role: kind '$kind' is not nfet or pfet"
        }
        if {[dict get $device width] ni [kit::finger_widths $kind]} {
            error "$path: device $role: finger width [dict get $device width] um is not one of the $kind widths [kit::finger_widths $kind] um"
        }
    }
    foreach role [dict keys $devices] {
        if {$role ni $roles} {
            error "$path: unknown device role '$role'"
        }
    }
    return [dict create specification $specification method $method]
}

proc ota::corners {input} {
    variable root
    set path [dict get $input specification corners]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $root $path]
    }
    return [lmap corner [gmid::read_corners $path] {dict get $corner name}]
}

# DEVICE TABLES

proc ota::table {input role corner} {
    set device [dict get $input method devices $role]
    return [gmid::table_for [dict get $device kind] [dict get $device width] $corner]
}

proc ota::role_value {input role key} {
    return [dict get $input method devices $role $key]
}

# The pfet tables hold VSB 0 only, so the pfet cascode is taken without its
# body effect. Its real VGS is larger, which leaves the top sources less VSD
# than predicted; top_vsd carries that margin.
proc ota::body {input role vsb} {
    return [expr {[role_value $input $role kind] eq "pfet" ? 0.0 : $vsb}]
}

# Current per um and VGS of a role at its gm/ID.
proc ota::density {input role corner vds vsb} {
    set point [gmid::lookup [table $input $role $corner] L [role_value $input $role length] \
        VDS $vds VSB [body $input $role $vsb] gmid [role_value $input $role gmid]]
    return [list [dict get $point ID] [dict get $point VGS]]
}

# The operating point of a device of fingers fingers carrying current amperes.
proc ota::operating {input role corner fingers current vds vsb} {
    set table [table $input $role $corner]
    set length [role_value $input $role length]
    set width [expr {$fingers * [role_value $input $role width]}]
    set vsb [body $input $role $vsb]
    set wanted [expr {$current / $width}]
    set low 0.0
    set high 1.8
    if {[dict get [gmid::lookup $table L $length VDS $vds VSB $vsb VGS $high] ID] < $wanted} {
        error "$role of $fingers fingers cannot carry [format %.3g [expr {$current * 1e6}]] uA below VGS 1.8 V at $corner"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[dict get [gmid::lookup $table L $length VDS $vds VSB $vsb VGS $middle] ID] < $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set point [gmid::lookup $table L $length VDS $vds VSB $vsb VGS [expr {0.5 * ($low + $high)}]]
    foreach key {gm_pin gds_pin gmb_pin} {
        dict set point $key [expr {[dict get $point $key] * $width}]
    }
    return $point
}

# Current per um of a diode-connected role at the VGS given.
proc ota::diode_density {input role corner vgs} {
    set point [gmid::lookup [table $input $role $corner] L [role_value $input $role length] \
        VDS $vgs VSB 0 VGS $vgs]
    return [dict get $point ID]
}

proc ota::fingers_for {current density width} {
    return [expr {max(1, int(round($current / ($density * $width))))}]
}

# MATCHED PAIRS
# The layout draws a matched pair in units of two fingers, and the input
# pair in two rows of units with equal counts a side, so a pair device gets
# an even count and the input pair a multiple of four.
proc ota::even_fingers {count} {
    return [expr {max(2, 2 * int(round($count / 2.0)))}]
}

proc ota::quad_fingers {count} {
    return [expr {max(4, 4 * int(round($count / 4.0)))}]
}

# The reference of a mirror is moved by up to two fingers from the count
# that its density asks, nearest first and upward first, until every
# mirrored pair (ratio times the reference) comes within 2% of an even count.
proc ota::mirror_reference {count ratios} {
    foreach step {0 1 -1 2 -2} {
        set reference [expr {$count + $step}]
        if {$reference < 1} {
            continue
        }
        set fits 1
        foreach ratio $ratios {
            set mirrored [expr {$ratio * $reference}]
            set even [expr {2 * round($mirrored / 2.0)}]
            if {$even < 2 || abs($mirrored - $even) > 0.02 * $mirrored} {
                set fits 0
            }
        }
        if {$fits} {
            return $reference
        }
    }
    error "no reference within two fingers of $count gives even mirrored pairs at ratios $ratios"
}

# MISMATCH

# Pelgrom coefficients of VTH in V um from the kit's matching constants,
# which the models divide by sqrt(l w mult) per device.
proc ota::matching {models} {
    if {![file isfile $models]} {
        error "$models: no model file with the kit's matching constants"
    }
    set handle [open $models]
    set text [read $handle]
    close $handle
    set found {}
    foreach kind {nfet pfet} {
        if {![regexp "sw_mm_vth0_sky130_fd_pr__${kind}_01v8 = (\[0-9.eE+-\]+)" $text -> value]} {
            error "$models: no matching constant sw_mm_vth0_sky130_fd_pr__${kind}_01v8"
        }
        dict set found $kind $value
    }
    return $found
}

# The nfet model scales its VTH shift, mismatch included, by a factor of
# l and w (delvto of sky130_fd_pr__nfet_01v8); the pfet adds its mismatch
# unscaled.
proc ota::vth_sigma {matching kind width length fingers} {
    set sigma [expr {[dict get $matching $kind] / sqrt($width * $length * $fingers)}]
    if {$kind eq "nfet"} {
        set sigma [expr {$sigma * (0.008 * 8 / $length + 0.992) * (0.035 * 7 / $width + 0.965) \
            * (0.001 * 56 / ($width * $length) + 0.999)}]
    }
    return $sigma
}

# SIZING

proc ota::size {input} {
    set spec [dict get $input specification]
    set method [dict get $input method]
    set corner [dict get $spec design_corner]
    set vcore [dict get $spec vcore]
    set out_cm [dict get $spec output_cm]
    set top_vsd [dict get $method top_vsd]
    set sink_vds [dict get $method sink_vds]
    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    set i_in [expr {[dict get $method tail_ua] * 0.5e-6}]
    set i_cascode [expr {[dict get $method cascode_ua] * 1e-6}]
    set i_share [expr {[dict get $method cmfb_share_ua] * 1e-6}]
    set i_cmfb_tail [expr {[dict get $method cmfb_tail_ua] * 1e-6}]
    set i_top [expr {$i_in + $i_cascode - $i_share}]
    set fold [expr {$vcore - $top_vsd}]
    set width {}
    foreach role [dict keys [dict get $method devices]] {
        dict set width $role [role_value $input $role width]
    }

    # Mirrors from ibias
    lassign [density $input mirror $corner $sink_vds 0] density_mirror
    set reference [mirror_reference [fingers_for $ibias $density_mirror [dict get $width mirror]] \
        [list [expr {$i_cascode / $ibias}]]]
    set unit [expr {$ibias / $reference}]
    set fingers [dict create MB $reference]
    foreach {name current} [list MT [expr {2 * $i_in}] MN $i_cascode MTC $i_cmfb_tail MBP $ibias MBPC $ibias] {
        dict set fingers $name [expr {max(1, int(round($current / $unit)))}]
    }

    # Top sources and their diodes
    lassign [density $input top $corner $top_vsd 0] density_top
    dict set fingers MPB [mirror_reference [fingers_for $ibias $density_top [dict get $width top]] \
        [list [expr {$i_top / $ibias}]]]
    dict set fingers MP [expr {max(1, int(round($i_top * [dict get $fingers MPB] / $ibias)))}]
    dict set fingers MPBN [dict get $fingers MPB]
    lassign [density $input top_cmfb $corner $top_vsd 0] density_share
    dict set fingers MPD [mirror_reference [fingers_for $i_cmfb_tail $density_share [dict get $width top_cmfb]] \
        [list [expr {$i_share / $i_cmfb_tail}]]]
    dict set fingers MPF [expr {max(1, int(round($i_share * [dict get $fingers MPD] / $i_cmfb_tail)))}]

    # Input pair, with the tail node where its VGS puts it
    set tail_node 0.5
    for {set step 0} {$step < 8} {incr step} {
        lassign [density $input input $corner [expr {$fold - $tail_node}] $tail_node] density_input vgs_input
        set tail_node [expr {[dict get $spec input_cm] - $vgs_input}]
    }
    dict set fingers M1 [quad_fingers [expr {$i_in / ($density_input * [dict get $width input])}]]

    # Cascodes
    lassign [density $input pcascode $corner [expr {$fold - $out_cm}] $top_vsd] density_pc vgs_pc
    dict set fingers MPC [even_fingers [expr {$i_cascode / ($density_pc * [dict get $width pcascode])}]]
    lassign [density $input ncascode $corner [expr {$out_cm - $sink_vds}] $sink_vds] density_nc vgs_nc
    dict set fingers MNC [even_fingers [expr {$i_cascode / ($density_nc * [dict get $width ncascode])}]]

    # Common-mode sense pairs
    set cmfb_tail_node 0.2
    for {set step 0} {$step < 8} {incr step} {
        lassign [density $input cmfb $corner 0.5 $cmfb_tail_node] density_cmfb vgs_cmfb
        set cmfb_tail_node [expr {$out_cm - $vgs_cmfb}]
    }
    dict set fingers MC [even_fingers [expr {$i_cmfb_tail / 2 / ($density_cmfb * [dict get $width cmfb])}]]

    # Cascode gate diodes, sized so that their VGS puts the fold and sink
    # nodes at the chosen levels at the design corner
    set bias_current [expr {$unit * [dict get $fingers MBPC]}]
    set vgs_pbias [expr {$top_vsd + $vgs_pc}]
    dict set fingers MPBC [fingers_for $bias_current [diode_density $input pbias $corner $vgs_pbias] [dict get $width pbias]]
    set vgs_nbias [expr {$sink_vds + $vgs_nc}]
    dict set fingers MNBC [fingers_for $ibias [diode_density $input nbias $corner $vgs_nbias] [dict get $width nbias]]

    return $fingers
}

# The devices of the cell: role, terminals and fingers.
proc ota::devices {input fingers} {
    set roles {
        MB mirror MT mirror MN1 mirror MN2 mirror MTA mirror MTB mirror MBP mirror MBPC mirror
        M1 input M2 input MP1 top MP2 top MPB top MPBN top MPF1 top_cmfb MPF2 top_cmfb MPD top_cmfb
        MPC1 pcascode MPC2 pcascode MNC1 ncascode MNC2 ncascode MPBC pbias MNBC nbias
        MCA1 cmfb MCA2 cmfb MCB1 cmfb MCB2 cmfb
    }
    set terminals {
        MB {ibias ibias vss vss MB} MT {tail ibias vss vss MT} MN1 {s1 ibias vss vss MN} MN2 {s2 ibias vss vss MN}
        MTA {ta ibias vss vss MTC} MTB {tb ibias vss vss MTC} MBP {bp ibias vss vss MBP} MBPC {bpc ibias vss vss MBPC}
        M1 {f1 inp tail vss M1} M2 {f2 inn tail vss M1}
        MP1 {f1 bp vcore vcore MP} MP2 {f2 bp vcore vcore MP} MPB {bp bp vcore vcore MPB} MPBN {bnc bp vcore vcore MPBN}
        MPF1 {f1 cmfb vcore vcore MPF} MPF2 {f2 cmfb vcore vcore MPF} MPD {cmfb cmfb vcore vcore MPD}
        MPC1 {outn bpc f1 vcore MPC} MPC2 {outp bpc f2 vcore MPC}
        MNC1 {outn bnc s1 vss MNC} MNC2 {outp bnc s2 vss MNC}
        MPBC {bpc bpc vcore vcore MPBC} MNBC {bnc bnc vss vss MNBC}
        MCA1 {vcore sensep ta vss MC} MCA2 {cmfb vcm ta vss MC} MCB1 {vcore sensen tb vss MC} MCB2 {cmfb vcm tb vss MC}
    }
    set devices {}
    foreach {name role} $roles {
        lassign [dict get $terminals $name] drain gate source body group
        dict set devices $name [dict create kind [role_value $input $role kind] drain $drain gate $gate \
            source $source body $body width [role_value $input $role width] \
            length [role_value $input $role length] fingers [dict get $fingers $group]]
    }
    set side [dict get $input method capacitor_um]
    dict set devices CC1 [dict create kind cap_mim top outn bottom vss width $side length $side]
    dict set devices CC2 [dict create kind cap_mim top outp bottom vss width $side length $side]
    return $devices
}

# PREDICTIONS

# Node levels and small-signal values of one side at rest. The fold and the
# sink node are found from the cascode gate diodes at this corner.
proc ota::predict {input devices corner} {
    set spec [dict get $input specification]
    set vcore [dict get $spec vcore]
    set out_cm [dict get $spec output_cm]
    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    set unit [expr {$ibias / [dict get $devices MB fingers]}]
    set current {}
    foreach name {MT MN1 MBPC} {
        dict set current $name [expr {$unit * [dict get $devices $name fingers]}]
    }
    set i_in [expr {[dict get $current MT] / 2}]
    set i_cascode [dict get $current MN1]
    set i_top [expr {$i_in + $i_cascode}]
    set i_share [expr {$i_top * [dict get $devices MPF1 fingers] / \
        double([dict get $devices MPF1 fingers] + [dict get $devices MP1 fingers])}]

    set pbias [operating $input pbias $corner [dict get $devices MPBC fingers] [dict get $current MBPC] 0.9 0]
    set nbias [operating $input nbias $corner [dict get $devices MNBC fingers] [expr {$ibias * [dict get $devices MPBN fingers] / double([dict get $devices MPB fingers])}] 0.9 0]
    set bpc [expr {$vcore - [dict get $pbias VGS]}]
    set bnc [dict get $nbias VGS]

    set fold [expr {$vcore - 0.3}]
    set sink 0.3
    set tail 0.5
    for {set step 0} {$step < 12} {incr step} {
        set pcascode [operating $input pcascode $corner [dict get $devices MPC1 fingers] $i_cascode [expr {$fold - $out_cm}] [expr {$vcore - $fold}]]
        set fold [expr {min($vcore - 0.02, $bpc + [dict get $pcascode VGS])}]
        set ncascode [operating $input ncascode $corner [dict get $devices MNC1 fingers] $i_cascode [expr {$out_cm - $sink}] $sink]
        set sink [expr {max(0.02, $bnc - [dict get $ncascode VGS])}]
        set pair [operating $input input $corner [dict get $devices M1 fingers] $i_in [expr {$fold - $tail}] $tail]
        set tail [expr {max(0.02, [dict get $spec input_cm] - [dict get $pair VGS])}]
    }
    set top [operating $input top $corner [dict get $devices MP1 fingers] [expr {$i_top - $i_share}] [expr {$vcore - $fold}] 0]
    set share [operating $input top_cmfb $corner [dict get $devices MPF1 fingers] $i_share [expr {$vcore - $fold}] 0]
    set sinker [operating $input mirror $corner [dict get $devices MN1 fingers] $i_cascode $sink 0]

    set gds_fold [expr {[dict get $top gds_pin] + [dict get $share gds_pin] + [dict get $pair gds_pin]}]
    set r_up [expr {([dict get $pcascode gm_pin] + [dict get $pcascode gmb_pin] + [dict get $pcascode gds_pin]) \
        / ([dict get $pcascode gds_pin] * $gds_fold)}]
    set r_down [expr {([dict get $ncascode gm_pin] + [dict get $ncascode gmb_pin] + [dict get $ncascode gds_pin]) \
        / ([dict get $ncascode gds_pin] * [dict get $sinker gds_pin])}]
    set r_out [expr {$r_up * $r_down / ($r_up + $r_down)}]
    set gain [expr {[dict get $pair gm_pin] * $r_out}]
    return [dict create gain_db [expr {20 * log10($gain)}] fold_v $fold sink_v $sink tail_v $tail \
        top_vdsat [dict get $top VDSAT] sink_vdsat [dict get $sinker VDSAT] \
        gm_input [dict get $pair gm_pin] gm_top [dict get $top gm_pin] gm_share [dict get $share gm_pin] \
        gm_sink [dict get $sinker gm_pin]]
}

# Input-referred offset sigma of the pair and the current sources of both
# sides; the cascodes and the common-mode sense add none to first order.
proc ota::offset_sigma {devices prediction matching} {
    set gm_input [dict get $prediction gm_input]
    set total 0.0
    set parts {}
    foreach {name gm} [list M1 $gm_input MP1 [dict get $prediction gm_top] MPF1 [dict get $prediction gm_share] \
            MN1 [dict get $prediction gm_sink]] {
        set device [dict get $devices $name]
        set sigma [vth_sigma $matching [dict get $device kind] [dict get $device width] \
            [dict get $device length] [dict get $device fingers]]
        set part [expr {sqrt(2.0) * $sigma * $gm / $gm_input}]
        dict set parts $name [expr {$part * 1e3}]
        set total [expr {$total + $part * $part}]
    }
    return [list [expr {sqrt($total) * 1e3}] $parts]
}

# OUTPUT

proc ota::sizing_text {input devices predictions sigma parts command} {
    variable ports
    set lines [list "# Written by sizer/fc_ota.tcl $command; edit the specification and run the sizer again." \
        "# Widths are per finger in um, lengths in um." "set sizes \{" "    cell fc_ota" "    ports \{$ports\}" "    devices \{"]
    dict for {name device} $devices {
        set fields [join [lmap {key value} $device {list $key $value}]]
        lappend lines [format "        %-5s \{%s\}" $name $fields]
    }
    lappend lines "    \}" "\}" "" "# Predicted from the gm/ID tables at rest: DC gain in dB and node levels in V by corner," \
        "# and the input-referred offset sigma in mV at the design corner from the kit's matching constants." \
        "set predictions \{"
    dict for {corner values} $predictions {
        set fields [join [lmap {key value} $values {list $key [format %.4g $value]}]]
        lappend lines "    $corner \{$fields\}"
    }
    lappend lines "    offset_sigma_mv [format %.3f $sigma]"
    lappend lines "    offset_parts_mv \{[join [lmap {key value} $parts {list $key [format %.3f $value]}]]\}"
    lappend lines "\}"
    return [join $lines \n]\n
}

proc ota::run {arguments} {
    variable root
    set options [dict create -spec [file join $root sizer specs fc_ota.tcl] -out [file join $root sizes fc_ota.tcl] \
        -models $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_global.spice]
    if {[llength $arguments] % 2} {
        error "usage: tclsh sizer/fc_ota.tcl ?-spec FILE? ?-out FILE? ?-models FILE?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key; the options are [dict keys $options]"
        }
        dict set options $key $value
    }
    set input [read_specification [dict get $options -spec]]
    set devices [devices $input [size $input]]
    set predictions {}
    foreach corner [corners $input] {
        dict set predictions $corner [predict $input $devices $corner]
    }
    set matching [matching [dict get $options -models]]
    lassign [offset_sigma $devices [dict get $predictions [dict get $input specification design_corner]] $matching] sigma parts

    set least [lindex [lsort -real [lmap {corner values} $predictions {dict get $values gain_db}]] 0]
    if {$least < [dict get $input specification gain_db]} {
        error "predicted DC gain $least dB is below [dict get $input specification gain_db] dB at some corner"
    }
    set out [dict get $options -out]
    set spec [dict get $options -spec]
    if {[string first $root/ $spec] == 0} {
        set spec [string range $spec [string length $root/] end]
    }
    set text [sizing_text $input $devices $predictions $sigma $parts "from $spec"]
    set part $out.part
    set handle [open $part w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {sizes::read_file $part} message]} {
        file delete $part
        error "the sizing written does not read back: $message"
    }
    file rename -force $part $out
    return [list $sigma $least]
}

if {[info exists argv0] && [file tail $argv0] eq "fc_ota.tcl"} {
    if {[catch {ota::run $argv} result]} {
        puts stderr "fc_ota not sized: $result"
        exit 1
    }
    lassign $result sigma least
    puts [format "fc_ota sized: offset sigma %.3f mV, least predicted DC gain %.1f dB" $sigma $least]
}
