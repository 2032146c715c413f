#!/bin/bash
# tests/checks/xor.sh CHECK: no vetrama cell equals a kit cell (issue 8).
#   xor-kit      KLayout XOR on diff, poly, li1, met1 of every built cell against every
#                sky130_fd_sc_hd cell (read from $PDK_ROOT now) finds no equal pair
#   xor-damage   a kit cell's layers presented as one of ours must be reported equal (caught)
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
source src/kit.sh || exit 1
py=build/venv/bin/python
[ -x $py ] || { echo "vetrama: build/venv missing (make builds it)"; exit 1; }
d=build/test/xor; mkdir -p $d/none
case $1 in
xor-kit)
    $py src/verify/kit_xor.py build/gds ;;
xor-damage)
    $py src/verify/kit_copy.py sky130_fd_sc_hd__inv_1 vetrama__inv_1 $d/fake.gds || exit 1
    r=$($py src/verify/kit_xor.py $d/none $d/fake.gds); rc=$?
    [ $rc = 1 ] || { echo "not caught: $r"; exit 1; }
    echo "caught: $r" ;;
*) echo "unknown check $1"; exit 1 ;;
esac
