#!/usr/bin/env tclsh
# Usage: tclsh gmid/sweep.tcl ?-limits FILE? ?-out DIR? ?-work DIR? ?-prefix TEXT?
#        ?-corners NAMES? ?-devices NAMES? ?-widths UM? ?-lengths UM? ?-vds V? ?-vsb V? ?-vgs_step V?
#
# One table per device, finger width (kit/widths.tcl) and corner, named
# PREFIX<device>_w<W>_<corner>.tsv. -widths, -lengths, -vds and -vsb replace
# the default lists of every device swept.

source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] kit widths.tcl]

namespace eval gmid {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    variable signs {nfet 1 pfet -1}
    variable columns {L VGS VDS VSB ID gm gds gmb VTH VDSAT CGG CGS CGD CDB fT gm_pin gds_pin gmb_pin}
    variable units {um V V V A/um S/um S/um S/um V V F/um F/um F/um F/um Hz S/um S/um S/um}
    variable parameters {id gm gds gmbs vth vdsat cgg cgs cgd cdb capbd cgso cgdo cgbo}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # The grid of every device at every width. Lengths: the driver draws 0.15
    # and 0.5 um (tail mirror), the OTA wants 0.15 to 2 um. VSB: the driver's
    # isolated nfets and all pfets have the body at the source, its M7 and M8
    # sit about 0.3 V above their body; the nfet grid runs to 0.6 V. Every
    # width has the same grid: with only the kit's FET models to read, a table
    # takes 0.5 s (pfet) to 2.8 s (nfet) on one core, most of it in Tcl.
    variable grids {
        nfet {
            lengths {0.15 0.5 1.0 2.0}
            vds {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4 1.6 1.8}
            vsb {0 0.15 0.3 0.45 0.6}
        }
        pfet {
            lengths {0.15 0.5 1.0 2.0}
            vds {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4 1.6 1.8}
            vsb {0}
        }
    }
    variable vgs_step 0.02
    variable vgs_max 1.8
}

proc gmid::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return $path
}

proc gmid::check_process {library process} {
    set handle [open $library]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.lib\\s+[regsub -all {\W} $process {\\&}]\\s*\$" $text]} {
        error "the model library $library has no section '$process'"
    }
}

# The lines of the kit's `.lib PROCESS` section that nfet_01v8 and pfet_01v8
# need: its .param lines and its includes of continuous/parameters_*.spice,
# models_global.spice and models_fet.spice, with absolute paths. The section's
# other includes (bipolars, diodes, resistors, capacitors and the legacy
# discrete models) define neither device, yet reading them took 5.4 of the
# 5.5 s that ngspice spent on the whole section; with these lines it reads the
# models in 0.15 s and gives the same currents (tests/test_gmid.tcl compares
# the tables with operating points under the whole `.lib`).
proc gmid::model_lines {library process} {
    check_process $library $process
    set handle [open $library]
    set text [read $handle]
    close $handle
    set folder [file dirname $library]
    set inside 0
    set lines {}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [regexp "^\\.lib\\s+[regsub -all {\W} $process {\\&}]\$" $line]
            continue
        }
        if {[regexp {^\.endl\M} $line]} {
            break
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> path]
                && [regexp {^continuous/(parameters_[a-z_]+|models_global|models_fet)\.spice$} $path -> name]} {
            lappend lines ".include [file join $folder $path]"
            lappend found [regsub {_(tt|ss|ff|sf|fs|nom|low|high)$} $name {}]
        }
    }
    foreach name {parameters_fet models_global models_fet} {
        if {$name ni $found} {
            error "the section '$process' of $library includes no continuous/$name file"
        }
    }
    return $lines
}

# DECK

proc gmid::vectors {device grid} {
    variable models
    variable parameters
    set model [dict get $models $device]
    set vectors {v(d) v(b)}
    set index 0
    foreach length [dict get $grid lengths] {
        incr index
        foreach parameter $parameters {
            lappend vectors "@m.xl$index.m$model\[$parameter\]"
        }
    }
    return $vectors
}

