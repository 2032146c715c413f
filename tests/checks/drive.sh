#!/bin/bash
# tests/checks/drive.sh NAME (issue 3): the output drive beside hd (src/characterise/drive.py).
# Prints one line; exits 0 on PASS.
#   drive-report         reports/drive.md as committed equals the one written from this build
#   drive-hd             every drive-1 cell pulls down and up at least as hard as its hd cell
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
case $name in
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
