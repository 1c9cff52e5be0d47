set here [file dirname [file normalize [info script]]]
source [file join $here stimulus.tcl]
source [file join $here measure.tcl]
source [file join $here bench.tcl]

namespace eval powerup {
    # Each case starts from the operating point at the start levels (1 is the
    # supply's nominal level or the full reference current, 0 is off). Events are
    # {time level ramp}. inputs is cm, or low for both inputs pulled to 0 V. A
    # case with a tail level adds a conductance of tail_pull siemens, scaled by
    # one minus that level, from the tail reference net to ground.
    variable cases {
        vdd_first_slow {
            stop 1.6e-6 start {vdd 0 vcore 0 ibias 0} inputs cm
            vdd {{10e-9 1 1e-6}} vcore {{1.1e-6 1 100e-9}} ibias {{1.3e-6 1 100e-9}}
        }
        vdd_first_fast {
            stop 600e-9 start {vdd 0 vcore 0 ibias 0} inputs cm
            vdd {{10e-9 1 10e-9}} vcore {{200e-9 1 10e-9}} ibias {{400e-9 1 10e-9}}
        }
        vcore_first {
            stop 600e-9 start {vdd 0 vcore 0 ibias 0} inputs cm
            vcore {{10e-9 1 10e-9}} vdd {{200e-9 1 10e-9}} ibias {{400e-9 1 10e-9}}
        }
        ibias_open {
            stop 400e-9 start {vdd 0 vcore 0 ibias 0} inputs cm
            vdd {{10e-9 1 10e-9}} vcore {{200e-9 1 10e-9}}
        }
        powerdown_vdd_first {
            stop 450e-9 start {vdd 1 vcore 1 ibias 1} inputs cm
            vdd {{50e-9 0 10e-9}} ibias {{50e-9 0 10e-9}} vcore {{250e-9 0 10e-9}}
        }
        powerdown_vcore_first {
            stop 450e-9 start {vdd 1 vcore 1 ibias 1} inputs cm
            vcore {{50e-9 0 10e-9}} ibias {{50e-9 0 10e-9}} vdd {{250e-9 0 10e-9}}
        }
        fault_inputs_low {
            stop 300e-9 start {vdd 1 vcore 1 ibias 1} inputs low
        }
        fault_tail_lost {
            stop 300e-9 start {vdd 1 vcore 1 ibias 1 tail 1} inputs cm
            tail {{20e-9 0 10e-9}}
        }
    }
    variable inputs_drop {20e-9 10e-9}
    variable tail_net nt
    variable tail_pull 1.0
    # A tail case is void unless the mirror current after the ramp stays below
    # this part of its level at the event.
    variable tail_left 0.05
    # A tight truncation error (trtol 0.3) resolves the spikes at the 10 ns
    # ramps with a 5 ns cap elsewhere: on the schematic at tt every figure came
    # within 4 mV of a 0.2 ns fixed step, at half the points of a 1 ns cap.
    variable max_step 5e-9
    variable options "klu trtol=0.3"
}

proc powerup::nominal {environment params} {
    set levels [dict create ibias [dict get $params ibias_ref] tail 1.0]
    foreach name {vdd vcore} {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
            error "\$$variable does not give the corner's $name"
        }
        dict set levels $name $::env($variable)
    }
    return $levels
}

proc powerup::source_pwl {case name nominal} {
    set full [dict get $nominal $name]
    set events {}
    if {[dict exists $case $name]} {
        foreach event [dict get $case $name] {
            lassign $event time level ramp
            lappend events [list $time [expr {$level * $full}] $ramp]
        }
    }
    set start [expr {[dict get $case start $name] * $full}]
    return [stimulus::pwl_text [stimulus::ramp_pwl $start $events]]
}

