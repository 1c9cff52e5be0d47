namespace eval measure {
    variable mos_model {^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$}
    variable poly_model {^sky130_fd_pr__res_high_po(?:_([0-9]+)p([0-9]+))?$}
    variable kit_model {^sky130_fd_pr__}
    variable mos_pairs {gs {g s} gd {g d} ds {d s} gb {g b} db {d b} sb {s b}}
}

proc measure::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18 {} 1}
    set word [string trim [string tolower $word] "{}'\""]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)[a-z]*$} $word -> mantissa scale]} {
        error "not a number: '$word'"
    }
    return [expr {$mantissa * [dict get $scales $scale]}]
}

# NETLIST

# Joined netlist lines
proc measure::netlist_lines {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [regsub {(\s\$\s.*|;.*)$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    if {![llength $lines]} {
        error "$path holds no netlist"
    }
    return [string tolower $lines]
}

# Element name, nodes, model, parameters
proc measure::element_words {line} {
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {\S+} $line]
    set params {}
    set plain {}
    foreach word $words {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set params $key $value
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] < 3} {
        error "cannot read the element line '$line'"
    }
    return [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end] $params]
}

proc measure::read_subcircuits {path} {
    set cells {}
    set globals {}
    set inside ""
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$inside ne ""} {
                    error "$path: .subckt [lindex $words 1] opens inside $inside"
                }
                set inside [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                # ngspice keeps the first definition of a subcircuit.
                set keep [expr {![dict exists $cells $inside]}]
                if {$keep} {
                    dict set cells $inside [dict create ports $ports]
                    set body($inside) {}
                }
            }
            .ends {
                if {$inside eq ""} {
                    error "$path: .ends outside a subcircuit"
                }
                set inside ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .param - .option - .options - .end {}
            default {
                if {$inside eq ""} {
                    error "$path: cannot read '$line' outside a subcircuit"
                }
                if {$keep} {
                    lappend body($inside) $line
                }
            }
        }
    }
    if {$inside ne ""} {
        error "$path: .subckt $inside has no .ends"
    }
    foreach name [dict keys $cells] {
        dict set cells $name lines $body($name)
    }
    return [dict create cells $cells globals $globals]
}

# Every 1.8 V MOS device and res_high_po segment under one instance of cell,
# with its nodes named as ngspice names them in the bench: a port by the bench
# net in portmap, an inner node as instance.node, ground as 0.
proc measure::read_netlist {path cell instance portmap} {
    set circuit [read_subcircuits $path]
    set cells [dict get $circuit cells]
    if {![dict exists $cells $cell]} {
        error "$path has no .subckt $cell"
    }
    set ports [dict get $cells $cell ports]
    if {[lsort [dict keys $portmap]] ne [lsort $ports]} {
        error "$path: $cell has the ports {$ports}, the bench connects {[dict keys $portmap]}"
    }
    set found [dict create mos {} resistors {} others {}]
    flatten $cells $cell $instance $portmap [dict get $circuit globals] found {}
    if {![llength [dict get $found mos]]} {
        error "$path: $cell holds no 1.8 V MOS device"
    }
    return $found
}

