source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval driver {
    variable tolerance 1e-5
    variable store
    variable count 0
}

# SOLVERS

# Root of a function that falls from positive to negative over [low, high],
# by bisection; the function is named by a command prefix.
proc driver::falling_root {function low high what} {
    variable tolerance
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low < 0} {
        return $low
    }
    if {$f_high > 0} {
        return $high
    }
    # Illinois false position, with a bisection step when it stalls
    set side 0
    for {set count 0} {$count < 200} {incr count} {
        if {$high - $low <= $tolerance} {
            break
        }
        set middle [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        if {!($middle > $low && $middle < $high) || $count % 8 == 7} {
            set middle [expr {0.5 * ($low + $high)}]
        }
        set f_middle [{*}$function $middle]
        if {$f_middle == 0} {
            return $middle
        }
        if {$f_middle > 0} {
            set low $middle
            set f_low $f_middle
            if {$side == -1} {
                set f_high [expr {0.5 * $f_high}]
            }
            set side -1
        } else {
            set high $middle
            set f_high $f_middle
            if {$side == 1} {
                set f_low [expr {0.5 * $f_low}]
            }
            set side 1
        }
        if {abs($f_middle) < 1e-12} {
            return $middle
        }
    }
    if {$high - $low > $tolerance} {
        error "no $what found to $tolerance V in 200 steps"
    }
    return [expr {0.5 * ($low + $high)}]
}

# CIRCUIT

# Everything the solver needs from the sizing file and the corner: devices,
# resistances and the conditions of the run.
proc driver::circuit {sizes corner conditions} {
    set devices [dict get $sizes devices]
    set circuit [dict create corner $corner devices $devices]
    foreach name {RX RXB RY RYB RS RSB RT RB RPN RPP} {
        if {[dict exists $devices $name]} {
            dict set circuit ohms $name [device::resistance [dict get $devices $name] $corner]
        }
    }
    variable store
    variable count
    incr count
    set store(c$count) [dict merge $circuit $conditions]
    return c$count
}

# Circuits are kept by handle, so that solver callbacks carry a short word
# rather than the whole dict.
proc driver::get {handle args} {
    variable store
    return [dict get $store($handle) {*}$args]
}

proc driver::has {handle name} {
    variable store
    return [dict exists $store($handle) devices $name]
}

proc driver::release {handle} {
    variable store
    unset store($handle)
}

proc driver::ids {circuit name vg vd vs} {
    variable store
    set device [dict get $store($circuit) devices $name]
    set vb [expr {[dict get $device kind] eq "nfet_iso" ? $vs : 0.0}]
    return [device::current $device [get $circuit corner] [expr {$vg - $vs}] [expr {$vd - $vs}] [expr {$vs - $vb}]]
}

# Tail reference: RT from VDD into the diode M4.
proc driver::reference_balance {circuit nt} {
    set vdd [get $circuit vdd]
    return [expr {($vdd - $nt) / [get $circuit ohms RT] - [ids $circuit M4 $nt $nt 0]}]
}

# Gate bias of M9 and M10: RB from VDD and the reference current into the
# diodes M10R over MDR.
proc driver::diode_balance {circuit name source current v} {
    return [expr {$current - [ids $circuit $name $v $v $source]}]
}

proc driver::bias {circuit} {
    set vdd [get $circuit vdd]
    if {![has $circuit M10R]} {
        return [dict create vb 0.0 xr 0.0 current 0.0]
    }
    set iref [get $circuit ibias]
    set low $iref
    set high [expr {$iref + $vdd / [get $circuit ohms RB]}]
    variable tolerance
    while {$high - $low > 1e-10} {
        set current [expr {0.5 * ($low + $high)}]
        set xr [falling_root [list driver::diode_balance $circuit MDR 0.0 $current] 0.0 $vdd MDR]
        set vb [falling_root [list driver::diode_balance $circuit M10R $xr $current] $xr $vdd M10R]
        set supplied [expr {($vdd - $vb) / [get $circuit ohms RB] + $iref}]
        if {$supplied > $current} {
            set low $current
        } else {
            set high $current
        }
    }
    return [dict create vb $vb xr $xr current $current]
}

# The Y node that an X node feeds: side a is X, whose M10 draws from Y'
# (RYB over RSB); side b is X', whose M9 draws from Y (RY over RS).
proc driver::y_balance {circuit side source vb y} {
    set vdd [get $circuit vdd]
    lassign [expr {$side eq "a" ? {RYB RSB M10} : {RY RS M9}}] up down cascode
    return [expr {($vdd - $y) / [get $circuit ohms $up] - $y / [get $circuit ohms $down] \
        - [ids $circuit $cascode $vb $y $source]}]
}

# Without M9 and M10 (the fixed-gate variant) each Y is its divider alone.
proc driver::y_level {circuit side x vb} {
    variable store
    if {![dict exists $store($circuit) devices M9]} {
        lassign [expr {$side eq "a" ? {RYB RSB} : {RY RS}}] up down
        set top [get $circuit ohms $up]
        set bottom [get $circuit ohms $down]
        return [expr {[get $circuit vdd] * $bottom / ($top + $bottom)}]
    }
    return [falling_root [list driver::y_balance $circuit $side $x $vb] $x [get $circuit vdd] Y]
}

