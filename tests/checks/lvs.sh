#!/bin/bash
# tests/checks/lvs.sh CHECK: the LVS pass criterion itself (src/verify/netgen_lvs.sh, the one every
# LVS of the project uses), on the hand-drawn pair tests/cases/lvs_nfet (vlvs_nfet: one nfet W 0.42
# L 0.15 drawn by draw.tcl, against its xschem schematic) and on the shared case c-lvs1. tests/check
# hands it the names lvs-selftest-* and lvs-case-* (lvs-CELL is the per-cell LVS).
#   lvs-selftest-match        the pair: match (the control of every case below)
#   lvs-selftest-property     schematic W 0.50 against the drawn 0.42: property errors
#   lvs-selftest-pin          schematic pin GATE for the drawn G: pins differ
#   lvs-selftest-{w,l}-past-{up,down}    the schematic's W (L) x (1 +- 1.1 t), t the tolerance the
#                             kit's netgen setup gives nfet_01v8 (read from $PDK_ROOT now, 1 %):
#                             must fail with property errors naming M1 and the changed value
#   lvs-selftest-{w,l}-inside-{up,down}  x (1 +- 0.9 t): must match
#   lvs-selftest-ports        the first two ports of the schematic's .subckt line swapped (names
#                             unchanged): must fail naming both
#   lvs-selftest-bug-tolerance  a copy of the criterion with W and L held to 2 %
#                             (tests/cases/lvs_bugs/loose_tolerance.patch, a deliberate test bug)
#                             matches the four cases just past 1 %, which the criterion fails
#   lvs-selftest-bug-ports    a copy without the port-order part (no_port_order.patch) matches the
#                             swapped ports, which the criterion fails
#   lvs-case-c-lvs1           the shared case /work/shared/cases/c-lvs1: each row of its README table
#                             (file -> verdict) against build/mag/<cell>.mag extracted by
#                             src/verify/extract.tcl gives that verdict; a failure names the device
#                             and the new W or L, or the two swapped ports
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
root=$PWD; v=$root/src/verify
source src/kit.sh || exit 1
source tests/cases.sh
source tests/patched.sh
name=$1
t=tests/cases/lvs_nfet; cell=vlvs_nfet; dev=XM1
setup=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
cases() { python3 tests/checks/lvs_cases.py "$@"; }

# pair K: draws the pair into build/verify/lvs_selftest/K/mag and runs the schematic S (default
# vlvs_nfet) through src/verify/lvs.sh into K/lvs; sets $d, $r and $rc (lvs.sh's output and status).
pair() {
    d=build/verify/lvs_selftest/$1; rm -rf $d; mkdir -p $d
    r=$(VV_OUT=$root/$d/mag "$v/run_magic.sh" $d/draw.log $t/draw.tcl 2>&1) || { rc=2; return; }
    r=$("$v/lvs.sh" $cell $d/mag/$cell.mag $t/${2:-vlvs_nfet}.sch $d/lvs 2>&1); rc=$?
}

# control K: the undamaged pair through the criterion; exits (FAIL) unless it matches.
control() {
    pair $1
    [ $rc = 0 ] && [ "$r" = match ] || { echo "control: the undamaged pair does not match: $r"; exit 1; }
}

# judge CRITERION DIR REF: runs the criterion script CRITERION on the pair's extraction against the
# reference netlist REF (work in DIR); sets $r and $rc.
judge() { r=$("$1" $cell $d/lvs/lay.spice "$3" $cell "$2" 2>&1); rc=$?; }

# scaled KIND SIGN F: writes the schematic netlist with M1's W or L times 1 + SIGN F t into
# $d/ref_KIND.spice; sets $what ("XM1 W=0.42 -> 0.42462") and $ref.
scaled() {
    local tol
    tol=$(cases tolerance "$setup" sky130_fd_pr__nfet_01v8) || { echo "$tol"; exit 1; }
    read -r _ tw _ tl <<<"$tol"
    local tv=$tw; [ "$1" = l ] && tv=$tl
    ref=$d/ref_$1.spice
    what=$(cases scale $d/lvs/ref.spice $dev "${1^^}" "$(awk -v s="$2$3" -v t="$tv" 'BEGIN{printf "%.10g", 1 + s * t}')" $ref) \
        || { echo "$what"; exit 1; }
}

# named R WORDS...: returns 0 if the failure reason R names every word as a whole word.
named() {
    local r=$1 w; shift
    for w in "$@"; do grep -qwF -- "$w" <<<"$r" || return 1; done
}

# bug_copy PATCH: a copy of the code under build/test/lvs_bug/NAME with the deliberate test bug
# PATCH applied (tests/patched.sh); prints the damaged copy's netgen_lvs.sh.
bug_copy() {
    local c=build/test/lvs_bug/$(basename "$1" .patch)
    patched_copy "$1" $c || return 1
    echo "$root/$c/damaged/src/verify/netgen_lvs.sh"
}

case $name in
lvs-selftest-match)
    pair match
    [ $rc = 0 ] && [ "$r" = match ] || { echo "$r"; exit 1; }
    echo "$r" ;;
lvs-selftest-property)
    pair property vlvs_nfet_badw
    [ $rc = 1 ] && [[ $r == "property errors"* ]] || { echo "not caught: $r"; exit 1; }
    echo "caught: W 0.42 vs 0.50 ($r)" ;;
