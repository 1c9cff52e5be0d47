# One layout attempt: make netlists layout for the sizing in sizes/csc_driver.tcl,
# drc, lvs and pex through signoff, the wiring parasitics of the extraction,
# then the ac bench on the extraction at ss_hot and fs_hot (one core each).
# Usage: tclsh studies/no_cy_layout/run.tcl NAME CORE CORE
# The runs go to build/ly/NAME.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh studies/no_cy_layout/run.tcl NAME CORE CORE"
    exit 2
}
lassign $argv name first second
cd $root
set out [file join build ly $name]
file delete -force $out
file mkdir $out

if {[catch {exec taskset -c $first,$second make netlists layout 2>@1} text]} {
    puts "$name: make netlists layout failed\n$text"
    exit 1
}
if {[catch {exec taskset -c $first,$second signoff run signoff/csc_driver.toml --only drc,lvs,pex 2>@1} text]} {
    puts "$name: drc, lvs or pex failed\n$text"
    exit 1
}
foreach check {drc lvs pex} {
    if {![regexp -line "^PASS +$check " $text]} {
        puts "$name: $check did not pass\n$text"
        exit 1
    }
}
regexp {area_um2=([0-9.e+]+)} $text - area
puts "$name: drc lvs pex pass, area [format %.0f $area] um2"
set netlist [file join build signoff csc_driver netlists csc_driver.spice]
file copy -force $netlist [file join $out extracted.spice]
puts [exec tclsh [file join $here parasitics.tcl] $netlist 20]

set jobs {}
foreach corner {ss_hot fs_hot} core [list $first $second] {
    set command [list taskset -c $core signoff sim signoff/csc_driver.toml ac \
                     --corner $corner --out [file join $out ac_$corner] 2>@1]
    lappend jobs $corner [open |$command r]
}
foreach {corner channel} $jobs {
    set text [read $channel]
    catch {close $channel}
    set handle [open [file join $out ac_$corner.txt] w]
    puts -nonewline $handle $text
    close $handle
    if {![regexp {gain_db=([0-9.+-]+).*bw_ghz=([0-9.]+)} $text - gain bandwidth]} {
        puts "$name ac $corner failed: [lindex [split $text \n] 0]"
        continue
    }
    puts "$name ac $corner: gain $gain dB, bandwidth $bandwidth GHz"
}
