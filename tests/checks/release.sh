#!/bin/bash
# tests/checks/release.sh NAME: the release gate (src/library/release.sh, `make release`), on
# copies of spec/targets.tsv under build/test/release. Prints one line; exits 0 on PASS.
#   release-written   a copy of the list whose every row is met (each measured row's target set
#                     to its measured figure; rows not measured left out): the release is written,
#                     SHA256SUMS verifies, every view is there, and its ORFS platform names only
#                     files inside the release
#   release-refused   the same copy with one row 0.001 past its target: refused in one line
#                     naming that row alone, and the release written before is left as it was
#   release-real      the list as it stands: refused naming exactly the rows not met (written only
#                     once the list is empty)
#   release-version   a VERSION that is not x.y: refused in one line, nothing written
#   release-ports     the released SPICE and CDL netlists (src/library/netlist_lib.py, as
#                     release.sh writes them) list every cell's ports in the order of its layout
#                     (build/mag extracted by src/verify/extract.tcl; src/verify/port_order.py,
#                     the port-order part of the LVS criterion): users instantiate them by position
#   release-damage-ports  the same with the first two ports of the first cell with a schematic
#                     swapped in a copy of the SPICE netlist: caught naming both
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
name=$1 py=src/library/targets.py spec=spec/targets.tsv d=build/test/release
mkdir -p $d

# met_copy OUT [ROW]: writes to OUT the spec's measured rows with targets at their measured figures
# (strict senses 0.001 inside); ROW, if given, 0.001 past instead.
met_copy() {
    python3 $py table $spec | awk -F'\t' -v past="$2" 'BEGIN {OFS = "\t"; print "# name\tsense\ttarget\tunit\treport\tmeasure"}
        FNR == NR { if ($4 != "-") v[$1] = $4; next }
        /^#/ || !($1 in v) { next }
        { t = v[$1]; e = ($2 ~ /</) ? 0.001 : -0.001
          if ($1 == past) t = t - e; else if ($2 == "<" || $2 == ">") t = t + e
          $3 = (t == v[$1]) ? t : sprintf("%.17g", t); print }' - $spec >"$1"
}

# views DIR: prints what a release in DIR lacks; returns 0 if nothing.
views() {
    local r=$1 c miss=""
    for c in $(awk '$1 == "MACRO" {print $2}' lef/vetrama.lef); do
        [ -s $r/gds/$c.gds ] && [ -s $r/mag/$c.mag ] || miss="$miss $c(gds/mag)"
        grep -qi "^\.subckt $c " $r/spice/vetrama.spice && grep -q "^\.SUBCKT $c " $r/cdl/vetrama.cdl || miss="$miss $c(netlist)"
    done
    for c in $(ls cells/vetrama__*.sch | xargs -n1 basename | sed 's/\.sch$//'); do
        [ -s $r/xschem/$c.sch ] && [ -s $r/xschem/$c.sym ] || miss="$miss $c(xschem)"
    done
    for f in lef/vetrama.lef verilog/vetrama.v lib/vetrama__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95,sf_025C_1v80,fs_025C_1v80}.lib \
             platform/config.mk platform/vetrama.tlef platform/make_tracks.tcl platform/pdn.tcl platform/tapcell.tcl \
             docs/template.md SHA256SUMS; do
        [ -s $r/$f ] || miss="$miss $f"
    done
    [ -z "$miss" ] || { echo "missing:$miss"; return 1; }
}

