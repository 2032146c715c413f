"""bench2's proofs that its checks can fail: damaged copies of the Liberty and of the reports
that the checks must reject, naming the figure, and cases just past and just inside every
limit, on each side, built on real figures.

Damages (damage KIND ARGS): a copy is written under the given folder, the check is run on it.
  table-x2 / table-x0.5  LIB JSON CELL OUT   CELL's first cell_rise table scaled x2 / x0.5
  swap                   LIB JSON CELL OUT   CELL's first cell_rise and cell_fall tables swapped
  sense                  LIB JSON CELL OUT   CELL's first timing_sense flipped
  capmin                 LIB JSON CELL PIN OUT  PIN's capacitances replaced by those of its
                                             smallest state (bench2's own figure of that state)
  leak-holder            LIB JSON CELL OUT   each state's leakage with a 1e12 ohm holder to 0 V
                                             on the output (the old bench's error) added
  nonunate               LIB JSON CELL PIN OUT  PIN's split arcs merged into one non_unate arc
                                             holding the slower of them (the old Liberty's S->X)
  vm-swap                SIMDIR OUT          the report whose two paths of our cell differ most
                                             in VM (pex) with those two VMs swapped
Limits (limits KIND ARGS): on the first real figure of the kind whose limit is its relative
(or absolute) part, not a floor, the figure set to bench2's value + s x f x limit for s = +1, -1
and f = 1.1 (must fail, naming it) and f = 0.9 (the whole check must pass): for a 10 % limit,
x1.11 and x0.89 fail, x1.09 and x0.91 pass.
  lib LIB JSON CELL KIND                     KIND a key of b2libcheck.TOL
  report CELL REPORT SIMDIR WORD             WORD in the figure's name (VM, tpHL, rise, tpZH,
                                             period, mean VM, sigma VM, worst MR0, measured)
  drive DRIVE.md DRIVE.json                  the first pull-down current
  sta                                        OpenSTA's arrival against ngspice's (10 %)
  range                                      a transition read as a range (first and last
                                             crossing): past and inside each end
  models-mm                                  a mismatch section's means and deviations
                                             (MM_Z standard errors), fixed-seed samples
"""
import json
import math
import os

import b2libcheck
import b2liberty
import b2reports
import b2sta

FACTORS = ((1, 1.1, False), (-1, 1.1, False), (1, 0.9, True), (-1, 0.9, True))


def cell_group(lib, cell):
    """Returns the cell group CELL of a parsed library."""
    return next(g for g in lib.sub("cell") if g.args[:1] == [cell])


def first_timing(cg):
    """Returns (output pin group, its first timing group)."""
    for p in cg.sub("pin"):
        for t in p.sub("timing"):
            return p, t
    raise ValueError(f"{cg.args[0]}: no timing group")


def verdict(lib, m, what=None):
    """Returns (whole check ok, the row named WHAT or None, the check's first failure text)."""
    rows = b2libcheck.check_cell(m, lib)
    row = next((r for r in rows.rows if r[0] == what), None) if what else None
    bad = rows.failed()
    first = (f"{bad[0][0]}: Liberty {short(bad[0][2])} vs bench2 {short(bad[0][3])}" if bad else
             (rows.errors[0] if rows.errors else ""))
    return not bad and not rows.errors, row, first


def short(x):
    """Returns a figure (or a reading range) as short text."""
    if isinstance(x, tuple):
        return f"{x[0]:.5g}" if x[0] == x[1] else f"{x[0]:.5g}..{x[1]:.5g}"
    return f"{x:.5g}" if isinstance(x, float) else str(x)


