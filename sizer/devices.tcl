source [file join [file dirname [file normalize [info script]]] .. gmid lookup.tcl]
source [file join [file dirname [file normalize [info script]]] .. gmid corners.tcl]

namespace eval device {
    variable tables {}
    variable passives {}
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build gmid]
}

# TABLES

proc device::use_folder {path} {
    variable folder
    variable tables
    variable passives
    variable fast
    set folder [file normalize $path]
    set gmid::table_folder $folder
    set gmid::table_cache {}
    array unset fast
    set tables {}
    set passives {}
}

# One table per device kind, finger width and corner. A width that has no
# table of its own is refused: the models change parameter sets with width.
proc device::table {kind width corner} {
    variable tables
    set model [expr {$kind eq "nfet_iso" ? "nfet" : $kind}]
    set key "$model [format %g $width] $corner"
    if {[dict exists $tables $key]} {
        return [dict get $tables $key]
    }
    set loaded [gmid::table_for $model $width $corner]
    set vgs [dict get $loaded axes VGS]
    dict set loaded vgs_first [lindex $vgs 0]
    dict set loaded vgs_step [expr {([lindex $vgs end] - [lindex $vgs 0]) / ([llength $vgs] - 1)}]
    dict set loaded vgs_count [llength $vgs]
    dict set tables $key $loaded
    return $loaded
}

# Position on an axis: lower index, upper index, fraction, clamped to the ends.
proc device::place {values x} {
    set last [expr {[llength $values] - 1}]
    if {$x <= [lindex $values 0]} {
        return [list 0 [expr {min(1, $last)}] 0.0]
    }
    if {$x >= [lindex $values end]} {
        return [list [expr {max(0, $last - 1)}] $last 1.0]
    }
    for {set i 0} {$i < $last} {incr i} {
        set next [lindex $values $i+1]
        if {$x <= $next} {
            set low [lindex $values $i]
            return [list $i [expr {$i + 1}] [expr {($x - $low) / ($next - $low)}]]
        }
    }
}

proc device::length_index {table length} {
    set index 0
    foreach value [dict get $table axes L] {
        if {abs($value - $length) < 1e-9} {
            return $index
        }
        incr index
    }
    error "L $length um is not one of the lengths [dict get $table axes L] um of [dict get $table path]"
}

# The table row at one point, linear in VGS, VDS and VSB. Outside the VGS and
# VDS range the row is carried on linearly, and below the lowest VDS the
# current falls linearly to zero, so that solvers see a monotonic device.
proc device::row {table length vgs vds vsb {current_only 0}} {
    set li [length_index $table $length]
    set curves [dict get $table curves]
    set vds_axis [dict get $table axes VDS]
    set vds_low [lindex $vds_axis 0]
    set scale 1.0
    set vds_used $vds
    if {$vds < $vds_low} {
        set scale [expr {$vds / $vds_low}]
        set vds_used $vds_low
    }
    lassign [place [dict get $table axes VSB] $vsb] s0 s1 ts
    lassign [place $vds_axis $vds_used] d0 d1 td
    if {$vds_used > [lindex $vds_axis end]} {
        set td [expr {($vds_used - [lindex $vds_axis $d0]) / ([lindex $vds_axis $d1] - [lindex $vds_axis $d0])}]
    }
    set step [dict get $table vgs_step]
    set count [dict get $table vgs_count]
    set position [expr {($vgs - [dict get $table vgs_first]) / $step}]
    set k0 [expr {max(0, min($count - 2, int(floor($position))))}]
    set tg [expr {$position - $k0}]
    set result {}
    foreach corner_key [list "$li $s0 $d0" "$li $s0 $d1" "$li $s1 $d0" "$li $s1 $d1"] {
        set curve [dict get $curves $corner_key]
        set first [lindex $curve $k0]
        set second [lindex $curve $k0+1]
        if {$current_only} {
            set first [lrange $first 0 0]
            set second [lrange $second 0 0]
        }
        lappend result [lmap a $first b $second {expr {$a + $tg * ($b - $a)}}]
    }
    lassign $result r00 r01 r10 r11
    set near [lmap a $r00 b $r01 {expr {$a + $td * ($b - $a)}}]
    set far [lmap a $r10 b $r11 {expr {$a + $td * ($b - $a)}}]
    set row [lmap a $near b $far {expr {$a + $ts * ($b - $a)}}]
    if {$vgs < [dict get $table vgs_first]} {
        set row [lreplace $row 0 0 [expr {[lindex $row 0] > 0 ? [lindex $row 0] : 0.0}]]
    }
    if {$scale != 1.0} {
        set row [lreplace $row 0 0 [expr {[lindex $row 0] * $scale}]]
    }
    if {$current_only} {
        return [lindex $row 0]
    }
    return $row
}

