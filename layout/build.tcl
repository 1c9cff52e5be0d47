proc build_layout {root cell} {
    source [file join $root sizer sizes.tcl]
    if {[catch {sizes::read_file [file join $root sizes $cell.tcl]} sizes]} {
        return -code error -errorcode {LAYOUT INPUT} $sizes
    }
    if {[tech name] ne "sky130A"} {
        return -code error -errorcode {LAYOUT INPUT} \
            "Magic runs with the technology '[tech name]', not sky130A; check PDK_ROOT and the rc file"
    }
    foreach part {via_stack finger guard_ring resistor capacitor tile matched csc_driver fc_ota install} {
        source [file join $root layout $part.tcl]
    }
    if {[dict get $sizes cell] ne $cell} {
        return -code error -errorcode {LAYOUT INPUT} \
            "sizes/$cell.tcl sizes the cell '[dict get $sizes cell]', not $cell"
    }
    if {[namespace which layout::$cell] eq ""} {
        return -code error -errorcode {LAYOUT INPUT} "no layout procedure for the cell $cell"
    }
    set others {}
    foreach path [glob -nocomplain -directory [file join $root sizes] *.tcl] {
        lappend others [file rootname [file tail $path]]
    }
    set out [file join $root build layout]
    set staging [file join $out new.$cell]
    file delete -force $staging
    file mkdir $staging

    try {
        drc off
        undo disable
        load $cell -silent
        layout::$cell $sizes
        gds write [file join $staging $cell.gds]
        save [file join $staging $cell]
        layout::install $staging $out $cell $others
    } on error {message options} {
        file delete -force $staging
        return -options $options $message
    }
}

# The cell comes from the environment, because Magic takes its own
# command-line arguments as files to load.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(LAYOUT_CELL)] || $env(LAYOUT_CELL) eq ""} {
    puts stderr "layout build failed: LAYOUT_CELL names no cell"
    exit 1
}
if {[catch {build_layout $root $env(LAYOUT_CELL)} message options]} {
    puts stderr "layout build failed: $message"
    if {[dict get $options -errorcode] ne {LAYOUT INPUT}} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
