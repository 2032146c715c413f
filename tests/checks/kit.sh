#!/bin/bash
# tests/checks/kit.sh CHECK: the kit is refused at once when it is not sky130A under $PDK_ROOT
# (mk/kit.mk for make, src/kit.sh for the shell). Prints one detail line; exits 0 on PASS.
#   kit-name   PDK=nokit: `make -n all`, `make -n test` and bin/vetrama on inv_1 each fail with
#              exactly one line naming nokit as "not supported", start no tool, write nothing
#   kit-root   PDK_ROOT an empty folder under build/test/kit: the same, one line naming the
#              folder ("sky130A not found under PDK_ROOT=FOLDER")
#   kit-good   the control: with the real settings `make -n all` succeeds and bin/vetrama builds
#              inv_1 into build/test/kit/good; the same tool log sees the tools start
# "Start no tool": the commands run with a PATH whose first folder holds a logging wrapper of
# every tool the build uses; "write nothing": their TMPDIR stays empty and bin/vetrama's -o
# folder is not created.
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
root=$PWD; check=$1; w=build/test/kit/$check
rm -rf "$w"; mkdir -p "$w/bin" "$w/tmp"
for t in python3 tclsh magic xschem klayout ngspice netgen yosys openroad sta iverilog; do
    real=$(command -v $t) || continue
    printf '#!/bin/sh\necho "%s $*" >>"%s"\nexec "%s" "$@"\n' "$t" "$root/$w/tools.log" "$real" >"$w/bin/$t"
    chmod +x "$w/bin/$t"
done
: >"$w/tools.log"

# run NAME ENV... -- CMD...: runs CMD with ENV, the wrappers first in PATH, TMPDIR $w/tmp and
# no make state of the caller; sets $out (stdout and stderr) and $rc.
run() {
    local envs=()
    while [ "$1" != -- ]; do envs+=("$1"); shift; done; shift
    out=$(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL "${envs[@]}" PATH="$root/$w/bin:$PATH" \
        TMPDIR="$root/$w/tmp" "$@" 2>&1); rc=$?
}

# refused WHAT ENV...: the three commands under ENV each fail with one line containing WHAT,
# start no tool, write nothing; sets $detail.
refused() {
    local what=$1 o; shift
    local cmds=("make -n all" "make -n test" "bin/vetrama cells/vetrama__inv_1.sch -o build/test/kit/out")
    rm -rf build/test/kit/out
    for c in "${cmds[@]}"; do
        # shellcheck disable=SC2086
        run "$@" -- $c
        [ $rc -ne 0 ] || { detail="$c: not refused (exit 0)"; return 1; }
        [ "$(printf '%s\n' "$out" | wc -l)" = 1 ] && [[ $out == *"$what"* ]] \
            || { detail="$c: not one line naming $what: $(printf '%s' "$out" | head -3 | tr '\n' '|')"; return 1; }
        [ -s "$w/tools.log" ] && { detail="$c: started $(head -1 "$w/tools.log") before refusing"; return 1; }
        o=$(ls -A "$w/tmp")
        [ -z "$o" ] || { detail="$c: wrote $w/tmp/$o"; return 1; }
        [ -e build/test/kit/out ] && { detail="$c: wrote build/test/kit/out"; return 1; }
    done
    detail="make -n all, make -n test, bin/vetrama: each refused at once with one line, nothing started or written: ${out#vetrama: }"
}

case $check in
kit-name)
    refused "kit nokit: not supported" PDK=nokit || { echo "$detail"; exit 1; }
    echo "$detail" ;;
kit-root)
    mkdir -p "$w/empty"
    refused "kit sky130A not found under PDK_ROOT=$root/$w/empty" PDK_ROOT="$root/$w/empty" || { echo "$detail"; exit 1; }
    echo "$detail" ;;
kit-good)
    source src/kit.sh || exit 1
    run -- make -n all
    [ $rc = 0 ] || { echo "make -n all failed (exit $rc): $(printf '%s' "$out" | tail -1)"; exit 1; }
    grep -q '^python3 ' "$w/tools.log" \
        || { echo "make -n all: the tool log saw no python3 (the wrappers would miss a start)"; exit 1; }
    : >"$w/tools.log"
    g=build/test/kit/good; rm -rf $g
    run -- bin/vetrama cells/vetrama__inv_1.sch -o $g
    [ $rc = 0 ] || { echo "bin/vetrama failed (exit $rc): $(printf '%s' "$out" | tail -1)"; exit 1; }
    for f in gds/vetrama__inv_1.gds mag/vetrama__inv_1.mag lef/vetrama__inv_1.lef netlist/vetrama__inv_1.spice; do
        [ -s $g/$f ] || { echo "bin/vetrama wrote no $g/$f"; exit 1; }
    done
    for t in xschem magic; do
        grep -q "^$t " "$w/tools.log" || { echo "bin/vetrama: the tool log saw no $t start"; exit 1; }
    done
    echo "PDK=$PDK PDK_ROOT=$PDK_ROOT: make -n all succeeds; bin/vetrama built inv_1 into $g (gds, mag, lef, netlist); the tool log saw python3, xschem and magic start" ;;
*) echo "unknown check $check"; exit 1 ;;
esac
