#!/usr/bin/env python3
"""The inverter-lab characterisation of the library (issue 5).

  char.py reports [--all]   regenerate every stale report (all with --all), then the summary;
                            with VETRAMA_CHAR_CHECK_ONLY=1 (make test) only name the stale ones
  char.py write-models MODE the reduced model decks of MODE (full, reduced) under build/
  char.py run-reduced CELL  the reduced run of make test of one cell (tt and ss, 30 Monte Carlo
                            samples) into build/test/char/CELL (ends with its `done` file)
  char.py reduced-check     the reduced run of every logic and hd cell completed (CPU time)
  char.py verdict CELL      CELL's report current and intact and equal to the reduced run's
                            figures; exit 0 = PASS
  char.py summary-check     checks reports/summary.md is current and intact
  char.py models SECTION    the reduced model deck of SECTION (../liberty_models.py, with the
                            hd cells' pfet_01v8_hvt) equals the kit's full section
  char.py damage KIND       a damaged copy the checks must catch (edited, summary, stale,
                            noswitch, missing, models, energy, leak); exit 0 = caught

Jobs (one ngspice process each, CHAR_JOBS at a time, default: the number of cores): per cell
mc.sp (VTCs: tt, Monte Carlo, further corners), tran.sp and ring.sp."""
import concurrent.futures
import glob
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))   # liberty_models

import damage     # noqa: E402
import report     # noqa: E402
import run        # noqa: E402
import summary    # noqa: E402
import verify     # noqa: E402
from cells import HD_CELLS, HD_RING, hd_counterpart, hd_needs   # noqa: E402
from netlist import CharError, inputs_hash, logic_cells, root   # noqa: E402


def jobs_n():
    """Returns how many ngspice processes run at once (CHAR_JOBS, else the cores)."""
    return int(os.environ.get("CHAR_JOBS") or len(os.sched_getaffinity(0)))


def prepare(cells, mode, errors):
    """Writes the reduced model decks; returns {cell: CellRun} of every cell that could be
    prepared; records CharErrors."""
    run.write_models(run.models_dir(mode))
    runs = {}
    for c in cells:
        try:
            runs[c] = run.CellRun(c, mode)
        except CharError as e:
            errors[c] = str(e)
    return runs


def execute(runs, simulate, mode):
    """Runs the ngspice jobs of the cells in SIMULATE (CellRuns in RUNS); returns
    ({cell: results}, {cell: error}, wall s)."""
    t0 = time.time()
    # the longest first: the cells with most paths
    cellruns = sorted((runs[c] for c in simulate if c in runs), key=lambda r: -len(r.fn.paths))
    jobs = [j for r in cellruns for j in r.jobs()]
    print(f"char: {len(jobs)} ngspice jobs for {len(cellruns)} cells ({mode}), {jobs_n()} at a time",
          flush=True)
    with concurrent.futures.ThreadPoolExecutor(jobs_n()) as pool:
        for (d, s), (rc, _) in zip(jobs, pool.map(lambda j: run.ngspice(*j), jobs)):
            if rc != 0:
                print(f"char: {os.path.basename(d)}/{s} exited {rc}", flush=True)
    results, errors = {}, {}
    for r in cellruns:
        try:
            results[r.cell] = run.collect(r)
        except CharError as e:
            errors[r.cell] = str(e)
    return results, errors, time.time() - t0


def cpu_s(runs):
    """Returns the CPU seconds the ngspice jobs of RUNS ({cell: CellRun}) took."""
    total = 0.0
    for r in runs.values():
        for d, script in r.jobs():
            p = os.path.join(d, script + ".cpu")
            if os.path.isfile(p):
                total += float(open(p).read().split()[0])
    return total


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
        load = os.getloadavg()[0]   # other work on the machine when the run started
        runs = prepare(need, "full", errors)
        results, errs, wall = execute(runs, need, "full")
        errors.update(errs)
        info = {"run": int(time.time() - wall), "wall_s": f"{wall:.0f}", "cpu_s": f"{cpu_s(runs):.0f}",
                "load": f"{load:.1f}", "cells": len(results), "jobs": jobs_n(), "cores": os.cpu_count(),
                "mode": "full"}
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
    """Rewrites reports/summary.md unless it is current, intact and what the code writes."""
    path = os.path.join(root(), "reports", "summary.md")
    if summary.problem(cells, path) is None:
        return
    summary.write(path, cells, summary.inputs(cells))
    print("char: wrote reports/summary.md", flush=True)


