# Schematic prbs runs of one sizing variant, one corner after another on one core.
# Usage: tclsh studies/no_cy/run.tcl VARIANT CORE CORNER...
# VARIANT names studies/no_cy/variants/VARIANT.tcl, a whole sizes file. The
# runs go to build/v/VARIANT, a copy of the project's bench files, because
# signoff takes the schematic from cells/ of the folder it runs in.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh studies/no_cy/run.tcl VARIANT CORE CORNER..."
    exit 2
}
set corners [lassign $argv variant core]
set sizes [file join $here variants $variant.tcl]
if {![file readable $sizes]} {
    puts stderr "no variant $sizes"
    exit 1
}
set work [file join $root build v $variant]
file mkdir $work
foreach name {signoff benches sizer Makefile} {
    file delete -force [file join $work $name]
    file copy [file join $root $name] [file join $work $name]
}
file mkdir [file join $work cells] [file join $work sizes]
file copy -force $sizes [file join $work sizes csc_driver.tcl]
exec tclsh [file join $root sizer netlist.tcl] [file join $work sizes csc_driver.tcl] [file join $work cells csc_driver.spice]

cd $work
foreach corner $corners {
    set out [file join runs $corner]
    file delete -force $out
    # signoff exits non-zero when a row is missed, so the bench's own line decides.
    catch {exec taskset -c $core signoff sim signoff/csc_driver.toml prbs --corner $corner --schematic --out $out 2>@1} text
    set folder [file join $out spec prbs $corner]
    set summary [lindex [split $text \n] 0]
    if {![string match "prbs *" $summary] || ![file readable [file join $folder command.log]]} {
        puts "$variant $corner: bench failed\n$text"
        continue
    }
    set handle [open [file join $folder command.log]]
    set notes [regexp -all -inline -line {vpair_max set by .*$} [read $handle]]
    close $handle
    set edges [exec tclsh [file join $here edges.tcl] $folder]
    set header [file join $folder header.spice]
    set dc [exec taskset -c $core tclsh [file join $here dc.tcl] $header cells/csc_driver.spice [file join build dc $corner]]
    set handle [open [file join $work $corner.txt] w]
    puts $handle "$summary\n[join $notes \n]\n$edges\n$dc"
    close $handle
    puts "$variant $corner: $summary"
    puts "  [lindex $notes 0]"
    puts "  [join [lrange [split $edges \n] end-1 end] "\n  "]"
    puts "  [join [lmap line [split $dc \n] {expr {[regexp {^vcm|^sweep|^  m5 } $line] ? $line : [continue]}}] "\n  "]"
}
