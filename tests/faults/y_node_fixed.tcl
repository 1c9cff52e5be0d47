#!/usr/bin/env tclsh
# Usage: tclsh tests/faults/y_node_fixed.tcl ?sizes/csc_driver.tcl? ?tests/faults/y_node_fixed.patch?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer devices.tcl]

namespace eval fixed_gate {
    variable capacitors 24
    variable capacitor_side 38
    variable divider_width 2.85
    variable bottom_segments 2
    variable bottom_length 12.0
}

proc fixed_gate::read_text {path} {
    if {![file readable $path]} {
        error "no sizing file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The level and its corner from the sizing file's predictions.
proc fixed_gate::level {text path} {
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} {
            error "$path: $message"
        }
        if {![$child eval {info exists predicted}]} {
            error "$path has no predictions; the sizer writes them"
        }
        set rule [$child eval {dict get $predicted fixed_gate}]
    } finally {
        interp delete $child
    }
    foreach key {level corner} {
        if {![dict exists $rule $key]} {
            error "$path: the fixed-gate rule has no $key"
        }
    }
    if {![string is double -strict [dict get $rule level]] || [dict get $rule level] <= 0 || [dict get $rule level] >= 3.3} {
        error "$path: the fixed-gate level '[dict get $rule level]' is not a level between the rails"
    }
    return $rule
}

# Top segment length of a divider that gives the level at tt; both halves
# are the same width, so the ratio moves little over the corners.
proc fixed_gate::top_length {level vdd} {
    variable divider_width
    variable bottom_segments
    variable bottom_length
    lassign [dict get [device::passives tt] res_high_po [format %g $divider_width]] sheet ends
    set bottom [expr {$bottom_segments * ($sheet * $bottom_length / $divider_width + $ends)}]
    set top [expr {$bottom * ($vdd - $level) / $level}]
    return [expr {($top - $ends) * $divider_width / $sheet}]
}

proc fixed_gate::divider_level {corner top_length vdd} {
    variable divider_width
    variable bottom_segments
    variable bottom_length
    lassign [dict get [device::passives $corner] res_high_po [format %g $divider_width]] sheet ends
    set bottom [expr {$bottom_segments * ($sheet * $bottom_length / $divider_width + $ends)}]
    set top [expr {$sheet * $top_length / $divider_width + $ends}]
    return [expr {$vdd * $bottom / ($top + $bottom)}]
}

proc fixed_gate::patched {text top_length} {
    variable capacitors
    variable capacitor_side
    variable divider_width
    variable bottom_segments
    variable bottom_length
    set count 0
    foreach {device gate fixed} {M13 y yfix M14 yb yfixb} {
        set pattern "^(\\s+$device \[\{\]\[^\\n\]*) gate $gate (\[^\\n\]*)\$"
        if {![regsub -line $pattern $text "\\1 gate $fixed \\2" text]} {
            error "the sizing file has no line for $device with its gate at $gate"
        }
    }
    set added {}
    foreach {suffix node} {"" yfix B yfixb} {
        lappend added "        RFT$suffix {kind res_high_po plus vdd minus $node body vss width $divider_width length [format %.2f $top_length] segments 1 arrangement series}"
        lappend added "        RFB$suffix {kind res_high_po plus $node minus vss body vss width $divider_width length [format %g $bottom_length] segments $bottom_segments arrangement series}"
    }
    foreach {prefix node} {CF yfix CFB yfixb} {
        for {set k 1} {$k <= $capacitors} {incr k} {
            lappend added "        $prefix$k {kind cap_mim top $node bottom vss width $capacitor_side length $capacitor_side}"
        }
    }
    if {![regsub -line {^(\s+RPP \{[^\n]*)$} $text "\\1\n[join $added \n]" text]} {
        error "the sizing file has no RPP line to add the fixed gate after"
    }
    return $text
}

proc fixed_gate::write_patch {sizes_path patch_path} {
    global root
    set text [read_text $sizes_path]
    set rule [level $text $sizes_path]
    set level [dict get $rule level]
    set vdd 3.3
    set top [top_length $level $vdd]
    set spread {}
    foreach name [lsort [lmap path [glob -nocomplain -directory $device::folder passives_*.tsv] {
            regsub {^passives_(.*)\.tsv$} [file tail $path] {\1}}]] {
        lappend spread [divider_level $name $top $vdd]
    }
    if {![llength $spread]} {
        error "no passive tables under $device::folder; make gmid writes them"
    }
    set low [tcl::mathfunc::min {*}$spread]
    set high [tcl::mathfunc::max {*}$spread]

    set work [file join $root build faults]
    file mkdir $work
    set original [file join $work sizes_original.tcl]
    set changed [file join $work sizes_fixed.tcl]
    foreach {path content} [list $original $text $changed [patched $text $top]] {
        set handle [open $path w]
        puts -nonewline $handle $content
        close $handle
    }
    set relative sizes/[file tail $sizes_path]
    catch {exec diff -u --label a/$relative --label b/$relative $original $changed} diff
    if {![string match "--- a/*" $diff]} {
        error "diff gave no patch: [string range $diff 0 200]"
    }
    set header [list "Deliberate test bug: y_node_fixed." \
        "Holds the gates of M13 and M14 at a fixed [format %.3f $level] V in place of the CSC nodes Y and Y'." \
        "The level is the fixed-gate rule of the sizing file, Y = OUT_min + VGS13(I_max) - VDSAT13," \
        "at its lowest corner, [dict get $rule corner]. Each gate has its own res_high_po divider of VDD" \
        "(RFT over RFB, RFTB over RFBB), which gives [format %.3f $low] V to [format %.3f $high] V over the" \
        "corners, and $fixed_gate::capacitors MIM capacitors of $fixed_gate::capacitor_side x $fixed_gate::capacitor_side um to VSS (CF1 to CF$fixed_gate::capacitors, CFB1 to CFB$fixed_gate::capacitors)." \
        "Generated by tclsh tests/faults/y_node_fixed.tcl from $relative." ""]
    set handle [open $patch_path.part w]
    puts -nonewline $handle "[join $header \n]\n$diff\n"
    close $handle
    file rename -force $patch_path.part $patch_path
    return [list $level $low $high]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sizes [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root sizes csc_driver.tcl]}]
    set patch [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root tests faults y_node_fixed.patch]}]
    if {[catch {fixed_gate::write_patch $sizes $patch} result]} {
        puts stderr "y_node_fixed patch not written: $result"
        exit 1
    }
    lassign $result level low high
    puts [format "y_node_fixed at %.3f V (divider %.3f V to %.3f V over the corners)" $level $low $high]
}
