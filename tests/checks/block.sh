#!/bin/bash
# tests/checks/block.sh NAME: the checks of issue 7 (vblock, the routed block on the vetrama
# platform; built by mk/flow.mk). Prints one detail line last; exits 0 for PASS.
#   block-pins          every signal pin of every cell reachable by the detailed router (R0, MX)
#   block-pins-rule     the pin-access rule of the engine (src/route/access.tcl) measured: OpenROAD's
#                       pin access on test macros (flow/scripts/pa_rule.py) reaches a band pad whose
#                       via has one way open (east, west, north or south) to the engine's stub and
#                       spacing, and not one with every way shut or open 0.03 um short of it
#   block-route         ORFS routed vblock: 0 violations after detailed routing and in drt::check_drc
#   block-damage-route  one instance moved 0.1 um in the routed database: drt::check_drc must fail
#   block-cells         every cell of the library (logic cells and the tap) is in the routed netlist
#   block-drc-magic     Magic drc(full) on the merged GDS: 0
#   block-drc-klayout   the kit's KLayout deck (feol, beol, offgrid) on the merged GDS: 0
#   block-lvs           netgen: Magic extraction of the merged GDS vs the powered netlist: match
#   block-damage-shift  one cell instance moved 0.1 um in the merged GDS: DRC or LVS must fail
#   block-damage-net    one net removed from the reference netlist: LVS must fail
#   block-sim           the routed netlist (6_final.v) with the cells' functional models
#                       (verilog/vetrama.v) equals vblock's function on 4000 random vectors
#   block-damage-sim    A0/A1 of one mux2t swapped in a copy of the routed netlist: sim must fail
#   block-setup         the timing setup each ORFS run uses (SDC evaluated, ORFS variables as ORFS
#                       resolves them, the RC files load.tcl and detail_place.tcl source, the Liberty headers, RCX_RULES)
#                       equals spec/block.tsv row by row, and the configs mk/flow.mk hands
#                       run_orfs.sh are the spec's runs (src/verify/block_setup.tcl); no flow run
#   block-setup-limits  every numeric kind of value (period, waveform, input and output delay, load,
#                       layer R and C, via R, max transition, a flow setting) x(1 +- 2 tol) refused naming
#                       it, x(1 +- tol/2) kept (tol: the spec's tolerance_rel; tests/cases/block_setup.tsv)
#   block-setup-damage  every other kind changed in a copy (clock name, waveform, sources; the form
#                       of delays and load; input transition, derate, limits, other SDC commands,
#                       hooks; Liberty units and corner; the RC paired with the corner; a setting
#                       that differs between the runs; the SDC missing, empty, not Tcl) refused
#                       naming it, equivalent forms kept (tests/cases/block_setup.tsv)
#   block-setup-c-sdc1  the shared case c-sdc1 read where it lies: each change its README lists,
#                       applied to a copy, comes out as it states
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
v=src/verify; fs=flow/scripts
work=build/block/vetrama; res=$work/results/vetrama/vblock/base; gds=$res/6_final.gds
ref=$work/vblock_ref.spice; out=build/verify/block; mkdir -p $out
name=$1

# built: returns 0 if the block was routed and written; else prints why and returns 1.
built() {
    [ -s build/block/stale ] && { echo "block $(cat build/block/stale); last run: $(cat $work/status 2>/dev/null || echo none)"; return 1; }
    if [ "$(cut -d' ' -f1 $work/status 2>/dev/null)" != ok ]; then
        echo "block not built: $(cat $work/status 2>/dev/null || echo 'no status (see make output)')"; return 1
    fi
    [ -s $gds ] && [ -s $ref ] || { echo "block not built: $gds or $ref missing"; return 1; }
}

# drc_counts GDS TAG: prints "MAGIC KLAYOUT" error counts of GDS (reports in $out/TAG.*).
drc_counts() {
    local m k
    m=$($v/magic_drc.sh vblock "$1" $out/$2.magic.txt 2>&1) || m="error($m)"
    k=$($v/klayout_drc.sh vblock "$1" $out/$2.lyrdb 2>&1) || k="error($k)"
    echo "$m $k"
}

# first_rules TAG: prints the first error lines of both DRC reports of TAG.
first_rules() {
    echo "$(sed -n 2p $out/$1.magic.txt 2>/dev/null) $(sed -n 2p $out/$1.lyrdb.txt 2>/dev/null)"
}

case $name in
block-pins)
    $fs/pin_access.sh build/platform/vetrama.tlef build/platform/vetrama_cells.lef flow/make_tracks.tcl $out/pins.txt
    rc=$?
    [ $rc = 0 ] && { tail -1 $out/pins.txt; exit 0; }
    [ $rc = 2 ] && exit 1
    echo "$(tail -1 $out/pins.txt): $(cut -d: -f1 $out/pins.txt | grep ' R0$' | sed 's/ R0$//' | paste -sd, -) (shapes in $out/pins.txt)"
    exit 1 ;;
