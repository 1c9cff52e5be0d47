#!/usr/bin/env tclsh
# Usage: tclsh gmid/passives.tcl ?-limits FILE? ?-out DIR? ?-work DIR? ?-corners NAMES?

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval passives {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    variable resistor_lengths {10 40}
    variable capacitor_sides {10 20}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# The corner header as signoff writes it: the FET corner, then the resistor
# and capacitor corners, nominal where the corner names none.
proc passives::header {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set base [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $base]} {
        error "no sky130A models under PDK_ROOT=$env(PDK_ROOT)"
    }
    set process [dict get $corner process]
    set res [expr {[dict get $corner res] eq "" ? "nom" : [dict get $corner res]}]
    set cap [expr {[dict get $corner cap] eq "" ? "nom" : [dict get $corner cap]}]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        set path [file join $base $file]
        if {![file readable $path]} {
            error "corner [dict get $corner name]: no model file $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines \n]
}

# Each resistor width at two lengths gives sheet and end resistance; each
# capacitor at two sizes gives area and fringe capacitance, from the current
# at 1 GHz.
proc passives::deck {corner} {
    variable resistor_widths
    variable resistor_lengths
    variable capacitor_sides
    set lines [list "* res_high_po and cap_mim at [dict get $corner name]" [header $corner]]
    set prints {}
    foreach {width key} $resistor_widths {
        foreach length $resistor_lengths {
            set name r${key}_$length
            lappend lines "V$name n$name 0 1" "X$name n$name 0 0 sky130_fd_pr__res_high_po_$key l=$length"
            lappend prints "print i(v$name)"
        }
    }
    foreach side $capacitor_sides {
        lappend lines "Vc$side nc$side 0 dc 0 ac 1" "Xc$side nc$side 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side m=1"
    }
    lappend lines ".control" "op" {*}$prints "ac lin 1 1e9 1e9"
    foreach side $capacitor_sides {
        lappend lines "print imag(i(vc$side))"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc passives::value {text pattern what} {
    variable number
    if {![regexp -line $pattern $text -> value] || ![regexp $number $value]} {
        error "no $what in the ngspice output"
    }
    return $value
}

proc passives::measure {corner folder} {
    variable resistor_widths
    variable resistor_lengths
    variable capacitor_sides
    file mkdir $folder
    set deck [file join $folder passives.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $corner]
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} text]} {
        error "ngspice failed at [dict get $corner name]: [string range $text end-400 end]"
    }
    set handle [open [file join $folder passives.log] w]
    puts $handle $text
    close $handle

    lassign $resistor_lengths short long
    set rows {}
    foreach {width key} $resistor_widths {
        set ohms {}
        foreach length $resistor_lengths {
            set amps [value $text "^i\\(vr${key}_$length\\) = (\\S+)\\s*\$" "current of res_high_po_$key l=$length"]
            if {!($amps < 0)} {
                error "res_high_po_$key l=$length carried no current at [dict get $corner name]"
            }
            lappend ohms [expr {-1.0 / $amps}]
        }
        lassign $ohms r_short r_long
        set sheet [expr {($r_long - $r_short) / ($long - $short) * $width}]
        set ends [expr {$r_short - $sheet * $short / $width}]
        lappend rows [list res_high_po $width $sheet $ends]
    }

    lassign $capacitor_sides small large
    set farads {}
    foreach side $capacitor_sides {
        set amps [value $text "^imag\\(i\\(vc$side\\)\\) = (\\S+)\\s*\$" "current of cap_mim $side x $side"]
        lappend farads [expr {abs($amps) / (2 * acos(-1) * 1e9)}]
    }
    lassign $farads c_small c_large
    # C = area * a + perimeter * p for two squares
    set a_small [expr {$small * $small}]
    set a_large [expr {$large * $large}]
    set p_small [expr {4.0 * $small}]
    set p_large [expr {4.0 * $large}]
    set determinant [expr {$a_small * $p_large - $a_large * $p_small}]
    set area [expr {($c_small * $p_large - $c_large * $p_small) / $determinant}]
    set fringe [expr {($a_small * $c_large - $a_large * $c_small) / $determinant}]
    lappend rows [list cap_mim 0 $area $fringe]
    return $rows
}

proc passives::write_table {path corner rows command} {
    set handle [open $path.part w]
    puts $handle "# passives at corner [dict get $corner name], written by $command"
    puts $handle "# res_high_po: width um, sheet ohm/square, both end contacts ohm; cap_mim: area F/um2, fringe F/um"
    puts $handle "kind\twidth\tfirst\tsecond"
    foreach row $rows {
        puts $handle [join $row \t]
    }
    close $handle
    file rename -force $path.part $path
}

proc passives::main {argv command} {
    variable root
    set options [dict create -limits [file join $root signoff csc_driver.limits.toml] \
        -out [file join $root build gmid] -work [file join $root build gmid passives] -corners {}]
    if {[llength $argv] % 2} {
        error "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key; the options are [dict keys $options]"
        }
        dict set options $key $value
    }
    set corners [gmid::read_corners [dict get $options -limits]]
    set names [lmap corner $corners {dict get $corner name}]
    foreach name [dict get $options -corners] {
        if {$name ni $names} {
            error "no corner $name in [dict get $options -limits]; the corners are $names"
        }
    }
    file mkdir [dict get $options -out]
    foreach corner $corners {
        set name [dict get $corner name]
        if {[llength [dict get $options -corners]] && $name ni [dict get $options -corners]} {
            continue
        }
        set rows [measure $corner [file join [dict get $options -work] $name]]
        write_table [file join [dict get $options -out] passives_$name.tsv] $corner $rows $command
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {passives::main $argv "tclsh gmid/passives.tcl $argv"} message]} {
        puts stderr "passives: $message"
        exit 1
    }
}
