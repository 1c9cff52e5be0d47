set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test_fc_ota_loops.tcl
source [file join $root benches fc_ota_loops.tcl]
source [file join $root tests testing.tcl]

set work [file join $root build tests fc_ota_loops]
file mkdir $work

# Output levels stand in for the four copies; the check runs in ngspice.
proc settled {name levels} {
    set lines [list "* settled check $name"]
    foreach {copy pair} $levels {
        lassign $pair p n
        lappend lines "Vop_$copy op_$copy 0 $p" "Von_$copy on_$copy 0 $n"
    }
    lappend lines ".control" {*}[loops::settled_check [dict keys $levels]] "echo settled" "rusage time" ".endc" ".end"
    set deck [file join $::work $name.sp]
    bench::write_file $deck [join $lines \n]\n
    set text [bench::ngspice $deck [file join $::work $name.log]]
    return [expr {[string match "*settled*" $text] ? "settled" : "no echo"}]
}

set held {dv {0.9 0.9} di {0.9 0.9} cv {0.9 0.9} ci {0.9 0.9}}
check all_at_vcm {settled at_vcm $held} settled

# COMMON MODE EITHER SIDE OF 50 MV
check cm_just_inside {settled cm_inside {dv "0.949 0.949" di "0.9 0.9" cv "0.9 0.9" ci "0.9 0.9"}} settled
check_error cm_just_past {settled cm_past {dv "0.951 0.951" di "0.9 0.9" cv "0.9 0.9" ci "0.9 0.9"}} {exited with 1}
check_error cm_low_past {settled cm_low {dv "0.9 0.9" di "0.9 0.9" cv "0.9 0.9" ci "0.849 0.849"}} {exited with 1}

# OUTPUTS APART, EITHER WAY ROUND
check dm_just_inside {settled dm_inside {dv "0.9 0.9" di "0.9245 0.8755" cv "0.9 0.9" ci "0.9 0.9"}} settled
check_error dm_p_high {settled dm_p_high {dv "0.9 0.9" di "0.9255 0.8745" cv "0.9 0.9" ci "0.9 0.9"}} {exited with 1}
check_error dm_n_high {settled dm_n_high {dv "0.9 0.9" di "0.8745 0.9255" cv "0.9 0.9" ci "0.9 0.9"}} {exited with 1}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