def write(lib, path):
    """Writes a parsed library to PATH; returns it re-read (what the check sees)."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    text = b2liberty.dump(lib) + "\n"
    with open(path, "w") as f:
        f.write(text)
    return b2liberty.parse(text)


def lib_damage(kind, args):
    """Returns (ok, line): the damaged copy KIND of a Liberty file is rejected."""
    lib_path, json_path, cell = args[:3]
    out = args[-1]
    m = json.load(open(json_path))
    lib = b2liberty.parse(open(lib_path).read())
    ok0, _, _ = verdict(lib, m)
    if not ok0:
        return False, f"control: the undamaged {lib_path} already fails for {cell}"
    cg = cell_group(lib, cell)
    opin, t = first_timing(cg)
    if kind in ("table-x2", "table-x0.5"):
        b2liberty.scale_table(t.sub("cell_rise")[0], 2.0 if kind == "table-x2" else 0.5)
        what = f"{cell}'s first cell_rise table (related pin {t.attr('related_pin')}) scaled {kind[6:]}"
    elif kind == "swap":
        r, f = t.sub("cell_rise")[0], t.sub("cell_fall")[0]
        r.name, f.name = "cell_fall", "cell_rise"
        what = f"{cell}'s first cell_rise and cell_fall swapped"
    elif kind == "sense":
        s = t.attr("timing_sense")
        new = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}.get(s, "positive_unate")
        b2liberty.set_attr(t, "timing_sense", new)
        what = f"{cell}'s first timing_sense {s} -> {new}"
    elif kind == "capmin":
        pin = args[3]
        runs = [x for x in m["cap"] if x["pin"] == pin]
        low = min(runs, key=lambda x: x["rise_pf"] + x["fall_pf"])
        pg = cg.sub("pin", pin)[0]
        b2liberty.set_attr(pg, "rise_capacitance", f"{low['rise_pf']:.6g}")
        b2liberty.set_attr(pg, "fall_capacitance", f"{low['fall_pf']:.6g}")
        b2liberty.set_attr(pg, "capacitance", f"{(low['rise_pf'] + low['fall_pf']) / 2:.6g}")
        hi = max(0.5 * (x["rise_pf"] + x["fall_pf"]) for x in runs)
        what = (f"{cell} {pin} capacitance {1e3 * (low['rise_pf'] + low['fall_pf']) / 2:.3f} fF, its smallest state "
                f"({b2libcheck.fmt(low['side'])}), for the largest {1e3 * hi:.3f} fF")
    elif kind == "leak-holder":
        vdd = m["vdd"]
        extra = vdd * vdd / 1e12 * 1e9   # nW through 1e12 ohm from VDD
        n = 0
        for g in cg.sub("leakage_power"):
            st = next(d for d in m["dc"] if b2libcheck.when_ok(g.attr("when"), d["in"]))
            if any(v == "1" for v in st["out"].values()):
                b2liberty.set_attr(g, "value", f"{float(g.attr('value')) + extra:.6g}")
                n += 1
        what = f"{cell}: {n} states' leakage + {extra:.5f} nW (a 1e12 ohm holder from the high output)"
    elif kind == "nonunate":
        pin = args[3]
        arcs = [x for x in opin.sub("timing") if x.attr("related_pin") == pin]
        if len(arcs) < 2:
            return False, f"{cell}: {pin} has {len(arcs)} arcs, nothing to merge"
        keep = arcs[0]
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tabs = [a.sub(name)[0] for a in arcs]
            rows = [b2liberty.table(x)[2] for x in tabs]
            worst = [[max(r[i][j] for r in rows) for j in range(len(rows[0][0]))] for i in range(len(rows[0]))]
            b2liberty.set_attr(tabs[0], "values", [", ".join(f"{x:.6g}" for x in r) for r in worst])
        b2liberty.set_attr(keep, "timing_sense", "non_unate")
        keep.attrs = [(n, v) for n, v in keep.attrs if n != "when"]
        opin.groups = [g for g in opin.groups if g not in arcs[1:]]
        what = f"{cell}: {pin}'s {len(arcs)} arcs merged into one non_unate arc of the slower tables"
    else:
        return False, f"unknown damage {kind}"
    ok, _, first = verdict(write(lib, out), m)
    if ok:
        return False, f"not caught: {what} ({out}) passes"
    return True, f"caught: {what} ({out}): {first}"


def vm_swap(simdir, out):
    """Returns (ok, line): a report with two paths' VMs swapped is rejected."""
    root = b2reports.b2lab.root()
    best = None
    for cell, rep in b2reports.reports(root).items():
        rows = [r for r in b2reports.section(rep, "VTC")[1] if r["cell"] == "vetrama" and r["netlist"] == "pex"]
        for a in rows:
            for b in rows:
                d = abs(float(a["VM"]) - float(b["VM"]))
                if best is None or d > best[0]:
                    best = (d, cell, a, b)
    if not best or best[0] == 0:
        return False, "no report has two paths of different VM"
    d, cell, a, b = best
    path = os.path.join(root, "reports", f"{cell}.md")
    text = b2reports.edit(open(path).read(), (a["_line"], "VM"), b["VM"])
    text = b2reports.edit(text, (b["_line"], "VM"), a["VM"])
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    import bench2
    ok0, _ = bench2.rows_line(cell, bench2.report_rows(cell, path, simdir))
    ok, line = bench2.rows_line(cell, bench2.report_rows(cell, out, simdir))
    if not ok0:
        return False, f"control: reports/{cell}.md already fails"
    if ok:
        return False, f"not caught: {cell} VM of {a['path']} ({a['VM']}) and {b['path']} ({b['VM']}) swapped in {out}"
    return True, f"caught: {cell} VM of {a['path']} ({a['VM']} mV) and {b['path']} ({b['VM']} mV) swapped: {line}"


