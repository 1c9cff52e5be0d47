set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loopgain.tcl]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

proc pm {name} {
    return [lindex [loopgain::table_margin [case $name] loop] 0]
}

proc crossing {name} {
    return [lindex [loopgain::table_margin [case $name] loop] 1]
}

# MARGINS EITHER SIDE OF 55 DEGREES
check_near just_above_55 {pm loop_pm_55p1.txt} 55.1 1e-6
check_near just_below_55 {pm loop_pm_54p9.txt} 54.9 1e-6
check_near crossing_between_points {crossing loop_pm_55p1.txt} 3.16227766e6 1.0

# TWO CROSSINGS FROM ABOVE, THE LEAST MARGIN EITHER WAY ROUND
check_near least_margin_first {pm loop_two_low_first.txt} 40.0 1e-6
check_near least_margin_last {pm loop_two_low_last.txt} 40.0 1e-6
check_near least_margin_first_frequency {crossing loop_two_low_first.txt} 3.16227766e5 0.1
check_near least_margin_last_frequency {crossing loop_two_low_last.txt} 3.16227766e7 10.0

# PHASE AND DIRECTION
check_near lag_past_180_is_negative {pm loop_past_180.txt} -10.0 1e-6
check_near rising_crossing_ignored {pm loop_rising_from_zero.txt} 75.0 1e-6

# NO CROSSING
check_error never_below_unity {pm loop_never_below.txt} {never crosses unity from above}
check_error never_above_unity {pm loop_never_above.txt} {never crosses unity from above}

# BAD TABLES
check_error missing_table {pm no_such_loop.txt} {no_such_loop.txt: no loop-gain table}
check_error empty_table {pm empty.txt} {empty loop-gain table}
check_error garbled_value {pm loop_garbled.txt} {loop_garbled.txt:3: 'garbage' is not a number}
check_error short_row {pm loop_short_row.txt} {loop_short_row.txt:3: 2 values under 3 names}
check_error missing_column {pm loop_no_imaginary.txt} {no column loop_im}
check_error falling_frequency {pm loop_falling_frequency.txt} {frequencies must be positive and rising}
check_error one_row {pm loop_one_row.txt} {fewer than two rows}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
