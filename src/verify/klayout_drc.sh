#!/bin/bash
# klayout_drc.sh CELL GDS LYRDB: the kit's KLayout deck (feol, beol, offgrid on) on GDS; writes
# LYRDB and LYRDB.txt (count per category) and prints the error count on stdout;
# exits 1 with a named error if KLayout failed or wrote no readable report.
here=$(dirname "$(readlink -f "$0")")
source "$here/../kit.sh" || exit 1
cell=$1; gds=$(readlink -f "$2"); db=$(readlink -f "$3")
[ -r "$gds" ] || { echo "vetrama: $cell: GDS missing: $2" >&2; exit 1; }
rm -f "$db" "$db.txt"
klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc" \
    -rd input="$gds" -rd report="$db" -rd feol=1 -rd beol=1 -rd offgrid=1 >"$db.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -s "$db" ]; then
    echo "vetrama: $cell: KLayout DRC failed (exit $rc), see $db.log" >&2; exit 1
fi
python3 "$here/lyrdb.py" "$db" >"$db.txt" || { echo "vetrama: $cell: cannot parse $db" >&2; exit 1; }
head -1 "$db.txt" | cut -d' ' -f2