proc measure::node_name {node prefix nodemap globals} {
    if {[dict exists $nodemap $node]} {
        return [dict get $nodemap $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix.$node
}

# The bench net that a node belongs to. With RC parasitics a net's pieces are
# named NET__*, so a piece of a port is on that port's net.
proc measure::node_net {node prefix nodemap globals} {
    if {![dict exists $nodemap $node] && [regexp {^(.+?)__} $node -> base] && [dict exists $nodemap $base]} {
        return [dict get $nodemap $base]
    }
    return [node_name $node $prefix $nodemap $globals]
}

proc measure::flatten {cells cell prefix nodemap globals foundName above} {
    variable mos_model
    variable poly_model
    variable kit_model
    upvar 1 $foundName found
    if {$cell in $above} {
        error "subcircuit $cell contains itself"
    }
    set ports [dict get $cells $cell ports]
    foreach line [dict get $cells $cell lines] {
        set letter [string index $line 0]
        if {$letter in {r c}} {
            continue
        }
        if {$letter ni {x m d}} {
            error "$cell: cannot read '$line'"
        }
        lassign [element_words $line] name nodes model params
        set names {}
        foreach node $nodes {
            lappend names [node_name $node $prefix $nodemap $globals]
        }
        set path $prefix.$name
        if {$letter eq "x" && [dict exists $cells $model]} {
            set inner [dict get $cells $model ports]
            if {[llength $inner] != [llength $nodes]} {
                error "$cell: '$line' gives [llength $nodes] nodes to $model, which has [llength $inner]"
            }
            set map {}
            foreach port $inner net $names {
                dict set map $port $net
            }
            flatten $cells $model $path $map $globals found [linsert $above end $cell]
        } elseif {$letter in {x m} && [regexp $mos_model $model -> type]} {
            if {[llength $names] != 4} {
                error "$cell: '$line' has [llength $names] nodes, a MOS device has 4"
            }
            lassign $names d g s b
            set body_net [node_net [lindex $nodes 3] $prefix $nodemap $globals]
            set device [dict create name $path type $type model $model d $d g $g s $s b $b body_net $body_net]
            foreach key {w l} {
                if {[dict exists $params $key] && ![catch {spice_number [dict get $params $key]} value]} {
                    dict set device $key $value
                }
            }
            dict lappend found mos $device
        } elseif {$letter eq "x" && [regexp $poly_model $model -> whole fraction]} {
            if {[llength $names] != 3} {
                error "$cell: '$line' has [llength $names] nodes, a res_high_po has 3"
            }
            if {$whole ne ""} {
                set width [expr {double("$whole.$fraction")}]
                if {[dict exists $params w]} {
                    error "$cell: '$line' gives a width to a fixed-width resistor"
                }
            } elseif {[dict exists $params w]} {
                set width [spice_number [dict get $params w]]
            } else {
                error "$cell: '$line' gives no width"
            }
            if {![dict exists $params l]} {
                error "$cell: '$line' gives no length"
            }
            spice_number [dict get $params l]
            # One instance is simulated alone for its resistance, with the same
            # model and parameters but for m, which only sets parallel copies.
            set key $model
            foreach {name value} [lsort -stride 2 [dict remove $params m]] {
                append key " $name=$value"
            }
            lassign $names a b body
            dict lappend found resistors [dict create name $path model $model a $a b $b body $body width $width key $key]
        } elseif {[regexp $kit_model $model]} {
            dict lappend found others [dict create name $path model $model]
        } else {
            error "$cell: '$line' uses $model, which is neither a subcircuit here nor a kit device"
        }
    }
}

# WAVEFORMS

# Waveform files hold a thousand columns over thousands of rows, so rows are
# not kept: each pair {a b} of nodes is tracked as the extremes of V(a) - V(b),
# and only the columns in keep are returned whole. A path ending in .raw is
# read as an ngspice binary rawfile, any other as wrdata text.
proc measure::read_waves {path pairs keep} {
    if {![file readable $path]} {
        error "no waveform file at $path"
    }
    if {[file extension $path] eq ".raw"} {
        return [read_raw $path $pairs $keep]
    }
    return [read_text $path $pairs $keep]
}

# Column numbers by lower-case name, with ground as an extra constant column
# after the file's own.
proc measure::wave_columns {path names} {
    if {[lindex $names 0] ne "time"} {
        error "$path: the header begins with '[lindex $names 0]', not time"
    }
    set column {}
    set k 0
    foreach name $names {
        if {[dict exists $column $name]} {
            error "$path: the column $name appears twice"
        }
        dict set column $name $k
        incr k
    }
    dict set column v(0) [llength $names]
    return $column
}

# Which columns each tracked pair and each kept series reads
proc measure::wave_plan {path column pairs keep} {
    set index {}
    set tracked {}
    foreach pair $pairs {
        lassign $pair a b
        set key [pair_key $a $b]
        if {[dict exists $tracked $key]} {
            continue
        }
        lassign $key a b
        foreach node [list $a $b] {
            if {![dict exists $column v($node)]} {
                error "$path has no column v($node)"
            }
        }
        dict set tracked $key [expr {[llength $index] / 2}]
        lappend index [dict get $column v($a)] [dict get $column v($b)]
    }
    set kept {}
    foreach name [linsert $keep 0 time] {
        if {![dict exists $column $name] || $name eq "v(0)"} {
            error "$path has no column $name"
        }
        lappend kept [dict get $column $name]
    }
    set count [expr {[llength $index] / 2}]
    return [dict create index $index tracked $tracked kept $kept keep $keep \
        high [lrepeat $count -Inf] low [lrepeat $count Inf] \
        high_time [lrepeat $count 0.0] low_time [lrepeat $count 0.0] \
        series [lrepeat [llength $kept] {}] rows 0 previous -Inf]
}

# Folds one row, ground included, into the plan held in planName.
proc measure::take_row {planName row where} {
    upvar 1 $planName plan
    set time [lindex $row 0]
    set previous [dict get $plan previous]
    if {$time < $previous} {
        error "$where: time runs back from $previous to $time"
    }
    dict set plan previous $time
    set high [dict get $plan high]
    set low [dict get $plan low]
    set high_time [dict get $plan high_time]
    set low_time [dict get $plan low_time]
    set series [dict get $plan series]
    dict set plan high {}
    dict set plan low {}
    dict set plan high_time {}
    dict set plan low_time {}
    dict set plan series {}
    set k 0
    foreach {ia ib} [dict get $plan index] {
        set difference [expr {[lindex $row $ia] - [lindex $row $ib]}]
        if {$difference > [lindex $high $k]} {
            lset high $k $difference
            lset high_time $k $time
        }
        if {$difference < [lindex $low $k]} {
            lset low $k $difference
            lset low_time $k $time
        }
        incr k
    }
    set k 0
    foreach i [dict get $plan kept] {
        lset series $k end+1 [lindex $row $i]
        incr k
    }
    dict set plan high $high
    dict set plan low $low
    dict set plan high_time $high_time
    dict set plan low_time $low_time
    dict set plan series $series
    dict incr plan rows
}

proc measure::wave_result {path plan} {
    set rows [dict get $plan rows]
    if {$rows < 2} {
        error "$path holds $rows rows of data"
    }
    set extremes {}
    dict for {key k} [dict get $plan tracked] {
        dict set extremes $key [list [lindex [dict get $plan high] $k] [lindex [dict get $plan high_time] $k] \
            [lindex [dict get $plan low] $k] [lindex [dict get $plan low_time] $k]]
    }
    set kept_series {}
    foreach name [linsert [dict get $plan keep] 0 time] values [dict get $plan series] {
        dict set kept_series $name $values
    }
    return [dict create rows $rows extremes $extremes series $kept_series]
}

# WRDATA TEXT

proc measure::read_text {path pairs keep} {
    set handle [open $path]
    try {
        set header ""
        while {[gets $handle header] >= 0 && [string trim $header] eq ""} {}
        if {[string trim $header] eq ""} {
            error "$path is empty"
        }
        set names [regexp -all -inline {\S+} [string tolower $header]]
        set columns [llength $names]
        set plan [wave_plan $path [wave_columns $path $names] $pairs $keep]

        set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
        set number_row "^\\s*(?:$number\\s+)*$number\\s*\$"
        set line_number 1
        while {[gets $handle line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp $number_row $line]} {
                error "$path line $line_number: not a row of finite numbers"
            }
            if {[llength $line] != $columns} {
                error "$path line $line_number: expected $columns numbers"
            }
            set row $line
            lappend row 0.0
            take_row plan $row "$path line $line_number"
        }
    } finally {
        close $handle
    }
    return [wave_result $path $plan]
}

# BINARY RAWFILE

# Header of an ngspice binary rawfile, up to its Binary: line, as a dict of
# its fields and the variable names
proc measure::raw_header {path handle} {
    set fields {}
    set names {}
    set line_number 0
    while {true} {
        if {[gets $handle line] < 0} {
            error "$path: the header ends before a Binary: line"
        }
        incr line_number
        if {$line eq "Binary:"} {
            break
        }
        if {$line eq "Values:"} {
            error "$path is an ASCII rawfile, not a binary one"
        }
        if {[dict exists $fields Variables]} {
            if {![regexp {^\t(\d+)\t(\S+)\t\S} $line -> number name]} {
                error "$path header line $line_number: not a variable line"
            }
            if {$number != [llength $names]} {
                error "$path header line $line_number: variable $number out of order"
            }
            lappend names [string tolower $name]
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            error "$path header line $line_number: not a field of a rawfile header"
        }
        dict set fields $key [string trim $value]
    }
    foreach key {Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $fields $key]} {
            error "$path: the header gives no $key"
        }
    }
    if {[dict exists $fields Dimensions]} {
        error "$path holds a multi-dimensional plot"
    }
    set flags [string tolower [dict get $fields Flags]]
    if {"complex" in $flags} {
        error "$path holds complex data, not a real transient"
    }
    if {"real" ni $flags || [lsearch -all -inline -not -exact $flags real] ni {{} padded}} {
        error "$path: the flags '[dict get $fields Flags]' are not those of real, padded data"
    }
    foreach key {{No. Variables} {No. Points}} {
        set value [dict get $fields $key]
        if {![string is digit -strict $value]} {
            error "$path: $key is '$value', not a count"
        }
    }
    if {[dict get $fields {No. Variables}] != [llength $names]} {
        error "$path: the header counts [dict get $fields {No. Variables}] variables and names [llength $names]"
    }
    return [dict create fields $fields names $names]
}

