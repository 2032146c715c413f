"""bench2's simulation of the Liberty figures of one cell at one corner, on its extracted netlist
with parasitics, in two ngspice processes of its own decks:

 1. DC, every input state: the output level through 1 MOhm to VDD/2 (0, 1, or z when it stays
    near VDD/2: the truth table), the supply current of a second instance whose output is left
    to the cell alone (leakage), and the current a third instance drives into a VDD/2 source
    (which sizes the transient windows).
 2. Transients planned from that truth table, never from the Liberty's function: for every input
    pin and every state of the other inputs, the toggle either moves the output 0<->1 (a
    combinational sensitisation: the pin rises then falls, at a table corner and at an off-grid
    interior point of the Liberty's own indices), or between z and driven (enable from the
    opposite rail, and disable into a VDD/2 source), or not at all (input internal power). Every
    pin in every state: its capacitance. A tri-state output: its capacitance while disabled.

Conventions (those the Liberty header states): delays 50 % to 50 %; transitions 20-80 %; input
ramps linear, 0-100 % in slew/0.6; internal energy = VDD x the charge the cell draws through VPWR
and VPB over the output edge's window, less C_load x VDD^2 on a rising output; a tri-state
output's load index is the net capacitance with its own pin capacitance C_out in it (the cell
drives index - C_out; the energy subtracts index x VDD^2); pin capacitance =
charge into the pin over its edge / VDD at the table's fourth slew and load; three-state disable =
enable pin 50 % to the output current into a VDD/2 source falling to 10 % of its enabled value.
Results in ns, pF, pJ, nW."""
import itertools
import math
import os

import b2liberty
import b2spice
import b2wave

R_TRUTH_OHM = 1e6
Z_BAND = 0.15          # output within 15 % of VDD of VDD/2 through R_TRUTH_OHM: high impedance
RAIL_BAND = 0.05       # output within 5 % of VDD of a rail: driven
SETTLE = 0.01          # every output edge within 1 % of VDD of its rail at its window's end
T_START = 0.2e-9       # first input edge
DISABLE_FRAC = 0.1
INNER_S = 1.5e-9        # inner stages settle (mux2t_4's fall draws 0.5 % of its energy after 1 ns)
TAIL_FRAC = 0.01       # the last 20 % of an energy window draws under 1 % of the run's larger edge energy
# An input edge that moves no output (input internal power) is followed by 2 INNER_S, and where
# that window ends before the cell has settled, again by twice as long, at most IPOWER_TRIES
# times in all: its charge is small, and an inner node cut off from both rails settles by leakage
# (mux2t_2 at ss: 18 nA above the final leakage 1 ns after A1's edge, 7 nA after 6.5 ns; 1.12 % of
# the edge's charge in the last 20 % of 3 and of 6 ns windows).
IPOWER_TRIES = 4
# DC: ngspice's default gmin (1e-12 S across every junction) adds 1.8 pA per reverse-biased
# junction at 1.8 V, 27 times the off current of inv_1's nfet; at 1e-16 S every leakage is
# within 1.6 % of its value at 1e-17 S. Tolerances tight enough for pA currents, the first of
# which every operating point converges by Newton (a high-impedance output floats on fA: with
# too tight a tolerance Newton fails and ngspice's fallbacks give a wrong point; a fallback is
# never used, the next set is tried, and if none converges the bench fails).
DC_OPTIONS = (" gmin=1e-16 abstol=1e-16 reltol=1e-5 vntol=1e-8",
              " gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7")


