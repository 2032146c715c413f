#!/bin/bash
# lvs.sh CELL LAYOUT SCH DIR [REFCELL]: LVS of CELL's layout (.mag or .gds) against the xschem
# schematic SCH (its subcircuit REFCELL, default the schematic's name). Work files go in DIR.
# Prints "match" and exits 0 only if netgen reports a unique match with no property errors and
# equivalent pin lists (the criterion is src/verify/netgen_lvs.sh's); otherwise prints the reason,
# naming the first mismatch, on stdout and exits 1. Tool failures print a named error on stderr
# and exit 2.
here=$(dirname "$(readlink -f "$0")")
source "$here/../kit.sh" || exit 2
cell=$1; lay=$(readlink -f "$2"); sch=$(readlink -f "$3"); dir=$4
ref=${5:-$(basename "$sch" .sch)}
mkdir -p "$dir"; dir=$(readlink -f "$dir")
[ -r "$sch" ] || { echo "vetrama: $cell: schematic missing: $3" >&2; exit 2; }
rm -f "$dir/lay.spice" "$dir/ref.spice" "$dir/lvs.txt"
VV_CELL=$cell VV_LAYOUT=$lay VV_OUT=$dir/lay.spice \
    "$here/run_magic.sh" "$dir/extract.log" "$here/extract.tcl" || exit 2
# HOME in DIR: parallel xschem runs sharing ~/.xschem lost a netlist now and then.
HOME="$dir" xschem -n -s -q -x --rcfile "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" \
    --tcl "set lvs_netlist 1" -o "$dir" -N ref.spice "$sch" >"$dir/xschem.log" 2>&1
if ! grep -qi "^\.subckt $ref\b" "$dir/ref.spice" 2>/dev/null; then
    echo "vetrama: $cell: xschem wrote no subcircuit $ref, see $dir/xschem.log" >&2; exit 2
fi
r=$("$here/netgen_lvs.sh" "$cell" "$dir/lay.spice" "$dir/ref.spice" "$ref" "$dir"); rc=$?
[ $rc = 2 ] && exit 2
[ $rc = 0 ] && { echo "$r"; exit 0; }
echo "$r (see $dir/lvs.txt)"
exit 1
