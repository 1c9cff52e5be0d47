namespace eval smallsignal {
    variable pi [expr {acos(-1)}]
}

# COMPLEX ARITHMETIC

proc smallsignal::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc smallsignal::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc smallsignal::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc smallsignal::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc smallsignal::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Gaussian elimination with partial pivoting on a complex matrix given as a
# list of rows, each a list of {re im} pairs, with the right side appended.
proc smallsignal::solve {matrix} {
    set n [llength $matrix]
    for {set column 0} {$column < $n} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {[magnitude [lindex $matrix $row $column]] > [magnitude [lindex $matrix $best $column]]} {
                set best $row
            }
        }
        if {[magnitude [lindex $matrix $best $column]] == 0} {
            error "the small-signal matrix is singular"
        }
        if {$best != $column} {
            set swap [lindex $matrix $best]
            lset matrix $best [lindex $matrix $column]
            lset matrix $column $swap
        }
        set pivot [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [div [lindex $matrix $row $column] $pivot]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [sub [lindex $matrix $row $k] [mul $factor [lindex $matrix $column $k]]]
            }
        }
    }
    set result [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [sub $sum [mul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [div $sum [lindex $matrix $row $row]]
    }
    return $result
}

# HALF CIRCUIT

# The differential half circuit is a list of stamps between the nodes g (M7
# gate), x, y, z and out. The other side moves in opposition, so an element
# to a node of the other side is written to the negated node of this side
# (CN from X to OUTP, M9 from X'), and stamped in this side's row only.
# Admittance matrix at frequency f and the response to 1 V behind the
# source resistance at g. Stamp kinds: g (conductance, second node may be
# gnd or -node), c (capacitance), m (transconductance: current value*v(control)
# from first node to ground, given as {node control}).
proc smallsignal::response {model frequency} {
    variable pi
    set nodes {g x y z out}
    set n [llength $nodes]
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        lappend matrix [lrepeat [expr {$n + 1}] {0.0 0.0}]
    }
    set omega [expr {2 * $pi * $frequency}]
    foreach {kind first second value} [dict get $model stamps] {
        switch -- $kind {
            g { set admittance [list $value 0.0] }
            c { set admittance [list 0.0 [expr {$omega * $value}]] }
            m {
                # current value * v(second) leaves node first
                set row [lsearch -exact $nodes $first]
                set sign 1.0
                set control $second
                if {[string index $control 0] eq "-"} {
                    set sign -1.0
                    set control [string range $control 1 end]
                }
                set column [lsearch -exact $nodes $control]
                lset matrix $row $column [add [lindex $matrix $row $column] [list [expr {$sign * $value}] 0.0]]
                continue
            }
            default { error "unknown stamp kind $kind" }
        }
        set a [lsearch -exact $nodes $first]
        set negated 0
        if {[string index $second 0] eq "-"} {
            set negated 1
            set second [string range $second 1 end]
        }
        set b [expr {$second eq "gnd" ? -1 : [lsearch -exact $nodes $second]}]
        lset matrix $a $a [add [lindex $matrix $a $a] $admittance]
        if {$b >= 0} {
            if {$negated} {
                lset matrix $a $b [add [lindex $matrix $a $b] $admittance]
            } else {
                lset matrix $a $b [sub [lindex $matrix $a $b] $admittance]
                lset matrix $b $b [add [lindex $matrix $b $b] $admittance]
                lset matrix $b $a [sub [lindex $matrix $b $a] $admittance]
            }
        }
    }
    set source [dict get $model source_ohm]
    lset matrix 0 $n [list [expr {1.0 / $source}] 0.0]
    return [solve $matrix]
}

proc smallsignal::gain {model frequency} {
    set response [response $model $frequency]
    return [magnitude [lindex $response 4]]
}

# Gain at 100 MHz and the upper -3 dB frequency, found on a logarithmic scan
# and refined by bisection.
proc smallsignal::bandwidth {model} {
    set reference [gain $model 1e8]
    set level [expr {$reference / sqrt(2)}]
    set previous 1e8
    set found 0
    for {set f 1.2e8} {$f <= 1e11} {set f [expr {$f * 1.2}]} {
        if {[gain $model $f] < $level} {
            set found 1
            break
        }
        set previous $f
    }
    if {!$found} {
        error "the predicted response does not fall 3 dB below 100 GHz"
    }
    set low $previous
    set high $f
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[gain $model $middle] < $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $reference [expr {sqrt($low * $high)}]]
}
