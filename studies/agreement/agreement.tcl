#!/usr/bin/env tclsh
# Usage: tclsh studies/agreement/agreement.tcl ?-sizes FILE? ?-values FILE | -dc-only? ?-out FILE? ?-work DIR? ?CORNER ...?

set agreement_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $agreement_root sizer netlist.tcl]
source [file join $agreement_root gmid passives.tcl]
source [file join $agreement_root benches bench.tcl]

namespace eval agreement {
    variable root $::agreement_root
    variable levels {low_out high_out rest}
    variable nodes {x y z outn xb yb zb outp tail nt ibias}
    variable inner_nodes {x y z xb yb zb tail nt}
    variable conditions {vdd vcore ibias_ua load_ohm input_cm input_pp}
    variable miss_limit 0.10
    variable off_fraction 0.05
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# SIZING FILE

# The predictions, read like the sizes in a safe interpreter that can do no
# more than set variables
proc agreement::read_prediction {path} {
    set text [sizes::file_text $path sizing]
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} {
            error "$path: $message"
        }
        if {![$child eval {info exists predicted}]} {
            error "$path sets no variable predicted, so it holds no sizer predictions"
        }
        set predicted [$child eval {set predicted}]
    } finally {
        interp delete $child
    }
    if {[catch {dict size $predicted}] || ![dict exists $predicted corners] || ![dict exists $predicted specification]} {
        error "$path: predicted has no corners or no specification"
    }
    return $predicted
}

proc agreement::value {what value} {
    variable number
    if {![regexp $number $value] || abs($value) == Inf} {
        error "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

proc agreement::fetch {where dictionary args} {
    if {[catch {dict exists $dictionary {*}$args} found] || !$found} {
        error "$where has no [join $args { }]"
    }
    return [dict get $dictionary {*}$args]
}

proc agreement::bench_conditions {predicted} {
    variable conditions
    set found {}
    foreach key $conditions {
        dict set found $key [value "specification $key" [fetch "the prediction's specification" $predicted specification $key]]
    }
    return $found
}

# Name and model of every MOS device, in the order of the sizing file
proc agreement::mos_devices {sizes} {
    set found {}
    dict for {name device} [dict get $sizes devices] {
        set kind [dict get $device kind]
        if {$kind in {nfet nfet_iso pfet}} {
            lappend found $name [model_name $kind [dict get $device width]]
        }
    }
    if {![llength $found]} {
        error "the sizing file has no MOS device"
    }
    return $found
}

# The numbers of one corner, checked: every node and the M13 current at
# each level, and every device's gm
proc agreement::corner_prediction {predicted corner devices} {
    variable levels
    variable nodes
    set where "the prediction at $corner"
    if {![dict exists $predicted corners $corner]} {
        error "the sizing file has no prediction at corner $corner"
    }
    set entry [dict get $predicted corners $corner]
    set found {}
    foreach level $levels {
        foreach node [concat $nodes current_ma] {
            dict set found levels $level $node [value "$node at $level, $corner" [fetch $where $entry levels $level $node]]
        }
        foreach name [dict keys $devices] {
            dict set found gm $level $name [value "gm of $name at $level, $corner" [fetch $where $entry gm $level $name]]
        }
    }
    foreach key {gain_db bandwidth_ghz} {
        dict set found $key [value "$key at $corner" [fetch $where $entry $key]]
    }
    return $found
}

# CORNERS

proc agreement::read_corners {path names} {
    set corners [gmid::read_corners $path]
    set known [lmap corner $corners {dict get $corner name}]
    foreach name $names {
        if {$name ni $known} {
            error "no corner $name in $path; the corners are $known"
        }
    }
    if {[llength $names]} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $names ? $corner : [continue]}}]
    }
    return $corners
}

# DECK

proc agreement::input_levels {conditions} {
    set cm [dict get $conditions input_cm]
    set half [expr {[dict get $conditions input_pp] / 4.0}]
    return [list low_out [list [expr {$cm + $half}] [expr {$cm - $half}]] \
        high_out [list [expr {$cm - $half}] [expr {$cm + $half}]] \
        rest [list $cm $cm]]
}

