#!/usr/bin/env python3
"""Liberty characterisation of one cell at one corner in ngspice, on its extracted netlist with
parasitics (build/extract/CELL.pex.spice).

  liberty_bench.py CELL CORNER PEX MODELS OUT.json

One ngspice process per call loads the models once and runs every point in a loop of `alter` +
`tran` (a short probe process first measures the drive currents that size the time windows).
Each run simulates one instance of the cell: every input has its own PULSE source, the output
carries its load capacitor and a switch to a holding source (used to precharge the output before
an enable edge, to hold it at VDD/2 for disable times and to drive it for its pin capacitance).

Conventions (written into the Liberty header by liberty_write.py):
  delays 50 % in to 50 % out; transitions 20-80 % (slew_derate 1); input ramps are linear, 0-100 %
  in slew/0.6; delays and transitions read on the output's last crossings of their levels in the
  edge's window (an enable edge can dip through 80 % by coupling before the driver turns on);
  internal energy of an output edge = VDD * charge from VPWR (VPWR and VPB share the source)
  minus C_load * VDD^2 on a rising output, over a window that ends after the cell's inner nodes
  have settled; leakage = VDD * I(VPWR) per input state, the output left to the cell alone
  (no load, no holder), ngspice gmin 1e-16 S (its default 1e-12 S across each junction adds
  1.8 pA per reverse-biased junction at 1.8 V);
  pin capacitance = charge into the pin over its edge / VDD (rise and fall) at the table's fourth
  slew and load, the largest over every state of the other inputs (capacitance: the largest mean
  of rise and fall); a tri-state output's capacitance likewise, over its disabled states;
  a tri-state output's tables are indexed by the net capacitance with its own pin capacitance
  C_out in it (STA adds C_out to the net the output drives): its load index is C_out plus the
  other cells' indices, the cell drives index - C_out, and its internal energy excludes the
  net's index x VDD^2;
  three_state_enable from the enable pin at 50 % to the output at 50 % (output precharged to the
  opposite rail, then released); three_state_disable from the enable pin at 50 % to the output
  current into a VDD/2 source falling to 10 % of its enabled value (load-independent).
Bad input (no netlist, a pin the netlist lacks, a run that does not settle or never switches)
raises an error naming the cell, corner and run.
"""
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "library"))
import catalogue as cells  # noqa: E402
import liberty_models  # noqa: E402

SLEWS_NS = [round(0.01 * 150 ** (k / 6), 5) for k in range(7)]
LOAD_MIN_PF, LOAD_MAX_PF_PER_DRIVE = 0.0005, 0.13
T0_NS = 0.05            # first input edge starts here
SETTLE_FRAC = 0.02      # an output must be within 2 % of its rail at the end of every window
# Inner stages settle after the output: mux2t_4's falling output at the smallest load still draws
# 9 % of its energy 0.4 to 1 ns after its input edge. Every edge's window holds, beyond the input
# ramp and 8 output time constants, the cell's inner settling time: the first of INNER_LADDER_S
# with which the runs at the smallest slew and load (where the inner tail weighs most) draw under
# half TAIL_FRAC in their windows' last 20 %; on every run of the grid what the last 20 % of its
# window draws must stay under TAIL_FRAC of the larger edge charge of the run (else it raises).
INNER_LADDER_S = (0.15e-9, 0.3e-9, 0.6e-9, 1.2e-9, 2.4e-9)
TAIL_FRAC = 0.01
# Leakage operating points: gmin 1e-16 S (every leakage within 1.6 % of its value at 1e-17 S),
# tolerances fine enough for pA currents with which every cell still converges by Newton.
LEAK_OPTIONS = ".options gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7"
LEAK_AGREE = 1e-3       # a state's supply current solved twice (the second by Newton) agrees so far
# Accuracy against 0.5 ps fixed steps (mux2_1, 6 grid corners): delay 0.2 %, transition 2.5 %,
# energy 1 %; the largest step follows the output's time constant and the input ramp, and
# ngspice's error control (these options) refines it at the edges.
SIM_OPTIONS = "trtol=0.2 reltol=1e-4"
CAP_SLEW_INDEX = 3      # pin capacitance: input slew and load at this index
# A disable run reads its output current's last crossing of 10 %, where the current can linger on
# a shoulder: ngspice's default trapezoidal rule rings about it from step to step (ebufn_2's
# TE_B rise at 10 ps, A=1: crossed at 36.6 ps, then again at 43.1 ps), so these runs integrate by
# Gear, which does not ring (37.4 ps); every other run keeps the default.
DISABLE_METHOD = ("option method=gear", "option method=trap")


