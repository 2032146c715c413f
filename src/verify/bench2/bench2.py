#!/usr/bin/env python3
"""bench2: a second bench, written apart from src/characterise (it shares no module, helper or
deck template with it), for every Liberty entry and every simulated figure of reports/.

Simulations (make jobs; one ngspice process at a time each; JSON out):
  bench2.py lib CELL CORNER LIB OUT.json      the cell's Liberty figures at LIB's corner
  bench2.py lab NAME OUT.json                 the report figures of our cell or kit hd cell NAME
  bench2.py drive OUT.json                    the drive currents of reports/drive.md
Checks (one line each; exit 0 = PASS):
  bench2.py check-lib CELL LIB_TT TT.json LIB_SS SS.json
  bench2.py check-report CELL REPORT.md SIMDIR
  bench2.py check-summary SUMMARY.md SIMDIR
  bench2.py check-drive DRIVE.md DRIVE.json
  bench2.py sta LIB FOLDER                    OpenSTA against ngspice on a chain of cells
  bench2.py models SECTION FOLDER             bench2's fast model load = the kit's full .lib
  bench2.py damage KIND ...                   a damaged copy each check must fail (b2damage)
  bench2.py limits KIND ...                   cases just past and just inside a limit
"""
import json
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import b2damage  # noqa: E402
import b2drive  # noqa: E402
import b2lab  # noqa: E402
import b2libbench  # noqa: E402
import b2libcheck  # noqa: E402
import b2liberty  # noqa: E402
import b2reports  # noqa: E402
import b2spice  # noqa: E402
import b2sta  # noqa: E402

ROOT = b2lab.root()
MM_COPIES = 100
MM_Z = 4.0      # a mismatch section: means and deviations within this many standard errors


def write_json(path, data):
    """Writes DATA to PATH atomically."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        json.dump(data, f, indent=0, sort_keys=True)
    os.replace(path + ".tmp", path)


def read_lib(path):
    """Returns the parsed Liberty file PATH."""
    return b2liberty.parse(open(path).read())


def lib_rows(cell, libs, sims):
    """Returns [Rows] of CELL in each (parsed Liberty, bench2 figures) pair."""
    return [b2libcheck.check_cell(m, lib) for lib, m in zip(libs, sims)]


def lib_line(cell, rowsets):
    """Returns (ok, one line) of a cell's Liberty rows at its corners."""
    bad, errors, n, close = [], [], 0, None
    for rs in rowsets:
        for r in rs.rows:
            n += 1
            if not r[5]:
                bad.append((rs.corner, r))
            elif r[1] != "exact" and r[4] > 0:
                frac = r[6] / r[4]
                if close is None or frac > close[0]:
                    close = (frac, rs.corner, r[0])
        errors += [f"{rs.corner}: {e}" for e in rs.errors]
    corners = "/".join(rs.corner.split("__")[1][:2] for rs in rowsets)
    if bad or errors or not n:
        parts = [f"{c.split('__')[1][:2]} {r[0]}: Liberty {fmtv(r[2])} vs bench2 {fmtv(r[3])}"
                 + (f" (limit {r[4]:.3g})" if r[1] != "exact" else "") for c, r in bad[:3]]
        extra = f", {len(errors)} not checkable" if errors else ""
        return False, f"{cell}: {len(bad)} of {n} figures off at {corners}{extra}: " + "; ".join(parts + errors[:3])
    where = (f"; closest: {close[2]} at {close[1].split('__')[1][:2]}, {100 * close[0]:.0f} % of its limit"
             if close else "")
    return True, f"{cell}: {n} figures at {corners} within their limits{where}"


def fmtv(x):
    """Returns a value or a (low, high) range as short text."""
    if isinstance(x, tuple):
        return f"{x[0]:.5g}..{x[1]:.5g}"
    return f"{x:.5g}" if isinstance(x, float) else str(x)