def damage(kind, args):
    """Returns (ok, line) of damage KIND."""
    if kind == "vm-swap":
        return vm_swap(*args)
    return lib_damage(kind, args)


def pick_lib_row(rows, kind, floor=False):
    """Returns the first row of KIND whose limit is its relative part (with FLOOR: its floor)
    and whose bench2 value is a single reading (not a range), with a Liberty location."""
    for r in rows.rows:
        what, k, lib, ref, limit, ok, dist, loc = r
        if isinstance(ref, tuple):
            if ref[0] != ref[1]:
                continue
            ref = ref[0]
        if k != kind or loc is None or not ok:
            continue
        relative = abs(limit - b2libcheck.TOL[kind] * abs(ref)) <= 1e-12 * max(abs(ref), 1e-30)
        if ref != 0 and relative != floor and not (floor and limit <= b2libcheck.TOL[kind] * abs(ref)):
            return (what, k, lib, ref, limit, ok, dist, loc)
    return None


def apply_loc(loc, value):
    """Sets the Liberty figure at LOC to VALUE."""
    if loc[0] == "attr":
        b2liberty.set_attr(loc[1], loc[2], f"{value:.9g}")
    else:
        _, g, x1, x2 = loc
        now = b2liberty.lookup(g, x1, x2)
        b2liberty.scale_entries(g, x1, x2, value / now)


def lib_limits(lib_path, json_path, cell, kind, folder):
    """Returns (ok, line) of the four cases around the limit KIND of CELL's Liberty figures
    (KIND-floor: a figure whose limit is KIND's floor)."""
    m = json.load(open(json_path))
    text = open(lib_path).read()
    floor = kind.endswith("-floor")
    kind = kind[:-6] if floor else kind
    row = pick_lib_row(b2libcheck.check_cell(m, b2liberty.parse(text)), kind, floor)
    if row is None:
        return False, f"{cell}: no {kind} figure limited by its {'floor' if floor else 'relative part'}"
    what, ref, limit = row[0], row[3], row[4]
    got = []
    for s, f, want in FACTORS:
        lib = b2liberty.parse(text)
        r = next(x for x in b2libcheck.check_cell(m, lib).rows if x[0] == what)
        apply_loc(r[7], ref + s * f * limit)
        path = os.path.join(folder, f"{cell}__{kind}_{'+' if s > 0 else '-'}{f}.lib")
        ok, r2, _ = verdict(write(lib, path), m, what)
        good = ok == want and (want or (r2 is not None and not r2[5]))
        got.append((s, f, want, ok, good))
    how = "its floor" if floor else f"{100 * b2libcheck.TOL[kind]:g} %"
    return summarise(f"{cell} {what} (bench2 {ref:.5g}, limit {limit:.3g} = {how})", got)


