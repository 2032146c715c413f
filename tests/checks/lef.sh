#!/bin/bash
# tests/checks/lef.sh NAME (issue 6): the library LEF. Prints one line; exit 0 = PASS.
#   lef-equal        lef/vetrama.lef regenerated from build/lef (src/library/lef_lib.tcl) = committed
#   lef-CELL         the cell's macro (build/lef/CELL.lef, copied verbatim into the library LEF):
#                    0.005 um grid, pins inside their nets' metal in the GDS, li1/met1 beyond the
#                    pins under OBS (src/library/lef_check.py)
#   lef-damage-pin   inv_1's pin A moved one site in a copy: the cell check and the comparison
#                    with the undamaged macro must catch it
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
name=$1
cells=$(python3 -c "import sys; sys.path.insert(0, 'src/library'); import catalogue; print(' '.join(catalogue.all_cells()))")
case $name in
lef-equal)
    lefs=""
    for c in $cells; do need build/lef/$c.lef || exit 1; lefs="$lefs build/lef/$c.lef"; done
    mkdir -p $WORK/lef
    tclsh src/library/lef_lib.tcl $lefs >$WORK/lef/vetrama.lef || { echo "lef_lib.tcl failed"; exit 1; }
    lef=$(committed lef/vetrama.lef) || exit 1
    $PY src/library/lef_check.py equal $WORK/lef/vetrama.lef "$lef" ;;
lef-damage-pin)
    need build/gds/vetrama__inv_1.gds build/lef/vetrama__inv_1.lef || exit 1
    $PY src/library/lef_check.py damage-pin vetrama__inv_1 A build/lef/vetrama__inv_1.lef build/gds/vetrama__inv_1.gds $WORK/damage-pin ;;
lef-*)
    cell=${name#lef-}
    need build/gds/$cell.gds build/lef/$cell.lef || exit 1
    $PY src/library/lef_check.py cell $cell build/lef/$cell.lef build/gds/$cell.gds ;;
*) echo "unknown check $name"; exit 1 ;;
esac