def loads_pf(cell):
    """Returns the 7 output loads (pF) of a cell: geometric from 0.5 fF to 0.13 pF x drive."""
    cmax = LOAD_MAX_PF_PER_DRIVE * cells.drive(cell)
    return [float(f"{LOAD_MIN_PF * (cmax / LOAD_MIN_PF) ** (k / 6):.5g}") for k in range(7)]


def pex_pins(cell, pex):
    """Returns the ordered port list of the cell's .subckt in the extracted netlist."""
    if not os.path.exists(pex):
        raise FileNotFoundError(f"{cell}: no extracted netlist {pex} (did the cell build?)")
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", open(pex).read(), re.M)
    if not m:
        raise ValueError(f"{cell}: no .subckt {cell} in {pex}")
    return m.group(1).split()


class Bench:
    """One cell at one corner: the netlist text and the run script of one ngspice process."""

    def __init__(self, cell, corner, pex, models, holder=True):
        """Sets up the fixed circuit (one instance, a source per input; with HOLDER the load and
        the holder switch on the output, without them the output is left to the cell alone)."""
        self.cell, self.corner = cell, corner
        _, self.temp_c, self.vdd = liberty_models.CORNERS[corner]
        self.ins = cells.inputs(cell)
        self.outs = list(cells.outputs(cell))
        self.out = self.outs[0] if self.outs else None
        ports = pex_pins(cell, pex)
        missing = [p for p in self.ins + self.outs + list(cells.POWER_PINS) if p not in ports]
        if missing:
            raise ValueError(f"{cell}: extracted netlist {pex} lacks pins {missing}")
        node = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
        node.update({p: f"in_{p}" for p in self.ins})
        node.update({p: ("o" if p == self.out else f"nc_{p}") for p in self.outs})
        v = self.vdd
        self.head = [f"* {cell} at {corner}", f".include {os.path.abspath(models)}",
                     f".include {os.path.abspath(pex)}", f".temp {self.temp_c}",
                     f".model swm sw vt={v / 2} vh=0.01 ron=10 roff=1e12", f"Vp vp 0 {v}",
                     f".options {SIM_OPTIONS}", liberty_models.ITERATION_LIMITS]
        self.head += [f"V_{p} in_{p} 0 PULSE(0 0 0 1p 1p 1n 2n)" for p in self.ins]
        self.head += [f"X0 {' '.join(node[p] for p in ports)} {cell}"]
        if holder:
            self.head += ["C0 o 0 1f", "S0 o h ctl 0 swm", f"Vh h 0 PULSE(0 0 0 1p 1p 1n 2n)",
                          "Vctl ctl 0 PULSE(0 0 0 1p 1p 1n 2n)"]
        else:
            self.head += [LEAK_OPTIONS]
        self.holder = holder
        self.script, self.runs = [], []

    def pulse(self, src, v1, v2, td=0.0, tr=1e-12, pw=1e-6):
        """Returns the alter line of a PULSE source (v1 until td, ramp tr, v2 for pw, back in tr)."""
        return f"alter @{src}[pulse] = [ {v1:.6g} {v2:.6g} {td:.6g} {tr:.6g} {tr:.6g} {pw:.6g} 1 ]"

    def setup(self, levels, edge=None, load_pf=1e-9, hold=None):
        """Returns alter lines: inputs at levels {pin: 0|1}; edge (pin, t1, ramp, t2) pulses the
        pin from its level to the other at t1 and back at t2; hold (value, t_off or None,
        ramp_v2, ramp_t) drives the output through the switch until t_off (None: always)."""
        v, lines = self.vdd, []
        for p in self.ins:
            lv = levels[p] * v
            if edge and edge[0] == p:
                _, t1, ramp, t2 = edge
                lines.append(self.pulse(f"V_{p}", lv, v - lv, t1, ramp, t2 - t1 - ramp))
            else:
                lines.append(self.pulse(f"V_{p}", lv, lv))
        if not self.holder:
            return lines
        lines.append(f"alter C0 = {max(load_pf, 1e-9) * 1e-12:.6g}")
        if hold is None:
            lines += [self.pulse("Vh", 0, 0), self.pulse("Vctl", 0, 0)]
        else:
            val, t_off, v2, t_ramp = hold
            lines.append(self.pulse("Vh", val, val if v2 is None else v2, t_ramp or 0, 1e-10))
            lines.append(self.pulse("Vctl", v, v) if t_off is None else self.pulse("Vctl", v, 0, t_off, 1e-12))
        return lines

    def add(self, lines, analysis, meas, tag):
        """Adds one run: alter lines, the analysis, meas lines {name: text}; values come back
        under tag. Returns the run index."""
        k = len(self.runs)
        self.script += lines + [analysis]
        for name, text in meas.items():
            if text.startswith("let "):
                self.script.append(f"let {name} = {text[4:]}")
            else:
                self.script.append(f"meas tran {name} {text}")
            self.script.append(f"echo R {k} {name} $&{name}")
        self.runs.append((tag, list(meas)))
        return k

    def text(self):
        """Returns the whole deck."""
        return "\n".join(self.head + [".control", "set noaskquit"] + self.script + [".endc", ".end", ""])

    def execute(self, folder, stepped=False):
        """Runs the deck; returns [{name: value}] per run; raises naming the first missing value
        or an operating point that did not converge by Newton (ngspice's fallbacks), or with
        STEPPED one that did not converge at all (the caller checks a stepped solution by Newton)."""
        log = liberty_models.run_ngspice(self.text(), folder)
        if ("source stepping failed" if stepped else "stepping failed") in log:
            raise RuntimeError("an operating point did not converge by Newton (gmin and source stepping failed)")
        got = {}
        for m in re.finditer(r"^R (\d+) (\S+) ?(\S*)\s*$", log, re.M):
            got.setdefault(int(m.group(1)), {})[m.group(2)] = m.group(3)
        res = []
        for k, (tag, names) in enumerate(self.runs):
            vals = {}
            for n in names:
                s = got.get(k, {}).get(n, "")
                try:
                    vals[n] = float(s)
                except ValueError:
                    err = re.findall(r"^.*(?:rror|failed).*$", log, re.M)[:3]
                    raise RuntimeError(f"run {k} ({tag}): no value for {n}"
                                       f" ({'; '.join(err) or 'ngspice printed none'})") from None
            res.append(vals)
        return res


