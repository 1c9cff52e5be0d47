namespace eval stimulus {}

# PATTERN

# PRBS7 from the polynomial x^7 + x^6 + 1, register started at all ones.
proc stimulus::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# BENCH PARAMETERS

# The input's common mode, differential peak-to-peak and the loads are set
# once, in input.spice, which the decks include and the command benches read
# here.
proc stimulus::input_params {path} {
    if {![file readable $path]} {
        error "no bench parameter file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        dict set params [string tolower $name] [measure::spice_number $value]
    }
    foreach name {vin_cm vin_diff_pp rsource_side rload cload ibias_ref} {
        if {![dict exists $params $name]} {
            error "$path sets no .param $name"
        }
    }
    return $params
}

# WAVEFORMS

# Bit k starts with an edge whose middle is at first_edge + k * period. Before
# bit 0 the input sits at zero differential, as at the operating point.
proc stimulus::bit_timing {period edge} {
    return [dict create period $period edge $edge first_edge [expr {$edge / 2.0}]]
}

# One side of a differential input of peak_to_peak volts, about the common
# mode: sign 1 for the positive side, -1 for the negative. Each side moves by
# a quarter of peak_to_peak, so v(p) - v(n) swings the full peak_to_peak.
proc stimulus::side_pwl {bits timing peak_to_peak sign} {
    if {$sign ni {1 -1}} {
        error "the sign of an input side is 1 or -1, not '$sign'"
    }
    if {![string is double -strict $peak_to_peak] || !($peak_to_peak > 0)} {
        error "the differential peak-to-peak must be a positive number, not '$peak_to_peak'"
    }
    set period [dict get $timing period]
    set edge [dict get $timing edge]
    if {$edge <= 0 || $edge >= $period} {
        error "an edge of $edge s does not fit a bit of $period s"
    }
    set high [expr {$sign * $peak_to_peak / 4.0}]
    set level 0.0
    set points {}
    set k 0
    foreach bit $bits {
        set target [expr {$bit ? $high : -$high}]
        if {$target != $level} {
            set start [expr {$k * $period}]
            lappend points [format %.6g $start] [format %.6g $level] \
                [format %.6g [expr {$start + $edge}]] [format %.6g $target]
            set level $target
        }
        incr k
    }
    lappend points [format %.6g [expr {$k * $period}]] [format %.6g $level]
    return $points
}

# A source that steps through levels: each event is {time level ramp}, the ramp
# starting at time. Levels hold between events.
proc stimulus::ramp_pwl {start_level events} {
    set points [list 0 [format %.6g $start_level]]
    set level $start_level
    set last 0.0
    foreach event $events {
        lassign $event time target ramp
        if {$time <= $last || $ramp <= 0} {
            error "ramp events must be in time order with positive ramps: $events"
        }
        lappend points [format %.6g $time] [format %.6g $level] \
            [format %.6g [expr {$time + $ramp}]] [format %.6g $target]
        set level $target
        set last [expr {$time + $ramp}]
    }
    return $points
}

proc stimulus::pwl_text {points} {
    set text "pwl("
    set n 0
    foreach {time value} $points {
        if {$n > 0 && $n % 4 == 0} {
            append text "\n+ "
        } elseif {$n > 0} {
            append text " "
        }
        append text "$time $value"
        incr n
    }
    return "$text)"
}