# Binary rawfiles hold one little-endian double for every variable at every
# point, time first, as ngspice writes real data on x86 hosts.
proc measure::read_raw {path pairs keep} {
    set handle [open $path rb]
    try {
        set header [raw_header $path $handle]
        set data [read $handle]
    } finally {
        close $handle
    }
    set names [dict get $header names]
    set variables [llength $names]
    set points [dict get $header fields {No. Points}]
    set expected [expr {$variables * $points * 8}]
    if {[string length $data] != $expected} {
        error "$path holds [string length $data] bytes of data, not $expected for $points points of $variables variables"
    }
    set plan [wave_plan $path [wave_columns $path $names] $pairs $keep]
    for {set point 0} {$point < $points} {incr point} {
        binary scan $data @[expr {$point * $variables * 8}]q$variables row
        # Tcl refuses NaN as an operand, and an infinite value leaves the sum
        # infinite. The loop is several times faster than tcl::mathop::+ on the row.
        set sum 0.0
        if {[catch {foreach value $row {set sum [expr {$sum + $value}]}}] || abs($sum) == Inf} {
            error "$path point $point: not a row of finite numbers"
        }
        lappend row 0.0
        take_row plan $row "$path point $point"
    }
    return [wave_result $path $plan]
}

proc measure::pair_key {a b} {
    if {[string compare $a $b] > 0} {
        return [list $b $a]
    }
    return [list $a $b]
}

