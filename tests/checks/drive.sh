#!/bin/bash
# tests/checks/drive.sh NAME (issue 3): the output drive beside hd (src/characterise/drive.py).
# Prints one line; exits 0 on PASS.
#   drive-report         reports/drive.md as committed equals the one written from this build
#   drive-hd             every drive-1 cell pulls down at least 0.75x and up at least 1.0x its
#                        hd cell (drive.py HD_MIN)
#   drive-ladder         drives 2 and 4 of every function pull 2x and 4x drive 1 within 10 %,
#                        both ways (drive.py LADDER_TOL)
#   drive-limits-ladder  copies of the measurement with inv_2 (and inv_4) set just past and just
#                        inside the ladder's limits, each side, both ways: 1.75x and 2.25x (3.55x,
#                        4.45x) must fail, 1.81x and 2.19x (3.61x, 4.39x) must pass
#   drive-limits-hd      copies with inv_1 at 0.74x / 0.76x hd's pull-down and 0.99x / 1.01x its
#                        pull-up: the first of each pair must fail, the second pass
#   drive-damage-weak    einvp_1's netlist with its pfets twice as long (L 0.15 -> 0.30):
#                        drive-hd's criterion must name the cell's pull-up
#   drive-damage-report  a committed report with one current changed: drive-report's
#                        comparison must name the line
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
name=$1 py=src/characterise/drive.py d=build/test/drive
mkdir -p $d
# same_report COMMITTED BUILT: prints the first line where they differ; returns 0 if equal.
same_report() {
    cmp -s "$1" "$2" && return 0
    echo "reports/drive.md differs from this build's: $(diff "$1" "$2" | grep -m1 '^[<>]') (make rewrites it)"
    return 1
}
# scaled OUT CELL KIND X: writes to OUT a copy of build/drive/drive.json with CELL's KIND current
# (pd or pu) set to X times its drive-1 cell's (X ending in h: times its hd cell's).
scaled() {
    python3 - "$@" <<'PY'
import json, re, sys
out, cell, kind, x = sys.argv[1:]
d = json.load(open("build/drive/drive.json"))
ref = d[cell]["hd_" + kind + "_ua"] if x.endswith("h") else d[re.sub(r"_\d+$", "_1", cell)][kind + "_ua"]
d[cell][kind + "_ua"] = float(x.rstrip("h")) * ref
json.dump(d, open(out, "w"))
PY
}

# limit_cases GATE CASE...: CASE is CELL:KIND:X:want (fail or pass); runs drive.py GATE on each
# scaled copy; prints what went wrong; returns 0 if every case came out as wanted.
limit_cases() {
    local gate=$1 c cell kind x want out bad="" n=0; shift
    for c in "$@"; do
        IFS=: read -r cell kind x want <<<"$c"
        scaled $d/limit-$gate.json $cell $kind $x
        if out=$(python3 $py $gate $d/limit-$gate.json); then got=pass; else got=fail; fi
        [ $got = $want ] || bad="$bad $cell $kind ${x}: $got ($out);"
        n=$((n + 1))
    done
    [ -z "$bad" ] || { echo "wrong:$bad"; return 1; }
    echo "$n cases past and inside the limits came out right"
}

case $name in
drive-ladder)
    need build/drive/drive.json || exit 1
    python3 $py ladder build/drive/drive.json ;;
drive-limits-ladder)
    need build/drive/drive.json || exit 1
    limit_cases ladder vetrama__inv_2:pd:1.75:fail vetrama__inv_2:pd:2.25:fail vetrama__inv_2:pd:1.81:pass \
        vetrama__inv_2:pd:2.19:pass vetrama__inv_2:pu:1.75:fail vetrama__inv_2:pu:2.25:fail \
        vetrama__inv_2:pu:1.81:pass vetrama__inv_2:pu:2.19:pass vetrama__inv_4:pd:3.55:fail \
        vetrama__inv_4:pd:4.45:fail vetrama__inv_4:pd:3.61:pass vetrama__inv_4:pd:4.39:pass \
        vetrama__inv_4:pu:3.55:fail vetrama__inv_4:pu:4.45:fail vetrama__inv_4:pu:3.61:pass vetrama__inv_4:pu:4.39:pass ;;
drive-limits-hd)
    need build/drive/drive.json || exit 1
    limit_cases check vetrama__inv_1:pd:0.74h:fail vetrama__inv_1:pd:0.76h:pass \
        vetrama__inv_1:pu:0.99h:fail vetrama__inv_1:pu:1.01h:pass ;;
drive-report)
    need build/drive/drive.md || exit 1
    rep=$(committed reports/drive.md) || exit 1
    same_report "$rep" build/drive/drive.md || exit 1
    echo "reports/drive.md current ($(grep -c '^| vetrama__' "$rep") cells)" ;;
drive-hd)
    need build/drive/drive.json || exit 1
    python3 $py check build/drive/drive.json ;;
drive-damage-weak)
    c=vetrama__einvp_1
    need build/extract/$c.nopex.spice || exit 1
    # Every pfet of the copy twice as long (narrower would leave the models' smallest width bin).
    awk '/pfet/ { for (i = 1; i <= NF; i++) if ($i ~ /^l=/) { split($i, a, "="); $i = sprintf("l=%.2f", a[2] * 2) } } { print }' \
        build/extract/$c.nopex.spice >$d/$c.weak.spice
    python3 $py measure $d/weak.json $c=$d/$c.weak.spice || exit 1
    out=$(python3 $py check $d/weak.json) && { echo "not caught: $out"; exit 1; }
    [[ $out == *"$c pull-up"* ]] || { echo "caught, but not as $c's pull-up: $out"; exit 1; }
    echo "caught: $out" ;;
drive-damage-report)
    need build/drive/drive.md || exit 1
    # The first current of the table one tenth higher.
    awk 'done != 1 && /^\| vetrama__/ { split($0, f, "|"); v = f[3] + 0; sub(f[3], sprintf(" %.1f ", v * 1.1)); done = 1 } { print }' \
        build/drive/drive.md >$d/drive.damaged.md
    out=$(same_report $d/drive.damaged.md build/drive/drive.md) && { echo "not caught: the damaged copy equals the build's"; exit 1; }
    echo "caught: $out" ;;
*) echo "unknown check $name"; exit 1 ;;
esac