def summarise(what, got):
    """Returns (ok, line) of four limit cases [(sign, factor, want pass, passed, as wanted)]."""
    parts = [f"{'+' if s > 0 else '-'}{f:g}x limit {'passes' if ok else 'fails'}" for s, f, want, ok, good in got]
    if all(g for *_, g in got):
        return True, f"{what}: " + ", ".join(parts)
    return False, f"{what}: wrong verdicts: " + ", ".join(parts)


def report_limits(cell, report, simdir, word, folder):
    """Returns (ok, line) of the four cases around the limit of the first figure of CELL's report
    whose name holds WORD."""
    import bench2
    rows = bench2.report_rows(cell, report, simdir)
    floor = word.endswith(" floor")
    word = word[:-6] if floor else word
    row = next((r for r in rows.rows if f" {word}" in r[0] and r[5] is not None and r[3] > 0 and r[4]
                and r[6] == floor), None)
    if row is None:
        return False, f"{cell}: no figure named '{word}' limited by its {'floor' if floor else 'tolerance'} in {report}"
    what, rep, ref, limit, ok, loc, _ = row
    text = open(report).read()
    got = []
    for s, f, want in FACTORS:
        path = os.path.join(folder, f"{cell}__{word.replace(' ', '_')}_{'+' if s > 0 else '-'}{f}.md")
        os.makedirs(folder, exist_ok=True)
        with open(path, "w") as fh:
            x = ref + s * f * limit
            fh.write(b2reports.edit(text, loc, f"{math.exp(x) if what.endswith('(ln)') else x:.6f}"))
        rs = bench2.report_rows(cell, path, simdir)
        r2 = next(x for x in rs.rows if x[0] == what)
        whole = not rs.failed() and not rs.errors
        got.append((s, f, want, whole, whole == want and (want or not r2[4])))
    limit_of = "its floor" if floor else "its tolerance"
    return summarise(f"{cell} {what} (bench2 {ref:.5g}, limit {limit:.3g}: {limit_of})", got)


def drive_limits(drive_md, drive_json, folder):
    """Returns (ok, line) of the four cases around the limit of the pull-down current of the
    first cell that is not its function's drive 1 (its row's ratio and x-drive-1 columns
    recomputed from the edited current, as the report's writer would)."""
    import b2drive
    root = os.path.dirname(os.path.dirname(os.path.abspath(drive_md)))
    sims = json.load(open(drive_json))["currents"]
    rows = b2reports.Rows()
    b2drive.check(root, sims, rows)
    table, text = b2drive.table(root)
    r = next(x for x in table if not x["cell"].endswith("_1"))
    one = next(x for x in table if x["cell"] == r["cell"].rsplit("_", 1)[0] + "_1")
    what = f"drive {r['cell']} pull-down uA"
    row = next(x for x in rows.rows if x[0] == what)
    _, rep, ref, limit, ok, loc, _ = row
    got = []
    for s, f, want in FACTORS:
        d = os.path.join(folder, f"{'+' if s > 0 else '-'}{f}")
        os.makedirs(os.path.join(d, "reports"), exist_ok=True)
        x = ref + s * f * limit
        edited = b2reports.edit(text, loc, f"{x:.4f}")
        edited = b2reports.edit(edited, (loc[0], "ratio down"), f"{x / float(r['hd pull-down uA']):.2f}")
        edited = b2reports.edit(edited, (loc[0], "x drive 1 down"), f"{x / float(one['pull-down uA']):.2f}")
        with open(os.path.join(d, "reports", "drive.md"), "w") as fh:
            fh.write(edited)
        rs = b2reports.Rows()
        b2drive.check(d, sims, rs)
        r2 = next(y for y in rs.rows if y[0] == what)
        whole = not rs.failed() and not rs.errors
        got.append((s, f, want, whole, whole == want and (want or not r2[4])))
    return summarise(f"{what} (bench2 {ref:.5g} uA, limit {limit:.3g})", got)


