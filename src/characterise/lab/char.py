#!/usr/bin/env python3
"""The inverter-lab characterisation of the library (issue 5).

  char.py reports [--all]   regenerate every stale report (all with --all), then the summary;
                            with VETRAMA_CHAR_CHECK_ONLY=1 (make test) only name the stale ones
  char.py reduced [CELL..]  the reduced run of make test (tt and ss, 30 Monte Carlo samples)
                            into build/test/char; one verdict per cell in verdicts/<cell>.txt
  char.py verdict CELL      prints the verdict of CELL; exit 0 = PASS
  char.py summary-check     checks reports/summary.md is current and intact
  char.py damage KIND       a damaged copy the checks must catch (edited, stale, noswitch,
                            missing); exit 0 = caught

Jobs (one ngspice process each, CHAR_JOBS at a time, default: the number of cores): per cell
mc.sp, tran.sp and ring.sp; per further corner one library-wide deck."""
import concurrent.futures
import glob
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import damage     # noqa: E402
import report     # noqa: E402
import run        # noqa: E402
import summary    # noqa: E402
import verify     # noqa: E402
from cells import HD_CELLS, HD_RING, hd_counterpart, hd_needs   # noqa: E402
from netlist import CharError, inputs_hash, root   # noqa: E402


def logic_cells():
    """Returns the logic cells of the library (every cells/vetrama__*.sch)."""
    return sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(root(), "cells", "vetrama__*.sch")))


def jobs_n():
    """Returns how many ngspice processes run at once (CHAR_JOBS, else the cores)."""
    return int(os.environ.get("CHAR_JOBS") or len(os.sched_getaffinity(0)))


def summary_inputs(cells):
    """Returns the hash the summary records: the cell list and each report's body hash."""
    parts = []
    for c in cells:
        p = verify.report_path(c)
        parts.append(c + ":" + (report.read(p)[1].get("body", "?") if os.path.isfile(p) else "none"))
    return report.sha(" ".join(parts))


def prepare(cells, mode, errors):
    """Returns {cell: CellRun} of every cell that could be prepared; records CharErrors."""
    runs = {}
    for c in cells:
        try:
            runs[c] = run.CellRun(c, mode)
        except CharError as e:
            errors[c] = str(e)
    return runs


def execute(runs, simulate, mode):
    """Runs the jobs of the cells in SIMULATE and the library-wide corners over every prepared
    cell; returns ({cell: results}, {cell: error}, corner nodes, wall s)."""
    t0 = time.time()
    corners = run.MODES[mode][0]
    cdir = os.path.join(run.base_dir(mode), "corners")
    order = list(runs.values())   # fixed composition: every prepared cell, sorted by name
    nodes = {}
    for c in corners:
        nodes = run.prepare_corner(order, c, cdir)
    jobs = [(cdir, f"{c}.sp") for c in corners]
    # the longest first: Monte Carlo of the cells with most paths
    cellruns = sorted((runs[c] for c in simulate if c in runs), key=lambda r: -len(r.fn.paths))
    jobs += [j for r in cellruns for j in r.jobs()]
    print(f"char: {len(jobs)} ngspice jobs for {len(cellruns)} cells ({mode}), {jobs_n()} at a time",
          flush=True)
    with concurrent.futures.ThreadPoolExecutor(jobs_n()) as pool:
        for (d, s), (rc, _) in zip(jobs, pool.map(lambda j: run.ngspice(*j), jobs)):
            if rc != 0:
                print(f"char: {os.path.basename(d)}/{s} exited {rc}", flush=True)
    results, errors = {}, {}
    for r in cellruns:
        try:
            results[r.cell] = run.collect(r, cdir, nodes)
        except CharError as e:
            errors[r.cell] = str(e)
    return results, errors, time.time() - t0


def cmd_reports(force):
    """Regenerates stale reports and the summary; returns the exit code."""
    cells = logic_cells()
    stale = {c: verify.fresh(c) for c in cells}
    stale = {c: why for c, why in stale.items() if why or force}
    if os.environ.get("VETRAMA_CHAR_CHECK_ONLY"):
        for c, why in stale.items():
            print(f"vetrama: {why} (not regenerated under make test)")
        return 0
    errors = {}
    if stale:
        need = sorted(set(stale) | {h for c in stale for h in hd_needs(c)})
        runs = prepare(cells + HD_CELLS, "full", errors)
        results, errs, wall = execute(runs, need, "full")
        errors.update(errs)
        info = {"run": int(time.time() - wall), "wall_s": f"{wall:.0f}", "cells": len(need),
                "jobs": jobs_n(), "cores": os.cpu_count(), "mode": "full"}
        for c in sorted(stale):
            miss = [x for x in [c] + hd_needs(c) if x not in results]
            if miss:
                errors.setdefault(c, errors.get(miss[0], f"{c}: {miss[0]} has no results"))
                continue
            hd = hd_counterpart(c)
            report.write(verify.report_path(c), results[c], results.get(hd) if hd else None,
                         results.get(HD_RING), inputs_hash([c] + hd_needs(c)), info)
            print(f"char: wrote reports/{c}.md", flush=True)
    write_summary(cells)
    for c, e in sorted(errors.items()):
        print(f"vetrama: {e}", file=sys.stderr)
    return 1 if errors else 0