def tran(t_stop, t_max):
    """Returns the tran line for a window ending at t_stop with the largest step t_max (s)."""
    return f"tran 1p {t_stop + 5e-12:.6g} 0 {t_max:.6g}"


def edge_meas(b, pin, td, t_end, out_dir, load_pf, tag):
    """Returns the meas lines of one output edge after td: delay from the pin's 50 % (pin edge
    direction given by its level), 20-80 transition, both on the output's last crossings (a run's
    edges alternate, so its last crossing in the edge's direction is in the edge's window), energy
    from VPWR, what the last 20 % of the window draws, output at t_end."""
    v = b.vdd
    lo, hi = (0.2 * v, 0.8 * v) if out_dir == "rise" else (0.8 * v, 0.2 * v)
    return {
        f"d{tag}": f"trig v(in_{pin}) val={v / 2} td={td:.6g} cross=1 targ v(o) val={v / 2} td={td:.6g} {out_dir}=last",
        f"t{tag}": f"trig v(o) val={lo} td={td:.6g} {out_dir}=last targ v(o) val={hi} td={td:.6g} {out_dir}=last",
        f"q{tag}": f"integ i(vp) from={td:.6g} to={t_end:.6g}",
        f"e{tag}": f"integ i(vp) from={t_end - 0.2 * (t_end - td):.6g} to={t_end:.6g}",
        f"f{tag}": f"find v(o) at={t_end:.6g}",
    }


def window(b, slew_ns, load_pf, i_on, inner):
    """Returns (ramp, settle time, largest step) in s for an edge into load_pf driven by i_on,
    with the cell's inner settling time INNER (s)."""
    ramp = slew_ns * 1e-9 / 0.6
    c = (load_pf + 0.003 * cells.drive(b.cell)) * 1e-12
    tau = c * b.vdd / max(i_on, 1e-9)
    settle = inner + 0.6 * ramp + 8 * tau
    t_max = min(100e-12, max(1e-12, tau / 5, ramp / 200))
    return ramp, settle, t_max


def arc_id(arc):
    """Returns a key naming an arc (kind, pin, output, when)."""
    return arc["kind"], arc["pin"], arc["out"], arc.get("when", "")


