#!/bin/bash
# tests/checks/synth.sh CHECK: the synthesiser's own checks (issues 3 and 13). Prints one detail line;
# exits 0 on PASS.
#   synth-bad-CASE     bin/vetrama rejects tests/cases/bad_CASE.sch with one line naming the cell
#                      and the cause, and leaves earlier outputs of the cell untouched
#   synth-new-CASE     tests/cases/new_CASE.sch (a cell the library does not have) comes out with
#                      0 errors in both DRC tools between taps and an LVS match
#   synth-repeat       two builds of one cell give byte-identical GDS
#   synth-damage-KIND  a cell drawn with a damage (contact: the only contacts of a node removed;
#                      swap: two inputs of an asymmetric cell swapped; cut: an inner node cut)
#                      is refused by bin/vetrama's self-check (one line, earlier outputs kept), and
#                      the same damaged views, drawn by Magic alone, fail this harness's LVS or
#                      DRC: PASS means caught by both (the undamaged build, the control, passes)
#   synth-selfcheck-drc  bin/vetrama refuses a cell drawn with a met1 square 0.06 um above the
#                      VGND rail: its line names the rule (met1.2) and a location over the square
#   synth-selfcheck-lvs  bin/vetrama refuses mux2_1 with its pins A0 and A1 swapped (DRC-clean;
#                      the kit's KLayout LVS lets it pass): its line names both pins
#   synth-selfcheck-ports  a copy of the engine (bin, src, tech under build/test) with a deliberate
#                      test bug (tests/cases/lvs_bugs/engine_port_order.patch: the ports left in
#                      the order they were drawn, power first) builds mux2_1: bin/vetrama's
#                      self-check refuses it in LVS naming the ports that moved (the real engine
#                      numbers them in the schematic's .subckt order: the control)
#   synth-drawn        the committed schematics and symbols are what their scripts draw
#                      (cells/draw_cells.py, tests/cases/draw_cases.py), file for file
#   synth-drawn-damage the same comparison refuses a copy of cells/draw_cells.py whose drive unit
#                      has its P width 0.01 um narrower (every cell at the unit differs)
#   synth-bench-current reports/synth-cpu.md (the synthesis CPU benchmark, `make bench-synth`) ran
#                      on the engine's sources and schematics as they are, every cell and test gate
#   synth-bench-stale  the same comparison refuses three copies of that report: one schematic's
#                      hash changed, the engine's hash changed, one cell's row left out
# The damages come from $VETRAMA_DAMAGE (src/views/draw.tcl), applied to the drawing before the
# views are written; nothing turns the self-check off.
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
source src/kit.sh || exit 1
root=$PWD; v=$root/src/verify; w=build/test/synth
check=$1
mkdir -p $w

