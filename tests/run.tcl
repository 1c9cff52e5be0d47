set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {![llength $files]} {
    puts "no test files in $here"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    set name [file tail $file]
    set status 0
    try {
        set output [exec tclsh $file 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    puts $output
    set counts [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
    if {[llength $counts] != 3} {
        puts "$name: no single line of counts; counted as failed"
        incr failed
        continue
    }
    lassign $counts -> file_passed file_failed
    incr passed $file_passed
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "$name: exited with $status after no failed test; counted as failed"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