def states(pins):
    """Returns every {pin: 0|1} of PINS, first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def key(st):
    """Returns a short text key of a state, e.g. 'A0=1,S=0'."""
    return ",".join(f"{p}={v}" for p, v in sorted(st.items()))


class Cell:
    """One cell at one corner: pins (from the Liberty), netlist ports, corner (section, temp, vdd)."""

    def __init__(self, cell, lib, pex, folder):
        """Reads the cell's pins and indices from the parsed Liberty LIB and its netlist ports."""
        self.cell, self.folder = cell, folder
        groups = [g for g in lib.sub("cell") if g.args[:1] == [cell]]
        if not groups:
            raise b2spice.BenchError(f"{cell}: no cell group in the Liberty")
        g = groups[0]
        self.ins = [p.args[0] for p in g.sub("pin") if p.attr("direction") == "input"]
        self.outs = [p.args[0] for p in g.sub("pin") if p.attr("direction") == "output"]
        oc = lib.sub("operating_conditions")[0]
        self.vdd = float(oc.attr("voltage"))
        self.temp = float(oc.attr("temperature"))
        self.section = lib.args[0].split("__", 1)[1].split("_", 1)[0]
        self.slews, self.loads = indices(g)
        self.ports = b2spice.subckt_ports(pex, cell)
        for p in self.ins + self.outs + ["VPWR", "VGND", "VPB", "VNB"]:
            if p not in self.ports:
                raise b2spice.BenchError(f"{cell}: {pex} has no port {p}")
        self.netlist = b2spice.renamed_copy(pex, cell, "b2dut", folder)

    c_out = 0.0   # a tri-state output's own capacitance (pF), set by tran_phase

    def ext(self, load_pf):
        """Returns the load (pF) the cell drives at table index LOAD_PF: less a tri-state
        output's own capacitance (STA counts it in the net it drives; bench2 measures it), at
        least 0 (an index below it is no net a tri-state output can drive)."""
        return max(load_pf - self.c_out, 0.0)

    def instance(self, name, nodes, vpwr="vp"):
        """Returns an X line of the cell: NODES maps signal pins to nodes; supplies to VPWR/0."""
        sup = {"VPWR": vpwr, "VPB": vpwr, "VGND": "0", "VNB": "0"}
        return f"X{name} " + " ".join(sup.get(p) or nodes[p] for p in self.ports) + " b2dut"

    def head(self, title, extra_options=""):
        """Returns the first lines of a deck: title, kit section, temperature, netlist."""
        return ([f"* bench2 {title}: {self.cell} at {self.section} {self.temp:g} C {self.vdd:g} V"]
                + b2spice.section_lines(self.section)
                + [f".temp {self.temp:g}", b2spice.LIMITS, ".options noinit klu" + extra_options,
                   f".include {self.netlist}"])


def indices(g):
    """Returns (slews ns, loads pF): index_1 and index_2 of the cell's first 2-D timing table."""
    for p in g.sub("pin"):
        for t in p.sub("timing"):
            for tab in t.groups:
                i1, i2, _ = b2liberty.table(tab)
                if i2:
                    return i1, i2
    return [], []


def dc_phase(c):
    """Returns [{in, out {pin: '0'|'1'|'z'}, leak_nw, drive_a {pin: A}}] for every input state."""
    for k, opts in enumerate(DC_OPTIONS):
        try:
            return dc_run(c, opts)
        except NotConverged:
            if k == len(DC_OPTIONS) - 1:
                raise b2spice.BenchError(f"{c.cell}: an operating point did not converge by Newton at any of "
                                         f"{len(DC_OPTIONS)} tolerance sets (see {c.folder}/dc_{c.section}.log)") from None


class NotConverged(Exception):
    """An operating point that Newton did not find (ngspice fell back to stepping)."""


