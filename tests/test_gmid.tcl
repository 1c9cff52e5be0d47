set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gmid sweep.tcl]
source [file join $root gmid lookup.tcl]

set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
set fixtures [file join $root tests fixtures]

proc corner_names {path} {
    return [lmap corner [gmid::read_corners $path] {dict get $corner name}]
}

proc sweep {name device} {
    set grid {lengths {0.15} vds {0.05} vsb {0} vgs_step 0.9 vgs_max 1.8}
    return [gmid::read_sweep [case $name] $device $grid]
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

# SWEEP DECK AND LOG
set corner {name tt process tt temp 27 res {} cap {}}
set grid {lengths {0.15 0.5} vds {0.05 1.8} vsb {0 0.9} vgs_step 0.02 vgs_max 1.8}
set pfet_deck [gmid::deck pfet $corner $grid /kit/lib.spice /run/sweep.txt]
check deck_pfet_signs {
    list [regexp -line {^alter vd dc = -\$vds$} $pfet_deck] [regexp -line {^alter vb dc = \$vsb$} $pfet_deck] [regexp -line {^dc vg 0 -1.8 -0.02$} $pfet_deck]
} {1 1 1}
check deck_nfet_signs {
    set deck [gmid::deck nfet $corner $grid /kit/lib.spice /run/sweep.txt]
    list [regexp -line {^alter vd dc = \$vds$} $deck] [regexp -line {^alter vb dc = -\$vsb$} $deck] [regexp -line {^dc vg 0 1.8 0.02$} $deck]
} {1 1 1}
check deck_one_thread {regexp -line {^set num_threads=1$} $pfet_deck} 1
check deck_corner {list [regexp -line {^\.lib /kit/lib\.spice tt$} $pfet_deck] [regexp -line {^\.temp 27$} $pfet_deck]} {1 1}
check deck_lengths {regexp -all -line {^xl[0-9] d g 0 b sky130_fd_pr__pfet_01v8 l=[0-9.]+ w=5 nf=1$} $pfet_deck} 2
check log_good {gmid::check_log [case gmid_log_good.txt]} {}
check_error log_error_line {gmid::check_log [case gmid_log_error.txt]} {ngspice: Error on line 7}
check_error log_no_analysis {gmid::check_log [case gmid_log_no_rows.txt]} {ran no analysis}
check_error log_missing {gmid::check_log [case gmid_no_such_log.txt]} {no ngspice log}
check_error vgs_step_not_dividing {gmid::vgs_points {vgs_step 0.07 vgs_max 1.8}} {does not divide}
check_error vgs_step_zero {gmid::vgs_points {vgs_step 0 vgs_max 1.8}} {not a positive number}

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

# TABLE READER
check_error table_missing {gmid::load_table [case gmid_no_such.tsv]} {no gm/ID table at}
check_error table_garbled {gmid::load_table [case gmid_table_garbled.tsv]} {gmid_table_garbled.tsv:3: gm '2O' is not a number}
check_error table_nan {gmid::load_table [case gmid_table_nan.tsv]} {:3: gm 'nan' is not a number}
check_error table_short_row {gmid::load_table [case gmid_table_short.tsv]} {:3: 14 columns, expected 15}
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

# FIXTURE AGAINST NGSPICE
set nfet [gmid::load_table [file join $fixtures gmid_nfet_tt.tsv]]
set pfet [gmid::load_table [file join $fixtures gmid_pfet_tt.tsv]]
check_near fixture_gmid_round_trip {
    set vgs [dict get [gmid::lookup $nfet L 0.15 VDS 0.9 VSB 0 gmid 10] VGS]
    dict get [gmid::lookup $nfet L 0.15 VDS 0.9 VSB 0 VGS $vgs] gmid
} 10.0 1e-6

# ID and gm_terminal from the drain current at VGS and 5 mV either side, CGG
# from the gate current at 1 MHz, gm from BSIM4 at the operating point. The
# table's gm is BSIM4's, taken inside the kit's source and drain sheet
# resistance (nrs = 0.14/W squares), so the terminal gm is about 3% lower.
proc direct_point {folder} {
    set deck [join [list "* direct operating points for the gm/ID fixture" \
        ".lib [gmid::library] tt" ".temp 27" \
        "vgn gn 0 0.91 ac 1" "vdn dn 0 0.9" \
        "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1" \
        "vgp gp 0 -0.9 ac 1" "vdp dp 0 -0.9" "vbp bp 0 0.3" \
        "xp dp gp 0 bp sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1" \
        .control "set num_threads=1" \
        "dc vgn 0.905 0.915 0.005" \
        "let nid = -i(vdn)\[1\]" "let ngm = (i(vdn)\[0\] - i(vdn)\[2\]) / 0.01" \
        "echo result nfet ID \$&nid gm_terminal \$&ngm" \
        "dc vgp -0.895 -0.905 -0.005" \
        "let pid = i(vdp)\[1\]" "let pgm = (i(vdp)\[2\] - i(vdp)\[0\]) / 0.01" \
        "echo result pfet ID \$&pid gm_terminal \$&pgm" \
        "ac lin 1 1e6 1e6" \
        "let ncgg = -imag(i(vgn)) / (2 * pi * 1e6)" "let pcgg = -imag(i(vgp)) / (2 * pi * 1e6)" \
        "echo result nfet CGG \$&ncgg" "echo result pfet CGG \$&pcgg" \
        op "let ngmi = @m.xn.msky130_fd_pr__nfet_01v8\[gm\]" "let pgmi = @m.xp.msky130_fd_pr__pfet_01v8\[gm\]" \
        "echo result nfet gm \$&ngmi" "echo result pfet gm \$&pgmi" \
        .endc .end] \n]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder direct.sp] w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b direct.sp >& direct.log
    } finally {
        cd $here
    }
    gmid::check_log [file join $folder direct.log]
    set handle [open [file join $folder direct.log]]
    set text [read $handle]
    close $handle
    set values {}
    foreach {line device pairs} [regexp -all -inline -line {^result (nfet|pfet) (.*)$} $text] {
        foreach {name value} $pairs {
            if {![string is double -strict $value]} {
                error "ngspice gave '$value' for $device $name"
            }
            dict set values $device $name [expr {$value / 5.0}]
        }
    }
    if {[dict size $values] != 2 || [dict size [dict get $values nfet]] != 4 || [dict size [dict get $values pfet]] != 4} {
        error "ngspice printed {$values}; see [file join $folder direct.log]"
    }
    return $values
}

proc relative {device table point name {column ""}} {
    set direct [dict get $::direct $device $name]
    set looked [dict get [gmid::lookup $table {*}$point] [expr {$column eq "" ? $name : $column}]]
    return [expr {($looked - $direct) / $direct}]
}

if {[catch {direct_point [file join $root build gmid test_direct]} direct]} {
    fail direct_operating_point $direct
} else {
    set nfet_point {L 0.15 VDS 0.9 VSB 0 VGS 0.91}
    set pfet_point {L 0.15 VDS 0.9 VSB 0.3 VGS 0.9}
    foreach name {ID gm CGG} {
        check_near nfet_direct_$name {relative nfet $nfet $nfet_point $name} 0.0 0.02
        check_near pfet_direct_$name {relative pfet $pfet $pfet_point $name} 0.0 0.02
    }
    check_near nfet_terminal_gm {relative nfet $nfet $nfet_point gm_terminal gm} 0.03 0.015
    check_near pfet_terminal_gm {relative pfet $pfet $pfet_point gm_terminal gm} 0.03 0.015
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