def probe(b, arcs, folder):
    """Returns {(arc id, cond index, 'rise'|'fall'): output current (A) into VDD/2}: the drive
    that sizes each edge's window."""
    p = Bench(b.cell, b.corner, *b.paths)
    keys = []
    for arc in arcs:
        for ci, (side, edge, val) in enumerate(arc_edges(b, arc)):
            lv = dict(side, **{arc["pin"]: val})
            p.add(p.setup(lv, hold=(b.vdd / 2, None, None, None)), "op", {"ih": "let abs(i(vh))"}, "probe")
            keys.append((arc_id(arc), ci, edge))
    got = p.execute(folder) if keys else []
    return {k: r["ih"] for k, r in zip(keys, got)}


def arc_edges(b, arc):
    """Returns [(side levels, output edge 'rise'|'fall', pin value that makes that edge)] of an arc."""
    out = []
    if arc["kind"] == "comb":
        for side, _ in arc["conds"]:
            for val in (0, 1):
                s = cells.output_state(b.cell, arc["out"], dict(side, **{arc["pin"]: val}))
                out.append((side, "rise" if s == "1" else "fall", val))
    else:
        for edge in ("rise", "fall"):
            out.append((arc["conds"][edge], edge, arc["on"]))
    return out


def characterise(cell, corner, pex, models, folder, points=None, first_arc_only=False):
    """Returns the cell's results: indices, pin capacitances, leakage, and per arc its tables.
    points, if given, is [(slew_ns, load_pf)] simulated instead of the 7 x 7 grid; with
    first_arc_only, only the first arc's timing is simulated (the re-simulation check)."""
    b = Bench(cell, corner, pex, models)
    b.paths = (pex, models)
    res = {"cell": cell, "corner": corner, "vdd": b.vdd, "temp_c": b.temp_c,
           "slews_ns": SLEWS_NS, "loads_pf": loads_pf(cell), "arcs": [], "pins": {}, "leakage": []}
    if not cells.is_logic(cell):
        return res
    arcs = cells.arcs(cell)[:1] if first_arc_only else cells.arcs(cell)
    b.c_out = output_cap(b, folder)
    if b.c_out:
        res["pins"].setdefault(b.out, {})["capacitance"] = b.c_out
        res["loads_pf"] = [float(f"{b.c_out + c:.6g}") for c in res["loads_pf"]]
    grid = points or [(s, c) for s in SLEWS_NS for c in res["loads_pf"]]
    ion = probe(b, arcs, folder)
    inner = inner_time(b, arcs, ion, (SLEWS_NS[0], res["loads_pf"][0]), folder)
    res["inner_ns"] = inner * 1e9
    plan = []   # (what, details, run index)
    timing_runs(b, arcs, grid, ion, inner, plan)
    if not first_arc_only:
        extras(b, arcs, plan, res)
    got = b.execute(folder)
    res = collect(b, arcs, plan, got, res)
    if not first_arc_only:
        res["leakage"] = leakage(cell, corner, pex, models, folder)
    return res


def output_cap(b, folder):
    """Returns the capacitance (pF) of a tri-state output: charge into it over a 0 to VDD ramp
    through the holder switch / VDD, the largest over its disabled states (0 for a driven output)."""
    t = Bench(b.cell, b.corner, *b.paths)
    v = b.vdd
    for side in cells.combinations(b.ins):
        if b.out and cells.output_state(b.cell, b.out, side) == "z":
            t.add(t.setup(side, None, 0.0, hold=(0.0, None, v, T0_NS * 1e-9)), tran(3e-9, 5e-12),
                  {"qr": f"integ i(vh) from={T0_NS * 1e-9:.6g} to=3e-9"}, f"capacitance {b.out} {cells.when_of(side)}")
    got = t.execute(folder) if t.runs else []
    return max([-r["qr"] / v * 1e12 for r in got], default=0.0)


def ext_load(b, c):
    """Returns the load (pF) the cell drives at table index C: C less a tri-state output's own
    capacitance (which STA counts in the net; its indices start at it)."""
    return max(c - getattr(b, "c_out", 0.0), 0.0)


def net_cap(b, c):
    """Returns the net capacitance (pF) a rising output charges at table index C: the load the
    cell drives plus a tri-state output's own capacitance."""
    return ext_load(b, c) + getattr(b, "c_out", 0.0)


