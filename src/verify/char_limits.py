#!/usr/bin/env python3
"""Cases just past and just inside each limit of the inverter lab's checks (issue 26), each run
through the lab's own gate function on real figures of inv_1's reduced run (build/test/char) and
committed report. The limits stay where the lab states them (src/characterise/lab: verify.py,
run.py, control.py, vtc.py); this file reads them and is no part of the lab (a file added there
would change every report's inputs hash).

  char_limits.py KIND    prints one line; exit 0 if every case of KIND came out as it must

KIND:
  digits       char-CELL's comparison of a report figure with the reduced run (one unit of its
               last printed digit): the report's first figure at the reduced run's value +-1
               unit passes, +-2 units fails naming it (printed figures move by whole units)
  mc-sigma     Monte Carlo sigma(VM): the report's sigma at the reduced run's x R^(+-1.1) fails,
               x R^(+-0.9) passes (R = verify.SIGMA_RATIO_MAX)
  mc-mean      Monte Carlo mean VM: the report's mean at the reduced run's +- 1.1 x its limit
               (verify.MEAN_SIGMAS standard errors + 1 mV) fails, +- 0.9 x passes
  ramp-agree   run.ramp_agreement: a ramp VM, VIL or VIH +- 1.1 x RAMP_AGREE_MV off the DC
               sweep's is refused, +- 0.9 x kept
  ramp-window  run.in_ramp_window: VIL, VM or VIH 10 % of RAMP_GUARD_V past the guarded edges
               of the dense ramp window is refused, 10 % inside kept
  energy-tail  run.bench_energy: a rise or fall window's last ENERGY_TAIL_PS holding +- 1.1 x
               ENERGY_TAIL_FRAC of the mean energy is refused, +- 0.9 x kept
  swing        vtc.figures: an output swing of 0.9 x MIN_SWING_FRACTION x VDD is 'never
               switches', 1.1 x gives figures
"""
import math
import os
import re
import sys
from types import SimpleNamespace

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "src", "characterise", "lab"))
sys.path.insert(0, os.path.join(ROOT, "src", "characterise"))
import control  # noqa: E402
import report  # noqa: E402
import run  # noqa: E402
import verify  # noqa: E402
import vtc  # noqa: E402
from cells import HD_RING, hd_counterpart, hd_needs  # noqa: E402
from netlist import CharError  # noqa: E402

CELL = "vetrama__inv_1"
OUT = os.path.join(ROOT, "build", "test", "char", "limits")


def reduced(cell):
    """Returns (results of CELL's reduced run, its report tables as the reduced run renders
    them); raises CharError if a reduced run it needs did not complete."""
    for c in [cell] + hd_needs(cell):
        why = verify.reduced_status(c)
        if why:
            raise CharError(why)
    res = {c: run.load_results(c, "reduced") for c in [cell] + hd_needs(cell)}
    hd = hd_counterpart(cell)
    r = res[cell]
    return r, report.tables(r, res.get(hd) if hd else None, res.get(HD_RING), r["corners"])


def set_figure(text, title, key, col, value):
    """Returns report TEXT with the figure in column COL of the row KEY of the table whose title
    starts with TITLE set to the string VALUE; raises CharError if there is no such figure."""
    lines, inside, cols = text.split("\n"), False, None
    for i, line in enumerate(lines):
        if line.startswith("## "):
            inside, cols = line[3:].startswith(title), None
        elif inside and line.startswith("|") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cols is None:
                cols = cells
            elif tuple(cells[:len(key)]) == tuple(key):
                cells[cols.index(col)] = value
                lines[i] = "| " + " | ".join(cells) + " |"
                return "\n".join(lines)
    raise CharError(f"no figure {' '.join(key)} {col} in table '{title[:40]}'")


def decimals(s):
    """Returns the number of decimals of a printed number."""
    return len(s.split(".")[1]) if "." in s else 0


def judge(cases):
    """Returns (ok, text) of CASES [(name, must pass, passed, as it must)]."""
    wrong = [f"{n} {'passed' if p else 'failed'}" for n, must, p, good in cases if not good]
    said = ", ".join(f"{n} {'passes' if p else 'fails'}" for n, must, p, good in cases)
    return not wrong, (f"wrong verdicts: {'; '.join(wrong)} (all: {said})" if wrong else said)


