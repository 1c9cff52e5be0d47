#!/bin/sh
# Writes every variant of the degeneration study from base.tcl.
set -e
here=$(dirname "$0")
variants=$here/variants
base=$variants/base.tcl
degenerate="sh $here/degenerate.sh $base"

# R AND C
$degenerate r20c0 8 1.5 0
$degenerate r20c1 8 1.5 15.8
$degenerate r20c2 8 1.5 22.4
$degenerate r20c3 8 1.5 27.4
$degenerate r20c30 8 1.5 30
$degenerate r20c35 8 1.5 35
$degenerate r10c2 14 1.0 22.4
$degenerate r10c3 14 1.0 27.4
$degenerate r15c30 10 1.5 30
$degenerate r30c1 6 1.9 15.8
$degenerate r30c2 6 1.9 22.4

# GAIN LEVERS
tclsh $here/derive.tcl $variants/r20c3.tcl $variants/r20c3w36.tcl M7 "fingers 36" M8 "fingers 36"
tclsh $here/derive.tcl $variants/r20c3.tcl $variants/r20c3w48.tcl M7 "fingers 48" M8 "fingers 48"
tclsh $here/derive.tcl $variants/r20c3.tcl $variants/r20c3t8.tcl M4 "width 8.0" M5 "fingers 40" M6 "fingers 40"
tclsh $here/derive.tcl $variants/r20c3.tcl $variants/r20c3t8w36.tcl M4 "width 8.0" M5 "fingers 40" M6 "fingers 40" M7 "fingers 36" M8 "fingers 36"
tclsh $here/derive.tcl $variants/r20c3.tcl $variants/r20c3md1.tcl MD "fingers 1" MDB "fingers 1" MDR "width 0.36"
$degenerate r20c35w36 8 1.5 35 M7 "fingers 36" M8 "fingers 36"
$degenerate r20c30w36 8 1.5 30 M7 "fingers 36" M8 "fingers 36"
$degenerate r20c30t5 8 1.5 30 M4 "width 5.0"
$degenerate r15c30t5 10 1.5 30 M4 "width 5.0"
$degenerate r15c30t4 10 1.5 30 M4 "width 4.3"