# The source is grounded; gate, drain and bulk carry the signs of the device.
# Before the sweep, each instance's source and drain squares and its sheet
# resistance go to the log for the pin values (read_series).
proc gmid::deck {device width corner grid prelude data} {
    variable models
    variable signs
    set model [dict get $models $device]
    set drive [expr {[dict get $signs $device] > 0 ? "" : "-"}]
    set bulk [expr {[dict get $signs $device] > 0 ? "-" : ""}]
    set vectors [vectors $device $grid]

    set lines [list "* gm/ID sweep of $model, W = $width um, at [dict get $corner name]" \
        {*}$prelude ".temp [dict get $corner temp]" \
        "vg g 0 0" "vd d 0 0" "vb b 0 0"]
    set index 0
    foreach length [dict get $grid lengths] {
        incr index
        lappend lines "xl$index d g 0 b $model l=$length w=$width nf=1"
    }

    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite"
    set index 0
    foreach length [dict get $grid lengths] {
        incr index
        lappend lines "let nrs$index = @m.xl$index.m$model\[nrs\]" "let nrd$index = @m.xl$index.m$model\[nrd\]" \
            "echo series $index \$&nrs$index \$&nrd$index" "showmod m.xl$index.m$model : rsh"
    }
    foreach vector $vectors {
        lappend lines "save $vector"
    }
    lappend lines "foreach vsb [dict get $grid vsb]" \
        "alter vb dc = $bulk\$vsb" \
        "foreach vds [dict get $grid vds]" \
        "alter vd dc = $drive\$vds" \
        "dc vg 0 $drive[dict get $grid vgs_max] $drive[dict get $grid vgs_step]" \
        "wrdata $data [join $vectors]" \
        "destroy all" end end .endc .end
    return [join $lines \n]\n
}

# The source and drain resistance, in ohm, of each length's instance: the
# kit's sheet resistance (a function of W) times its squares, nrs and nrd.
# BSIM4 puts them outside the device whose gm, gds and gmbs it reports.
proc gmid::read_series {log lengths} {
    variable number
    if {![file readable $log]} {
        error "no ngspice log at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set series {}
    set index ""
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp {^series ([0-9]+) (\S+) (\S+)$} $line -> index nrs nrd]} {
            foreach value [list $nrs $nrd] {
                if {![regexp $number $value] || $value < 0} {
                    error "$log: instance $index has the squares '$value'"
                }
            }
        } elseif {$index ne "" && [regexp {^\s*rsh\s+(\S+)$} $line -> sheet]} {
            if {![regexp $number $sheet] || $sheet < 0} {
                error "$log: instance $index has the sheet resistance '$sheet'"
            }
            dict set series $index [list [expr {$sheet * $nrs}] [expr {$sheet * $nrd}]]
            set index ""
        }
    }
    set result {}
    set index 0
    foreach length $lengths {
        incr index
        if {![dict exists $series $index]} {
            error "$log: no source and drain resistance of the instance at L=$length"
        }
        dict set result $length [dict get $series $index]
    }
    return $result
}

# NGSPICE LOG

proc gmid::check_log {log} {
    if {![file readable $log]} {
        error "no ngspice log at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open|no such vector|[Nn]o matching|failed!|doAnalyses:|[Cc]annot|No such file}
    # ngspice ends its progress lines with a carriage return, not a newline.
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp $pattern $line]} {
            error "ngspice: [string trim $line]; see $log"
        }
    }
    if {![regexp {No. of Data Rows} $text]} {
        error "ngspice ran no analysis; see $log"
    }
}

# TABLE

proc gmid::vgs_points {grid} {
    set step [dict get $grid vgs_step]
    if {![string is double -strict $step] || $step <= 0} {
        error "VGS step '$step' is not a positive number"
    }
    set count [expr {round([dict get $grid vgs_max] / $step) + 1}]
    if {abs(($count - 1) * $step - [dict get $grid vgs_max]) > 1e-9} {
        error "VGS step $step does not divide [dict get $grid vgs_max] V"
    }
    return $count
}

proc gmid::on_grid {value values} {
    foreach point $values {
        if {abs($value - $point) < 1e-6} {
            return 1
        }
    }
    return 0
}