def sims_of(simdir, names):
    """Returns {name: bench2 lab figures} from SIMDIR/NAME.json."""
    out = {}
    for n in names:
        p = os.path.join(simdir, f"{n}.json")
        if not os.path.isfile(p):
            raise b2spice.BenchError(f"no bench2 simulation {p} (its make job failed)")
        out[n] = json.load(open(p))
    return out


def report_names(cell, rep):
    """Returns the simulated cells a report names (its own and hd cells)."""
    names = set()
    for _, rows in rep.values():
        for r in rows:
            if "cell" in r:
                names.add(b2reports.who(r["cell"], cell))
    return sorted(names) or [cell]


def report_rows(cell, path, simdir):
    """Returns the Rows of one cell report against bench2."""
    rep = b2reports.parse(path)
    rows = b2reports.Rows()
    b2reports.check_cell_report(cell, rep, sims_of(simdir, report_names(cell, rep)), rows)
    return rows


def rows_line(what, rows):
    """Returns (ok, one line) of report Rows."""
    bad = rows.failed()
    if bad or rows.errors or not rows.rows:
        parts = [f"{r[0]}: report {r[1]:.6g} vs bench2 {r[2]:.6g} (limit {r[3]:.3g})" for r in bad[:3]]
        return False, f"{what}: {len(bad)} of {len(rows.rows)} figures off" + \
            (f", {len(rows.errors)} not checkable" if rows.errors else "") + ": " + "; ".join(parts + rows.errors[:3])
    close = max(rows.rows, key=lambda r: abs(r[1] - r[2]) / r[3] if r[3] else 0)
    return True, (f"{what}: {len(rows.rows)} figures within their limits; closest: {close[0]} "
                  f"{close[1]:.6g} vs {close[2]:.6g}, {100 * abs(close[1] - close[2]) / close[3]:.0f} % of its limit")


def summary_rows(path, simdir):
    """Returns Rows of reports/summary.md (every simulated column) against bench2."""
    rep = b2reports.parse(path)
    rows = b2reports.Rows()
    text = open(path).read()
    for need in ("first data path", "FO4 with a 10 ps input edge", "over every path and corner"):
        if need not in text:
            rows.errors.append(f"summary.md no longer states '{need}' (bench2 computes that)")
    table = next(iter(rep.values()))[1]
    reps = b2reports.reports(ROOT)
    for r in table:
        name = r["cell"].replace("&nbsp;", "").strip()
        sim = sims_of(simdir, [name])[name]
        if r["VM"].startswith("tie cell"):
            continue
        plan = b2reports.plan(name, reps)
        first = plan["paths"][0]
        tt = sim["vtc"]["tt"]["pex"][first]
        vms = [sim["vtc"][c]["pex"][first]["vm"] for c in b2lab.CORNERS]
        nm = min(min(sim["vtc"][c]["pex"][p]["mr0"], sim["vtc"][c]["pex"][p]["mr1"])
                 for c in b2lab.CORNERS for p in plan["paths"])
        loc = lambda col: (r["_line"], col)
        rows.add(f"summary {name} VM", float(r["VM"]), tt["vm"], b2reports.TOL_MV, loc("VM"))
        lo, hi = [float(x) for x in r["VM range"].split(" to ")]
        rows.add(f"summary {name} VM range low", lo, min(vms), b2reports.TOL_MV)
        rows.add(f"summary {name} VM range high", hi, max(vms), b2reports.TOL_MV)
        rows.add(f"summary {name} min NM", float(r["min NM"]), nm, b2reports.TOL_MV, loc("min NM"))
        mean, sd = b2reports.stats(sim["mc"]["pex"][first]["vm"])
        rows.log(f"summary {name} sigma VM", float(r["sigma VM"]), sd, b2reports.mc_limits(b2lab.MC_COPIES)[0],
                 loc=loc("sigma VM"))
        d = sim["delay"]["pex"][first]["4"]["10"]
        rows.rel(f"summary {name} tp FO4", float(r["tp FO4"]), (d["tphl"] + d["tplh"]) / 2, b2reports.TOL_TP,
                 b2reports.TOL_PS, loc("tp FO4"))
        rows.rel(f"summary {name} energy", float(r["energy"]), (d["rise"] + d["fall"]) / 2, b2reports.TOL_ENERGY,
                 loc=loc("energy"))
    return rows


