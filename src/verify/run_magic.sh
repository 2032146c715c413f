#!/bin/bash
# run_magic.sh LOG SCRIPT: runs a Magic batch script quietly (VV_* variables pass the arguments).
# Output goes to LOG; on failure prints the script's "vetrama:" line(s) (or a named error) and exits 1.
source "$(dirname "$(readlink -f "$0")")/../kit.sh" || exit 1
log=$1; script=$2
mkdir -p "$(dirname "$log")"
magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$script" </dev/null >"$log" 2>&1
rc=$?
if [ $rc -ne 0 ] || grep -q '^vetrama:' "$log"; then
    if grep -q '^vetrama:' "$log"; then grep '^vetrama:' "$log" | head -3 >&2
    else echo "vetrama: magic $(basename "$script") failed (exit $rc), see $log" >&2; fi
    exit 1
fi
exit 0
