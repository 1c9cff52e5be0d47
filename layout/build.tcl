proc build_layout {root} {
    source [file join $root sizer sizes.tcl]
    if {[catch {sizes::read_file [file join $root sizes csc_driver.tcl]} sizes]} {
        return -code error -errorcode {LAYOUT INPUT} $sizes
    }
    if {[tech name] ne "sky130A"} {
        return -code error -errorcode {LAYOUT INPUT} \
            "Magic runs with the technology '[tech name]', not sky130A; check PDK_ROOT and the rc file"
    }
    foreach part {via_stack finger guard_ring resistor capacitor tile csc_driver install} {
        source [file join $root layout $part.tcl]
    }
    set cell [dict get $sizes cell]
    set out [file join $root build layout]
    set staging [file join $out new]
    file delete -force $staging
    file mkdir $staging

    try {
        drc off
        undo disable
        load $cell -silent
        layout::csc_driver $sizes
        gds write [file join $staging $cell.gds]
        save [file join $staging $cell]
        layout::install $staging $out $cell
    } on error {message options} {
        file delete -force $staging
        return -options $options $message
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {build_layout $root} message options]} {
    puts stderr "layout build failed: $message"
    if {[dict get $options -errorcode] ne {LAYOUT INPUT}} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
