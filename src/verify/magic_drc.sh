#!/bin/bash
# magic_drc.sh CELL GDS REPORT: Magic drc(full) on GDS (top cell CELL); writes REPORT and
# prints the error count on stdout; exits 1 with a named error if Magic did not produce a report.
here=$(dirname "$(readlink -f "$0")")
source "$here/../kit.sh" || exit 1
cell=$1; gds=$(readlink -f "$2"); report=$(readlink -f "$3")
rm -f "$report"
VV_CELL=$cell VV_GDS=$gds VV_REPORT=$report "$here/run_magic.sh" "$report.log" "$here/magic_drc.tcl" || exit 1
if ! head -1 "$report" 2>/dev/null | grep -q '^count [0-9]*$'; then
    echo "vetrama: $cell: Magic DRC wrote no report, see $report.log" >&2; exit 1
fi
head -1 "$report" | cut -d' ' -f2
