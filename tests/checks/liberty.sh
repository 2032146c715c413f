#!/bin/bash
# tests/checks/liberty.sh NAME (issue 6): the Liberty files. Prints one line; exit 0 = PASS.
#   liberty-models-CORNER  the reduced model deck gives the same currents as the kit's full section
#   liberty-equal-CORNER   build/library/CORNER.lib (regenerated, up to date) = committed lib/ file
#   liberty-complete       every cell in every regenerated and committed Liberty file
#   liberty-functions      Liberty function/three_state = the Verilog models under iverilog
#   liberty-resim-CELL     first arc re-simulated between the indices: each of its four tables,
#                          interpolated there, within 10 % (RESIM_TOL) of the simulated value
#   liberty-limits-resim   copies of the tt Liberty with one of inv_1's four tables at a time set,
#                          at the re-simulated point, to the re-simulated value x 1.11 and x 0.89
#                          (1 +- 1.1 RESIM_TOL): resim fails naming that table; x 1.09 and x 0.91
#                          (1 +- 0.9 RESIM_TOL): passes
#   liberty-case-resim1    the same with the cell and the factors and verdicts of the shared case
#                          c-resim1's README (its 10 % stated outside the code)
#   liberty-damage-resim-KIND  a deliberate bug (tests/cases/resim_bugs/KIND.patch) in a copy of
#                          the gate: tol (RESIM_TOL 0.12) caught by liberty-case-resim1's case;
#                          relative (the error taken against the table, the gate before issue 26)
#                          and point (the table read one grid cell off) caught by
#                          liberty-limits-resim and the case (the patch's first line names them)
#   liberty-damage-delay   a copy with inv_1's cell_rise halved: equal and resim must catch it
#   liberty-damage-models  a copy of the tt deck with the nfet Vth0 shifted 50 mV: caught
#   liberty-limits-leak    a state's leakage solved twice: 0.11 % apart either way refused, 0.09 % kept
#   liberty-limits-settle  the bench's settled(): an output 1.1x SETTLE_FRAC of VDD off its rail at the
#                          end of a window (above and below, each edge, each corner) refused, 0.9x kept
#   liberty-limits-tail    the bench's tail_drawn(): 1.1x TAIL_FRAC of the larger edge charge drawn in
#                          a window's last 20 % (either sign, either edge) refused, 0.9x kept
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
liberty-limits-resim|liberty-case-resim1)
    c=vetrama__inv_1 readme=""
    if [ $name = liberty-case-resim1 ]; then
        source tests/cases.sh
        d=$(case_dir c-resim1) || { echo "$d"; exit 1; }
        readme=$d/README.md
        c=$(grep -o -m1 'vetrama__[a-z0-9_]*' "$readme") || { echo "$readme names no cell"; exit 1; }
    fi
    need build/extract/$c.pex.spice $MODELS/tt_025C_1v80.spice || exit 1
    lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
    $PY src/library/liberty_check.py resim-limits $c "$lib" build/extract/$c.pex.spice $MODELS/tt_025C_1v80.spice \
        $WORK/$name $readme ;;
liberty-damage-resim-*)
    k=${name#liberty-damage-resim-} c=vetrama__inv_1 w=$WORK/$name
    bug=tests/cases/resim_bugs/$k.patch
    [ -f $bug ] || { echo "no planted bug $bug"; exit 1; }
    source tests/cases.sh
    d=$(case_dir c-resim1) || { echo "$d"; exit 1; }
    need build/extract/$c.pex.spice $MODELS/tt_025C_1v80.spice || exit 1
    lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
    rm -rf $w && mkdir -p $w || exit 1
    source tests/patched.sh
    r=$(patched_copy $bug $w) || { echo "$r"; exit 1; }
    w=$w/damaged
    args=(vetrama__inv_1 "$lib" build/extract/$c.pex.spice $MODELS/tt_025C_1v80.spice)
    r2=$($PY $w/src/library/liberty_check.py resim-limits "${args[@]}" $w/limits) && l=passed || l=failed
    r3=$($PY $w/src/library/liberty_check.py resim-limits "${args[@]}" $w/case $d/README.md) && k2=passed || k2=failed
    # Which checks must catch the bug: the first line of its patch names them.
    want=$(sed -n '1s/.*caught by: *//p' $bug)
    bad=""
    [[ $want == *liberty-limits-resim* ]] && [ $l = passed ] && bad="$bad liberty-limits-resim passed ($r2);"
    [[ $want == *liberty-case-resim1* ]] && [ $k2 = passed ] && bad="$bad liberty-case-resim1 passed ($r3);"
    [ -n "$want" ] || bad="$bug names no check that must catch it"
    [ -z "$bad" ] || { echo "not caught:$bad"; exit 1; }
    echo "caught: $(sed -n 2p $bug | sed 's/^# *//'): limits $l, case $k2; $r3" ;;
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
liberty-limits-settle|liberty-limits-tail)
    python3 - ${name#liberty-limits-} <<'PY' || exit 1
import sys
from types import SimpleNamespace
sys.path.insert(0, "src/characterise"); sys.path.insert(0, "src/library")
import liberty_bench as lb
import liberty_models as lm
kind, cases = sys.argv[1], []       # (name, must pass, passed)
def passes(fn, *args):
    try:
        fn(*args)
    except RuntimeError:
        return False
    return True
for f in (1.1, 0.9):
    if kind == "settle":            # an edge's output at the end of its window, off its rail
        lim = lb.SETTLE_FRAC
        for corner, (_, _, vdd) in lm.CORNERS.items():
            b = SimpleNamespace(vdd=vdd)
            for edge, rail in (("rise", vdd), ("fall", 0.0)):
                for s in (1, -1):
                    cases.append((f"{corner} {edge} {s * f:+g}x", f < 1,
                                  passes(lb.settled, b, rail + s * f * lim * vdd, edge, "case")))
    else:                           # the charge drawn in the last 20 % of a window
        lim = lb.TAIL_FRAC
        q = {"q1": -1.38e-14, "q2": 5.3e-16}   # a run's two edge charges (C): the larger sets the limit
        for n in ("1", "2"):
            for s in (1, -1):
                r = dict(q, e1=0.0, e2=0.0)
                r["e" + n] = s * f * lim * abs(q["q1"])
                cases.append((f"edge {n} tail {s * f:+g}x", f < 1, passes(lb.tail_drawn, r, ("1", "2"), "case")))
wrong = [n for n, must, got in cases if got != must]
if wrong:
    print(f"{kind} (limit {lim:g}): wrong verdicts: {', '.join(wrong)}"); sys.exit(1)
print(f"{kind} (limit {lim:g}): {len(cases)} cases, 1.1x the limit past refused, 0.9x inside kept, "
      f"on each side: " + ", ".join(f"{n} {'kept' if m else 'refused'}" for n, m, _ in cases[:4]) + ", ...")
PY
    ;;
*) echo "unknown check $name"; exit 1 ;;
esac