def cmd_summary_check():
    """Checks reports/summary.md; prints one line; returns 0 if current and intact."""
    cells = logic_cells()
    why = summary.problem(cells, os.path.join(root(), "reports", "summary.md"))
    print(why or f"reports/summary.md current: {len(cells)} cells")
    return 1 if why else 0


def cmd_run_reduced(cell):
    """The reduced run of one cell (tt and ss, fewer Monte Carlo samples; make test runs one per
    logic and hd cell, under make's -j): results.json, then `done` ('ok' or the named error).
    Returns 0 (the verdicts report failures)."""
    os.makedirs(run.base_dir("reduced"), exist_ok=True)
    try:
        r = run.CellRun(cell, "reduced")
        for d, script in r.jobs():
            run.ngspice(d, script)
        run.collect(r)
        status = "ok"
    except CharError as e:
        os.makedirs(os.path.dirname(verify.done_path(cell)), exist_ok=True)
        status = str(e)
    with open(verify.done_path(cell), "w") as f:
        f.write(status + "\n")
    return 0


def verdict(cell):
    """Returns (passed, one line): CELL's report is current and intact, and the reduced run of
    the cell and of its hd cells reproduces its tt and ss figures."""
    why = [x for x in [verify.fresh(cell)] + [verify.reduced_status(c) for c in [cell] + hd_needs(cell)] if x]
    if why:
        return False, "; ".join(why)
    diffs, n, r = verify.reduced_diffs(cell)
    if diffs:
        return False, (f"{cell}: {len(diffs)} figures of the reduced run differ from reports/{cell}.md: "
                       + "; ".join(diffs[:3]))
    return True, (f"{cell}: report current; reduced run ({', '.join(r['corners'])}, {r['mc_n']} MC "
                  f"samples) equals reports/{cell}.md in {n} rows")


def cmd_verdict(cell):
    """Prints the verdict of CELL; returns 0 on PASS."""
    ok, line = verdict(cell)
    print(line)
    return 0 if ok else 1


def cmd_reduced_check():
    """Checks the reduced run of every logic and hd cell completed; prints one line with the
    ngspice CPU time it took. Returns 0 on PASS."""
    cells = logic_cells() + HD_CELLS
    bad = [why for why in (verify.reduced_status(c) for c in cells) if why]
    cpu_s = wall_s = 0.0
    for p in glob.glob(os.path.join(run.base_dir("reduced"), "*", "*.sp.cpu")):
        c, w = open(p).read().split()
        cpu_s, wall_s = cpu_s + float(c), wall_s + float(w)
    if bad:
        print(f"{len(bad)} of {len(cells)} cells failed the reduced run: {bad[0]}")
        return 1
    print(f"reduced run of {len(cells)} cells (ours and hd) complete: ngspice {cpu_s:.0f} CPU s "
          f"(tt, ss, {run.MODES['reduced'][1]} Monte Carlo samples per path)")
    return 0


def main(argv):
    """Dispatches the command line; returns the exit code."""
    if not argv:
        print(__doc__)
        return 2
    if argv[0] == "reports":
        return cmd_reports("--all" in argv)
    if argv[0] == "run-reduced" and len(argv) == 2:
        return cmd_run_reduced(argv[1])
    if argv[0] == "reduced-check":
        return cmd_reduced_check()
    if argv[0] == "write-models" and len(argv) == 2 and argv[1] in run.MODES:
        run.write_models(run.models_dir(argv[1]))
        return 0
    if argv[0] == "verdict" and len(argv) == 2:
        return cmd_verdict(argv[1])
    if argv[0] == "summary-check":
        return cmd_summary_check()
    if argv[0] == "models" and len(argv) == 2 and argv[1] in run.MODEL_SECTIONS:
        d = run.models_dir("reduced")
        if not os.path.isfile(os.path.join(d, f"{argv[1]}.spice")):
            run.write_models(d)
        ok, detail = run.same_models(argv[1], os.path.join(d, f"{argv[1]}.spice"))
        print(detail)
        return 0 if ok else 1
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
