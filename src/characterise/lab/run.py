"""Runs the benches and turns ngspice's output into results (one dict per cell).
Per cell (folder build/char/<cell>/, or build/test/char/<cell>/ in the reduced mode): one
ngspice process for the VTCs (tt, Monte Carlo, further corners: mc.sp), one for the delay and
enable transients (tran.sp), one for the rings (ring.sp)."""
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
from cells import HD_CELLS, VDD_V, function
from liberty_models import LAB_DEVICES, reduce_section, same_section, write_spiceinit
from netlist import CharError, device_sizes, load, logic_cells, renamed, root
from vtc import figures

MODES = {  # further corners after tt, Monte Carlo samples per data path
    "full": (["ss", "ff", "sf", "fs"], 200),
    "reduced": (["ss"], 30),
}
RAMP_AGREE_MV = 3.0   # ramp against DC sweep at tt: about three times ngspice's reltol x VM
# Energy drawn in the last benches.ENERGY_TAIL_PS of an energy window: under this fraction of
# the mean energy per transition, or the transition is not over. Measured on every bench of the
# lab's cells: at most 0.62 % (hd ebufn_1, 100 ps edge, FO4, whose window ends at the next
# edge); what follows is the slow settling of inner nodes (tens of nA): moving the second edge
# from 1000 to 2000 ps, or the end from 3900 to 5900 ps, moved no mean of a 10 ps FO4 bench by
# more than 0.11 %. With the drive unit, mux2_1's S->X (100 ps edge, FO4 of four S pins) drew
# 1.04 % in the last 100 ps before an edge at 1000 ps: the edges now stand 1900 ps apart.
ENERGY_TAIL_FRAC = 0.01


def base_dir(mode):
    """Returns the folder of a mode's runs (under $VETRAMA_CHAR_BUILD instead of build/ if set)."""
    b = os.environ.get("VETRAMA_CHAR_BUILD") or os.path.join(root(), "build")
    return os.path.join(b, "char") if mode == "full" else os.path.join(b, "test", "char")


MODEL_SECTIONS = ("tt", "tt_mm", "ss", "ff", "sf", "fs")   # kit sections the benches load


def models_dir(mode):
    """Returns the folder of the reduced model decks of a mode."""
    return os.path.join(base_dir(mode), "models")


def model_sizes():
    """Returns {device: [(l_um, w_um)]} the lab's model decks keep bins for: every size in the
    netlists of every logic and hd cell, and the W=1/L=0.15 um reference devices. The same in
    every run, whichever cells it simulates (so concurrent writers write the same text)."""
    sizes = device_sizes(logic_cells() + HD_CELLS)
    return {d: sorted(set(sizes.get(d, [])) | {(0.15, 1.0)}) for d in LAB_DEVICES}


def write_models(folder):
    """Writes FOLDER/<section>.spice, the kit section reduced to LAB_DEVICES and the size bins
    of model_sizes() by ../liberty_models.py (the Liberty bench's module; proven equal to the
    kit's full section on every kept size by the char-models-* checks), for every
    MODEL_SECTIONS; rewritten only when the text changed."""
    os.makedirs(folder, exist_ok=True)
    sizes = model_sizes()
    for s in MODEL_SECTIONS:
        path = os.path.join(folder, f"{s}.spice")
        text = reduce_section(s, LAB_DEVICES, sizes)
        if not os.path.isfile(path) or open(path).read() != text:
            tmp = f"{path}.{os.getpid()}.{threading.get_ident()}.tmp"   # concurrent writers replace whole files
            with open(tmp, "w") as f:
                f.write(text)
            os.replace(tmp, path)


def same_models(section, path):
    """Returns (equal, detail) of the reduced deck PATH against the kit's SECTION on the lab's
    devices at every size the decks keep; a mismatch section (tt_mm) with 3 fixed-seed draws."""
    return same_section(section, path, LAB_DEVICES, mc=3 if section.endswith("_mm") else 0,
                        sizes=model_sizes())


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


def dc_block(d, tag):
    """Returns the DC VTC block {vector: [values]} of corner TAG in run folder D: the coarse sweep
    vtc_TAG.dat merged with the fine sweeps of steep VTCs (vtc_TAG_fine.dat, control._refine),
    sorted by v(vin), one point per input value."""
    blocks = read_dat(os.path.join(d, f"vtc_{tag}.dat"))[:1]
    fine = os.path.join(d, f"vtc_{tag}_fine.dat")
    if os.path.isfile(fine):
        blocks += read_dat(fine)
    names = [n for n in blocks[0] if n != "v-sweep"]
    rows = {}
    for b in blocks:
        for i, x in enumerate(b["v(vin)"]):
            rows[round(x, 9)] = [b[n][i] for n in names]
    keys = sorted(rows)
    return {n: [rows[k][j] for k in keys] for j, n in enumerate(names)}