def report_cases(title, key, col, values):
    """Returns [(name, must pass, passed, as it must)]: for each (name, value text, must pass)
    of VALUES a copy of inv_1's committed report with that figure set to it, judged by
    verify.reduced_diffs (char-CELL's comparison); one that must fail must name that figure
    alone."""
    text = open(verify.report_path(CELL)).read()
    os.makedirs(OUT, exist_ok=True)
    out = []
    for name, v, must in values:
        path = os.path.join(OUT, f"{CELL}.{col.replace(' ', '_')}.{name}.md")
        with open(path, "w") as f:
            f.write(set_figure(text, title, key, col, v))
        diffs = verify.reduced_diffs(CELL, path)[0]
        named = len(diffs) == 1 and diffs[0].startswith(" ".join(key)) and re.search(rf"\s{re.escape(col)}[: ]", diffs[0])
        out.append((f"{name} ({v})", must, not diffs, (not diffs) if must else named))
    return out


def digits():
    """Returns (ok, line) of the one-unit limit of a non-Monte-Carlo report figure."""
    _, tabs = reduced(CELL)
    t = next(t for t in tabs if not t.title.startswith("Mismatch"))
    row = t.rows[0]
    j = next(j for j in range(t.nkey, len(t.cols)) if verify._num(row[j]) is not None)
    got = report.parse_tables(report.read(verify.report_path(CELL))[0])[t.title]
    d = decimals(next(r for r in got["rows"] if r[:t.nkey] == row[:t.nkey])[j])
    a, u = float(row[j]), 10 ** -d
    vals = [(f"{'+' if s > 0 else '-'}{k} unit", f"{a + s * k * u:.{d}f}", k == 1) for k in (2, 1) for s in (1, -1)]
    ok, said = judge(report_cases(t.title, row[:t.nkey], t.cols[j], vals))
    return ok, f"{CELL} {' '.join(row[:t.nkey])} {t.cols[j]} (reduced run {row[j]}, limit 1 unit of the last digit): {said}"


def mc_row():
    """Returns (table title, key, reduced row as {col: text}, report row as {col: text}) of
    inv_1's first Monte Carlo row."""
    _, tabs = reduced(CELL)
    t = next(t for t in tabs if t.title.startswith("Mismatch"))
    row = t.rows[0]
    got = report.parse_tables(report.read(verify.report_path(CELL))[0])
    title = next(x for x in got if x.split(" (")[0] == t.title.split(" (")[0])
    old = next(r for r in got[title]["rows"] if r[:t.nkey] == row[:t.nkey])
    return title, row[:t.nkey], dict(zip(t.cols, row)), dict(zip(got[title]["cols"], old))


def printed(base, dist, dec, past):
    """Returns base + dist printed with DEC decimals, rounded so that its distance from BASE
    stays past |DIST| (PAST) or inside it."""
    u = 10 ** -dec
    n = abs(dist) / u
    n = math.ceil(n) if past else math.floor(n)
    return f"{base + math.copysign(n * u, dist):.{dec}f}"


def mc_sigma():
    """Returns (ok, line) of the sigma ratio limit of the Monte Carlo rows."""
    title, key, new, old = mc_row()
    s_new, dec, r_max = float(new["sigma VM"]), decimals(old["sigma VM"]), verify.SIGMA_RATIO_MAX
    vals = []
    for f in (1.1, 0.9):
        for s in (1, -1):
            target = s_new * r_max ** (s * f)
            vals.append((f"x{r_max:g}^{s * f:+g}", printed(s_new, target - s_new, dec, f > 1), f < 1))
    ok, said = judge(report_cases(title.split(" (")[0], key, "sigma VM", vals))
    return ok, f"{CELL} {' '.join(key)} sigma VM (reduced run {s_new:g} mV, limit ratio {r_max:g}): {said}"


def mc_mean():
    """Returns (ok, line) of the mean VM limit of the Monte Carlo rows."""
    title, key, new, old = mc_row()
    m_new, s_old, dec = float(new["mean VM"]), float(old["sigma VM"]), decimals(old["mean VM"])
    lim = verify.MEAN_SIGMAS * s_old / math.sqrt(run.MODES["reduced"][1]) + 1
    vals = [(f"{'+' if s > 0 else '-'}{f:g}x limit", printed(m_new, s * f * lim, dec, f > 1), f < 1)
            for f in (1.1, 0.9) for s in (1, -1)]
    ok, said = judge(report_cases(title.split(" (")[0], key, "mean VM", vals))
    return ok, f"{CELL} {' '.join(key)} mean VM (reduced run {m_new:g} mV, limit {lim:.1f} mV): {said}"


def raises(fn):
    """Returns True if calling FN raises CharError."""
    try:
        fn()
    except CharError:
        return True
    return False


