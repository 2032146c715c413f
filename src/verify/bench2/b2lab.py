"""bench2's simulation of the figures of the inverter-lab reports (reports/CELL.md) and of
reports/drive.md, by its own decks. What to simulate is read from the reports themselves: every
row names its path ('A0->X (S=0, A1=0)': the input, the output, the other inputs tied), its cell
('vetrama' or 'hd mux2_1') and netlist (pex, nopex); the bench conditions are those each table's
heading states (checked by b2labcheck: a heading that states other conditions fails).

One job per simulated cell (ours or a kit hd cell), ngspice processes one after another:
  vtc1   every corner (tt ss ff sf fs, 25 C, 1.8 V): the saturation currents of a 1/0.15 um
         nfet and pfet and the tie outputs (operating point); every path of both netlists, its
         input ramped quasi-statically 0 to 1.8 V in 10 mV steps;
  vtc2   every corner: the same ramp in 1 mV steps over the window where any path has a slope
         above 0.5 in vtc1, 30 mV beyond it (VM, VIL, VIH read there);
  mc     tt_mm (mismatch): MC_COPIES copies of every path of both netlists in one circuit (each
         copy draws its own mismatch), fixed seed, the input ramped in 3 mV steps from the lowest
         nominal VIL - 60 mV to the highest VIH + 60 mV, 30 mV steps outside;
  tran   tt: every path x netlist x {10, 100 ps edge} x {one copy, four copies of the cell as
         load} in one transient (edges at 100 and 2000 ps, to 4900 ps), each cell under test on a
         supply source of its own; the tri-state enable bench (Z pulled by 100 kOhm to the
         opposite rail, one copy as load, 10 ps enable edge at 100 ps, disable at 2000 ps);
  ring   tt: a 5-stage ring of the ring path per netlist, from an initial condition, 10 ns.
All figures are read in Python from the written waveforms (b2wave)."""
import math
import os
import re

import b2spice
import b2wave

VDD = 1.8
TEMP = 25
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KINDS = ("pex", "nopex")
HD = "sky130_fd_sc_hd__"
MC_COPIES = 40
MC_SEED = 16
COARSE_V, FINE_V, MC_STEP_V, MC_HALF_V, STEP_US = 0.01, 0.001, 0.003, 0.06, 0.1
T_RISE_PS, T_FALL_PS, T_STOP_PS = 100, 2000, 4900
# Largest steps: 5 ps moves no tp of mux2_1 by more than 0.2 %, no energy by 0.13 %, from 2 ps.
TRAN_MAX_PS, RING_MAX_PS, RING_STOP_PS = 5, 2, 10000
R_PULL = 100e3


def root():
    """Returns the repository root (three levels above this folder)."""
    return os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))


def netlist(name, kind):
    """Returns the extracted netlist of one of our cells or of a kit hd cell."""
    if name.startswith(HD):
        return os.path.join(root(), "build", "char", "hd", f"{name}.{kind}.spice")
    return os.path.join(root(), "build", "extract", f"{name}.{kind}.spice")


def parse_path(label):
    """Returns (input pin, output pin, {tied pin: 0|1}) of a path label 'A0->X (S=0, A1=0)'."""
    m = re.fullmatch(r"(\w+)->(\w+)(?: \((.*)\))?", label.strip())
    if not m:
        raise b2spice.BenchError(f"path label {label!r} is not PIN->OUT (TIES)")
    ties = {}
    for t in (m.group(3) or "").split(","):
        if t.strip():
            k, v = t.split("=")
            ties[k.strip()] = int(v)
    return m.group(1), m.group(2), ties