proc powerup::simulate {name case environment found nominal params} {
    variable inputs_drop
    variable max_step
    variable options
    variable tail_pull
    set folder [dict get $environment dir]
    set nodes [bench::saved_nodes $found]
    set currents {}
    if {[dict exists $case tail]} {
        lassign [tail_devices $found] tail_node mirror
        set currents [lmap device $mirror {bench::drain_current $device}]
    }
    set vectors [bench::save_lines $nodes $currents $name.txt]
    if {[dict get $case inputs] eq "low"} {
        lassign $inputs_drop time ramp
        set low [stimulus::pwl_text [stimulus::ramp_pwl 0 [list [list $time [expr {-[dict get $params vin_cm]}] $ramp]]]]
        set circuit [bench::driver_circuit $low $low]
    } else {
        set circuit [bench::driver_circuit "dc 0" "dc 0"]
    }
    set deck [bench::deck_head "csc_driver power-up case $name at [dict get $environment corner]" $environment]
    append deck "\n* SUPPLIES\n" \
        "Vvdd vdd 0 [source_pwl $case vdd $nominal]\n" \
        "Vvcore vcore 0 [source_pwl $case vcore $nominal]\n" \
        "Iref vdd ibias [source_pwl $case ibias $nominal]\n"
    if {[dict exists $case tail]} {
        append deck "\n* TAIL LOSS\n" \
            "Vtail tail_level 0 [source_pwl $case tail $nominal]\n" \
            "Btail $tail_node 0 i=v($tail_node)*(1-v(tail_level))*$tail_pull\n"
    }
    append deck "\n* DRIVER\n" $circuit
    append deck "\n.options $options\n.tran 1e-10 [dict get $case stop] 0 $max_step\n"
    append deck ".control\n" [dict get $vectors save] "\nrun\n" [dict get $vectors write] "\nrusage time\n.endc\n.end\n"
    bench::write_file [file join $folder $name.sp] $deck
    set text [bench::ngspice [file join $folder $name.sp] [file join $folder $name.log]]
    return [bench::analysis_seconds $text]
}

proc powerup::measure_case {folder name case found} {
    set devices [dict get $found mos]
    set pairs [concat [measure::device_pairs $devices] [measure::body_pairs $devices vdd 0]]
    set keep {}
    if {[dict exists $case tail]} {
        set keep [concat {*}[tail_columns $found]]
    }
    set waves [measure::read_waves [file join $folder $name.txt] $pairs $keep]
    set result [dict create stress [measure::pair_max $devices $waves] body [measure::forward_bias $devices $waves vdd 0]]
    if {[dict exists $case tail]} {
        dict set result tail [measure_tail $waves $found $case]
    }
    return $result
}

# TAIL LOSS

# The tail reference node and the devices that mirror it into the tail
proc powerup::tail_devices {found} {
    variable tail_net
    set node [bench::inner_node $found $tail_net]
    set mirror {}
    foreach device [dict get $found mos] {
        if {[dict get $device g] eq $node && $node ni [list [dict get $device d] [dict get $device s]]} {
            lappend mirror $device
        }
    }
    if {![llength $mirror]} {
        error "no device mirrors the tail reference node $node"
    }
    return [list $node $mirror]
}

# Waveform columns of the tail reference voltage and of the mirror currents
proc powerup::tail_columns {found} {
    lassign [tail_devices $found] node mirror
    return [list v($node) [lmap device $mirror {string tolower [bench::drain_current $device]}]]
}

# Tail current and reference voltage at the tail event and after it
proc powerup::measure_tail {waves found case} {
    lassign [tail_columns $found] voltage currents
    set times [measure::series $waves time]
    set event [tail_event $case]
    return [dict create current [tail_loss $times [mirror_current $waves $currents] $event] \
        voltage [tail_loss $times [measure::series $waves $voltage] $event]]
}

proc powerup::tail_event {case} {
    set events [dict get $case tail]
    if {[llength $events] != 1 || [lindex $events 0 1] != 0 || [dict get $case start tail] != 1} {
        error "a tail case must go from level 1 to 0 in one event, not start [dict get $case start tail] with {$events}"
    }
    return [lindex $events 0]
}

# Summed magnitudes of the mirror currents
proc powerup::mirror_current {waves columns} {
    set total {}
    foreach column $columns {
        set values [measure::series $waves $column]
        if {![llength $total]} {
            set total [lmap value $values {expr {abs($value)}}]
        } else {
            set total [lmap sum $total value $values {expr {$sum + abs($value)}}]
        }
    }
    if {![llength $total]} {
        error "no mirror current to sum"
    }
    return $total
}

# Level at the event's start and the largest magnitude from its ramp's end to
# the end of the run
proc powerup::tail_loss {times values event} {
    lassign $event time level ramp
    set before [measure::value_at $times $values $time]
    set end [expr {$time + $ramp}]
    set after [expr {abs([measure::value_at $times $values $end])}]
    set at $end
    foreach t $times value $values {
        if {$t > $end && abs($value) > $after} {
            set after [expr {abs($value)}]
            set at $t
        }
    }
    return [dict create before $before after $after at $at start $time end $end]
}