# Rows of the table, per um of width, from the wrdata file of one sweep.
# series holds each length's source and drain resistance {Rs Rd} in ohm.
#
# Pin values: ngspice reports gm, gds and gmbs of the device inside its source
# and drain resistance. With the pins held, a small signal current i obeys
#   i = gm (vg - i Rs) + gds (vd - i (Rs + Rd)) + gmbs (vb - i Rs),
# so gm_pin = gm / D, gds_pin = gds / D and gmb_pin = gmbs / D with
#   D = 1 + (gm + gmbs) Rs + gds (Rs + Rd).
# This is exact for the small signal, needs no VDS step finer than the grid,
# and is checked against dI/dVGS and dI/dVDS of direct operating points at
# +-5 mV in tests/test_gmid.tcl (W = 7 um, L = 0.15 um, VGS 1.2 V, VDS 0.9 V
# at tt and ff, and one point of every width table at tt).
proc gmid::read_sweep {path device width grid series} {
    variable signs
    variable number
    variable parameters
    if {![file readable $path]} {
        error "no sweep data at $path"
    }
    set sign [dict get $signs $device]
    set lengths [dict get $grid lengths]
    set expected [expr {3 + [llength $parameters] * [llength $lengths]}]
    set points [vgs_points $grid]
    set blocks [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vsb]]}]
    set pi [expr {acos(-1)}]
    foreach length $lengths {
        if {![dict exists $series $length]} {
            error "no source and drain resistance at L=$length"
        }
        lassign [dict get $series $length] rs($length) rd($length)
    }

    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] != $points * $blocks} {
        error "$path holds [llength $lines] lines, expected $points VGS points times $blocks VDS and VSB points"
    }

    foreach length $lengths {
        set rows($length) {}
    }
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $expected} {
            error "$path:$line_number: [llength $fields] columns, expected $expected"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path:$line_number: '$field' is not a number"
            }
        }
        set fields [lassign $fields sweep drain bulk]
        set vgs [format %.6g [expr {$sign * $sweep + 0.0}]]
        set vds [format %.6g [expr {$sign * $drain + 0.0}]]
        set vsb [format %.6g [expr {-$sign * $bulk + 0.0}]]
        # ngspice reports the pfet with the signs of an nfet; a sign slip shows here.
        set step [expr {(($line_number - 1) % $points) * [dict get $grid vgs_step]}]
        if {abs($vgs - $step) > 1e-6 || ![on_grid $vds [dict get $grid vds]] || ![on_grid $vsb [dict get $grid vsb]]} {
            error "$path:$line_number: VGS $vgs, VDS $vds, VSB $vsb is not a point of the grid"
        }
        foreach length $lengths {
            set fields [lassign $fields id gm gds gmbs vth vdsat cgg cgs cgd cdb capbd cgso cgdo cgbo]
            set gate [expr {($cgg + $cgso + $cgdo + $cgbo) / $width}]
            if {$gate <= 0} {
                error "$path:$line_number: CGG $gate F/um is not positive at L=$length VGS=$vgs VDS=$vds VSB=$vsb"
            }
            if {($line_number - 1) % $points == $points - 1 && $id <= 0} {
                error "$path:$line_number: ID [format %g $id] A is not positive at L=$length VGS=$vgs VDS=$vds VSB=$vsb"
            }
            set pins [expr {$width * (1.0 + ($gm + $gmbs) * $rs($length) + $gds * ($rs($length) + $rd($length)))}]
            lappend rows($length) [list $length $vgs $vds $vsb \
                [expr {$id / $width}] [expr {$gm / $width}] [expr {$gds / $width}] [expr {$gmbs / $width}] \
                $vth $vdsat $gate [expr {($cgso - $cgs) / $width}] [expr {($cgdo - $cgd) / $width}] \
                [expr {($capbd - $cdb) / $width}] [expr {$gm / $width / (2 * $pi * $gate)}] \
                [expr {$gm / $pins}] [expr {$gds / $pins}] [expr {$gmbs / $pins}]]
        }
    }

    set table {}
    foreach length $lengths {
        lappend table {*}[lsort -real -index 3 [lsort -real -index 2 [lsort -real -index 1 $rows($length)]]]
    }
    return $table
}

