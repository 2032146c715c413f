#!/bin/bash
# tests/checks/func.sh NAME (issue 6): extracted netlists in ngspice against the Verilog models
# (src/characterise/liberty_func.py states each test). Prints one line; exit 0 = PASS.
#   func-CELL             logic cells: every input combination at tt and ss, Z states by weak pulls;
#                         conb: tie levels under load; fill: no device, no supply current;
#                         tap: no device, VPB-VPWR and VNB-VGND ties
#   func-verilog-pp       committed verilog/vetrama.v = regenerated (from the committed tt Liberty);
#                         with and without power pins the same tables; outputs x when VPWR is 0
#   func-limits-KIND      swing (a driven level or a Z's pull 1.1x SWING_FRAC of VDD off its rail
#                         refused, 0.9x accepted, at tt and ss), tie (TIE_MV), fill (FILL_LEAK_A):
#                         the gate's own function just past and just inside its limit
#   func-damage-verilog   ebufn_1's A and TE_B swapped in a copy of the model: caught
#   func-damage-netlist   mux2_1's A0 and S swapped in a copy of its extracted netlist: caught
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
name=$1
V=verilog/vetrama.v
logic_check() {   # logic_check CELL PEX MODEL WORKDIR
    python3 src/characterise/liberty_func.py logic "$1" "$2" "$3" $MODELS "$4"
}
case $name in
func-verilog-pp)
    need $V || exit 1
    mkdir -p $WORK/verilog
    lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
    python3 src/library/verilog_lib.py "$lib" $WORK/verilog/vetrama.v || exit 1
    v=$(committed $V) || exit 1
    cmp -s $WORK/verilog/vetrama.v "$v" || { echo "committed $V differs from the regenerated one: $(diff $WORK/verilog/vetrama.v "$v" | head -2 | tr '\n' ' ')"; exit 1; }
    python3 - "$v" $WORK/verilog <<'PY'
import sys, re, subprocess, os
sys.path.insert(0, "src/library")
import catalogue as cells, verilog_eval as ve
model, work = sys.argv[1], sys.argv[2]
cl = cells.all_cells()
pp, nopp = ve.table(model, work, cl, True), ve.table(model, work, cl, False)
if pp != nopp:
    c = next(c for c in cl if pp[c] != nopp[c]); print(f"{c}: tables differ with and without power pins"); sys.exit(1)
tb = ve.testbench([c for c in cl if cells.is_logic(c)], True).replace(".VPWR(1'b1)", ".VPWR(1'b0)")
open(os.path.join(work, "tb_off.v"), "w").write(tb)
subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", os.path.join(work, "off.vvp"), model, os.path.join(work, "tb_off.v")], check=True)
out = subprocess.run(["vvp", "-n", os.path.join(work, "off.vvp")], capture_output=True, text=True).stdout
vals = re.findall(r"=([01xz])", out.split(":", 1)[-1]) if out else []
outs = [v for line in out.splitlines() for v in re.findall(r"[A-Z_]+=([01xz])", line.split(":")[1])]
bad = [v for v in outs if v != "x"]
if not outs or bad:
    print(f"with VPWR=0 {len(bad)} of {len(outs)} outputs are not x"); sys.exit(1)
n = sum(len(t) for t in pp.values())
print(f"committed = regenerated; {n} input states of {len(cl)} cells give the same outputs with and without power pins; all {len(outs)} outputs x with VPWR=0")
PY
    ;;
func-limits-*)
    python3 src/characterise/liberty_func.py limits ${name#func-limits-} ;;
func-damage-verilog)
    need $V build/extract/vetrama__ebufn_1.pex.spice build/library/tt_025C_1v80.lib || exit 1
    d=$WORK/damage-verilog; mkdir -p $d
    # swap the data and enable inputs of ebufn_1's bufif0 in a copy of the model
    awk '/^module vetrama__ebufn_1 /{m=1} m && /bufif0 bufif00/{sub(/\(Z, A_pg, TE_B_pg\)/,"(Z, TE_B_pg, A_pg)"); m=0} {print}' $V >$d/vetrama__dmg.v
    cmp -s $V $d/vetrama__dmg.v && { echo "damage not made: no bufif0 (Z, A_pg, TE_B_pg) in vetrama__ebufn_1"; exit 1; }
    r1=$(logic_check vetrama__ebufn_1 build/extract/vetrama__ebufn_1.pex.spice $d/vetrama__dmg.v $d/func) && { echo "not caught by func: $r1"; exit 1; }
    r2=$($PY src/library/liberty_check.py functions build/library/tt_025C_1v80.lib $d/vetrama__dmg.v $d/iv) && { echo "not caught by liberty-functions: $r2"; exit 1; }
    echo "caught: ebufn_1 A and TE_B swapped in $d/vetrama__dmg.v: func: $r1; liberty-functions: $r2" ;;
func-damage-netlist)
    need $V build/extract/vetrama__mux2_1.pex.spice || exit 1
    d=$WORK/damage-netlist; mkdir -p $d
    # swap the nets A0 and S inside a copy of the extracted netlist (the ports keep their order)
    perl -pe 'next if /^\.subckt/; s/(?<![\w.#])A0(?=[\s.]|$)/\@\@/g; s/(?<![\w.#])S(?=[\s.]|$)/A0/g; s/\@\@/S/g' \
        build/extract/vetrama__mux2_1.pex.spice >$d/vetrama__mux2_1.pex.spice
    cmp -s build/extract/vetrama__mux2_1.pex.spice $d/vetrama__mux2_1.pex.spice && { echo "damage not made"; exit 1; }
    r=$(logic_check vetrama__mux2_1 $d/vetrama__mux2_1.pex.spice $V $d/func) && { echo "not caught: $r"; exit 1; }
    echo "caught: mux2_1 A0 and S swapped in $d/vetrama__mux2_1.pex.spice: $r" ;;
func-*)
    cell=${name#func-}
    case $cell in
    vetrama__tap_*)
        d=$WORK/func/$cell; mkdir -p $d
        need build/mag/$cell.mag || exit 1
        VV_CELL=$cell VV_LAYOUT=$PWD/build/mag/$cell.mag VV_OUT=$PWD/$d/$cell.spice \
            src/verify/run_magic.sh $d/extract.log src/verify/extract.tcl || exit 1
        python3 src/characterise/liberty_func.py tap $cell $d/$cell.spice $d/extract.log ;;
    vetrama__fill_*)
        need build/extract/$cell.pex.spice || exit 1
        python3 src/characterise/liberty_func.py fill $cell build/extract/$cell.pex.spice $MODELS $WORK/func/$cell ;;
    vetrama__conb_*)
        need build/extract/$cell.pex.spice || exit 1
        python3 src/characterise/liberty_func.py tie $cell build/extract/$cell.pex.spice $MODELS $WORK/func/$cell ;;
    *)
        need build/extract/$cell.pex.spice $V || exit 1
        logic_check $cell build/extract/$cell.pex.spice $V $WORK/func/$cell ;;
    esac ;;
*) echo "unknown check $name"; exit 1 ;;
esac