def dc_run(c, opts):
    """Returns (dc_phase's results, CPU s) at the ngspice options OPTS; raises NotConverged."""
    vdd = c.vdd
    lines = c.head("DC", opts)
    lines += [f"Vp vp 0 {vdd:g}", f"Vl vl 0 {vdd:g}", f"Vmid mid 0 {vdd / 2:g}"]
    lines += [f"Vi_{p} in_{p} 0 DC 0" for p in c.ins]
    for tag, vp in (("t", "vp"), ("l", "vl"), ("d", "vp")):
        nodes = {p: f"in_{p}" for p in c.ins}
        nodes.update({o: f"{tag}_{o}" for o in c.outs})
        lines.append(c.instance(tag, nodes, vp))
    for o in c.outs:
        lines += [f"Rt_{o} t_{o} mid {R_TRUTH_OHM:g}", f"Vd_{o} d_{o} mid 0"]
    ctl = [".control"]
    sts = states(c.ins)
    for k, st in enumerate(sts):
        ctl += [f"alter Vi_{p} dc = {st[p] * vdd:g}" for p in c.ins] + ["op"]
        ctl += [f"let il = -i(vl)", f"echo B2 l{k} $&il"]
        for o in c.outs:
            ctl += [f"let vt = v(t_{o})", f"echo B2 t{k}_{o} $&vt", f"let id = i(vd_{o})", f"echo B2 d{k}_{o} $&id"]
    ctl += ["echo B2END", ".endc", ".end"]
    log, cpu = b2spice.run("\n".join(lines + ctl) + "\n", c.folder, f"dc_{c.section}")
    if "stepping failed" in log or "Transient op" in log:
        raise NotConverged()
    got = b2spice.echoes(log)
    res = []
    for k, st in enumerate(sts):
        need = [f"l{k}"] + [f"{x}{k}_{o}" for o in c.outs for x in "td"]
        miss = [n for n in need if n not in got]
        if miss:
            raise b2spice.BenchError(f"{c.cell} DC state {key(st)}: ngspice gave no {miss[0]} "
                                     f"(see {c.folder}/dc_{c.section}.log)")
        out = {}
        for o in c.outs:
            v = got[f"t{k}_{o}"]
            if abs(v - vdd / 2) < Z_BAND * vdd:
                out[o] = "z"
            elif v < RAIL_BAND * vdd:
                out[o] = "0"
            elif v > (1 - RAIL_BAND) * vdd:
                out[o] = "1"
            else:
                raise b2spice.BenchError(f"{c.cell} state {key(st)}: output {o} at {v:.3f} V, "
                                         "neither driven nor high impedance")
        res.append({"in": st, "out": out, "leak_nw": got[f"l{k}"] * vdd * 1e9,
                    "drive_a": {o: abs(got[f"d{k}_{o}"]) for o in c.outs}})
    return res, cpu


def lookup_state(dc, st):
    """Returns the DC entry of input state ST."""
    return next(d for d in dc if d["in"] == st)


