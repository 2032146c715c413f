"""Runs the benches and turns ngspice's output into results (one dict per cell).
Per cell (folder build/char/<cell>/, or build/test/char/<cell>/ in the reduced mode): one
ngspice process for tt + Monte Carlo (mc.sp) and one for the transients (tran.sp). Per
further corner, one process for the whole library (folder .../corners/)."""
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time

import benches
import control
import plots
from cells import VDD_V, function
from netlist import CharError, load, renamed, root
from vtc import figures

MODES = {  # further corners after tt, Monte Carlo samples per data path
    "full": (["ss", "ff", "sf", "fs"], 200),
    "reduced": (["ss"], 30),
}
NGSPICE_TIMEOUT_S = 3600
RAMP_AGREE_MV = 3.0   # ramp against DC sweep at tt: about three times ngspice's reltol x VM


def base_dir(mode):
    """Returns the folder of a mode's runs (under $VETRAMA_CHAR_BUILD instead of build/ if set)."""
    b = os.environ.get("VETRAMA_CHAR_BUILD") or os.path.join(root(), "build")
    return os.path.join(b, "char") if mode == "full" else os.path.join(b, "test", "char")


def read_dat(path):
    """Returns a list of blocks {vector name: [values]} of a wrdata file (one per header)."""
    blocks, names = [], None
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            try:
                vals = [float(v) for v in w]
            except ValueError:
                names = [n.lower() for n in w]
                blocks.append({n: [] for n in names})
                continue
            for n, v in zip(names, vals):
                blocks[-1][n].append(v)
    return blocks


def read_measures(log_text):
    """Returns {name: value} of the meas results ngspice printed."""
    return {m[1].lower(): float(m[2]) for m in
            re.finditer(r"^(\w+)\s+=\s+([-+]?\d[\d.]*e[-+]?\d+)", log_text, re.M)}


def copy_spiceinit(d):
    """Copies the kit's ngspice init file into run folder D as .spiceinit."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "sky130A/libs.tech/combined/spinit"), os.path.join(d, ".spiceinit"))


class CellRun:
    """The prepared benches of one cell: folder, function, ports, VTC nodes, tran measures."""

    def __init__(self, cell, mode, netlists=None, d=None):
        """Writes the renamed netlists, decks and control scripts; CharError if it cannot.
        netlists: optional {kind: path} replacing build/extract (damaged copies)."""
        self.cell, self.mode = cell, mode
        self.fn = function(cell)
        self.d = d or os.path.join(base_dir(mode), cell)
        self.corners, self.mc_n = MODES[mode]
        shutil.rmtree(self.d, ignore_errors=True)
        os.makedirs(self.d)
        self.ports, self.files = {}, []
        for k in benches.KINDS:
            text, self.ports[k] = load(cell, k, (netlists or {}).get(k))
            fname = f"{cell}__{k}.spice"
            with open(os.path.join(self.d, fname), "w") as f:
                f.write(renamed(text, cell, k))
            self.files.append(os.path.join(self.d, fname))
        body, self.outs = benches.vtc_body(cell, self.fn, self.ports, "")
        self._write("vtc_tt.cir", benches.vtc_deck(cell, "tt_mm", self.files, [body]))
        nodes = [self.outs[key] for key in sorted(self.outs, key=str)]
        self._write("mc.sp", control.mc_script(nodes, self.mc_n if self.fn.paths else 0))
        self.meas = []
        if self.fn.paths:
            deck, self.meas = benches.tran_deck(cell, self.fn, self.ports, self.files)
            self._write("tran_tt.cir", deck)
            plot = ["in10"] + [f"o_{i}_{k}_10_1" for i in range(len(self.fn.paths)) for k in benches.KINDS]
            self._write("tran.sp", control.tran_script(self.meas, plot))
        if self.fn.ring is not None:
            deck, self.ring_meas = benches.ring_deck(cell, self.fn, self.ports, self.files)
            self._write("ring_tt.cir", deck)
            self._write("ring.sp", control.ring_script(self.ring_meas))
        copy_spiceinit(self.d)

    def _write(self, name, text):
        """Writes a file of the run folder."""
        with open(os.path.join(self.d, name), "w") as f:
            f.write(text)

    def jobs(self):
        """Returns the (folder, script) ngspice jobs of this cell."""
        return [(self.d, "mc.sp")] + ([(self.d, "tran.sp")] if self.fn.paths else []) + \
            ([(self.d, "ring.sp")] if self.fn.ring is not None else [])


def ngspice(d, script):
    """Runs `ngspice -b SCRIPT` in D (one thread); writes SCRIPT.log and SCRIPT.cpu (CPU seconds);
    returns (exit code, log text)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    logp = os.path.join(d, script + ".log")
    t0 = time.time()
    with open(logp, "w") as log:
        p = subprocess.Popen(["ngspice", "-b", script], cwd=d, stdout=log, stderr=subprocess.STDOUT, env=env)
        timer = threading.Timer(NGSPICE_TIMEOUT_S, p.kill)   # a hung ngspice is stopped
        timer.start()
        _, status, use = os.wait4(p.pid, 0)
        timer.cancel()
        p.returncode = rc = os.waitstatus_to_exitcode(status)
    with open(os.path.join(d, script + ".cpu"), "w") as f:
        f.write(f"{use.ru_utime + use.ru_stime:.1f} {time.time() - t0:.1f}\n")
    return rc, open(logp).read()


