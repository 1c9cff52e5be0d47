set here [file dirname [file normalize [info script]]]
source [file join $here stimulus.tcl]
source [file join $here measure.tcl]
source [file join $here bench.tcl]

namespace eval prbs {
    variable rate 2e9
    variable edge 50e-12
    # Bits before the measured PRBS7 period, to leave the operating point, and after it.
    variable lead 4
    variable length 127
    variable tail 2
    # The stress peaks are spikes about 40 ps wide at the edges. A tight
    # truncation error (trtol 0.5) puts the steps there, with a coarse cap
    # between edges. At ff_cold on the extracted netlist this reads vpair_max
    # 3.2 mV above a 2 ps cap at a twelfth of its CPU, and on the schematic at
    # tt 5.6 mV below it.
    variable step 10e-12
    variable max_step 200e-12
    variable options "klu trtol=0.5"
    variable currents {i(vvdd) i(vvcore)}
}

proc prbs::pattern {} {
    variable lead
    variable length
    variable tail
    return [stimulus::prbs7 [expr {$lead + $length + $tail}]]
}

proc prbs::timing {} {
    variable rate
    variable edge
    return [stimulus::bit_timing [expr {1.0 / $rate}] $edge]
}

# STIMULUS RECORD

# A run folder records its pattern and timing, so that it can be measured again
# after the bench's settings change.
proc prbs::write_stimulus {folder bits timing} {
    variable lead
    variable length
    set lines {}
    foreach key {period edge first_edge} {
        lappend lines "$key [dict get $timing $key]"
    }
    lappend lines "lead $lead" "length $length" "bits $bits"
    bench::write_file [file join $folder stimulus.txt] [join $lines \n]\n
}