block-pins-rule)
    reach=$(tclsh <<<'source tech/template.tcl; namespace eval vetrama::route {}; source src/route/access.tcl
        proc vetrama::route::t {n} { return [vetrama::tpl::get $n] }
        puts [format %.3f [expr {[vetrama::route::stub_um] + [vetrama::tpl::get m1_space_um]}]]') \
        || { echo "no stub length from src/route/access.tcl"; exit 1; }
    python3 $fs/pa_rule.py "$reach" $out/pa_rule.lef $out/pa_rule.expect || exit 1
    $fs/pin_access.sh build/platform/vetrama.tlef $out/pa_rule.lef flow/make_tracks.tcl $out/pa_rule.txt
    [ $? = 2 ] && { echo "OpenROAD's pin access did not run on the test macros ($out/pa_rule.txt.log)"; exit 1; }
    bad=""
    while read -r cell want; do
        got=reachable; grep -q "^$cell P " $out/pa_rule.txt && got=unreachable
        [ "$got" = "$want" ] || bad="$bad ${cell#parule__} $got (want $want);"
    done <$out/pa_rule.expect
    [ -z "$bad" ] || { echo "OpenROAD's pin access disagrees with the engine's rule (stub and spacing $reach um):$bad see $out/pa_rule.txt"; exit 1; }
    echo "OpenROAD reaches a band pad with one way open east, west, north or south to $reach um (stub and met1 spacing), not 0.03 um short of it nor with all four shut ($(wc -l <$out/pa_rule.expect) macros, R0 and MX)" ;;
block-route)
    built || exit 1
    log=$work/logs/vetrama/vblock/base/5_2_route.log
    n=$(grep -o 'Number of violations = [0-9]*' $log | tail -1 | awk '{print $5}')
    [ "$n" = 0 ] || { echo "detailed router ended with ${n:-unknown} DRC violations (see $log)"; exit 1; }
    c=$(VB_ODB=$res/6_final.odb VB_REPORT=$out/router_drc.rpt openroad -no_init -exit $fs/router_drc.tcl 2>&1 \
        | sed -n 's/^violations //p')
    [ "$c" = 0 ] || { echo "router DRC (drt::check_drc) on 6_final.odb: ${c:-no result} violations ($out/router_drc.rpt)"; exit 1; }
    echo "routed: 0 violations at the end of detailed routing and 0 in drt::check_drc on 6_final.odb; wirelength $(awk '$1=="wirelength_um"{print $2}' $work/metrics.txt) um" ;;
block-damage-route)
    built || exit 1
    r=$(VB_SHIFT_MASTER=vetrama__inv_1 VB_SHIFT_UM=0.1 VB_ODB=$res/6_final.odb VB_REPORT=$out/router_drc_shifted.rpt \
        openroad -no_init -exit $fs/router_drc.tcl 2>&1)
    what=$(sed -n 's/^shifted //p' <<<"$r"); c=$(sed -n 's/^violations //p' <<<"$r")
    [ -n "$what" ] || { echo "no instance to shift: $(grep -m1 vetrama: <<<"$r")"; exit 1; }
    [[ $c =~ ^[1-9][0-9]*$ ]] || { echo "not caught: $what moved 0.1 um, router DRC ${c:-no result}"; exit 1; }
    echo "caught: $what moved 0.1 um in x: drt::check_drc $c violations, first: $(grep -m1 'violation type' $out/router_drc_shifted.rpt | sed 's/.*: //')" ;;
block-cells)
    built || exit 1
    # The library is every schematic in cells/ and the tap.
    want=$( (ls cells/vetrama__*.sch 2>/dev/null | xargs -n1 basename \
        | sed 's/\.sch$//'; echo vetrama__tap_1) | sort -u)
    miss=""; list=""
    for c in $want; do
        k=$(awk -v c="count:$c" '$1==c{print $2}' $work/metrics.txt)
        if [ -z "$k" ]; then miss="$miss $c"; else list="$list ${c#vetrama__}=$k"; fi
    done
    [ -z "$miss" ] || { echo "$(wc -w <<<"$miss") of $(wc -w <<<"$want") cells missing from the routed netlist (did not build, or replaced, or unused):${miss//vetrama__/}"; exit 1; }
    echo "every cell present:$list" ;;
