namespace eval layout {
    variable gds_records {header 0x00 strname 0x06 endlib 0x04}
}

# Names of the structures in a GDS stream, which must run from its HEADER
# record to its ENDLIB record without a cut.
proc layout::gds_structures {path} {
    variable gds_records
    if {![file isfile $path]} {
        error "no GDS at $path"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size [string length $data]
    if {$size == 0} {
        error "$path is empty"
    }

    set names {}
    set offset 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$offset == 0 && $type != [dict get $gds_records header]} {
            error "$path does not begin with a GDS HEADER record"
        }
        if {$length < 4 || $offset + $length > $size} {
            error "$path: the GDS record at byte $offset is cut short"
        }
        if {$type == [dict get $gds_records strname]} {
            lappend names [string trimright [string range $data $offset+4 [expr {$offset + $length - 1}]] \0]
        }
        if {$type == [dict get $gds_records endlib]} {
            return $names
        }
        incr offset $length
    }
    error "$path ends without a GDS ENDLIB record"
}

# The new GDS and .mag views replace the old ones only after the GDS has
# been read back and holds the cell. The GDS goes last because make judges
# the build by it. Stale views are removed, except those named after one
# of the other cells, which have their own builds.
proc layout::install {staging out cell {others {}}} {
    set gds [file join $staging $cell.gds]
    set names [gds_structures $gds]
    if {$cell ni $names} {
        error "$gds holds no cell $cell; its cells are {$names}"
    }
    set views [glob -nocomplain -directory $staging *.mag]
    if {[file join $staging $cell.mag] ni $views || [file size [file join $staging $cell.mag]] == 0} {
        error "no .mag view of $cell in $staging"
    }

    set kept [list $cell.gds {*}[lmap view $views {file tail $view}]]
    foreach old [glob -nocomplain -directory $out *.mag *.gds] {
        set name [file rootname [file tail $old]]
        if {[file tail $old] ni $kept && ($name eq $cell || $name ni $others)} {
            file delete $old
        }
    }
    foreach view $views {
        file rename -force $view [file join $out [file tail $view]]
    }
    file rename -force $gds [file join $out $cell.gds]
    file delete -force $staging
}
