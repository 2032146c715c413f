"""Damaged copies (under build/test/char/damage) that the characterisation checks must catch.
Each function returns (caught, one-line detail)."""
import os
import re

import report
import run
import summary
import verify
from cells import hd_needs
from netlist import CharError, logic_cells, netlist_path, root

CELL = "vetrama__inv_1"


def work():
    """Returns (and creates) the damage folder."""
    d = os.path.join(run.base_dir("reduced"), "damage")
    os.makedirs(d, exist_ok=True)
    return d


def edited():
    """A copy of a committed report with one VM changed by hand: the body hash must catch it."""
    src = verify.report_path(CELL)
    why = verify.fresh(CELL)
    if why:
        return False, f"control: the undamaged report fails already: {why}"
    dst = os.path.join(work(), f"{CELL}.md")
    text = open(src).read()
    lines = text.split("\n")
    for i, line in enumerate(lines):
        if line.startswith("| A->Y") and "| vetrama | pex |" in line:
            cells = line.split("|")
            cells[4] = f" {int(cells[4]) + 7} "     # VM + 7 mV
            lines[i] = "|".join(cells)
            break
    else:
        return False, "no VTC row of A->Y to edit in the report"
    with open(dst, "w") as f:
        f.write("\n".join(lines))
    why = verify.fresh(CELL, path=dst)
    if why and "edited" in why:
        return True, f"caught: report with VM edited by +7 mV: {why}"
    return False, f"not caught: report with VM edited by +7 mV: {why}"


def stale():
    """A copy of the pex netlist with one capacitance doubled: the inputs hash must differ."""
    if verify.fresh(CELL):
        return False, f"control: the undamaged report fails already: {verify.fresh(CELL)}"
    dst = os.path.join(work(), f"{CELL}.pex.spice")
    text = open(netlist_path(CELL, "pex")).read()
    m = re.search(r"^(C\S+ \S+ \S+ )([\d.]+)f", text, re.M)
    if not m:
        return False, "no capacitor in the pex netlist to change"
    text = text[:m.start(2)] + f"{2 * float(m[2]):g}" + text[m.end(2):]
    with open(dst, "w") as f:
        f.write(text)
    why = verify.fresh(CELL, netlists={"pex": dst, "nopex": netlist_path(CELL, "nopex")})
    if why and "stale" in why:
        return True, f"caught: pex netlist with {m[1].split()[0]} doubled: {why}"
    return False, f"not caught: pex netlist with {m[1].split()[0]} doubled: {why}"


def noswitch():
    """Copies of the netlists with the output tied to VGND by 1 Ohm: the VTC and the transient
    must each fail with a named 'never switches'."""
    paths = {}
    for k in ("pex", "nopex"):
        text = open(netlist_path(CELL, k)).read()
        text = re.sub(r"^\.ends", "Rdamage Y VGND 1\n.ends", text, count=1, flags=re.M)
        paths[k] = os.path.join(work(), f"{CELL}.noswitch.{k}.spice")
        with open(paths[k], "w") as f:
            f.write(text)
    r = run.CellRun(CELL, "reduced", netlists=paths, d=os.path.join(work(), "noswitch"))
    run.ngspice(r.d, "mc.sp")
    run.ngspice(r.d, "tran.sp")
    msgs = []
    try:
        run.vtc_results(CELL, r.fn, run.read_dat(os.path.join(r.d, "vtc_tt.dat"))[0], r.outs)
    except CharError as e:
        msgs.append(str(e))
    try:
        m = run.read_measures(open(os.path.join(r.d, "tran.sp.log")).read())
        run.tran_results(CELL, r.fn, m)
    except CharError as e:
        msgs.append(str(e))
    if len(msgs) == 2 and all("never switches" in x for x in msgs):
        return True, "caught: output tied to VGND: " + " / ".join(msgs)
    return False, "not caught: output tied to VGND: " + (" / ".join(msgs) or "no error")


def missing():
    """A cell with no extracted netlist: preparing its benches must fail naming it."""
    cell = "vetrama__inv_9"
    try:
        run.CellRun(cell, "reduced", d=os.path.join(work(), "missing"))
    except CharError as e:
        if cell in str(e) and "no extracted netlist" in str(e):
            return True, f"caught: {e}"
        return False, f"not named: {e}"
    return False, f"not caught: {cell} prepared without a netlist"


def models_deck():
    """A copy of the reduced tt deck with the pfet threshold shifted by 10 mV: the equality
    check against the kit section must fail on it."""
    d = run.models_dir("reduced")
    run.write_models(d)
    text = open(os.path.join(d, "tt.spice")).read()
    key = ".param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.0+corner_factor*0.0}"
    if key not in text:
        return False, "no pfet vth0 parameter to change in the reduced tt deck"
    dst = os.path.join(work(), "tt.damaged.spice")
    with open(dst, "w") as f:
        f.write(text.replace(key, ".param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.01+corner_factor*0.0}"))
    ok, detail = run.same_models("tt", dst)
    if not ok and "differs" in detail:
        return True, f"caught: reduced tt deck with pfet vth0 +10 mV: {detail}"
    return False, f"not caught: reduced tt deck with pfet vth0 +10 mV: {detail}"


