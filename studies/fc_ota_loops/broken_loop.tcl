#!/usr/bin/env tclsh
# Usage: tclsh studies/fc_ota_loops/broken_loop.tcl RUN_FOLDER
# RUN_FOLDER is a loops run of signoff sim at one corner (header.spice and
# cells.spice in it, the run's spice folder three levels up); the deck and
# its table are written there too.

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

# The kit's models need ngspice's hsa mode, so ngspice reads the start-up
# file of the same signoff run. Without it the openloop gain of the first
# layout's extraction read 77.41 dB at ff_hot against 79.03 dB.
set init [file normalize [file join $folder .. .. .. spice]]
if {![file isfile [file join $init .spiceinit]]} {
    puts stderr "$init has no .spiceinit of the signoff run"
    exit 1
}
set env(SPICE_USERINIT_DIR) $init

proc run_deck {folder name title lines expression} {
    set deck [join [concat [list "* $title" ".include \"[file join $folder header.spice]\"" \
        ".include \"[file join $folder cells.spice]\"" "Vvcore vcore 0 {vcore}" "Vvcm vcm 0 0.9" "Vcmi cmi 0 1.2" \
        "Iref vcore ibias 10u" \
        "XRp cmi np 0 sky130_fd_pr__res_high_po_0p35 l=99.5" "XRn cmi nn 0 sky130_fd_pr__res_high_po_0p35 l=99.5" \
        "XCp np on sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85" "XCn nn op sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85" \
        "Cgp op 0 50f" "Cgn on 0 50f" "Iload vcore ibias_load 10u"] $lines \
        [list ".ac dec 20 10 1e9" ".control" "set num_threads=1" "run" "let t = $expression" "let loop_re = real(t)" "let loop_im = imag(t)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "wrdata $name.txt loop_re loop_im" "rusage time" \
        ".endc" ".end"]] \n]
    bench::write_file [file join $folder $name.sp] $deck\n
    file delete [file join $folder $name.txt]
    bench::ngspice [file join $folder $name.sp] [file join $folder $name.log]
    return [loopgain::table_margin [file join $folder $name.txt] loop]
}

# DIFFERENTIAL LOOP
# The loop is broken at the OTA's gates, which carry no DC current: 1 GH
# inductors keep the operating point, 1 GF capacitors drive the gates from
# the source. A second OTA's inputs on the network's side give the network
# the load of the gates that the break removed.
set broken_dm [run_deck $folder broken_dm "fc_ota differential loop broken at the inputs" [list \
    "Xdut vcore 0 gp gn op on vcm ibias op on fc_ota" "Lp np gp 1e9" "Ln nn gn 1e9" \
    "Vsp sp 0 dc 0 ac 0.5" "Vsn sn 0 dc 0 ac -0.5" "Cbp sp gp 1e9" "Cbn sn gn 1e9" \
    "Xload vcore 0 np nn lp ln vcm ibias_load lp ln fc_ota" "Clp lp 0 50f" "Cln ln 0 50f"] \
    {-(v(np) - v(nn)) / (v(gp) - v(gn))}]

# COMMON-MODE LOOP
# The common-mode feedback loop is broken at the sense gates in the same way,
# and a second OTA's sense gates load the outputs. The common-mode path
# through C_int and the input pair stays closed; its gain is the OTA's
# common-mode rejection.
set broken_cm [run_deck $folder broken_cm "fc_ota common-mode loop broken at the sense gates" [list \
    "Xdut vcore 0 np nn op on vcm ibias gp gn fc_ota" "Lp op gp 1e9" "Ln on gn 1e9" \
    "Vs s 0 dc 0 ac 1" "Cbp s gp 1e9" "Cbn s gn 1e9" \
    "Xload vcore 0 cmi cmi lp ln vcm ibias_load op on fc_ota" "Clp lp 0 50f" "Cln ln 0 50f"] \
    {-(v(op) + v(on)) / (v(gp) + v(gn))}]

foreach {loop broken} [list dm $broken_dm cm $broken_cm] {
    lassign $broken margin crossing
    lassign [loopgain::table_margin [file join $folder loops.txt] $loop] probe probe_crossing
    puts [format "%s: broken loop %.2f deg at %.4g Hz; probe %.2f deg at %.4g Hz; difference %.2f deg" \
        $loop $margin $crossing $probe $probe_crossing [expr {$probe - $margin}]]
}