block-drc-magic|block-drc-klayout)
    built || exit 1
    if [ $name = block-drc-magic ]; then
        n=$($v/magic_drc.sh vblock $gds $out/final.magic.txt) || exit 1; rep=$out/final.magic.txt
    else
        n=$($v/klayout_drc.sh vblock $gds $out/final.lyrdb) || exit 1; rep=$out/final.lyrdb.txt
    fi
    [ "$n" = 0 ] || { echo "$n errors on the merged GDS: $(sed -n '2,4p' $rep | tr '\n' ' ') (report $rep)"; exit 1; }
    echo "0 errors on the merged GDS ($gds)" ;;
block-lvs)
    built || exit 1
    r=$($fs/block_lvs.sh vblock $gds $ref $out/lvs) || { echo "$r"; exit 1; }
    echo "$r: merged GDS vs powered netlist ($(tail -1 $work/ref.log))" ;;
block-damage-shift)
    built || exit 1
    cell=vetrama__inv_1
    what=$(klayout -b -r $fs/shift_instance.py -rd input=$gds -rd output=$out/shifted.gds \
        -rd master=$cell -rd dx=0.1 2>&1 | grep -m1 '^shifted\|vetrama:') || { echo "$what"; exit 1; }
    [[ $what == shifted* ]] || { echo "$what"; exit 1; }
    # caught: more errors than the undamaged GDS has in either tool (or, failing that, LVS)
    read -r m0 k0 <<<"$(drc_counts $gds undamaged)"
    [[ $m0 =~ ^[0-9]+$ && $k0 =~ ^[0-9]+$ ]] || { echo "control: DRC failed on the undamaged GDS ($m0 $k0)"; exit 1; }
    read -r m k <<<"$(drc_counts $out/shifted.gds shifted)"
    if [[ $m =~ ^[0-9]+$ && $m -gt $m0 ]] || [[ $k =~ ^[0-9]+$ && $k -gt $k0 ]]; then
        echo "caught: $what: Magic $m, KLayout $k errors (undamaged $m0/$k0): $(first_rules shifted)"; exit 0
    fi
    r0=$($fs/block_lvs.sh vblock $gds $ref $out/lvs_unshifted)
    r=$($fs/block_lvs.sh vblock $out/shifted.gds $ref $out/lvs_shifted)
    [ "$r0" = match ] && [ "$r" != match ] && { echo "caught by LVS only: $what: $r"; exit 0; }
    echo "not caught: $what: Magic $m, KLayout $k, LVS $r"; exit 1 ;;
block-damage-net)
    built || exit 1
    what=$(python3 $fs/remove_net.py vblock $ref $out/ref_cut.spice) || exit 1
    r0=$($fs/block_lvs.sh vblock $gds $ref $out/lvs_control)
    [ "$r0" = match ] || { echo "control: the undamaged netlist does not match ($r0)"; exit 1; }
    r=$($fs/block_lvs.sh vblock $gds $out/ref_cut.spice $out/lvs_cut); rc=$?
    [ $rc = 1 ] && { echo "caught: $what: $r (undamaged: match)"; exit 0; }
    echo "not caught: $what: LVS $r (rc $rc)"; exit 1 ;;
block-sim|block-damage-sim)
    built || exit 1
    models=verilog/vetrama.v
    [ -s $models ] || { echo "no cell models: $models (issue 6) missing"; exit 1; }
    net=$res/6_final.v; what="routed netlist"
    if [ $name = block-damage-sim ]; then
        what=$(python3 $fs/swap_pins.py $net $out/swapped.v vetrama__mux2t_1 A0 A1) || exit 1
        net=$out/swapped.v
    fi
    iverilog -g2012 -o $out/$name.vvp flow/designs/vblock/tb_vblock.v $models $net >$out/$name.log 2>&1 \
        || { echo "iverilog failed: $(head -1 $out/$name.log)"; exit 1; }
    r=$(vvp -n $out/$name.vvp | grep -m1 '^PASS\|^FAIL')
    if [ $name = block-sim ]; then
        [[ $r == PASS* ]] && { echo "$r: $what equals the golden model"; exit 0; }
        echo "${r:-no result}"; exit 1
    fi
    [[ $r == FAIL* ]] && { echo "caught: $what: ${r:0:200}"; exit 0; }
    echo "not caught: $what: ${r:-no result}"; exit 1 ;;
block-setup)
    tclsh src/verify/block_setup.tcl "$PWD" ;;
block-setup-limits|block-setup-damage)
    python3 tests/checks/block_setup_cases.py ${name#block-setup-} "$PWD" build/test/$name ;;
block-setup-c-*)
    source tests/cases.sh
    d=$(case_dir ${name#block-setup-}) || { echo "$d"; exit 1; }
    python3 tests/checks/block_setup_cases.py shared "$PWD" build/test/$name "$d" ;;
*)
    echo "unknown check $name"; exit 1 ;;
esac