def summary_edited():
    """A copy of reports/summary.md with one figure changed by hand: the summary check must
    name it edited."""
    src = os.path.join(root(), "reports", "summary.md")
    cells = logic_cells()
    why = summary.problem(cells, src)
    if why:
        return False, f"control: the undamaged summary fails already: {why}"
    text = open(src).read()
    m = re.search(rf"^\| {CELL} \| \d+ \| [\d.]+ \| (\d+) \|", text, re.M)
    if not m:
        return False, f"no {CELL} row in reports/summary.md to edit"
    dst = os.path.join(work(), "summary.md")
    with open(dst, "w") as f:
        f.write(text[:m.start(1)] + str(int(m[1]) + 7) + text[m.end(1):])
    why = summary.problem(cells, dst)
    if why and "edited" in why:
        return True, f"caught: summary with {CELL}'s VM edited by +7 mV: {why}"
    return False, f"not caught: summary with {CELL}'s VM edited by +7 mV: {why}"


ENERGY_TABLE = "Energy per output transition"
LEAK_OHM = 100e3   # the leak of the damage `leak`: 18 uA at 1.8 V


def scaled_energies(text, factor):
    """Returns (report text with every figure of its energy table multiplied by FACTOR and the
    footer's body hash recomputed, so only a re-run can tell, number of figures changed)."""
    body, foot = report.read_text(text)
    lines, inside, n = body.split("\n"), False, 0
    for i, line in enumerate(lines):
        if line.startswith("## "):
            inside = line[3:].startswith(ENERGY_TABLE)
        elif inside and line.startswith("| ") and not line.startswith("| path"):
            cells = line.split("|")
            for j in range(5, len(cells) - 1):   # after path, cell, netlist, load
                x = cells[j].strip()
                cells[j] = f" {factor * float(x):.{len(x.split('.')[1])}f} "
                n += 1
            lines[i] = "|".join(cells)
    body = "\n".join(lines)
    foot["body"] = report.sha(body)
    info = " ".join(f"{k}={v}" for k, v in foot.items())
    return body + f"\n<!-- vetrama-char {info} -->\n", n


def energy():
    """A copy of a committed report with every energy figure doubled and its body hash
    recomputed (current and intact as far as the hashes tell): the comparison with the reduced
    run (char-CELL's) must name energy figures, and only those; control: the committed report
    passes the same comparison."""
    why = [x for x in [verify.fresh(CELL)] + [verify.reduced_status(c) for c in [CELL] + hd_needs(CELL)] if x]
    if why:
        return False, f"control: the undamaged report cannot be compared: {why[0]}"
    diffs = verify.reduced_diffs(CELL)[0]
    if diffs:
        return False, f"control: the undamaged report differs from the reduced run: {diffs[0]}"
    text, changed = scaled_energies(open(verify.report_path(CELL)).read(), 2)
    dst = os.path.join(work(), f"{CELL}.energy.md")
    with open(dst, "w") as f:
        f.write(text)
    forged = verify.fresh(CELL, path=dst)
    if forged:
        return False, f"the forged report is not taken as current and intact: {forged}"
    diffs = verify.reduced_diffs(CELL, dst)[0]
    cols = ("rise 10", "fall 10", "mean 10", "rise 100", "fall 100", "mean 100")
    energy_diffs = [d for d in diffs if any(f" {c}: " in d for c in cols)]
    if changed and energy_diffs and len(energy_diffs) == len(diffs):
        return True, (f"caught: report with its {changed} energy figures x2 (body hash recomputed): "
                      f"{len(diffs)} figures differ from the reduced run, e.g. {diffs[0]}")
    return False, (f"not caught: report with its {changed} energy figures x2: "
                   f"{len(energy_diffs)} energy and {len(diffs) - len(energy_diffs)} other differences")


def leak():
    """Copies of the netlists with VPWR leaking to VGND through LEAK_OHM: the delays are still
    measured, and the energy must fail naming a transition not over (the window's last 100 ps
    hold too much energy)."""
    paths = {}
    for k in ("pex", "nopex"):
        text = open(netlist_path(CELL, k)).read()
        text = re.sub(r"^\.ends", f"Rleak VPWR VGND {LEAK_OHM:g}\n.ends", text, count=1, flags=re.M)
        paths[k] = os.path.join(work(), f"{CELL}.leak.{k}.spice")
        with open(paths[k], "w") as f:
            f.write(text)
    r = run.CellRun(CELL, "reduced", netlists=paths, d=os.path.join(work(), "leak"))
    run.ngspice(r.d, "tran.sp")
    m = run.read_measures(open(os.path.join(r.d, "tran.sp.log")).read())
    what = f"VPWR leaking to VGND through {LEAK_OHM / 1e3:g} kOhm"
    try:
        r.fn.ring = None   # tran.sp alone: no ring measured here
        run.tran_results(CELL, r.fn, m)
    except CharError as e:
        return False, f"{what}: the delays were not measured: {e}"
    try:
        run.energy_results(CELL, r.fn, m)
    except CharError as e:
        if "not over" in str(e):
            return True, f"caught: {what}: {e}"
        return False, f"{what}: another error: {e}"
    return False, f"not caught: {what}: every energy window's tail under the limit"


KINDS = {"edited": edited, "summary": summary_edited, "stale": stale, "noswitch": noswitch,
         "missing": missing, "models": models_deck, "energy": energy, "leak": leak}
