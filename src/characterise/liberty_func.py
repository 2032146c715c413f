#!/usr/bin/env python3
"""The extracted netlist with parasitics of a cell against its Verilog model, in ngspice.

  liberty_func.py logic CELL PEX MODEL.v MODELDIR WORKDIR [CORNER...]
  liberty_func.py tie CELL PEX MODELDIR WORKDIR [CORNER...]
  liberty_func.py fill CELL PEX MODELDIR WORKDIR [CORNER...]
  liberty_func.py tap CELL LVS.spice LOG
  liberty_func.py limits swing|tie|fill

logic: every input combination (binary order, all of them: our cells have at most three inputs)
is held for HOLD_NS on PWL sources; each output is read at the end of its interval. Two copies of
the cell run side by side, one output pulled to VPWR and one to VGND by R_PULL_OHM (a weak pull)
with C_LOAD_F on it. A driven 1 must be >= (1 - SWING_FRAC) VDD and a driven 0 <= SWING_FRAC VDD
on both copies, against the pull (every node of our cells swings rail to rail, so this is also
their stated swing); Z (high impedance) must follow the pull on each copy to the same bounds.
The expected values come from the Verilog model under iverilog (verilog_eval.py).
tie: VPWR ramps from 0 in 10 ns with C_TIE_F on HI and LO (gate loads); from 20 ns HI sources and
LO sinks TIE_LOAD_A; at 59 ns HI must be within TIE_MV of VPWR and LO within TIE_MV of VGND. (A
DC operating point with such loads is bistable: the cross-coupled pair also holds HI=0, LO=1 when
the load outweighs the leakage that starts it; the ramp is how it starts in a chip.)
fill: the extracted netlist has no device, and with VPWR = VPB = VDD, VGND = VNB = 0 it draws
under FILL_LEAK_A from the supply.
limits swing|tie|fill: the gate of each (level_ok, tie_ok, fill_ok) on figures 1.1 x its limit
past it must refuse, 0.9 x inside it must accept (check func-limits-KIND).
tap: Magic's extraction of the tap has no device, and reports VPB shorted to VPWR and VNB to
VGND (the n-tap and p-tap ties), from the LVS netlist and the extraction log.
Prints one line per call; exit 0 = PASS.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "library"))
sys.path.insert(0, HERE)
import catalogue as cells  # noqa: E402
import liberty_models  # noqa: E402
import verilog_eval  # noqa: E402
from liberty_bench import pex_pins  # noqa: E402

HOLD_NS = 40.0
EDGE_PS = 50
R_PULL_OHM = 500e3
C_LOAD_F = 2e-15
SWING_FRAC = 0.10
TIE_LOAD_A = 1e-6
TIE_MV = 20.0
C_TIE_F = 10e-15
FILL_LEAK_A = 1e-12
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
WORK = ["."]   # the scratch folder of the current call (set by main)


def instance(cell, ports, name, nodes):
    """Returns an X line of the cell; nodes maps pins to nodes (power pins to the rails)."""
    power = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    return f"X{name} " + " ".join(power.get(p) or nodes[p] for p in ports) + f" {cell}"


def deck_head(cell, pex, modeldir, corner):
    """Returns (lines, vdd): the common head of a deck at a corner."""
    _, temp, vdd = liberty_models.CORNERS[corner]
    os.makedirs(WORK[0], exist_ok=True)
    return [f"* {cell} at {corner}", f".include {os.path.abspath(modeldir)}/{corner}.spice",
            f".include {os.path.abspath(pex)}", f".temp {temp}", liberty_models.ITERATION_LIMITS,
            f"Vdd vdd 0 {vdd}"], vdd


def pwl(values, vdd):
    """Returns a PWL source body holding each 0/1 value for HOLD_NS (EDGE_PS edges)."""
    pts, t = [], 0.0
    hold, edge = HOLD_NS * 1e-9, EDGE_PS * 1e-12
    for k, v in enumerate(values):
        if k:
            pts.append(f"{t + edge:.6g} {v * vdd}")
        else:
            pts.append(f"0 {v * vdd}")
        t += hold
        pts.append(f"{t:.6g} {v * vdd}")
    return "PWL(" + " ".join(pts) + ")"


def level_ok(want, v_up, v_down, vdd):
    """Returns True if the output levels (V) of the copy pulled up and the copy pulled down show
    WANT: '1' both >= (1 - SWING_FRAC) VDD, '0' both <= SWING_FRAC VDD, 'z' each following its
    pull to those bounds."""
    hi, lo = (1 - SWING_FRAC) * vdd, SWING_FRAC * vdd
    return {"1": v_up >= hi and v_down >= hi, "0": v_up <= lo and v_down <= lo,
            "z": v_up >= hi and v_down <= lo}.get(want, False)


def tie_ok(hi_drop_mv, lo_rise_mv):
    """Returns True if HI is at most TIE_MV below VPWR and LO at most TIE_MV above VGND."""
    return hi_drop_mv <= TIE_MV and lo_rise_mv <= TIE_MV


def fill_ok(i_a):
    """Returns True if a fill cell's supply current I_A (A, either sign) is under FILL_LEAK_A."""
    return abs(i_a) < FILL_LEAK_A