def ramp_agree():
    """Returns (ok, line) of RAMP_AGREE_MV on inv_1's DC figures at tt (reduced run)."""
    r, _ = reduced(CELL)
    dc = r["vtc"]["tt"]
    fn = SimpleNamespace(out=r["out"], paths=[SimpleNamespace(label=lambda out, p=p: p) for p in r["paths"]])
    cases, lim = [], run.RAMP_AGREE_MV
    for x in ("vm_mv", "vil_mv", "vih_mv"):
        for f in (1.1, 0.9):
            for s in (1, -1):
                ramp = {i: {k: dict(v) for k, v in d.items()} for i, d in dc.items()}
                ramp["0"]["pex"][x] += s * f * lim
                ok = not raises(lambda: run.ramp_agreement(CELL, fn, dc, ramp))
                cases.append((f"{x[:-3].upper()} {s * f:+g}x", f < 1, ok, ok == (f < 1)))
    ok, said = judge(cases)
    return ok, f"{CELL} ramp against DC sweep at tt (limit {lim:g} mV): {said}"


def ramp_window():
    """Returns (ok, line) of the guarded dense window of the quasi-static ramp."""
    r, _ = reduced(CELL)
    base = r["vtc"]["tt"]["0"]["pex"]
    lo, hi = (1e3 * x for x in control.RAMP_WINDOW_V)
    g = 1e3 * control.RAMP_GUARD_V
    cases = []
    for x in ("vil_mv", "vm_mv", "vih_mv"):
        for edge, v_past, v_in in (("low", lo + 0.9 * g, lo + 1.1 * g), ("high", hi - 0.9 * g, hi - 1.1 * g)):
            for v, must in ((v_past, False), (v_in, True)):
                f = dict(base, **{x: v})
                ok = not raises(lambda: run.in_ramp_window(f, CELL))
                cases.append((f"{x[:-3].upper()} {v:g} mV", must, ok, ok == must))
    ok, said = judge(cases)
    return ok, f"{CELL} ramp window {lo + g:g} to {hi - g:g} mV: {said}"


def energy_tail():
    """Returns (ok, line) of ENERGY_TAIL_FRAC on inv_1's energies (reduced run, pex, 10 ps, one copy)."""
    r, _ = reduced(CELL)
    e = r["energy"]["0"]["pex"]["10"]["1"]
    tag, frac, cases = "t", run.ENERGY_TAIL_FRAC, []
    for edge in ("rise", "fall"):
        for f in (1.1, 0.9):
            for s in (1, -1):
                tails = {n: (s * f * frac * e["mean_fj"] if n == edge else 0.0) for n in ("rise", "fall")}
                m = {}
                for o, n in (("r", "rise"), ("f", "fall")):
                    m[f"q{o}_{tag}"] = e[f"{n}_fj"] / 1e15 / run.VDD_V
                    m[f"q{o}t_{tag}"] = tails[n] / 1e15 / run.VDD_V
                ok = not raises(lambda: run.bench_energy(CELL, m, tag))
                cases.append((f"{edge} tail {s * f:+g}x", f < 1, ok, ok == (f < 1)))
    ok, said = judge(cases)
    return ok, (f"{CELL} energy windows (rise {e['rise_fj']:.2f} fJ, fall {e['fall_fj']:.2f} fJ, limit "
                f"{100 * frac:g} % of the mean): {said}")


def swing():
    """Returns (ok, line) of MIN_SWING_FRACTION on an inverting VTC of a given swing (a tanh
    about VDD/2 of unit-gain points well inside)."""
    vdd, w = run.VDD_V, 0.05
    vin = [k * 1e-3 for k in range(int(round(vdd * 1e3)) + 1)]
    cases = []
    for f in (0.9, 1.1):
        a = f * vtc.MIN_SWING_FRACTION * vdd / 2 / math.tanh(vdd / 2 / w)
        vout = [vdd / 2 - a * math.tanh((v - vdd / 2) / w) for v in vin]
        ok = not raises(lambda: vtc.figures(vin, vout, True, vdd, CELL))
        cases.append((f"swing {f:g}x", f > 1, ok, ok == (f > 1)))
    ok, said = judge(cases)
    return ok, f"VTC swing limit {vtc.MIN_SWING_FRACTION:g} x VDD: {said}"


KINDS = {"digits": digits, "mc-sigma": mc_sigma, "mc-mean": mc_mean, "ramp-agree": ramp_agree,
         "ramp-window": ramp_window, "energy-tail": energy_tail, "swing": swing}


def main(argv):
    """Command-line entry; prints one line; returns 0 if every case came out as it must."""
    if len(argv) != 1 or argv[0] not in KINDS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        ok, line = KINDS[argv[0]]()
    except (CharError, OSError, KeyError, StopIteration) as e:
        ok, line = False, f"{argv[0]}: cannot build the cases: {e or type(e).__name__}"
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
