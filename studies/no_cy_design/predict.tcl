# Sizer predictions of gain, bandwidth and supply for a sizing file, with the
# method of a specification file.
# Usage: tclsh studies/no_cy_design/predict.tcl SPEC SIZES CORNER...
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root sizer csc_driver.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh studies/no_cy_design/predict.tcl SPEC SIZES CORNER..."
    exit 2
}
set corners [lassign $argv spec path]
device::use_folder [file join $root build gmid]
set input [sizer::load_corners [sizer::read_specification $spec]]
set devices [dict get [sizes::read_file $path] devices]

puts [format "%-8s %8s %8s %8s %8s" corner bw_ghz gain_db swing supply_ma]
foreach corner $corners {
    if {$corner ni [dict get $input corner_names]} {
        puts stderr "no corner $corner in the specification"
        exit 1
    }
    set prediction [sizer::predict $input $devices $corner]
    puts [format "%-8s %8.3f %8.2f %8.3f %8.2f" $corner [dict get $prediction bandwidth_ghz] \
        [dict get $prediction gain_db] [dict get $prediction swing_vppd] [dict get $prediction supply_ma]]
}
