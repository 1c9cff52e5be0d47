#!/bin/sh
# Writes a degenerated variant: tail split into tail and tailb, RDEG between them
# and two MIM capacitors across it, one each way round.
# Usage: sh studies/no_cy_degeneration/degenerate.sh BASE NAME SEGMENTS LENGTH CAP_SIDE [DEVICE FIELDS]...
# CAP_SIDE is the side of each square MIM in um, or 0 for none.
set -e
here=$(dirname "$0")
base=$1 name=$2 segments=$3 length=$4 side=$5
shift 5
out=$here/variants/$name.tcl
if [ "$side" = 0 ]; then
    tclsh "$here/derive.tcl" "$base" "$out" \
        M6 "drain tailb" M8 "source tailb" \
        RDEG "kind res_high_po plus tail minus tailb body vss width 5.73 length $length segments $segments arrangement parallel" "$@"
else
    tclsh "$here/derive.tcl" "$base" "$out" \
        M6 "drain tailb" M8 "source tailb" \
        RDEG "kind res_high_po plus tail minus tailb body vss width 5.73 length $length segments $segments arrangement parallel" \
        CDEG "kind cap_mim top tail bottom tailb width $side length $side" \
        CDEGB "kind cap_mim top tailb bottom tail width $side length $side" "$@"
fi