def limit_cases(kind):
    """Returns (ok, line): the gate of KIND (swing: level_ok at each corner's VDD; tie: tie_ok;
    fill: fill_ok) on figures 1.1 x its limit past it (each way it can be passed) must refuse,
    0.9 x (inside) must accept."""
    cases = []   # (name, must pass, passed)
    for f in (1.1, 0.9):
        if kind == "swing":
            for corner in CORNERS:
                vdd = liberty_models.CORNERS[corner][2]
                one, zero = (1 - f * SWING_FRAC) * vdd, f * SWING_FRAC * vdd
                for name, want, vu, vd in (("1 both", "1", one, one), ("1 up", "1", one, vdd), ("1 down", "1", vdd, one),
                                           ("0 both", "0", zero, zero), ("0 up", "0", zero, 0.0), ("0 down", "0", 0.0, zero),
                                           ("z up", "z", one, 0.0), ("z down", "z", vdd, zero)):
                    cases.append((f"{corner} {name} {f:g}x", f < 1, level_ok(want, vu, vd, vdd)))
        elif kind == "tie":
            cases += [(f"HI -{f * TIE_MV:g} mV", f < 1, tie_ok(f * TIE_MV, 0.0)),
                      (f"LO +{f * TIE_MV:g} mV", f < 1, tie_ok(0.0, f * TIE_MV))]
        elif kind == "fill":
            cases += [(f"{s * f * FILL_LEAK_A:+.3g} A", f < 1, fill_ok(s * f * FILL_LEAK_A)) for s in (1, -1)]
        else:
            return False, f"unknown limit {kind}"
    limit = {"swing": f"{100 * SWING_FRAC:g} % of VDD", "tie": f"{TIE_MV:g} mV", "fill": f"{FILL_LEAK_A:g} A"}[kind]
    wrong = [n for n, must, got in cases if got != must]
    if wrong:
        return False, f"{kind} (limit {limit}): wrong verdicts: {', '.join(wrong)}"
    return True, (f"{kind} (limit {limit}): {len(cases)} cases, 1.1x past refused, 0.9x inside accepted: "
                  + ", ".join(f"{n} {'passes' if must else 'fails'}" for n, must, _ in cases[:4]) + ", ...")