proc powerup::check_tail {name loss} {
    variable tail_left
    set before [dict get $loss before]
    set after [dict get $loss after]
    if {!($before > 0)} {
        error "case $name: no tail current before its tail event ($before A)"
    }
    if {$after > $tail_left * $before} {
        error [format "case %s: the tail still carries %.4g A at %.4g ns, more than %.3g of its %.4g A before the event" \
            $name $after [expr {[dict get $loss at] * 1e9}] $tail_left $before]
    }
}

# Measures the finished cases in folder, from its cells.spice and one waveform
# file per case: all cases, or those named.
proc powerup::measure_run {folder seconds names} {
    variable cases
    if {![llength $names]} {
        set names [dict keys $cases]
    }
    set found [bench::driver_netlist [file join $folder cells.spice]]
    set results {}
    foreach name $names {
        if {![dict exists $cases $name]} {
            error "no case $name; the cases are [dict keys $cases]"
        }
        dict set results $name [measure_case $folder $name [dict get $cases $name] $found]
    }
    dict for {name result} $results {
        if {[dict exists $result tail]} {
            set loss [dict get $result tail current]
            set voltage [dict get $result tail voltage]
            bench::note [format "%s: tail current %.4g mA at %.4g ns, at most %.3g uA from %.4g ns; tail reference %.4g V, then at most %.3g mV" \
                $name [expr {[dict get $loss before] * 1e3}] [expr {[dict get $loss start] * 1e9}] \
                [expr {[dict get $loss after] * 1e6}] [expr {[dict get $loss end] * 1e9}] \
                [dict get $voltage before] [expr {[dict get $voltage after] * 1e3}]]
            check_tail $name $loss
        }
    }
    set worst {}
    foreach kind {stress body} {
        set worst_case ""
        dict for {name result} $results {
            if {$worst_case eq "" || [dict get $result $kind value] > [dict get $results $worst_case $kind value]} {
                set worst_case $name
            }
        }
        dict set worst $kind $worst_case
    }
    bench::figure vpair_max [dict get $results [dict get $worst stress] stress value]
    bench::figure vbody_fwd_max [dict get $results [dict get $worst body] body value]
    dict for {name result} $results {
        bench::figure vpair_max_$name [dict get $result stress value]
        bench::figure vbody_fwd_max_$name [dict get $result body value]
    }
    foreach kind {stress body} figure {vpair_max vbody_fwd_max} {
        bench::note "$figure set by case [dict get $worst $kind]"
    }
    dict for {name result} $results {
        set stress [dict get $result stress]
        set body [dict get $result body]
        set line [format "%s: vpair %.4g V at %s %s, %.4g ns; body %.4g V at %s %s, %.4g ns" $name \
            [dict get $stress value] [dict get $stress device] [string toupper [dict get $stress pair]] \
            [expr {[dict get $stress time] * 1e9}] \
            [dict get $body value] [dict get $body device] [dict get $body junction] \
            [expr {[dict get $body time] * 1e9}]]
        if {[dict exists $seconds $name]} {
            append line [format ", %.3g s of ngspice analysis CPU" [dict get $seconds $name]]
        }
        bench::note $line
    }
}

proc powerup::main {arguments} {
    variable cases
    if {[lindex $arguments 0] eq "--measure" && [llength $arguments] >= 2} {
        measure_run [lindex $arguments 1] {} [lrange $arguments 2 end]
        return
    }
    if {[llength $arguments]} {
        error "usage: tclsh benches/powerup.tcl, or tclsh benches/powerup.tcl --measure FOLDER \[CASE ...\]"
    }
    set environment [bench::environment]
    set folder [dict get $environment dir]
    set params [bench::input_params]
    set nominal [nominal $environment $params]
    set merged [bench::merge_wiring [dict get $environment netlist] [file join $folder cells.spice]]
    bench::note "$merged wiring resistors shorted"
    dict set environment netlist [file join $folder cells.spice]
    set found [bench::driver_netlist [dict get $environment netlist]]
    bench::note "tail reference node [lindex [tail_devices $found] 0]"
    set started [clock milliseconds]
    set seconds {}
    dict for {name case} $cases {
        dict set seconds $name [simulate $name $case $environment $found $nominal $params]
    }
    measure_run $folder $seconds {}
    bench::note [format "all cases: %.3g s of ngspice analysis CPU, %.3g s elapsed" \
        [::tcl::mathop::+ {*}[dict values $seconds]] [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {powerup::main $argv} message]} {
        puts stderr "powerup: $message"
        exit 1
    }
}
