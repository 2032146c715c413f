"""bench2's reading of the reports (reports/CELL.md, summary.md, drive.md): their tables, what
each asks to be simulated (the plan of b2lab), and the comparison of every figure with bench2's
simulation. Each comparison is a row (what, report value, bench2 value, limit, ok)."""
import glob
import math
import os
import re

import b2lab
import b2spice

HD = b2lab.HD
# Limits (report against bench2). VTC figures are read to 1 mV in the reports.
TOL_MV = 3.0              # VM, VIL, VIH, VOL, VOH, MR0, MR1, shift, tie levels (mV)
TOL_PCT_POINTS = 1.0      # the corners' measured saturation currents against tt (% points)
TOL_TP = 0.02             # delays (relative; floor TOL_PS: the lab's 10 ps largest step puts its
TOL_PS = 1.0              # fastest delay, inv_1's nopex tpLH at 10 ps, 0.8 ps off bench2's 1 and 5 ps)
TOL_ENERGY = 0.02         # energy per transition (relative; floor: TOL_ENERGY of the larger of the
                          # bench's rise and fall energies, as a falling output's energy is near 0)
TOL_EN = 0.06             # enable and disable times (relative; floor TOL_PS): the disable times
                          # cross a slow RC tail, where the lab's 10 ps largest step reads einvp_1's
                          # pex tpHZ 40.1 ps against 42.0 at 1 ps (bench2 at 5 ps: 41.4)
TOL_RING = 0.02           # ring period (relative)
TOL_DRIVE = 0.01          # drive currents (relative)
ROUND = 0.15              # a derived column against its own inputs (printed to 0.1 or 0.01)
# Monte Carlo: bench2 draws MC_COPIES samples (b2lab), the report 200. Limits at 4 standard
# errors (normal theory) of the difference of two independent estimates (the S paths' VM is
# heavier-tailed than normal: two 200-sample runs of mux2i_2's S path, nopex, gave 33.5 and 39.3
# mV), plus what the readings add:
#   mean VM: 4 x sigma x sqrt(1/N + 1/200) + 2 mV;
#   sigma VM: |ln(report / bench2)| <= 4 x sqrt(1/(2(N-1)) + 1/(2 x 199)) (N = 40: 0.495, the
#   ratio within 0.61 to 1.64: x2 and x0.5 fail);
#   worst MR0, MR1 (the smallest of 200): within bench2's mean - 6 sigma .. mean - 0.5 sigma of
#   that margin (the expected smallest of 200 normal samples is mean - 2.75 sigma, its spread
#   0.4 sigma; 40 samples can put sigma 30 % low).
MC_REPORT_N = 200
MC_SIGMAS = 4.0


def mc_limits(n):
    """Returns (limit of |ln(sigma ratio)|, factor of the mean VM limit) for bench2's N samples."""
    return (MC_SIGMAS * math.sqrt(1 / (2 * (n - 1)) + 1 / (2 * (MC_REPORT_N - 1))),
            MC_SIGMAS * math.sqrt(1 / n + 1 / MC_REPORT_N))


def parse(path):
    """Returns {heading: (heading text, [row dicts])} of a markdown report's tables."""
    out, head, cols = {}, None, None
    for n, line in enumerate(open(path).read().splitlines()):
        if line.startswith("#"):
            head, cols = line.lstrip("#").strip(), None
            out[head] = (head, [])
            continue
        if head is None or not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols is None:
            cols = cells
        elif set(line.replace("|", "").strip()) <= set("-: "):
            continue
        else:
            out[head][1].append(dict(zip(cols, cells), _line=n, _cols=cols))
    return out


def section(rep, prefix):
    """Returns (heading, rows) of the table whose heading starts with PREFIX, or (None, [])."""
    for h, (text, rows) in rep.items():
        if h.startswith(prefix):
            return text, rows
    return None, []


def who(label, cell):
    """Returns the simulated cell of a row's cell column ('vetrama' or 'hd mux2_1')."""
    if label == "vetrama":
        return cell
    m = re.fullmatch(r"hd (\w+)", label)
    if not m:
        raise b2spice.BenchError(f"{cell}: unknown cell column {label!r}")
    return HD + m.group(1)