def logic(cell, pex, model, modeldir, workdir, corners):
    """Returns (ok, detail) of the logic-cell comparison at the corners."""
    ins, outs = cells.inputs(cell), list(cells.outputs(cell))
    ports = pex_pins(cell, pex)
    expect = verilog_eval.table(model, os.path.join(workdir, "iverilog"), [cell])[cell]
    combos = sorted(expect)
    worst, parts = None, []
    for corner in corners:
        lines, vdd = deck_head(cell, pex, modeldir, corner)
        for n, p in enumerate(ins):
            lines.append(f"V_{p} in_{p} 0 " + pwl([c[n] for c in combos], vdd))
        for side, rail in (("u", "vdd"), ("d", "0")):
            nodes = {p: f"in_{p}" for p in ins}
            nodes.update({o: f"{o}_{side}" for o in outs})
            lines.append(instance(cell, ports, side, nodes))
            for o in outs:
                lines += [f"R{o}_{side} {o}_{side} {rail} {R_PULL_OHM}", f"C{o}_{side} {o}_{side} 0 {C_LOAD_F}"]
        lines += [".control", f"tran 50p {len(combos) * HOLD_NS}n 0 200p"]
        for k in range(len(combos)):
            t = (k + 1) * HOLD_NS * 1e-9 - 10e-12
            for o in outs:
                for side in ("u", "d"):
                    lines += [f"meas tran m{k}{o}{side} find v({o}_{side}) at={t:.6g}",
                              f"echo R {k} {o} {side} $&m{k}{o}{side}"]
        lines += [".endc", ".end", ""]
        log = liberty_models.run_ngspice("\n".join(lines), workdir)
        got = {(int(m.group(1)), m.group(2), m.group(3)): float(m.group(4))
               for m in re.finditer(r"^R (\d+) (\S+) ([ud]) (\S+)\s*$", log, re.M)}
        for k, key in enumerate(combos):
            label = cells.when_of(dict(zip(ins, key)))
            for o in outs:
                if (k, o, "u") not in got or (k, o, "d") not in got:
                    return False, f"{cell} at {corner}: ngspice gave no value for {o} at {label}"
                vu, vd = got[(k, o, "u")], got[(k, o, "d")]
                want = expect[key][o]
                if not level_ok(want, vu, vd, vdd):
                    return False, (f"{cell} at {corner}: {label}: Verilog {o}={want}, netlist gives {vu:.3f} V "
                                   f"(pulled up) / {vd:.3f} V (pulled down)")
                if want in "01":
                    margin = min(vu, vd) if want == "1" else vdd - max(vu, vd)
                    if worst is None or margin / vdd < worst[0]:
                        worst = (margin / vdd, f"{corner} {label} {o}={want}")
        parts.append(f"{corner} {len(combos)}/{len(combos)}")
    return True, (f"{', '.join(parts)} input combinations agree with the Verilog model (driven within "
                  f"{100 * SWING_FRAC:.0f}% of the rail against a {R_PULL_OHM / 1e3:.0f} kOhm pull, Z follows it); "
                  f"weakest driven level {100 * worst[0]:.1f}% of VDD ({worst[1]})")


def tie(cell, pex, modeldir, workdir, corners):
    """Returns (ok, detail): HI and LO within TIE_MV of their rails under TIE_LOAD_A."""
    ports = pex_pins(cell, pex)
    parts = []
    for corner in corners:
        lines, vdd = deck_head(cell, pex, modeldir, corner)
        lines = [x for x in lines if not x.startswith("Vdd ")]
        lines += [f"Vdd vdd 0 PWL(0 0 10n {vdd})", instance(cell, ports, "0", {"HI": "hi", "LO": "lo"}),
                  f"Chi hi 0 {C_TIE_F}", f"Clo lo 0 {C_TIE_F}",
                  f"Ihi hi 0 PWL(0 0 20n 0 21n {TIE_LOAD_A})", f"Ilo vdd lo PWL(0 0 20n 0 21n {TIE_LOAD_A})",
                  ".control", "tran 0.1n 60n", "meas tran vh find v(hi) at=59n", "meas tran vl find v(lo) at=59n",
                  f"let dh = {vdd} - vh", "let dl = vl", "echo R $&dh $&dl", ".endc", ".end", ""]
        log = liberty_models.run_ngspice("\n".join(lines), workdir)
        m = re.search(r"^R (\S+) (\S+)\s*$", log, re.M)
        if not m:
            return False, f"{cell} at {corner}: ngspice gave no operating point"
        dh, dl = float(m.group(1)) * 1e3, float(m.group(2)) * 1e3
        if not tie_ok(dh, dl):
            return False, (f"{cell} at {corner}: HI {dh:.1f} mV below VPWR, LO {dl:.1f} mV above VGND "
                           f"under {TIE_LOAD_A * 1e6:.0f} uA (limit {TIE_MV:.0f} mV)")
        parts.append(f"{corner} HI -{dh:.1f} mV, LO +{dl:.1f} mV")
    return True, f"{'; '.join(parts)} under {TIE_LOAD_A * 1e6:.0f} uA each (limit {TIE_MV:.0f} mV)"


