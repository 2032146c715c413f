#!/bin/bash
# tests/checks/xor.sh CHECK: no vetrama cell is a copy of a kit cell (issues 8 and 23).
#   xor-kit          KLayout XOR on diff, poly, li1, met1 of every built cell against every
#                    sky130_fd_sc_hd cell (read from $PDK_ROOT now), in each of the four row
#                    orientations at any offset (src/verify/kit_xor.py), finds no copy
#   xor-damage-KIND  a kit cell's layers presented as one of ours (src/verify/kit_copy.py) must be
#                    reported a copy naming that kit cell: same (as drawn), moved (half a site
#                    right, one row up), mirror (left-right), flip (top-bottom, as in a flipped row),
#                    rot180, devices (diff and poly alone, mirrored and moved: the transistors copied),
#                    dbu (moved, in a GDS of database unit 0.0005 um instead of the kit's 0.001)
#   xor-case         the shared case c-xor1 (tests/cases.sh), run from its folder: every variant
#                    of its README's table gets the verdict stated there (tests/checks/xor_case.py)
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
source src/kit.sh || exit 1
source tests/cases.sh
py=build/venv/bin/python
[ -x $py ] || { echo "vetrama: build/venv missing (make builds it)"; exit 1; }
d=build/test/xor; mkdir -p $d/none

# damage KIND: prints "KITCELL|TRANSFORM|LAYERS[|DBU]" of the damaged copy KIND.
damage() {
    case $1 in
        same) echo "sky130_fd_sc_hd__inv_1|r0 0,0|diff,poly,li1,met1" ;;
        moved) echo "sky130_fd_sc_hd__nand2_1|r0 0.23,2.72|diff,poly,li1,met1" ;;
        mirror) echo "sky130_fd_sc_hd__mux2_1|m90 4.14,0|diff,poly,li1,met1" ;;
        flip) echo "sky130_fd_sc_hd__a21oi_1|m0 0,2.72|diff,poly,li1,met1" ;;
        rot180) echo "sky130_fd_sc_hd__o21ai_1|r180 2.76,2.72|diff,poly,li1,met1" ;;
        devices) echo "sky130_fd_sc_hd__mux2i_1|m90 7.0,0.46|diff,poly" ;;
        dbu) echo "sky130_fd_sc_hd__nor2_1|r0 0.46,0|diff,poly,li1,met1|0.0005" ;;
    esac
}

case $1 in
xor-kit)
    $py src/verify/kit_xor.py build/gds ;;
xor-damage-*)
    kind=${1#xor-damage-}
    IFS='|' read -r kit trans layers dbu <<<"$(damage $kind)"
    [ -n "$kit" ] || { echo "unknown damage $kind"; exit 1; }
    $py src/verify/kit_copy.py $kit vetrama__fake_1 $d/$kind.gds --trans "$trans" --layers $layers ${dbu:+--dbu $dbu} || exit 1
    r=$($py src/verify/kit_xor.py $d/none $d/$kind.gds); rc=$?
    [ $rc = 1 ] && [[ $r == *"vetrama__fake_1 = $kit "* ]] || { echo "not caught: $kit ($trans, $layers): $r"; exit 1; }
    echo "caught: $kit placed by '$trans' ($layers${dbu:+, dbu $dbu}): $r" ;;
xor-case)
    c=$(case_dir c-xor1) || { echo "$c"; exit 1; }
    $py tests/checks/xor_case.py "$c" $d/case ;;
*) echo "unknown check $1"; exit 1 ;;
esac
