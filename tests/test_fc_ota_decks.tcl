set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testing.tcl]

set work [file join $root build tests fc_ota_decks]
file mkdir $work

# A linear stand-in for the OTA: differential gain 1000, 1 mV of offset in
# series with inp, outputs around level, so the decks' own output checks
# can be driven either side of 50 mV.
proc stand_in {level} {
    return [join [list \
        ".param vcore=1.8" \
        ".subckt fc_ota vcore vss inp inn outp outn vcm ibias sensep sensen" \
        "Vlevel level vss $level" \
        "Voffset shifted inp 1m" \
        "Eop outp level shifted inn 500" \
        "Eon outn level inn shifted 500" \
        "Rbias ibias vss 66k" \
        ".ends fc_ota"] \n]
}

# Runs a bench deck on the stand-in; returns the printed figure or the
# deck's own complaint.
proc run_deck {bench level} {
    set handle [open [file join $::root benches fc_ota_$bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [join [concat [lrange $lines 0 0] [list [stand_in $level]] [lrange $lines 1 end]] \n]
    set name [file join $::work ${bench}_$level]
    set handle [open $name.sp w]
    puts $handle $deck
    close $handle
    set status 0
    try {
        set output [exec ngspice -b $name.sp 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    if {$status != 0} {
        if {[regexp -line {^(openloop|offset): .*$} $output line]} {
            error "exit $status: $line"
        }
        error "exit $status without a message"
    }
    if {![regexp -line {^(dc_gain_db|vos_in_mv)\s+=\s+(\S+)} $output -> figure value]} {
        error "no figure printed"
    }
    return [format %.3g $value]
}

# OPENLOOP
check openloop_inside_high {run_deck openloop 0.949} 60
check openloop_inside_low {run_deck openloop 0.851} 60
check_error openloop_past_high {run_deck openloop 0.951} {exit 1: openloop: the output common mode is more than 50 mV from vcm}
check_error openloop_past_low {run_deck openloop 0.849} {exit 1: openloop: the output common mode}

# OFFSET
# by hand: 1 mV times 1000 / 1001
check offset_inside_high {run_deck offset 0.949} 0.999
check offset_inside_low {run_deck offset 0.851} 0.999
check_error offset_past_high {run_deck offset 0.951} {exit 1: offset: the output common mode is more than 50 mV from vcm}
check_error offset_past_low {run_deck offset 0.849} {exit 1: offset: the output common mode}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