def write_summary(cells):
    """Rewrites reports/summary.md if its inputs (the reports) changed."""
    path = os.path.join(root(), "reports", "summary.md")
    inputs = summary_inputs(cells)
    if os.path.isfile(path) and report.read(path)[1].get("inputs") == inputs:
        return
    summary.write(path, cells, inputs)
    print("char: wrote reports/summary.md", flush=True)


def cmd_summary_check():
    """Checks the summary records the current reports and is intact; prints one line."""
    cells = logic_cells()
    path = os.path.join(root(), "reports", "summary.md")
    if not os.path.isfile(path):
        print("reports/summary.md missing")
        return 1
    text, foot = report.read(path)
    if foot.get("body") != report.sha(text):
        print("reports/summary.md was edited after it was generated")
        return 1
    if foot.get("inputs") != summary_inputs(cells):
        print("reports/summary.md is stale: the cell reports changed since it was written")
        return 1
    if summary.body(cells) != text:
        print("reports/summary.md differs from the one the current code writes")
        return 1
    print(f"reports/summary.md current: {len(cells)} cells")
    return 0


def verdict_dir():
    """Returns the folder of the reduced run's verdicts."""
    return os.path.join(run.base_dir("reduced"), "verdicts")


def cmd_reduced(only):
    """The reduced run: every cell (or ONLY) at tt and ss with fewer samples, compared with the
    reports."""
    t0 = time.time()
    cells = only or logic_cells()
    errors = {}
    runs = prepare(cells + (HD_CELLS if not only else sorted({h for c in only for h in hd_needs(c)})),
                   "reduced", errors)
    results, errs, wall = execute(runs, list(runs), "reduced")
    errors.update(errs)
    os.makedirs(verdict_dir(), exist_ok=True)
    for c in cells:
        status, detail = "PASS", ""
        why = verify.fresh(c)
        miss = [x for x in [c] + hd_needs(c) if x not in results]
        if c in errors:
            status, detail = "FAIL", errors[c]
        elif miss:
            status, detail = "FAIL", errors.get(miss[0], f"{miss[0]}: no results")
        elif why:
            status, detail = "FAIL", why
        else:
            hd = hd_counterpart(c)
            r = results[c]
            tabs = report.tables(r, results.get(hd) if hd else None, results.get(HD_RING), r["corners"])
            diffs = verify.compare(tabs, verify.report_path(c))
            n = sum(len(t.rows) for t in tabs)
            if diffs:
                status, detail = "FAIL", f"{c}: {len(diffs)} figures differ from reports/{c}.md: " + "; ".join(diffs[:3])
            else:
                detail = (f"{c}: report current; reduced run (tt, ss, {run.MODES['reduced'][1]} MC) "
                          f"equals reports/{c}.md in {n} rows")
        with open(os.path.join(verdict_dir(), f"{c}.txt"), "w") as f:
            f.write(f"{status} {detail}\n")
    with open(os.path.join(verdict_dir(), "_run.txt"), "w") as f:
        f.write(f"PASS reduced characterisation of {len(results)} cells ({len(runs)} prepared) "
                f"in {time.time() - t0:.0f} s wall, {jobs_n()} ngspice processes at a time\n")
    return 0


def cmd_verdict(cell):
    """Prints the verdict of CELL from the reduced run; returns 0 on PASS."""
    p = os.path.join(verdict_dir(), f"{cell}.txt")
    if not os.path.isfile(p):
        print(f"{cell}: no verdict from the reduced run ({os.path.relpath(p, root())})")
        return 1
    line = open(p).read().strip()
    print(line.split(" ", 1)[1] if " " in line else line)
    return 0 if line.startswith("PASS") else 1


def main(argv):
    """Dispatches the command line; returns the exit code."""
    if not argv:
        print(__doc__)
        return 2
    if argv[0] == "reports":
        return cmd_reports("--all" in argv)
    if argv[0] == "reduced":
        return cmd_reduced(argv[1:])
    if argv[0] == "verdict" and len(argv) == 2:
        return cmd_verdict(argv[1])
    if argv[0] == "summary-check":
        return cmd_summary_check()
    if argv[0] == "damage" and len(argv) == 2 and argv[1] in damage.KINDS:
        caught, detail = damage.KINDS[argv[1]]()
        print(detail)
        return 0 if caught else 1
    print(__doc__)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CharError as e:
        print(f"vetrama: {e}", file=sys.stderr)
        sys.exit(1)