class Plan:
    """The transient runs of one deck: per run its alter lines, tran line, saved vectors, and
    what to measure (a callback that returns the figures from the waveforms)."""

    def __init__(self, c):
        self.c, self.runs = c, []

    def add(self, what, inputs, t_stop, t_max, load_pf=0.0, hold=None, measure=None):
        """Adds a run: INPUTS {pin: PWL [(t, v)]}; HOLD (value V, release time s or None for
        always) drives the output through the switch; MEASURE(waveforms) -> figures."""
        self.runs.append(dict(what=what, inputs=inputs, t_stop=t_stop, t_max=t_max, load_pf=load_pf,
                              hold=hold, measure=measure))

    def deck(self):
        """Returns the deck text of every run."""
        c = self.c
        out = c.outs[0]
        lines = c.head("transients")
        lines += [f"Vp vp 0 {c.vdd:g}", ".model b2sw sw vt=0.5 vh=0.2 ron=1 roff=1e12",
                  f"Cl o 0 1e-18", "Sh o hold ctl 0 b2sw", "Vhold hold 0 PWL(0 0 1 0)", "Vctl ctl 0 PWL(0 0 1 0)"]
        lines += [f"Vi_{p} in_{p} 0 PWL(0 0 1 0)" for p in c.ins]
        nodes = {p: f"in_{p}" for p in c.ins}
        nodes.update({o: ("o" if o == out else f"nc_{o}") for o in c.outs})
        lines.append(c.instance("0", nodes))
        ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        for k, r in enumerate(self.runs):
            for p in c.ins:
                pts = r["inputs"][p]
                ctl.append(f"alter @Vi_{p}[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + " ]")
            ctl.append(f"alter Cl = {max(r['load_pf'], 1e-6) * 1e-12:.6g}")
            if r["hold"] is None:
                ctl += ["alter @Vctl[pwl] = [ 0 0 1 0 ]", "alter @Vhold[pwl] = [ 0 0 1 0 ]"]
            else:
                v, t_rel = r["hold"]
                ctl.append("alter @Vhold[pwl] = [ " + " ".join(f"{t:.6g} {x:.6g}" for t, x in v) + " ]"
                           if isinstance(v, list) else f"alter @Vhold[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]")
                ctl.append("alter @Vctl[pwl] = [ 0 1 1 1 ]" if t_rel is None
                           else f"alter @Vctl[pwl] = [ 0 1 {t_rel:.6g} 1 {t_rel + 1e-12:.6g} 0 ]")
            ctl.append(f"tran {r['t_max'] / 4:.6g} {r['t_stop']:.6g} 0 {r['t_max']:.6g}")
            vecs = " ".join([f"v(in_{p})" for p in c.ins] + [f"i(vi_{p})" for p in c.ins]
                            + ["v(o)", "i(vp)", "i(vhold)"])
            ctl += [f"wrdata run{k}.dat {vecs}", "destroy all"]
        return "\n".join(lines + ctl + ["echo B2END", ".endc", ".end"]) + "\n"

    def execute(self, name):
        """Runs the deck; returns ([figures of each run], ngspice CPU s)."""
        c = self.c
        for k in range(len(self.runs)):
            p = os.path.join(c.folder, f"run{k}.dat")
            if os.path.exists(p):
                os.remove(p)
        log, cpu = b2spice.run(self.deck(), c.folder, name)
        res = []
        for k, r in enumerate(self.runs):
            path = os.path.join(c.folder, f"run{k}.dat")
            try:
                w = b2spice.read_columns(path)
            except b2spice.BenchError as e:
                raise b2spice.BenchError(f"{c.cell} {r['what']}: {e} (see {c.folder}/{name}.log)") from None
            os.remove(path)
            res.append(r["measure"](w))
        return res, cpu


def ramp_s(slew_ns):
    """Returns the 0-100 % input ramp (s) of a Liberty 20-80 % slew (ns)."""
    return slew_ns * 1e-9 / 0.6


def pulse(v0, v1, t1, ramp, t2):
    """Returns PWL points: v0, to v1 over RAMP from t1, back to v0 over RAMP from t2."""
    return [(0, v0), (t1, v0), (t1 + ramp, v1), (t2, v1), (t2 + ramp, v0), (t2 + ramp + 1e-9, v0)]


def level(st, pin, v):
    """Returns PWL points of a constant input."""
    return [(0, st[pin] * v), (1e-6, st[pin] * v)]


def window_s(c, load_pf, i_a):
    """Returns (window, tau) in s: the time an output edge and the cell's inner nodes take to
    settle into LOAD_PF driven by I_A, generously: INNER_S of inner stages plus 12 time
    constants tau = (load + 10 fF) x VDD / I. Each energy window is checked (TAIL_FRAC)."""
    tau = (load_pf + 0.010) * 1e-12 * c.vdd / max(i_a, 1e-7)
    return INNER_S + 12 * tau, tau


def edge_figures(c, w, t_in, t_end, net_pf, tag, leak_a):
    """Returns {edge, delay, tran, energy} of the output edge after the input edge starting at
    t_in (window to t_end): delay from the input's 50 %, energy internal (pJ: less NET_PF x
    VDD^2 on a rising output)."""
    t, vo = w["time"], w["v(o)"]
    v = c.vdd
    start, end = b2wave.value_at(t, vo, t_in), b2wave.value_at(t, vo, t_end)
    edge = "rise" if end > start else "fall"
    target = v if edge == "rise" else 0.0
    if abs(end - target) > SETTLE * v or abs(end - start) < 0.5 * v:
        raise b2spice.BenchError(f"{c.cell} {tag}: output from {start:.3f} to {end:.3f} V, not a settled edge")
    return {"edge": edge, **edge_numbers(c, w, t_in, t_end, edge, net_pf, tag, leak_a)}


