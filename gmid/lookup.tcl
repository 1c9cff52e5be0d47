source [file join [file dirname [file dirname [file normalize [info script]]]] kit widths.tcl]

namespace eval gmid {
    variable table_columns {L VGS VDS VSB ID gm gds gmb VTH VDSAT CGG CGS CGD CDB fT gm_pin gds_pin gmb_pin}
    variable table_number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # Where gmid::table_for finds the tables, and the start of their names.
    variable table_folder [file join [file dirname [file dirname [file normalize [info script]]]] build gmid]
    variable table_prefix ""
    variable table_cache {}
}

# THE TABLE OF A DEVICE, WIDTH AND CORNER

proc gmid::table_path {device width corner} {
    variable table_folder
    variable table_prefix
    return [file join $table_folder $table_prefix${device}_w${width}_$corner.tsv]
}

# The widths, in um and rising, at which a table of device at corner exists.
proc gmid::table_widths {device corner} {
    set widths {}
    foreach path [glob -nocomplain -tails -directory $gmid::table_folder $gmid::table_prefix${device}_w*_$corner.tsv] {
        set pattern "^[regsub -all {\W} $gmid::table_prefix {\\&}]${device}_w(\[0-9.\]+)_[regsub -all {\W} $corner {\\&}]\\.tsv\$"
        if {[regexp $pattern $path -> width] && [string is double -strict $width]} {
            lappend widths $width
        }
    }
    return [lsort -real $widths]
}

# The loaded table of device (nfet or pfet) with fingers of width um at
# corner, from build/gmid (table_folder), loaded once. A width without its
# table is refused, naming the widths whose tables exist.
proc gmid::table_for {device width corner} {
    variable table_cache
    if {$device ni [dict keys $kit::finger_widths]} {
        error "no gm/ID tables for device '$device'; the devices are [dict keys $kit::finger_widths]"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "the width '$width' is not a positive number of um"
    }
    set width [format %g $width]
    set path [table_path $device $width $corner]
    if {[dict exists $table_cache $path]} {
        return [dict get $table_cache $path]
    }
    if {![file exists $path]} {
        set widths [table_widths $device $corner]
        set have [expr {[llength $widths] ? "the $device tables at $corner are at W = [join $widths {, }] um" : "there is no $device table at $corner"}]
        set drawn [expr {$width in [kit::finger_widths $device] ? "; make gmid builds it" : ", and the sizer draws $device at W = [join [kit::finger_widths $device] {, }] um"}]
        error "no gm/ID table of $device at W = $width um, corner $corner ($path): $have$drawn"
    }
    set table [load_table $path]
    if {![dict exists $table width]} {
        error "$path names no width (a line '# W: <width> um')"
    }
    if {abs([dict get $table width] - $width) > 1e-9} {
        error "$path holds W = [dict get $table width] um, not the $width um of its name"
    }
    dict set table_cache $path $table
    return $table
}

# TABLE