proc agreement::device_vector {name model quantity} {
    return "@m.xdut.x[string tolower $name].m$model\[$quantity\]"
}

proc agreement::node_vector {node} {
    variable inner_nodes
    return [expr {$node in $inner_nodes ? "v(xdut.$node)" : "v($node)"}]
}

proc agreement::deck {corner netlist conditions devices cell ports} {
    variable nodes
    set vdd [dict get $conditions vdd]
    set lines [list "* $cell operating points at the output levels and at rest, [dict get $corner name]" \
        [passives::header $corner] \
        ".include \"$netlist\"" \
        "" "* SUPPLIES" \
        "Vvdd vdd 0 $vdd" \
        "Vvcore vcore 0 [dict get $conditions vcore]" \
        "Iref vdd ibias [dict get $conditions ibias_ua]u" \
        "" "* INPUT AND LOADS" \
        "Vinp inp 0 [dict get $conditions input_cm]" \
        "Vinn inn 0 [dict get $conditions input_cm]" \
        "Rlp outp vdd [dict get $conditions load_ohm]" \
        "Rln outn vdd [dict get $conditions load_ohm]" \
        "Xdut [string map {vss 0} $ports] $cell" \
        "" ".control"]
    foreach {level inputs} [input_levels $conditions] {
        lassign $inputs inp inn
        lappend lines "alter vinp dc = $inp" "alter vinn dc = $inn" "op"
        set names {}
        foreach node $nodes {
            lappend lines "let v_${level}_$node = [node_vector $node]"
            lappend names v_${level}_$node
        }
        dict for {name model} $devices {
            set key [string tolower $name]
            lappend lines "let gm_${level}_$key = [device_vector $name $model gm]" \
                "let id_${level}_$key = [device_vector $name $model id]"
            lappend names gm_${level}_$key id_${level}_$key
        }
        lappend lines "print [join $names]"
    }
    lappend lines "rusage time" ".endc" ".end"
    return [join $lines \n]\n
}

# NGSPICE OUTPUT

# Every level's node voltages, and each device's gm and drain current. A
# value missing, printed twice or not a number fails the corner.
proc agreement::read_op {text source devices} {
    variable levels
    variable nodes
    set found {}
    foreach level $levels {
        foreach node $nodes {
            dict set found $level v $node [printed $text $source v_${level}_$node]
        }
        foreach name [dict keys $devices] {
            set key [string tolower $name]
            dict set found $level gm $name [printed $text $source gm_${level}_$key]
            dict set found $level id $name [printed $text $source id_${level}_$key]
        }
    }
    return $found
}

proc agreement::printed {text source name} {
    set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {![llength $matches]} {
        error "$source gives no value of $name"
    }
    if {[llength $matches] > 2} {
        error "$source gives $name more than once"
    }
    return [value "$name in $source" [lindex $matches 1]]
}

# COMPARISON

proc agreement::relative {predicted simulated} {
    if {$simulated == 0} {
        return [expr {$predicted == 0 ? 0.0 : Inf}]
    }
    return [expr {($predicted - $simulated) / abs($simulated)}]
}

proc agreement::is_miss {error} {
    variable miss_limit
    return [expr {abs($error) > $miss_limit}]
}

# A device is off at a level where its simulated current is under the
# fraction of its largest current over the levels.
proc agreement::device_states {simulated name} {
    variable levels
    variable off_fraction
    set largest 0.0
    foreach level $levels {
        set largest [expr {max($largest, abs([fetch "the simulation" $simulated $level id $name]))}]
    }
    set states {}
    foreach level $levels {
        set current [expr {abs([dict get $simulated $level id $name])}]
        set share [expr {$largest > 0 ? $current / $largest : 0.0}]
        dict set states $level [list [expr {$share < $off_fraction ? "off" : "on"}] $share]
    }
    return $states
}

proc agreement::row {quantity item level corner predicted simulated {state ""} {share ""}} {
    set error [relative $predicted $simulated]
    return [dict create quantity $quantity item $item level $level corner $corner predicted $predicted \
        simulated $simulated error $error miss [is_miss $error] state $state share $share]
}

