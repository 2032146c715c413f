#!/bin/bash
# tests/checks/liberty.sh NAME (issue 6): the Liberty files. Prints one line; exit 0 = PASS.
#   liberty-models-CORNER  the reduced model deck gives the same currents as the kit's full section
#   liberty-equal-CORNER   build/library/CORNER.lib (regenerated, up to date) = committed lib/ file
#   liberty-complete       every cell in every regenerated and committed Liberty file
#   liberty-functions      Liberty function/three_state = the Verilog models under iverilog
#   liberty-resim-CELL     first arc re-simulated between the indices within 10 % of the table
#   liberty-damage-delay   a copy with inv_1's cell_rise halved: equal and resim must catch it
#   liberty-damage-models  a copy of the tt deck with the nfet Vth0 shifted 50 mV: caught
#   liberty-limits-leak    a state's leakage solved twice: 0.11 % apart either way refused, 0.09 % kept
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
name=$1
corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80"
case $name in
liberty-models-*)
    c=${name#liberty-models-}
    need $MODELS/$c.spice || exit 1
    python3 src/characterise/liberty_models.py same $c $MODELS ;;
liberty-equal-*)
    c=${name#liberty-equal-}
    need build/library/$c.lib || exit 1
    make -q build/library/$c.lib 2>/dev/null || { echo "build/library/$c.lib is out of date (a cell or its characterisation failed to rebuild)"; exit 1; }
    lib=$(committed lib/vetrama__$c.lib) || exit 1
    $PY src/library/liberty_check.py equal build/library/$c.lib "$lib" ;;
liberty-complete)
    files=""
    for c in $corners; do
        need build/library/$c.lib || exit 1
        files="$files build/library/$c.lib $(committed lib/vetrama__$c.lib)" || exit 1
    done
    $PY src/library/liberty_check.py complete $files ;;
liberty-functions)
    need build/library/tt_025C_1v80.lib verilog/vetrama.v || exit 1
    $PY src/library/liberty_check.py functions build/library/tt_025C_1v80.lib verilog/vetrama.v $WORK/functions ;;
liberty-resim-*)
    cell=${name#liberty-resim-}
    need build/extract/$cell.pex.spice $MODELS/tt_025C_1v80.spice || exit 1
    lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
    $PY src/library/liberty_check.py resim $cell "$lib" build/extract/$cell.pex.spice $MODELS/tt_025C_1v80.spice $WORK/resim/$cell ;;
liberty-damage-delay)
    need build/library/tt_025C_1v80.lib build/extract/vetrama__inv_1.pex.spice || exit 1
    lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
    $PY src/library/liberty_check.py damage-delay "$lib" build/library/tt_025C_1v80.lib \
        build/extract/vetrama__inv_1.pex.spice $MODELS/tt_025C_1v80.spice $WORK/damage-delay ;;
liberty-damage-models)
    need $MODELS/tt_025C_1v80.spice || exit 1
    d=$WORK/damage-models; mkdir -p $d
    perl -pe 's/^(\.param sw_vth0_sky130_fd_pr__nfet_01v8 = \{)/${1}0.05+/' $MODELS/tt_025C_1v80.spice >$d/tt_025C_1v80.spice
    cmp -s $MODELS/tt_025C_1v80.spice $d/tt_025C_1v80.spice && { echo "damage not made"; exit 1; }
    r=$(python3 src/characterise/liberty_models.py same tt_025C_1v80 $d) && { echo "not caught: $r"; exit 1; }
    echo "caught: nfet Vth0 +50 mV in $d/tt_025C_1v80.spice: $r" ;;
liberty-limits-leak)
    python3 - <<'PY' || exit 1
import sys
sys.path.insert(0, "src/characterise"); sys.path.insert(0, "src/library")
import liberty_bench as lb
i = 6.9489e-11                     # ebufn_4's disabled leakage current at ff (A)
lim = lb.LEAK_AGREE
cases = [(1 + 1.1 * lim, False), (1 - 1.1 * lim, False), (1 + 0.9 * lim, True), (1 - 0.9 * lim, True)]
bad = [f"x{f:.5f}" for f, want in cases if lb.leak_agree(i * f, i) != want]
if bad:
    print(f"wrong verdicts (limit {lim:g}): {' '.join(bad)}"); sys.exit(1)
print(f"limit {lim:g} of the second solution: x{1 + 1.1 * lim:.5f} and x{1 - 1.1 * lim:.5f} refused, "
      f"x{1 + 0.9 * lim:.5f} and x{1 - 0.9 * lim:.5f} kept")
PY
    ;;
*) echo "unknown check $name"; exit 1 ;;
esac