def sta_limits():
    """Returns (ok, line): the chain's comparison with OpenSTA's arrival at ngspice's delay
    x (1 +- 1.1 x 10 %) fails and x (1 +- 0.9 x 10 %) passes, each edge."""
    sim = {"rise": 1.0, "fall": 1.2}
    got = []
    for s, f, want in FACTORS:
        for edge in sim:
            arr = dict(sim, **{edge: sim[edge] * (1 + s * f * b2sta.TOL)})
            ok, _ = b2sta.compare(arr, sim)
            got.append((s, f, want, ok, ok == want))
    return summarise(f"OpenSTA against ngspice (limit {100 * b2sta.TOL:.0f} %)", got)


def range_limits():
    """Returns (ok, line): a figure read as a range (a transition crossing its level twice:
    first and last crossing) at the range's low end - / high end + s x f x its limit, for s =
    +-1 and f = 1.1 (must fail) and 0.9 (must pass), through Rows.num, for each kind of limit."""
    lo, hi = 0.050, 0.062   # ns, two readings of one edge
    got = []
    for kind in ("transition", "transition_offgrid"):
        for s, f, want in FACTORS:
            end = hi if s > 0 else lo
            rows = b2libcheck.Rows("range", "case")
            rows.num("edge", kind, end + s * f * b2libcheck.TOL[kind] * end, lo, b2libcheck.FLOOR_NS, hi)
            ok = not rows.failed()
            got.append((s, f, want, ok, ok == want))
    return summarise(f"a range {lo:g}..{hi:g} ns, transition limits {100 * b2libcheck.TOL['transition']:g} % "
                     f"and {100 * b2libcheck.TOL['transition_offgrid']:g} % beyond its ends", got)


def models_mm_limits():
    """Returns (ok, line): bench2's mismatch-section comparison (bench2.mm_agree) on a fixed-seed
    sample of MM_COPIES on currents against a copy shifted so the means differ by s x f x MM_Z
    standard errors, and a copy spread about the same mean so the deviations do: f = 1.1 must
    fail, 0.9 must pass."""
    import random
    import bench2
    rnd = random.Random(7)
    n = bench2.MM_COPIES
    a = [1e-4 * (1 + 0.03 * rnd.gauss(0, 1)) for _ in range(n)]
    m, sd = b2reports.stats(a)
    got = []
    for s, f, want in FACTORS:
        z = s * f * bench2.MM_Z
        shifted = [x + z * sd * math.sqrt(2 / n) for x in a]
        k = math.exp(z * math.sqrt(1 / (n - 1)))
        spread = [m + (x - m) * k for x in a]
        for b in (shifted, spread):
            ok = bench2.mm_agree(a, b)[0]
            got.append((s, f, want, ok, ok == want))
    return summarise(f"mismatch draws ({n}) against bench2's load, mean and deviation, "
                     f"limit {bench2.MM_Z:g} standard errors", got)


def limits(kind, args):
    """Returns (ok, line) of limit case set KIND."""
    if kind == "lib":
        lib_path, json_path, cell, k, folder = args
        return lib_limits(lib_path, json_path, cell, k, folder)
    if kind == "report":
        cell, report, simdir, word, folder = args
        return report_limits(cell, report, simdir, word, folder)
    if kind == "drive":
        return drive_limits(*args)
    if kind == "sta":
        return sta_limits()
    if kind == "range":
        return range_limits()
    if kind == "models-mm":
        return models_mm_limits()
    return False, f"unknown limits {kind}"
