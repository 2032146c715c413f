#!/usr/bin/env python3
"""The list of figures vetrama is judged by (spec/targets.tsv), read against the generated reports.

    targets.py list  [--root DIR] [SPEC]   prints the rows not yet met: name, target, measured
    targets.py gate  [--root DIR] [SPEC]   exits 1 with one line naming the rows not yet met
    targets.py table [--root DIR] [SPEC]   prints every row: name, sense, target, measured (exact,
                                           as Python reads it back), verdict, context (tab-separated)
    targets.py check [--root DIR] [SPEC]   exits 1 with one line naming the first malformed row

SPEC defaults to spec/targets.tsv; reports are read relative to DIR (default: the repository).
Each spec row is: name, sense (<=, <, >=, >), target, unit, report, measure (a measure name and
its arguments). A figure the report does not give counts as not met ("not measured: why").
Standard library only."""
import os
import re
import signal
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SENSES = {"<=": lambda v, t: v <= t, "<": lambda v, t: v < t,
          ">=": lambda v, t: v >= t, ">": lambda v, t: v > t}


class NotMeasured(Exception):
    """A figure its report does not give (the message says why)."""


class SpecError(Exception):
    """A malformed spec row (the message names it)."""


def md_tables(text):
    """Returns the markdown tables of TEXT: a list of (header cells, [row cells...])."""
    tables, block = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            block.append([c.strip() for c in line.strip().strip("|").split("|")])
            continue
        if len(block) >= 2:
            rows = [r for r in block[1:] if not all(re.fullmatch(r":?-+:?", c) for c in r)]
            tables.append((block[0], rows))
        block = []
    return tables


def md_table_with(text, column, report):
    """Returns (header, rows) of the first table of TEXT with COLUMN in its header."""
    for head, rows in md_tables(text):
        if column in head:
            return head, rows
    raise NotMeasured(f"{report} has no table with a '{column}' column")


def number(cell, what):
    """Returns the float at the start of a table CELL, or raises NotMeasured naming WHAT."""
    m = re.match(r"\s*(-?[0-9]+(?:\.[0-9]*)?)", cell or "")
    if not m:
        raise NotMeasured(f"{what} not given ('{cell}')")
    return float(m[1])


def area_row(text, report, cell):
    """Returns {column: value} of CELL's row in reports/area.md."""
    head, rows = md_table_with(text, "hd sites", report)
    for r in rows:
        if r and r[0] == cell:
            return dict(zip(head, r))
    raise NotMeasured(f"{cell} not in {report}")


def summary_rows(text, report, cell):
    """Returns ({column: value} of CELL's row, {column: value} of the hd row below it) in
    reports/summary.md; the hd row is {} if the report gives none."""
    head, rows = md_table_with(text, "tp FO4", report)
    for i, r in enumerate(rows):
        if r and r[0] == cell:
            hd = rows[i + 1] if i + 1 < len(rows) and rows[i + 1][0].startswith("&nbsp;") else []
            return dict(zip(head, r)), dict(zip(head, hd))
    raise NotMeasured(f"{cell} not in {report}")


def ratio_vs_hd(text, report, cell, column):
    """Returns (ours / hd, context) of COLUMN for CELL in reports/summary.md."""
    ours, hd = summary_rows(text, report, cell)
    if column not in ours:
        raise NotMeasured(f"{report} has no '{column}' column")
    if not hd:
        raise NotMeasured(f"{report} has no hd cell beside {cell}")
    a, b = number(ours[column], f"{cell} {column}"), number(hd[column], f"hd {column}")
    if b <= 0:
        raise NotMeasured(f"hd {column} of {cell} is {b}")
    return a / b, f"{a:g} against hd {b:g}"


def m_width_vs_hd(text, report, cell):
    """Width in sites over the hd cell's (reports/area.md)."""
    r = area_row(text, report, cell)
    s, h = number(r.get("sites"), f"{cell} sites"), number(r.get("hd sites"), f"{cell} hd sites")
    return s / h, f"{s:g} sites, hd {h:g}"


def m_sites(text, report, cell):
    """Width in sites (reports/area.md)."""
    r = area_row(text, report, cell)
    s = number(r.get("sites"), f"{cell} sites")
    return s, f"{s:g} sites"


def m_synth_cpu_s(text, report, cell):
    """CPU seconds of bin/vetrama on the cell (reports/area.md, from the benchmark reports/synth-cpu.md)."""
    r = area_row(text, report, cell)
    col = "synthesis CPU s"
    if col not in r:
        raise NotMeasured(f"{report} has no '{col}' column")
    s = number(r[col], f"{cell} synthesis CPU s")
    return s, f"{s:g} s"


def m_core_vs_hd(text, report):
    """vblock's core area over hd's (reports/block.md)."""
    head, rows = md_table_with(text, "ratio", report)
    for r in rows:
        if r and r[0].startswith("core area"):
            d = dict(zip(head, r))
            a, b = number(d.get("vetrama"), "vetrama core area"), number(d.get("sky130hd"), "hd core area")
            return a / b, f"{a:g} um2 against hd {b:g}"
    raise NotMeasured(f"{report} gives no core area")


def m_fo4_vs_hd(text, report, cell):
    """FO4 delay (tpHL + tpLH)/2 over the hd cell's (reports/summary.md)."""
    return ratio_vs_hd(text, report, cell, "tp FO4")


def m_energy_vs_hd(text, report, cell):
    """Energy per output transition over the hd cell's (reports/summary.md)."""
    return ratio_vs_hd(text, report, cell, "energy")