def prepare_corner(runs, corner, d):
    """Writes the library-wide VTC deck and script of CORNER into D for every CellRun in RUNS;
    returns {cell: {key: node}} (node names prefixed per cell)."""
    os.makedirs(d, exist_ok=True)
    bodies, files, nodes = [], [], {}
    for j, r in enumerate(runs):
        body, outs = benches.vtc_body(r.cell, r.fn, r.ports, f"c{j}_")
        bodies.append(body)
        files += r.files
        nodes[r.cell] = outs
    with open(os.path.join(d, f"vtc_{corner}.cir"), "w") as f:
        f.write(benches.vtc_deck("library", corner, files, bodies))
    flat = [n for c in nodes for n in nodes[c].values()]
    with open(os.path.join(d, f"{corner}.sp"), "w") as f:
        f.write(control.corner_script(corner, flat))
    copy_spiceinit(d)
    return nodes


def check_log(cell, d, script, mark):
    """Raises CharError naming CELL if the log of SCRIPT in D lacks the end mark."""
    p = os.path.join(d, script + ".log")
    log = open(p).read() if os.path.isfile(p) else ""
    if f"char-mark {mark}-done" not in log:
        err = [l.strip() for l in log.splitlines() if "rror" in l][:2]
        raise CharError(f"{cell}: ngspice {script} did not finish ({'; '.join(err) or 'no log'}), "
                        f"see {os.path.relpath(p, root())}")
    return log


def vtc_results(cell, fn, block, outs):
    """Returns {path index: {kind: figures}} (tie cell: {kind: levels}) of one VTC block."""
    res = {}
    if not fn.paths:
        for k in benches.KINDS:
            hi, lo = (1e3 * block[f"v({outs[(x, k)]})"][0] for x in ("HI", "LO"))
            if hi < 0.9e3 * VDD_V or lo > 0.1e3 * VDD_V:
                raise CharError(f"{cell}: tie outputs ({k}) HI {hi:.0f} mV, LO {lo:.0f} mV: "
                                f"not at their rails")
            res[k] = {"hi_mv": hi, "lo_mv": lo}
        return res
    vin = block["v(vin)"]
    for i, p in enumerate(fn.paths):
        res[str(i)] = {k: figures(vin, block[f"v({outs[(i, k)]})"], p.inverting, VDD_V,
                                  f"{cell}: path {p.label(fn.out)} ({k})") for k in benches.KINDS}
    return res


def mc_results(cell, fn, blocks, outs):
    """Returns {path: {kind: {n, vm_mean_mv, vm_sigma_mv, mr0_min_mv, mr1_min_mv}}} of the
    Monte Carlo samples (quasi-static ramps)."""
    res = {}
    for i, p in enumerate(fn.paths):
        res[str(i)] = {}
        for k in benches.KINDS:
            v = f"v({outs[(i, k)]})"
            per = [figures(b["v(vin)"], b[v], p.inverting, VDD_V,
                           f"{cell}: path {p.label(fn.out)} ({k}), Monte Carlo sample {j + 1}")
                   for j, b in enumerate(blocks)]
            vm = [x["vm_mv"] for x in per]
            mean = sum(vm) / len(vm)
            res[str(i)][k] = {"n": len(vm), "vm_mean_mv": mean,
                              "vm_sigma_mv": math.sqrt(sum((x - mean) ** 2 for x in vm) / (len(vm) - 1)),
                              "mr0_min_mv": min(x["mr0_mv"] for x in per),
                              "mr1_min_mv": min(x["mr1_mv"] for x in per)}
    return res


def ramp_agreement(cell, fn, dc, ramp):
    """Returns the largest difference (mV) of VM, VIL, VIH between the nominal DC sweep DC and
    the quasi-static ramp RAMP results; CharError if over RAMP_AGREE_MV."""
    worst = 0.0
    for i in dc:
        for k in benches.KINDS:
            for x in ("vm_mv", "vil_mv", "vih_mv"):
                worst = max(worst, abs(dc[i][k][x] - ramp[i][k][x]))
    if worst > RAMP_AGREE_MV:
        raise CharError(f"{cell}: the quasi-static ramp VTC differs from the DC sweep by "
                        f"{worst:.1f} mV at tt (limit {RAMP_AGREE_MV} mV): Monte Carlo not valid")
    return worst