def inner_time(b, arcs, ion, point, folder):
    """Returns the first of INNER_LADDER_S (s) with which every combinational and enable edge at
    POINT (the smallest slew and load) draws under half TAIL_FRAC in its window's last 20 %."""
    timed = [a for a in arcs if a["kind"] in ("comb", "enable")]
    if not timed:
        return INNER_LADDER_S[0]
    for inner in INNER_LADDER_S:
        t = Bench(b.cell, b.corner, *b.paths)
        t.c_out = b.c_out
        plan = []
        timing_runs(t, timed, [point], ion, inner, plan)
        got = t.execute(folder)
        worst = 0.0
        for what, d, k in plan:
            names = ("1", "2") if what == "comb" else ("1",)
            full = max(abs(got[k]["q" + n]) for n in names)
            worst = max(worst, max(abs(got[k]["e" + n]) for n in names) / full)
        if worst < TAIL_FRAC / 2:
            return inner
    raise RuntimeError(f"inner nodes still draw {100 * worst:.2f} % of an edge's charge "
                       f"{INNER_LADDER_S[-1] * 1e9:g} ns after its input edge")


def timing_runs(b, arcs, grid, ion, inner, plan):
    """Adds the combinational, enable and disable runs of ARCS at the GRID points to bench B,
    their entries to PLAN."""
    v = b.vdd
    for ai, arc in enumerate(arcs):
        edges = arc_edges(b, arc)
        if arc["kind"] == "comb":
            for ci, (side, _) in enumerate(arc["conds"]):
                e0 = [e for e in edges if e[0] == side]
                first = next(e for e in e0 if e[2] == 1)   # pin rises first
                second = next(e for e in e0 if e[2] == 0)
                start = {**side, arc["pin"]: 0}
                for s, c in grid:
                    ce = ext_load(b, c)
                    r1, st1, m1 = window(b, s, ce, ion[(arc_id(arc), 2 * ci + 1, first[1])], inner)
                    r2, st2, m2 = window(b, s, ce, ion[(arc_id(arc), 2 * ci, second[1])], inner)
                    t1 = T0_NS * 1e-9
                    t2 = t1 + r1 + st1
                    t3 = t2 + r2 + st2
                    meas = edge_meas(b, arc["pin"], t1, t2, first[1], c, "1")
                    meas.update(edge_meas(b, arc["pin"], t2, t3, second[1], c, "2"))
                    k = b.add(b.setup(start, (arc["pin"], t1, r1, t2), ce), tran(t3, min(m1, m2)), meas,
                              f"{arc['pin']}->{arc['out']} {s} ns {c} pF")
                    plan.append(("comb", (ai, ci, s, c, first[1], second[1]), k))
        elif arc["kind"] == "enable":
            for ci, (side, edge, on) in enumerate(edges):
                for s, c in grid:
                    ce = ext_load(b, c)
                    r, st, m = window(b, s, ce, ion[(arc_id(arc), ci, edge)], inner)
                    t1 = T0_NS * 1e-9 + 0.1e-9
                    t2 = t1 + r + st
                    pre = 0.0 if edge == "rise" else v
                    lines = b.setup(dict(side, **{arc["pin"]: 1 - on}), (arc["pin"], t1, r, 1.0), ce,
                                    hold=(pre, t1 / 2, None, None))
                    k = b.add(lines, tran(t2, m), edge_meas(b, arc["pin"], t1, t2, edge, c, "1"),
                              f"enable {arc['pin']}->{arc['out']} {edge} {s} ns {c} pF")
                    plan.append(("enable", (ai, ci, s, c, edge), k))
        else:
            for ci, (side, edge, on) in enumerate(edges):
                for s in sorted({s for s, _ in grid}):
                    r = s * 1e-9 / 0.6
                    t1 = T0_NS * 1e-9 + 0.05e-9
                    t2 = t1 + r + 1.5e-9
                    lines = b.setup(dict(side, **{arc["pin"]: on}), (arc["pin"], t1, r, 1.0), 0.0,
                                    hold=(v / 2, None, None, None))
                    meas = {"i0": f"find i(vh) at={t1 * 0.9:.6g}", "thr": "let 0.1*i0",
                            "tz": f"when i(vh)=$&thr td={t1:.6g} cross=last",
                            "tin": f"when v(in_{arc['pin']})={v / 2} td={t1:.6g} cross=1"}
                    k = b.add(lines, "\n".join([DISABLE_METHOD[0], tran(t2, min(20e-12, max(2e-12, r / 100))),
                                                 DISABLE_METHOD[1]]), meas,
                              f"disable {arc['pin']}->{arc['out']} {edge} {s} ns")
                    plan.append(("disable", (ai, ci, s, edge), k))


