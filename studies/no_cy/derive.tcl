# Writes a variant sizes file: the base file with some device fields replaced.
# Usage: tclsh studies/no_cy/derive.tcl BASE OUT DEVICE KEY VALUE ...
if {[llength $argv] < 5 || ([llength $argv] - 2) % 3} {
    puts stderr "usage: tclsh studies/no_cy/derive.tcl BASE OUT DEVICE KEY VALUE ..."
    exit 2
}
set changes [lassign $argv base out]
set handle [open $base]
set lines [split [read $handle] \n]
close $handle
foreach {device key value} $changes {
    set found 0
    set lines [lmap line $lines {
        if {[regexp "^(\\s+)$device\\s+\\{(.*)\\}\\s*\$" $line -> indent fields]} {
            if {![dict exists $fields $key]} {
                puts stderr "$device has no field $key"
                exit 1
            }
            dict set fields $key $value
            set found 1
            set line [format "%s%-3s {%s}" $indent $device $fields]
        }
        set line
    }]
    if {!$found} {
        puts stderr "$base has no device $device"
        exit 1
    }
}
set handle [open $out w]
puts -nonewline $handle [join $lines \n]
close $handle
