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
#                       models (a reduced model deck with the pfet threshold moved),
#                       raw (a repeat extraction with one capacitor's nodes swapped and moved),
#                       energy (inv_1's report with every energy figure x2 and its body hash
#                       recomputed: the reduced run must differ in those figures alone),
#                       leak (VPWR leaking to VGND through 100 kOhm: the energy windows' tails
#                       must name a transition not over)
#   char-limits-KIND    cases just past and just inside a limit of the lab's checks, through the
#                       lab's own function, on inv_1's reduced run and report (src/verify/
#                       char_limits.py): digits (a report figure within one unit of its last
#                       digit of the reduced run: +-1 unit passes, +-2 fails naming it), mc-sigma,
#                       mc-mean (the Monte Carlo rows' ratio and standard-error limits),
#                       ramp-agree, ramp-window, energy-tail, swing (the run's own gates)
#   char-extract-repeat the kit ebufn_1 and mux2i_1, extracted in two working folders of other
#                       names than make's, give identical netlists (Magic alone wrote a coupling
#                       capacitor's nodes in another order there; the reports' hashes depend on
#                       these bytes)
# Prints one detail line last; exit 0 = PASS.
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
source src/kit.sh || exit 1
lab=src/characterise/lab/char.py
# extract_twice CELL DIR: extracts kit cell CELL into DIR/CELL.d and a short-named temporary
# folder (Magic's order moved with the length of the working folder's path); sets $detail;
# returns 0 if the two pex and the two nopex netlists are identical. VV_DAMAGE=raw swaps the
# nodes of the second copy's first capacitor and moves it last (what Magic did uncorrected).
extract_twice() {
    local cell=$1 d=$2 gds=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds k
    rm -rf "$d"; mkdir -p "$d"
    local a=$PWD/$d/$cell.d b
    b=$(mktemp -d /tmp/vr.XXXX) || return 1
    for w in "$a" "$b"; do
        VV_CELL=$cell VV_LAYOUT=$gds VV_OUT=$w src/verify/run_magic.sh "$d/log" \
            src/characterise/extract.tcl 2>&1 || { detail="$cell: extraction failed ($d/log)"; return 1; }
    done
    if [ "$VV_DAMAGE" = raw ]; then
        k=$b/$cell.pex.spice
        awk '/^C[0-9]+ / && !done { t=$2; $2=$3; $3=t; held=$0; done=1; next }
             /^\.ends/ && held { print held } { print }' "$k" >"$k.tmp" && mv "$k.tmp" "$k"
    fi
    detail="$cell: pex and nopex identical"
    for k in pex nopex; do
        cmp -s "$a/$cell.$k.spice" "$b/$cell.$k.spice" && continue
        detail="$cell: $k netlists differ between two working folders: $(diff "$a/$cell.$k.spice" \
            "$b/$cell.$k.spice" | sed -n 2p)"
        rm -rf "$b"; return 1
    done
    rm -rf "$b"
}

case $1 in
    char-extract-repeat)
        for c in sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__mux2i_1; do
            extract_twice $c build/test/char/repeat/$c || { echo "$detail"; exit 1; }
            all="$all${all:+; }$detail"
        done
        echo "$all; two working folders each" ;;
    char-damage-raw)
        if VV_DAMAGE=raw extract_twice sky130_fd_sc_hd__ebufn_1 build/test/char/repeat-raw; then
            echo "not caught: $detail"; exit 1
        fi
        echo "caught: $detail" ;;
    char-reduced) python3 $lab reduced-check ;;
    char-limits-*) python3 src/verify/char_limits.py "${1#char-limits-}" ;;
    char-summary) python3 $lab summary-check ;;
    char-models-*) python3 $lab models "${1#char-models-}" ;;
    char-damage-*) python3 $lab damage "${1#char-damage-}" ;;
    char-*) python3 $lab verdict "${1#char-}" ;;
    *) echo "unknown check $1"; exit 1 ;;
esac
