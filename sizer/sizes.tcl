#!/usr/bin/env tclsh
# Usage: tclsh sizer/sizes.tcl sizes/NAME.tcl

namespace eval sizes {
    variable fields {
        nfet {drain gate source body width length fingers}
        nfet_iso {drain gate source body width length fingers}
        pfet {drain gate source body width length fingers}
        res_high_po {plus minus body width length segments arrangement}
        cap_mim {top bottom width length}
    }
    variable terminals {drain gate source body plus minus top bottom}
    variable counts {fingers segments}
    variable resistor_models {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    variable arrangements {parallel series}
    variable number {^(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# READING

# Whole text of an input file, refused when it is missing
proc sizes::file_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no $what file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The sizing file is run one command at a time in a safe interpreter, so
# that a Tcl error carries the line it came from and the file can do no
# more than set variables. The line is taken by a catch inside the child,
# because the error options seen by the parent give the parent's own line.
proc sizes::read_file {path} {
    set text [file_text $path sizing]

    set child [interp create -safe]
    $child eval {namespace eval reader {}}
    try {
        set failure ""
        set command ""
        set start 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$command eq ""} {
                set start $number
            }
            append command $line \n
            if {![info complete $command]} {
                continue
            }
            if {[$child eval [list catch $command ::reader::message ::reader::options]]} {
                lassign [$child eval {list $::reader::message [dict get $::reader::options -errorline]}] message line
                set failure "[expr {$start + $line - 1}]: $message"
                break
            }
            set command ""
        }
        if {$failure eq "" && [string trim $command] ne ""} {
            set failure "$start: braces or quotes opened here are not closed"
        }
        if {$failure ne ""} {
            set bad [broken_entry $text]
            if {$bad ne ""} {
                set failure "$bad: braces do not pair up in this entry"
            }
            error "$path:$failure"
        }
        if {![$child eval {info exists sizes}]} {
            error "$path: sets no variable sizes"
        }
        set sizes [$child eval {set sizes}]
    } finally {
        interp delete $child
    }

    check $path $text $sizes
    return $sizes
}

# A stray or missing brace mostly shows far from its line. Each line that
# opens an entry and carries more (ports, a device) should be exactly a name
# and one braced list, so the first that is not is named instead.
proc sizes::broken_entry {text} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*[^\s#]\S*\s+\{.*\S} $line] &&
            (![info complete $line] || ![string is list $line] || [llength $line] != 2)} {
            return $number
        }
    }
    return ""
}

proc sizes::line_of {text word {occurrence 1}} {
    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp "^\\s*[regsub -all {\W} $word {\\&}](\\s|\$)" $line] && [incr occurrence -1] == 0} {
            return $number
        }
    }
    set number 0
    foreach line $lines {
        incr number
        if {[string first $word $line] >= 0} {
            return $number
        }
    }
    return ""
}

proc sizes::place {path text word {occurrence 1}} {
    set line [line_of $text $word $occurrence]
    return [expr {$line eq "" ? $path : "$path:$line"}]
}

# A fault in the list structure is reported at a line whose braces do not
# pair up if there is one, else at the named entry.
proc sizes::structure_error {path text word message} {
    set bad [broken_entry $text]
    if {$bad ne ""} {
        error "$path:$bad: braces do not pair up in this entry"
    }
    error "[place $path $text $word]: $message"
}

# SPECIFICATION FILES

# A sizer's specification file is run in a safe interpreter and may only set
# the dicts specification and method, each with exactly the keys given.
proc sizes::read_specification {path specification_keys method_keys} {
    set text [file_text $path specification]
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} {
            error "$path: $message"
        }
        foreach name {specification method} {
            if {![$child eval [list info exists $name]]} {
                error "$path: sets no variable $name"
            }
        }
        set specification [$child eval {set specification}]
        set method [$child eval {set method}]
    } finally {
        interp delete $child
    }
    foreach {name value keys} [list specification $specification $specification_keys method $method $method_keys] {
        if {![string is list $value] || [llength $value] % 2} {
            error "$path: $name is not a list of names and values"
        }
        foreach key [dict keys $value] {
            if {$key ni $keys} {
                error "$path: unknown $name key '$key'"
            }
        }
        foreach key $keys {
            if {![dict exists $value $key]} {
                error "$path: $name has no $key"
            }
        }
    }
    return [list $specification $method]
}

