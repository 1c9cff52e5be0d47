# DC levels of the driver schematic at one corner.
# Usage: tclsh studies/no_cy_degeneration/dc.tcl HEADER NETLIST FOLDER [vcm V] [ibias A] [vdiff V]
# HEADER is the model header that signoff writes into a bench's run folder.
if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh studies/no_cy_degeneration/dc.tcl HEADER NETLIST FOLDER \[vcm V\] \[ibias A\] \[vdiff V\]"
    exit 2
}
lassign $argv header netlist folder
set settings [dict merge {vcm 1.2 ibias 50e-6 vdiff 0.25} [lrange $argv 3 end]]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        puts stderr "cannot read $path"
        exit 1
    }
}
file mkdir $folder

set nfet msky130_fd_pr__nfet_01v8
set nodes {x xb y yb z zb tail tailb nt ibias xr}
set handle [open $netlist]
if {![regexp {\stailb\s} [read $handle]]} {
    set nodes [lsearch -all -inline -not -exact $nodes tailb]
}
close $handle
set devices {m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 md mdb}

# DECK
set deck "* csc_driver dc levels\n.include \"[file normalize $header]\"\n.include \"[file normalize $netlist]\"\n"
append deck "vvdd vdd 0 {vdd}\nvvcore vcore 0 {vcore}\niref vdd ibias [dict get $settings ibias]\n"
append deck "vcm cm 0 [dict get $settings vcm]\nvdiff d 0 [dict get $settings vdiff]\n"
append deck "ep inp cm d 0 0.5\nen inn cm d 0 -0.5\n"
append deck "xdut vdd vcore 0 inp inn outp outn ibias csc_driver\nrlp outp vdd 100\nrln outn vdd 100\n"
append deck ".control\nset num_threads=1\nop\n"
append deck "echo OP vdd_ma \$&i(vvdd)\n"
foreach node $nodes {
    set vector [expr {$node eq "ibias" ? "v(ibias)" : "v(xdut.$node)"}]
    append deck "echo OP v_$node \$&$vector\n"
}
append deck "echo OP v_outn \$&v(outn)\necho OP v_outp \$&v(outp)\n"
foreach device $devices {
    foreach key {id vds vgs vdsat vth} {
        append deck "echo OP ${device}_$key \$&@m.xdut.x$device.$nfet\[$key\]\n"
    }
}
# Sweep of the differential input, the M11 side
append deck "save all @m.xdut.xm11.$nfet\[id\]\ndc vdiff -0.6 0.6 0.01\n"
append deck "let id11 = @m.xdut.xm11.$nfet\[id\]\nlet idd = 0 - i(vvdd)\n"
append deck "wrdata [file normalize [file join $folder sweep.txt]] v(outp)-v(outn) v(xdut.x) v(xdut.y) v(xdut.z) v(outn) id11 idd\n"
append deck ".endc\n.end\n"
set deck_path [file join $folder dc.sp]
set handle [open $deck_path w]
puts -nonewline $handle $deck
close $handle

# RUN
if {[catch {exec ngspice -b $deck_path 2>@1} text]} {
    if {![regexp {OP } $text]} {
        puts stderr "ngspice failed:\n$text"
        exit 1
    }
}
if {[regexp -nocase -line {^.*error.*$} $text line]} {
    puts stderr "ngspice: $line"
    exit 1
}
set op {}
foreach {- name value} [regexp -all -inline -line {^OP (\S+) (\S+)$} $text] {
    dict set op $name $value
}
if {[dict size $op] != 3 + [llength $nodes] + 5 * [llength $devices]} {
    puts stderr "ngspice printed [dict size $op] operating-point values:\n$text"
    exit 1
}

# REPORT
puts [format "vcm %s ibias %s vdiff %s: supply %.2f mA" [dict get $settings vcm] [dict get $settings ibias] \
    [dict get $settings vdiff] [expr {-[dict get $op vdd_ma] * 1e3}]]
puts [join [lmap node [concat $nodes outn outp] {format "%s %.3f" $node [dict get $op v_$node]}] ", "]
foreach device $devices {
    puts [format "  %-4s id %7.3f mA  vgs %.3f  vds %.3f  vdsat %.3f  vth %.3f  vds-vdsat %+.3f" $device \
        [expr {[dict get $op ${device}_id] * 1e3}] [dict get $op ${device}_vgs] [dict get $op ${device}_vds] \
        [dict get $op ${device}_vdsat] [dict get $op ${device}_vth] \
        [expr {[dict get $op ${device}_vds] - [dict get $op ${device}_vdsat]}]]
}

# Monotonic differential output and the least Z over the sweep
set handle [open [file join $folder sweep.txt]]
set rows [lmap line [split [string trim [read $handle]] \n] {regexp -all -inline {\S+} $line}]
close $handle
set previous -Inf
set folds {}
set zmin Inf
set zfar Inf
foreach row $rows {
    lassign $row vin out - x - y - z - outn - id11 - idd
    if {abs($vin) > 0.5 + 1e-9} {
        continue
    }
    if {$out < $previous - 1e-4} {
        lappend folds [format %+.2f $vin]
    }
    set zfar [expr {min($zfar, $z)}]
    set previous $out
    if {abs($vin) <= 0.25 + 1e-9 && $z < $zmin} {
        set zmin $z
        set at $vin
    }
}
puts [format "sweep: least Z %.3f V within +-0.25 V (at %+.2f V), %.3f V within +-0.5 V, output folds back at %s" $zmin $at $zfar \
    [expr {[llength $folds] ? [join [lrange $folds 0 3] ,] : "no input"}]]