def resampled(block, vin):
    """Returns a copy of BLOCK (a VTC, v(vin) ascending) linearly interpolated at the inputs VIN."""
    import bisect
    x = block["v(vin)"]
    out = {"v(vin)": list(vin)}
    for n, y in block.items():
        if n == "v(vin)":
            continue
        col = []
        for v in vin:
            i = min(max(bisect.bisect_left(x, v), 1), len(x) - 1)
            t = (v - x[i - 1]) / (x[i] - x[i - 1])
            col.append(y[i - 1] + t * (y[i] - y[i - 1]))
        out[n] = col
    return out


def read_measures(log_text):
    """Returns {name: value} of the meas results ngspice printed (a name of 20 characters or
    more is followed by '=' with no space)."""
    return {m[1].lower(): float(m[2]) for m in
            re.finditer(r"^(\w+)\s*=\s+([-+]?\d[\d.]*e[-+]?\d+)", log_text, re.M)}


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
        self.models = models_dir(mode)
        if not os.path.isfile(os.path.join(self.models, "tt.spice")):
            write_models(self.models)
        body, self.outs = benches.vtc_body(cell, self.fn, self.ports, "")
        self._write("vtc_tt.cir", benches.vtc_deck(cell, "tt_mm", self.files, [body], self.models))
        for c in self.corners:
            self._write(f"vtc_{c}.cir", benches.vtc_deck(cell, c, self.files, [body], self.models))
        nodes = [self.outs[key] for key in sorted(self.outs, key=str)]
        self._write("mc.sp", control.mc_script(nodes, self.mc_n if self.fn.paths else 0, self.corners,
                                                  refine=bool(self.fn.paths)))
        self.meas = []
        if self.fn.paths:
            deck, self.meas = benches.tran_deck(cell, self.fn, self.ports, self.files, self.models)
            self._write("tran_tt.cir", deck)
            plot = ["in10"] + [f"o_{i}_{k}_10_1" for i in range(len(self.fn.paths)) for k in benches.KINDS]
            self._write("tran.sp", control.tran_script(self.meas, plot))
        if self.fn.ring is not None:
            deck, self.ring_meas = benches.ring_deck(cell, self.fn, self.ports, self.files, self.models)
            self._write("ring_tt.cir", deck)
            self._write("ring.sp", control.ring_script(self.ring_meas))
        write_spiceinit(self.d)

    def _write(self, name, text):
        """Writes a file of the run folder."""
        with open(os.path.join(self.d, name), "w") as f:
            f.write(text)

    def jobs(self):
        """Returns the (folder, script) ngspice jobs of this cell."""
        return [(self.d, "mc.sp")] + ([(self.d, "tran.sp")] if self.fn.paths else []) + \
            ([(self.d, "ring.sp")] if self.fn.ring is not None else [])