class Circuits:
    """Netlists of one simulated cell under the names NAME__pex / NAME__nopex, and X lines."""

    def __init__(self, name, folder):
        """Renamed copies of both netlists in FOLDER; their port lists."""
        self.name, self.folder, self.ports, self.files = name, folder, {}, {}
        os.makedirs(folder, exist_ok=True)
        for k in KINDS:
            path = netlist(name, k)
            self.ports[k] = b2spice.subckt_ports(path, name)
            self.files[k] = b2spice.renamed_copy(path, name, f"{name}__{k}", folder)

    def x(self, inst, kind, conn, vpwr="vdd"):
        """Returns an X line: CONN maps signal pins to nodes (1/0 -> the rails)."""
        nodes = b2spice.port_nodes(self.ports[kind], conn, vpwr, f"{self.name} {kind}")
        return f"X{inst} " + " ".join(nodes) + f" {self.name}__{kind}"

    def circuit(self, title, section, body):
        """Writes FOLDER/TITLE.cir (models of SECTION, the netlists, BODY lines); returns its name."""
        lines = [f"* bench2 {title}: {self.name}"] + b2spice.section_lines(section) + [
            f".temp {TEMP}", b2spice.LIMITS, ".options noinit klu"] + [f".include {f}" for f in self.files.values()]
        lines += [f"Vdd vdd 0 {VDD}"] + body + [".end"]
        with open(os.path.join(self.folder, f"{title}.cir"), "w") as f:
            f.write("\n".join(lines) + "\n")
        return f"{title}.cir"


