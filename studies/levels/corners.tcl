#!/usr/bin/env tclsh
# Usage: tclsh studies/levels/corners.tcl [CORNER ...]
# Writes studies/levels/corners.txt from one ngspice run per corner in build/levels.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set limits [file join $root signoff csc_driver.limits.toml]
set netlist [file join $root cells csc_driver.spice]
set work [file join $root build levels]
set table [file join $root studies levels corners.txt]
# The largest differential input of the 0.5 Vppd PRBS
set vin_peak 0.25

source [file join $root gmid corners.tcl]

# CORNERS

# The corners of the locked specification, with vdd and vcore
proc read_corners {path} {
    set supplies {}
    foreach table [gmid::read_toml $path] {
        lassign $table kind array fields
        if {$kind eq "corner" && $array && [dict exists $fields name]} {
            dict set supplies [dict get $fields name] $fields
        }
    }
    set corners {}
    foreach corner [gmid::read_corners $path] {
        set fields [dict get $supplies [dict get $corner name]]
        if {![dict exists $fields vdd] || ![dict exists $fields params vcore]} {
            error "$path: corner [dict get $corner name] gives no vdd or no vcore"
        }
        dict set corner vdd [dict get $fields vdd]
        dict set corner vcore [dict get $fields params vcore]
        lappend corners $corner
    }
    return $corners
}

# MODEL CARDS

# The kit's section for the process, its called sections written out, with
# the passive corner swapped in where the corner names one. The kit pairs its
# low and high passives with typical transistors only.
proc section_lines {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.lib $name\\s*$" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\.endl} $line]} {
            break
        }
        if {!$inside} {
            continue
        }
        set words [lmap word $line {string trim $word "\"'"}]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[section_lines [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {!$inside} {
        error "$path has no section $name"
    }
    return $lines
}

proc model_lines {corner} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [join [section_lines $library [dict get $corner process]] \n]
    if {[dict get $corner res] ne ""} {
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        set text [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    return $text
}

# DECK

proc deck {corner netlist vin} {
    set name [dict get $corner name]
    set m13 {@m.xdut.xm13.msky130_fd_pr__nfet_01v8}
    return [join [list \
        "* csc_driver bottom of swing and fixed-gate level at $name" \
        [model_lines $corner] \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] vcore=[dict get $corner vcore]" \
        ".include \"$netlist\"" \
        "vvdd vdd 0 {vdd}" \
        "vvcore vcore 0 {vcore}" \
        "ib vdd ibias 50u" \
        "vdiff d 0 0" \
        "ep inp 0 vol='1.2+v(d)/2'" \
        "en inn 0 vol='1.2-v(d)/2'" \
        "rlp outp vdd 100" \
        "rln outn vdd 100" \
        "xdut vdd vcore 0 inp inn outp outn ibias csc_driver" \
        ".control" \
        "alter vdiff dc = -$vin" \
        "op" \
        "let out_max = v(outn)" \
        "let y_top = v(xdut.y)" \
        "print out_max y_top" \
        "alter vdiff dc = $vin" \
        "op" \
        "let out_min = v(outn)" \
        "let y_bottom = v(xdut.y)" \
        "let z_bottom = v(xdut.z)" \
        "let i_max = $m13\[id\]" \
        "let vgs13 = $m13\[vgs\]" \
        "let vdsat13 = $m13\[vdsat\]" \
        "let level = out_min + vgs13 - vdsat13" \
        "print out_min i_max y_bottom z_bottom vgs13 vdsat13 level" \
        ".endc" ".end" ""] \n]
}

# RUNS

proc run_corner {corner netlist work vin} {
    set folder [file join $work [dict get $corner name]]
    file mkdir $folder
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $spiceinit
    set handle [open [file join $folder bottom.sp] w]
    puts -nonewline $handle [deck $corner $netlist $vin]
    close $handle
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b bottom.sp >& bottom.log
    } trap CHILDSTATUS {} {
        error "ngspice failed at [dict get $corner name]; see [file join $folder bottom.log]"
    } finally {
        cd $here
    }
    set handle [open [file join $folder bottom.log]]
    set text [read $handle]
    close $handle
    return [read_values $text [file join $folder bottom.log]]
}

proc read_values {text source} {
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $text line]} {
        error "$source: $line"
    }
    set values {}
    foreach name {out_max y_top out_min i_max y_bottom z_bottom vgs13 vdsat13 level} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]
            || $value != $value} {
            error "$source gives no value of $name"
        }
        dict set values $name $value
    }
    return $values
}

# Corner of the lowest level, from {corner values} pairs
proc lowest_level {results} {
    set found {}
    foreach {name values} $results {
        if {$found eq "" || [dict get $values level] < [lindex $found 1]} {
            set found [list $name [dict get $values level]]
        }
    }
    if {$found eq ""} {
        error "no corner was run"
    }
    return $found
}

# MAIN

proc main {arguments} {
    global limits netlist work table vin_peak
    set corners [read_corners $limits]
    if {[llength $arguments]} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $arguments ? $corner : [continue]}}]
    }
    set rows {}
    set results {}
    foreach corner $corners {
        set values [run_corner $corner $netlist $work $vin_peak]
        set name [dict get $corner name]
        lappend results $name $values
        lappend rows [format "%-8s %7.3f %7.3f %7.3f %7.2f %7.3f %7.3f %7.3f %7.3f %7.3f" $name \
            [dict get $values out_max] [dict get $values y_top] [dict get $values out_min] \
            [expr {[dict get $values i_max] * 1e3}] [dict get $values y_bottom] [dict get $values z_bottom] \
            [dict get $values vgs13] [dict get $values vdsat13] [dict get $values level]]
        puts [lindex $rows end]
    }
    lassign [lowest_level $results] name level
    set handle [open $table w]
    puts $handle "# Generated by studies/levels/corners.tcl from cells/csc_driver.spice, input +-$vin_peak V differential"
    puts $handle "# corner  out_max   y_top out_min i_max_mA y_bottom z_bottom vgs13 vdsat13 level"
    puts $handle [join $rows \n]
    puts $handle [format "# lowest level %.3f V at %s" $level $name]
    close $handle
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} message]} {
        puts stderr "corners: $message"
        exit 1
    }
}