def ngspice(d, script):
    """Runs `ngspice -b SCRIPT` in D (one thread) to its end, which the decks bound by counts
    (liberty_models.ITERATION_LIMITS, fixed sweeps, tstop and loops), not by seconds; writes
    SCRIPT.log and SCRIPT.cpu (CPU and wall seconds, for the reports' run time); returns
    (exit code, log text)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    logp = os.path.join(d, script + ".log")
    t0 = time.time()
    with open(logp, "w") as log:
        p = subprocess.Popen(["ngspice", "-b", script], cwd=d, stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, use = os.wait4(p.pid, 0)
        p.returncode = rc = os.waitstatus_to_exitcode(status)
    with open(os.path.join(d, script + ".cpu"), "w") as f:
        f.write(f"{use.ru_utime + use.ru_stime:.1f} {time.time() - t0:.1f}\n")
    return rc, open(logp).read()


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


def in_ramp_window(f, what):
    """Returns F (figures of a ramp VTC) if its VM, VIL and VIH lie inside the dense window of
    the ramp by RAMP_GUARD_V; else CharError naming WHAT."""
    lo, hi = (1e3 * x for x in control.RAMP_WINDOW_V)
    g = 1e3 * control.RAMP_GUARD_V
    for x in ("vil_mv", "vm_mv", "vih_mv"):
        if not lo + g <= f[x] <= hi - g:
            raise CharError(f"{what}: {x[:-3].upper()} {f[x]:.0f} mV outside the dense window of the "
                            f"quasi-static ramp ({lo + g:.0f} to {hi - g:.0f} mV): widen RAMP_WINDOW_V")
    return f


def ramp_figures(vin, vout, inverting, what):
    """Returns the figures of one quasi-static ramp VTC (figures(), then in_ramp_window)."""
    return in_ramp_window(figures(vin, vout, inverting, VDD_V, what), what)


def mc_results(cell, fn, blocks, outs):
    """Returns {path: {kind: {n, vm_mean_mv, vm_sigma_mv, mr0_min_mv, mr1_min_mv}}} of the
    Monte Carlo samples (quasi-static ramps)."""
    res = {}
    for i, p in enumerate(fn.paths):
        res[str(i)] = {}
        for k in benches.KINDS:
            v = f"v({outs[(i, k)]})"
            per = [ramp_figures(b["v(vin)"], b[v], p.inverting,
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
    """Returns the largest difference (mV) of VM, VIL, VIH between the quasi-static ramp's results
    RAMP and DC, those of the nominal DC sweep read at the ramp's input points (so both have the
    same sampling and the difference is the ramp's departure from the static VTC); CharError if
    over RAMP_AGREE_MV."""
    worst = 0.0
    for i in dc:
        for k in benches.KINDS:
            in_ramp_window(ramp[i][k], f"{cell}: path {fn.paths[int(i)].label(fn.out)} ({k}), ramp at tt")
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


def energy_results(cell, fn, m):
    """Returns {path: {kind: {slew: {load: {rise_fj, fall_fj, mean_fj}}}}}: VDD x the supply
    charge of the cell under test (benches.energy_measures) over the window of its output's
    rise and fall; CharError naming the bench if a measure is missing or the energy drawn in
    the last benches.ENERGY_TAIL_PS of a window reaches ENERGY_TAIL_FRAC of the mean."""
    out = {}
    for i, p in enumerate(fn.paths):
        for k in benches.KINDS:
            for s in benches.SLEWS_PS:
                for n in benches.LOADS:
                    tag = f"{i}_{k}_{s}_{n}"
                    what = f"{cell}: path {p.label(fn.out)} ({k}, {s} ps edge, load {n})"
                    out.setdefault(str(i), {}).setdefault(k, {}).setdefault(str(s), {})[str(n)] = \
                        bench_energy(what, m, tag)
    return out


def bench_energy(what, m, tag):
    """Returns {rise_fj, fall_fj, mean_fj} of the energy bench TAG from the measures M;
    CharError naming WHAT if a measure is missing or a window's tail holds too much."""
    r, tail = {}, {}
    for o, name in (("r", "rise"), ("f", "fall")):
        q, qt = m.get(f"q{o}_{tag}"), m.get(f"q{o}t_{tag}")
        if q is None or qt is None:
            raise CharError(f"{what}: supply charge of the output {name} not measured")
        r[f"{name}_fj"], tail[name] = 1e15 * VDD_V * q, 1e15 * VDD_V * qt
    r["mean_fj"] = (r["rise_fj"] + r["fall_fj"]) / 2
    for name, t_fj in tail.items():
        if not abs(t_fj) < ENERGY_TAIL_FRAC * r["mean_fj"]:
            raise CharError(f"{what}: {t_fj:.3g} fJ drawn in the last {benches.ENERGY_TAIL_PS} ps of "
                            f"the output {name}'s energy window (limit {100 * ENERGY_TAIL_FRAC:g} % of the "
                            f"mean, {r['mean_fj']:.3g} fJ): the transition is not over")
    return r


def probe_currents(m, corner):
    """Returns the reference devices' saturation currents at a corner (uA)."""
    return {"idn_ua": 1e6 * abs(m.get(f"idn_{corner}", float("nan"))),
            "idp_ua": 1e6 * abs(m.get(f"idp_{corner}", float("nan")))}


def collect(r):
    """Returns the results dict of CellRun R (from its logs and data files)."""
    fn, cell = r.fn, r.cell
    log = check_log(cell, r.d, "mc.sp", "tt")
    res = {"cell": cell, "mode": r.mode, "function": fn.text, "out": fn.out,
           "corners": ["tt"] + r.corners, "mc_n": r.mc_n if fn.paths else 0,
           "paths": [p.label(fn.out) for p in fn.paths], "inverting": [p.inverting for p in fn.paths],
           "vtc": {"tt": vtc_results(cell, fn, dc_block(r.d, "tt"), r.outs)},
           "probes": {"tt": probe_currents(read_measures(log), "tt")}}
    for c in r.corners:
        check_log(cell, r.d, "mc.sp", c)
        block = dc_block(r.d, c)
        res["vtc"][c] = vtc_results(cell, fn, block, r.outs)
        res["probes"][c] = probe_currents(read_measures(log), c)
    if fn.paths:
        check_log(cell, r.d, "mc.sp", "mc")
        blocks = read_dat(os.path.join(r.d, "vtc_mc.dat"))
        if len(blocks) != r.mc_n:
            raise CharError(f"{cell}: {len(blocks)} Monte Carlo samples written, {r.mc_n} asked "
                            f"(see {os.path.relpath(r.d, root())}/mc.sp.log)")
        rblock = read_dat(os.path.join(r.d, "vtc_ttr.dat"))[0]
        ramp = vtc_results(cell, fn, rblock, r.outs)
        dc_at_ramp = vtc_results(cell, fn, resampled(dc_block(r.d, "tt"), rblock["v(vin)"]), r.outs)
        res["ramp_agree_mv"] = ramp_agreement(cell, fn, dc_at_ramp, ramp)
        res["mc"] = mc_results(cell, fn, blocks, r.outs)
        m = read_measures(check_log(cell, r.d, "tran.sp", "tran"))
        if fn.ring is not None:
            m.update(read_measures(check_log(cell, r.d, "ring.sp", "ring")))
        res["tp"], res["en"], res["ring"] = tran_results(cell, fn, m)
        res["energy"] = energy_results(cell, fn, m)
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
