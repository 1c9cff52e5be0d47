# Layout, extraction and benches on the extraction for one sizing file, in a
# copy of the committed tree under build/dz/NAME/tree, so that the worktree's
# sizes/ and cells/ stay as committed and two sizings can run side by side.
# Usage: tclsh studies/no_cy_design/run.tcl NAME SIZES CORE BENCH:CORNER...
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh studies/no_cy_design/run.tcl NAME SIZES CORE BENCH:CORNER..."
    exit 2
}
set runs [lassign $argv name sizes core]
set sizes [file normalize $sizes]
if {![file readable $sizes]} {
    puts stderr "no sizes file $sizes"
    exit 1
}
set work [file join $root build dz $name]
set tree [file join $work tree]
set report [open [file join $work report.txt] a]
proc say {text} {
    puts $text
    puts $::report $text
    flush $::report
}

# TREE AND EXTRACTION
if {![file exists [file join $tree build signoff csc_driver netlists csc_driver.spice]]} {
    file delete -force $tree
    file mkdir $tree
    cd $root
    exec git archive HEAD | tar -x -C $tree
    file copy -force $sizes [file join $tree sizes csc_driver.tcl]
    file mkdir [file join $tree build]
    file link -symbolic [file join $tree build gmid] [file join $root build gmid]
    cd $tree
    if {[catch {exec taskset -c $core make netlists layout 2>@1} text]} {
        say "$name: make netlists layout failed\n$text"
        exit 1
    }
    catch {exec taskset -c $core signoff run signoff/csc_driver.toml --only drc,lvs,pex 2>@1} text
    foreach check {drc lvs pex} {
        if {![regexp -line "^PASS +$check " $text]} {
            say "$name: $check did not pass\n$text"
            exit 1
        }
    }
    regexp {area_um2=([0-9.e+]+)} $text - area
    say "$name: drc lvs pex pass, area [format %.0f $area] um2"
}
cd $tree

# BENCHES
foreach run $runs {
    lassign [split $run :] bench corner
    set out [file join $work $bench $corner]
    file delete -force $out
    # signoff exits non-zero when a row is missed, so the bench's own lines decide
    catch {exec taskset -c $core signoff sim signoff/csc_driver.toml $bench --corner $corner --out $out 2>@1} text
    set handle [open $out.txt w]
    puts -nonewline $handle $text
    close $handle
    say "$name $bench $corner: [join [lrange [split [string trim $text] \n] 0 2] { | }]"
}
