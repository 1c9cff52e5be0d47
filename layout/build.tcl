proc build_layout {root} {
    foreach part {via_stack finger guard_ring resistor capacitor tile csc_driver} {
        source [file join $root layout $part.tcl]
    }
    source [file join $root sizes csc_driver.tcl]
    set cell [dict get $sizes cell]
    set out [file join $root build layout]
    file mkdir $out
    foreach old [glob -nocomplain -directory $out *.mag *.gds] {
        file delete $old
    }

    drc off
    undo disable
    load $cell -silent
    layout::csc_driver $sizes
    gds write [file join $out $cell.gds]
    if {![file exists [file join $out $cell.gds]]} {
        error "no GDS written"
    }
    save [file join $out $cell]
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {build_layout $root} message]} {
    puts stderr "layout build failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