# Extremes of V(a) - V(b)
proc measure::pair_extremes {waves a b} {
    set key [pair_key $a $b]
    if {![dict exists $waves extremes $key]} {
        error "the pair $a $b was not tracked"
    }
    lassign [dict get $waves extremes $key] high high_time low low_time
    if {$key ne [list $a $b]} {
        return [list [expr {-$low}] $low_time [expr {-$high}] $high_time]
    }
    return [list $high $high_time $low $low_time]
}

proc measure::series {waves name} {
    if {![dict exists $waves series $name]} {
        error "the column $name was not kept"
    }
    return [dict get $waves series $name]
}

# STRESS

proc measure::device_pairs {devices} {
    variable mos_pairs
    set pairs {}
    foreach device $devices {
        foreach {label terminals} $mos_pairs {
            lassign $terminals first second
            lappend pairs [list [dict get $device $first] [dict get $device $second]]
        }
    }
    return $pairs
}

# Worst terminal pair
proc measure::pair_max {devices waves} {
    variable mos_pairs
    set worst [dict create value -Inf]
    foreach device $devices {
        foreach {label terminals} $mos_pairs {
            lassign $terminals first second
            lassign [pair_extremes $waves [dict get $device $first] [dict get $device $second]] high high_time low low_time
            if {$high >= -$low} {
                set value $high
                set time $high_time
            } else {
                set value [expr {-$low}]
                set time $low_time
            }
            if {$value > [dict get $worst value]} {
                set worst [dict create value $value device [dict get $device name] pair $label time $time \
                    nets [terminal_nets $device]]
            }
        }
    }
    if {![dict exists $worst device]} {
        error "no MOS device to measure"
    }
    return $worst
}