# Rows of gm, node voltage and M13 current at one corner
proc agreement::compare_dc {corner prediction simulated devices} {
    variable levels
    variable nodes
    set rows {}
    foreach name [dict keys $devices] {
        set states [device_states $simulated $name]
        foreach level $levels {
            lassign [dict get $states $level] state share
            lappend rows [row gm $name $level $corner [dict get $prediction gm $level $name] \
                [fetch "the simulation" $simulated $level gm $name] $state $share]
        }
    }
    foreach level $levels {
        foreach node $nodes {
            lappend rows [row voltage $node $level $corner [dict get $prediction levels $level $node] \
                [fetch "the simulation" $simulated $level v $node]]
        }
        lappend rows [row current M13 $level $corner [dict get $prediction levels $level current_ma] \
            [expr {1e3 * abs([fetch "the simulation" $simulated $level id M13])}]]
    }
    return $rows
}

# SIGNOFF VALUES

# Each spec row's value and netlist kind by corner, from the values.csv of a
# signoff run or of signoff sim
proc agreement::read_values {path} {
    if {$path eq "" || ![file readable $path]} {
        error "no values file at '$path'; run signoff on the ac bench first, or give -dc-only"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    # csv.writer ends its lines with CR LF.
    set lines [lsearch -all -inline -not -regexp [split [string map {\r\n \n} $text] \n] {^\s*$}]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is '[lindex $lines 0]', not row,where,value,unit,netlist"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[a-z0-9_]+$} $where] || $netlist ni {layout schematic configured}} {
            error "$path:$number: cannot read '$line'"
        }
        if {[dict exists $found $row $where]} {
            error "$path:$number: $row at $where given twice"
        }
        dict set found $row $where [list [value "$row at $where in $path" $value] $unit $netlist]
    }
    return $found
}

# Gain and bandwidth rows of one corner
proc agreement::compare_ac {corner prediction values path} {
    set rows {}
    foreach {key row unit} {gain_db gain dB bandwidth_ghz bandwidth GHz} {
        if {![dict exists $values $row $corner]} {
            error "$path has no $row at $corner"
        }
        lassign [dict get $values $row $corner] simulated found netlist
        if {$found ne $unit} {
            error "$path gives $row at $corner in '$found', not $unit"
        }
        lappend rows [dict merge [row [lindex [split $key _] 0] csc_driver "" $corner [dict get $prediction $key] $simulated] \
            [dict create netlist $netlist]]
    }
    return $rows
}

# SUMMARY

# The row of the largest relative error, the first of equal ones kept
proc agreement::largest {rows} {
    set found ""
    foreach row $rows {
        if {$found eq "" || abs([dict get $row error]) > abs([dict get $found error])} {
            set found $row
        }
    }
    return $found
}

# The worst miss, or nothing without a miss
proc agreement::worst {rows} {
    return [largest [lmap row $rows {expr {[dict get $row miss] ? $row : [continue]}}]]
}

proc agreement::select {rows quantity {state ""}} {
    return [lmap row $rows {expr {[dict get $row quantity] eq $quantity && ($state eq "" || [dict get $row state] eq $state) ? $row : [continue]}}]
}