lvs-selftest-pin)
    pair pin vlvs_nfet_badpin
    [ $rc = 1 ] && [[ $r == "pins differ"* ]] || { echo "not caught: $r"; exit 1; }
    echo "caught: pin G vs GATE ($r)" ;;
lvs-selftest-[wl]-past-up|lvs-selftest-[wl]-past-down|lvs-selftest-[wl]-inside-up|lvs-selftest-[wl]-inside-down)
    k=${name#lvs-selftest-}; IFS=- read -r p side dir <<<"$k"
    sign=+; [ $dir = down ] && sign=-
    f=1.1; [ $side = inside ] && f=0.9
    control $k
    scaled $p $sign $f
    judge "$v/netgen_lvs.sh" $d/$k $ref
    if [ $side = inside ]; then
        [ $rc = 0 ] && [ "$r" = match ] || { echo "refused just inside the tolerance: $what: $r"; exit 1; }
        echo "match: $what (${sign}$f x the kit's tolerance)"
    else
        [ $rc = 1 ] && [[ $r == "property errors"* ]] && named "$r" "${dev#X}" "${p^^}=${what##* }" \
            || { echo "not caught just past the tolerance: $what: $r"; exit 1; }
        echo "caught: $what (${sign}$f x the kit's tolerance): $r"
    fi ;;
lvs-selftest-ports)
    control ports
    what=$(cases swap $d/lvs/ref.spice $cell $d/ref_ports.spice) || { echo "$what"; exit 1; }
    judge "$v/netgen_lvs.sh" $d/ports $d/ref_ports.spice
    read -r a _ b <<<"$what"
    [ $rc = 1 ] && [[ $r == "ports in another order"* ]] && named "$r" "$a" "$b" \
        || { echo "not caught: ports $what swapped in the .subckt line: $r"; exit 1; }
    echo "caught: $what swapped in the .subckt line: $r" ;;
lvs-selftest-bug-tolerance)
    control bug-tolerance
    bug=$(bug_copy tests/cases/lvs_bugs/loose_tolerance.patch) || { echo "$bug"; exit 1; }
    out=""
    for p in w l; do for sign in + -; do
        scaled $p $sign 1.1
        judge "$v/netgen_lvs.sh" $d/$p$sign $ref
        [ $rc = 1 ] || { echo "the criterion itself passes $what: $r"; exit 1; }
        judge "$bug" $d/bug$p$sign $ref
        [ $rc = 0 ] && [ "$r" = match ] || { echo "not shown: the copy held to 2 % refuses $what: $r"; exit 1; }
        out="$out, $what"
    done; done
    echo "caught: a copy held to 2 % (tests/cases/lvs_bugs/loose_tolerance.patch) matches what the criterion fails:${out#,}" ;;
lvs-selftest-bug-ports)
    control bug-ports
    bug=$(bug_copy tests/cases/lvs_bugs/no_port_order.patch) || { echo "$bug"; exit 1; }
    what=$(cases swap $d/lvs/ref.spice $cell $d/ref_ports.spice) || { echo "$what"; exit 1; }
    judge "$v/netgen_lvs.sh" $d/ports $d/ref_ports.spice
    [ $rc = 1 ] || { echo "the criterion itself passes ports $what swapped: $r"; exit 1; }
    judge "$bug" $d/bug $d/ref_ports.spice
    [ $rc = 0 ] && [ "$r" = match ] || { echo "not shown: the copy without port order refuses $what swapped: $r"; exit 1; }
    echo "caught: a copy without the port-order part (tests/cases/lvs_bugs/no_port_order.patch) matches $what swapped, which the criterion fails" ;;
lvs-case-*)
    c=${name#lvs-case-}
    cd_=$(case_dir "$c") || { echo "$cd_"; exit 1; }
    rows=$(cases rows "$cd_/README.md") || { echo "$rows"; exit 1; }
    d=build/verify/lvs_case/$c; rm -rf $d; mkdir -p $d
    out=""; bad=""
    while IFS=$'\t' read -r file verdict words; do
        lc=${file%%.*}; words=${words//$'\t'/ }
        if [ ! -s $d/$lc.spice ]; then
            e=$(VV_CELL=$lc VV_LAYOUT=$root/build/mag/$lc.mag VV_OUT=$root/$d/$lc.spice \
                "$v/run_magic.sh" $d/$lc.extract.log "$v/extract.tcl" 2>&1) || { echo "$e"; exit 1; }
        fi
        r=$("$v/netgen_lvs.sh" $lc $d/$lc.spice "$cd_/$file" $lc $d/${file%.spice} 2>&1); rc=$?
        [ $rc = 2 ] && { echo "$file: $r"; exit 1; }
        # shellcheck disable=SC2086
        if [ $verdict = match ]; then
            [ $rc = 0 ] && out="$out; $file match" || bad="$bad; $file must match: $r"
        elif [ $rc = 1 ] && named "$r" $words; then
            out="$out; $file fails (${r%%:*}) naming $words"
        else
            bad="$bad; $file must fail naming $words: $r"
        fi
    done <<<"$rows"
    [ -z "$bad" ] || { echo "${bad#; }"; exit 1; }
    echo "every row as $c/README.md states: ${out#; }" ;;
*) echo "unknown check $name"; exit 1 ;;
esac
