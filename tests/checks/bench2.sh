#!/bin/bash
# tests/checks/bench2.sh NAME (issue 16): bench2, the second bench (src/verify/bench2), against the
# committed Liberty files and reports. Its simulations are make jobs (mk/bench2.mk) under
# build/test/bench2. Prints one detail line last; exit 0 = PASS.
#   bench2-models-SECTION   bench2's load of a kit section (its fet models only) gives the same
#                           on and off currents as the kit's full .lib section
#   bench2-lib-CELL         every Liberty entry of CELL at tt and ss against bench2: function and
#                           three_state (simulated truth table), timing_sense (which output edge
#                           follows which input edge), cell_rise/fall and transitions at a table
#                           corner and an off-grid point of every arc and `when`, internal power,
#                           three_state enable and disable, pin capacitance (largest over the
#                           states of the other inputs), leakage per state
#   bench2-report-CELL      every figure of reports/CELL.md (VTC, corners, delays, energy, Monte
#                           Carlo statistically, enable/disable, ring; ours and hd's rows)
#   bench2-summary          reports/summary.md's simulated columns; bench2-drive reports/drive.md
#   bench2-sta-CORNER       a chain of six or more cells of different kinds: OpenSTA on the
#                           committed Liberty against ngspice on the extracted netlists, 10 %
#   bench2-damage-KIND      a damaged copy the checks must reject (src/verify/bench2/b2damage.py)
#   bench2-limits-lib-KIND, bench2-limits-report-KIND, bench2-limits-drive, bench2-limits-sta,
#   bench2-limits-range (a transition read as a range), bench2-limits-models-mm (tt_mm's 4 SE):
#                           a real figure set just past (+-1.1 x) and just inside (+-0.9 x) its
#                           limit on each side: past fails naming it, inside passes
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
name=$1
B2=build/test/bench2 py="python3 src/verify/bench2/bench2.py"
TT=tt_025C_1v80 SS=ss_100C_1v60
json() { echo "$B2/lib/$1/$2.json"; }
case $name in
bench2-models-*)
    $py models ${name#bench2-models-} $B2/models/${name#bench2-models-} ;;
bench2-lib-*)
    c=${name#bench2-lib-}
    need $(json $TT $c) $(json $SS $c) || exit 1
    ltt=$(committed lib/vetrama__$TT.lib) && lss=$(committed lib/vetrama__$SS.lib) || exit 1
    $py check-lib $c "$ltt" $(json $TT $c) "$lss" $(json $SS $c) ;;
bench2-report-*)
    c=${name#bench2-report-}
    r=$(committed reports/$c.md) || exit 1
    $py check-report $c "$r" $B2/lab ;;
bench2-summary)
    r=$(committed reports/summary.md) || exit 1
    $py check-summary "$r" $B2/lab ;;
bench2-drive)
    need $B2/drive.json || exit 1
    r=$(committed reports/drive.md) || exit 1
    $py check-drive "$r" $B2/drive.json ;;
bench2-sta-*)
    c=$TT; [ $name = bench2-sta-ss ] && c=$SS
    l=$(committed lib/vetrama__$c.lib) || exit 1
    $py sta "$l" $B2/sta/$c ;;
bench2-damage-vm-swap)
    $py damage vm-swap $B2/lab $B2/damage/vm-swap.md ;;
bench2-damage-*)
    k=${name#bench2-damage-} d=$B2/damage
    l=$(committed lib/vetrama__$TT.lib) || exit 1
    case $k in
        capmin|nonunate) $py damage $k "$l" $(json $TT vetrama__mux2_1) vetrama__mux2_1 S $d/$k.lib ;;
        *) $py damage $k "$l" $(json $TT vetrama__inv_1) vetrama__inv_1 $d/$k.lib ;;
    esac ;;
bench2-limits-lib-*)
    k=${name#bench2-limits-lib-} c=vetrama__mux2_1
    case $k in *-floor) c=vetrama__inv_1;; esac
    l=$(committed lib/vetrama__$TT.lib) || exit 1
    $py limits lib "$l" $(json $TT $c) $c $k $B2/limits/lib-$k ;;
bench2-limits-report-*)
    k=${name#bench2-limits-report-} c=vetrama__mux2_1
    case $k in
        vm) w=VM;; measured) w="measured";; tp) w=tpHL;; energy) w=rise;; ring) w=period; c=vetrama__inv_1;;
        enable) w=tpZH; c=vetrama__ebufn_1;; mc-mean) w="mean VM";; mc-sigma) w="sigma VM";; mc-worst) w="worst MR0";;
        est) w="est HL";; tp-floor) w="tpLH floor"; c=vetrama__inv_1;; energy-floor) w="fall floor"; c=vetrama__inv_1;;
        *) echo "unknown limit case $k"; exit 1;;
    esac
    r=$(committed reports/$c.md) || exit 1
    $py limits report $c "$r" $B2/lab "$w" $B2/limits/report-$k ;;
bench2-limits-drive)
    r=$(committed reports/drive.md) || exit 1
    $py limits drive "$r" $B2/drive.json $B2/limits/drive ;;
bench2-limits-sta|bench2-limits-range|bench2-limits-models-mm)
    $py limits ${name#bench2-limits-} ;;
*) echo "unknown check $name"; exit 1 ;;
esac