def edge_numbers(c, w, t_in, t_end, edge, net_pf, tag, leak_a, pin_wave=None):
    """Returns {delay, tran, energy} of a known output EDGE in [t_in, t_end], delay and transition
    on the output's last crossings of their levels (the driven edge), and as delay_first and
    tran_first on its first crossings (they differ where the output crosses a level more than
    once: an enable edge's coupling dip through 80 %); the input 50 % is
    read on PIN_WAVE (the switching input's vector; default: the only switching one); the
    energy less the leakage LEAK_A of the state after the edge over the window."""
    t, vo, v = w["time"], w["v(o)"], c.vdd
    vin = pin_wave or w["__in"]
    tin = b2wave.crossing(t, vin, v / 2, t_in, t_end)
    lo, hi = (0.2 * v, 0.8 * v) if edge == "rise" else (0.8 * v, 0.2 * v)
    got = {}
    for which, last in (("", True), ("_first", False)):
        tout = b2wave.crossing(t, vo, v / 2, t_in, t_end, edge, last=last)
        t20 = b2wave.crossing(t, vo, lo, t_in, t_end, edge, last=last)
        t80 = b2wave.crossing(t, vo, hi, t_in, t_end, edge, last=last)
        if None in (tin, tout, t20, t80):
            raise b2spice.BenchError(f"{c.cell} {tag}: no {edge} crossing of the output in its window")
        got["delay" + which] = (tout - tin) * 1e9
        got["tran" + which] = (t80 - t20) * 1e9
    q = -b2wave.integral(t, w["i(vp)"], t_in, t_end) - leak_a * (t_end - t_in)
    energy = v * q - (net_pf * 1e-12 * v * v if edge == "rise" else 0.0)
    return {**got, "energy": energy * 1e12}


def points(c):
    """Returns the two (slew ns, load pF) points of every arc: the table corner (first slew,
    first load) and the off-grid interior point (geometric middles of slews 4-5 and loads 3-4)."""
    s, l = c.slews, c.loads
    return [(s[0], l[0]), (math.sqrt(s[3] * s[4]), math.sqrt(l[2] * l[3]))]


def on_grid(c, slew, load=None):
    """Returns True if (slew, load) is a point of the Liberty's indices (load None: any)."""
    near = lambda x, xs: any(abs(x - y) <= 1e-9 * max(abs(y), 1e-12) for y in xs)
    return near(slew, c.slews) and (load is None or near(load, c.loads))