def m_sigma_vm_mv(text, report, cell):
    """sigma(VM) from the mismatch Monte Carlo, mV (reports/summary.md)."""
    v = number(summary_rows(text, report, cell)[0].get("sigma VM"), f"{cell} sigma VM")
    return v, f"{v:g} mV"


def m_vm_range_mv(text, report, cell):
    """Spread of VM over the five corners, mV (reports/summary.md 'lo to hi')."""
    cell_text = summary_rows(text, report, cell)[0].get("VM range", "")
    m = re.fullmatch(r"\s*(-?[0-9.]+)\s+to\s+(-?[0-9.]+)\s*", cell_text)
    if not m:
        raise NotMeasured(f"{cell} VM range not given ('{cell_text}')")
    lo, hi = float(m[1]), float(m[2])
    return hi - lo, f"{lo:g} to {hi:g} mV"


def m_min_nm_mv(text, report, cell):
    """Smallest MR0 or MR1 over every path and corner, mV (reports/summary.md)."""
    v = number(summary_rows(text, report, cell)[0].get("min NM"), f"{cell} min NM")
    return v, f"{v:g} mV"


MEASURES = {name[2:]: f for name, f in globals().items() if name.startswith("m_")}


def read_spec(path):
    """Returns the rows of the spec at PATH as dicts; raises SpecError naming a malformed row."""
    rows, names = [], set()
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise SpecError(f"{path}: {e.strerror}")
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        where = f"{path}:{n}"
        if len(f) != 6:
            raise SpecError(f"{where}: {len(f)} fields, want 6 (name sense target unit report measure)")
        name, sense, target, unit, report, measure = (x.strip() for x in f)
        if name in names:
            raise SpecError(f"{where}: {name} listed twice")
        if sense not in SENSES:
            raise SpecError(f"{where}: {name}: sense '{sense}' is not one of {' '.join(SENSES)}")
        try:
            target = float(target)
        except ValueError:
            raise SpecError(f"{where}: {name}: target '{target}' is not a number")
        words = measure.split()
        if not words or words[0] not in MEASURES:
            raise SpecError(f"{where}: {name}: unknown measure '{measure}'")
        f = MEASURES[words[0]]
        if f.__code__.co_argcount != 2 + len(words) - 1:
            raise SpecError(f"{where}: {name}: measure {words[0]} takes {f.__code__.co_argcount - 2} argument(s)")
        names.add(name)
        rows.append(dict(name=name, sense=sense, target=target, unit=unit, report=report,
                         measure=words[0], args=words[1:]))
    if not rows:
        raise SpecError(f"{path}: no rows")
    return rows


def measure(row, root):
    """Returns (value, context) of ROW from its report under ROOT, or raises NotMeasured."""
    path = os.path.join(root, row["report"])
    try:
        text = open(path).read()
    except OSError:
        raise NotMeasured(f"{row['report']} not found")
    return MEASURES[row["measure"]](text, row["report"], *row["args"])


def evaluate(rows, root):
    """Returns [(row, value or None, context, met)] for every row."""
    out = []
    for r in rows:
        try:
            v, ctx = measure(r, root)
            out.append((r, v, ctx, SENSES[r["sense"]](v, r["target"])))
        except NotMeasured as e:
            out.append((r, None, f"not measured: {e}", False))
    return out


def fmt(v):
    """Returns V with three decimals, trailing zeros dropped."""
    return f"{v:.3f}".rstrip("0").rstrip(".")


def target_text(row):
    """Returns the target of ROW as text: sense, value, unit."""
    return f"{row['sense']} {fmt(row['target'])} {row['unit']}".rstrip()


def main(argv):
    args = argv[1:]
    root = ROOT
    if len(args) >= 3 and args[1] == "--root":
        root = os.path.abspath(args[2])
        args = args[:1] + args[3:]
    if not args or args[0] not in ("list", "gate", "table", "check") or len(args) > 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    spec = args[1] if len(args) == 2 else os.path.join(ROOT, "spec", "targets.tsv")
    try:
        rows = read_spec(spec)
    except SpecError as e:
        print(f"vetrama: targets: {e}", file=sys.stderr)
        return 1
    if args[0] == "check":
        print(f"{len(rows)} rows, {len(set(r['report'] for r in rows))} reports")
        return 0
    res = evaluate(rows, root)
    unmet = [x for x in res if not x[3]]
    if args[0] == "table":
        for r, v, ctx, ok in res:
            print("\t".join([r["name"], r["sense"], repr(r["target"]), "-" if v is None else repr(v),
                             "met" if ok else "not met", ctx]))
        return 0
    if args[0] == "gate":
        if unmet:
            print(f"{len(unmet)} of {len(res)} figures not met: " + ", ".join(r["name"] for r, *_ in unmet))
            return 1
        print(f"all {len(res)} figures met")
        return 0
    print(f"Figures not yet met: {len(unmet)} of {len(res)} (spec/targets.tsv)")
    w = max([len(r["name"]) for r, *_ in unmet] + [4])
    tw = max([len(target_text(r)) for r, *_ in unmet] + [4])
    for r, v, ctx, _ in unmet:
        got = "-" if v is None else fmt(v)
        print(f"  {r['name']:<{w}}  target {target_text(r):<{tw}}  measured {got} ({ctx})")
    return 0


if __name__ == "__main__":
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)   # `targets.py list | head` ends quietly
    sys.exit(main(sys.argv))