# A table as the axes L, VSB, VDS and VGS in rising order and, for every
# (L, VSB, VDS), the rows of ID to gmb_pin along VGS. The grid must be
# complete. The width, where the header gives it ("# W: 7 um"), is kept too.
proc gmid::load_table {path} {
    variable table_columns
    variable table_number
    if {![file readable $path]} {
        error "no gm/ID table at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set count [llength $table_columns]
    set line_pattern "^${table_number}(?:\t${table_number}){[expr {$count - 1}]}\$"
    set header ""
    set number 0
    set rows {}
    set width ""
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# W:} $line]} {
                if {$width ne "" || ![regexp {^# W: ([0-9]*\.?[0-9]+) um$} $line -> width]} {
                    error "$path:$number: cannot read the width line '$line'"
                }
            }
            continue
        }
        if {$header eq ""} {
            set header [split $line \t]
            if {$header ne $table_columns} {
                error "$path:$number: the header is {$header}, expected {$table_columns}"
            }
            continue
        }
        if {![regexp $line_pattern $line]} {
            set fields [split $line \t]
            if {[llength $fields] != $count} {
                error "$path:$number: [llength $fields] columns, expected $count"
            }
            foreach field $fields column $table_columns {
                if {![regexp "^$table_number\$" $field]} {
                    error "$path:$number: $column '$field' is not a number"
                }
            }
        }
        lappend rows [split $line \t]
    }
    if {$header eq ""} {
        error "$path has no header line"
    }
    if {![llength $rows]} {
        error "$path has no rows"
    }

    set axes {}
    foreach column {L VSB VDS VGS} index {0 3 2 1} {
        set values [lsort -real -unique [lmap row $rows {expr {double([lindex $row $index])}}]]
        dict set axes $column $values
        foreach value $values position [lsequence [llength $values]] {
            set place($column,$value) $position
        }
    }
    set size [expr {[llength [dict get $axes L]] * [llength [dict get $axes VSB]] * [llength [dict get $axes VDS]] * [llength [dict get $axes VGS]]}]
    if {[llength [dict get $axes VGS]] < 2} {
        error "$path holds fewer than two VGS values"
    }
    if {[llength $rows] != $size} {
        error "$path: [llength $rows] rows do not fill the grid of [llength [dict get $axes L]] L, [llength [dict get $axes VSB]] VSB, [llength [dict get $axes VDS]] VDS and [llength [dict get $axes VGS]] VGS values"
    }

    set curves {}
    foreach row $rows {
        lassign [lmap value [lrange $row 0 3] {expr {double($value)}}] length vgs vds vsb
        set key "$place(L,$length) $place(VSB,$vsb) $place(VDS,$vds)"
        set slot "$key $place(VGS,$vgs)"
        if {[info exists seen($slot)]} {
            error "$path: two rows at L=$length VGS=$vgs VDS=$vds VSB=$vsb"
        }
        set seen($slot) 1
        lappend points($key) [list $place(VGS,$vgs) [lrange $row 4 end]]
    }
    foreach key [array names points] {
        dict set curves $key [lmap point [lsort -integer -index 0 $points($key)] {lindex $point 1}]
    }
    set table [dict create path $path axes $axes curves $curves]
    if {$width ne ""} {
        dict set table width [expr {double($width)}]
    }
    return $table
}