def reports(root):
    """Returns {cell: parsed report} of every reports/vetrama__*.md."""
    paths = sorted(glob.glob(os.path.join(root, "reports", "vetrama__*.md")))
    return {os.path.basename(p)[:-3]: parse(p) for p in paths}


def plan(name, reps):
    """Returns what bench2 must simulate of cell NAME (ours or hd) for every report row naming
    it: paths of the VTC/corner tables, of the delay and energy tables, of the mismatch table,
    the tri-state bench, the ring path, the tie outputs."""
    p = {"paths": [], "delay": [], "mc": [], "ring": None, "enable": None, "tie": False}
    add = lambda k, v: p[k].append(v) if v not in p[k] else None
    for cell, rep in reps.items():
        for prefix, key in (("VTC", "paths"), ("Corners", "paths"), ("Delays", "delay"), ("Energy", "delay"),
                            ("Mismatch", "mc")):
            for r in section(rep, prefix)[1]:
                if who(r["cell"], cell) == name:
                    add(key, r["path"])
                    if key != "paths":
                        add("paths", r["path"])
        for r in section(rep, "Ring")[1]:
            if who(r["cell"], cell) == name:
                p["ring"] = r["path"]
                add("paths", r["path"])
        for r in section(rep, "Enable")[1]:
            if who(r["cell"], cell) == name:
                p["enable"] = True
        if name == cell and section(rep, "Tie")[1]:
            p["tie"] = True
    return p


class Rows:
    """Comparison rows of one report."""

    def __init__(self):
        self.rows, self.errors = [], []

    def add(self, what, rep, ref, limit, loc=None, floored=False):
        """Adds a row: |report - bench2| <= limit. LOC (line, column): where the report holds it;
        FLOORED: the limit is a floor, not the tolerance."""
        self.rows.append((what, rep, ref, limit, abs(rep - ref) <= limit, loc, floored))

    def rel(self, what, rep, ref, tol, floor=0.0, loc=None):
        """Adds a row with a relative limit TOL of REF (at least FLOOR)."""
        self.add(what, rep, ref, max(tol * abs(ref), floor), loc, floor > tol * abs(ref))

    def log(self, what, rep, ref, lim, loc=None):
        """Adds a row: |ln(REP / REF)| <= LIM (kept as ln values: report, bench2, limit)."""
        lr = math.log(rep) if rep > 0 else -1e9
        self.add(what + " (ln)", lr, math.log(ref), lim, loc)

    def failed(self):
        """Returns the failing rows."""
        return [r for r in self.rows if not r[4]]


def row_cells(lines, n):
    """Returns (header names, cells) of table row N of LINES."""
    cells = [c.strip() for c in lines[n].strip().strip("|").split("|")]
    for k in range(n, -1, -1):
        if lines[k].startswith("|") and (k == 0 or not lines[k - 1].startswith("|")):
            return [c.strip() for c in lines[k].strip().strip("|").split("|")], cells
    raise ValueError(f"line {n} is not in a table")


def edit(text, loc, value):
    """Returns report TEXT with the table cell at LOC (line, column name) set to VALUE (LOC
    (line, 'measured', 'N'|'P'): that device's percentage in the corner naming), and the row's
    derived columns (est, mean, per stage) recomputed from it as the report's writer would."""
    lines = text.split("\n")
    n, col = loc[:2]
    head, cells = row_cells(lines, n)
    i = head.index(col)
    if len(loc) == 3:
        cells[i] = re.sub(rf"{loc[2]} [-+]?\d+(\.\d+)? %", f"{loc[2]} {float(value):+.3f} %", cells[i])
    else:
        cells[i] = value
    get = lambda c: float(cells[head.index(c)])
    put = lambda c, x, d: cells.__setitem__(head.index(c), f"{x:.{d}f}")
    for est, src in (("est HL", "tpHL 10"), ("est LH", "tpLH 10")):
        if est in head and est != col:
            put(est, math.hypot(get(src), 50), 1)
    for slew in ("10", "100"):
        if f"mean {slew}" in head and f"mean {slew}" != col:
            put(f"mean {slew}", (get(f"rise {slew}") + get(f"fall {slew}")) / 2, 2)
    if "per stage" in head and col != "per stage":
        put("per stage", get("period") / 10, 1)
    lines[n] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines)