def drive_rows(path_root, drive_json):
    """Returns Rows of reports/drive.md against bench2's drive currents."""
    rows = b2reports.Rows()
    b2drive.check(path_root, json.load(open(drive_json))["currents"], rows)
    return rows


def models_check(section, folder):
    """Returns (ok, line): bench2's load of SECTION gives what the kit's full `.lib` gives: the
    on and off currents of nfet, pfet and pfet_hvt at three sizes each, identical to 6 digits;
    a mismatch section (_mm): MM_COPIES draws of each device's on current, whose mean and
    standard deviation agree within 4 standard errors (the full .lib consumes random draws in
    files bench2 leaves out, so the draws differ one by one) and whose deviation is not 0."""
    devs = [("sky130_fd_pr__nfet_01v8", w, l) for w, l in ((0.42, 0.15), (0.52, 0.15), (1.0, 0.15))]
    devs += [("sky130_fd_pr__pfet_01v8", w, l) for w, l in ((0.55, 0.15), (0.79, 0.15), (1.0, 0.15))]
    devs += [("sky130_fd_pr__pfet_01v8_hvt", w, l) for w, l in ((0.42, 0.15), (1.0, 0.15))]
    mm = section.endswith("_mm")
    copies = MM_COPIES if mm else 1
    lines = ["Vdd vdd 0 1.8", "Vz z 0 0"]
    for k, (d, w, l) in enumerate(devs):
        for j in range(copies):
            t = f"{k}_{j}"
            if "nfet" in d:
                lines += [f"X{t} d{t} vdd 0 0 {d} w={w} l={l}", f"Vd{t} d{t} 0 1.8",
                          f"Xo{t} do{t} z 0 0 {d} w={w} l={l}", f"Vo{t} do{t} 0 1.8"]
            else:
                lines += [f"X{t} d{t} z vdd vdd {d} w={w} l={l}", f"Vd{t} d{t} 0 0",
                          f"Xo{t} do{t} vdd vdd vdd {d} w={w} l={l}", f"Vo{t} do{t} 0 0"]
    got = []
    for load in (b2spice.section_lines(section), [b2spice.full_lib_line(section)]):
        deck = ["* bench2 models"] + load + [".temp 25", b2spice.LIMITS] + lines
        ctl = [".control", "op"]
        for k in range(len(devs)):
            for j in range(copies):
                ctl += [f"let c = i(vd{k}_{j})", f"echo B2 on{k}_{j} $&c",
                        f"let c = i(vo{k}_{j})", f"echo B2 off{k}_{j} $&c"]
        deck += ctl + ["echo B2END", ".endc", ".end"]
        log, _ = b2spice.run("\n".join(deck) + "\n", folder, f"models_{len(got)}")
        got.append(b2spice.echoes(log))
    n = 2 * len(devs) * copies
    if len(got[0]) != n or len(got[1]) != n:
        return False, f"section {section}: {len(got[0])} and {len(got[1])} of {n} currents read"
    if not mm:
        diff = [k for k in got[1] if got[0][k] != got[1][k]]
        if diff:
            return False, f"section {section}: bench2's load differs from the full .lib in {len(diff)} currents ({diff[:3]})"
        return True, (f"section {section}: {n} on and off currents of nfet, pfet, pfet_hvt equal with "
                      f"bench2's load ({len(b2spice.section_lines(section))} lines) and the full .lib")
    worst = 0.0
    for k, (d, w, l) in enumerate(devs):
        a, b = ([abs(g[f"on{k}_{j}"]) for j in range(copies)] for g in got)
        (ma, sa), (mb, sb) = b2reports.stats(a), b2reports.stats(b)
        if sa == 0 or sb == 0:
            return False, f"section {section}: {d} {w}/{l} shows no mismatch ({sa:.3g}, {sb:.3g} A)"
        ok, z_mean, z_sd = mm_agree(a, b)
        worst = max(worst, z_mean, z_sd)
        if not ok:
            return False, (f"section {section}: {d} {w}/{l} on current {ma:.4g} +- {sa:.3g} A with bench2's load, "
                           f"{mb:.4g} +- {sb:.3g} A with the full .lib")
    return True, (f"section {section}: {copies} mismatch draws of {len(devs)} devices: means and deviations "
                  f"agree (largest difference {worst:.2f} standard errors, limit {MM_Z:g})")


