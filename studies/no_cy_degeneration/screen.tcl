# Schematic runs of one sizing variant on one core, one after another.
# Usage: tclsh studies/no_cy_degeneration/screen.tcl VARIANT CORE BENCH:CORNER...
# BENCH is ac, prbs, dc (+0.25 V input) or dc0 (no input). VARIANT names studies/no_cy_degeneration/variants/VARIANT.tcl.
# The runs go to build/d/VARIANT, a copy of the bench files, because signoff
# takes the schematic from cells/ of the folder it runs in. The dc item uses
# the model header of the ac run at its corner, which it runs first if need be.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh studies/no_cy_degeneration/screen.tcl VARIANT CORE BENCH:CORNER..."
    exit 2
}
set items [lassign $argv variant core]
set sizes [file join $here variants $variant.tcl]
if {![file readable $sizes]} {
    puts stderr "no variant $sizes"
    exit 1
}
set work [file join $root build d $variant]
file mkdir $work
foreach name {signoff benches sizer Makefile} {
    file delete -force [file join $work $name]
    file copy [file join $root $name] [file join $work $name]
}
file mkdir [file join $work cells] [file join $work sizes]
file copy -force $sizes [file join $work sizes csc_driver.tcl]
exec tclsh [file join $root sizer netlist.tcl] [file join $work sizes csc_driver.tcl] [file join $work cells csc_driver.spice]
cd $work

# signoff exits non-zero when a row is missed, so its first line decides.
proc bench {bench corner} {
    global core
    set out [file join runs ${bench}_$corner]
    file delete -force $out
    catch {exec taskset -c $core signoff sim signoff/csc_driver.toml $bench --corner $corner --schematic --out $out 2>@1} text
    set line [lindex [split $text \n] 0]
    if {![string match "$bench $corner: *" $line]} {
        error "$bench $corner failed:\n$text"
    }
    return [list $line [file join $out spec $bench $corner]]
}

# Largest gain over the 100 MHz gain and where it is, from a copy of the ac deck.
proc peaking {folder} {
    global core
    set handle [open [file join $folder run.sp]]
    set deck [read $handle]
    close $handle
    set extra "meas ac peak_db max gain_rel from=100e6 to=20e9\n"
    if {![regsub {print bw_ghz\n} $deck "print bw_ghz\n$extra" deck]} {
        error "no print bw_ghz line in $folder/run.sp"
    }
    set path [file join $folder peak.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    catch {exec taskset -c $core ngspice -b peak.sp < /dev/null 2>@1} text
    if {![regexp -line {^peak_db\s*=\s*(\S+)\s+at=\s*(\S+)} $text -> peak at]} {
        return "peak not measured"
    }
    return [format "peak %+.2f dB at %.2f GHz" $peak [expr {$at / 1e9}]]
}

foreach item $items {
    lassign [split $item :] kind corner
    switch -- $kind {
        ac {
            lassign [bench ac $corner] line folder
            set cwd [pwd]
            cd $folder
            set peak [peaking .]
            cd $cwd
            puts "$variant $line, $peak"
        }
        prbs {
            lassign [bench prbs $corner] line folder
            set handle [open [file join $folder command.log]]
            set notes [regexp -all -inline -line {vpair_max set by .*$} [read $handle]]
            close $handle
            puts "$variant $line\n  [lindex $notes 0]"
        }
        dc - dc0 {
            set folder [file join runs ac_$corner spec ac $corner]
            if {![file readable [file join $folder run.sp]]} {
                lassign [bench ac $corner] line folder
            }
            set handle [open [file join $folder run.sp]]
            set text [read $handle]
            close $handle
            set cut [string first ".include cells.spice" $text]
            if {$cut < 0} {
                error "no cells include in $folder/run.sp"
            }
            file mkdir [file join build dc $corner]
            set header [file join build dc $corner header.spice]
            set handle [open $header w]
            puts -nonewline $handle [string range $text 0 $cut-1]
            close $handle
            set options [expr {$kind eq "dc0" ? {vdiff 0} : {}}]
            set dc [exec taskset -c $core tclsh [file join $here dc.tcl] $header cells/csc_driver.spice [file join build dc $corner] {*}$options]
            puts "$variant $kind $corner:\n$dc"
        }
        default {
            error "unknown bench '$kind' in $item"
        }
    }
}
