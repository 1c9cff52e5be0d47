# Edge timing of the inner nodes in a prbs run folder.
# Usage: tclsh studies/no_cy_sizer/edges.tcl RUN_FOLDER
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches measure.tcl]
source [file join $root benches stimulus.tcl]
source [file join $root benches prbs.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh studies/no_cy_sizer/edges.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set stimulus [prbs::read_stimulus $folder]
set period [dict get $stimulus period]
set edge [dict get $stimulus edge]
set first_edge [dict get $stimulus first_edge]
set lead [dict get $stimulus lead]
set length [dict get $stimulus length]
set bits [dict get $stimulus bits]

set nets {x xb y yb z zb}
set keep [list v(outn) v(outp) {*}[lmap net $nets {string cat v(xdut. $net )}]]
set waves [measure::read_waves [prbs::wave_file $folder] {} $keep]
set times [measure::series $waves time]
foreach name $keep {
    set wave([string map {v(xdut. "" v( "" ) ""} $name]) [measure::series $waves $name]
}

# 10-90 and 50 % times of one node from t0 to t1, levels taken at both ends
proc node_edge {times values t0 t1} {
    set v0 [measure::value_at $times $values $t0]
    set v1 [measure::value_at $times $values $t1]
    set result {}
    foreach fraction {0.1 0.5 0.9} {
        set level [expr {$v0 + $fraction * ($v1 - $v0)}]
        set t [measure::crossing $times $values $level $t0 $t1]
        if {$t eq ""} {
            return ""
        }
        lappend result [expr {($t - $t0) * 1e12}]
    }
    lappend result $v0 $v1
    return $result
}

proc mean {values} {
    if {![llength $values]} {
        return NaN
    }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# EDGES WITH TWO SETTLED BITS ON EACH SIDE
set nodes {x xb y yb z zb outn outp}
set groups {}
for {set k [expr {$lead + 2}]} {$k < $lead + $length - 1} {incr k} {
    set b [lindex $bits $k]
    if {[lindex $bits $k-1] == $b || [lindex $bits $k-2] != [lindex $bits $k-1] || [lindex $bits $k+1] != $b} {
        continue
    }
    set t0 [expr {$first_edge + $k * $period - $edge / 2.0}]
    set t1 [expr {$t0 + 2 * $period}]
    foreach node $nodes {
        set found [node_edge $times $wave($node) $t0 $t1]
        if {$found eq ""} {
            continue
        }
        lassign $found t10 t50 t90
        dict lappend groups $b,$node,t1090 [expr {$t90 - $t10}]
        dict lappend groups $b,$node,t50 $t50
    }
    # Largest drain to source of M13 and M14 within the bit
    set peak13 -Inf
    set peak14 -Inf
    set peak11 -Inf
    set peak12 -Inf
    set top_y -Inf
    set top_yb -Inf
    set i [measure::locate $times $t0]
    set j [measure::locate $times [expr {$t0 + $period}]]
    for {} {$i <= $j} {incr i} {
        set peak13 [expr {max($peak13, [lindex $wave(outn) $i] - [lindex $wave(z) $i])}]
        set peak14 [expr {max($peak14, [lindex $wave(outp) $i] - [lindex $wave(zb) $i])}]
        set peak11 [expr {max($peak11, [lindex $wave(z) $i])}]
        set peak12 [expr {max($peak12, [lindex $wave(zb) $i])}]
        set top_y [expr {max($top_y, [lindex $wave(y) $i])}]
        set top_yb [expr {max($top_yb, [lindex $wave(yb) $i])}]
    }
    dict lappend groups $b,vds13 $peak13
    dict lappend groups $b,vds14 $peak14
    dict lappend groups $b,vds11 $peak11
    dict lappend groups $b,vds12 $peak12

    # overshoot of the Y node that rises, over its level two bits later
    set rising [expr {$b ? "yb" : "y"}]
    set top [expr {$b ? $top_yb : $top_y}]
    dict lappend groups overshoot [expr {$top - [measure::value_at $times $wave($rising) $t1]}]
}

# REPORT
# Bit 1 drives X up and X' down, so OUTN falls and OUTP rises.
foreach b {1 0} label {{bit 1 (X up, X' down, OUTN falls)} {bit 0 (X down, X' up, OUTN rises)}} {
    puts $label
    foreach node $nodes {
        puts [format "  %-5s t50 %6.1f ps  t10-90 %6.1f ps" $node \
            [mean [dict get $groups $b,$node,t50]] [mean [dict get $groups $b,$node,t1090]]]
    }
    puts [format "  peak VDS13 %.3f V  VDS14 %.3f V over %d edges" [tcl::mathfunc::max {*}[dict get $groups $b,vds13]] \
        [tcl::mathfunc::max {*}[dict get $groups $b,vds14]] [llength [dict get $groups $b,vds13]]]
    puts [format "  peak Z %.3f V  Z' %.3f V" [tcl::mathfunc::max {*}[dict get $groups $b,vds11]] \
        [tcl::mathfunc::max {*}[dict get $groups $b,vds12]]]
}
puts [format "Y overshoot over its settled level, largest %.3f V" [tcl::mathfunc::max {*}[dict get $groups overshoot]]]
set rise [mean [concat [dict get $groups 1,x,t1090] [dict get $groups 0,xb,t1090]]]
set fall [mean [concat [dict get $groups 0,x,t1090] [dict get $groups 1,xb,t1090]]]
puts [format "X rise %.1f ps, fall %.1f ps, ratio %.2f" $rise $fall [expr {$rise / $fall}]]
puts [format "Y minus OUTN 50%% time: OUTN falling %.1f ps, OUTN rising %.1f ps" \
    [expr {[mean [dict get $groups 1,y,t50]] - [mean [dict get $groups 1,outn,t50]]}] \
    [expr {[mean [dict get $groups 0,y,t50]] - [mean [dict get $groups 0,outn,t50]]}]]
