namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ports {vdd vcore vss inp inn outp outn ibias}
    variable portmap {vdd vdd vcore vcore vss 0 inp inp inn inn outp outp outn outn ibias ibias}
    variable input_tolerance 0.02
}

# SIGNOFF ENVIRONMENT

proc bench::environment {} {
    set found {}
    foreach name {header netlist dir corner} {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "\$$variable is not set; run the bench through signoff"
        }
        dict set found $name $::env($variable)
    }
    foreach name {header netlist dir} {
        if {![file exists [dict get $found $name]]} {
            error "\$SIGNOFF_[string toupper $name] names [dict get $found $name], which does not exist"
        }
    }
    return $found
}

proc bench::input_params {} {
    variable root
    return [stimulus::input_params [file join $root benches input.spice]]
}

proc bench::driver_netlist {path} {
    variable portmap
    return [measure::read_netlist $path csc_driver xdut $portmap]
}

# DECK PARTS

proc bench::deck_head {title environment} {
    variable root
    return [join [list "* $title" \
        ".include \"[dict get $environment header]\"" \
        ".include \"[dict get $environment netlist]\"" \
        ".include \"[file join $root benches input.spice]\"" ""] \n]
}

# Driver, loads and input halves
proc bench::driver_circuit {vinp vinn} {
    return [join [list \
        "Vcm cm 0 {vin_cm}" \
        "Vinp sp cm $vinp" \
        "Vinn sn cm $vinn" \
        "Rsp sp inp {rsource_side}" \
        "Rsn sn inn {rsource_side}" \
        "Xdut vdd vcore 0 inp inn outp outn ibias csc_driver" \
        "Rlp outp vdd {rload}" \
        "Rln outn vdd {rload}" \
        "Clp outp 0 {cload}" \
        "Cln outn 0 {cload}" ""] \n]
}

# Nodes to save
proc bench::saved_nodes {found} {
    set nodes {outp outn inp inn vdd vcore ibias}
    foreach device [dict get $found mos] {
        foreach key {d g s b} {
            lappend nodes [dict get $device $key]
        }
    }
    foreach resistor [dict get $found resistors] {
        lappend nodes [dict get $resistor a] [dict get $resistor b]
    }
    return [lsearch -all -inline -not -exact [lsort -unique $nodes] 0]
}

# The bench node of an inner net of the driver. An RC extraction splits a net
# into NET__* pieces, so the wiring merge must have joined them first.
proc bench::inner_node {found net} {
    set pattern "^xdut\\.[string tolower $net](__\\S*)?\$"
    set nodes [lsearch -all -inline -regexp [saved_nodes $found] $pattern]
    if {![llength $nodes]} {
        error "the driver netlist has no net $net"
    }
    if {[llength $nodes] > 1} {
        error "the driver's net $net is split into [llength $nodes] nodes ([join $nodes {, }]), so the wiring must be shorted first"
    }
    return [lindex $nodes 0]
}

# Channel current of a kit MOS device, from the M card inside the kit's
# subcircuit. ngspice gives its magnitude whichever way the device is drawn.
proc bench::drain_current {device} {
    return "@m.[dict get $device name].m[dict get $device model]\[id\]"
}

proc bench::save_lines {nodes currents file} {
    set vectors {}
    foreach node $nodes {
        lappend vectors "v($node)"
    }
    lappend vectors {*}$currents
    set lines {}
    foreach vector $vectors {
        lappend lines "save $vector"
    }
    # write takes at most a thousand arguments, so the rawfile gets the whole
    # plot, which the save lines limit to these vectors.
    if {[file extension $file] eq ".raw"} {
        set write "set filetype=binary\nwrite $file"
    } else {
        set write "set wr_singlescale\nset wr_vecnames\nwrdata $file [join $vectors]"
    }
    return [dict create save [join $lines \n] write $write]
}

# NGSPICE

# Any error line or a non-zero exit fails the bench.
proc bench::ngspice {deck log} {
    set deck [file normalize $deck]
    set log [file normalize $log]
    set here [pwd]
    set status 0
    cd [file dirname $deck]
    try {
        exec ngspice -b [file tail $deck] >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap POSIX {message} {
        error "ngspice did not start: $message"
    } trap NONE {message} {
    } finally {
        cd $here
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|too many args|is not a valid .* line, ignored|^Undefined parameter|Unable to open|no such vector|failed!|doAnalyses:}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            error "ngspice: [string trim $line]; see $log"
        }
    }
    if {$status != 0} {
        error "ngspice exited with $status; see $log"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]} {
        error "ngspice ran no analysis; see $log"
    }
    if {[string match "*Transient op finished*" $text]} {
        note "the operating point of [file tail $deck] converged only by ngspice's transient fallback, so a node may be unsettled"
    }
    return $text
}

# Analysis CPU seconds
proc bench::analysis_seconds {text} {
    set total 0.0
    foreach {all seconds} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
        set total [expr {$total + $seconds}]
    }
    return $total
}

proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SEGMENT RESISTANCE

