#!/usr/bin/env tclsh
# Usage: tclsh studies/dc_sweep/dc_sweep.tcl ?-netlist FILE? ?-out FILE? ?-work DIR? ?CORNER ...?

set dc_sweep_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $dc_sweep_root studies levels corners.tcl]
source [file join $dc_sweep_root benches stimulus.tcl]
source [file join $dc_sweep_root benches measure.tcl]
source [file join $dc_sweep_root benches bench.tcl]

namespace eval dcsweep {
    variable root $::dc_sweep_root
    variable start -0.5
    variable stop 0.5
    variable step 0.01
    variable nets {x y z outn xb yb zb outp}
    variable sources {z zb}
    # The operating points converge only to ngspice's tolerances, so a
    # reversal of the differential output smaller than this is not a fold.
    variable fold_tolerance 1e-4
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# PLAN

# Bench node of every net in the step table, the MOS terminal nodes, and the
# VDSAT vector of each device whose drain is on z or zb
proc dcsweep::plan {found} {
    variable nets
    variable sources
    set devices [dict get $found mos]
    set nodes {}
    foreach net $nets {
        if {$net in {outp outn}} {
            dict set nodes $net $net
        } else {
            dict set nodes $net [bench::inner_node $found $net]
        }
    }
    set saved [dict values $nodes]
    foreach device $devices {
        foreach key {d g s b} {
            lappend saved [dict get $device $key]
        }
    }
    set saved [lsearch -all -inline -not -exact [lsort -unique $saved] 0]
    set vdsat {}
    dict for {net list} [measure::devices_on_drains $devices $sources] {
        foreach device $list {
            dict lappend vdsat $net [list [dict get $device name] \
                "@m.[dict get $device name].m[dict get $device model]\[vdsat\]"]
        }
    }
    set columns [lmap node $saved {string cat v( $node )}]
    foreach net $sources {
        foreach entry [dict get $vdsat $net] {
            lappend columns [lindex $entry 1]
        }
    }
    return [dict create nodes $nodes columns $columns vdsat $vdsat devices $devices]
}

# DECK

proc dcsweep::deck {corner netlist plan data} {
    variable root
    variable start
    variable stop
    variable step
    set columns [dict get $plan columns]
    set lines [list "* csc_driver DC sweep of the differential input at [dict get $corner name]" \
        [model_lines $corner] \
        ".option seed=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] vcore=[dict get $corner vcore]" \
        ".include \"$netlist\"" \
        ".include \"[file join $root benches input.spice]\"" \
        "" "* SUPPLIES" \
        "Vvdd vdd 0 {vdd}" \
        "Vvcore vcore 0 {vcore}" \
        "Iref vdd ibias {ibias_ref}" \
        "" "* INPUT" \
        "Vdiff diff 0 0" \
        "Vcm cm 0 {vin_cm}" \
        "Einp sp cm diff 0 0.5" \
        "Einn sn cm diff 0 -0.5" \
        "Rsp sp inp {rsource_side}" \
        "Rsn sn inn {rsource_side}" \
        "" "* DEVICE AND LOADS" \
        "Xdut vdd vcore 0 inp inn outp outn ibias csc_driver" \
        "Rlp outp vdd {rload}" \
        "Rln outn vdd {rload}" \
        "Clp outp 0 {cload}" \
        "Cln outn 0 {cload}" \
        "" ".control"]
    foreach column $columns {
        lappend lines "save $column"
    }
    lappend lines "dc vdiff $start $stop $step" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data [join $columns]" \
        "rusage time" ".endc" ".end"
    return [join $lines \n]\n
}

# SWEEP FILE

# Rows of a wrdata file as dicts of lower-case column name to value, ground
# as v(0). The first column must be the sweep and rise from row to row.
proc dcsweep::read_sweep {path columns} {
    variable number
    if {![file readable $path]} {
        error "no sweep data at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {![llength $lines]} {
        error "$path is empty"
    }
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "v-sweep"} {
        error "$path: the header begins with '[lindex $names 0]', not v-sweep"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a column appears twice in the header"
    }
    foreach column $columns {
        if {[string tolower $column] ni $names} {
            error "$path has no column $column"
        }
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $line_number: [llength $fields] numbers, expected [llength $names]"
        }
        set row [dict create v(0) 0.0]
        foreach name $names field $fields {
            if {![regexp $number $field] || abs($field) == Inf} {
                error "$path line $line_number: '$field' in $name is not a finite number"
            }
            dict set row $name [expr {double($field)}]
        }
        if {[llength $rows] && !([dict get $row v-sweep] > [dict get [lindex $rows end] v-sweep])} {
            error "$path line $line_number: the sweep does not rise"
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] rows, a sweep needs at least 3"
    }
    return $rows
}