# platform_files DIR: prints the files the release's platform config.mk names that are not inside DIR.
platform_files() {
    local r=$(readlink -f $1) f out=""
    for f in $(printf 'include %s/platform/config.mk\nall:\n\t@echo $(TECH_LEF) $(SC_LEF) $(LIB_FILES) $(GDS_FILES) $(MAKE_TRACKS) $(PDN_TCL) $(TAPCELL_TCL) $(KLAYOUT_TECH_FILE)\n' "$r" \
               | make -s -f - PLATFORM_DIR=$r/platform FLOW_HOME=/nonexistent); do
        [[ $f == $r/* ]] && [ -s "$f" ] || out="$out $f"
    done
    echo "$out"
}

# released_netlists DIR: writes DIR/vetrama.spice and DIR/vetrama.cdl as release.sh does; prints
# the error and returns 1 if netlist_lib.py fails.
released_netlists() {
    rm -rf "$1"; mkdir -p "$1"
    python3 src/library/netlist_lib.py lef/vetrama.lef build/netlist "$1/vetrama.spice" "$1/vetrama.cdl" 2>&1
}

# port_orders DIR [CELL...]: extracts each CELL (default: every MACRO of the library LEF) from
# build/mag into DIR (once) and prints each port-order difference between its layout and
# DIR/vetrama.spice or DIR/vetrama.cdl, one a line; returns 0 if there is none, 1 otherwise (2
# naming a tool failure).
port_orders() {
    local c f e rc bad=0 dir=$1 cells
    shift; cells=${*:-$(awk '$1 == "MACRO" {print $2}' lef/vetrama.lef)}
    for c in $cells; do
        if [ ! -s "$dir/$c.lay.spice" ]; then
            e=$(VV_CELL=$c VV_LAYOUT=$PWD/build/mag/$c.mag VV_OUT=$PWD/$dir/$c.lay.spice \
                src/verify/run_magic.sh "$dir/$c.extract.log" src/verify/extract.tcl 2>&1) || { echo "$e"; return 2; }
        fi
        for f in vetrama.spice vetrama.cdl; do
            e=$(python3 src/verify/port_order.py "$dir/$c.lay.spice" $c "$dir/$f" $c 2>&1); rc=$?
            [ $rc = 2 ] && { echo "$e"; return 2; }
            [ $rc = 0 ] || { echo "$c in $f: $e"; bad=1; }
        done
    done
    return $bad
}

case $name in
release-ports)
    out=$(released_netlists $d/ports) || { echo "$out"; exit 1; }
    out=$(port_orders $d/ports) || { echo "$(printf '%s\n' "$out" | head -1)"; exit 1; }
    echo "$(grep -ci '^\.subckt' $d/ports/vetrama.spice) cells: the released SPICE and CDL list every cell's ports in its layout's order" ;;
release-damage-ports)
    out=$(released_netlists $d/damage-ports) || { echo "$out"; exit 1; }
    c=$(for f in $(awk '$1 == "MACRO" {print $2}' lef/vetrama.lef); do [ -s build/netlist/$f.spice ] && echo $f; done | head -1)
    [ -n "$c" ] || { echo "no cell of the LEF has a schematic netlist"; exit 1; }
    out=$(port_orders $d/damage-ports $c) || { echo "control: $(printf '%s\n' "$out" | head -1)"; exit 1; }
    what=$(python3 tests/checks/lvs_cases.py swap $d/damage-ports/vetrama.spice $c $d/damage-ports/swapped.spice) || { echo "$what"; exit 1; }
    mv $d/damage-ports/swapped.spice $d/damage-ports/vetrama.spice
    out=$(port_orders $d/damage-ports $c); rc=$?
    read -r a _ b <<<"$what"
    [ $rc = 1 ] && [[ $out == "$c in vetrama.spice: ports in another order"* ]] && grep -qwF -- "$a" <<<"$out" && grep -qwF -- "$b" <<<"$out" \
        || { echo "not caught: $c's $what swapped in the released SPICE: $out"; exit 1; }
    echo "caught: $out" ;;
release-written)
    met_copy $d/$name.met.tsv
    rm -rf $d/out
    out=$(src/library/release.sh 0.0 $d/$name.met.tsv $d/out 2>&1) || { echo "refused a list whose every row is met: $out"; exit 1; }
    r=$d/out/vetrama-0.0
    sums=$(cd $r && sha256sum --quiet -c SHA256SUMS 2>&1) || { echo "SHA256SUMS does not verify: $sums"; exit 1; }
    miss=$(views $r) || { echo "$miss"; exit 1; }
    n=$(grep -c . $d/$name.met.tsv); gds=$(ls $r/gds | wc -l)
    outside=$(platform_files $r)
    [ -z "$outside" ] || { echo "platform names files outside the release or missing:$outside"; exit 1; }
    echo "written with $((n - 1)) rows met: $gds cells, $(wc -l <$r/SHA256SUMS) files, SHA256SUMS verifies, platform self-contained" ;;
release-refused)
    met_copy $d/$name.met.tsv
    rm -rf $d/keep && src/library/release.sh 0.0 $d/$name.met.tsv $d/keep >/dev/null 2>&1 || { echo "control: the met list was refused"; exit 1; }
    row=$(awk -F'\t' '$2 == "<=" {print $1; exit}' $d/$name.met.tsv)
    met_copy $d/$name.past.tsv $row
    before=$(cd $d/keep/vetrama-0.0 && sha256sum SHA256SUMS)
    out=$(src/library/release.sh 0.0 $d/$name.past.tsv $d/keep 2>&1) && { echo "not caught: released with $row past its target"; exit 1; }
    [ "$(printf '%s\n' "$out" | wc -l)" = 1 ] && [[ $out == *"1 of "*"not met: $row" ]] \
        || { echo "refused, but not in one line naming $row alone: $out"; exit 1; }
    after=$(cd $d/keep/vetrama-0.0 && sha256sum SHA256SUMS && sha256sum --quiet -c SHA256SUMS) \
        || { echo "the release written before was damaged by the refused one"; exit 1; }
    [ "$before" = "$after" ] || { echo "the release written before was replaced"; exit 1; }
    [ -z "$(ls -A $d/keep | grep -v '^vetrama-0.0$')" ] || { echo "left over: $(ls -A $d/keep)"; exit 1; }
    echo "caught: $out (earlier release intact)" ;;
release-real)
    rm -rf $d/real
    unmet=$(python3 $py table $spec | awk -F'\t' '$5 != "met" {print $1}' | paste -sd, | sed 's/,/, /g')
    out=$(src/library/release.sh 0.0 $spec $d/real 2>&1); rc=$?
    if [ -n "$unmet" ]; then
        [ $rc -ne 0 ] || { echo "not caught: released while the list holds $unmet"; exit 1; }
        [[ $out == *"not met: $unmet" ]] || { echo "refused, but not naming exactly the rows not met: $out"; exit 1; }
        [ ! -e $d/real/vetrama-0.0 ] || { echo "refused, but wrote $d/real/vetrama-0.0"; exit 1; }
        echo "refused: $(printf '%s' "$out" | cut -c1-120)..."
    else
        [ $rc = 0 ] || { echo "the list is empty but the release was refused: $out"; exit 1; }
        echo "written: $out"
    fi ;;
release-version)
    met_copy $d/$name.met.tsv
    rm -rf $d/badv
    out=$(src/library/release.sh "1 0" $d/$name.met.tsv $d/badv 2>&1) && { echo "not caught: VERSION '1 0' released"; exit 1; }
    [ "$(printf '%s\n' "$out" | wc -l)" = 1 ] && [[ $out == *"x.y"* ]] || { echo "refused, but not in one line: $out"; exit 1; }
    [ ! -e $d/badv ] || [ -z "$(ls -A $d/badv)" ] || { echo "wrote $(ls $d/badv)"; exit 1; }
    echo "caught: $out" ;;
*) echo "unknown check $name"; exit 1 ;;
esac