def tran_phase(c, dc):
    """Returns (figures, CPU s) of every transient the truth table DC asks for."""
    out = c.outs[0]
    v = c.vdd
    found = {"comb": [], "enable": [], "disable": [], "cap": [], "ipower": [], "ocap": []}
    retry = []
    # a tri-state output's capacitance first: its tables are indexed by the net capacitance
    # with it included (STA adds it to the net the output drives), so each run drives ext(load)
    pre = Plan(c)
    for st in [d["in"] for d in dc if d["out"][out] == "z"]:
        pre.add(f"output capacitance {out} {key(st)}", {q: level(st, q, v) for q in c.ins}, 3.2e-9, 5e-12, 0.0,
                hold=([(0, 0), (0.2e-9, 0), (0.4e-9, v), (1, v)], None), measure=ocap_measure(c, out, st, found))
    cpu0 = pre.execute(f"ocap_{c.section}")[1] if pre.runs else 0.0
    c.c_out = max([x["pf"] for x in found["ocap"]], default=0.0)
    plan = Plan(c)
    cap_slew, cap_load = c.slews[3], c.loads[3]
    for p in c.ins:
        others = [q for q in c.ins if q != p]
        for side in states(others):
            lo, hi = lookup_state(dc, {**side, p: 0}), lookup_state(dc, {**side, p: 1})
            o0, o1 = lo["out"][out], hi["out"][out]
            driven = [d["drive_a"][out] for d in (lo, hi) if d["out"][out] != "z"]
            leak = [d["leak_nw"] * 1e-9 / v for d in (lo, hi)]
            weak = min(driven) if driven else None
            base = {q: level(side, q, v) for q in others}
            tag = f"{p} {key(side)}"
            # pin capacitance, every state
            r = ramp_s(cap_slew)
            span = window_s(c, cap_load, weak)[0] if weak else 1e-9
            t2 = T_START + r + span
            t3 = t2 + r + span
            plan.add(f"cap {tag}", {**base, p: pulse(0, v, T_START, r, t2)}, t3, max(r / 20, 2e-12),
                     c.ext(cap_load), measure=cap_measure(c, p, side, T_START, t2, t3, found))
            if {o0, o1} <= {"0", "1"} and o0 != o1:
                for s, ld in points(c):
                    r = ramp_s(s)
                    span, tau = window_s(c, c.ext(ld), weak)
                    t2 = T_START + r + span
                    t3 = t2 + r + span
                    plan.add(f"comb {tag} {s:.4g} ns {ld:.4g} pF", {**base, p: pulse(0, v, T_START, r, t2)}, t3,
                             step(r, tau), c.ext(ld),
                             measure=comb_measure(c, p, side, s, ld, T_START, t2, t3, found, leak))
            elif "z" in (o0, o1) and o0 != o1:
                on = 1 if o0 == "z" else 0
                driven_to = o1 if on == 1 else o0
                for s, ld in points(c):
                    r = ramp_s(s)
                    span, tau = window_s(c, c.ext(ld), weak)
                    t1 = T_START + 0.1e-9
                    pre = 0.0 if driven_to == "1" else v
                    plan.add(f"enable {tag} {s:.4g} ns {ld:.4g} pF",
                             {**base, p: [(0, (1 - on) * v), (t1, (1 - on) * v), (t1 + r, on * v), (1, on * v)]},
                             t1 + r + span, step(r, tau), c.ext(ld), hold=(pre, t1 - 0.05e-9),
                             measure=enable_measure(c, p, side, s, ld, driven_to, t1, t1 + r + span, found, leak[on]))
                for s in (points(c)[0][0], points(c)[1][0]):
                    r = ramp_s(s)
                    t1 = T_START + 0.1e-9
                    t_end = t1 + r + 1.5e-9
                    plan.add(f"disable {tag} {s:.4g} ns",
                             {**base, p: [(0, on * v), (t1, on * v), (t1 + r, (1 - on) * v), (1, (1 - on) * v)]},
                             t_end, max(min(r / 20, 5e-12), 0.5e-12), 0.0, hold=(v / 2, None),
                             measure=disable_measure(c, p, side, s, driven_to, t1, t_end, found))
            elif o0 == o1:
                for s in (points(c)[0][0], points(c)[1][0]):
                    add_ipower(c, plan, (p, side, s, base, tag, leak, cap_load), 2, found, retry)
    _, cpu = plan.execute(f"tran_{c.section}")
    # Input-power windows that ended before the cell settled, again twice as long.
    for k in range(1, IPOWER_TRIES):
        if not retry:
            break
        again, todo = Plan(c), list(retry)
        retry.clear()
        for spec, factor in todo:
            add_ipower(c, again, spec, 2 * factor, found, retry if k < IPOWER_TRIES - 1 else None)
        cpu += again.execute(f"ipower{k}_{c.section}")[1]
    return found, cpu + cpu0


