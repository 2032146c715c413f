#!/bin/bash
# tests/checks/synth.sh CHECK: the synthesiser's own checks (issues 3, 13 and 27). Prints one detail line;
# exits 0 on PASS.
#   synth-bad-CASE     bin/vetrama rejects tests/cases/bad_CASE.sch with one line naming the cell
#                      and the cause, and leaves earlier outputs of the cell untouched
#   synth-new-CASE     tests/cases/new_CASE.sch (a cell the library does not have) comes out with
#                      0 errors in both DRC tools between taps and an LVS match
#   synth-repeat       two builds of one cell give byte-identical GDS
#   synth-damage-KIND  a cell drawn by a damaged copy of the engine (contact: inv_1 with net Y's
#                      only contacts removed; swap: ebufn_1 with its inputs A and TE_B swapped;
#                      cut: mux2_1 with its inner node A_SEL_B cut) is refused by the copy's
#                      bin/vetrama self-check (one line, earlier outputs kept), and the same damaged
#                      views, drawn by the copy's Magic stage alone, fail this harness's LVS or DRC:
#                      PASS means caught by both (the undamaged copy, the control, passes)
#   synth-selfcheck-drc  a damaged copy of the engine that draws inv_1 with a met1 square 0.06 um
#                      above the VGND rail is refused: its line names the rule (met1.2) and a
#                      location over the square
#   synth-selfcheck-lvs  a damaged copy that draws mux2_1 with its pins A0 and A1 swapped (DRC-clean;
#                      the kit's KLayout LVS lets it pass) is refused: its line names both pins
#   synth-noswitch     bin/vetrama has no switch that changes a drawing (issue 27): with
#                      VETRAMA_DAMAGE="swap A0 A1" in its environment it builds mux2_1 byte for byte
#                      as the library's build/gds; its Magic stage (src/run_magic.tcl under the read
#                      trace of src/verify/env_reads.tcl, synthesising mux2_1) reads no environment
#                      variable but those bin/vetrama sets on its Magic command line, nor does
#                      src/views/make_infra.tcl (the tap and fill cells) but the Makefile's;
#                      bin/vetrama and src/kit.sh read from the environment only PDK, PDK_ROOT (the
#                      kit, refused unless sky130A is under it) and TMPDIR (where the work folder
#                      goes) (src/verify/sh_env_reads.py)
#   synth-noswitch-damage-tcl, -sh, -infra  the same checks refuse a copy of the engine patched
#                      with a switch (tests/cases/damage/env_switch_tcl.patch: draw.tcl swaps two pins
#                      named in $VETRAMA_DAMAGE; env_switch_sh.patch: bin/vetrama takes its netlist
#                      from the file named in $VETRAMA_NETLIST; env_switch_infra.patch:
#                      make_infra.tcl draws the fill widths listed in $VETRAMA_FILLS), and pass its
#                      undamaged copy
#   synth-selfcheck-ports  a copy of the engine patched with a deliberate test bug (tests/cases/lvs_bugs/engine_port_order.patch: the ports left in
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
# The damaged engines (synth-damage-*, synth-selfcheck-*, synth-noswitch-damage-*): each check
# copies the engine (bin/, src/, tech/) twice under build/test/synth/CHECK/ (clean/ and damaged/)
# and applies to damaged/ with `git apply` a deliberate test bug, tests/cases/damage/*.patch (a
# change to src/views/draw.tcl, make_infra.tcl or bin/vetrama whose first lines say what it is); the check first
# proves the patch applied (the two copies differ) and that clean/ passes (the control). The product
# itself has no switch that damages a drawing (synth-noswitch); nothing turns the self-check off.
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
source src/kit.sh || exit 1
source tests/cases.sh
source tests/patched.sh
root=$PWD; v=$root/src/verify; w=build/test/synth
check=$1
mkdir -p $w

