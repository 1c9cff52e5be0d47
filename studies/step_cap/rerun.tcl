# Runs the deck of a finished prbs run again with another cap on the time step,
# and optionally other .options, and measures it as the bench does. The bench
# itself is left as it is.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches prbs.tcl]

proc rerun {run folder max_step {options ""}} {
    if {![string is double -strict $max_step] || !($max_step > 0)} {
        error "the step cap must be a positive number of seconds, not '$max_step'"
    }
    if {[file normalize $run] eq [file normalize $folder]} {
        error "the new run needs its own folder"
    }
    file mkdir $folder
    foreach name {cells.spice segments.txt stimulus.txt prbs.sp} {
        if {![file readable [file join $run $name]]} {
            error "$run holds no $name"
        }
        file copy -force [file join $run $name] [file join $folder $name]
    }

    # Only the fourth argument of .tran changes: step, stop and start stay.
    set handle [open [file join $folder prbs.sp]]
    set deck [read $handle]
    close $handle
    set pattern {(?n)^\.tran (\S+) (\S+) 0 (\S+)$}
    if {[regexp -all $pattern $deck] != 1} {
        error "[file join $run prbs.sp] holds no single .tran line of the bench's form"
    }
    regexp $pattern $deck line step stop old
    regsub $pattern $deck ".tran $step $stop 0 $max_step" deck
    if {$options ne ""} {
        set pattern {(?n)^\.options (.*)$}
        if {[regexp -all $pattern $deck] != 1} {
            error "[file join $run prbs.sp] holds no single .options line"
        }
        regexp $pattern $deck -> old_options
        regsub $pattern $deck ".options $options" deck
        bench::note ".options $options, in place of $old_options"
    }
    bench::write_file [file join $folder prbs.sp] $deck
    bench::note "the run of $run again with .tran $step $stop 0 $max_step, in place of $old"

    # ngspice must start as under signoff: one thread, ngbehavior hsa and the
    # rest of the .spiceinit that signoff wrote next to the run's spec folder.
    # Without it the same deck took a hundred times the CPU.
    set init [file normalize [file join $run .. .. .. spice]]
    if {![file readable [file join $init .spiceinit]]} {
        error "no .spiceinit of signoff at $init"
    }
    set ::env(SPICE_USERINIT_DIR) $init
    set started [clock milliseconds]
    set text [bench::ngspice [file join $folder prbs.sp] [file join $folder prbs.log]]
    set elapsed [expr {([clock milliseconds] - $started) / 1e3}]
    prbs::measure_run $folder
    bench::note [format "transient: %.4g s of ngspice analysis CPU, %.4g s elapsed" \
        [bench::analysis_seconds $text] $elapsed]
}

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh studies/step_cap/rerun.tcl RUN_FOLDER NEW_FOLDER MAX_STEP \[OPTIONS\]"
    exit 1
}
if {[catch {rerun {*}$argv} message]} {
    puts stderr "rerun: $message"
    exit 1
}
