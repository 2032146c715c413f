#!/bin/bash
# block_lvs.sh TOP GDS REF.spice DIR: LVS of a routed block. Magic extracts GDS (top cell TOP,
# src/verify/extract.tcl, hierarchical: every cell its own subcircuit) and netgen compares it
# with REF.spice (verilog2spice.py: the cells' xschem netlists under the routed netlist) by the
# project's one criterion, src/verify/netgen_lvs.sh: a unique match, no property errors (the kit's
# W and L tolerance), equivalent pin lists. Its port-order part is left out (`unordered`): the
# routed GDS holds no port order (KLayout writes the pin texts layer by layer, the cells' as well
# as the block's; netgen matches the cells' pins by name); each cell's order is held by its own
# LVS (lvs-CELL, bin/vetrama's self-check). Prints "match" and exits 0, or the reason and exits 1;
# tool failures exit 2.
root=$(cd "$(dirname "$(readlink -f "$0")")/../.." && pwd)
source "$root/src/kit.sh" || exit 2
top=$1; gds=$(readlink -f "$2"); ref=$(readlink -f "$3"); dir=$4
mkdir -p "$dir"; dir=$(readlink -f "$dir")
[ -r "$gds" ] || { echo "vetrama: $top: GDS missing: $2" >&2; exit 2; }
[ -r "$ref" ] || { echo "vetrama: $top: reference netlist missing: $3" >&2; exit 2; }
rm -f "$dir/lay.spice"
VV_CELL=$top VV_LAYOUT=$gds VV_OUT=$dir/lay.spice \
    "$root/src/verify/run_magic.sh" "$dir/extract.log" "$root/src/verify/extract.tcl" || exit 2
r=$("$root/src/verify/netgen_lvs.sh" "$top" "$dir/lay.spice" "$ref" "$top" "$dir" unordered); rc=$?
[ $rc = 2 ] && exit 2
[ $rc = 0 ] && { echo "$r"; exit 0; }
echo "$r (see $dir/lvs.txt)"
exit 1
