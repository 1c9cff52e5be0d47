# Every bound of the sizer's design at one steering fraction, broken or not.
# Usage: tclsh studies/no_cy_sizer/bounds.tcl SPEC STEERING ?SIZES_OUT?
# With SIZES_OUT the design is written as a sizes file even when a bound is
# broken, so that it can be simulated; such a file is for study only.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root sizer csc_driver.tcl]

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh studies/no_cy_sizer/bounds.tcl SPEC STEERING ?SIZES_OUT?"
    exit 2
}
lassign $argv spec steering out
device::use_folder [file join $root build gmid]
set input [sizer::load_corners [sizer::read_specification $spec]]
set design [sizer::calibrated $input $steering csc]
lassign [sizer::verify $input [dict get $design devices] csc] predictions bounds

puts "steering $steering, swing asked [format %.3f [dict get $design asked_vppd]] Vppd"
foreach {name bound} [sizer::worst_bounds $bounds] {
    puts "  [sizer::describe $bound][expr {[sizer::broken $bound] ? ", BROKEN" : ""}]"
}
puts [format "  %-8s %8s %8s %8s %8s %8s %8s" corner bw_ghz gain_db swing supply_ma xrise_ps xfall_ps]
foreach {corner prediction} $predictions {
    puts [format "  %-8s %8.3f %8.2f %8.3f %8.2f %8.1f %8.1f" $corner [dict get $prediction bandwidth_ghz] \
        [dict get $prediction gain_db] [dict get $prediction swing_vppd] [dict get $prediction supply_ma] \
        [dict get $prediction x_rise_ps] [dict get $prediction x_fall_ps]]
}
set levels [dict get $design levels]
puts [format "  R_Y %.1f ohm, R_S %.1f ohm, I_tail %.2f mA, Y %.3f-%.3f V" [dict get $levels r_y] [dict get $levels r_s] \
    [expr {1e3 * [dict get $levels i_tail]}] [dict get $levels y_low] [dict get $levels y_high]]
foreach name {M5 M7 M9 M11 M13 RX RY RS MD CN RPN} {
    puts "  $name [dict get $design devices $name]"
}
if {$out ne ""} {
    set result [dict create design $design predictions $predictions bounds $bounds attempts {}]
    sizer::write_file $out [sizer::sizing_text $input $result csc "studies/no_cy_sizer/bounds.tcl from [file tail $spec] at steering $steering, bounds not all held"]
}