def control(body):
    """Returns a control-only deck around BODY lines (wrdata with names, 12 digits)."""
    return "\n".join(["* bench2 control", ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=12"] + body + ["echo B2END", "quit", ".endc", ".end"]) + "\n"


def vtc_instances(cc, paths, tag="v"):
    """Returns (lines, {(label, kind): output node}) of every path of both netlists on node sw."""
    lines, outs = [], {}
    for i, label in enumerate(paths):
        pin, out, ties = parse_path(label)
        for k in KINDS:
            node = f"{tag}{i}{k[0]}"
            lines.append(cc.x(f"{tag}{i}{k}", k, {**ties, pin: "sw", out: node}))
            outs[(label, k)] = node
    return lines, outs


def tie_instances(cc):
    """Returns (lines, {(pin, kind): node}) of the tie cell's outputs, unloaded."""
    lines, outs = [], {}
    outputs = [p for p in cc.ports["pex"] if p not in ("VPWR", "VPB", "VGND", "VNB")]
    for k in KINDS:
        conn = {p: f"t_{p}_{k}" for p in outputs}
        lines.append(cc.x(f"tie{k}", k, conn))
        outs.update({(p, k): f"t_{p}_{k}" for p in outputs})
    return lines, outs


def figures(vin, vout, inverting):
    """Returns {vm, vil, vih, vol, voh, mr0, mr1} (mV) of one VTC (vin ascending): VM where
    Vout = Vin (the crossing of largest slope), VIL/VIH the first and last points of slope
    magnitude 1, VOL/VOH the output's low and high rails."""
    n = len(vin)
    g = [abs((vout[min(i + 1, n - 1)] - vout[max(i - 1, 0)]) / (vin[min(i + 1, n - 1)] - vin[max(i - 1, 0)]))
         for i in range(n)]
    vol, voh = (vout[-1], vout[0]) if inverting else (vout[0], vout[-1])
    best = None
    for i in range(n - 1):
        a, b = vout[i] - vin[i], vout[i + 1] - vin[i + 1]
        if (a > 0) != (b > 0):
            x = vin[i] + (vin[i + 1] - vin[i]) * a / (a - b)
            if best is None or max(g[i], g[i + 1]) > best[0]:
                best = (max(g[i], g[i + 1]), x)
    up = [i for i in range(n - 1) if g[i] < 1 <= g[i + 1]]
    down = [i for i in range(n - 1) if g[i] >= 1 > g[i + 1]]
    if best is None or not up or not down:
        return None
    cross = lambda i: vin[i] + (vin[i + 1] - vin[i]) * (1 - g[i]) / (g[i + 1] - g[i])
    vil, vih = cross(up[0]), cross(down[-1])
    return {"vm": 1e3 * best[1], "vil": 1e3 * vil, "vih": 1e3 * vih, "vol": 1e3 * vol, "voh": 1e3 * voh,
            "mr0": 1e3 * (vil - vol), "mr1": 1e3 * (voh - vih), "inverting": inverting}


def window(data, nodes, margin=0.03):
    """Returns (lo, hi) V: the span where any node's coarse slope exceeds 0.5, widened by MARGIN."""
    x = data["v(sw)"]
    idx = []
    for n in nodes:
        y = data[f"v({n})"]
        idx += [i for i in range(len(x) - 1) if abs((y[i + 1] - y[i]) / (x[i + 1] - x[i])) > 0.5]
    if not idx:
        raise b2spice.BenchError("no VTC switches in the coarse sweep")
    return max(0.0, x[min(idx)] - margin), min(VDD, x[max(idx) + 1] + margin)


def ramp(lo, hi, fine_v, coarse_v):
    """Returns (alter line of Vsw's PWL, tran line): the input from 0 to VDD in steps of STEP_US,
    COARSE_V a step outside [lo, hi] and FINE_V inside it (a quasi-static ramp: the cells settle
    in nanoseconds, a step is 0.1 us; Newton needs a few iterations a point where a DC sweep
    needs up to 25 on the steep VTCs)."""
    pts, t = [(0.0, 0.0)], 0.0
    for a, b, dv in ((0.0, lo, coarse_v), (lo, hi, fine_v), (hi, VDD, coarse_v)):
        if b > a:
            t += (b - a) / dv * STEP_US
            pts.append((t, b))
    return ("alter @Vsw[pwl] = [ " + " ".join(f"{x:.6g}u {v:.6g}" for x, v in pts) + " ]",
            f"tran {STEP_US}u {t:.6g}u 0 {STEP_US}u")


def ramp_data(path):
    """Returns the columns of a ramp's wrdata file, one point per input value (rising)."""
    d = b2spice.read_columns(path)
    keep, top = [], -1.0
    for i, v in enumerate(d["v(sw)"]):
        if v > top + 1e-7:
            keep.append(i)
            top = v
    return {k: [col[i] for i in keep] for k, col in d.items()}


def run_vtc(cc, plan, res):
    """Fills res['vtc'][corner][kind][label], res['idsat'][corner], res['tie'][corner]: at each
    corner an operating point (reference currents, tie outputs), a coarse ramp of every path
    (COARSE_V steps), then a ramp in FINE_V steps over the window where any path's slope exceeds
    0.5 (30 mV beyond it)."""
    body, outs = vtc_instances(cc, plan["paths"])
    tl, touts = tie_instances(cc) if plan.get("tie") else ([], {})
    refs = ["Vsw sw 0 PWL(0 0 1 0)", "Vrn rn 0 1.8", "Vrg rg 0 1.8",
            "Xrn rn rg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "Vrp rp 0 0", "Xrp rp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
    nodes = list(outs.values())
    vecs = "v(sw) " + " ".join(f"v({n})" for n in nodes)
    ctl, cpu = [], 0.0
    for c in CORNERS:
        name = cc.circuit(f"vtc_{c}", c, refs + body + tl)
        ctl += [f"source {name}", "op", "let in_ = -i(vrn)", "let ip_ = i(vrp)", f"echo B2 idn_{c} $&in_",
                f"echo B2 idp_{c} $&ip_"]
        ctl += [f"let t_{i} = v({n})" for i, n in enumerate(touts.values())]
        ctl += [f"echo B2 tie_{c}_{i} $&t_{i}" for i in range(len(touts))]
        if nodes:
            ctl += list(ramp(0.0, 0.0, COARSE_V, COARSE_V)) + [f"wrdata vtc1_{c}.dat {vecs}", "destroy all"]
    log, t = b2spice.run(control(ctl), cc.folder, "vtc1")
    cpu += t
    got = b2spice.echoes(log)
    res["idsat"] = {c: {"n": got[f"idn_{c}"], "p": got[f"idp_{c}"]} for c in CORNERS if f"idn_{c}" in got}
    if touts:
        res["tie"] = {c: {f"{p} {k}": 1e3 * got[f"tie_{c}_{i}"] for i, (p, k) in enumerate(touts)} for c in CORNERS}
    if not nodes:
        return cpu
    coarse = {c: ramp_data(os.path.join(cc.folder, f"vtc1_{c}.dat")) for c in CORNERS}
    ctl = []
    for c in CORNERS:
        lo, hi = window(coarse[c], nodes)
        ctl += [f"source vtc_{c}.cir"] + list(ramp(lo, hi, FINE_V, COARSE_V)) + [
            f"wrdata vtc2_{c}.dat {vecs}", "destroy all"]
    log, t = b2spice.run(control(ctl), cc.folder, "vtc2")
    cpu += t
    res["vtc"] = {}
    for c in CORNERS:
        fine = ramp_data(os.path.join(cc.folder, f"vtc2_{c}.dat"))
        for (label, k), n in outs.items():
            vin, vout = fine["v(sw)"], fine[f"v({n})"]
            f = figures(vin, vout, vout[0] > vout[-1])
            if f is None:
                raise b2spice.BenchError(f"{cc.name} {label} {k} at {c}: no VM or no slope of 1")
            res["vtc"].setdefault(c, {}).setdefault(k, {})[label] = f
    return cpu


def run_mc(cc, plan, res):
    """Fills res['mc'][kind][label] = {vm: [...], mr0: [...], mr1: [...]} over MC_COPIES copies:
    one circuit at tt_mm, a ramp in MC_STEP_V steps from the lowest nominal VIL - MC_HALF_V to
    the highest VIH + MC_HALF_V (ten times coarser outside, where a copy shifted further still
    crosses)."""
    lines, outs = [], {}
    for j in range(MC_COPIES):
        body, o = vtc_instances(cc, plan["mc"], tag=f"m{j}_")
        lines += body
        for key, n in o.items():
            outs.setdefault(key, []).append(n)
    nom = [res["vtc"]["tt"][k][lab] for lab, k in outs]
    lo = max(0.0, min(f["vil"] for f in nom) / 1e3 - MC_HALF_V)
    hi = min(VDD, max(f["vih"] for f in nom) / 1e3 + MC_HALF_V)
    name = cc.circuit("mc", "tt_mm", ["Vsw sw 0 PWL(0 0 1 0)"] + lines)
    nodes = [n for ns in outs.values() for n in ns]
    ctl = [f"setseed {MC_SEED}", f"source {name}"] + list(ramp(lo, hi, MC_STEP_V, 10 * MC_STEP_V)) + [
        "wrdata mc.dat v(sw) " + " ".join(f"v({n})" for n in nodes)]
    log, cpu = b2spice.run(control(ctl), cc.folder, "mc")
    d = ramp_data(os.path.join(cc.folder, "mc.dat"))
    res["mc"] = {}
    for (label, k), ns in outs.items():
        got = {"vm": [], "mr0": [], "mr1": []}
        nom = res["vtc"]["tt"][k][label]
        for n in ns:
            f = figures(d["v(sw)"], d[f"v({n})"], nom["inverting"])
            if f is None:
                raise b2spice.BenchError(f"{cc.name} {label} {k}: a Monte Carlo copy's VTC has no VM or slope of 1")
            got["vm"].append(f["vm"])
            got["mr0"].append(f["vil"] - nom["vol"])
            got["mr1"].append(nom["voh"] - f["vih"])
        res["mc"].setdefault(k, {})[label] = got
    return cpu


def pwl(slew_ps, start_low=True):
    """Returns the PWL of the delay benches' input: an edge of SLEW_PS at T_RISE_PS, back at T_FALL_PS."""
    lo, hi = (0, VDD) if start_low else (VDD, 0)
    pts = [(0, lo), (T_RISE_PS, lo), (T_RISE_PS + slew_ps, hi), (T_FALL_PS, hi), (T_FALL_PS + slew_ps, lo)]
    return "PWL(" + " ".join(f"{t}p {v}" for t, v in pts) + ")"


def run_tran(cc, plan, res):
    """Fills res['delay'][kind][label][load][slew] = {tphl, tplh, rise, fall} and res['enable']."""
    lines, benches = [f"Vin10 in10 0 {pwl(10)}", f"Vin100 in100 0 {pwl(100)}"], []
    for i, label in enumerate(plan["delay"]):
        pin, out, ties = parse_path(label)
        for k in KINDS:
            for s in (10, 100):
                for n in (1, 4):
                    tag = f"d{i}{k[0]}{s}_{n}"
                    lines.append(f"Vs_{tag} vdd s_{tag} 0")
                    lines.append(cc.x(f"u_{tag}", k, {**ties, pin: f"in{s}", out: f"o_{tag}"}, vpwr=f"s_{tag}"))
                    for j in range(n):
                        lines.append(cc.x(f"l_{tag}_{j}", k, {**ties, pin: f"o_{tag}", out: f"lo_{tag}_{j}"}))
                    benches.append((label, k, s, n, tag))
    en = plan.get("enable")
    if en:
        pin, active, path = en["pin"], en["active"], en["path"]
        dpin, out, ties = parse_path(path)
        lines.append(f"Ven en 0 PWL(0 {0 if active else VDD} {T_RISE_PS}p {0 if active else VDD} "
                     f"{T_RISE_PS + 10}p {VDD if active else 0} {T_FALL_PS}p {VDD if active else 0} "
                     f"{T_FALL_PS + 10}p {0 if active else VDD})")
        for k in KINDS:
            for lvl in ("h", "l"):
                z = f"z{k[0]}{lvl}"
                a = en["a_high"] if lvl == "h" else 1 - en["a_high"]
                conn = {**{q: v for q, v in ties.items() if q != pin}, pin: "en", dpin: a, out: z}
                lines.append(cc.x(f"e{k}{lvl}", k, conn))
                lines.append(cc.x(f"el{k}{lvl}", k, {**ties, dpin: z, out: f"zl{k}{lvl}"}))
                lines.append(f"Rz{k}{lvl} {z} {'0' if lvl == 'h' else 'vdd'} {R_PULL:g}")
    name = cc.circuit("tran", "tt", lines)
    vecs = ["v(in10)", "v(in100)"] + [f"v(o_{b[4]})" for b in benches] + [f"i(vs_{b[4]})" for b in benches]
    if en:
        vecs += ["v(en)"] + [f"v(z{k[0]}{l})" for k in KINDS for l in "hl"]
    ctl = [f"source {name}", f"tran 0.5p {T_STOP_PS}p 0 {TRAN_MAX_PS}p", "wrdata tran.dat " + " ".join(vecs)]
    log, cpu = b2spice.run(control(ctl), cc.folder, "tran")
    w = b2spice.read_columns(os.path.join(cc.folder, "tran.dat"))
    t = w["time"]
    ps = lambda x: x * 1e12
    res["delay"] = {}
    for label, k, s, n, tag in benches:
        vin, vo, i = w[f"v(in{s})"], w[f"v(o_{tag})"], w[f"i(vs_{tag})"]
        h = VDD / 2
        inverting = b2wave.value_at(t, vo, T_FALL_PS * 1e-12 - 1e-12) < h
        t_in_r = b2wave.crossing(t, vin, h, 0, T_FALL_PS * 1e-12, "rise")
        t_in_f = b2wave.crossing(t, vin, h, T_FALL_PS * 1e-12, 1, "fall")
        t_o1 = b2wave.crossing(t, vo, h, T_RISE_PS * 1e-12, T_FALL_PS * 1e-12, "fall" if inverting else "rise")
        t_o2 = b2wave.crossing(t, vo, h, T_FALL_PS * 1e-12, 1, "rise" if inverting else "fall")
        if None in (t_in_r, t_in_f, t_o1, t_o2):
            raise b2spice.BenchError(f"{cc.name} {label} {k} {s} ps x{n}: the output does not switch")
        # the supply source runs from vdd to the cell's supply node: the cell's current flows into its +
        q1 = b2wave.integral(t, i, T_RISE_PS * 1e-12, T_FALL_PS * 1e-12)
        q2 = b2wave.integral(t, i, T_FALL_PS * 1e-12, T_STOP_PS * 1e-12)
        e1, e2 = 1e15 * VDD * q1, 1e15 * VDD * q2
        d = {"tphl": ps(t_o1 - t_in_r), "tplh": ps(t_o2 - t_in_f), "fall": e1, "rise": e2} if inverting else \
            {"tplh": ps(t_o1 - t_in_r), "tphl": ps(t_o2 - t_in_f), "rise": e1, "fall": e2}
        res["delay"].setdefault(k, {}).setdefault(label, {}).setdefault(str(n), {})[str(s)] = d
    if en:
        res["enable"] = {}
        ve = w["v(en)"]
        t_on = b2wave.crossing(t, ve, VDD / 2, 0, T_FALL_PS * 1e-12)
        t_off = b2wave.crossing(t, ve, VDD / 2, T_FALL_PS * 1e-12, 1)
        for k in KINDS:
            zh, zl = w[f"v(z{k[0]}h)"], w[f"v(z{k[0]}l)"]
            got = {"tpzh": b2wave.crossing(t, zh, VDD / 2, t_on, T_FALL_PS * 1e-12, "rise"),
                   "tpzl": b2wave.crossing(t, zl, VDD / 2, t_on, T_FALL_PS * 1e-12, "fall"),
                   "tphz": b2wave.crossing(t, zh, 0.9 * VDD, t_off, 1, "fall", last=True),
                   "tplz": b2wave.crossing(t, zl, 0.1 * VDD, t_off, 1, "rise", last=True)}
            if None in got.values() or None in (t_on, t_off):
                raise b2spice.BenchError(f"{cc.name} enable bench {k}: Z does not switch")
            res["enable"][k] = {n: ps(v - (t_on if n in ("tpzh", "tpzl") else t_off)) for n, v in got.items()}
    return cpu


def run_ring(cc, plan, res):
    """Fills res['ring'][kind] = period (ps) of a 5-stage ring: rising crossings 2 to 5 of stage 0."""
    pin, out, ties = parse_path(plan["ring"])
    lines, ics = [], []
    for k in KINDS:
        for j in range(5):
            lines.append(cc.x(f"r{k}{j}", k, {**ties, pin: f"r{k[0]}{j}", out: f"r{k[0]}{(j + 1) % 5}"}))
        ics.append(f".ic v(r{k[0]}0)=0 v(r{k[0]}1)={VDD}")
    name = cc.circuit("ring", "tt", lines + ics)
    ctl = [f"source {name}", f"tran 0.5p {RING_STOP_PS}p 0 {RING_MAX_PS}p", "wrdata ring.dat v(rp0) v(rn0)"]
    log, cpu = b2spice.run(control(ctl), cc.folder, "ring")
    w = b2spice.read_columns(os.path.join(cc.folder, "ring.dat"))
    res["ring"] = {}
    for k in KINDS:
        t, v = w["time"], w[f"v(r{k[0]}0)"]
        ups = []
        t0 = 0.0
        while len(ups) < 5:
            x = b2wave.crossing(t, v, VDD / 2, t0, 1, "rise")
            if x is None:
                raise b2spice.BenchError(f"{cc.name} ring {k}: fewer than 5 rising crossings in {RING_STOP_PS} ps")
            ups.append(x)
            t0 = x + 1e-15
        res["ring"][k] = 1e12 * (ups[4] - ups[1]) / 3
    return cpu


def enable_plan(name, plan, res):
    """Returns the tri-state bench: the enable pin and its active level (the first path's tie of
    a pin that is no path's input), the data value that drives the output high (from bench2's own
    tt VTC of that path: 0 if it inverts)."""
    label = plan["paths"][0]
    pin, out, ties = parse_path(label)
    data = {parse_path(x)[0] for x in plan["paths"]}
    en = [q for q in ties if q not in data]
    if not en:
        raise b2spice.BenchError(f"{name}: no enable pin among the ties of {label}")
    inverting = res["vtc"]["tt"]["pex"][label]["inverting"]
    return {"pin": en[0], "active": ties[en[0]], "path": label, "a_high": 0 if inverting else 1}


def measure(name, plan, folder):
    """Returns every figure PLAN asks of cell NAME, and the ngspice CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    cc = Circuits(name, folder)
    res = {"name": name}
    res["cpu"] = {"vtc": run_vtc(cc, plan, res)}
    if plan.get("enable"):
        plan = dict(plan, enable=enable_plan(name, plan, res))
    if plan.get("mc"):
        res["cpu"]["mc"] = run_mc(cc, plan, res)
    if plan.get("delay") or plan.get("enable"):
        res["cpu"]["tran"] = run_tran(cc, plan, res)
    if plan.get("ring"):
        res["cpu"]["ring"] = run_ring(cc, plan, res)
    res["cpu_s"] = sum(res["cpu"].values())
    return res
