#!/bin/bash
# netgen_lvs.sh CELL LAY.spice REF.spice REFCELL DIR: netgen LVS of the extracted netlist LAY.spice
# (subcircuit CELL, from `ext2spice lvs`) against REF.spice (subcircuit REFCELL, the schematic's
# xschem LVS netlist); the report goes to DIR/lvs.txt and DIR/lvs.json. The pass criterion of
# every cell LVS (src/verify/lvs.sh, bin/vetrama's self-check): netgen's "Final result: Circuits
# match uniquely", no property errors, no pin mismatch, equivalent pin lists. Prints "match" and
# exits 0; otherwise prints the reason naming the first mismatch (src/verify/lvs_reason.py) and
# exits 1. Tool failures print a named error on stderr and exit 2.
here=$(dirname "$(readlink -f "$0")")
source "$here/../kit.sh" || exit 2
cell=$1; lay=$(readlink -f "$2"); ref=$(readlink -f "$3"); refcell=$4; dir=$5
mkdir -p "$dir"; dir=$(readlink -f "$dir")
r=$dir/lvs.txt
rm -f "$r" "$dir/lvs.json"
[ -s "$lay" ] || { echo "vetrama: $cell: extracted netlist missing: $2" >&2; exit 2; }
[ -s "$ref" ] || { echo "vetrama: $cell: reference netlist missing: $3" >&2; exit 2; }
(cd "$dir" && netgen -batch lvs "$lay $cell" "$ref $refcell" \
    "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" lvs.txt -json) >"$dir/netgen.log" 2>&1
[ -s "$r" ] || { echo "vetrama: $cell: netgen wrote no report, see $dir/netgen.log" >&2; exit 2; }
if ! grep -q "Property errors were found" "$r" && ! grep -qE "failed pin matching|\*\*Mismatch\*\*" "$r" \
    && grep -q "Final result: Circuits match uniquely" "$r" && grep -q "Cell pin lists are equivalent" "$r"; then
    echo match; exit 0
fi
python3 "$here/lvs_reason.py" "$r" "$dir/lvs.json" || echo "netlists differ: see the report"
exit 1