def leak_agree(first, second):
    """Returns True if a state's supply current solved twice, FIRST then SECOND (A, the second by
    Newton from the first), agrees within LEAK_AGREE of the second (1e-18 A absolute)."""
    return abs(second - first) <= LEAK_AGREE * abs(second) + 1e-18


def leakage(cell, corner, pex, models, folder):
    """Returns [{when, nW}] of every input state: VDD x I(VPWR) with the output left to the cell
    alone (its own bench: no load capacitor, no holder switch, whose 1e12 ohm off-resistance would
    add its current), at LEAK_OPTIONS."""
    b = Bench(cell, corner, pex, models, holder=False)
    states = cells.combinations(b.ins)
    # A tri-state output left floating is a hard operating point: ngspice may reach it only by
    # gmin stepping (ebufn_4 at ff, disabled). Each state is solved twice, the second time by
    # Newton from the first solution, and the two must agree: the value is then a Newton fixed
    # point at LEAK_OPTIONS, however the first was found.
    for lv in states:
        b.add(b.setup(lv), "op", {"ip0": "let -i(vp)"}, f"leakage {cells.when_of(lv)}")
        b.add([], "op", {"ip": "let -i(vp)"}, f"leakage {cells.when_of(lv)} again")
    got = b.execute(folder, stepped=True)
    out = []
    for lv, (r0, r) in zip(states, zip(got[0::2], got[1::2])):
        if not leak_agree(r0["ip0"], r["ip"]):
            raise RuntimeError(f"leakage {cells.when_of(lv)}: the operating point is not reproduced by "
                               f"Newton ({r0['ip0']:.4g} A, then {r['ip']:.4g} A)")
        out.append({"when": cells.when_of(lv), "nW": r["ip"] * b.vdd * 1e9})
    return out


def extras(b, arcs, plan, res):
    """Adds the runs of pin capacitances, tri-state output capacitance, input internal power
    and leakage to the bench; their plan entries go to plan."""
    cell, v = b.cell, b.vdd
    # pin capacitances: each input at the mid slew and load, in every state of the other inputs
    # (the Liberty holds the largest: the load a designer must assume)
    s_mid, c_mid = SLEWS_NS[CAP_SLEW_INDEX], res["loads_pf"][CAP_SLEW_INDEX]
    for p in b.ins:
        for side in cells.combinations([q for q in b.ins if q != p]):
            r = s_mid * 1e-9 / 0.6
            t1, t2 = T0_NS * 1e-9, T0_NS * 1e-9 + r + 3e-9
            k = b.add(b.setup({**side, p: 0}, (p, t1, r, t2), ext_load(b, c_mid)), tran(t2 + r + 3e-9, 20e-12),
                      {"qr": f"integ i(v_{p}) from={t1:.6g} to={t2:.6g}",
                       "qf": f"integ i(v_{p}) from={t2:.6g} to={t2 + r + 3e-9:.6g}"},
                      f"capacitance {p} {cells.when_of(side)}")
            plan.append(("cap", p, k))
    # input internal power where the pin toggles without moving the output
    for p in b.ins:
        side = cells.quiet_condition(cell, p)
        if side is None:
            continue
        for s in SLEWS_NS:
            r = s * 1e-9 / 0.6
            t1 = T0_NS * 1e-9
            t2 = t1 + r + 1.5e-9
            t3 = t2 + r + 1.5e-9
            k = b.add(b.setup({**side, p: 0}, (p, t1, r, t2), ext_load(b, c_mid)), tran(t3, 20e-12),
                      {"q1": f"integ i(vp) from={t1:.6g} to={t2:.6g}",
                       "q2": f"integ i(vp) from={t2:.6g} to={t3:.6g}"}, f"input power {p} {s} ns")
            plan.append(("ipower", (p, s), k))


def settled(b, value, edge, tag):
    """Raises if an output edge did not end within SETTLE_FRAC of its rail."""
    target = b.vdd if edge == "rise" else 0.0
    if abs(value - target) > SETTLE_FRAC * b.vdd:
        raise RuntimeError(f"{tag}: output at {value:.3f} V, not settled to "
                           f"{target} V at the end of its window")