# drawn_diff OUT REF: prints the .sch/.sym files drawn into OUT that are missing from REF or differ.
drawn_diff() {
    local f
    for f in "$1"/*.sch "$1"/*.sym; do
        [ -e "$f" ] || continue
        cmp -s "$f" "$2/$(basename "$f")" || printf '%s ' "$(basename "$f")"
    done
}

# bench_stale REPORT: prints why the synthesis CPU benchmark REPORT does not stand for the engine's
# sources and the schematics as they are now (nothing if it does).
bench_stale() {
    local engine sch cell row
    [ -f "$1" ] || { echo "no report $1"; return; }
    engine=$(src/library/engine_sha.sh) || { echo "cannot hash the engine"; return; }
    grep -qx "engine sha256 $engine" "$1" || echo "engine sources changed since the benchmark ran (now $engine);"
    for sch in cells/vetrama__*.sch tests/cases/new_*.sch; do
        cell=$(basename "$sch" .sch)
        row=$(grep "^| $cell | " "$1")
        [ -n "$row" ] || { echo "no row for $cell;"; continue; }
        [[ $row == *"| $(sha256sum "$sch" | cut -c1-16) |" ]] || echo "$cell's schematic changed since;"
    done
}

# expect CASE: returns the words the error for bad_CASE must contain.
expect() {
    case $1 in
        unknown_device) echo "unknown device" ;;
        narrow_w) echo "below 0.36" ;;
        floating_gate) echo "floating" ;;
        missing_vgnd) echo "missing power pin VGND" ;;
        misspelt_pin) echo "missing power pin VPWR" ;;
        rail_short) echo "connects VPWR to VGND" ;;
        dangling_pin) echo "connects to no device" ;;
        unroutable) echo "cannot be routed" ;;
        unfoldable_nand2) echo "device XMN1: W=0.65 um cannot be folded" ;;
        unfoldable_p) echo "device XMP1: W=0.82 um cannot be folded" ;;
    esac
}

# clean CELL GDS DIR: prints "drc 0/0, lvs match" and returns 0 if CELL is clean between taps and matches SCH.
clean() {
    local cell=$1 sch=$2 d=$3 m k l
    VV_CELL=$cell VV_GDS=$root/$d/gds/$cell.gds VV_TAP=$root/build/gds/vetrama__tap_1.gds \
        VV_OUT=$root/$d/wrap__$cell.gds "$v/run_magic.sh" $d/wrap-$cell.log "$v/wrap_taps.tcl" || return 1
    m=$("$v/magic_drc.sh" wrap__$cell $d/wrap__$cell.gds $d/$cell.magic.txt) || { echo "magic: $m"; return 1; }
    k=$("$v/klayout_drc.sh" wrap__$cell $d/wrap__$cell.gds $root/$d/$cell.lyrdb) || { echo "klayout: $k"; return 1; }
    l=$("$v/lvs.sh" $cell $d/mag/$cell.mag $sch $d/lvs-$cell 2>&1)
    echo "drc magic $m klayout $k, lvs $l"
    [ "$m" = 0 ] && [ "$k" = 0 ] && [ "$l" = match ]
}

# refused CELL DIR DMG: builds cells/CELL.sch into DIR over a sentinel GDS with VETRAMA_DAMAGE=DMG;
# prints bin/vetrama's error and returns 0 if it exits 1 with one line "vetrama: CELL: self-check: ..."
# and leaves the sentinel as it was.
refused() {
    local cell=$1 d=$2 dmg=$3 err rc
    rm -rf $d; mkdir -p $d/gds; echo sentinel >$d/gds/$cell.gds
    err=$(VETRAMA_DAMAGE="$dmg" bin/vetrama cells/$cell.sch -o $d 2>&1 >/dev/null); rc=$?
    printf '%s\n' "$err"
    [ $rc -eq 1 ] && [ "$(printf '%s\n' "$err" | wc -l)" = 1 ] && [[ $err == "vetrama: $cell: self-check: "* ]] \
        && [ "$(cat $d/gds/$cell.gds)" = sentinel ]
}

# control CELL DIR: builds cells/CELL.sch undamaged into DIR; returns 0 if bin/vetrama accepts it.
control() {
    bin/vetrama cells/$1.sch -o $2 >$2.log 2>&1 || { echo "control: the undamaged $1 was refused: $(tail -n 1 $2.log)"; return 1; }
}

case $check in
synth-bad-*)
    c=${check#synth-bad-}; cell=bad_$c; d=$w/bad
    mkdir -p $d/gds; echo sentinel > $d/gds/$cell.gds
    err=$(bin/vetrama tests/cases/$cell.sch -o $d 2>&1 >/dev/null); rc=$?
    want=$(expect $c)
    if [ $rc -eq 0 ]; then echo "accepted a bad schematic"; exit 1; fi
    if [ "$(printf '%s\n' "$err" | wc -l)" != 1 ] || [[ $err != "vetrama: $cell: "* ]] || [[ $err != *"$want"* ]]; then
        echo "wrong message (want one line naming $cell with '$want'): $err"; exit 1
    fi
    [ "$(cat $d/gds/$cell.gds)" = sentinel ] || { echo "earlier output overwritten"; exit 1; }
    echo "rejected: $err" ;;
synth-new-*)
    cell=new_${check#synth-new-}; d=$w/new
    t0=$(date +%s%N)
    bin/vetrama tests/cases/$cell.sch -o $d >$d.$cell.log 2>&1 || { tail -n 1 $d.$cell.log; exit 1; }
    ms=$(( ($(date +%s%N) - t0) / 1000000 ))
    r=$(clean $cell tests/cases/$cell.sch $d) || { echo "$r"; exit 1; }
    echo "$r ($(grep -m1 SIZE $d/lef/$cell.lef | awk '{print $2/0.46}') sites, ${ms} ms)" ;;
synth-repeat)
    cell=vetrama__mux2_1
    for i in 1 2; do bin/vetrama cells/$cell.sch -o $w/repeat$i >/dev/null 2>&1 || { echo "build $i failed"; exit 1; }; done
    cmp -s $w/repeat1/gds/$cell.gds $w/repeat2/gds/$cell.gds || { echo "two builds of $cell differ"; exit 1; }
    echo "two builds of $cell: identical GDS ($(stat -c %s $w/repeat1/gds/$cell.gds) bytes)" ;;
synth-damage-*)
    kind=${check#synth-damage-}
    case $kind in
        contact) cell=vetrama__inv_1; dmg="contact Y" ;;
        swap) cell=vetrama__ebufn_1; dmg="swap A TE_B" ;;
        cut) cell=vetrama__mux2_1; dmg="cut A_SEL_B" ;;
        *) echo "unknown damage $kind"; exit 1 ;;
    esac
    d=$w/damage-$kind
    rm -rf $d; mkdir -p $d
    control $cell $d/control || exit 1
    e=$(refused $cell $d/refused "$dmg") || { echo "not refused by bin/vetrama's self-check: $e"; exit 1; }
    # The same damage drawn by the engine's Magic stage alone (no bin/vetrama): its views for this harness.
    (cd $d && VETRAMA_DAMAGE="$dmg" VETRAMA_SPICE=$root/$d/control/netlist/$cell.spice VETRAMA_CELL=$cell \
        VETRAMA_OUT=$root/$d/views magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
        $root/src/run_magic.tcl </dev/null >$root/$d/views.log 2>&1)
    [ -s $d/views/gds/$cell.gds ] && [ -s $d/views/mag/$cell.mag ] || { echo "damaged views not drawn, see $d/views.log"; exit 1; }
    if r=$(clean $cell cells/$cell.sch $d/views 2>&1); then echo "not caught: $cell with '$dmg' is still clean: $r"; exit 1; fi
    echo "caught: $cell with '$dmg': $e; harness: $(printf '%s' "$r" | tail -n 1)" ;;
synth-selfcheck-drc)
    cell=vetrama__inv_1; d=$w/selfcheck-drc
    rm -rf $d; mkdir -p $d
    control $cell $d/control || exit 1
    e=$(refused $cell $d/refused spacing) || { echo "not refused by bin/vetrama's self-check: $e"; exit 1; }
    # The square sits mid-cell: the location named must cover the cell's middle.
    mid=$(awk '$1 == "SIZE" {print $2 / 2; exit}' $d/control/lef/$cell.lef)
    if [[ $e != *"(met1.2) at x "* ]] || ! awk -v m="$mid" -v e="$e" 'BEGIN {
            split(substr(e, index(e, "(met1.2) at x ") + 14), a, /[.][.]|,/); exit !(a[1] <= m && m <= a[2]) }'; then
        echo "refused, but not naming met1.2 at the cell's middle x=$mid: $e"; exit 1
    fi
    echo "refused: $e" ;;
synth-selfcheck-lvs)
    cell=vetrama__mux2_1; d=$w/selfcheck-lvs
    rm -rf $d; mkdir -p $d
    control $cell $d/control || exit 1
    e=$(refused $cell $d/refused "swap A0 A1") || { echo "not refused by bin/vetrama's self-check: $e"; exit 1; }
    if [[ $e != *"LVS"*"pins differ"* ]] || [[ $e != *A0* ]] || [[ $e != *A1* ]]; then
        echo "refused, but not naming the swapped pins A0 and A1 in LVS: $e"; exit 1
    fi
    echo "refused: $e" ;;
synth-selfcheck-ports)
    cell=vetrama__mux2_1; d=$w/selfcheck-ports; bug=tests/cases/lvs_bugs/engine_port_order.patch
    rm -rf $d; mkdir -p $d/engine
    control $cell $d/control || exit 1
    cp -a bin src tech $d/engine/
    # Outside any repository (git apply inside one skips paths that are not its own).
    e=$(cd $d/engine && GIT_CEILING_DIRECTORIES=$root/$d git apply $root/$bug 2>&1) \
        && grep -q "DELIBERATE TEST BUG" $d/engine/src/views/draw.tcl || { echo "deliberate bug $bug does not apply: $e"; exit 1; }
    mkdir -p $d/refused/gds; echo sentinel >$d/refused/gds/$cell.gds
    e=$($d/engine/bin/vetrama cells/$cell.sch -o $d/refused 2>&1 >/dev/null); rc=$?
    [ $rc = 1 ] && [ "$(printf '%s\n' "$e" | wc -l)" = 1 ] && [[ $e == "vetrama: $cell: self-check: LVS"*"ports in another order"* ]] \
        && [ "$(cat $d/refused/gds/$cell.gds)" = sentinel ] || { echo "not refused naming the port order: $e"; exit 1; }
    moved=$(grep -o '[A-Za-z0-9_]* is port' <<<"$e" | wc -l)
    [ "$moved" -ge 2 ] || { echo "refused, but naming fewer than two ports: $e"; exit 1; }
    echo "refused ($moved ports named): $(cut -c1-200 <<<"$e")..." ;;
synth-drawn)
    d=$w/drawn; rm -rf $d; mkdir -p $d/cells $d/cases
    python3 cells/draw_cells.py $d/cells >/dev/null && python3 tests/cases/draw_cases.py $d/cases >/dev/null \
        || { echo "a drawing script failed"; exit 1; }
    bad=$(drawn_diff $d/cells cells; drawn_diff $d/cases tests/cases)
    [ -z "$bad" ] || { echo "committed files differ from their script's drawing: $bad"; exit 1; }
    echo "$(ls $d/cells $d/cases | grep -c '\.s[cy][hm]$') schematics and symbols as their scripts draw them" ;;
synth-drawn-damage)
    d=$w/drawn-damage; rm -rf $d; mkdir -p $d/out
    sed 's/^UNIT = (0.52, 0.79)$/UNIT = (0.52, 0.78)/' cells/draw_cells.py >$d/draw_cells.py
    cmp -s cells/draw_cells.py $d/draw_cells.py && { echo "the damage did not apply (no UNIT line)"; exit 1; }
    python3 $d/draw_cells.py $d/out >/dev/null || { echo "the damaged script failed"; exit 1; }
    bad=$(drawn_diff $d/out cells)
    [ -n "$bad" ] || { echo "not caught: a drive unit of P 0.78 draws the committed schematics"; exit 1; }
    echo "caught: $(echo $bad | wc -w) files differ ($(echo $bad | cut -d' ' -f1-3) ...)" ;;
synth-bench-current)
    bad=$(bench_stale reports/synth-cpu.md)
    [ -z "$bad" ] || { echo "reports/synth-cpu.md is stale (run make bench-synth): $(echo $bad)"; exit 1; }
    echo "reports/synth-cpu.md stands for the engine ($(src/library/engine_sha.sh)) and all $(grep -c '^| [vn][e]' reports/synth-cpu.md) schematics" ;;
synth-bench-stale)
    d=$w/bench-stale; rm -rf $d; mkdir -p $d
    cell=vetrama__inv_1
    sed "s/^\(| $cell | .*| \)[0-9a-f]\{16\} |\$/\10000000000000000 |/" reports/synth-cpu.md >$d/sch.md
    sed 's/^engine sha256 .*/engine sha256 0000000000000000/' reports/synth-cpu.md >$d/engine.md
    grep -v "^| $cell | " reports/synth-cpu.md >$d/row.md
    out=""
    for k in sch engine row; do
        cmp -s $d/$k.md reports/synth-cpu.md && { echo "the $k damage did not apply"; exit 1; }
        bad=$(bench_stale $d/$k.md)
        [ -n "$bad" ] || { echo "not caught: the copy with the $k damage passes"; exit 1; }
        out="$out [$k] $(echo $bad | cut -c1-70)"
    done
    echo "caught all three:$out" ;;
*) echo "unknown check $check"; exit 1 ;;
esac