proc gmid::lsequence {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# INTERPOLATION

# Lower index, upper index and the fraction between them.
proc gmid::bracket {values x name unit} {
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$x < $low - 1e-9 || $x > $high + 1e-9} {
        error "$name $x $unit is outside the table's range $low to $high $unit"
    }
    set last [expr {[llength $values] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set next [lindex $values [expr {$i + 1}]]
        if {$x <= $next + 1e-9} {
            set fraction [expr {($x - [lindex $values $i]) / ($next - [lindex $values $i])}]
            return [list $i [expr {$i + 1}] [expr {min(1.0, max(0.0, $fraction))}]]
        }
    }
    return [list $last $last 0.0]
}

proc gmid::mix {first second fraction} {
    return [lmap a $first b $second {expr {$a + $fraction * ($b - $a)}}]
}

# The row at VGS index k, linear in VSB and VDS.
proc gmid::row_at {table length vsb vds k} {
    set curves [dict get $table curves]
    lassign $vsb s0 s1 ts
    lassign $vds d0 d1 td
    set near [mix [lindex [dict get $curves "$length $s0 $d0"] $k] [lindex [dict get $curves "$length $s0 $d1"] $k] $td]
    set far [mix [lindex [dict get $curves "$length $s1 $d0"] $k] [lindex [dict get $curves "$length $s1 $d1"] $k] $td]
    return [mix $near $far $ts]
}

# LOOKUP

# The table's quantities at L, VDS, VSB and one of VGS or gmid (gm/ID in 1/V,
# with BSIM4's gm; the result also holds gmid_pin, gm_pin/ID).
# L must be one of the table's lengths: VTH and gds do not follow L linearly,
# so lengths are not interpolated.
proc gmid::lookup {table args} {
    variable table_columns
    if {[llength $args] % 2} {
        error "lookup takes key value pairs, got {$args}"
    }
    set point [dict create {*}$args]
    foreach key [dict keys $point] {
        if {$key ni {L VDS VSB VGS gmid}} {
            error "unknown lookup key $key; the keys are L VDS VSB and VGS or gmid"
        }
        if {![string is double -strict [dict get $point $key]]} {
            error "$key '[dict get $point $key]' is not a number"
        }
    }
    foreach key {L VDS VSB} {
        if {![dict exists $point $key]} {
            error "lookup needs $key"
        }
    }
    if {[dict exists $point VGS] == [dict exists $point gmid]} {
        error "lookup needs exactly one of VGS and gmid"
    }

    set axes [dict get $table axes]
    set length [dict get $point L]
    set li [lsearch -exact [lmap value [dict get $axes L] {expr {abs($value - $length) < 1e-9}}] 1]
    if {$li < 0} {
        error "L $length um is not one of the table's lengths [dict get $axes L] um"
    }
    set vsb [bracket [dict get $axes VSB] [dict get $point VSB] VSB V]
    set vds [bracket [dict get $axes VDS] [dict get $point VDS] VDS V]
    if {[dict exists $point VGS]} {
        set vgs [dict get $point VGS]
        lassign [bracket [dict get $axes VGS] $vgs VGS V] k0 k1 fraction
        set values [mix [row_at $table $li $vsb $vds $k0] [row_at $table $li $vsb $vds $k1] $fraction]
    } else {
        lassign [invert $table $li $vsb $vds [dict get $point gmid]] vgs values
    }

    set result [dict create L $length VGS $vgs VDS [dict get $point VDS] VSB [dict get $point VSB]]
    foreach column [lrange $table_columns 4 end] value $values {
        dict set result $column $value
    }
    dict set result gmid [expr {[dict get $result gm] / [dict get $result ID]}]
    dict set result gmid_pin [expr {[dict get $result gm_pin] / [dict get $result ID]}]
    return $result
}

# VGS and the row where gm/ID equals target, on the branch where gm/ID falls
# strictly to the top of the VGS sweep. Below that branch gm/ID may rise again
# (the pfet does so in weak inversion), so VGS would not be unique.
proc gmid::invert {table li vsb vds target} {
    set vgs_values [dict get $table axes VGS]
    set rows [lmap k [lsequence [llength $vgs_values]] {row_at $table $li $vsb $vds $k}]
    set ratios [lmap row $rows {
        lassign $row id gm
        expr {$id > 0 ? $gm / $id : "none"}
    }]

    set top [expr {[llength $rows] - 1}]
    if {[lindex $ratios $top] eq "none"} {
        error "ID is not positive at the top of the VGS sweep of [dict get $table path]"
    }
    set bottom $top
    while {$bottom > 0 && [lindex $ratios $bottom-1] ne "none" && [lindex $ratios $bottom-1] > [lindex $ratios $bottom]} {
        incr bottom -1
    }
    set low [lindex $ratios $top]
    set high [lindex $ratios $bottom]
    if {$target < $low - 1e-9 || $target > $high + 1e-9} {
        error [format "gm/ID %g 1/V is outside the table's range %.4g to %.4g 1/V at L=%g um, VDS=%g V, VSB=%g V" \
            $target $low $high [lindex [dict get $table axes L] $li] [axis_value $table $vds VDS] [axis_value $table $vsb VSB]]
    }

    # gm and ID are linear in VGS between grid points, so their ratio is met exactly.
    for {set k $bottom} {$k < $top} {incr k} {
        if {$target >= [lindex $ratios $k+1] - 1e-9} {
            break
        }
    }
    set k [expr {min($k, $top - 1)}]
    lassign [lindex $rows $k] id0 gm0
    lassign [lindex $rows $k+1] id1 gm1
    set slope [expr {($gm1 - $gm0) - $target * ($id1 - $id0)}]
    set fraction [expr {$slope == 0 ? 0.0 : ($target * $id0 - $gm0) / $slope}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    set v0 [lindex $vgs_values $k]
    set vgs [expr {$v0 + $fraction * ([lindex $vgs_values $k+1] - $v0)}]
    return [list $vgs [mix [lindex $rows $k] [lindex $rows $k+1] $fraction]]
}

proc gmid::axis_value {table position axis} {
    lassign $position i0 i1 fraction
    set values [dict get $table axes $axis]
    return [expr {[lindex $values $i0] + $fraction * ([lindex $values $i1] - [lindex $values $i0])}]
}