def tail_drawn(r, names, tag):
    """Raises if what the last 20 % of an edge window drew ('e' + name) exceeds TAIL_FRAC of the
    larger edge charge ('q' + name) of the run: the window ended before the cell settled."""
    full = max(abs(r["q" + n]) for n in names)
    for n in names:
        if abs(r["e" + n]) > TAIL_FRAC * full:
            raise RuntimeError(f"{tag}: the supply still draws {100 * abs(r['e' + n]) / full:.2f} % of the "
                               f"edge's charge in the last 20 % of its window")


def collect(b, arcs, plan, got, res):
    """Returns res filled from the run results (ns, pF, pJ, nW); pin capacitances the largest
    over the states."""
    v = b.vdd
    tables = {}
    for what, d, k in plan:
        r = got[k]
        tag = b.runs[k][0]
        if what == "comb":
            ai, ci, s, c, e1, e2 = d
            tail_drawn(r, ("1", "2"), tag)
            for n, e in (("1", e1), ("2", e2)):
                settled(b, r["f" + n], e, tag)
                energy = -r["q" + n] * v * 1e12 - (net_cap(b, c) * v * v if e == "rise" else 0.0)
                t = tables.setdefault((ai, ci), {})
                t[("delay", e, s, c)] = r["d" + n] * 1e9
                t[("transition", e, s, c)] = r["t" + n] * 1e9
                t[("energy", e, s, c)] = energy
        elif what == "enable":
            ai, ci, s, c, e = d
            tail_drawn(r, ("1",), tag)
            settled(b, r["f1"], e, tag)
            t = tables.setdefault((ai, 0), {})
            t[("delay", e, s, c)] = r["d1"] * 1e9
            t[("transition", e, s, c)] = r["t1"] * 1e9
            t[("energy", e, s, c)] = -r["q1"] * v * 1e12 - (net_cap(b, c) * v * v if e == "rise" else 0.0)
        elif what == "disable":
            ai, ci, s, e = d
            t = tables.setdefault((ai, 0), {})
            t[("delay", e, s, None)] = (r["tz"] - r["tin"]) * 1e9
        elif what == "cap":
            pin = res["pins"].setdefault(d, {})
            rise, fall = -r["qr"] / v * 1e12, r["qf"] / v * 1e12
            pin["rise_capacitance"] = max(pin.get("rise_capacitance", rise), rise)
            pin["fall_capacitance"] = max(pin.get("fall_capacitance", fall), fall)
            pin["capacitance"] = max(pin.get("capacitance", (rise + fall) / 2), (rise + fall) / 2)
        elif what == "ipower":
            p, s = d
            ip = res["pins"].setdefault(p, {}).setdefault("power", {"when": cells.when_of(cells.quiet_condition(b.cell, p))})
            ip.setdefault("rise", {})[str(s)] = -r["q1"] * v * 1e12
            ip.setdefault("fall", {})[str(s)] = -r["q2"] * v * 1e12
    for ai, arc in enumerate(arcs):
        entry = {k: arc[k] for k in ("kind", "pin", "out", "sense")}
        entry["when"] = arc.get("when", "")
        entry["conds"] = []
        ncond = len(arc["conds"]) if arc["kind"] == "comb" else 1
        for ci in range(ncond):
            t = tables.get((ai, ci), {})
            entry["conds"].append({
                "when": cells.when_of(arc["conds"][ci][0]) if arc["kind"] == "comb" else "",
                "points": sorted([list(k[:2]) + [k[2], k[3], val] for k, val in t.items()],
                                 key=lambda x: (x[0], x[1], x[2], -1 if x[3] is None else x[3]))})
        res["arcs"].append(entry)
    return res


def main(argv):
    """Command-line entry: characterises one cell at one corner into OUT.json; returns exit code."""
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    cell, corner, pex, models, out = argv
    try:
        res = characterise(cell, corner, pex, models, os.path.dirname(os.path.abspath(out)))
    except (OSError, ValueError, RuntimeError, KeyError) as e:
        print(f"vetrama: {cell} at {corner}: {e}", file=sys.stderr)
        return 1
    with open(out + ".tmp", "w") as f:
        json.dump(res, f, indent=0, sort_keys=True)
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