# Drain current of a whole device (all fingers), source to drain positive.
# A reversed device is taken as the same device with drain and source swapped.
proc device::current {device corner vgs vds vsb} {
    variable fast
    if {$vds < 0} {
        return [expr {-[current $device $corner [expr {$vgs - $vds}] [expr {-$vds}] [expr {$vsb + $vds}]]}]
    }
    set key "$device $corner"
    if {![info exists fast($key)]} {
        set table [table [dict get $device kind] [dict get $device width] $corner]
        set li [length_index $table [dict get $device length]]
        set curves {}
        foreach {curve_key rows} [dict get $table curves] {
            if {[lindex $curve_key 0] == $li} {
                dict set curves [lrange $curve_key 1 2] [lmap row $rows {lindex $row 0}]
            }
        }
        set fast($key) [list [dict get $table axes VSB] [dict get $table axes VDS] \
            [dict get $table vgs_first] [dict get $table vgs_step] [dict get $table vgs_count] $curves \
            [expr {[dict get $device width] * [dict get $device fingers]}]]
    }
    lassign $fast($key) vsb_axis vds_axis vgs_first vgs_step vgs_count curves total
    set scale 1.0
    set vds_low [lindex $vds_axis 0]
    if {$vds < $vds_low} {
        set scale [expr {$vds / $vds_low}]
        set vds $vds_low
    }
    lassign [place $vsb_axis [expr {max(0.0, $vsb)}]] s0 s1 ts
    lassign [place $vds_axis $vds] d0 d1 td
    if {$vds > [lindex $vds_axis end]} {
        set td [expr {($vds - [lindex $vds_axis $d0]) / ([lindex $vds_axis $d1] - [lindex $vds_axis $d0])}]
    }
    set position [expr {($vgs - $vgs_first) / $vgs_step}]
    set k0 [expr {max(0, min($vgs_count - 2, int(floor($position))))}]
    set tg [expr {$position - $k0}]
    set k1 [expr {$k0 + 1}]
    set values {}
    foreach pair [list "$s0 $d0" "$s0 $d1" "$s1 $d0" "$s1 $d1"] {
        set curve [dict get $curves $pair]
        set a [lindex $curve $k0]
        lappend values [expr {$a + $tg * ([lindex $curve $k1] - $a)}]
    }
    lassign $values i00 i01 i10 i11
    set near [expr {$i00 + $td * ($i01 - $i00)}]
    set far [expr {$i10 + $td * ($i11 - $i10)}]
    set id [expr {max(0.0, $near + $ts * ($far - $near)) * $scale}]
    return [expr {$id * $total}]
}

# Small-signal quantities of a whole device at one point.
proc device::point {device corner vgs vds vsb} {
    set columns [lrange $gmid::table_columns 4 end]
    set table [table [dict get $device kind] [dict get $device width] $corner]
    set row [row $table [dict get $device length] $vgs [expr {max($vds, 0.0)}] [expr {max(0.0, $vsb)}]]
    set total [expr {[dict get $device width] * [dict get $device fingers]}]
    set result [dict create]
    foreach column $columns value $row {
        if {$column in {VTH VDSAT fT}} {
            dict set result $column $value
        } else {
            dict set result $column [expr {$value * $total}]
        }
    }
    return $result
}

# PASSIVES

proc device::passives {corner} {
    variable passives
    variable folder
    if {[dict exists $passives $corner]} {
        return [dict get $passives $corner]
    }
    set path [file join $folder passives_$corner.tsv]
    if {![file readable $path]} {
        error "no passive table for corner $corner at $path (make gmid writes it)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    set header 0
    foreach line [split [string trim $text] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne "kind\twidth\tfirst\tsecond"} {
                error "$path: the header is '$line'"
            }
            set header 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 4} {
            error "$path: cannot read '$line'"
        }
        lassign $fields kind width first second
        foreach value [list $width $first $second] {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number in '$line'"
            }
        }
        dict set values $kind [format %g $width] [list $first $second]
    }
    foreach width {0.69 1.41 5.73} {
        if {![dict exists $values res_high_po $width]} {
            error "$path: no res_high_po of width $width um"
        }
    }
    if {![dict exists $values cap_mim 0]} {
        error "$path: no cap_mim"
    }
    dict set passives $corner $values
    return $values
}

# A resistor of the sizing file: segments of one width and length, all in
# series or all in parallel.
proc device::resistance {device corner} {
    set values [passives $corner]
    set width [format %g [dict get $device width]]
    lassign [dict get $values res_high_po $width] sheet ends
    set segment [expr {$sheet * [dict get $device length] / [dict get $device width] + $ends}]
    set count [dict get $device segments]
    if {[dict get $device arrangement] eq "series"} {
        return [expr {$segment * $count}]
    }
    return [expr {$segment / $count}]
}

# Segment length for a wanted resistance, at the corner given.
proc device::resistor_length {width ohms segments arrangement corner} {
    set values [passives $corner]
    lassign [dict get $values res_high_po [format %g $width]] sheet ends
    set segment [expr {$arrangement eq "series" ? $ohms / $segments : $ohms * $segments}]
    if {$segment <= $ends} {
        error "[format %.1f $ohms] ohm needs a segment of [format %.1f $segment] ohm, below the [format %.1f $ends] ohm of its end contacts"
    }
    return [expr {($segment - $ends) * $width / $sheet}]
}

proc device::capacitance {device corner} {
    lassign [dict get [passives $corner] cap_mim 0] area fringe
    set width [dict get $device width]
    set length [dict get $device length]
    return [expr {$area * $width * $length + $fringe * 2 * ($width + $length)}]
}