proc prbs::read_stimulus {folder} {
    set path [file join $folder stimulus.txt]
    if {![file readable $path]} {
        error "no stimulus record at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set record {}
    foreach line [split [string trim $text] \n] {
        dict set record [lindex $line 0] [lrange $line 1 end]
    }
    foreach key {period edge first_edge lead length bits} {
        if {![dict exists $record $key]} {
            error "$path gives no $key"
        }
    }
    foreach key {period edge first_edge lead length} {
        if {![string is double -strict [dict get $record $key]]} {
            error "$path: $key is not a number"
        }
    }
    foreach bit [dict get $record bits] {
        if {$bit ni {0 1}} {
            error "$path: the bits hold '$bit'"
        }
    }
    return $record
}

# SIMULATION

# Deck text for a run of bits under environment, with the driver's nodes in
# found saved to the binary rawfile waves.raw
proc prbs::deck {environment found params bits timing} {
    variable step
    variable max_step
    variable options
    variable currents
    set peak_to_peak [dict get $params vin_diff_pp]
    set positive [stimulus::side_pwl $bits $timing $peak_to_peak 1]
    set negative [stimulus::side_pwl $bits $timing $peak_to_peak -1]
    set stop [expr {[llength $bits] * [dict get $timing period]}]

    set vectors [bench::save_lines [bench::saved_nodes $found] $currents waves.raw]
    set deck [bench::deck_head "csc_driver prbs at [dict get $environment corner]" $environment]
    append deck "\n* SUPPLIES\nVvdd vdd 0 {vdd}\nVvcore vcore 0 {vcore}\nIref vdd ibias {ibias_ref}\n"
    append deck "\n* DRIVER\n" [bench::driver_circuit \
        [stimulus::pwl_text $positive] [stimulus::pwl_text $negative]]
    append deck "\n.options $options\n.tran $step $stop 0 $max_step\n"
    append deck ".control\n" [dict get $vectors save] "\nrun\n" [dict get $vectors write] "\nrusage time\n.endc\n.end\n"
    return $deck
}

proc prbs::simulate {environment found} {
    set folder [dict get $environment dir]
    set bits [pattern]
    set timing [timing]
    write_stimulus $folder $bits $timing
    bench::write_file [file join $folder prbs.sp] \
        [deck $environment $found [bench::input_params] $bits $timing]
    set text [bench::ngspice [file join $folder prbs.sp] [file join $folder prbs.log]]
    return [dict create seconds [bench::analysis_seconds $text] nodes [llength [bench::saved_nodes $found]]]
}

# MEASURES

# A run folder holds waves.raw, and the committed fixture waves.txt.
proc prbs::wave_file {folder} {
    foreach name {waves.raw waves.txt} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no waveform file in $folder (waves.raw or waves.txt)"
}

# Measures a finished run in folder: its netlist cells.spice, waveforms,
# segment resistances segments.txt and stimulus record stimulus.txt.
proc prbs::measure_run {folder} {
    variable currents
    set found [bench::driver_netlist [file join $folder cells.spice]]
    set devices [dict get $found mos]
    set resistors [dict get $found resistors]
    set resistance [bench::read_resistances [file join $folder segments.txt]]

    set pairs [concat [measure::device_pairs $devices] \
        [measure::body_pairs $devices vdd 0] [measure::resistor_pairs $resistors]]
    set gates [measure::gate_columns $devices {outn outp} [bench::saved_nodes $found]]
    set waves [measure::read_waves [wave_file $folder] $pairs [concat v(outp) v(outn) v(inp) v(inn) $currents $gates]]

    set times [measure::series $waves time]
    set diff [measure::difference [measure::series $waves v(outp)] [measure::series $waves v(outn)]]
    set stimulus [read_stimulus $folder]
    set timing [dict filter $stimulus key period edge first_edge]
    set lead [dict get $stimulus lead]
    set length [dict get $stimulus length]
    set swing [measure::swing $times $diff [dict get $stimulus bits] $timing $lead $length]
    set start [expr {[dict get $timing first_edge] + $lead * [dict get $timing period]}]
    set stop [expr {$start + $length * [dict get $timing period]}]
    bench::check_input_level $waves $start $stop [dict get [bench::input_params] vin_diff_pp]
    set idd 0.0
    foreach current $currents {
        set idd [expr {$idd - [measure::average $times [measure::series $waves $current] $start $stop]}]
    }
    set stress [measure::pair_max $devices $waves]
    set body [measure::forward_bias $devices $waves vdd 0]
    if {![llength $resistors]} {
        error "the netlist holds no res_high_po segment, so the pull-up density cannot be measured"
    }
    set poly [measure::poly_density $resistors $waves $resistance]

    bench::figure swing_vppd [dict get $swing swing]
    bench::figure vpair_max [dict get $stress value]
    bench::figure idd_ma [expr {$idd * 1e3}]
    bench::figure jpoly_max_ua_um [dict get $poly value]
    bench::figure vbody_fwd_max [dict get $body value]
    set pfets [lmap device $devices {expr {[dict get $device type] eq "p" ? $device : [continue]}}]
    if {[llength $pfets]} {
        set pbody [measure::forward_bias $pfets $waves vdd 0]
        bench::figure vbody_fwd_pfet_max [dict get $pbody value]
        bench::note "vbody_fwd_pfet_max set by [dict get $pbody device] junction [dict get $pbody junction]"
    }
    bench::note [format "swing: 1 bits at %.4g V, 0 bits at %.4g V, output delay %.4g ps, %d of %d edges crossed" \
        [dict get $swing ones] [dict get $swing zeros] [expr {[dict get $swing delay] * 1e12}] \
        [dict get $swing crossings] [dict get $swing edges]]
    bench::note [format "vpair_max set by %s (%s) pair %s at %.4g ns" \
        [dict get $stress device] [dict get $stress nets] [string toupper [dict get $stress pair]] \
        [expr {[dict get $stress time] * 1e9}]]
    bench::note [format "vbody_fwd_max set by %s junction %s at %.4g ns" \
        [dict get $body device] [dict get $body junction] [expr {[dict get $body time] * 1e9}]]
    bench::note [format "jpoly_max_ua_um set by %s at %.4g ns" \
        [dict get $poly resistor] [expr {[dict get $poly time] * 1e9}]]
    set centres {}
    for {set k 0} {$k < $length} {incr k} {
        lappend centres [expr {$start + ($k + 0.5) * [dict get $timing period] + [dict get $swing delay]}]
    }
    set moving [measure::gate_movement $devices {outn outp} $waves $start $stop $centres [bench::saved_nodes $found]]
    dict for {net gate} $moving {
        bench::note [format "gate of the %s cascode (%s) moves %.4g mV peak to peak at %s, %.4g mV at the bit centres,\
            %.4g mV there at its quietest piece %s" $net [dict get $gate gate] [expr {[dict get $gate value] * 1e3}] \
            [dict get $gate node] [expr {[dict get $gate settled] * 1e3}] [expr {[dict get $gate quiet] * 1e3}] \
            [dict get $gate quiet_node]]
    }
    bench::note "[llength $devices] MOS devices, [llength $resistors] res_high_po segments,\
        [llength [dict get $found others]] other kit devices, [dict get $waves rows] time points"
}

proc prbs::main {arguments} {
    if {[lindex $arguments 0] eq "--measure" && [llength $arguments] == 2} {
        measure_run [lindex $arguments 1]
        return
    }
    if {[llength $arguments]} {
        error "usage: tclsh benches/prbs.tcl, or tclsh benches/prbs.tcl --measure FOLDER"
    }
    set environment [bench::environment]
    set folder [dict get $environment dir]
    set found [bench::driver_netlist [dict get $environment netlist]]
    if {[file normalize [dict get $environment netlist]] ne [file normalize [file join $folder cells.spice]]} {
        file copy -force [dict get $environment netlist] [file join $folder cells.spice]
    }
    set started [clock milliseconds]
    set run [simulate $environment $found]
    set elapsed [expr {([clock milliseconds] - $started) / 1e3}]
    bench::segment_resistances [dict get $found resistors] $environment $folder
    measure_run $folder
    bench::note [format "transient: %.3g s of ngspice analysis CPU, %.3g s elapsed, %d nodes saved" \
        [dict get $run seconds] $elapsed [dict get $run nodes]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {prbs::main $argv} message]} {
        puts stderr "prbs: $message"
        exit 1
    }
}
