set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test_fc_ota_sizer.tcl
source [file join $root sizer fc_ota.tcl]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

# SPECIFICATION
set input [ota::read_specification [case fc_ota_spec.tcl]]
check roles_read {dict keys [dict get $input method devices]} {mirror input top top_cmfb pcascode ncascode cmfb pbias nbias}
check input_length {dict get $input method devices input length} 2.0
check_error missing_spec {ota::read_specification [case no_such_spec.tcl]} {no specification file}
check_error unknown_key {ota::read_specification [case fc_ota_spec_unknown_key.tcl]} {unknown method key 'gain_margin'}
check_error pfet_width_off_table {ota::read_specification [case fc_ota_spec_pfet_width.tcl]} {device top: finger width 7 um is not one of the pfet widths 1 2 5 um}
check_error missing_role {ota::read_specification [case fc_ota_spec_no_pbias.tcl]} {method devices has no pbias}
check_error garbled_number {ota::read_specification [case fc_ota_spec_garbled.tcl]} {method tail_ua 'sixty' is not a number}
check_error missing_gmid {ota::read_specification [case fc_ota_spec_no_gmid.tcl]} {device cmfb has no gmid}

# MATCHING CONSTANTS
set matching [ota::matching [case matching_both.spice]]
check constants_read {list [dict get $matching nfet] [dict get $matching pfet]} {3.356e-03 5.856e-03}
check_error constant_missing {ota::matching [case matching_no_pfet.spice]} {no matching constant sw_mm_vth0_sky130_fd_pr__pfet_01v8}
check_error models_missing {ota::matching [case no_such_models.spice]} {no model file}

# VTH SIGMA PER DEVICE
check_near pfet_unscaled {ota::vth_sigma $matching pfet 5 2.0 21} [expr {5.856e-3 / sqrt(210.0)}] 1e-12
check_near nfet_geometry_factor {ota::vth_sigma $matching nfet 5 2.0 22} \
    [expr {3.356e-3 / sqrt(220.0) * (0.008 * 4 + 0.992) * (0.035 * 1.4 + 0.965) * (0.001 * 5.6 + 0.999)}] 1e-12

# MATCHED PAIRS
check even_down {ota::even_fingers 10.9} 10
check even_up {ota::even_fingers 11.1} 12
check even_least {ota::even_fingers 0.4} 2
check quad_down {ota::quad_fingers 21.9} 20
check quad_up {ota::quad_fingers 22.1} 24
check reference_kept {ota::mirror_reference 8 {1.5}} 8
check reference_up_first {ota::mirror_reference 7 {1.5}} 8
check reference_down {ota::mirror_reference 7 {2.0 0.6666666666666666}} 6
check reference_both_ratios {ota::mirror_reference 6 {3.5 1.0}} 8
check reference_two_away {ota::mirror_reference 7 {0.5}} 8
check reference_within_tolerance {ota::mirror_reference 10 {1.019}} 10
check_error reference_past_tolerance {ota::mirror_reference 10 {1.021}} {no reference within two fingers of 10}
check_error reference_none {ota::mirror_reference 1 {0.3}} {no reference within two fingers of 1 gives even mirrored pairs}

# SIZING
# Reads the tables that `make gmid` builds; without them these cases fail.
set sized [ota::read_specification [file join $root sizer specs fc_ota.tcl]]
set fingers [ota::size $sized]
check tail_to_reference {expr {[dict get $fingers MT] / double([dict get $fingers MB])}} 6.0
check pairs_even {lmap name {MN MP MPF MPC MNC MC} {expr {[dict get $fingers $name] % 2}}} {0 0 0 0 0 0}
check input_pair_fourfold {expr {[dict get $fingers M1] % 4}} 0
check sink_to_reference {expr {[dict get $fingers MN] / double([dict get $fingers MB])}} 1.5
check_near input_gmid {
    set point [ota::operating $sized input tt [dict get $fingers M1] 30e-6 0.8 0.6]
    expr {[dict get $point gm] / [dict get $point ID]}
} 20.0 1.0
# by hand at VDS 0.8 V and VSB 0.6 V, where the sizer iterates the tail
# node; a tenth of the width apart at most
check_near input_width_by_hand {
    lassign [ota::density $sized input tt 0.8 0.6] density
    expr {30e-6 / ($density * 5.0)}
} [dict get $fingers M1] 2.5

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
