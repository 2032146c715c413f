#!/bin/bash
# block_lvs.sh TOP GDS REF.spice DIR: LVS of a routed block. Magic extracts GDS (top cell TOP,
# src/verify/extract.tcl, hierarchical: every cell its own subcircuit) and netgen compares it
# with REF.spice (verilog2spice.py: the cells' xschem netlists under the routed netlist).
# The pass criterion is src/verify/lvs.sh's: a unique match, no property errors, equivalent
# pin lists. Prints "match" and exits 0, or the reason and exits 1; tool failures exit 2.
root=$(cd "$(dirname "$(readlink -f "$0")")/../.." && pwd)
source "$root/src/kit.sh" || exit 2
top=$1; gds=$(readlink -f "$2"); ref=$(readlink -f "$3"); dir=$4
mkdir -p "$dir"; dir=$(readlink -f "$dir")
[ -r "$gds" ] || { echo "vetrama: $top: GDS missing: $2" >&2; exit 2; }
[ -r "$ref" ] || { echo "vetrama: $top: reference netlist missing: $3" >&2; exit 2; }
rm -f "$dir/lay.spice" "$dir/lvs.txt"
VV_CELL=$top VV_LAYOUT=$gds VV_OUT=$dir/lay.spice \
    "$root/src/verify/run_magic.sh" "$dir/extract.log" "$root/src/verify/extract.tcl" || exit 2
(cd "$dir" && netgen -batch lvs "lay.spice $top" "$ref $top" \
    "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" lvs.txt -json) >"$dir/netgen.log" 2>&1
r=$dir/lvs.txt
[ -s "$r" ] || { echo "vetrama: $top: netgen wrote no report, see $dir/netgen.log" >&2; exit 2; }
if grep -q "Property errors were found" "$r"; then echo "property errors (see $r)"; exit 1; fi
if grep -qE "failed pin matching|\*\*Mismatch\*\*" "$r"; then echo "pins differ (see $r)"; exit 1; fi
if ! grep -q "Final result: Circuits match uniquely" "$r"; then echo "netlists differ (see $r)"; exit 1; fi
if ! grep -q "Cell pin lists are equivalent" "$r"; then echo "pin lists not equivalent (see $r)"; exit 1; fi
echo match
