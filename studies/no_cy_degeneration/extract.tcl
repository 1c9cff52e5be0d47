# Extracted runs of one sizing variant: the variant becomes sizes/csc_driver.tcl,
# then make netlists layout, then each bench without --schematic.
# Usage: tclsh studies/no_cy_degeneration/extract.tcl VARIANT CORE BENCH:CORNER...
# The runs go to build/x/VARIANT. The worktree's sizing file is left as the
# variant, so the layout in build/layout is the variant's.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh studies/no_cy_degeneration/extract.tcl VARIANT CORE BENCH:CORNER..."
    exit 2
}
set items [lassign $argv variant core]
set sizes [file join $here variants $variant.tcl]
if {![file readable $sizes]} {
    puts stderr "no variant $sizes"
    exit 1
}
cd $root
file copy -force $sizes sizes/csc_driver.tcl
file mtime sizes/csc_driver.tcl [clock seconds]
if {[catch {exec taskset -c $core make netlists layout 2>@1} text]} {
    puts "$variant: make netlists layout failed\n$text"
    exit 1
}
if {![regexp {Generating output for cell csc_driver} $text]} {
    puts "$variant: no GDS written\n$text"
    exit 1
}
foreach item $items {
    lassign [split $item :] bench corner
    set out [file join build x $variant ${bench}_$corner]
    file delete -force $out
    catch {exec taskset -c $core signoff sim signoff/csc_driver.toml $bench --corner $corner --out $out 2>@1} text
    set line [lindex [split $text \n] 0]
    if {![string match "$bench $corner: *" $line]} {
        puts "$variant $bench $corner failed:\n$text"
        continue
    }
    regsub {input_diff=[^,]*, f3db=[^,]*, } $line {} line
    puts "$variant x $line"
    if {$bench eq "prbs"} {
        set handle [open [file join $out spec prbs $corner command.log]]
        set notes [regexp -all -inline -line {vpair_max set by .*$} [read $handle]]
        close $handle
        puts "  [lindex $notes 0]"
    }
}
