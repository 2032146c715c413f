#!/bin/bash
# lvs.sh CELL LAYOUT SCH DIR [REFCELL]: LVS of CELL's layout (.mag or .gds) against the xschem
# schematic SCH (its subcircuit REFCELL, default the schematic's name). Work files go in DIR.
# Prints "match" and exits 0 only if netgen reports a unique match with no property errors and
# equivalent pin lists; otherwise prints the reason on stdout and exits 1. Tool failures print
# a named error on stderr and exit 2.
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
(cd "$dir" && netgen -batch lvs "lay.spice $cell" "ref.spice $ref" \
    "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" lvs.txt -json) >"$dir/netgen.log" 2>&1
r=$dir/lvs.txt
[ -s "$r" ] || { echo "vetrama: $cell: netgen wrote no report, see $dir/netgen.log" >&2; exit 2; }
if grep -q "Property errors were found" "$r"; then echo "property errors (see $r)"; exit 1; fi
if grep -qE "failed pin matching|\*\*Mismatch\*\*" "$r"; then
    echo "pins differ (see $r)"; exit 1
fi
if ! grep -q "Final result: Circuits match uniquely" "$r"; then echo "netlists differ (see $r)"; exit 1; fi
if ! grep -q "Cell pin lists are equivalent" "$r"; then echo "pin lists not equivalent (see $r)"; exit 1; fi
echo match