def fill(cell, pex, modeldir, workdir, corners):
    """Returns (ok, detail): no device, and no supply current at the corners."""
    text = open(pex).read()
    ports = pex_pins(cell, pex)
    devices = re.findall(r"^[XxMm]\S*", text, re.M)
    if devices:
        return False, f"{cell}: the extracted netlist has devices: {' '.join(devices[:4])}"
    parts = []
    for corner in corners:
        lines, vdd = deck_head(cell, pex, modeldir, corner)
        lines += [instance(cell, ports, "0", {}), ".control", "op",
                  "let i = i(vdd)", "echo R $&i", ".endc", ".end", ""]
        log = liberty_models.run_ngspice("\n".join(lines), workdir)
        m = re.search(r"^R (\S+)\s*$", log, re.M)
        if not m:
            return False, f"{cell} at {corner}: ngspice gave no operating point"
        if not fill_ok(float(m.group(1))):
            return False, f"{cell} at {corner}: draws {float(m.group(1)):.3g} A from the supply"
        parts.append(f"{corner} {abs(float(m.group(1))):.2g} A")
    return True, (f"no device in the extracted netlist ({len(ports)} ports); supply current "
                  f"{', '.join(parts)} (limit {FILL_LEAK_A:.0e} A)")


def tap(cell, lvs, log):
    """Returns (ok, detail): no device, VPB shorted to VPWR and VNB to VGND by the extraction."""
    text, lg = open(lvs).read(), open(log).read()
    devices = re.findall(r"^[XxMm]\S*", text, re.M)
    if devices:
        return False, f"{cell}: the extracted netlist has devices: {' '.join(devices[:4])}"
    missing = [pair for pair in (("VPB", "VPWR"), ("VNB", "VGND"))
               if not re.search(rf'Ports "({pair[0]}|{pair[1]})" and "({pair[0]}|{pair[1]})" are electrically shorted', lg)]
    if missing:
        return False, f"{cell}: extraction does not tie {' and '.join('-'.join(p) for p in missing)}"
    return True, "no device; Magic's extraction ties VPB to VPWR (n-tap) and VNB to VGND (p-tap)"


def main(argv):
    """Command-line entry; prints one line; returns 0 on PASS."""
    try:
        kind = argv[0] if argv else ""
        if kind in ("logic", "tie", "fill") and len(argv) >= 5:
            WORK[0] = argv[5] if kind == "logic" else argv[4]
        if kind == "logic" and len(argv) >= 6:
            ok, d = logic(argv[1], argv[2], argv[3], argv[4], argv[5], argv[6:] or CORNERS)
        elif kind in ("tie", "fill") and len(argv) >= 5:
            ok, d = (tie if kind == "tie" else fill)(argv[1], argv[2], argv[3], argv[4], argv[5:] or CORNERS)
        elif kind == "limits" and len(argv) == 2:
            ok, d = limit_cases(argv[1])
        elif kind == "tap" and len(argv) == 4:
            ok, d = tap(argv[1], argv[2], argv[3])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError, RuntimeError, KeyError) as e:
        ok, d = False, str(e)
    print(d)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
