# Schematic prbs and ac runs of one sizes file, one corner after another on one core.
# Usage: tclsh studies/no_cy_sizer/screen.tcl NAME SIZES_FILE CORE CORNER...
# The runs go to build/v/NAME, a copy of the bench files, because signoff
# takes the schematic from cells/ of the folder it runs in.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh studies/no_cy_sizer/screen.tcl NAME SIZES_FILE CORE CORNER..."
    exit 2
}
set corners [lassign $argv name sizes core]
if {![file readable $sizes]} {
    puts stderr "no sizes file $sizes"
    exit 1
}
set work [file join $root build v $name]
file mkdir $work
foreach folder {signoff benches sizer Makefile} {
    file delete -force [file join $work $folder]
    file copy [file join $root $folder] [file join $work $folder]
}
file mkdir [file join $work cells] [file join $work sizes]
file copy -force $sizes [file join $work sizes csc_driver.tcl]
exec tclsh [file join $root sizer netlist.tcl] [file join $work sizes csc_driver.tcl] [file join $work cells csc_driver.spice]

cd $work
set report [open [file join $work report.txt] a]
foreach corner $corners {
    # signoff exits non-zero when a row is missed, so the bench's own line decides
    set out [file join runs ac $corner]
    file delete -force $out
    catch {exec taskset -c $core signoff sim signoff/csc_driver.toml ac --corner $corner --schematic --out $out 2>@1} text
    set line "$name $corner ac: [lindex [split $text \n] 0]"
    puts $line
    puts $report $line

    set out [file join runs prbs $corner]
    file delete -force $out
    catch {exec taskset -c $core signoff sim signoff/csc_driver.toml prbs --corner $corner --schematic --out $out 2>@1} text
    set folder [file join $out spec prbs $corner]
    set summary [lindex [split $text \n] 0]
    if {![string match "prbs *" $summary] || ![file readable [file join $folder command.log]]} {
        set line "$name $corner prbs: bench failed: [join [lrange [split $text \n] 0 5] { / }]"
        puts $line
        puts $report $line
        continue
    }
    set handle [open [file join $folder command.log]]
    set notes [regexp -all -inline -line {vpair_max set by .*$} [read $handle]]
    close $handle
    set edges [exec tclsh [file join $here edges.tcl] $folder]
    set line "$name $corner $summary\n  [lindex $notes 0]\n  [join [lmap text [split $edges \n] {expr {[regexp {peak|overshoot|X rise|Y minus|outn} $text] ? [string trim $text] : [continue]}}] "\n  "]"
    puts $line
    puts $report $line
    set handle [open [file join $work $corner.edges.txt] w]
    puts $handle $edges
    close $handle
}
close $report