proc agreement::find {rows quantity item level corner} {
    foreach row $rows {
        if {[dict get $row quantity] eq $quantity && [dict get $row item] eq $item
            && [dict get $row level] eq $level && [dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "no $quantity of $item at $level $corner"
}

proc agreement::misses {rows} {
    return [llength [lmap row $rows {expr {[dict get $row miss] ? $row : [continue]}}]]
}

# Groups of the summary: label, quantity and device state
proc agreement::groups {} {
    return {
        {gm, devices on} gm on
        {gm, devices off} gm off
        {node voltage} voltage ""
        {M13 current} current ""
        gain gain ""
        bandwidth bandwidth ""
    }
}

# TEXT

proc agreement::percent {error} {
    if {abs($error) == Inf} {
        return "inf"
    }
    return [format %+.1f%% [expr {100.0 * $error}]]
}

proc agreement::amount {quantity value} {
    switch -- $quantity {
        gm {return [format "%.4g mS" [expr {1e3 * $value}]]}
        voltage {return [format "%.4f V" $value]}
        current {return [format "%.3f mA" $value]}
        gain {return [format "%.2f dB" $value]}
        bandwidth {return [format "%.3f GHz" $value]}
    }
}

proc agreement::where {row} {
    set level [dict get $row level]
    return [expr {$level eq "" ? [dict get $row corner] : "$level, [dict get $row corner]"}]
}

proc agreement::pending_line {row} {
    set quantity [dict get $row quantity]
    set level [dict get $row level]
    set key "liastack:agreement:[join [concat [dict get $row item] $quantity $level [dict get $row corner]] _]"
    set source [expr {$quantity in {gain bandwidth} ? "the ac bench on the [dict get $row netlist]" : "ngspice .op"}]
    set text "[dict get $row item] $quantity at [where $row]: sizer [amount $quantity [dict get $row predicted]],\
        $source [amount $quantity [dict get $row simulated]] ([percent [dict get $row error]])"
    if {$quantity eq "voltage"} {
        append text [format ", %+.0f mV" [expr {1e3 * ([dict get $row predicted] - [dict get $row simulated])}]]
    }
    if {[dict get $row state] eq "off"} {
        append text [format "; the device is off at this level, at %.1f%% of its largest current" [expr {100.0 * [dict get $row share]}]]
    }
    return [format "%-48s %s" $key $text]
}

proc agreement::pending_text {rows} {
    set lines {}
    foreach state {on off ""} {
        foreach row $rows {
            if {[dict get $row miss] && [dict get $row state] eq $state} {
                lappend lines [pending_line $row]
            }
        }
    }
    if {![llength $lines]} {
        return ""
    }
    return [join $lines \n]\n
}

proc agreement::worst_line {label rows} {
    set row [largest $rows]
    set text "[dict get $row item] at [where $row], sizer [amount [dict get $row quantity] [dict get $row predicted]],\
        simulated [amount [dict get $row quantity] [dict get $row simulated]] ([percent [dict get $row error]])"
    if {[dict get $row miss]} {
        return "$label: [misses $rows] of [llength $rows] miss, worst $text"
    }
    return "$label: no miss in [llength $rows], largest error $text"
}

# Cell of a device or node table: the error, with the voltage difference or
# the off mark, and in bold where it misses
proc agreement::cell {row} {
    set text [percent [dict get $row error]]
    if {[dict get $row quantity] eq "voltage"} {
        set text [format "%+.0f mV, %s" [expr {1e3 * ([dict get $row predicted] - [dict get $row simulated])}] $text]
    }
    if {[dict get $row state] eq "off"} {
        append text " off"
    }
    return [expr {[dict get $row miss] ? "**$text**" : $text}]
}

proc agreement::grid {rows quantity level corners} {
    set items {}
    foreach row $rows {
        if {[dict get $row quantity] eq $quantity && [dict get $row level] eq $level} {
            dict set items [dict get $row item] [dict get $row corner] $row
        }
    }
    set lines [list "| [expr {$quantity eq "gm" ? "device" : "node"}] | [join $corners { | }] |" \
        "|---[string repeat |--- [llength $corners]]|"]
    dict for {item cells} $items {
        lappend lines "| $item | [join [lmap corner $corners {cell [dict get $cells $corner]}] { | }] |"
    }
    return $lines
}

proc agreement::markdown {rows corners about command conditions ac} {
    variable miss_limit
    variable off_fraction
    set lines [list "<!-- Generated by studies/agreement/agreement.tcl; do not edit -->" \
        "# Sizer predictions against ngspice" "" \
        "Sizing file: $about." "" \
        "Command: $command." "" \
        [format "The operating points are ngspice .op runs of the schematic netlist written from the sizing file, with VDD at %g V, vcore at %g V, %g uA from VDD into ibias, %g ohm from each output to VDD and the inputs driven at the pins. The output levels are %g V of differential input about %g V (low_out has OUTN at the bottom of its swing), and rest is zero input." \
            [dict get $conditions vdd] [dict get $conditions vcore] [dict get $conditions ibias_ua] [dict get $conditions load_ohm] \
            [expr {[dict get $conditions input_pp] / 2.0}] [dict get $conditions input_cm]] "" \
        [format "Every error is (sizer - ngspice) / ngspice. A miss is a relative error above %g%% and is shown in bold. A device is marked off at a level where its simulated drain current is under %g%% of its largest over the three levels. The gm is the model's internal value (@m\[gm\])." \
            [expr {100 * $miss_limit}] [expr {100 * $off_fraction}]] ""]
    if {$ac eq ""} {
        lappend lines "Gain and bandwidth were not compared, because the run was given -dc-only." ""
    } else {
        lappend lines "Gain and bandwidth come from $ac." ""
    }

    lappend lines "## Largest errors" "" "The largest error of each quantity is the worst miss where it passes the limit." "" \
        "| quantity | compared | misses | item | where | sizer | ngspice | error |" "|---|---|---|---|---|---|---|---|"
    foreach {label quantity state} [groups] {
        set chosen [select $rows $quantity $state]
        if {![llength $chosen]} {
            lappend lines "| $label | 0 | | | | | | |"
            continue
        }
        set row [largest $chosen]
        lappend lines "| $label | [llength $chosen] | [misses $chosen] | [dict get $row item] | [where $row] |\
            [amount $quantity [dict get $row predicted]] | [amount $quantity [dict get $row simulated]] | [cell $row] |"
    }

    lappend lines "" "## Misses by corner" "" "| corner | gm on | gm off | node voltage | M13 current | gain | bandwidth |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set here [lmap row $rows {expr {[dict get $row corner] eq $corner ? $row : [continue]}}]
        set counts {}
        foreach {label quantity state} [groups] {
            set chosen [select $here $quantity $state]
            lappend counts [expr {[llength $chosen] ? "[misses $chosen] of [llength $chosen]" : "-"}]
        }
        lappend lines "| $corner | [join $counts { | }] |"
    }

    foreach level {low_out high_out rest} {
        lappend lines "" "## gm at $level" "" {*}[grid $rows gm $level $corners]
    }
    foreach level {low_out high_out rest} {
        lappend lines "" "## Node voltages at $level" "" {*}[grid $rows voltage $level $corners]
    }
    lappend lines "" "## M13 current" "" "| level | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
    foreach level {low_out high_out rest} {
        set cells [lmap corner $corners {cell [find $rows current M13 $level $corner]}]
        lappend lines "| $level | [join $cells { | }] |"
    }
    if {$ac ne ""} {
        lappend lines "" "## Gain and bandwidth" "" \
            "| corner | netlist | gain, sizer | gain, ac bench | error | bandwidth, sizer | bandwidth, ac bench | error |" \
            "|---|---|---|---|---|---|---|---|"
        foreach corner $corners {
            set gain [find $rows gain csc_driver "" $corner]
            set bandwidth [find $rows bandwidth csc_driver "" $corner]
            lappend lines "| $corner | [dict get $gain netlist] | [amount gain [dict get $gain predicted]] | [amount gain [dict get $gain simulated]] | [cell $gain] |\
                [amount bandwidth [dict get $bandwidth predicted]] | [amount bandwidth [dict get $bandwidth simulated]] | [cell $bandwidth] |"
        }
    }
    return [join $lines \n]\n
}

# Every comparison, one a line
proc agreement::table {rows command} {
    set lines [list "# Generated by $command" [join {quantity item level corner sizer ngspice error state share} \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row quantity] [dict get $row item] [dict get $row level] [dict get $row corner] \
            [format %.6g [dict get $row predicted]] [format %.6g [dict get $row simulated]] [format %.5f [dict get $row error]] \
            [dict get $row state] [expr {[dict get $row share] eq "" ? "" : [format %.4f [dict get $row share]]}]] \t]
    }
    return [join $lines \n]\n
}

