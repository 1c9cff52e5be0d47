set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here loopgain.tcl]

namespace eval loops {
    # Integrator of the offset-correction loop: R_int of res_high_po from a
    # 1.2 V source to each input, C_int of MIM from each output back to the
    # opposite input, 50 fF for each gate of the correction pair.
    variable r_int {sky130_fd_pr__res_high_po_0p35 l=99.5}
    variable c_int {sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85}
    variable c_gate 50f
    variable sweep {dec 20 10 1e9}
}

# One copy of the OTA in the integrator with a probe in each output. The
# probe's voltage sources sit between the OTA's output pins (o) and all that
# the output drives (f): the network, the loads and the OTA's own sense pins,
# so the probe breaks the differential loop and the common-mode feedback
# loop at once. A copy injects either voltage in them or current into f.
#
# The integrator has no DC path of its own, so any offset drives its outputs
# to the rails. A servo (1 GOhm, 1 F) moves the far ends of R_int apart
# until the outputs meet, as the offset loop's divider does in the driver;
# at 10 Hz, the lowest frequency of the sweep, it is open by a factor of
# about 1e10.
#
# Newton starts with the OTA's output pins at vcm. A nodeset on the probe's
# far side as well sent the extraction's operating point into gmin stepping
# (25,583 iterations against 12 at tt).
proc loops::copy {name inject_p inject_n kind} {
    variable r_int
    variable c_int
    variable c_gate
    set lines [list "* COPY $name" \
        "Iref_$name vcore ibias_$name 10u" \
        "X$name vcore 0 ip_$name in_$name op_$name on_$name vcm ibias_$name fp_$name fn_$name fc_ota" \
        "Eerror_$name error_$name 0 op_$name on_$name 1" \
        "Rservo_$name error_$name servo_$name 1e9" \
        "Cservo_$name servo_$name 0 1" \
        "Esp_$name sp_$name cmi servo_$name 0 -0.5" \
        "Esn_$name sn_$name cmi servo_$name 0 0.5" \
        ".nodeset v(op_$name)=0.9 v(on_$name)=0.9 v(servo_$name)=0" \
        "XRp_$name sp_$name ip_$name 0 $r_int" \
        "XRn_$name sn_$name in_$name 0 $r_int" \
        "XCp_$name ip_$name fn_$name $c_int" \
        "XCn_$name in_$name fp_$name $c_int" \
        "Cgp_$name fp_$name 0 $c_gate" \
        "Cgn_$name fn_$name 0 $c_gate"]
    if {$kind eq "voltage"} {
        lappend lines "Vp_$name fp_$name op_$name dc 0 ac $inject_p" "Vn_$name fn_$name on_$name dc 0 ac $inject_n"
    } else {
        lappend lines "Vp_$name fp_$name op_$name dc 0" "Vn_$name fn_$name on_$name dc 0" \
            "Ip_$name 0 fp_$name dc 0 ac $inject_p" "In_$name 0 fn_$name dc 0 ac $inject_n"
    }
    return [join $lines \n]
}

# Middlebrook's double injection: T_v from the voltage copy, T_i from the
# current copy, T = (T_v T_i - 1) / (T_v + T_i + 2). The differential copies
# inject +-0.5, the common-mode copies 1 on each side.
proc loops::deck {environment table} {
    variable sweep
    set lines [list [bench::deck_head "fc_ota loop gains in the integrator" $environment] \
        "Vvcore vcore 0 {vcore}" "Vvcm vcm 0 0.9" "Vcmi cmi 0 1.2" "" \
        [copy dv 0.5 -0.5 voltage] [copy di 0.5 -0.5 current] \
        [copy cv 1 1 voltage] [copy ci 1 1 current] "" \
        ".ac $sweep" ".control" "set num_threads=1" {*}[settled_check {dv di cv ci}] "run" \
        "let tv_dm = -(v(op_dv) - v(on_dv)) / (v(fp_dv) - v(fn_dv))" \
        "let ti_dm = (i(vp_di) - i(vn_di)) / (1 - (i(vp_di) - i(vn_di)))" \
        "let tv_cm = -(v(op_cv) + v(on_cv)) / (v(fp_cv) + v(fn_cv))" \
        "let ti_cm = (i(vp_ci) + i(vn_ci)) / (2 - (i(vp_ci) + i(vn_ci)))" \
        "let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)" \
        "let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)" \
        "let dm_re = real(t_dm)" "let dm_im = imag(t_dm)" "let cm_re = real(t_cm)" "let cm_im = imag(t_cm)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "wrdata $table dm_re dm_im cm_re cm_im" "rusage time" \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# The loop gains are void unless every copy's outputs sit within 50 mV of
# vcm and of each other.
proc loops::settled_check {copies} {
    set lines [list "op"]
    foreach name $copies {
        lappend lines "let cm_error_$name = abs((v(op_$name) + v(on_$name)) / 2 - 0.9)" \
            "let dm_error_$name = abs(v(op_$name) - v(on_$name))" \
            "if cm_error_$name > 0.05 | dm_error_$name > 0.05" \
            "  echo loops: the outputs of copy $name are more than 50 mV from vcm or apart" \
            "  quit 1" "end"
    }
    return $lines
}

proc loops::run {} {
    set environment [bench::environment]
    set folder [dict get $environment dir]
    set deck [file join $folder loops.sp]
    set table [file join $folder loops.txt]
    file delete $table
    bench::write_file $deck [deck $environment loops.txt]
    bench::ngspice $deck [file join $folder loops.log]
    lassign [loopgain::table_margin $table dm] pm_dm crossing_dm
    lassign [loopgain::table_margin $table cm] pm_cm crossing_cm
    bench::note [format "unity loop gain at %.4g Hz (differential) and %.4g Hz (common mode)" $crossing_dm $crossing_cm]
    bench::figure pm_dm_deg $pm_dm
    bench::figure pm_cm_deg $pm_cm
}

if {[info exists argv0] && [file tail $argv0] eq "fc_ota_loops.tcl"} {
    if {[catch {loops::run} message]} {
        puts stderr "loops: $message"
        exit 1
    }
}
