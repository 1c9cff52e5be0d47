set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid sweep.tcl]
source [file join $root gmid lookup.tcl]

set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
set fixtures [file join $root tests fixtures]

proc corner_names {path} {
    return [lmap corner [gmid::read_corners $path] {dict get $corner name}]
}

proc sweep {name device {series {0.15 {0 0}}}} {
    set grid {lengths {0.15} vds {0.05} vsb {0} vgs_step 0.9 vgs_max 1.8}
    return [gmid::read_sweep [case $name] $device 5 $grid $series]
}

proc near {row column} {
    return [lindex $row [lsearch -exact $gmid::columns $column]]
}

# CORNER READER
check corners_good {gmid::read_corners [case gmid_corners_good.toml]} \
    {{name tt process tt temp 27 res {} cap {}} {name ss_cold process ss temp -40 res low cap high}}
check corners_limits_file {corner_names [file join $root signoff csc_driver.limits.toml]} \
    {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
check corners_ota_limits_file {corner_names [file join $root signoff fc_ota.limits.toml]} \
    {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
check corners_inline_table {dict get [lindex [gmid::read_toml [case gmid_corners_good.toml]] 1 2] params} {vcore 1.8 label nominal}
check corners_plain_table_apart {lrange [lindex [gmid::read_toml [case gmid_corners_plain.toml]] 1] 0 1} {corner 0}
check corners_plain_table_not_a_corner {corner_names [case gmid_corners_plain.toml]} {tt}
check_error corners_missing_temp {gmid::read_corners [case gmid_corners_no_temp.toml]} {corner 2 has no temp}
check_error corners_garbled_line {gmid::read_corners [case gmid_corners_garbled.toml]} {gmid_corners_garbled.toml:8: cannot read 'temp = 27 C'}
check_error corners_broken_header {gmid::read_corners [case gmid_corners_header.toml]} {:6: cannot read '\[\[corner\]'}
check_error corners_trailing_comma {gmid::read_corners [case gmid_corners_inline.toml]} {:17: trailing comma}
check_error corners_key_twice {gmid::read_corners [case gmid_corners_twice.toml]} {:16: key 'res' given twice}
check_error corners_missing_file {gmid::read_corners [case gmid_no_such.toml]} {no TOML file at .*gmid_no_such.toml}
check_error corners_unknown_process {gmid::check_process [gmid::library] nokit} {has no section 'nokit'}
check corners_known_process {gmid::check_process [gmid::library] ss} {}

# CORNER CHOICE
# A refused corner stops the sweep before any folder or table is made.
set refused_run [file join $root build gmid test_refused]
proc refused_sweep {args} {
    file delete -force $::refused_run
    gmid::main [list -out [file join $::refused_run out] -work [file join $::refused_run work] {*}$args] test
}
check_error sweep_unknown_corner {refused_sweep -corners {tt nokit}} {no corner nokit in .*csc_driver\.limits\.toml; the corners are tt tt_cold}
check sweep_unknown_corner_makes_nothing {file exists $refused_run} 0
check_error sweep_unknown_process {refused_sweep -limits [case gmid_corners_nokit.toml]} {has no section 'nokit'}
check sweep_unknown_process_makes_nothing {file exists $refused_run} 0
check_error sweep_zero_width {refused_sweep -widths {1 0}} {-widths must be positive, got \{1 0\}}
check sweep_zero_width_makes_nothing {file exists $refused_run} 0
check_error sweep_unknown_device {refused_sweep -devices nfet_3v3} {unknown device nfet_3v3}
check sweep_command_refuses_corner {
    file delete -force $refused_run
    set status 0
    try {
        exec [info nameofexecutable] [file join $root gmid sweep.tcl] -corners nokit -out [file join $refused_run out] -work [file join $refused_run work] 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regexp {^gmid sweep: no corner nokit in } $output] [regexp {while executing} $output] [file exists $refused_run]
} {1 1 0 0}

# FINGER WIDTHS
check widths_nfet {kit::finger_widths nfet} {1 2 5 7}
check widths_pfet {kit::finger_widths pfet} {1 2 5}
check_error widths_unknown_device {kit::finger_widths nfet_3v3} {no finger widths for device 'nfet_3v3'}

# MODEL LINES
# Only the kit's FET parameters and models are read, with the section's switches.
set ff_lines [gmid::model_lines [gmid::library] ff]
check model_lines_ff {
    list [llength [lsearch -all -regexp $ff_lines {^\.include .*/continuous/parameters_fet_ff\.spice$}]] \
        [llength [lsearch -all -regexp $ff_lines {^\.include .*/continuous/models_fet\.spice$}]] \
        [llength [lsearch -all -regexp $ff_lines {^\.include .*/continuous/models_global\.spice$}]] \
        [llength [lsearch -all -regexp $ff_lines {corners/|models_bjt|_tt\.spice}]] \
        [expr {"mismatch_factor=1" in [lmap line $ff_lines {lindex $line 1}]}]
} {1 1 1 0 1}
check_error model_lines_unknown_process {gmid::model_lines [gmid::library] nokit} {has no section 'nokit'}
check_error model_lines_no_fet {gmid::model_lines [case gmid_lib_no_fet.spice] tt} {section 'tt' of .*gmid_lib_no_fet.spice includes no continuous/models_fet file}

# SWEEP DECK AND LOG
set corner {name tt process tt temp 27 res {} cap {}}
set grid {lengths {0.15 0.5} vds {0.05 1.8} vsb {0 0.9} vgs_step 0.02 vgs_max 1.8}
set pfet_deck [gmid::deck pfet 5 $corner $grid {{.param a=1} {.include /kit/models_fet.spice}} /run/sweep.txt]
check deck_pfet_signs {
    list [regexp -line {^alter vd dc = -\$vds$} $pfet_deck] [regexp -line {^alter vb dc = \$vsb$} $pfet_deck] [regexp -line {^dc vg 0 -1.8 -0.02$} $pfet_deck]
} {1 1 1}
check deck_nfet_signs {
    set deck [gmid::deck nfet 7 $corner $grid {} /run/sweep.txt]
    list [regexp -line {^alter vd dc = \$vds$} $deck] [regexp -line {^alter vb dc = -\$vsb$} $deck] [regexp -line {^dc vg 0 1.8 0.02$} $deck] \
        [regexp -all -line {^xl[0-9] d g 0 b sky130_fd_pr__nfet_01v8 l=[0-9.]+ w=7 nf=1$} $deck]
} {1 1 1 2}
check deck_one_thread {regexp -line {^set num_threads=1$} $pfet_deck} 1
check deck_corner {list [regexp -line {^\.param a=1\n\.include /kit/models_fet\.spice$} $pfet_deck] [regexp -line {^\.temp 27$} $pfet_deck]} {1 1}
check deck_lengths {regexp -all -line {^xl[0-9] d g 0 b sky130_fd_pr__pfet_01v8 l=[0-9.]+ w=5 nf=1$} $pfet_deck} 2
check deck_series {
    list [regexp -all -line {^echo series [12] \$&nrs[12] \$&nrd[12]$} $pfet_deck] [regexp -all -line {^showmod m\.xl[12]\.msky130_fd_pr__pfet_01v8 : rsh$} $pfet_deck]
} {2 2}
check log_good {gmid::check_log [case gmid_log_good.txt]} {}
check_error log_error_line {gmid::check_log [case gmid_log_error.txt]} {ngspice: Error on line 7}
check_error log_no_analysis {gmid::check_log [case gmid_log_no_rows.txt]} {ran no analysis}
check_error log_missing {gmid::check_log [case gmid_no_such_log.txt]} {no ngspice log}
check_error vgs_step_not_dividing {gmid::vgs_points {vgs_step 0.07 vgs_max 1.8}} {does not divide}
check_error vgs_step_zero {gmid::vgs_points {vgs_step 0 vgs_max 1.8}} {not a positive number}

# SOURCE AND DRAIN RESISTANCE
check_near series_rs {lindex [dict get [gmid::read_series [case gmid_log_series.txt] {0.15 0.5}] 0.5] 0} [expr {456.229 * 0.02}] 1e-9
check series_lengths {dict keys [gmid::read_series [case gmid_log_series.txt] {0.15 0.5}]} {0.15 0.5}
check_error series_short {gmid::read_series [case gmid_log_series_short.txt] {0.15 0.5}} {no source and drain resistance of the instance at L=0.5}
check_error series_garbled {gmid::read_series [case gmid_log_series_garbled.txt] {0.15 0.5}} {instance 1 has the sheet resistance '4S6.229'}
check_error series_missing {gmid::read_series [case gmid_no_such_log.txt] {0.15}} {no ngspice log}

# SWEEP DATA
check_near sweep_id_per_um {near [lindex [sweep gmid_sweep_good.txt nfet] 1] ID} 8e-6 1e-12
check_near sweep_cgg_with_overlaps {near [lindex [sweep gmid_sweep_good.txt nfet] 1] CGG} 1.280002e-15 1e-21
check_near sweep_cgs {near [lindex [sweep gmid_sweep_good.txt nfet] 1] CGS} 8.4e-16 1e-21
check_near sweep_cgd {near [lindex [sweep gmid_sweep_good.txt nfet] 1] CGD} 2.38e-16 1e-21
check_near sweep_cdb {near [lindex [sweep gmid_sweep_good.txt nfet] 1] CDB} 1.9e-16 1e-21
check_near sweep_ft {near [lindex [sweep gmid_sweep_good.txt nfet] 1] fT} [expr {6e-5 / (2 * acos(-1) * 1.280002e-15)}] 1e3
check sweep_pfet_magnitudes {lrange [lindex [sweep gmid_sweep_pfet.txt pfet] 2] 0 3} {0.15 1.8 0.05 0}
check_error sweep_pfet_sign_slip {sweep gmid_sweep_good.txt pfet} {:1: VGS .* is not a point of the grid}
check_error sweep_nan {sweep gmid_sweep_nan.txt nfet} {:2: 'nan' is not a number}
check_error sweep_columns {sweep gmid_sweep_columns.txt nfet} {:2: 16 columns, expected 17}
check_error sweep_lines {sweep gmid_sweep_lines.txt nfet} {holds 2 lines, expected 3}
check_error sweep_negative_current {sweep gmid_sweep_negative.txt nfet} {:3: ID -0.0004 A is not positive}
check_error sweep_missing {sweep gmid_no_such_sweep.txt nfet} {no sweep data}
check sweep_pins_without_series {
    set row [lindex [sweep gmid_sweep_good.txt nfet] 1]
    list [expr {[near $row gm_pin] == [near $row gm]}] [expr {[near $row gds_pin] == [near $row gds]}] [expr {[near $row gmb_pin] == [near $row gmb]}]
} {1 1 1}
# gm 3e-4, gds 2e-5 and gmbs 5e-5 S at W = 5 um, Rs 10 and Rd 20 ohm: D = 1.0041.
check_near sweep_gm_pin {near [lindex [sweep gmid_sweep_good.txt nfet {0.15 {10 20}}] 1] gm_pin} [expr {3e-4 / 5 / 1.0041}] 1e-12
check_near sweep_gds_pin {near [lindex [sweep gmid_sweep_good.txt nfet {0.15 {10 20}}] 1] gds_pin} [expr {2e-5 / 5 / 1.0041}] 1e-13
check_near sweep_gmb_pin {near [lindex [sweep gmid_sweep_good.txt nfet {0.15 {10 20}}] 1] gmb_pin} [expr {5e-5 / 5 / 1.0041}] 1e-13
check_error sweep_no_series {sweep gmid_sweep_good.txt nfet {0.5 {10 20}}} {no source and drain resistance at L=0.15}

# TABLE READER
check_error table_missing {gmid::load_table [case gmid_no_such.tsv]} {no gm/ID table at}
check_error table_garbled {gmid::load_table [case gmid_table_garbled.tsv]} {gmid_table_garbled.tsv:3: gm '2O' is not a number}
check_error table_nan {gmid::load_table [case gmid_table_nan.tsv]} {:3: gm 'nan' is not a number}
check_error table_short_row {gmid::load_table [case gmid_table_short.tsv]} {:3: 17 columns, expected 18}
check_error table_width_line {gmid::load_table [case gmid_table_width.tsv]} {gmid_table_width.tsv:1: cannot read the width line '# W: seven um'}
check table_without_width {dict exists [gmid::load_table [case gmid_grid.tsv]] width} 0
check_error table_header {gmid::load_table [case gmid_table_header.tsv]} {:1: the header is}
check_error table_hole {gmid::load_table [case gmid_table_hole.tsv]} {39 rows do not fill the grid}
check_error table_row_twice {gmid::load_table [case gmid_table_twice.tsv]} {two rows at L=0.15 VGS=0.1 VDS=0.5 VSB=0}
check_error table_empty {gmid::load_table [case gmid_table_empty.tsv]} {has no header line}

# LOOKUP
set grid [gmid::load_table [case gmid_grid.tsv]]
proc at {column args} {
    return [dict get [gmid::lookup $::grid {*}$args] $column]
}
check_near vds_rising {at gds L 0.15 VDS 0.2 VSB 0 VGS 0} 3.0 1e-9
check_near vds_falling {at gds L 0.5 VDS 0.2 VSB 0 VGS 0} 5.0 1e-9
check_near vsb_rising {at gmb L 0.15 VDS 0.1 VSB 0.1 VGS 0} 1.5 1e-9
check_near vsb_falling {at gmb L 0.5 VDS 0.1 VSB 0.1 VGS 0} 2.5 1e-9
check_near vgs_rising {at VTH L 0.15 VDS 0.1 VSB 0 VGS 0.125} 0.425 1e-9
check_near vgs_falling {at VTH L 0.5 VDS 0.1 VSB 0 VGS 0.125} 0.575 1e-9
check_near vds_and_vsb_together {at CGG L 0.15 VDS 0.2 VSB 0.1 VGS 0.3} 3.0 1e-9
check_near gm_between_vgs_points {at gm L 0.15 VDS 0.1 VSB 0 VGS 0.125} 18.75 1e-9
check_near gmid_pin_between_vgs_points {at gmid_pin L 0.15 VDS 0.1 VSB 0 VGS 0.125} 18.75 1e-9
check_near gmid_inverted {at VGS L 0.15 VDS 0.3 VSB 0.2 gmid 12.5} 0.25 1e-9
check_near gmid_inverted_upper_step {at VGS L 0.5 VDS 0.3 VSB 0.2 gmid 17.5} 0.15 1e-9
check_near gmid_on_falling_branch {at VGS L 0.15 VDS 0.1 VSB 0 gmid 10} 0.3 1e-9
check_near gmid_top_of_range {at VGS L 0.15 VDS 0.1 VSB 0 gmid 20} 0.1 1e-9
check_near gmid_bottom_of_range {at VGS L 0.15 VDS 0.1 VSB 0 gmid 5} 0.4 1e-9
check_error gmid_above_range {at VGS L 0.15 VDS 0.1 VSB 0 gmid 20.01} {gm/ID 20.01 1/V is outside the table's range 5 to 20 1/V}
check_error gmid_below_range {at VGS L 0.15 VDS 0.1 VSB 0 gmid 4.99} {gm/ID 4.99 1/V is outside the table's range 5 to 20 1/V}
check_near vds_low_edge {at gds L 0.15 VDS 0.1 VSB 0 VGS 0} 2.0 1e-9
check_near vds_high_edge {at gds L 0.15 VDS 0.5 VSB 0 VGS 0} 6.0 1e-9
check_error vds_below {at gds L 0.15 VDS 0.0999 VSB 0 VGS 0} {VDS 0.0999 V is outside the table's range 0.1 to 0.5 V}
check_error vds_above {at gds L 0.15 VDS 0.5001 VSB 0 VGS 0} {VDS 0.5001 V is outside the table's range 0.1 to 0.5 V}
check_near vsb_high_edge {at gmb L 0.15 VDS 0.1 VSB 0.4 VGS 0} 3.0 1e-9
check_error vsb_below {at gmb L 0.15 VDS 0.1 VSB -0.0001 VGS 0} {VSB -0.0001 V is outside the table's range 0.0 to 0.4 V}
check_error vsb_above {at gmb L 0.15 VDS 0.1 VSB 0.4001 VGS 0} {VSB 0.4001 V is outside the table's range 0.0 to 0.4 V}
check_near vgs_high_edge {at VTH L 0.15 VDS 0.1 VSB 0 VGS 0.4} 0.7 1e-9
check_error vgs_below {at VTH L 0.15 VDS 0.1 VSB 0 VGS -0.0001} {VGS -0.0001 V is outside the table's range 0.0 to 0.4 V}
check_error vgs_above {at VTH L 0.15 VDS 0.1 VSB 0 VGS 0.4001} {VGS 0.4001 V is outside the table's range 0.0 to 0.4 V}
check_near length_listed {at VTH L 0.5 VDS 0.1 VSB 0 VGS 0} 0.7 1e-9
check_error length_not_listed {at VTH L 0.1501 VDS 0.1 VSB 0 VGS 0} {L 0.1501 um is not one of the table's lengths 0.15 0.5 um}
check_error both_vgs_and_gmid {at VTH L 0.15 VDS 0.1 VSB 0 VGS 0 gmid 10} {exactly one of VGS and gmid}
check_error missing_vds {at VTH L 0.15 VSB 0 VGS 0} {lookup needs VDS}
check_error garbled_value {at VTH L 0.15 VDS 0.1x VSB 0 VGS 0} {VDS '0.1x' is not a number}


# TABLES BY DEVICE, WIDTH AND CORNER
set gmid::table_folder $fixtures
set gmid::table_prefix gmid_
check table_for_width {dict get [gmid::table_for nfet 7 tt] width} 7.0
check table_for_path {file tail [dict get [gmid::table_for pfet 2.0 tt] path]} gmid_pfet_w2_tt.tsv
check table_for_cached {expr {[gmid::table_for nfet 7 tt] eq [gmid::table_for nfet 7.0 tt]}} 1
check table_widths_found {list [gmid::table_widths nfet tt] [gmid::table_widths pfet tt] [gmid::table_widths nfet ss_cold]} {{1 2 5 7} {1 2 5} {}}
check_error table_for_width_refused {gmid::table_for nfet 3 tt} \
    {no gm/ID table of nfet at W = 3 um, corner tt \(.*gmid_nfet_w3_tt\.tsv\): the nfet tables at tt are at W = 1, 2, 5, 7 um, and the sizer draws nfet at W = 1, 2, 5, 7 um}
check_error table_for_pfet_refused {gmid::table_for pfet 7 tt} {no gm/ID table of pfet at W = 7 um, corner tt .*: the pfet tables at tt are at W = 1, 2, 5 um}
check_error table_for_corner_refused {gmid::table_for nfet 5 ss_cold} {no gm/ID table of nfet at W = 5 um, corner ss_cold .*: there is no nfet table at ss_cold; make gmid builds it}
check_error table_for_bad_width {gmid::table_for nfet 7um tt} {the width '7um' is not a positive number of um}
check_error table_for_bad_device {gmid::table_for nfet_iso 7 tt} {no gm/ID tables for device 'nfet_iso'}

# A drawn width whose table is missing, a table under another width's name,
# a table without its width, and a garbled one.
set scratch [file join $root build gmid test_tables]
file delete -force $scratch
file mkdir $scratch
foreach width {1 2} {
    file copy [file join $fixtures gmid_nfet_w${width}_tt.tsv] $scratch
}
file copy [file join $fixtures gmid_nfet_w7_tt.tsv] [file join $scratch gmid_nfet_w5_tt.tsv]
file copy [case gmid_grid.tsv] [file join $scratch gmid_pfet_w1_tt.tsv]
file copy [case gmid_table_garbled.tsv] [file join $scratch gmid_pfet_w2_tt.tsv]
set gmid::table_folder $scratch
check_error table_for_missing {gmid::table_for nfet 7 tt} {no gm/ID table of nfet at W = 7 um, corner tt .*: the nfet tables at tt are at W = 1, 2, 5 um; make gmid builds it}
check_error table_for_wrong_width {gmid::table_for nfet 5 tt} {gmid_nfet_w5_tt.tsv holds W = 7.0 um, not the 5 um of its name}
check_error table_for_no_width {gmid::table_for pfet 1 tt} {gmid_pfet_w1_tt.tsv names no width}
check_error table_for_garbled {gmid::table_for pfet 2 tt} {gmid_pfet_w2_tt.tsv:[0-9]+: gm '2O' is not a number}
set gmid::table_folder $fixtures

check_near fixture_gmid_round_trip {
    set table [gmid::table_for nfet 5 tt]
    set vgs [dict get [gmid::lookup $table L 0.15 VDS 0.9 VSB 0 gmid 10] VGS]
    dict get [gmid::lookup $table L 0.15 VDS 0.9 VSB 0 VGS $vgs] gmid
} 10.0 1e-6

# DIRECT OPERATING POINTS
# Under the kit's whole `.lib` section (the tables read only its FET models),
# per um of width: ID at the point, gm_pin and gds_pin from the drain current
# at VGS and at VDS 5 mV either side, gm from BSIM4 at the point, CGG from the
# gate current at 1 MHz. Each point is {device width L VGS VDS}, VSB 0. The
# deck runs in the background; direct_results waits for it.
proc direct_start {folder corner points} {
    set lines [list "* direct operating points for the gm/ID tables" \
        ".lib [gmid::library] [dict get $corner process]" ".temp [dict get $corner temp]"]
    set control [list .control "set num_threads=1" op]
    set k 0
    foreach point $points {
        incr k
        lassign $point device width length vgs vds
        set s [dict get $gmid::signs $device]
        set model [dict get $gmid::models $device]
        lappend lines "vg$k g$k 0 [expr {$s * $vgs}] ac 1" "vd$k d$k 0 [expr {$s * $vds}]" \
            "x$k d$k g$k 0 0 $model l=$length w=$width nf=1"
        lappend control "let id$k = [expr {-$s}] * i(vd$k)" "let gm$k = @m.x$k.m$model\[gm\]" \
            "echo result $k ID \$&id$k gm \$&gm$k"
    }
    set k 0
    foreach point $points {
        incr k
        lassign $point device width length vgs vds
        set s [dict get $gmid::signs $device]
        foreach {source value name} [list vg$k $vgs gm_pin vd$k $vds gds_pin] {
            lappend control "dc $source [expr {$s * ($value - 0.005)}] [expr {$s * ($value + 0.005)}] [expr {$s * 0.005}]" \
                "let $name$k = [expr {-$s}] * (i(vd$k)\[2\] - i(vd$k)\[0\]) / 0.01" "echo result $k $name \$&$name$k"
        }
    }
    lappend control "ac lin 1 1e6 1e6"
    for {set i 1} {$i <= $k} {incr i} {
        lappend control "let cgg$i = -imag(i(vg$i)) / (2 * pi * 1e6)" "echo result $i CGG \$&cgg$i"
    }
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder direct.sp] w]
    puts $handle [join [concat $lines $control .endc .end] \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b direct.sp >& direct.log] w]
    } finally {
        cd $here
    }
    return [list $channel $folder $points]
}

proc direct_results {run} {
    lassign $run channel folder points
    close $channel
    set log [file join $folder direct.log]
    gmid::check_log $log
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values {}
    foreach {line k pairs} [regexp -all -inline -line {^result ([0-9]+) (.*)$} $text] {
        set width [lindex $points $k-1 1]
        foreach {name value} $pairs {
            if {![string is double -strict $value]} {
                error "ngspice gave '$value' for $name of point $k"
            }
            dict set values $k $name [expr {$value / $width}]
        }
    }
    for {set k 1} {$k <= [llength $points]} {incr k} {
        if {![dict exists $values $k] || [dict size [dict get $values $k]] != 5} {
            error "ngspice printed {$values}; see $log"
        }
    }
    return $values
}

proc relative {looked direct} {
    return [expr {($looked - $direct) / $direct}]
}

set corners [gmid::read_corners [file join $root signoff csc_driver.limits.toml]]
proc corner_named {name} {
    foreach corner $::corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
}

# One point per width table at tt, off the VGS grid, and the high-drive point
# of the nfet at W = 7 um at tt and ff_cold, where the pins see the most in
# saturation at VGS 1.2 V (4 and 6 %); at ff_cold also deep triode (38 %).
set tt_points {}
foreach device {nfet pfet} {
    foreach width [kit::finger_widths $device] {
        lappend tt_points [list $device $width 0.15 0.91 0.9]
    }
}
set high {nfet 7 0.15 1.2 0.9}
lappend tt_points $high
set tt_run [direct_start [file join $root build gmid test_direct_tt] [corner_named tt] $tt_points]
set triode {nfet 7 0.15 1.8 0.05}
set ff_run [direct_start [file join $root build gmid test_direct_ff] [corner_named ff_cold] [list $high $triode]]

# The ff_cold table of W = 7 um at L = 0.15 um, VDS 0.05 and 0.9 V, swept now.
set ff_sweep [file join $root build gmid test_ff]
if {[catch {
    gmid::main [list -corners ff_cold -devices nfet -widths 7 -lengths 0.15 -vds {0.05 0.9} -vsb 0 \
        -out [file join $ff_sweep out] -work [file join $ff_sweep work]] test
    gmid::load_table [file join $ff_sweep out nfet_w7_ff_cold.tsv]
} ff_table]} {
    fail ff_sweep $ff_table
}

if {[catch {direct_results $tt_run} direct]} {
    fail direct_tt $direct
} else {
    set k 0
    foreach point $tt_points {
        incr k
        lassign $point device width length vgs vds
        set name ${device}_w${width}_vgs$vgs
        set looked [gmid::lookup [gmid::table_for $device $width tt] L $length VDS $vds VSB 0 VGS $vgs]
        foreach column {ID gm gm_pin gds_pin} {
            check_near direct_${name}_$column {relative [dict get $looked $column] [dict get $direct $k $column]} 0.0 0.01
        }
        check_near direct_${name}_CGG {relative [dict get $looked CGG] [dict get $direct $k CGG]} 0.0 0.02
    }
    # On the grid the table and the whole `.lib` agree to the table's digits.
    check_near direct_high_tt_ID {relative [dict get $looked ID] [dict get $direct $k ID]} 0.0 1e-5
    check_near direct_high_tt_gm {relative [dict get $looked gm] [dict get $direct $k gm]} 0.0 1e-5
    check_near direct_high_tt_pins_matter {expr {[dict get $looked gm] / [dict get $looked gm_pin] - 1}} 0.05 0.03
}

if {[catch {direct_results $ff_run} direct]} {
    fail direct_ff $direct
} elseif {[info exists ff_table] && [dict exists $ff_table curves]} {
    set k 0
    foreach point [list $high $triode] name {high triode} low {0.02 0.2} {
        incr k
        lassign $point device width length vgs vds
        set looked [gmid::lookup $ff_table L $length VDS $vds VSB 0 VGS $vgs]
        foreach column {ID gm gm_pin gds_pin} {
            check_near direct_${name}_ff_$column {relative [dict get $looked $column] [dict get $direct $k $column]} 0.0 0.01
        }
        check direct_${name}_ff_pins_matter {expr {[dict get $looked gm] / [dict get $looked gm_pin] - 1 > $low}} 1
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