# CHECKS

proc sizes::check {path text sizes} {
    if {![string is list $sizes] || [llength $sizes] % 2} {
        structure_error $path $text sizes "sizes is not a list of names and values"
    }
    foreach key [dict keys $sizes] {
        if {$key ni {cell ports devices}} {
            error "[place $path $text $key]: unknown entry '$key'; the entries are cell, ports and devices"
        }
    }
    foreach key {cell ports devices} {
        if {![dict exists $sizes $key]} {
            error "$path: no $key"
        }
    }
    if {[llength [dict keys $sizes]] * 2 != [llength $sizes]} {
        error "$path: an entry of sizes is given twice"
    }

    set cell [dict get $sizes cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "[place $path $text cell]: cell name '$cell' is not a plain word"
    }
    set ports [dict get $sizes ports]
    if {![string is list $ports] || ![llength $ports]} {
        error "[place $path $text ports]: ports must be a list of net names"
    }
    foreach port $ports {
        if {![regexp {^[A-Za-z0-9_]+$} $port]} {
            error "[place $path $text ports]: port '$port' is not a net name"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "[place $path $text ports]: a port is listed twice"
    }

    set devices [dict get $sizes devices]
    if {![string is list $devices] || ![llength $devices]} {
        error "[place $path $text devices]: devices must be a list of device names and fields"
    }
    set seen {}
    for {set index 0} {$index < [llength $devices]} {incr index 2} {
        set name [lindex $devices $index]
        if {$index + 1 == [llength $devices]} {
            structure_error $path $text $name "'$name' has no fields"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            structure_error $path $text $name "'$name' is not a device name"
        }
        if {$name in $seen} {
            error "[place $path $text $name 2]: device $name given twice"
        }
        lappend seen $name
        set device [lindex $devices $index+1]
        if {![string is list $device] || [llength $device] % 2} {
            structure_error $path $text $name "device $name: '$device' is not a list of field names and values"
        }
        check_device "[place $path $text $name]: device $name" $device
    }
}

proc sizes::check_device {where device} {
    variable fields
    variable terminals
    variable counts
    variable resistor_models
    variable arrangements
    variable number
    if {[llength [lsort -unique [dict keys $device]]] * 2 != [llength $device]} {
        error "$where: a field is given twice"
    }
    if {![dict exists $device kind]} {
        error "$where: no kind"
    }
    set kind [dict get $device kind]
    if {![dict exists $fields $kind]} {
        error "$where: unknown device kind '$kind'; the kinds are [dict keys $fields]"
    }
    set wanted [dict get $fields $kind]
    foreach field [dict keys $device] {
        if {$field ne "kind" && $field ni $wanted} {
            error "$where: field '$field' does not belong to a $kind"
        }
    }
    foreach field $wanted {
        if {![dict exists $device $field]} {
            error "$where: no $field"
        }
        set value [dict get $device $field]
        if {$field in $terminals} {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                error "$where: $field '$value' is not a net name"
            }
        } elseif {$field in $counts} {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "$where: $field '$value' is not a positive whole number"
            }
        } elseif {$field in {width length}} {
            if {![regexp $number $value] || $value <= 0} {
                error "$where: $field '$value' is not a positive number"
            }
        }
    }
    if {$kind eq "res_high_po"} {
        set width [dict get $device width]
        if {![dict exists $resistor_models [format %g $width]]} {
            error "$where: width $width is not one of the kit's res_high_po widths [dict keys $resistor_models]"
        }
        set arrangement [dict get $device arrangement]
        if {$arrangement ni $arrangements} {
            error "$where: unknown arrangement '$arrangement'; the arrangements are $arrangements"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "sizes.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizer/sizes.tcl sizes/NAME.tcl"
        exit 2
    }
    if {[catch {sizes::read_file [lindex $argv 0]} message]} {
        puts stderr "sizing file refused: $message"
        exit 1
    }
}