proc agreement::project_path {path} {
    variable root
    set name [file normalize $path]
    if {[string first $root/ $name] == 0} {
        return [string range $name [string length $root/] end]
    }
    return $name
}

# The sizing file with its commit where git holds it unchanged
proc agreement::describe_file {path} {
    variable root
    set name [project_path $path]
    if {[catch {exec git -C $root ls-files --error-unmatch -- $name 2>/dev/null}]} {
        return "$name, not under version control"
    }
    set commit [string trim [exec git -C $root log -1 --format=%h -- $name]]
    if {[string trim [exec git -C $root status --porcelain -- $name]] ne ""} {
        return "$name, changed since commit $commit"
    }
    return "$name at commit $commit"
}

# RUNS

proc agreement::run_corner {corner netlist conditions devices cell ports folder} {
    file mkdir $folder
    bench::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    bench::write_file [file join $folder op.sp] [deck $corner $netlist $conditions $devices $cell $ports]
    set log [file join $folder op.log]
    set text [bench::ngspice [file join $folder op.sp] $log]
    return [read_op $text $log $devices]
}

proc agreement::main {arguments} {
    variable root
    set sizes [file join $root sizes csc_driver.tcl]
    set values [file join $root build signoff csc_driver spec values.csv]
    set out [file join $root build agreement agreement.md]
    set work [file join $root build agreement]
    set dc_only 0
    set names {}
    set command [join [concat tclsh studies/agreement/agreement.tcl $arguments]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -sizes - -values - -out - -work {
                if {![llength $arguments]} {
                    error "$word needs a value"
                }
                set arguments [lassign $arguments value]
                set [string range $word 1 end] [file normalize $value]
            }
            -dc-only {
                set dc_only 1
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "unknown option $word"
                }
                lappend names $word
            }
        }
    }

    set layout [sizes::read_file $sizes]
    set predicted [read_prediction $sizes]
    set conditions [bench_conditions $predicted]
    set devices [mos_devices $layout]
    set corners [read_corners [file join $root signoff csc_driver.limits.toml] $names]
    set cell [dict get $layout cell]
    set ports [dict get $layout ports]
    set predictions {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set predictions $name [corner_prediction $predicted $name $devices]
    }
    set ac ""
    if {!$dc_only} {
        set found [read_values $values]
        set ac_rows {}
        foreach corner $corners {
            set name [dict get $corner name]
            lappend ac_rows {*}[compare_ac $name [dict get $predictions $name] $found $values]
        }
        set kinds [lsort -unique [lmap row $ac_rows {dict get $row netlist}]]
        set ac "[project_path $values] of a signoff run, on the [join $kinds { and }] netlist"
        if {"schematic" in $kinds} {
            append ac " (the schematic, not the extraction)"
        }
    }

    file mkdir $work
    set netlist [file join $work $cell.spice]
    write_netlist $sizes $netlist
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set simulated [run_corner $corner $netlist $conditions $devices $cell $ports [file join $work $name]]
        set corner_rows [compare_dc $name [dict get $predictions $name] $simulated $devices]
        puts [format "%-8s gm misses %d on, %d off; node voltage misses %d; M13 current misses %d" $name \
            [misses [select $corner_rows gm on]] [misses [select $corner_rows gm off]] \
            [misses [select $corner_rows voltage]] [misses [select $corner_rows current]]]
        lappend rows {*}$corner_rows
    }
    if {!$dc_only} {
        lappend rows {*}$ac_rows
    }

    set about [describe_file $sizes]
    set commit [string trim [exec git -C $root describe --always --dirty --abbrev=7]]
    set corner_names [lmap corner $corners {dict get $corner name}]
    file mkdir [file dirname $out]
    bench::write_file $out [markdown $rows $corner_names $about "`$command` at commit $commit" $conditions $ac]
    bench::write_file [file join $work agreement.tsv] [table $rows "$command at commit $commit"]
    set pending [file join $work pending.txt]
    bench::write_file $pending [pending_text $rows]
    foreach {label quantity state} [groups] {
        set chosen [select $rows $quantity $state]
        if {[llength $chosen]} {
            puts [worst_line $label $chosen]
        }
    }
    puts "table in $out"
    puts "every comparison in [file join $work agreement.tsv]"
    puts "[misses $rows] signoff/pending rows in $pending"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {agreement::main $argv} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