# no_switch ENGINE DIR: checks the synthesiser in folder ENGINE (its bin, src, tech) for switches
# that change a drawing, working in DIR (see synth-noswitch above); prints what it found and returns
# 0 if it found none.
no_switch() {
    local e=$1 d=$2 cell=vetrama__mux2_1 bad="" names extra
    rm -rf $d; mkdir -p $d
    # 1. The switch of issue 27 set: the cell must come out as the library's.
    if ! VETRAMA_DAMAGE="swap A0 A1" $e/bin/vetrama cells/$cell.sch -o $d/out >$d/out.log 2>&1; then
        bad="$bad; with VETRAMA_DAMAGE set, $cell refused: $(tail -n 1 $d/out.log)"
    elif ! cmp -s $d/out/gds/$cell.gds build/gds/$cell.gds; then
        bad="$bad; with VETRAMA_DAMAGE set, $cell's GDS differs from build/gds/$cell.gds"
    fi
    # 2. The Magic stage reads only what bin/vetrama hands it.
    [ -s build/netlist/$cell.spice ] || { echo "no build/netlist/$cell.spice (run make)"; return 1; }
    (cd $d && VETRAMA_DAMAGE="swap A0 A1" VV_SCRIPT=$e/src/run_magic.tcl VV_ENVLOG=$root/$d/env.txt \
        VETRAMA_SPICE=$root/build/netlist/$cell.spice VETRAMA_CELL=$cell VETRAMA_OUT=$root/$d/magic \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" $root/src/verify/env_reads.tcl \
        </dev/null >$root/$d/magic.log 2>&1)
    [ -s $d/magic/gds/$cell.gds ] || { echo "the traced Magic stage drew no $cell, see $d/magic.log"; return 1; }
    names=$(grep -o 'VETRAMA_[A-Z_]*=' $e/bin/vetrama | tr -d = | sort -u)
    extra=$(sort -u $d/env.txt | grep -vxF "$names")
    [ -z "$extra" ] || bad="$bad; its Magic stage reads the environment variables $(echo $extra) (bin/vetrama sets only $(echo $names))"
    # ... and so does the Magic script that draws the tap and fill cells, with what the Makefile hands it.
    (cd $d && VETRAMA_DAMAGE="swap A0 A1" VV_SCRIPT=$e/src/views/make_infra.tcl VV_ENVLOG=$root/$d/env_infra.txt \
        VETRAMA_OUT=$root/$d/infra magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
        $root/src/verify/env_reads.tcl </dev/null >$root/$d/infra.log 2>&1)
    [ -s $d/infra/gds/vetrama__tap_1.gds ] || { echo "the traced infrastructure script drew no tap, see $d/infra.log"; return 1; }
    names=$(grep -o 'VETRAMA_[A-Z_]*=.*make_infra\.tcl' Makefile | grep -o '^VETRAMA_[A-Z_]*' | sort -u)
    extra=$(sort -u $d/env_infra.txt | grep -vxF "$names")
    [ -z "$extra" ] || bad="$bad; src/views/make_infra.tcl reads the environment variables $(echo $extra) (the Makefile sets only $(echo $names))"
    # 3. bin/vetrama and the kit script read only the kit's two variables and TMPDIR.
    python3 src/verify/sh_env_reads.py $e/bin/vetrama $e/src/kit.sh >$d/sh_env.txt || { echo "src/verify/sh_env_reads.py failed"; return 1; }
    extra=$(grep -vxE 'PDK|PDK_ROOT|TMPDIR' $d/sh_env.txt)
    [ -z "$extra" ] || bad="$bad; bin/vetrama or src/kit.sh reads the environment variables $(echo $extra)"
    [ -z "$bad" ] || { echo "${bad#; }"; return 1; }
    echo "with VETRAMA_DAMAGE=\"swap A0 A1\" $cell as the library's ($(stat -c %s $d/out/gds/$cell.gds) bytes); the Magic stage reads only $(sort -u $d/env.txt | tr '\n' ' ')(the tap and fill cells' only $(sort -u $d/env_infra.txt | tr '\n' ' '| sed 's/ $//')), bin/vetrama only PDK PDK_ROOT TMPDIR"
}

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
        rail_gate_n) echo "device XMN1: gate tied to supply rail VPWR" ;;
        rail_gate_p) echo "device XMP2: gate tied to supply rail VGND" ;;
    esac
}

