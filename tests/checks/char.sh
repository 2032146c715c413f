#!/bin/bash
# tests/checks/char.sh CHECK: the characterisation checks of issue 5 (src/characterise/lab;
# the reduced run they read is made by mk/char.mk, one make job per cell).
#   char-reduced        the reduced run (tt, ss, 30 Monte Carlo samples) of every logic and hd
#                       cell completed (its ngspice CPU time)
#   char-CELL           reports/CELL.md is current (inputs hash: bench sources, the cell's and
#                       its hd cells' netlists), intact (body hash), and the reduced run equals
#                       its tt and ss figures (Monte Carlo: statistically)
#   char-summary        reports/summary.md is current and intact
#   char-models-SECTION the reduced model deck of a kit section (../liberty_models.py, with the
#                       hd cells' pfet_01v8_hvt, only the size bins the netlists use) gives the
#                       same device currents at every kept size (tt_mm: the same mismatch draws)
#                       as the kit's full section
#   char-damage-KIND    a damaged copy is caught: edited (report edited by hand), summary (the
#                       summary edited by hand), stale (netlist
#                       changed), noswitch (output tied to VGND), missing (no extracted netlist),
#                       models (a reduced model deck with the pfet threshold moved)
# Prints one detail line last; exit 0 = PASS.
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
lab=src/characterise/lab/char.py
case $1 in
    char-reduced) python3 $lab reduced-check ;;
    char-summary) python3 $lab summary-check ;;
    char-models-*) python3 $lab models "${1#char-models-}" ;;
    char-damage-*) python3 $lab damage "${1#char-damage-}" ;;
    char-*) python3 $lab verdict "${1#char-}" ;;
    *) echo "unknown check $1"; exit 1 ;;
esac