# Terminal nets for a report, with the NET__ piece suffixes of an RC
# extraction and the instance prefix dropped, so that a renumbered device can
# be told by its nets.
proc measure::terminal_nets {device} {
    set nets {}
    foreach key {d g s b} {
        set node [dict get $device $key]
        regsub {__.*$} [lindex [split $node .] end] "" net
        lappend nets $key $net
    }
    return $nets
}

# GATE MOVEMENT

# Devices whose drain is on one of the nets in drains, by drain net
proc measure::devices_on_drains {devices drains} {
    set found {}
    foreach net $drains {
        dict set found $net {}
    }
    foreach device $devices {
        set net [dict get [terminal_nets $device] d]
        if {$net in $drains} {
            dict lappend found $net $device
        }
    }
    dict for {net list} $found {
        if {![llength $list]} {
            error "no MOS device has its drain on $net"
        }
    }
    return $found
}

# The net of a node, without the instance prefix and the NET__ piece suffix
proc measure::piece_net {node} {
    regsub {__.*$} [lindex [split $node .] end] "" net
    return $net
}

# Every piece of the gate nets of the devices on each drain net: their gate
# nodes and those of nodes that lie on the same nets
proc measure::gate_pieces {devices drains {nodes {}}} {
    set pieces {}
    dict for {net list} [devices_on_drains $devices $drains] {
        set found {}
        set gates {}
        foreach device $list {
            dict set found [dict get $device g] [dict get $device name]
            lappend gates [piece_net [dict get $device g]]
        }
        foreach node $nodes {
            if {[piece_net $node] in $gates && ![dict exists $found $node]} {
                dict set found $node ""
            }
        }
        dict set pieces $net $found
    }
    return $pieces
}

proc measure::gate_columns {devices drains {nodes {}}} {
    set columns {}
    dict for {net found} [gate_pieces $devices $drains $nodes] {
        foreach node [dict keys $found] {
            lappend columns v($node)
        }
    }
    return [lsort -unique $columns]
}

