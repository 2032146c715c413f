"""reports/<cell>.md: short generated tables of a cell's results beside the hd cell's, and
their parser (the summary and the tests read the tables back).
The last line records the inputs hash (bench sources and netlists), a hash of the body above it,
and the run that wrote it."""
import hashlib
import math
import os
import re

from cells import HD_PREFIX, function, hd_counterpart, HD_RING
from netlist import root

SITE_UM, ROW_UM, HD_ROW_UM = 0.46, 2.38, 2.72
FOOTER = re.compile(r"^<!-- vetrama-char (.*) -->$")
LOADS = {"1": "1 copy", "4": "FO4"}


class Table:
    """A titled table; the first NKEY columns identify a row."""

    def __init__(self, title, cols, nkey):
        self.title, self.cols, self.nkey, self.rows = title, cols, nkey, []

    def add(self, keys, values):
        """Adds a row of key strings and (number, decimals) or text values."""
        cells = list(keys)
        for v in values:
            if isinstance(v, tuple):
                x, dec = v
                if x is not None and not math.isnan(x) and abs(x) < 0.5 * 10 ** -dec:
                    x = 0.0   # no "-0"
                cells.append("n/a" if x is None or math.isnan(x) else f"{x:.{dec}f}")
            else:
                cells.append(str(v))
        self.rows.append(cells)

    def markdown(self):
        """Returns the table as markdown lines."""
        out = [f"## {self.title}", "", "| " + " | ".join(self.cols) + " |",
               "|" + "---|" * len(self.cols)]
        out += ["| " + " | ".join(r) + " |" for r in self.rows]
        return out + [""]


def short(cell):
    """Returns a short printable cell name (hd cells as 'hd mux2_1')."""
    return "hd " + cell[len(HD_PREFIX):] if cell.startswith(HD_PREFIX) else "vetrama"