def mm_agree(a, b):
    """Returns (agree, z of the means, z of the deviations): two equal-sized samples A and B of
    one device's on current (nonzero deviations), their means and standard deviations (ln of
    the ratio) within MM_Z standard errors."""
    n = len(a)
    (ma, sa), (mb, sb) = b2reports.stats(a), b2reports.stats(b)
    z_mean = abs(ma - mb) / math.sqrt(sa ** 2 / n + sb ** 2 / n)
    z_sd = abs(math.log(sa / sb)) / math.sqrt(2 / (2 * (n - 1)))
    return z_mean <= MM_Z and z_sd <= MM_Z, z_mean, z_sd


def main(argv):
    """Command-line entry; returns the exit code."""
    cmd, args = (argv[0], argv[1:]) if argv else ("", [])
    try:
        if cmd == "lib" and len(args) == 4:
            cell, corner, lib, out = args
            folder = os.path.join(os.path.dirname(os.path.abspath(out)), f"{cell}.{corner}.d")
            write_json(out, b2libbench.measure(cell, lib, b2lab.netlist(cell, "pex"), folder))
            return 0
        if cmd == "lab" and len(args) == 2:
            name, out = args
            plan = b2reports.plan(name, b2reports.reports(ROOT))
            folder = os.path.join(os.path.dirname(os.path.abspath(out)), f"{name}.d")
            res = b2lab.measure(name, plan, folder)
            res["plan"] = plan
            write_json(out, res)
            return 0
        if cmd == "drive" and len(args) == 1:
            res, cpu = b2drive.measure(ROOT, os.path.join(os.path.dirname(os.path.abspath(args[0])), "drive.d"))
            write_json(args[0], {"currents": res, "cpu_s": cpu})
            return 0
        if cmd == "check-lib" and len(args) == 5:
            cell, ltt, jtt, lss, jss = args
            ok, line = lib_line(cell, lib_rows(cell, [read_lib(ltt), read_lib(lss)],
                                               [json.load(open(jtt)), json.load(open(jss))]))
        elif cmd == "check-report" and len(args) == 3:
            ok, line = rows_line(f"reports/{args[0]}.md", report_rows(args[0], args[1], args[2]))
        elif cmd == "check-summary" and len(args) == 2:
            ok, line = rows_line("reports/summary.md", summary_rows(args[0], args[1]))
        elif cmd == "check-drive" and len(args) == 2:
            root = os.path.dirname(os.path.dirname(os.path.abspath(args[0])))
            ok, line = rows_line("reports/drive.md", drive_rows(root, args[1]))
        elif cmd == "sta" and len(args) == 2:
            ok, line, _ = b2sta.run(args[0], args[1])
        elif cmd == "models" and len(args) == 2:
            ok, line = models_check(args[0], args[1])
        elif cmd == "damage" and args:
            ok, line = b2damage.damage(args[0], args[1:])
        elif cmd == "limits" and args:
            ok, line = b2damage.limits(args[0], args[1:])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (b2spice.BenchError, OSError, ValueError, KeyError) as e:
        ok, line = False, f"{type(e).__name__}: {e}"
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