# Largest peak-to-peak of any gate piece between start and stop, for each
# drain net. Every piece carries edge current through its own poly and the
# gate route, so samples, if given, are times between edges (the bit centres)
# at which the largest (settled) and the least (quiet) peak-to-peak of any
# piece are taken as well. The quietest piece is often the bias node.
proc measure::gate_movement {devices drains waves start stop {samples {}} {nodes {}}} {
    set times [series $waves time]
    set result {}
    dict for {net found} [gate_pieces $devices $drains $nodes] {
        set worst [dict create value -Inf]
        dict for {node device} $found {
            set values [series $waves v($node)]
            if {[llength $values] != [llength $times]} {
                error "v($node) holds [llength $values] samples against [llength $times] times"
            }
            foreach value $values {
                if {![string is double -strict $value] || $value != $value} {
                    error "v($node) holds '$value', not a number"
                }
            }
            set first [value_at $times $values $start]
            set high $first
            set low $first
            set last [locate $times $stop]
            for {set i [expr {[locate $times $start] + 1}]} {$i <= $last} {incr i} {
                set value [lindex $values $i]
                set high [expr {max($high, $value)}]
                set low [expr {min($low, $value)}]
            }
            set final [value_at $times $values $stop]
            set high [expr {max($high, $final)}]
            set low [expr {min($low, $final)}]
            set spread [expr {$high - $low}]
            if {$spread > [dict get $worst value]} {
                dict set worst value $spread
                dict set worst device $device
                dict set worst node $node
                dict set worst gate [piece_net $node]
            }
            if {[llength $samples]} {
                set levels [lmap t $samples {value_at $times $values $t}]
                set spread [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
                if {![dict exists $worst settled] || $spread > [dict get $worst settled]} {
                    dict set worst settled $spread
                }
                if {![dict exists $worst quiet] || $spread < [dict get $worst quiet]} {
                    dict set worst quiet $spread
                    dict set worst quiet_node $node
                }
            }
        }
        dict set result $net $worst
    }
    return $result
}

# Each body junction as {label anode cathode}. An nfet whose body is not on
# the ground net sits in an isolated p-well over a deep n-well at vdd.
proc measure::junctions {device vdd ground} {
    set d [dict get $device d]
    set s [dict get $device s]
    set b [dict get $device b]
    if {[dict get $device type] eq "n"} {
        set found [list [list bs $b $s] [list bd $b $d]]
        if {[dict get $device body_net] ne $ground} {
            lappend found [list bw $b $vdd]
        }
        return $found
    }
    return [list [list sb $s $b] [list db $d $b]]
}

proc measure::body_pairs {devices vdd ground} {
    set pairs {}
    foreach device $devices {
        foreach junction [junctions $device $vdd $ground] {
            lappend pairs [lrange $junction 1 2]
        }
    }
    return $pairs
}

# Worst forward body bias
proc measure::forward_bias {devices waves vdd ground} {
    set worst [dict create value -Inf]
    foreach device $devices {
        foreach junction [junctions $device $vdd $ground] {
            lassign $junction label anode cathode
            lassign [pair_extremes $waves $anode $cathode] high high_time
            if {$high > [dict get $worst value]} {
                set worst [dict create value $high device [dict get $device name] junction $label time $high_time]
            }
        }
    }
    if {![dict exists $worst device]} {
        error "no MOS device to measure"
    }
    return $worst
}

# POLY CURRENT DENSITY

proc measure::resistor_pairs {resistors} {
    set pairs {}
    foreach resistor $resistors {
        lappend pairs [list [dict get $resistor a] [dict get $resistor b]]
    }
    return $pairs
}

# Worst poly current density, uA/um
proc measure::poly_density {resistors waves resistance} {
    set worst [dict create value -Inf]
    foreach resistor $resistors {
        set key [dict get $resistor key]
        if {![dict exists $resistance $key]} {
            error "no resistance for '$key'"
        }
        set ohms [dict get $resistance $key]
        if {!($ohms > 0)} {
            error "the resistance of '$key' is $ohms ohm"
        }
        lassign [pair_extremes $waves [dict get $resistor a] [dict get $resistor b]] high high_time low low_time
        if {$high >= -$low} {
            set volts $high
            set time $high_time
        } else {
            set volts [expr {-$low}]
            set time $low_time
        }
        set density [expr {$volts / $ohms / [dict get $resistor width] * 1e6}]
        if {$density > [dict get $worst value]} {
            set worst [dict create value $density resistor [dict get $resistor name] time $time]
        }
    }
    if {![dict exists $worst resistor]} {
        error "no res_high_po segment to measure"
    }
    return $worst
}

# TIME SERIES

# Bisection into the times
proc measure::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "time $t lies outside the run, [lindex $times 0] to [lindex $times $high]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values t} {
    set i [locate $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $i+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Trapezoidal time average
proc measure::average {times values start stop} {
    if {!($stop > $start)} {
        error "an average needs stop after start, not $start to $stop"
    }
    set first [locate $times $start]
    set last [locate $times $stop]
    set area 0.0
    set t_prev $start
    set v_prev [value_at $times $values $start]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set area [expr {$area + ($t - $t_prev) * ($v + $v_prev) / 2.0}]
        set t_prev $t
        set v_prev $v
    }
    set v [value_at $times $values $stop]
    set area [expr {$area + ($stop - $t_prev) * ($v + $v_prev) / 2.0}]
    return [expr {$area / ($stop - $start)}]
}

# Largest minus least value over start .. stop, the ends interpolated
proc measure::peak_to_peak {times values start stop} {
    if {!($stop > $start)} {
        error "a peak-to-peak needs stop after start, not $start to $stop"
    }
    set first [locate $times $start]
    set last [locate $times $stop]
    set high [value_at $times $values $start]
    set low $high
    set ends [list $high [value_at $times $values $stop]]
    foreach value [concat [lrange $values [expr {$first + 1}] $last] $ends] {
        if {$value > $high} {
            set high $value
        }
        if {$value < $low} {
            set low $value
        }
    }
    return [expr {$high - $low}]
}

# First crossing of a level
proc measure::crossing {times values level start stop} {
    set i [locate $times $start]
    set t_prev $start
    set v_prev [expr {[value_at $times $values $start] - $level}]
    set count [llength $times]
    for {incr i} {$i < $count} {incr i} {
        set t [lindex $times $i]
        set v [expr {[lindex $values $i] - $level}]
        if {$t > $stop} {
            set t $stop
            set v [expr {[value_at $times $values $stop] - $level}]
        }
        if {($v_prev < 0 && $v >= 0) || ($v_prev > 0 && $v <= 0)} {
            if {$v == $v_prev} {
                return $t
            }
            return [expr {$t_prev + ($t - $t_prev) * $v_prev / ($v_prev - $v)}]
        }
        if {$t >= $stop} {
            break
        }
        set t_prev $t
        set v_prev $v
    }
    return ""
}

# SWING

# Mean differential level at the centres of 1 bits minus that at 0 bits, over
# bits first .. first + count - 1. Bit k starts with the input edge whose middle
# is at first_edge + k * period. The output delay is the mean time from each
# input edge in the window to the next crossing of the output's mean level.
proc measure::swing {times diff bits timing first count} {
    set period [dict get $timing period]
    set first_edge [dict get $timing first_edge]
    if {$first < 1 || $first + $count > [llength $bits]} {
        error "bits $first to [expr {$first + $count - 1}] are not all in the pattern of [llength $bits] bits"
    }
    set start [expr {$first_edge + $first * $period}]
    set stop [expr {$first_edge + ($first + $count) * $period}]
    set level [average $times $diff $start $stop]

    set delays {}
    set edges 0
    for {set k $first} {$k < $first + $count} {incr k} {
        if {[lindex $bits $k] == [lindex $bits $k-1]} {
            continue
        }
        incr edges
        set edge [expr {$first_edge + $k * $period}]
        set found [crossing $times $diff $level $edge [expr {$edge + $period}]]
        if {$found ne ""} {
            lappend delays [expr {$found - $edge}]
        }
    }
    if {$edges == 0} {
        error "the window holds no input edge"
    }
    if {2 * [llength $delays] < $edges} {
        error "the output crosses its mean level after only [llength $delays] of $edges input edges"
    }
    set delay [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}]

    set sums {0 0.0 1 0.0}
    set counts {0 0 1 0}
    for {set k $first} {$k < $first + $count} {incr k} {
        set bit [lindex $bits $k]
        set centre [expr {$first_edge + ($k + 0.5) * $period + $delay}]
        dict set sums $bit [expr {[dict get $sums $bit] + [value_at $times $diff $centre]}]
        dict incr counts $bit
    }
    if {[dict get $counts 0] == 0 || [dict get $counts 1] == 0} {
        error "the window needs both 1 and 0 bits"
    }
    set ones [expr {[dict get $sums 1] / [dict get $counts 1]}]
    set zeros [expr {[dict get $sums 0] / [dict get $counts 0]}]
    return [dict create swing [expr {$ones - $zeros}] ones $ones zeros $zeros delay $delay level $level \
        edges $edges crossings [llength $delays]]
}

# Differential series
proc measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "series of [llength $a] and [llength $b] samples"
    }
    return [lmap x $a y $b {expr {$x - $y}}]
}
