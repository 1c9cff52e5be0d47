# Reruns an extracted ac run with the wiring resistors of some nets set to
# 1 mohm, to see what their resistance costs. Nets are matched by the name
# before the first "__" of both ends. With -wiring only resistors that touch
# no device pin are shorted, with -pins only those that touch a drain or
# source pin, with -body only those that touch a body pin.
# Usage: tclsh studies/no_cy_layout/short.tcl ?-wiring|-pins|-body? RUN OUT CORE NET...
set part all
if {[lindex $argv 0] in {-wiring -pins -body}} {
    set part [string range [lindex $argv 0] 1 end]
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh studies/no_cy_layout/short.tcl ?-wiring|-pins|-body? RUN OUT CORE NET..."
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

# device pins of every X line: drain, gate, source, body
set pins [dict create]
foreach line [split $text \n] {
    if {[string match X* $line] && [llength $line] > 5} {
        lassign $line - drain gate source body
        dict set pins $body body
        foreach node [list $drain $source] {
            dict set pins $node pins
        }
    }
}
if {$part ne "all" && [dict size $pins] == 0} {
    puts stderr "no device lines in [file join $run cells.spice]"
    exit 1
}

set lines {}
set count 0
foreach line [split $text \n] {
    if {[string match Rw* $line]} {
        lassign $line name a b
        set touches wiring
        foreach node [list $a $b] {
            if {[dict exists $pins $node]} {
                set touches [dict get $pins $node]
            }
        }
        set net_a [lindex [split [string map {__ \x01} $a] \x01] 0]
        set net_b [lindex [split [string map {__ \x01} $b] \x01] 0]
        if {$net_a in $nets && $net_b in $nets &&
            ($part eq "all" || $part eq $touches)} {
            set line "$name $a $b 1e-3"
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
puts [format "%s (%s): %d resistors shorted, gain %.3f dB, bandwidth %.4f GHz" [join $nets ,] $part $count $gain $bandwidth]