# STEPS

# Per step: the input, the nets, the differential output, the worst MOS
# terminal pair and the largest VDSAT on each of z and zb with its device
proc dcsweep::steps {rows plan} {
    variable sources
    set devices [dict get $plan devices]
    set pairs [measure::device_pairs $devices]
    set steps {}
    foreach row $rows {
        set vin [dict get $row v-sweep]
        set step [dict create vin $vin]
        dict for {net node} [dict get $plan nodes] {
            dict set step $net [dict get $row v($node)]
        }
        dict set step diff [expr {[dict get $step outp] - [dict get $step outn]}]

        # One step is a waveform of one point, so the bench's pair search serves.
        set extremes {}
        foreach pair $pairs {
            set key [measure::pair_key {*}$pair]
            lassign $key a b
            set difference [expr {[dict get $row v($a)] - [dict get $row v($b)]}]
            dict set extremes $key [list $difference $vin $difference $vin]
        }
        set worst [measure::pair_max $devices [dict create extremes $extremes]]
        dict set step pair [dict create value [dict get $worst value] device [dict get $worst device] \
            pair [dict get $worst pair]]

        foreach net $sources {
            set largest {}
            foreach entry [dict get $plan vdsat $net] {
                lassign $entry device vector
                set value [dict get $row [string tolower $vector]]
                if {$largest eq "" || $value > [lindex $largest 0]} {
                    set largest [list $value $device]
                }
            }
            dict set step vdsat_$net $largest
        }
        lappend steps $step
    }
    return $steps
}

# FIGURES

# Input range over which the differential output moves one way, walked out
# from the step nearest zero input. Each end is the last step before the
# output turns back, with a flag set where it turns back inside the sweep.
proc dcsweep::monotonic_range {steps} {
    variable fold_tolerance
    set count [llength $steps]
    if {$count < 3} {
        error "a sweep of $count steps has no centre and two sides"
    }
    set centre 0
    for {set k 1} {$k < $count} {incr k} {
        if {abs([dict get [lindex $steps $k] vin]) < abs([dict get [lindex $steps $centre] vin])} {
            set centre $k
        }
    }
    if {$centre == 0 || $centre == $count - 1} {
        error "the sweep does not run to both sides of zero input"
    }
    set slope [expr {[dict get [lindex $steps $centre+1] diff] - [dict get [lindex $steps $centre-1] diff]}]
    if {$slope == 0} {
        error "the differential output does not move at zero input"
    }
    set sign [expr {$slope > 0 ? 1 : -1}]

    set high [dict get [lindex $steps end] vin]
    set folds_high 0
    for {set k [expr {$centre + 1}]} {$k < $count} {incr k} {
        set change [expr {[dict get [lindex $steps $k] diff] - [dict get [lindex $steps $k-1] diff]}]
        if {$sign * $change < -$fold_tolerance} {
            set high [dict get [lindex $steps $k-1] vin]
            set folds_high 1
            break
        }
    }
    set low [dict get [lindex $steps 0] vin]
    set folds_low 0
    for {set k [expr {$centre - 1}]} {$k >= 0} {incr k -1} {
        set change [expr {[dict get [lindex $steps $k+1] diff] - [dict get [lindex $steps $k] diff]}]
        if {$sign * $change < -$fold_tolerance} {
            set low [dict get [lindex $steps $k+1] vin]
            set folds_low 1
            break
        }
    }
    return [dict create low $low high $high folds_low $folds_low folds_high $folds_high \
        monotonic [expr {!$folds_low && !$folds_high}] sign $sign]
}