# Current into an X node less the current out of it, for a given X.
proc driver::x_balance {circuit side gate tail vb x} {
    set vdd [get $circuit vdd]
    set rx [get $circuit ohms [expr {$side eq "a" ? "RX" : "RXB"}]]
    set pair [expr {$side eq "a" ? "M7" : "M8"}]
    set diode [expr {$side eq "a" ? "MD" : "MDB"}]
    set cascode [expr {$side eq "a" ? "M10" : "M9"}]
    set feed 0.0
    if {[has $circuit $cascode]} {
        set y [y_level $circuit $side $x $vb]
        set feed [ids $circuit $cascode $vb $y $x]
    }
    return [expr {($vdd - $x) / $rx + $feed - [ids $circuit $pair $gate $x $tail] - [ids $circuit $diode $x $x 0.0]}]
}

proc driver::x_level {circuit side gate tail vb} {
    return [falling_root [list driver::x_balance $circuit $side $gate $tail $vb] 0.0 [get $circuit vdd] X]
}

# Tail current less the pair's current, for a given tail node.
proc driver::tail_balance {circuit nt vb tail} {
    set inp [get $circuit inp]
    set inn [get $circuit inn]
    set xa [x_level $circuit a $inn $tail $vb]
    set xb [x_level $circuit b $inp $tail $vb]
    set sink [expr {[ids $circuit M5 $nt $tail 0.0] + [ids $circuit M6 $nt $tail 0.0]}]
    return [expr {[ids $circuit M7 $inn $xa $tail] + [ids $circuit M8 $inp $xb $tail] - $sink}]
}

# Output current of M11 less that of M13 for a given Z.
proc driver::z_balance {circuit lower upper x y load z} {
    set vdd [get $circuit vdd]
    set current [ids $circuit $lower $x $z 0.0]
    set out [expr {$vdd - $current * $load}]
    return [expr {[ids $circuit $upper $y $out $z] - $current}]
}

proc driver::output {circuit lower upper pullup x y} {
    set rp [get $circuit ohms $pullup]
    set rl [get $circuit load]
    set load [expr {$rp * $rl / ($rp + $rl)}]
    set z [falling_root [list driver::z_balance $circuit $lower $upper $x $y $load] 0.0 $y Z]
    set current [ids $circuit $lower $x $z 0.0]
    return [dict create z $z current $current out [expr {[get $circuit vdd] - $current * $load}]]
}

# OPERATING POINT

# DC solution of the whole driver for inp and inn at the pins.
proc driver::solve {circuit} {
    set vdd [get $circuit vdd]
    set nt [falling_root [list driver::reference_balance $circuit] 0.0 [expr {min($vdd, 1.8)}] nt]
    set bias [bias $circuit]
    set vb [dict get $bias vb]
    set top [expr {min([get $circuit inp], [get $circuit inn])}]
    set tail [falling_root [list driver::tail_balance $circuit $nt $vb] 0.0 $top tail]
    set inp [get $circuit inp]
    set inn [get $circuit inn]
    set x [x_level $circuit a $inn $tail $vb]
    set xb [x_level $circuit b $inp $tail $vb]
    set yb [y_level $circuit a $x $vb]
    set y [y_level $circuit b $xb $vb]
    set a [output $circuit M11 M13 RPN $x $y]
    set b [output $circuit M12 M14 RPP $xb $yb]
    set nodes [dict create vdd $vdd vss 0.0 inp $inp inn $inn nt $nt tail $tail ibias $vb xr [dict get $bias xr] \
        x $x xb $xb y $y yb $yb z [dict get $a z] zb [dict get $b z] outn [dict get $a out] outp [dict get $b out]]

    set currents [dict create bias [dict get $bias current]]
    foreach {name pair} {RX {vdd x} RXB {vdd xb} RY {vdd y} RYB {vdd yb} RS {y vss} RSB {yb vss} RT {vdd nt} RPN {vdd outn} RPP {vdd outp}} {
        if {![dict exists [get $circuit ohms] $name]} {
            continue
        }
        lassign $pair plus minus
        dict set currents $name [expr {([dict get $nodes $plus] - [dict get $nodes $minus]) / [get $circuit ohms $name]}]
    }
    if {[has $circuit RB]} {
        dict set currents RB [expr {($vdd - $vb) / [get $circuit ohms RB]}]
    }
    set operating [dict create nodes $nodes currents $currents devices {}]
    foreach {name device} [get $circuit devices] {
        if {[dict get $device kind] ni {nfet nfet_iso}} {
            continue
        }
        foreach terminal {drain gate source body} {
            set $terminal [dict get $nodes [dict get $device $terminal]]
        }
        set point [device::point $device [get $circuit corner] [expr {$gate - $source}] [expr {$drain - $source}] [expr {$source - $body}]]
        dict set point VGS [expr {$gate - $source}]
        dict set point VDS [expr {$drain - $source}]
        dict set point VSB [expr {$source - $body}]
        dict set operating devices $name $point
    }
    return $operating
}