def add_ipower(c, plan, spec, factor, found, retry):
    """Adds to PLAN the input internal power run of SPEC (pin, side, slew, other inputs' levels, tag,
    leakage low and high, load) whose windows are FACTOR x INNER_S long; a window that ends before
    the cell settles puts (SPEC, FACTOR) on RETRY, or with RETRY None fails."""
    p, side, s, base, tag, leak, load = spec
    v = c.vdd
    r = ramp_s(s)
    span = factor * INNER_S + r
    t2 = T_START + r + span
    t3 = t2 + r + span
    plan.add(f"input power {tag} {s:.4g} ns", {**base, p: pulse(0, v, T_START, r, t2)}, t3,
             max(r / 20, 1e-12), c.ext(load),
             measure=ipower_measure(c, p, side, s, T_START, t2, t3, found, leak,
                                    None if retry is None else (lambda: retry.append((spec, factor)))))


def step(ramp, tau):
    """Returns the largest time step of a timing run: a twentieth of the input ramp and of the
    output's time constant, within 0.5 to 20 ps (against 0.2 ps steps at reltol 1e-5 on five
    cells: delays within 0.3 %, transitions 1.9 %, energies 0.7 %)."""
    return min(max(min(ramp / 20, tau / 20), 0.5e-12), 20e-12)


def in_wave(w, pin):
    """Returns waveforms W with '__in' set to the switching PIN's voltage."""
    w["__in"] = w[f"v(in_{pin.lower()})"]
    return w


def cap_measure(c, p, side, t1, t2, t3, found):
    """Returns the measure callback of a capacitance run (rise and fall pF)."""
    def m(w):
        t, i = w["time"], w[f"i(vi_{p.lower()})"]
        qr = -b2wave.integral(t, i, t1, t2)
        qf = b2wave.integral(t, i, t2, t3)
        found["cap"].append({"pin": p, "side": side, "rise_pf": qr / c.vdd * 1e12, "fall_pf": qf / c.vdd * 1e12})
    return m


def tail_check(c, w, windows, tag):
    """Raises if the supply draws, beyond the leakage of the state the window ends in, more than
    TAIL_FRAC of the larger window's charge in the last 20 % of any of WINDOWS [(start, end,
    leakage A)] (the window ended before the cell settled)."""
    t, i = w["time"], w["i(vp)"]
    full = [abs(b2wave.integral(t, i, a, b) + lk * (b - a)) for a, b, lk in windows]
    for a, b, lk in windows:
        tail = abs(b2wave.integral(t, i, b - 0.2 * (b - a), b) + lk * 0.2 * (b - a))
        if tail > TAIL_FRAC * max(full):
            raise b2spice.BenchError(f"{c.cell} {tag}: the supply still draws {100 * tail / max(full):.2f} % of the "
                                     f"edge's charge in the last 20 % of its window")


def comb_measure(c, p, side, s, ld, t1, t2, t3, found, leak):
    """Returns the measure callback of a combinational run: both output edges (LEAK: the
    supply leakage (A) with the pin high and low)."""
    def m(w):
        in_wave(w, p)
        tag = f"{p} {key(side)} {s:.4g} ns {ld:.4g} pF"
        tail_check(c, w, [(t1, t2, leak[1]), (t2, t3, leak[0])], tag)
        a = edge_figures(c, w, t1, t2, c.ext(ld) + c.c_out, tag, leak[1])
        b = edge_figures(c, w, t2, t3, c.ext(ld) + c.c_out, tag, leak[0])
        found["comb"].append({"pin": p, "side": side, "slew": s, "load": ld, "grid": on_grid(c, s, ld),
                              "in_rise": a, "in_fall": b})
    return m


