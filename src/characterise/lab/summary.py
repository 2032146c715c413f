"""reports/summary.md: one row per logic cell read back from the cell reports (so a cell whose
report is current needs no re-run), the hd cell on the row below where one was measured, and
the time of the characterisation runs that wrote the reports."""
import os
import time

import report
from cells import hd_counterpart
from netlist import root

NO = "n/a"


def _rows(tables, title_start):
    """Returns (columns, rows) of the first table whose title starts with TITLE_START."""
    for t, v in tables.items():
        if t.startswith(title_start):
            return v["cols"], v["rows"]
    return None, []


def _col(cols, rows, name, where):
    """Returns the floats of column NAME in the rows matching WHERE {column: value}."""
    c = {n: i for i, n in enumerate(cols or [])}
    out = []
    for r in rows:
        if all(r[c[k]] == v for k, v in where.items()):
            try:
                out.append(float(r[c[name]]))
            except ValueError:
                pass
    return out


def figures(tables, who):
    """Returns the summary figures of cell WHO ('vetrama' or 'hd ...') from a report's tables:
    VM at tt, VM range over corners, sigma(VM), min noise margin, tp (all pex, first path;
    noise margin over every path and corner; tp = mean of tpHL and tpLH, FO4, 10 ps edge;
    energy = the mean energy per output transition in the same bench)."""
    cols, rows = _rows(tables, "VTC at tt")
    if not rows:
        return None
    first = rows[0][0]
    f = {"vm": _col(cols, rows, "VM", {"path": first, "cell": who, "netlist": "pex"})}
    ccols, crows = _rows(tables, "Corners")
    vms = _col(ccols, crows, "VM pex", {"path": first, "cell": who})
    f["range"] = (min(vms), max(vms)) if vms else None
    nm = []
    for c in ("MR0 pex", "MR1 pex"):
        nm += _col(ccols, crows, c, {"cell": who})
    f["nm"] = min(nm) if nm else None
    mcols, mrows = _rows(tables, "Mismatch")
    f["sigma"] = _col(mcols, mrows, "sigma VM", {"path": first, "cell": who, "netlist": "pex"})
    dcols, drows = _rows(tables, "Delays")
    w = {"path": first, "cell": who, "netlist": "pex", "load": "FO4"}
    hl, lh = _col(dcols, drows, "tpHL 10", w), _col(dcols, drows, "tpLH 10", w)
    f["tp"] = (hl[0] + lh[0]) / 2 if hl and lh else None
    ecols, erows = _rows(tables, "Energy per output transition")
    e = _col(ecols, erows, "mean 10", w)
    f["energy"] = e[0] if e else None
    if not f["vm"]:
        return None
    return f


def _fmt(f, key, dec=0):
    """Returns a printable figure or n/a."""
    v = f.get(key) if f else None
    if isinstance(v, list):
        v = v[0] if v else None
    return NO if v is None else f"{v:.{dec}f}"


def row(name, sites, area, f):
    """Returns one summary table row."""
    rng = f"{f['range'][0]:.0f} to {f['range'][1]:.0f}" if f and f.get("range") else NO
    return (f"| {name} | {sites if sites else NO} | {area:.2f} | " if area else f"| {name} | {NO} | {NO} | ") + \
        f"{_fmt(f, 'vm')} | {rng} | {_fmt(f, 'sigma', 1)} | {_fmt(f, 'nm')} | {_fmt(f, 'tp', 1)} | " \
        f"{_fmt(f, 'energy', 2)} |"


def timing(footers):
    """Returns the lines on the run time of the characterisation runs that wrote the reports."""
    runs = {}
    for foot in footers:
        if "run" in foot:
            runs.setdefault(foot["run"], foot)
    out = []
    for rid, foot in sorted(runs.items()):
        when = time.strftime("%Y-%m-%d %H:%M", time.gmtime(int(rid)))
        cpu = f" and {foot['cpu_s']} ngspice CPU s" if "cpu_s" in foot else ""
        load = f", load average {foot['load']} from other work when it started" if "load" in foot else ""
        out.append(f"- run of {when} UTC: {foot.get('cells', '?')} cells (ours and hd) characterised "
                   f"in {float(foot.get('wall_s', 'nan')):.0f} s wall{cpu}, {foot.get('jobs', '?')} "
                   f"parallel ngspice processes on {foot.get('cores', '?')} cores{load} "
                   f"({foot.get('mode', 'full')} benches: 5 corners, 200 Monte Carlo samples)")
    return out


