#!/usr/bin/env tclsh
# Usage: tclsh studies/fc_ota_loops/broken_loop.tcl RUN_FOLDER
# RUN_FOLDER is a loops run of signoff sim at one corner (header.spice and
# cells.spice in it); the deck and its table are written there too.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches bench.tcl]
source [file join $root benches loopgain.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh studies/fc_ota_loops/broken_loop.tcl RUN_FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
foreach name {header.spice cells.spice} {
    if {![file isfile [file join $folder $name]]} {
        puts stderr "$folder has no $name"
        exit 1
    }
}

# The differential loop is broken at the OTA's gates, which carry no DC
# current: 1 GH inductors keep the operating point, 1 GF capacitors drive the
# gates from the source. A second OTA on the network's side gives the
# network the load of the gates that the break removed.
set deck [join [list "* fc_ota differential loop broken at the inputs" \
    ".include \"[file join $folder header.spice]\"" ".include \"[file join $folder cells.spice]\"" \
    "Vvcore vcore 0 {vcore}" "Vvcm vcm 0 0.9" "Vcmi cmi 0 1.2" \
    "Iref vcore ibias 10u" "Xdut vcore 0 gp gn op on vcm ibias op on fc_ota" \
    "XRp cmi np 0 sky130_fd_pr__res_high_po_0p35 l=99.5" "XRn cmi nn 0 sky130_fd_pr__res_high_po_0p35 l=99.5" \
    "XCp np on sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85" "XCn nn op sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85" \
    "Cgp op 0 50f" "Cgn on 0 50f" \
    "Lp np gp 1e9" "Ln nn gn 1e9" \
    "Vsp sp 0 dc 0 ac 0.5" "Vsn sn 0 dc 0 ac -0.5" "Cbp sp gp 1e9" "Cbn sn gn 1e9" \
    "Iload vcore ibias_load 10u" "Xload vcore 0 np nn lp ln vcm ibias_load lp ln fc_ota" \
    "Clp lp 0 50f" "Cln ln 0 50f" \
    ".ac dec 20 10 1e9" ".control" "set num_threads=1" "run" \
    "let t = -(v(np) - v(nn)) / (v(gp) - v(gn))" "let loop_re = real(t)" "let loop_im = imag(t)" \
    "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
    "wrdata broken_loop.txt loop_re loop_im" "rusage time" ".endc" ".end"] \n]
bench::write_file [file join $folder broken_loop.sp] $deck\n
file delete [file join $folder broken_loop.txt]
bench::ngspice [file join $folder broken_loop.sp] [file join $folder broken_loop.log]
lassign [loopgain::table_margin [file join $folder broken_loop.txt] loop] broken crossing
lassign [loopgain::table_margin [file join $folder loops.txt] dm] probe probe_crossing
puts [format "broken loop: %.2f deg at %.4g Hz; probe: %.2f deg at %.4g Hz; difference %.2f deg" \
    $broken $crossing $probe $probe_crossing [expr {$probe - $broken}]]