def tran_results(cell, fn, m):
    """Returns (tp, en, ring) from the measures; CharError naming what never switched."""
    tp, en, ring = {}, {}, {}
    for i, p in enumerate(fn.paths):
        tp[str(i)] = {}
        for k in benches.KINDS:
            tp[str(i)][k] = {}
            for s in benches.SLEWS_PS:
                tp[str(i)][k][str(s)] = {}
                for n in benches.LOADS:
                    tag, r = f"{i}_{k}_{s}_{n}", {}
                    for name in ("tphl", "tplh"):
                        if f"{name}_{tag}" not in m:
                            raise CharError(f"{cell}: path {p.label(fn.out)} ({k}, {s} ps edge, "
                                            f"load {n}): output never switches in the transient "
                                            f"({name} not measured)")
                        r[f"{name}_ps"] = 1e12 * m[f"{name}_{tag}"]
                    tp[str(i)][k][str(s)][str(n)] = r
    if fn.enable:
        for k in benches.KINDS:
            en[k] = {}
            for name in ("tpzh", "tphz", "tpzl", "tplz"):
                if f"{name}_{k}" not in m:
                    raise CharError(f"{cell}: enable {fn.enable[0]} ({k}): Z never reaches its "
                                    f"level ({name} not measured)")
                en[k][f"{name}_ps"] = 1e12 * m[f"{name}_{k}"]
    if fn.ring is not None:
        for k in benches.KINDS:
            if f"ring3_{k}" not in m:
                raise CharError(f"{cell}: ring of {benches.RING_STAGES} ({k}) does not oscillate")
            per = 1e12 * m[f"ring3_{k}"] / 3
            ring[k] = {"period_ps": per, "stage_ps": per / (2 * benches.RING_STAGES)}
    return tp, en, ring


def probe_currents(m, corner):
    """Returns the reference devices' saturation currents at a corner (uA)."""
    return {"idn_ua": 1e6 * abs(m.get(f"idn_{corner}", float("nan"))),
            "idp_ua": 1e6 * abs(m.get(f"idp_{corner}", float("nan")))}


def collect(r, corner_dir, corner_nodes):
    """Returns the results dict of CellRun R (its logs, data files and the corner runs)."""
    fn, cell = r.fn, r.cell
    log = check_log(cell, r.d, "mc.sp", "tt")
    res = {"cell": cell, "mode": r.mode, "function": fn.text, "out": fn.out,
           "corners": ["tt"] + r.corners, "mc_n": r.mc_n if fn.paths else 0,
           "paths": [p.label(fn.out) for p in fn.paths], "inverting": [p.inverting for p in fn.paths],
           "vtc": {"tt": vtc_results(cell, fn, read_dat(os.path.join(r.d, "vtc_tt.dat"))[0], r.outs)},
           "probes": {"tt": probe_currents(read_measures(log), "tt")}}
    for c in r.corners:
        clog = check_log(cell, corner_dir, f"{c}.sp", c)
        if cell not in corner_nodes:
            raise CharError(f"{cell}: not in the {c} corner deck")
        block = read_dat(os.path.join(corner_dir, f"vtc_{c}.dat"))[0]
        res["vtc"][c] = vtc_results(cell, fn, block, corner_nodes[cell])
        res["probes"][c] = probe_currents(read_measures(clog), c)
    if fn.paths:
        check_log(cell, r.d, "mc.sp", "mc")
        blocks = read_dat(os.path.join(r.d, "vtc_mc.dat"))
        if len(blocks) != r.mc_n:
            raise CharError(f"{cell}: {len(blocks)} Monte Carlo samples written, {r.mc_n} asked "
                            f"(see {os.path.relpath(r.d, root())}/mc.sp.log)")
        ramp = vtc_results(cell, fn, read_dat(os.path.join(r.d, "vtc_ttr.dat"))[0], r.outs)
        res["ramp_agree_mv"] = ramp_agreement(cell, fn, res["vtc"]["tt"], ramp)
        res["mc"] = mc_results(cell, fn, blocks, r.outs)
        m = read_measures(check_log(cell, r.d, "tran.sp", "tran"))
        if fn.ring is not None:
            m.update(read_measures(check_log(cell, r.d, "ring.sp", "ring")))
        res["tp"], res["en"], res["ring"] = tran_results(cell, fn, m)
    plots.write(r.d, fn, res)
    with open(os.path.join(r.d, "results.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def load_results(cell, mode):
    """Returns the saved results of a cell in a mode, or None."""
    p = os.path.join(base_dir(mode), cell, "results.json")
    if not os.path.isfile(p):
        return None
    with open(p) as f:
        return json.load(f)
