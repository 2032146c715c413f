#!/bin/bash
# netgen_lvs.sh CELL LAY.spice REF.spice REFCELL DIR [unordered]: netgen LVS of the extracted
# netlist LAY.spice (subcircuit CELL, from `ext2spice lvs`) against REF.spice (subcircuit REFCELL,
# the schematic's xschem LVS netlist); the report goes to DIR/lvs.txt and DIR/lvs.json. The one pass
# criterion of every LVS in the project (the cells: src/verify/lvs.sh; bin/vetrama's self-check; the
# block: flow/scripts/block_lvs.sh): netgen's "Final result: Circuits match uniquely" with the kit's
# setup (W and L held to its tolerance, 1 % for the sky130 FETs), no property errors, no pin
# mismatch, equivalent pin lists, and the two .subckt lines listing their ports in the same order
# (src/verify/port_order.py: netgen matches pins by name, users of the netlists by position).
# `unordered` leaves out that last part; only the block passes it (a routed GDS holds no port order:
# KLayout writes its pin texts layer by layer). Prints "match" and exits 0; otherwise prints the
# reason naming the first mismatch (src/verify/lvs_reason.py, or the ports that moved) and exits 1.
# Tool failures print a named error on stderr and exit 2.
here=$(dirname "$(readlink -f "$0")")
source "$here/../kit.sh" || exit 2
cell=$1; lay=$(readlink -f "$2"); ref=$(readlink -f "$3"); refcell=$4; dir=$5; order=${6:-ordered}
case $order in ordered|unordered) ;; *) echo "vetrama: $cell: netgen_lvs.sh: unknown port mode '$order'" >&2; exit 2;; esac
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
    [ "$order" = unordered ] && { echo match; exit 0; }
    p=$(python3 "$here/port_order.py" "$lay" "$cell" "$ref" "$refcell"); rc=$?
    [ $rc = 0 ] && { echo match; exit 0; }
    [ $rc = 1 ] || exit 2
    echo "$p"; exit 1
fi
python3 "$here/lvs_reason.py" "$r" "$dir/lvs.json" || echo "netlists differ: see the report"
exit 1
