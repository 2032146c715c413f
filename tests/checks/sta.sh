#!/bin/bash
# tests/checks/sta.sh NAME (issue 6): OpenSTA on the committed Liberty files. Prints one line.
#   sta-CORNER       reads lib/vetrama__CORNER.lib with no warning and times a netlist that uses
#                    every cell (src/library/sta_check.py)
#   sta-damage       a copy naming an undefined table template must be reported
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
name=$1
case $name in
sta-damage)
    lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
    python3 src/library/sta_check.py damage "$lib" $WORK/sta/damage ;;
sta-*)
    c=${name#sta-}
    lib=$(committed lib/vetrama__$c.lib) || exit 1
    python3 src/library/sta_check.py "$lib" $WORK/sta/$c ;;
*) echo "unknown check $name"; exit 1 ;;
esac