def body(cells):
    """Returns the summary text for the logic CELLS."""
    lines = ["# Characterisation summary", "",
             "Generated from the cell reports (reports/<cell>.md; method there). One row per cell, "
             "the kit hd cell of the same function and drive below it where one was measured "
             "(extracted by Magic from the kit GDS in the same run). All figures pex (extracted "
             "with parasitics), first data path, tt unless stated: VM (mV); VM range over the five "
             "corners (mV); sigma(VM) from the mismatch Monte Carlo (mV); min noise margin = the "
             "smallest MR0 or MR1 over every path and corner (mV); tp = (tpHL + tpLH)/2 at FO4 "
             "with a 10 ps input edge (ps); energy = the energy per output transition in that same "
             "bench and run, the mean of the output's rise and fall: 1.8 V x the charge the cell "
             "under test alone draws through VPWR and VPB, the charge of its output and load "
             "capacitance included (fJ; the cell report's energy table); area = width in sites x "
             "0.46 um x row height (2.38 um ours, 2.72 um hd).", "",
             "| cell | sites | area um2 | VM | VM range | sigma VM | min NM | tp FO4 | energy |",
             "|---|---|---|---|---|---|---|---|---|"]
    footers, missing = [], []
    for cell in cells:
        path = os.path.join(root(), "reports", f"{cell}.md")
        sites, a = report.area(cell)
        if not os.path.isfile(path):
            missing.append(cell)
            lines.append(f"| {cell} | {sites or NO} | {f'{a:.2f}' if a else NO} | not characterised: "
                         f"no report (no extracted netlist: the cell did not build) | | | | | |")
            continue
        text, foot = report.read(path)
        footers.append(foot)
        tables = report.parse_tables(text)
        tie = _rows(tables, "Tie outputs")[1]
        if tie:
            hi = [r[2] for r in tie if r[0] == "tt" and r[1] == "pex"]
            lo = [r[3] for r in tie if r[0] == "tt" and r[1] == "pex"]
            lines.append(f"| {cell} | {sites} | {a:.2f} | tie cell: HI {hi[0]} mV, LO {lo[0]} mV | | | | | |")
            continue
        lines.append(row(cell, sites, a, figures(tables, "vetrama")))
        hd = hd_counterpart(cell)
        if hd:
            hs, ha = report.area(hd)
            lines.append(row(f"&nbsp;&nbsp;{hd}", hs, ha, figures(tables, report.short(hd))))
    lines += ["", "## Run time", ""] + timing(footers)
    if missing:
        lines += ["", "Not characterised (no extracted netlist): " + ", ".join(missing) + "."]
    return "\n".join(lines)


def inputs(cells):
    """Returns the hash the summary records: the cell list and each report's footer (its inputs
    hash, which covers the bench and summary sources, its body hash and the run that wrote it)."""
    parts = []
    for c in cells:
        p = os.path.join(root(), "reports", f"{c}.md")
        foot = report.read(p)[1] if os.path.isfile(p) else {}
        parts.append(c + ":" + (" ".join(f"{k}={v}" for k, v in sorted(foot.items())) or "none"))
    return report.sha(" ".join(parts))


def problem(cells, path):
    """Returns None if the summary at PATH records the current reports and is intact and what the
    current code writes, else a one-line cause."""
    rel = os.path.relpath(path, root())
    if not os.path.isfile(path):
        return f"{rel} missing"
    text, foot = report.read(path)
    if foot.get("body") != report.sha(text):
        return f"{rel} was edited after it was generated"
    if foot.get("inputs") != inputs(cells):
        return f"{rel} is stale: the cell reports changed since it was written (run make and commit it)"
    if body(cells) != text:
        return f"{rel} differs from the one the current code writes"
    return None


def write(path, cells, digest):
    """Writes the summary with its footer (DIGEST: inputs(), the hash of the reports it was read
    from)."""
    b = body(cells)
    with open(path, "w") as f:
        f.write(b + f"\n<!-- vetrama-char inputs={digest} body={report.sha(b)} -->\n")
