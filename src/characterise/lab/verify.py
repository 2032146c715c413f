"""Checks of the committed reports: written by the current code on the current netlists, not
edited since, and equal to what a reduced re-run measures."""
import math
import os

import report
from cells import HD_RING, hd_counterpart, hd_needs
from netlist import CharError, inputs_hash, load, root

SIGMA_RATIO_MAX = 2.0   # reduced-run sigma(VM) within this factor of the report's
MEAN_SIGMAS = 4.0       # reduced-run mean VM within this many standard errors of the report's


def report_path(cell, reports_dir=None):
    """Returns the path of a cell's report."""
    return os.path.join(reports_dir or os.path.join(root(), "reports"), f"{cell}.md")


def fresh(cell, path=None, netlists=None):
    """Returns None if the report of CELL records the current inputs hash and its body is
    intact, else a one-line cause. netlists: optional {kind: path} to hash instead (damages)."""
    path = path or report_path(cell)
    rel = os.path.relpath(path, root())
    if not os.path.isfile(path):
        return f"{cell}: no report {rel}"
    for c in [cell] + hd_needs(cell):
        for k in ("pex", "nopex"):
            try:
                load(c, k, (netlists or {}).get(k) if c == cell else None)
            except CharError as e:
                return str(e)
    text, foot = report.read(path)
    if "body" not in foot or "inputs" not in foot:
        return f"{cell}: {rel} has no vetrama-char footer (not generated)"
    if report.sha(text) != foot["body"]:
        return f"{cell}: {rel} was edited after it was generated (body hash {report.sha(text)}, recorded {foot['body']})"
    now = inputs_hash([cell] + hd_needs(cell), netlists, cell)
    if now != foot["inputs"]:
        return (f"{cell}: {rel} is stale: written for inputs {foot['inputs']}, the current netlists "
                f"and bench sources hash to {now} (run make and commit the report)")
    return None


def _decimals(s):
    """Returns the number of decimals of a printed number."""
    return len(s.split(".")[1]) if "." in s else 0


def _num(s):
    """Returns the float of a table cell, or None."""
    try:
        return float(s)
    except ValueError:
        return None


def compare(tables, path):
    """Returns the differences (list of lines) between rendered TABLES (reduced run) and the
    committed report at PATH: numbers must agree to the last printed digit (one unit, for
    rounding), text exactly; Monte Carlo rows statistically (fewer samples)."""
    text, _ = report.read(path)
    got = report.parse_tables(text)
    diffs = []
    for t in tables:
        mc = t.title.startswith("Mismatch")
        title = next((x for x in got if x.split(" (")[0] == t.title.split(" (")[0]), None) \
            if mc else (t.title if t.title in got else None)
        if title is None:
            diffs.append(f"table '{t.title[:40]}' missing")
            continue
        if got[title]["cols"] != t.cols:
            diffs.append(f"table '{t.title[:40]}': columns differ")
            continue
        index = {tuple(r[:t.nkey]): r for r in got[title]["rows"]}
        for row in t.rows:
            key = tuple(row[:t.nkey])
            old = index.get(key)
            if old is None:
                diffs.append(f"{' '.join(key)}: row missing")
                continue
            if mc:
                diffs += _compare_mc(key, row, old, t.cols)
                continue
            for col, a, b in zip(t.cols[t.nkey:], row[t.nkey:], old[t.nkey:]):
                x, y = _num(a), _num(b)
                if x is None or y is None:
                    if a != b:
                        diffs.append(f"{' '.join(key)} {col}: {a} now, {b} in the report")
                elif abs(x - y) > 1.0001 * 10 ** -_decimals(b):
                    diffs.append(f"{' '.join(key)} {col}: {a} now, {b} in the report")
    return diffs


def _compare_mc(key, row, old, cols):
    """Returns differences of a Monte Carlo row: sigma within SIGMA_RATIO_MAX, mean within
    MEAN_SIGMAS standard errors (n of the reduced run)."""
    c = {n: i for i, n in enumerate(cols)}
    s_new, s_old = float(row[c["sigma VM"]]), float(old[c["sigma VM"]])
    m_new, m_old = float(row[c["mean VM"]]), float(old[c["mean VM"]])
    from run import MODES
    n = MODES["reduced"][1]
    out = []
    if s_new <= 0 or not (1 / SIGMA_RATIO_MAX < s_new / s_old < SIGMA_RATIO_MAX):
        out.append(f"{' '.join(key)}: sigma VM {s_new} mV now, {s_old} mV in the report")
    if abs(m_new - m_old) > MEAN_SIGMAS * s_old / math.sqrt(n) + 1:
        out.append(f"{' '.join(key)}: mean VM {m_new} mV now, {m_old} mV in the report")
    return out


def done_path(cell):
    """Returns the file the reduced run of CELL ends with: 'ok' or its named error."""
    from run import base_dir
    return os.path.join(base_dir("reduced"), cell, "done")


def reduced_status(cell):
    """Returns None if the reduced run of CELL succeeded, else a one-line cause."""
    p = done_path(cell)
    if not os.path.isfile(p):
        return f"{cell}: the reduced run did not run ({os.path.relpath(p, root())} missing)"
    line = open(p).read().strip()
    return None if line == "ok" else line


def reduced_diffs(cell, path=None):
    """Returns (differences, rows compared, reduced results of CELL) of the reduced run's
    tables of CELL and its hd cells (build/test/char) against the report at PATH (default the
    committed one); the reduced runs must have completed."""
    from run import load_results
    res = {c: load_results(c, "reduced") for c in [cell] + hd_needs(cell)}
    hd = hd_counterpart(cell)
    r = res[cell]
    tabs = report.tables(r, res.get(hd) if hd else None, res.get(HD_RING), r["corners"])
    return compare(tabs, path or report_path(cell)), sum(len(t.rows) for t in tabs), r