# The header names the width twice: in words, and on the line "# W: <um> um"
# that gmid::load_table reads back. The grid is on the line "# Grid: ...".
proc gmid::write_table {path rows device width corner grid series command} {
    variable models
    variable columns
    variable units
    set handle [open $path.part w]
    puts $handle "# Generated by: $command"
    puts $handle "# [dict get $models $device] at corner [dict get $corner name]: process [dict get $corner process], [dict get $corner temp] C; W = $width um, nf = 1, source grounded"
    puts $handle "# W: $width um"
    puts $handle "# Grid: L [dict get $grid lengths] um; VDS [dict get $grid vds] V; VSB [dict get $grid vsb] V; VGS 0 to [dict get $grid vgs_max] V by [dict get $grid vgs_step] V"
    puts $handle "# ID, gm, gds, gmb and the capacitances are per um of width; VGS, VDS, VSB, ID, VTH and VDSAT are magnitudes for the pfet"
    puts $handle "# CGG = cgg + cgso + cgdo + cgbo, CGS = cgso - cgs, CGD = cgdo - cgd, CDB = capbd - cdb (BSIM4 instance values), fT = gm / (2 pi CGG)"
    puts $handle "# gm, gds and gmb are BSIM4's, inside the source and drain resistance Rs and Rd (ohm, by L: [join [lmap length [dict get $grid lengths] {format "%s %.5g %.5g" $length {*}[dict get $series $length]}] {, }])"
    puts $handle "# gm_pin, gds_pin, gmb_pin = gm, gds, gmb / (1 + (gm + gmb) Rs + gds (Rs + Rd)), at the device's pins"
    puts $handle "# Units: [join $units { }]"
    puts $handle [join $columns \t]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.6g $value}] \t]
    }
    close $handle
    file rename -force $path.part $path
}

# JOBS

# The start-up settings are those that signoff gives its sky130 runs, so the
# tables and the benches see the same model behaviour.
proc gmid::run_ngspice {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set here [pwd]
    set status 0
    cd $folder
    try {
        exec ngspice -b deck.sp >& ngspice.log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap POSIX {message} {
        error "ngspice did not start: $message"
    } trap NONE {} {
    } finally {
        cd $here
    }
    check_log [file join $folder ngspice.log]
    if {$status != 0} {
        error "ngspice exited with $status; see [file join $folder ngspice.log]"
    }
}

# One table in its own process, so that tables convert side by side.
proc gmid::work {folder} {
    set handle [open [file join $folder job.tcl]]
    set job [read $handle]
    close $handle
    run_ngspice $folder
    set data [file join $folder sweep.txt]
    set grid [dict get $job grid]
    set series [read_series [file join $folder ngspice.log] [dict get $grid lengths]]
    set rows [read_sweep $data [dict get $job device] [dict get $job width] $grid $series]
    write_table [dict get $job table] $rows [dict get $job device] [dict get $job width] [dict get $job corner] $grid $series [dict get $job command]
    file delete $data
    puts "[llength $rows] rows"
}

proc gmid::launch {} {
    variable queue
    variable running
    variable jobs
    variable script
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open |[list [info nameofexecutable] $script -job [dict get $jobs $name folder] 2>@1] r]
    dict set jobs $name start [clock milliseconds]
    dict set jobs $name output ""
    incr running
    fconfigure $channel -blocking 0
    fileevent $channel readable [list gmid::finished $name $channel]
}

proc gmid::finished {name channel} {
    variable queue
    variable running
    variable jobs
    variable limit
    variable done
    dict set jobs $name output "[dict get $jobs $name output][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    incr running -1
    if {[llength $queue] && $running < $limit} {
        launch
    }

    set job [dict get $jobs $name]
    set output [string trim [dict get $job output]]
    set seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
    if {$failed || ![regexp {^[0-9]+ rows$} $output]} {
        dict set jobs $name failure $output
        puts "$name FAILED after [format %.1f $seconds] s: $output"
    } else {
        puts [format "%-16s %6.1f s  %s  %s" $name $seconds $output [dict get $job table]]
    }
    flush stdout
    incr done
}

proc gmid::run_jobs {count} {
    variable queue
    variable running 0
    variable limit $count
    variable done 0
    variable jobs
    while {[llength $queue] && $running < $limit} {
        launch
    }
    while {$done < [dict size $jobs]} {
        vwait gmid::done
    }
}

# MAIN

proc gmid::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot read the core count from nproc"
    }
    return $count
}

