# AC response of the inner nodes from a copy of an ac run deck: X, Y, Z and the output
# relative to 100 MHz, the input at the pins and the tail difference.
# Usage: tclsh studies/no_cy_degeneration/nodes.tcl RUN_FOLDER CORE

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh studies/no_cy_degeneration/nodes.tcl RUN_FOLDER CORE"
    exit 2
}
lassign $argv folder core
set env(OMP_NUM_THREADS) 1
cd $folder
set handle [open run.sp]
set deck [read $handle]
close $handle

# The tail lines print nothing for a sizing with one tail node.
set extra {
let vx = v(xdut.x) - v(xdut.xb)
let vy = v(xdut.y) - v(xdut.yb)
let vz = v(xdut.z) - v(xdut.zb)
meas ac gx find vdb(vx) at=100e6
meas ac gy find vdb(vy) at=100e6
meas ac gz find vdb(vz) at=100e6
let rx = vdb(vx) - gx
let ry = vdb(vy) - gy
let rz = vdb(vz) - gz
meas ac fx when rx=-3 fall=1 from=100e6
meas ac fy when ry=-3 fall=1 from=100e6
meas ac fz when rz=-3 fall=1 from=100e6
meas ac px max rx from=100e6 to=20e9
meas ac at1 find rx at=1e9
meas ac at2 find rx at=2e9
meas ac at25 find rx at=2.5e9
meas ac o1 find gain_rel at=1e9
meas ac o2 find gain_rel at=2e9
meas ac o25 find gain_rel at=2.5e9
let vi = v(inp) - v(inn)
let vt = v(xdut.tail) - v(xdut.tailb)
meas ac i1 find vdb(vi) at=100e6
meas ac i25 find vdb(vi) at=2.5e9
meas ac t1 find vdb(vt) at=100e6
meas ac t25 find vdb(vt) at=2.5e9
}
if {![regsub {print bw_ghz\n} $deck "print bw_ghz\n$extra" deck]} {
    puts stderr "no print bw_ghz line in $folder/run.sp"
    exit 1
}
set handle [open nodes.sp w]
puts -nonewline $handle $deck
close $handle
catch {exec taskset -c $core ngspice -b nodes.sp < /dev/null 2>@1} text
if {![regexp -line {^gain_db\s} $text]} {
    puts stderr "ngspice printed no gain:\n$text"
    exit 1
}
puts [join [regexp -all -inline -line {^(?:gain_db|bw_ghz|g[xyz]|f[xyz]|p[xyz]|at\d+|o\d+|i\d+|t\d+)\s+=.*$} $text] \n]
