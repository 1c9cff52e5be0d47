set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
source [file join $root layout install.tcl]
source [file join $root sizer sizes.tcl]

set scratch /tmp/test_build_[pid]
file delete -force $scratch
file mkdir $scratch

proc write_file {path data} {
    file mkdir [file dirname $path]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

proc read_bytes {path} {
    if {![file exists $path]} {
        return "(missing)"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# SIZING FILE CHECKS
proc sized {name} {
    sizes::read_file [case $name]
}

check sizes_small_accepted {dict get [sized sizes_small.tcl] cell} small
check sizes_project_accepted {
    source [file join $root sizes csc_driver.tcl]
    expr {[sizes::read_file [file join $root sizes csc_driver.tcl]] eq $sizes}
} 1
check_error sizes_garbled_line {sized sizes_garbled_line.tcl} {sizes_garbled_line\.tcl:12: device M11: 'kind' is not a list of field names and values}
check_error sizes_no_width {sized sizes_no_width.tcl} {sizes_no_width\.tcl:12: device M11: no width$}
check_error sizes_negative_width {sized sizes_negative_width.tcl} {sizes_negative_width\.tcl:12: device M11: width '-7\.0' is not a positive number}
check_error sizes_zero_width {sized sizes_zero_width.tcl} {sizes_zero_width\.tcl:5: device MA: width '0' is not a positive number}
check_error sizes_zero_length {sized sizes_zero_length.tcl} {sizes_zero_length\.tcl:5: device MA: length '0' is not a positive number}
check_error sizes_zero_fingers {sized sizes_zero_fingers.tcl} {sizes_zero_fingers\.tcl:5: device MA: fingers '0' is not a positive whole number}
check_error sizes_fraction_segments {sized sizes_fraction_segments.tcl} {sizes_fraction_segments\.tcl:7: device RP: segments '1\.5' is not a positive whole number}
check_error sizes_resistor_width_past {sized sizes_resistor_width_past.tcl} {sizes_resistor_width_past\.tcl:7: device RP: width 5\.74 is not one of the kit's res_high_po widths}
check_error sizes_unknown_field {sized sizes_unknown_field.tcl} {sizes_unknown_field\.tcl:6: device MB: field 'widht' does not belong to a nfet_iso}
check_error sizes_no_kind {sized sizes_no_kind.tcl} {sizes_no_kind\.tcl:6: device MB: no kind}
check_error sizes_unknown_kind {sized sizes_unknown_kind.tcl} {sizes_unknown_kind\.tcl:5: device Q1: unknown device kind 'npn'}
check_error sizes_empty_net {sized sizes_empty_net.tcl} {sizes_empty_net\.tcl:6: device MB: drain '' is not a net name}
check_error sizes_device_twice {sized sizes_device_twice.tcl} {sizes_device_twice\.tcl:6: device MA given twice}
check_error sizes_open_brace {sized sizes_open_brace.tcl} {sizes_open_brace\.tcl:6: braces do not pair up in this entry}
check_error sizes_extra_brace {sized sizes_extra_brace.tcl} {sizes_extra_brace\.tcl:6: braces do not pair up in this entry}
check_error sizes_no_variable {sized sizes_no_variable.tcl} {sizes_no_variable\.tcl: sets no variable sizes}
check_error sizes_command {sized sizes_command.tcl} {sizes_command\.tcl:1: invalid command name "file"}
check sizes_command_harmless {file exists [case sizes_small.tcl]} 1
check_error sizes_missing_file {sized no_such_sizes.tcl} {no_such_sizes\.tcl: no sizing file}

# GDS STREAMS
proc record {type datatype {payload ""}} {
    if {[string length $payload] % 2} {
        append payload \0
    }
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc stream {names} {
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 [string repeat \0 24]]
    append data [record 0x02 0x06 lib]
    foreach name $names {
        append data [record 0x05 0x02 [string repeat \0 24]]
        append data [record 0x06 0x06 $name]
        append data [record 0x07 0x00]
    }
    append data [record 0x04 0x00]
    return $data
}

proc gds_case {name data} {
    set path [file join $::scratch gds $name.gds]
    write_file $path $data
    return $path
}

set good [stream {csc_driver}]
check gds_one_cell {layout::gds_structures [gds_case one $good]} csc_driver
check gds_odd_name_padding {layout::gds_structures [gds_case odd [stream {abc csc_driver}]]} {abc csc_driver}
check_error gds_empty {layout::gds_structures [gds_case empty ""]} {empty\.gds is empty}
check_error gds_missing {layout::gds_structures [file join $scratch gds none.gds]} {no GDS at .*none\.gds}
check_error gds_cut_in_record {layout::gds_structures [gds_case cut [string range $good 0 end-12]]} {record at byte [0-9]+ is cut short}
check_error gds_no_endlib {layout::gds_structures [gds_case open [string range $good 0 end-4]]} {ends without a GDS ENDLIB record}
check_error gds_no_header {layout::gds_structures [gds_case headless [string range $good 6 end]]} {does not begin with a GDS HEADER record}
check_error gds_text {layout::gds_structures [gds_case text "not a stream\n"]} {does not begin with a GDS HEADER record}

# INSTALLING A NEW LAYOUT
# A staged view given as "-" is left out.
proc layout_folders {name gds {mag "new mag\n"}} {
    set out [file join $::scratch install $name]
    set staging [file join $out new]
    write_file [file join $out csc_driver.gds] "old gds\n"
    write_file [file join $out csc_driver.mag] "old mag\n"
    write_file [file join $out stale.mag] "old mag\n"
    write_file [file join $out stale.gds] "old gds\n"
    file mkdir $staging
    if {$gds ne "-"} {
        write_file [file join $staging csc_driver.gds] $gds
    }
    if {$mag ne "-"} {
        write_file [file join $staging csc_driver.mag] $mag
    }
    return $out
}

proc kept {out} {
    list [read_bytes [file join $out csc_driver.gds]] [read_bytes [file join $out csc_driver.mag]]
}

set out [layout_folders good $good]
check install_good {
    layout::install [file join $out new] $out csc_driver
    list [expr {[read_bytes [file join $out csc_driver.gds]] eq $good}] [read_bytes [file join $out csc_driver.mag]] \
        [file exists [file join $out stale.mag]] [file exists [file join $out stale.gds]] [file exists [file join $out new]]
} [list 1 "new mag\n" 0 0 0]

set out [layout_folders other_cell [stream {nokit}]]
check_error install_other_cell {layout::install [file join $out new] $out csc_driver} {holds no cell csc_driver; its cells are \{nokit\}}
check install_other_cell_keeps_old {kept $out} [list "old gds\n" "old mag\n"]

set out [layout_folders empty_gds ""]
check_error install_empty_gds {layout::install [file join $out new] $out csc_driver} {csc_driver\.gds is empty}
check install_empty_gds_keeps_old {kept $out} [list "old gds\n" "old mag\n"]

set out [layout_folders no_gds -]
check_error install_no_gds {layout::install [file join $out new] $out csc_driver} {no GDS at}
check install_no_gds_keeps_old {kept $out} [list "old gds\n" "old mag\n"]

set out [layout_folders no_mag $good -]
check_error install_no_mag {layout::install [file join $out new] $out csc_driver} {no \.mag view of csc_driver}
check install_no_mag_keeps_old {kept $out} [list "old gds\n" "old mag\n"]

set out [layout_folders empty_mag $good ""]
check_error install_empty_mag {layout::install [file join $out new] $out csc_driver} {no \.mag view of csc_driver}
check install_empty_mag_keeps_old {kept $out} [list "old gds\n" "old mag\n"]

# Views of the other cells stay, stale ones go.
set out [layout_folders other_cells $good]
write_file [file join $out fc_ota.gds] "other gds\n"
write_file [file join $out fc_ota.mag] "other mag\n"
check install_keeps_other_cells {
    layout::install [file join $out new] $out csc_driver {csc_driver fc_ota}
    list [read_bytes [file join $out csc_driver.mag]] [read_bytes [file join $out fc_ota.gds]] \
        [read_bytes [file join $out fc_ota.mag]] [file exists [file join $out stale.mag]] [file exists [file join $out stale.gds]]
} [list "new mag\n" "other gds\n" "other mag\n" 0 0]

# MAKE IN A COPY
# A stand-in magic records that it was started and fails, so each sized
# below is seen to come before Magic. The stand-in kit has only the rc file.
set tools [file join $scratch tools]
write_file [file join $tools magic] "#!/bin/sh\necho started >> \"\$(pwd)/magic_started\"\nexit 1\n"
file attributes [file join $tools magic] -permissions 0755
set kit [file join $scratch kit]
write_file [file join $kit sky130A libs.tech magic sky130A.magicrc] ""
file mkdir [file join $scratch empty_kit]
file mkdir [file join $scratch kit_without_rc sky130A libs.tech magic]

set sentinels {
    cells/csc_driver.spice "old committed netlist\n"
    build/cells/csc_driver.spice "old built netlist\n"
    build/layout/csc_driver.gds "old gds\n"
    build/layout/csc_driver.mag "old mag\n"
}

proc project_copy {name sizes_case} {
    set copy [file join $::scratch $name]
    file mkdir $copy
    foreach item {Makefile sizer layout sizes} {
        file copy [file join $::root $item] $copy
    }
    if {$sizes_case ne ""} {
        file copy -force [case $sizes_case] [file join $copy sizes csc_driver.tcl]
    }
    foreach {path data} $::sentinels {
        write_file [file join $copy $path] $data
        file mtime [file join $copy $path] 1000000000
    }
    return $copy
}

# The exit status and the output of make in the copy, with PDK_ROOT set to
# pdk_root, or unset when that is "unset".
proc run_make {copy pdk_root args} {
    set settings [list -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u PDK_ROOT PATH=$::tools:$::env(PATH)]
    if {$pdk_root ne "unset"} {
        lappend settings PDK_ROOT=$pdk_root
    }
    set status 0
    try {
        set output [exec env {*}$settings make --no-print-directory -C $copy {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc changed {copy paths} {
    set list {}
    foreach {path data} $::sentinels {
        if {$path in $paths && [read_bytes [file join $copy $path]] ne $data} {
            lappend list $path
        }
    }
    return $list
}

proc leftovers {copy} {
    set list {}
    foreach pattern {*.part */*.part */*/*.part build/layout/new* magic_started} {
        lappend list {*}[glob -nocomplain -directory $copy $pattern]
    }
    return $list
}

proc refused {name copy pdk_root target pattern paths} {
    lassign [run_make $copy $pdk_root {*}$target] status output
    check ${name}_fails {expr {$status != 0}} 1
    check ${name}_message {regexp -- $pattern $output} 1
    check ${name}_no_trace {regexp {while executing|invoked from within} $output} 0
    check ${name}_nothing_overwritten {changed $copy $paths} {}
    check ${name}_stops_before_magic {leftovers $copy} {}
    if {![regexp -- $pattern $output]} {
        puts "$name: make said: $output"
    }
}

set layout_views {build/layout/csc_driver.gds build/layout/csc_driver.mag}
set built_views [list build/cells/csc_driver.spice {*}$layout_views]
set committed {cells/csc_driver.spice}

set copy [project_copy kit_unset ""]
refused kit_unset $copy unset {} {PDK_ROOT is not set} $layout_views

set copy [project_copy kit_empty ""]
refused kit_empty $copy [file join $scratch empty_kit] {} \
    {no sky130A kit under PDK_ROOT=.*empty_kit: .*empty_kit/sky130A/libs\.tech/magic/sky130A\.magicrc is missing} $layout_views

set copy [project_copy kit_without_rc ""]
refused kit_without_rc $copy [file join $scratch kit_without_rc] {layout} {no sky130A kit under PDK_ROOT=.*kit_without_rc} $layout_views

set copy [project_copy garbled_line sizes_garbled_line.tcl]
set pattern {sizes/csc_driver\.tcl:12: device M11: 'kind' is not a list of field names and values}
refused garbled_line $copy $kit {} $pattern $built_views
refused garbled_line_again $copy $kit {} $pattern $built_views
refused garbled_line_netlists $copy $kit {netlists} $pattern $committed
refused garbled_line_layout $copy $kit {layout} $pattern $layout_views

set copy [project_copy no_width sizes_no_width.tcl]
set pattern {sizes/csc_driver\.tcl:12: device M11: no width}
refused no_width $copy $kit {} $pattern $built_views
refused no_width_netlists $copy $kit {netlists} $pattern $committed
refused no_width_layout $copy $kit {layout} $pattern $layout_views

set copy [project_copy negative_width sizes_negative_width.tcl]
set pattern {sizes/csc_driver\.tcl:12: device M11: width '-7\.0' is not a positive number}
refused negative_width $copy $kit {} $pattern $built_views
refused negative_width_netlists $copy $kit {netlists} $pattern $committed
refused negative_width_layout $copy $kit {layout} $pattern $layout_views

# With a good sizing file the stand-in magic is reached, so its absence
# above means something. It fails without touching the old layout.
set copy [project_copy good_sizes ""]
lassign [run_make $copy $kit layout] status output
check good_sizes_reach_magic {list [expr {$status != 0}] [file exists [file join $copy magic_started]]} {1 1}
check good_sizes_failed_magic_keeps_layout {changed $copy $layout_views} {}

# A layout step that empties the GDS and then fails leaves no GDS at all.
write_file [file join $tools magic] "#!/bin/sh\n: > build/layout/csc_driver.gds\nexit 1\n"
set copy [project_copy emptied_gds ""]
lassign [run_make $copy $kit layout] status output
check emptied_gds_deleted {list [expr {$status != 0}] [file exists [file join $copy build layout csc_driver.gds]]} {1 0}

# The committed netlist is exactly what make netlists writes.
set copy [project_copy rebuilt ""]
lassign [run_make $copy unset netlists] status output
check netlists_rebuilt_equal {
    list $status [expr {[read_bytes [file join $copy cells csc_driver.spice]] eq [read_bytes [file join $root cells csc_driver.spice]]}]
} {0 1}

# ONE REAL LAYOUT BUILD
set copy [project_copy real_layout ""]
set tools /nonexistent
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "unset"}]
lassign [run_make $copy $pdk_root layout] status output
check real_layout_built {
    list $status [layout::gds_structures [file join $copy build layout csc_driver.gds]] \
        [regexp {^magic\ntech sky130A\n} [read_bytes [file join $copy build layout csc_driver.mag]]] \
        [layout::gds_structures [file join $copy build layout fc_ota.gds]] \
        [regexp {^magic\ntech sky130A\n} [read_bytes [file join $copy build layout fc_ota.mag]]] \
        [glob -nocomplain -directory [file join $copy build layout] new*]
} {0 csc_driver 1 fc_ota 1 {}}
if {$status} {
    puts "real_layout: make said: $output"
}

# Magic in the copy with the given cell ("" leaves LAYOUT_CELL unset) and
# rc file; returns the exit status and the output.
proc build_in {copy cell rcfile} {
    set settings [list -u LAYOUT_CELL]
    if {$cell ne ""} {
        lappend settings LAYOUT_CELL=$cell
    }
    set here [pwd]
    cd $copy
    set status 0
    try {
        set output [exec env {*}$settings magic -dnull -noconsole -rcfile $rcfile layout/build.tcl </dev/null 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    return [list $status $output]
}

# Magic without the kit's rc file runs with its own default technology.
set built [list [read_bytes [file join $copy build layout csc_driver.gds]] [read_bytes [file join $copy build layout csc_driver.mag]]]
set rcfile [expr {$pdk_root eq "unset" ? "/nonexistent" : [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]}]
check real_layout_refuses_other_technology {
    lassign [build_in $copy csc_driver /dev/null] status output
    list $status [regexp {layout build failed: Magic runs with the technology '[^']*', not sky130A} $output] \
        [expr {[kept [file join $copy build layout]] eq $built}]
} {1 1 1}

check real_layout_needs_cell {
    lassign [build_in $copy "" $rcfile] status output
    list $status [regexp {layout build failed: LAYOUT_CELL names no cell} $output] \
        [expr {[kept [file join $copy build layout]] eq $built}]
} {1 1 1}

check real_layout_unknown_cell {
    lassign [build_in $copy nokit $rcfile] status output
    list $status [regexp {layout build failed: .*nokit\.tcl} $output] \
        [expr {[kept [file join $copy build layout]] eq $built}]
} {1 1 1}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