# One instance of each kind of res_high_po segment, alone at 1 V under the
# corner's header, gives its resistance at this corner and temperature.
proc bench::segment_resistances {resistors environment folder} {
    set keys [lsort -unique [lmap resistor $resistors {dict get $resistor key}]]
    if {![llength $keys]} {
        return {}
    }
    set lines [list "* res_high_po segments at [dict get $environment corner]" \
        ".include \"[dict get $environment header]\""]
    set k 0
    foreach key $keys {
        lappend lines "Vseg$k seg$k 0 1" "Xseg$k seg$k 0 0 $key"
        incr k
    }
    lappend lines .op .control run
    for {set k 0} {$k < [llength $keys]} {incr k} {
        lappend lines "print i(vseg$k)"
    }
    lappend lines "rusage time" .endc .end
    set deck [file join $folder segments.sp]
    write_file $deck [join $lines \n]\n
    set text [ngspice $deck [file join $folder segments.log]]
    set resistance {}
    set table {}
    set k 0
    foreach key $keys {
        if {![regexp -line "^i\\(vseg$k\\) = (\\S+)\\s*$" $text -> amps] || ![string is double -strict $amps] || !($amps < 0)} {
            error "the segment '$key' gave no current; see [file join $folder segments.log]"
        }
        set ohms [expr {-1.0 / $amps}]
        dict set resistance $key $ohms
        lappend table "$ohms $key"
        incr k
    }
    write_file [file join $folder segments.txt] [join $table \n]\n
    return $resistance
}

proc bench::read_resistances {path} {
    if {![file readable $path]} {
        error "no segment resistances at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set resistance {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) (.+)$} $line -> ohms key] || ![string is double -strict $ohms]} {
            error "$path: cannot read '$line'"
        }
        dict set resistance $key $ohms
    }
    return $resistance
}

# INPUT LEVEL

# The differential input at the pins, v(inp) - v(inn), over start .. stop must
# swing expected volts peak to peak within input_tolerance. The pins sit behind
# the 50 ohm source resistors, so this catches a stimulus at the wrong level as
# well as an input that loads the source.
proc bench::check_input_level {waves start stop expected} {
    variable input_tolerance
    if {![string is double -strict $expected] || !($expected > 0)} {
        error "the expected input peak-to-peak must be a positive number, not '$expected'"
    }
    set times [measure::series $waves time]
    set positive [measure::series $waves v(inp)]
    set negative [measure::series $waves v(inn)]
    if {[llength $positive] != [llength $times] || [llength $negative] != [llength $times]} {
        error "v(inp) and v(inn) do not have one value for each time point"
    }
    foreach value [concat $times $positive $negative] {
        if {![string is double -strict $value]} {
            error "the input waveforms hold '$value', which is not a number"
        }
    }
    set measured [measure::peak_to_peak $times [measure::difference $positive $negative] $start $stop]
    note [format "input: v(inp) - v(inn) swings %.4g Vppd at the pins over %.4g to %.4g ns, set to %.4g Vppd" \
        $measured [expr {$start * 1e9}] [expr {$stop * 1e9}] $expected]
    if {abs($measured - $expected) > $input_tolerance * $expected} {
        error [format "the input swings %.4g Vppd at the pins, more than %g%% from the %.4g Vppd it is set to" \
            $measured [expr {$input_tolerance * 100}] $expected]
    }
    return $measured
}

# REPORT

proc bench::figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name came out as $value"
    }
    puts [format "%s = %.6g" $name $value]
}

proc bench::note {text} {
    puts "info: $text"
}

# WIRING MERGE

# Writes a copy of an extracted netlist with every wiring resistor (R lines)
# shorted. Each merged net takes a port's name where it holds a port. The
# capacitances stay, and those left between the two ends of one net are
# dropped. The power-up ramps are 10 ns or slower, far above any wire's RC.
proc bench::merge_wiring {source target} {
    set cards [measure::netlist_lines $source]

    set ports {}
    set parent {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lappend ports {*}[lrange $words 2 end]
        } elseif {[string match {[Rr]*} [lindex $words 0]]} {
            if {[llength $words] != 4} {
                error "$source: cannot read the resistor card '$card'"
            }
            set first [merge_root parent [lindex $words 1]]
            set second [merge_root parent [lindex $words 2]]
            if {$first ne $second} {
                if {$second in $ports || $second eq "0"} {
                    dict set parent $first $second
                } else {
                    dict set parent $second $first
                }
            }
        }
    }

    set kept {}
    set merged 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set name [lindex $words 0]
        if {[string match .* $name]} {
            lappend kept $card
            continue
        }
        switch -glob -- [string tolower $name] {
            r* {
                incr merged
                continue
            }
            c* - d* {
                set count 2
            }
            m* {
                set count 4
            }
            x* {
                set count 0
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    incr count
                }
                incr count -1
            }
            default {
                error "$source: no rule to merge the card '$card'"
            }
        }
        if {$count < 1 || [llength $words] < $count + 2} {
            error "$source: cannot read the card '$card'"
        }
        set nodes [lmap node [lrange $words 1 $count] {merge_root parent $node}]
        if {[string match {[Cc]*} $name] && [lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        lappend kept [join [list $name {*}$nodes {*}[lrange $words [expr {$count + 1}] end]]]
    }
    write_file $target [join $kept \n]\n
    return $merged
}

proc bench::merge_root {parentName node} {
    upvar 1 $parentName parent
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}