# Step of the largest terminal pair. The first of equal steps is kept.
proc dcsweep::worst_pair {steps} {
    set worst {}
    foreach step $steps {
        if {$worst eq "" || [dict get $step pair value] > [dict get $worst value]} {
            set worst [dict merge [dict get $step pair] [dict create vin [dict get $step vin]]]
        }
    }
    if {$worst eq ""} {
        error "no step to search for the largest pair"
    }
    return $worst
}

# Step where the net is lowest, with the VDSAT there of the device on it
proc dcsweep::lowest {steps net} {
    set found {}
    foreach step $steps {
        if {$found eq "" || [dict get $step $net] < [dict get $found value]} {
            lassign [dict get $step vdsat_$net] vdsat device
            set found [dict create value [dict get $step $net] vin [dict get $step vin] vdsat $vdsat device $device]
        }
    }
    if {$found eq ""} {
        error "no step to search for the lowest $net"
    }
    return $found
}

proc dcsweep::largest_swing {steps} {
    set found {}
    foreach step $steps {
        set swing [expr {abs([dict get $step diff])}]
        if {$found eq "" || $swing > [dict get $found value]} {
            set found [dict create value $swing vin [dict get $step vin]]
        }
    }
    if {$found eq ""} {
        error "no step to search for the largest output"
    }
    return $found
}

proc dcsweep::figures {steps} {
    return [dict create range [monotonic_range $steps] pair [worst_pair $steps] \
        z [lowest $steps z] zb [lowest $steps zb] swing [largest_swing $steps]]
}

# REPORTS

proc dcsweep::volts {value} {
    return [format %.3f $value]
}

proc dcsweep::range_text {range} {
    return "[volts [dict get $range low]] to [volts [dict get $range high]]"
}

proc dcsweep::fold_text {range} {
    set sides {}
    if {[dict get $range folds_low]} {
        lappend sides below
    }
    if {[dict get $range folds_high]} {
        lappend sides above
    }
    switch -- [llength $sides] {
        0 {return "yes"}
        1 {return "no, folds back [lindex $sides 0]"}
        default {return "no, folds back on both sides"}
    }
}

proc dcsweep::short_name {device} {
    return [string toupper [lindex [split $device .] end]]
}

