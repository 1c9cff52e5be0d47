# Reruns an extracted ac run with the wiring resistors of some nets set to
# 1 mohm, to see what their resistance costs. Nets are matched by the name
# before the first "__" of both ends.
# Usage: tclsh studies/no_cy_layout/short.tcl RUN OUT CORE NET...
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh studies/no_cy_layout/short.tcl RUN OUT CORE NET..."
    exit 2
}
set nets [lassign $argv run out core]
file delete -force $out
file mkdir $out
foreach name {run.sp cells.spice} {
    if {![file readable [file join $run $name]]} {
        puts stderr "no $name in $run"
        exit 1
    }
}
file copy [file join $run run.sp] $out
set handle [open [file join $run cells.spice]]
set text [read $handle]
close $handle
set lines {}
set count 0
foreach line [split $text \n] {
    if {[string match Rw* $line]} {
        lassign $line name a b
        set a [lindex [split [string map {__ \x01} $a] \x01] 0]
        set b [lindex [split [string map {__ \x01} $b] \x01] 0]
        if {$a in $nets && $b in $nets} {
            set line "$name [lindex $line 1] [lindex $line 2] 1e-3"
            incr count
        }
    }
    lappend lines $line
}
set handle [open [file join $out cells.spice] w]
puts $handle [join $lines \n]
close $handle
cd $out
catch {exec taskset -c $core ngspice -b run.sp 2>@1} log
if {![regexp {gain_db\s*=\s*([0-9.eE+-]+)} $log - gain] ||
    ![regexp {bw_ghz\s*=\s*([0-9.eE+-]+)} $log - bandwidth]} {
    puts "$nets: no result\n[string range $log end-800 end]"
    exit 1
}
puts [format "%s: %d resistors shorted, gain %.3f dB, bandwidth %.4f GHz" [join $nets ,] $count $gain $bandwidth]
