set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

# A planted fault whose context has drifted is refused by signoff's patch
# step, so every patch is tried on the tree as committed.
proc applies {patch} {
    try {
        exec patch -p1 --dry-run -s -d $::root -i $patch
    } trap CHILDSTATUS {output} {
        error "$patch does not apply: [string trim $output]"
    }
    return applies
}

set patches [lsort [glob -nocomplain -directory [file join $root tests faults] *.patch]]
check patches_found {expr {[llength $patches] >= 4}} 1
foreach patch $patches {
    check [file rootname [file tail $patch]] {applies $patch} applies
}

# STALE AND MISSING
check_error stale_context {applies [case stale_fault.patch]} {does not apply}
check_error missing_patch {applies [case no_such_fault.patch]} {does not apply}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
