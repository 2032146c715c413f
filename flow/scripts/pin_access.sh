#!/bin/bash
# pin_access.sh TLEF LEF TRACKS REPORT: runs pin_access.tcl and writes REPORT: one line per
# unreachable pin "CELL PIN ORIENT: li1 RECTS; met1 OBS over it RECTS" (pin_report.py), then
# a last line "N of M signal pins unreachable". Exits 0 if every pin is reachable, 1 if not,
# 2 if OpenROAD did not run to the end.
here=$(dirname "$(readlink -f "$0")")
tlef=$1; lef=$2; tracks=$3; report=$4
log=$report.log
VB_TLEF=$tlef VB_LEF=$lef VB_TRACKS=$tracks openroad -no_init -exit "$here/pin_access.tcl" >"$log" 2>&1
total=$(sed -n 's/^probed \([0-9]*\) pins$/\1/p' "$log")
[ -n "$total" ] || { echo "vetrama: pin access probe failed, see $log" >&2; exit 2; }
sed -n 's/.*DRT-0073\] No access point for \([^_ ]*__[^_ ]*_[0-9]*\)__\([A-Z0-9]*\)__[0-9]\/\([A-Z0-9_]*\) .*/\1 \3 \2/p' "$log" | sort -u \
    | python3 "$here/pin_report.py" "$lef" >"$report"
bad=$(grep -c . "$report")
echo "$bad of $total signal pins unreachable" >>"$report"
[ "$bad" = 0 ]
