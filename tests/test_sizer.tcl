set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test_sizer.tcl
source [file join $root sizer csc_driver.tcl]
source [file join $root tests testing.tcl]

# WIDTHS AND LENGTHS AS WRITTEN
check whole_width_keeps_point {sizer::device_text M1 {kind nfet width 7 length 0.15 fingers 3}} \
    {        M1 {kind nfet width 7.0 length 0.15 fingers 3}}
check whole_length_keeps_point {sizer::device_text M1 {kind nfet width 2.5 length 1 fingers 1}} \
    {        M1 {kind nfet width 2.5 length 1.0 fingers 1}}
check fraction_as_given {sizer::device_text R1 {kind res_high_po width 5.73 length 22.66 segments 2}} \
    {        R1 {kind res_high_po width 5.73 length 22.66 segments 2}}
check float_whole_width {sizer::device_text M1 {kind nfet width 5.000 length 0.5 fingers 2}} \
    {        M1 {kind nfet width 5.0 length 0.5 fingers 2}}
check fingers_stay_integer {sizer::device_text M1 {kind nfet width 2 length 0.15 fingers 20}} \
    {        M1 {kind nfet width 2.0 length 0.15 fingers 20}}

# a written whole width reads back as a real number
check divides_as_real {expr {[dict get [lindex [sizer::device_text M1 {width 5 length 0.5}] 1] width] / 2}} 2.5

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