def area(cell):
    """Returns (width in sites, area um2) of a cell from its LEF (ours: build/lef; hd: the kit's)."""
    if cell.startswith(HD_PREFIX):
        lef = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                           "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
        row = HD_ROW_UM
    else:
        lef = os.path.join(root(), "build", "lef", f"{cell}.lef")
        row = ROW_UM
    if not os.path.isfile(lef):
        return None, None
    text = open(lef).read()
    m = re.search(rf"MACRO {cell}\s.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
    if not m:
        return None, None
    sites = round(float(m[1]) / SITE_UM)
    return sites, sites * SITE_UM * row


def corner_name(res, corner):
    """Returns the measured naming of a corner: saturation currents of a 1/0.15 um nfet and
    pfet against tt, e.g. 'N +9 %, P -8 %: fast N, slow P'."""
    if corner == "tt":
        return "reference"
    p, t = res["probes"][corner], res["probes"]["tt"]
    dn, dp = 100 * (p["idn_ua"] / t["idn_ua"] - 1), 100 * (p["idp_ua"] / t["idp_ua"] - 1)

    def word(d):
        return "fast" if d > 1 else "slow" if d < -1 else "typical"
    return f"N {dn:+.0f} %, P {dp:+.0f} %: {word(dn)} N, {word(dp)} P"


def vtc_table(sets):
    """Returns the tt VTC table of result SETS [(results)] (ours first)."""
    t = Table("VTC at tt (mV)", ["path", "cell", "netlist", "VM", "VIL", "VIH", "VOL", "VOH",
                                 "MR0", "MR1"], 3)
    for i, label in enumerate(sets[0]["paths"]):
        for r in sets:
            for k in ("pex", "nopex"):
                f = r["vtc"]["tt"][str(i)][k]
                t.add([label, short(r["cell"]), k], [(f[x], 0) for x in
                      ("vm_mv", "vil_mv", "vih_mv", "vol_mv", "voh_mv", "mr0_mv", "mr1_mv")])
    return t


def delay_table(sets):
    """Returns the tt delay table: 10 ps and 100 ps edges, one copy and FO4 loads, with the
    estimate sqrt(tp_10^2 + (100/2)^2) beside each 100 ps result."""
    t = Table("Delays at tt (ps): 50 % to 50 %, input edge 10 ps and 100 ps; est = "
              "sqrt(tp(10 ps)^2 + (100 ps/2)^2), a comparison only",
              ["path", "cell", "netlist", "load", "tpHL 10", "tpLH 10", "tpHL 100", "est HL",
               "tpLH 100", "est LH"], 4)
    for i, label in enumerate(sets[0]["paths"]):
        for r in sets:
            for k in ("pex", "nopex"):
                for n, lname in LOADS.items():
                    a, b = r["tp"][str(i)][k]["10"][n], r["tp"][str(i)][k]["100"][n]
                    est = {x: math.sqrt(a[x] ** 2 + 50.0 ** 2) for x in ("tphl_ps", "tplh_ps")}
                    t.add([label, short(r["cell"]), k, lname],
                          [(a["tphl_ps"], 1), (a["tplh_ps"], 1), (b["tphl_ps"], 1),
                           (est["tphl_ps"], 1), (b["tplh_ps"], 1), (est["tplh_ps"], 1)])
    return t


def energy_table(sets):
    """Returns the tt energy table: per output rise and fall and their mean (fJ), in the delay
    benches (the same run), 10 ps and 100 ps edges, one copy and FO4 loads."""
    from benches import ENERGY_TAIL_PS, T_FALL_PS, T_RISE_PS, TRAN_STOP_PS
    from run import ENERGY_TAIL_FRAC
    t = Table(f"Energy per output transition at tt (fJ), in the delay benches above (same run): 1.8 V "
              f"x the charge drawn from the supply through VPWR and VPB of the cell under test alone (a "
              f"0 V source of its own; not the loads' nor the input source's), from the start of each "
              f"input edge to the next edge or the end ({T_RISE_PS} to {T_FALL_PS} ps and {T_FALL_PS} to "
              f"{TRAN_STOP_PS} ps, leakage included; what a window's last {ENERGY_TAIL_PS} ps draw is under "
              f"{100 * ENERGY_TAIL_FRAC:g} % of the mean, so the transition is over); rise includes the charge delivered to the output and load "
              f"capacitance; mean = (rise + fall)/2, what a designer pays per output transition",
              ["path", "cell", "netlist", "load", "rise 10", "fall 10", "mean 10", "rise 100",
               "fall 100", "mean 100"], 4)
    for i, label in enumerate(sets[0]["paths"]):
        for r in sets:
            for k in ("pex", "nopex"):
                for n, lname in LOADS.items():
                    vals = []
                    for s in ("10", "100"):
                        e = r["energy"][str(i)][k][s][n]
                        vals += [(e["rise_fj"], 2), (e["fall_fj"], 2), (e["mean_fj"], 2)]
                    t.add([label, short(r["cell"]), k, lname], vals)
    return t


def corner_table(sets, corners):
    """Returns the corner table: VM, its shift from tt, MR0, MR1, pex and nopex."""
    cols = ["path", "cell", "corner", "measured"]
    for k in ("pex", "nopex"):
        cols += [f"VM {k}", f"shift {k}", f"MR0 {k}", f"MR1 {k}"]
    t = Table("Corners (mV): VM, its shift from tt, MR0, MR1; corners named by the measured "
              "saturation current of a 1/0.15 um nfet and pfet against tt", cols, 3)
    for i, label in enumerate(sets[0]["paths"]):
        for r in sets:
            for c in corners:
                vals = []
                for k in ("pex", "nopex"):
                    f, f0 = r["vtc"][c][str(i)][k], r["vtc"]["tt"][str(i)][k]
                    vals += [(f["vm_mv"], 0), (f["vm_mv"] - f0["vm_mv"], 0), (f["mr0_mv"], 0),
                             (f["mr1_mv"], 0)]
                t.add([label, short(r["cell"]), c, corner_name(r, c)], vals)
    return t


def mc_table(sets):
    """Returns the Monte Carlo table (mismatch on, tt)."""
    from control import SEED
    from control import RAMP_MAX_STEP_US, RAMP_RATE_V_PER_US, RAMP_WINDOW_V
    n = sets[0]["mc_n"]
    agree = max(r.get("ramp_agree_mv", float("nan")) for r in sets)
    t = Table(f"Mismatch at tt (kit tt_mm, {n} samples per path, seed {SEED}; each VTC by a "
              f"quasi-static ramp of {1e3 * RAMP_RATE_V_PER_US:.0f} mV/us from {1e3 * RAMP_WINDOW_V[0]:.0f} to "
              f"{1e3 * RAMP_WINDOW_V[1]:.0f} mV read at its {1e3 * RAMP_RATE_V_PER_US * RAMP_MAX_STEP_US:.1f} mV "
              f"steps, within {agree:.1f} mV of the DC sweep read at the same inputs at tt) (mV)",
              ["path", "cell", "netlist", "mean VM", "sigma VM", "worst MR0", "worst MR1"], 3)
    for i, label in enumerate(sets[0]["paths"]):
        for r in sets:
            for k in ("pex", "nopex"):
                m = r["mc"][str(i)][k]
                t.add([label, short(r["cell"]), k], [(m["vm_mean_mv"], 0), (m["vm_sigma_mv"], 1),
                                                     (m["mr0_min_mv"], 0), (m["mr1_min_mv"], 0)])
    return t


def enable_table(sets):
    """Returns the enable/disable table of tri-state cells."""
    from benches import R_PULL_OHM
    t = Table(f"Enable and disable at tt (ps): Z pulled by {R_PULL_OHM / 1e3:.0f} kOhm to the "
              "opposite rail, one copy as load, 10 ps enable edge; enable to Z 50 %, disable to "
              "the last crossing of Z through 10 % off its rail", ["cell", "netlist", "tpZH", "tpZL", "tpHZ", "tpLZ"], 2)
    for r in sets:
        for k in ("pex", "nopex"):
            e = r["en"][k]
            t.add([short(r["cell"]), k], [(e[x], 1) for x in ("tpzh_ps", "tpzl_ps", "tphz_ps", "tplz_ps")])
    return t


def ring_table(sets):
    """Returns the ring oscillator table of every set that has a ring."""
    t = Table("Ring oscillator at tt: 5 stages, period over 3 cycles (ps)",
              ["cell", "path", "netlist", "period", "per stage"], 3)
    for r in sets:
        if not r.get("ring"):
            continue
        fn = function(r["cell"])
        for k in ("pex", "nopex"):
            g = r["ring"][k]
            t.add([short(r["cell"]), r["paths"][fn.ring], k], [(g["period_ps"], 1), (g["stage_ps"], 1)])
    return t


def tie_table(res, corners):
    """Returns the tie-level table of a tie cell."""
    t = Table("Tie outputs, unloaded (mV)", ["corner", "netlist", "HI", "LO"], 2)
    for c in corners:
        for k in ("pex", "nopex"):
            v = res["vtc"][c][k]
            t.add([c, k], [(v["hi_mv"], 0), (v["lo_mv"], 0)])
    return t


def tables(res, hd, ring_ref, corners, with_mc=True):
    """Returns the tables of a cell's results RES beside HD (counterpart results or None) and
    RING_REF (hd inv_1 results or None), for CORNERS."""
    if not res["paths"]:
        return [tie_table(res, corners)]
    sets = [res] + ([hd] if hd else [])
    out = [vtc_table(sets), delay_table(sets), energy_table(sets), corner_table(sets, corners)]
    if with_mc:
        out.append(mc_table(sets))
    if res.get("en"):
        out.append(enable_table(sets))
    if res.get("ring"):
        rs = sets + ([ring_ref] if ring_ref and ring_ref is not hd else [])
        out.append(ring_table(rs))
    return out


def design(cell):
    """Returns the designer's statement of a vetrama cell: the paragraph of its schematic's text
    (cells/CELL.sch) that starts with 'Design:', or None (no schematic, no such paragraph)."""
    path = os.path.join(root(), "cells", f"{cell}.sch")
    if cell.startswith(HD_PREFIX) or not os.path.isfile(path):
        return None
    texts = [m[1].replace("\\{", "{").replace("\\}", "}")
             for m in re.finditer(r"^T \{((?:[^{}\\]|\\.)*)\}", open(path).read(), re.M)]
    first = next((i for i, t in enumerate(texts) if t.startswith("Design: ")), None)
    if first is None:
        return None
    return " ".join(texts[first:])[len("Design: "):]


def body(res, hd, ring_ref):
    """Returns the report text above the footer."""
    cell = res["cell"]
    sites, a = area(cell)
    lines = [f"# {cell}", "", f"{res['function']}. Width {sites} sites, area {a:.2f} um2"
             if sites else f"{res['function']}. Width unknown (no build/lef/{cell}.lef)."]
    hdc = hd_counterpart(cell)
    if hdc:
        hs, ha = area(hdc)
        lines[-1] += f"; {hdc}: {hs} sites, {ha:.2f} um2 (extracted by Magic from the kit GDS in the same run)."
    d = design(cell)
    if d:
        lines += ["", f"Circuit (as drawn in cells/{cell}.sch): {d}"]
    lines += ["", "Generated by src/characterise/lab (do not edit): ngspice on the Magic-extracted "
              "netlists with parasitics (pex) and without (nopex), the kit's model sections (reduced to the "
              "devices and size bins the netlists use, proven equal by char-models-*), 1.8 V, 25 C. "
              "Paths: each input to the output, the other inputs at the values shown. Loads: a copy "
              "of the same cell on the same input (the lab's second inverter) and four copies (FO4). "
              "VIL/VIH where the VTC slope has magnitude 1; MR0 = VIL - VOL, MR1 = VOH - VIH.", ""]
    for t in tables(res, hd, ring_ref, res["corners"]):
        lines += t.markdown()
    return "\n".join(lines)


def sha(text):
    """Returns a short sha256 of text."""
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def write(path, res, hd, ring_ref, inputs, run_info):
    """Writes a report: body and footer (inputs hash, body hash, run info dict)."""
    b = body(res, hd, ring_ref)
    info = " ".join(f"{k}={v}" for k, v in run_info.items())
    with open(path, "w") as f:
        f.write(b + f"\n<!-- vetrama-char inputs={inputs} body={sha(b)} {info} -->\n")


def read(path):
    """Returns (body text, footer dict) of a report; footer {} if it has none."""
    return read_text(open(path).read())


def read_text(text):
    """Returns (body text, footer dict) of a report's TEXT; footer {} if it has none."""
    lines = text.rstrip("\n").split("\n")
    m = FOOTER.match(lines[-1]) if lines else None
    if not m:
        return text, {}
    return "\n".join(lines[:-1]), dict(kv.split("=", 1) for kv in m[1].split())


def parse_tables(text):
    """Returns {table title: {"cols": [names], "rows": [[cells]]}} of a report body."""
    out, title = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:]
            out[title] = {"cols": None, "rows": []}
        elif title and line.startswith("|") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if out[title]["cols"] is None:
                out[title]["cols"] = cells
            else:
                out[title]["rows"].append(cells)
    return out