def enable_measure(c, p, side, s, ld, driven, t1, t_end, found, leak_a):
    """Returns the measure callback of an enable run (output from z to DRIVEN)."""
    def m(w):
        in_wave(w, p)
        tail_check(c, w, [(t1, t_end, leak_a)], f"enable {p} {key(side)}")
        edge = "rise" if driven == "1" else "fall"
        f = edge_numbers(c, w, t1, t_end, edge, c.ext(ld) + c.c_out, f"enable {p} {key(side)}", leak_a)
        settle = b2wave.value_at(w["time"], w["v(o)"], t_end)
        if abs(settle - (c.vdd if edge == "rise" else 0)) > SETTLE * c.vdd:
            raise b2spice.BenchError(f"{c.cell} enable {p} {key(side)}: output {settle:.3f} V at the window's end")
        sense = "rise" if w["__in"][-1] > c.vdd / 2 else "fall"
        found["enable"].append({"pin": p, "side": side, "slew": s, "load": ld, "grid": on_grid(c, s, ld),
                                "edge": edge, "pin_edge": sense, **f})
    return m


def disable_measure(c, p, side, s, driven, t1, t_end, found):
    """Returns the measure callback of a disable run (from DRIVEN to z)."""
    def m(w):
        t, i = w["time"], w["i(vhold)"]
        i0 = abs(b2wave.value_at(t, i, t1))
        tin = b2wave.crossing(t, w[f"v(in_{p.lower()})"], c.vdd / 2, t1, t_end)
        tz = b2wave.turned_off(t, i, DISABLE_FRAC, t1, t_end)
        if tz is None or tin is None or i0 < 1e-7:
            raise b2spice.BenchError(f"{c.cell} disable {p} {key(side)}: the output current ({i0:.3g} A) "
                                     "never falls to 10 %")
        sense = "rise" if w[f"v(in_{p.lower()})"][-1] > c.vdd / 2 else "fall"
        found["disable"].append({"pin": p, "side": side, "slew": s, "grid": on_grid(c, s), "from": driven, "pin_edge": sense,
                                 "delay": (tz - tin) * 1e9})
    return m


def ipower_measure(c, p, side, s, t1, t2, t3, found, leak, again=None):
    """Returns the measure callback of an input internal power run (rise and fall pJ, less the
    leakage LEAK (A) of the pin high and low over each window); with AGAIN, a window that ends
    before the cell settles calls AGAIN and gives no figure (the run is repeated, longer)."""
    def m(w):
        t, i = w["time"], w["i(vp)"]
        try:
            tail_check(c, w, [(t1, t2, leak[1]), (t2, t3, leak[0])], f"input power {p} {key(side)}")
        except b2spice.BenchError:
            if again is None:
                raise
            again()
            return
        found["ipower"].append({"pin": p, "side": side, "slew": s, "grid": on_grid(c, s),
                                "rise": -(b2wave.integral(t, i, t1, t2) + leak[1] * (t2 - t1)) * c.vdd * 1e12,
                                "fall": -(b2wave.integral(t, i, t2, t3) + leak[0] * (t3 - t2)) * c.vdd * 1e12})
    return m


def ocap_measure(c, out, st, found):
    """Returns the measure callback of the disabled output's capacitance run."""
    def m(w):
        t, i = w["time"], w["i(vhold)"]
        q = -b2wave.integral(t, i, 0.1e-9, 3.2e-9)   # the hold source ramps 0 -> VDD at 0.2-0.4 ns
        found["ocap"].append({"pin": out, "side": st, "pf": q / c.vdd * 1e12})
    return m


def measure(cell, lib_path, pex, folder):
    """Returns the bench2 figures of CELL at the corner of the Liberty file LIB_PATH."""
    os.makedirs(folder, exist_ok=True)
    lib = b2liberty.parse(open(lib_path).read())
    c = Cell(cell, lib, pex, folder)
    dc, cpu1 = dc_phase(c)
    res = {"cell": cell, "corner": lib.args[0], "vdd": c.vdd, "temp": c.temp, "ins": c.ins, "outs": c.outs,
           "dc": dc, "cpu_s": cpu1}
    if c.slews and c.outs:
        found, cpu2 = tran_phase(c, dc)
        res.update(found)
        res["cpu_s"] += cpu2
    return res