# gate_net SCH DEVICE DIR: prints the net on the gate of DEVICE in the xschem LVS netlist of SCH
# (written into DIR), or nothing.
gate_net() {
    mkdir -p "$3"
    HOME="$3" xschem -n -s -q -x --rcfile "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" \
        --tcl "set lvs_netlist 1" -o "$3" -N ref.spice "$1" >"$3/xschem.log" 2>&1
    awk -v d="$2" 'toupper($1) == toupper(d) {print $3; exit}' "$3/ref.spice" 2>/dev/null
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

# refused CELL DIR ENGINE: builds cells/CELL.sch into DIR over a sentinel GDS with ENGINE/bin/vetrama;
# prints its error and returns 0 if it exits 1 with one line "vetrama: CELL: self-check: ..."
# and leaves the sentinel as it was.
refused() {
    local cell=$1 d=$2 engine=$3 err rc
    rm -rf $d; mkdir -p $d/gds; echo sentinel >$d/gds/$cell.gds
    err=$($engine/bin/vetrama cells/$cell.sch -o $d 2>&1 >/dev/null); rc=$?
    printf '%s\n' "$err"
    [ $rc -eq 1 ] && [ "$(printf '%s\n' "$err" | wc -l)" = 1 ] && [[ $err == "vetrama: $cell: self-check: "* ]] \
        && [ "$(cat $d/gds/$cell.gds)" = sentinel ]
}

# control CELL DIR ENGINE: builds cells/CELL.sch into DIR with ENGINE/bin/vetrama (an undamaged
# copy); returns 0 if it accepts the cell.
control() {
    $3/bin/vetrama cells/$1.sch -o $2 >$2.log 2>&1 || { echo "control: the undamaged $1 was refused: $(tail -n 1 $2.log)"; return 1; }
}

# bug_refused CELL PATCH DIR: copies the engine into DIR with the deliberate test bug PATCH
# (tests/patched.sh), builds CELL with the clean copy (the control) and with the damaged one;
# prints the damaged copy's error and returns 0 if it refused CELL as refused() requires.
bug_refused() {
    local cell=$1 d=$3
    rm -rf $d; mkdir -p $d
    patched_copy $2 $d || return 1
    control $cell $d/control $d/clean || return 1
    refused $cell $d/refused $d/damaged || { echo "(not refused by the damaged copy's self-check)"; return 1; }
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
synth-case-rail1)
    # The shared case c-rail1: each schematic has a transistor whose gate is tied to a supply rail.
    # vetrama does not take such a cell (README, step 2): each must be refused in one line naming
    # the cell, a device whose gate is on a rail in the schematic's own netlist, and that rail;
    # earlier outputs kept.
    c=$(case_dir c-rail1) || { echo "$c"; exit 1; }
    d=$w/case-rail1; rm -rf $d; mkdir -p $d/gds
    n=0; out=""
    for sch in "$c"/*.sch; do
        [ -e "$sch" ] || { echo "no schematic in $c"; exit 1; }
        cell=$(basename "$sch" .sch); echo sentinel >$d/gds/$cell.gds
        err=$(bin/vetrama "$sch" -o $d 2>&1 >/dev/null); rc=$?
        [ $rc -ne 0 ] || { echo "$cell: accepted, but vetrama does not take a gate tied to a rail (README)"; exit 1; }
        re="^vetrama: $cell: device ([^ :]+): gate tied to supply rail (VPWR|VGND|VPB|VNB) "
        if [ "$(printf '%s\n' "$err" | wc -l)" != 1 ] || ! [[ $err =~ $re ]]; then
            echo "$cell: wrong message (want one line naming the device and the supply rail on its gate): $err"; exit 1
        fi
        dev=${BASH_REMATCH[1]} rail=${BASH_REMATCH[2]}
        g=$(gate_net "$sch" "$dev" $d/$cell.xschem)
        [ "$g" = "$rail" ] || { echo "$cell: the message names $dev on $rail, but the schematic has its gate on '${g:-nothing}'"; exit 1; }
        [ "$(cat $d/gds/$cell.gds)" = sentinel ] || { echo "$cell: earlier output overwritten"; exit 1; }
        n=$((n + 1)); out="$out $cell: $dev on $rail;"
    done
    echo "$n schematics refused, each naming its rail-tied device:$out" ;;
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
        contact) cell=vetrama__inv_1; bug=contact_Y ;;
        swap) cell=vetrama__ebufn_1; bug=swap_A_TE_B ;;
        cut) cell=vetrama__mux2_1; bug=cut_A_SEL_B ;;
        *) echo "unknown damage $kind"; exit 1 ;;
    esac
    d=$w/damage-$kind
    e=$(bug_refused $cell tests/cases/damage/$bug.patch $d) || { echo "$e"; exit 1; }
    # The same damage drawn by the damaged copy's Magic stage alone (no bin/vetrama): its views for
    # this harness.
    (cd $d && VETRAMA_SPICE=$root/$d/control/netlist/$cell.spice VETRAMA_CELL=$cell \
        VETRAMA_OUT=$root/$d/views magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
        $root/$d/damaged/src/run_magic.tcl </dev/null >$root/$d/views.log 2>&1)
    [ -s $d/views/gds/$cell.gds ] && [ -s $d/views/mag/$cell.mag ] || { echo "damaged views not drawn, see $d/views.log"; exit 1; }
    if r=$(clean $cell cells/$cell.sch $d/views 2>&1); then echo "not caught: $cell with $bug.patch is still clean: $r"; exit 1; fi
    echo "caught: $cell with $bug.patch: $e; harness: $(printf '%s' "$r" | tail -n 1)" ;;
synth-selfcheck-drc)
    cell=vetrama__inv_1; d=$w/selfcheck-drc
    e=$(bug_refused $cell tests/cases/damage/met1_spacing.patch $d) || { echo "$e"; exit 1; }
    # The square sits mid-cell: the location named must cover the cell's middle.
    mid=$(awk '$1 == "SIZE" {print $2 / 2; exit}' $d/control/lef/$cell.lef)
    if [[ $e != *"(met1.2) at x "* ]] || ! awk -v m="$mid" -v e="$e" 'BEGIN {
            split(substr(e, index(e, "(met1.2) at x ") + 14), a, /[.][.]|,/); exit !(a[1] <= m && m <= a[2]) }'; then
        echo "refused, but not naming met1.2 at the cell's middle x=$mid: $e"; exit 1
    fi
    echo "refused: $e" ;;
synth-selfcheck-lvs)
    cell=vetrama__mux2_1; d=$w/selfcheck-lvs
    e=$(bug_refused $cell tests/cases/damage/swap_A0_A1.patch $d) || { echo "$e"; exit 1; }
    if [[ $e != *"LVS"*"pins differ"* ]] || [[ $e != *A0* ]] || [[ $e != *A1* ]]; then
        echo "refused, but not naming the swapped pins A0 and A1 in LVS: $e"; exit 1
    fi
    echo "refused: $e" ;;
synth-noswitch)
    r=$(no_switch $root $w/noswitch) || { echo "$r"; exit 1; }
    echo "no switch: $r" ;;
synth-noswitch-damage-*)
    kind=${check#synth-noswitch-damage-}; d=$w/noswitch-damage-$kind
    rm -rf $d; mkdir -p $d
    patched_copy tests/cases/damage/env_switch_$kind.patch $d || exit 1
    r=$(no_switch $root/$d/clean $d/control) || { echo "control: the undamaged copy fails: $r"; exit 1; }
    if r=$(no_switch $root/$d/damaged $d/check); then echo "not caught: env_switch_$kind.patch passes: $r"; exit 1; fi
    echo "caught: env_switch_$kind.patch: $r" ;;
synth-selfcheck-ports)
    cell=vetrama__mux2_1; d=$w/selfcheck-ports
    e=$(bug_refused $cell tests/cases/lvs_bugs/engine_port_order.patch $d) || { echo "$e"; exit 1; }
    [[ $e == *"LVS"*"ports in another order"* ]] || { echo "refused, but not naming the port order: $e"; exit 1; }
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