proc gmid::main {argv command} {
    variable root
    variable grids
    variable vgs_step
    variable vgs_max
    variable models
    variable jobs
    variable queue
    set options [dict create -limits [file join $root signoff csc_driver.limits.toml] \
        -out [file join $root build gmid] -work [file join $root build gmid run] -prefix "" \
        -corners {} -devices [dict keys $models] -widths {} -lengths {} -vds {} -vsb {} -vgs_step $vgs_step]
    if {[llength $argv] % 2} {
        error "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key; the options are [dict keys $options]"
        }
        dict set options $key $value
    }
    foreach key {-limits -out -work} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    foreach device [dict get $options -devices] {
        if {![dict exists $models $device]} {
            error "unknown device $device; the devices are [dict keys $models]"
        }
    }

    # Each device's widths and grid: the defaults, or the options where given.
    set plan {}
    foreach device [dict get $options -devices] {
        set grid [dict create {*}[dict get $grids $device] widths [kit::finger_widths $device] \
            vgs_step [dict get $options -vgs_step] vgs_max $vgs_max]
        foreach key {widths lengths vds vsb} {
            if {[llength [dict get $options -$key]]} {
                dict set grid $key [dict get $options -$key]
            }
            set values [dict get $grid $key]
            if {![llength $values] || [lsearch -not -regexp $values {^[0-9]*\.?[0-9]+$}] >= 0 || [llength [lsort -unique -real $values]] != [llength $values]} {
                error "-$key must be distinct plain numbers, got {$values}"
            }
        }
        if {[lsearch -exact [lmap width [dict get $grid widths] {expr {$width > 0}}] 0] >= 0} {
            error "-widths must be positive, got {[dict get $grid widths]}"
        }
        vgs_points $grid
        dict set plan $device $grid
    }

    set library [library]
    set corners [read_corners [dict get $options -limits]]
    if {[llength [dict get $options -corners]]} {
        set names [lmap corner $corners {dict get $corner name}]
        foreach name [dict get $options -corners] {
            if {$name ni $names} {
                error "no corner $name in [dict get $options -limits]; the corners are $names"
            }
        }
        set chosen {}
        foreach corner $corners {
            if {[dict get $corner name] in [dict get $options -corners]} {
                lappend chosen $corner
            }
        }
        set corners $chosen
    }
    set preludes {}
    foreach corner $corners {
        dict set preludes [dict get $corner name] [model_lines $library [dict get $corner process]]
    }

    file mkdir [dict get $options -out]
    set jobs [dict create]
    set queue {}
    foreach corner $corners {
        foreach device [dict keys $plan] {
            set grid [dict get $plan $device]
            foreach width [dict get $grid widths] {
                set width [format %g $width]
                set name ${device}_w${width}_[dict get $corner name]
                set folder [file join [dict get $options -work] $name]
                file delete -force $folder
                file mkdir $folder
                set handle [open [file join $folder deck.sp] w]
                puts -nonewline $handle [deck $device $width $corner $grid [dict get $preludes [dict get $corner name]] [file join $folder sweep.txt]]
                close $handle
                set job [dict create folder $folder device $device width $width corner $corner grid [dict remove $grid widths] command $command \
                    table [file join [dict get $options -out] [dict get $options -prefix]$name.tsv]]
                set handle [open [file join $folder job.tcl] w]
                puts $handle $job
                close $handle
                dict set jobs $name $job
                lappend queue $name
            }
        }
    }

    set count [cores]
    puts "[dict size $jobs] tables, $count at a time, VGS 0 to $vgs_max V by [dict get $options -vgs_step] V"
    dict for {device grid} $plan {
        puts "$device: W {[dict get $grid widths]} um, L {[dict get $grid lengths]} um, VDS {[dict get $grid vds]} V, VSB {[dict get $grid vsb]} V"
    }
    flush stdout
    set start [clock milliseconds]
    run_jobs $count
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set failures [dict filter $jobs script {name job} {dict exists $job failure}]
    if {[dict size $failures]} {
        error "[dict size $failures] of [dict size $jobs] tables failed: [dict keys $failures]"
    }
    set bytes 0
    dict for {name job} $jobs {
        incr bytes [file size [dict get $job table]]
    }
    puts [format "all %d tables: %.1f s on %d cores, %.1f MB in %s" [dict size $jobs] $seconds $count [expr {$bytes / 1e6}] [dict get $options -out]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        if {[lindex $argv 0] eq "-job" && [llength $argv] == 2} {
            gmid::work [lindex $argv 1]
        } else {
            gmid::main $argv [join [lmap word [list tclsh gmid/sweep.tcl {*}$argv] {
                expr {[regexp {[^-A-Za-z0-9_./=]} $word] ? "'$word'" : $word}
            }]]
        }
    } on error message {
        puts stderr "gmid sweep: $message"
        exit 1
    }
}