proc dcsweep::step_table {corner steps command} {
    set lines [list "# Generated by $command" \
        "# csc_driver DC sweep at [dict get $corner name], volts; pair is the largest MOS terminal pair of the step" \
        [join {vin x y z outn xb yb zb outp diff pair device label vdsat_z vdsat_zb} \t]]
    foreach step $steps {
        set row [lmap key {vin x y z outn xb yb zb outp diff} {format %.5f [dict get $step $key]}]
        lappend row [format %.5f [dict get $step pair value]] [dict get $step pair device] [dict get $step pair pair]
        foreach net {z zb} {
            lappend row [format %.5f [lindex [dict get $step vdsat_$net] 0]]
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

proc dcsweep::summary_line {name figures} {
    set range [dict get $figures range]
    set pair [dict get $figures pair]
    set z [dict get $figures z]
    set zb [dict get $figures zb]
    set swing [dict get $figures swing]
    return [format "%s: %s, monotonic from %s, pair %s V (%s %s at %s), Z %s V at %s (VDSAT %s), Z' %s V at %s (VDSAT %s), |OUTP-OUTN| %s V at %s" \
        $name [fold_text $range] [range_text $range] \
        [volts [dict get $pair value]] [short_name [dict get $pair device]] [dict get $pair pair] [volts [dict get $pair vin]] \
        [volts [dict get $z value]] [volts [dict get $z vin]] [volts [dict get $z vdsat]] \
        [volts [dict get $zb value]] [volts [dict get $zb vin]] [volts [dict get $zb vdsat]] \
        [volts [dict get $swing value]] [volts [dict get $swing vin]]]
}

# Markdown table from {corner figures} pairs
proc dcsweep::markdown {results command} {
    variable start
    variable stop
    variable step
    if {![llength $results]} {
        error "no corner was run"
    }
    lassign [lrange $results 0 1] -> first
    set z_device [short_name [dict get $first z device]]
    set zb_device [short_name [dict get $first zb device]]
    set lines [list "<!-- Generated by $command -->" \
        "Differential input $start to $stop V in steps of $step V, volts throughout." "" \
        "| corner | monotonic | monotonic input range | largest pair | device, pair | at input | lowest Z | at input | VDSAT $z_device there | lowest Z' | at input | VDSAT $zb_device there | largest \\|OUTP-OUTN\\| | at input |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach {name figures} $results {
        set range [dict get $figures range]
        set pair [dict get $figures pair]
        set z [dict get $figures z]
        set zb [dict get $figures zb]
        set swing [dict get $figures swing]
        lappend lines [format "| %s | %s | %s | %s | %s %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            $name [fold_text $range] [range_text $range] \
            [volts [dict get $pair value]] [short_name [dict get $pair device]] [dict get $pair pair] [volts [dict get $pair vin]] \
            [volts [dict get $z value]] [volts [dict get $z vin]] [volts [dict get $z vdsat]] \
            [volts [dict get $zb value]] [volts [dict get $zb vin]] [volts [dict get $zb vdsat]] \
            [volts [dict get $swing value]] [volts [dict get $swing vin]]]
    }
    return [join $lines \n]\n
}

# RUNS

proc dcsweep::run_corner {corner netlist plan folder command} {
    variable start
    variable stop
    variable step
    file mkdir $folder
    bench::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set data [file join $folder sweep.txt]
    file delete $data
    bench::write_file [file join $folder dc_sweep.sp] [deck $corner $netlist $plan sweep.txt]
    bench::ngspice [file join $folder dc_sweep.sp] [file join $folder dc_sweep.log]
    set rows [read_sweep $data [dict get $plan columns]]
    set expected [expr {round(($stop - $start) / $step) + 1}]
    if {[llength $rows] != $expected} {
        error "$data holds [llength $rows] steps, expected $expected"
    }
    set steps [steps $rows $plan]
    bench::write_file [file join $folder steps.txt] [step_table $corner $steps $command]
    return [figures $steps]
}

proc dcsweep::main {arguments} {
    variable root
    set netlist [file join $root cells csc_driver.spice]
    set out [file join $root build characterise dc_sweep.md]
    set work [file join $root build characterise dc_sweep]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -netlist - -out - -work {
                if {![llength $arguments]} {
                    error "$word needs a value"
                }
                set arguments [lassign $arguments value]
                set [string range $word 1 end] [file normalize $value]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option $word"
                }
                lappend names $word
            }
        }
    }

    set corners [read_corners [file join $root signoff csc_driver.limits.toml]]
    foreach name $names {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "no corner $name in the locked specification"
        }
    }
    if {[llength $names]} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $names ? $corner : [continue]}}]
    }
    set plan [plan [bench::driver_netlist $netlist]]
    set commit [string trim [exec git -C $root describe --always --dirty --abbrev=7]]
    set command "studies/dc_sweep/dc_sweep.tcl on [file tail $netlist] at commit $commit"

    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [run_corner $corner $netlist $plan [file join $work $name] $command]
        lappend results $name $figures
        puts [summary_line $name $figures]
    }
    file mkdir [file dirname $out]
    bench::write_file $out [markdown $results $command]
    puts "table in $out, steps in [file join $work CORNER steps.txt]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {dcsweep::main $argv} message]} {
        puts stderr "dc_sweep: $message"
        exit 1
    }
}
