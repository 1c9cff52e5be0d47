namespace eval loopgain {}

# TABLE

# A table of whitespace-separated numbers under one header line of names,
# as ngspice's wrdata writes it with wr_vecnames and wr_singlescale set.
proc loopgain::read_table {path} {
    if {![file isfile $path]} {
        error "$path: no loop-gain table"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "$path: empty loop-gain table"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a column name is given twice"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$number: [llength $values] values under [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "$path:$number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 3} {
        error "$path: fewer than two rows"
    }
    return $columns
}

proc loopgain::column {columns name path} {
    if {![dict exists $columns $name]} {
        error "$path: no column $name"
    }
    return [dict get $columns $name]
}

# PHASE MARGIN

# Phase margin in degrees and its frequency, at the crossing of unity loop
# gain from above that has the least margin. The loop gain T is taken with
# negative feedback counted in, so a stable loop has T near +1 ... +inf at
# low frequency. The phase is unwrapped from the first point, so a lag past
# 180 degrees gives a negative margin. Crossings are interpolated linearly
# in log frequency on the gain in dB.
proc loopgain::margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "loop gain needs at least two points with frequency, real and imaginary parts"
    }
    set gains {}
    set phases {}
    set previous ""
    set last_frequency ""
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        if {$frequency <= 0 || ($last_frequency ne "" && $frequency <= $last_frequency)} {
            error "frequencies must be positive and rising, found $frequency after $last_frequency"
        }
        set last_frequency $frequency
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "loop gain is zero at $frequency Hz"
        }
        lappend gains [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }

    set best ""
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $gains $index-1]
        set after [lindex $gains $index]
        if {!($before >= 0 && $after < 0)} {
            continue
        }
        set fraction [expr {$before / ($before - $after)}]
        set low [expr {log10([lindex $frequencies $index-1])}]
        set high [expr {log10([lindex $frequencies $index])}]
        set crossing [expr {10 ** ($low + $fraction * ($high - $low))}]
        set phase [expr {[lindex $phases $index-1] + $fraction * ([lindex $phases $index] - [lindex $phases $index-1])}]
        set margin [expr {180 + $phase}]
        if {$best eq "" || $margin < [lindex $best 0]} {
            set best [list $margin $crossing]
        }
    }
    if {$best eq ""} {
        error "the loop gain never crosses unity from above between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
    }
    return $best
}

# Margin of the loop whose real and imaginary parts are the columns
# NAME_re and NAME_im of the table at path.
proc loopgain::table_margin {path name} {
    set columns [read_table $path]
    return [margin [column $columns frequency $path] [column $columns ${name}_re $path] [column $columns ${name}_im $path]]
}
