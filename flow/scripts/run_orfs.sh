#!/bin/bash
# run_orfs.sh NAME CONFIG NETLIST WORK: runs ORFS ($FLOW_HOME/Makefile through orfs_make.sh, all
# stages to the merged GDS) on design CONFIG with the synthesised NETLIST in WORK, then
# block_metrics.tcl (WORK/metrics.txt, WORK/vblock_pwr.v) with the Liberty files the flow itself
# read (its LIB_FILES: the corner spec/block.tsv states and block-setup checks). Writes
# WORK/status: "ok Ts" or "failed at STAGE: first error line" (rm -f'd first). Exits 0 on
# success, 1 on failure (naming the stage).
here=$(dirname "$(readlink -f "$0")"); root=$(cd "$here/../.." && pwd)
source "$root/src/kit.sh" || exit 1
# ORFS's flow folder (mk/flow.mk's default when run alone), exported for flow/platform/setRC.tcl.
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
name=$1; config=$2; netlist=$(readlink -f "$3"); work=$4
mkdir -p "$work"; work=$(readlink -f "$work")
rm -rf "$work"/{logs,objects,reports,results} "$work/status" "$work/metrics.txt" "$work/vblock_pwr.v"
res=$work/results/$name/vblock/base
t0=$(date +%s)
# status MSG: writes the status file and prints MSG for a failure; returns 1.
fail() { echo "failed at $1" >"$work/status"; echo "vetrama: vblock ($name): $1, see $work/orfs.log" >&2; return 1; }
"$here/orfs_make.sh" "$root" "$config" "$netlist" "$work" >"$work/orfs.log" 2>&1
if [ ! -s "$res/6_final.gds" ] || [ ! -s "$res/6_final.odb" ]; then
    stage=$(ls -t "$work/logs/$name/vblock/base/" 2>/dev/null | head -1)
    err=$(grep -m1 -E '^\[ERROR|^Error' "$work/orfs.log")
    fail "${stage%.log}: ${err:-no final GDS}"; exit 1
fi
libs=$("$here/orfs_make.sh" "$root" "$config" "$netlist" "$work" print-LIB_FILES | sed -n 's/^LIB_FILES: //p')
[ -n "${libs// /}" ] || { fail "metrics: ORFS names no LIB_FILES"; exit 1; }
VB_ODB=$res/6_final.odb VB_SDC=$res/6_final.sdc VB_SPEF=$res/6_final.spef VB_LIBS="$libs" \
    VB_OUT=$work/metrics.txt VB_PWR_V=$work/vblock_pwr.v \
    openroad -no_init -exit "$here/block_metrics.tcl" >"$work/metrics.log" 2>&1
[ -s "$work/metrics.txt" ] && [ -s "$work/vblock_pwr.v" ] || { fail "metrics: see $work/metrics.log"; exit 1; }
wl=$(grep -o 'Total wire length = [0-9.]*' "$work/logs/$name/vblock/base/5_2_route.log" | tail -1 | awk '{print $5}')
drv=$(grep -o 'Number of violations = [0-9]*' "$work/logs/$name/vblock/base/5_2_route.log" | tail -1 | awk '{print $5}')
echo "wirelength_um ${wl:-nan}" >>"$work/metrics.txt"
echo "route_violations ${drv:-nan}" >>"$work/metrics.txt"
echo "ok $(( $(date +%s) - t0 ))s" >"$work/status"
