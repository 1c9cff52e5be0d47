# Wiring parasitics of an extracted netlist: element counts, C per net and
# per net pair, the net being the name before the first "__".
# Usage: tclsh studies/no_cy_layout/parasitics.tcl NETLIST [PAIRS]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh studies/no_cy_layout/parasitics.tcl NETLIST \[PAIRS\]"
    exit 2
}
lassign $argv path shown
if {$shown eq ""} {
    set shown 16
}
set handle [open $path]
set text [read $handle]
close $handle

set resistors 0
set capacitors 0
set pairs [dict create]
set nets [dict create]
foreach line [split $text \n] {
    if {[string match Rw* $line]} {
        incr resistors
        continue
    }
    if {![string match Cw* $line]} {
        continue
    }
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
        puts stderr "unread capacitor line: $line"
        exit 1
    }
    incr capacitors
    lassign $line - a b value
    set a [lindex [split [string map {__ \x01} $a] \x01] 0]
    set b [lindex [split [string map {__ \x01} $b] \x01] 0]
    set ff [expr {$value * 1e15}]
    set key [lsort [list $a $b]]
    dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $ff}]
    foreach net [lsort -unique [list $a $b]] {
        dict set nets $net [expr {([dict exists $nets $net] ? [dict get $nets $net] : 0.0) + $ff}]
    }
}
if {$resistors == 0 || $capacitors == 0} {
    puts stderr "$path holds no wiring elements"
    exit 1
}

puts "resistors $resistors capacitors $capacitors"
set line "net C (fF):"
foreach net {x xb z zb outp outn y yb tail} {
    if {[dict exists $nets $net]} {
        append line [format " %s %.0f" $net [dict get $nets $net]]
    }
}
puts $line
set list {}
dict for {key ff} $pairs {
    lappend list [list $key $ff]
}
foreach item [lrange [lsort -real -decreasing -index 1 $list] 0 [expr {$shown - 1}]] {
    lassign $item key ff
    puts [format "  %-12s %6.1f" [join $key -] $ff]
}