def num(s):
    """Returns the float of a table cell ('1800', '-93', '24.0')."""
    return float(s)


def idsat_text(res, corner):
    """Returns the corner naming of bench2's measured saturation currents: (n %, p %)."""
    n = 100 * (res["idsat"][corner]["n"] / res["idsat"]["tt"]["n"] - 1)
    p = 100 * (res["idsat"][corner]["p"] / res["idsat"]["tt"]["p"] - 1)
    return n, p


def check_cell_report(cell, rep, sims, rows):
    """Adds every figure of CELL's report against SIMS {name: bench2 results}."""
    need = {
        "Delays": "input edge 10 ps and 100 ps",
        "Energy": "100 to 2000 ps and 2000 to 4900 ps",
        "Enable": "Z pulled by 100 kOhm to the opposite rail, one copy as load, 10 ps enable edge",
        "Ring": "5 stages, period over 3 cycles",
        "Mismatch": "kit tt_mm",
        "Corners": "saturation current of a 1/0.15 um nfet and pfet",
    }
    for prefix, text in need.items():
        h, r = section(rep, prefix)
        if r and text not in h:
            rows.errors.append(f"{cell}: table '{prefix}' no longer states '{text}' (bench2 simulates that)")
    for r in section(rep, "VTC")[1]:
        s = sims[who(r["cell"], cell)]["vtc"]["tt"][r["netlist"]][r["path"]]
        tag = f"{cell} VTC {r['path']} {r['cell']} {r['netlist']}"
        for col in ("VM", "VIL", "VIH", "VOL", "VOH", "MR0", "MR1"):
            rows.add(f"{tag} {col}", num(r[col]), s[col.lower()], TOL_MV, loc=(r["_line"], col))
    for r in section(rep, "Corners")[1]:
        sim = sims[who(r["cell"], cell)]
        c = r["corner"]
        tag = f"{cell} corner {c} {r['path']} {r['cell']}"
        for k in b2lab.KINDS:
            s, s0 = sim["vtc"][c][k][r["path"]], sim["vtc"]["tt"][k][r["path"]]
            rows.add(f"{tag} VM {k}", num(r[f"VM {k}"]), s["vm"], TOL_MV, loc=(r["_line"], f"VM {k}"))
            rows.add(f"{tag} shift {k}", num(r[f"shift {k}"]), s["vm"] - s0["vm"], TOL_MV,
                     loc=(r["_line"], f"shift {k}"))
            rows.add(f"{tag} MR0 {k}", num(r[f"MR0 {k}"]), s["mr0"], TOL_MV, loc=(r["_line"], f"MR0 {k}"))
            rows.add(f"{tag} MR1 {k}", num(r[f"MR1 {k}"]), s["mr1"], TOL_MV, loc=(r["_line"], f"MR1 {k}"))
        m = re.match(r"N ([-+]?\d+(?:\.\d+)?) %, P ([-+]?\d+(?:\.\d+)?) %", r["measured"])
        if c == "tt":
            if r["measured"] != "reference":
                rows.errors.append(f"{tag}: tt is not named 'reference'")
        elif not m:
            rows.errors.append(f"{tag}: measured column {r['measured']!r} not 'N x %, P y %'")
        else:
            n, p = idsat_text(sim, c)
            rows.add(f"{tag} measured N %", float(m.group(1)), n, TOL_PCT_POINTS, loc=(r["_line"], "measured", "N"))
            rows.add(f"{tag} measured P %", float(m.group(2)), p, TOL_PCT_POINTS, loc=(r["_line"], "measured", "P"))
    loads = {"1 copy": "1", "FO4": "4"}
    for r in section(rep, "Delays")[1]:
        s = sims[who(r["cell"], cell)]["delay"][r["netlist"]][r["path"]][loads[r["load"]]]
        tag = f"{cell} delay {r['path']} {r['cell']} {r['netlist']} {r['load']}"
        for col, key, slew in (("tpHL 10", "tphl", "10"), ("tpLH 10", "tplh", "10"),
                               ("tpHL 100", "tphl", "100"), ("tpLH 100", "tplh", "100")):
            rows.rel(f"{tag} {col}", num(r[col]), s[slew][key], TOL_TP, TOL_PS, loc=(r["_line"], col))
        for col, src in (("est HL", "tpHL 10"), ("est LH", "tpLH 10")):
            rows.add(f"{tag} {col} = sqrt({src}^2 + 50^2)", num(r[col]), math.hypot(num(r[src]), 50), ROUND,
                     loc=(r["_line"], col))
    for r in section(rep, "Energy")[1]:
        s = sims[who(r["cell"], cell)]["delay"][r["netlist"]][r["path"]][loads[r["load"]]]
        tag = f"{cell} energy {r['path']} {r['cell']} {r['netlist']} {r['load']}"
        for slew in ("10", "100"):
            floor = TOL_ENERGY * max(abs(s[slew]["rise"]), abs(s[slew]["fall"]))
            rows.rel(f"{tag} rise {slew}", num(r[f"rise {slew}"]), s[slew]["rise"], TOL_ENERGY, floor,
                     loc=(r["_line"], f"rise {slew}"))
            rows.rel(f"{tag} fall {slew}", num(r[f"fall {slew}"]), s[slew]["fall"], TOL_ENERGY, floor,
                     loc=(r["_line"], f"fall {slew}"))
            rows.add(f"{tag} mean {slew} = (rise + fall)/2", num(r[f"mean {slew}"]),
                     (num(r[f"rise {slew}"]) + num(r[f"fall {slew}"])) / 2, ROUND / 10)
    lim_sigma, k_mean = mc_limits(b2lab.MC_COPIES)
    for r in section(rep, "Mismatch")[1]:
        mc = sims[who(r["cell"], cell)]["mc"][r["netlist"]][r["path"]]
        tag = f"{cell} mismatch {r['path']} {r['cell']} {r['netlist']}"
        mean, sd = stats(mc["vm"])
        rows.add(f"{tag} mean VM", num(r["mean VM"]), mean, k_mean * sd + 2.0, loc=(r["_line"], "mean VM"))
        rows.log(f"{tag} sigma VM", num(r["sigma VM"]), sd, lim_sigma, loc=(r["_line"], "sigma VM"))
        for col, key in (("worst MR0", "mr0"), ("worst MR1", "mr1")):
            m, s = stats(mc[key])
            lo, hi = m - 6 * s, m - 0.5 * s
            rows.add(f"{tag} {col} (bench2 {m:.0f} - [0.5, 6] x {s:.1f})", num(r[col]), (lo + hi) / 2, (hi - lo) / 2,
                     loc=(r["_line"], col))
    for r in section(rep, "Enable")[1]:
        s = sims[who(r["cell"], cell)]["enable"][r["netlist"]]
        tag = f"{cell} enable {r['cell']} {r['netlist']}"
        for col in ("tpZH", "tpZL", "tpHZ", "tpLZ"):
            rows.rel(f"{tag} {col}", num(r[col]), s[col.lower()], TOL_EN, TOL_PS, loc=(r["_line"], col))
    for r in section(rep, "Ring")[1]:
        s = sims[who(r["cell"], cell)]["ring"][r["netlist"]]
        tag = f"{cell} ring {r['cell']} {r['path']} {r['netlist']}"
        rows.rel(f"{tag} period", num(r["period"]), s, TOL_RING, loc=(r["_line"], "period"))
        rows.add(f"{tag} per stage = period/10", num(r["per stage"]), num(r["period"]) / 10, ROUND,
                 loc=(r["_line"], "per stage"))
    for r in section(rep, "Tie")[1]:
        s = sims[cell]["tie"][r["corner"]]
        for p in ("HI", "LO"):
            rows.add(f"{cell} tie {p} {r['corner']} {r['netlist']}", num(r[p]), s[f"{p} {r['netlist']}"], TOL_MV,
                     loc=(r["_line"], p))


def stats(xs):
    """Returns (mean, sample standard deviation)."""
    m = sum(xs) / len(xs)
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))
