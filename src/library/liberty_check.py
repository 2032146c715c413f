#!/usr/bin/env python3
"""Checks of the Liberty files (run with build/venv's Python: liberty-parser, numpy).

  liberty_check.py equal REGENERATED.lib COMMITTED.lib   identical text; else the first parsed
                                                         difference (group path, attribute/table)
  liberty_check.py complete LIB...                       every cell of the catalogue in each file
  liberty_check.py functions LIB MODEL.v WORKDIR         Liberty function/three_state of every
                                                         cell = the Verilog model under iverilog
  liberty_check.py resim CELL LIB PEX MODELS WORKDIR     one arc re-simulated between the indices:
                                                         each table's interpolation there within
                                                         RESIM_TOL (10 %) of the simulated value
  liberty_check.py resim-limits CELL LIB PEX MODELS WORKDIR [CASE/README.md]
                                                         copies with one table at a time set to the
                                                         re-simulated value x (1 +- 1.1 x RESIM_TOL)
                                                         must fail naming it, x (1 +- 0.9 x
                                                         RESIM_TOL) must pass; with a shared case's
                                                         README, its table's factors and verdicts
  liberty_check.py damage-delay LIB REGEN PEX MODELS WORKDIR
                                                         a copy with inv_1's cell_rise halved must
                                                         fail both `equal` and `resim`
Each prints one line; exit 0 = PASS.
"""
import os
import re
import sys

import numpy as np
from liberty.parser import parse_liberty

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "characterise"))
import catalogue as cells  # noqa: E402

# resim: each table's interpolation at the re-simulated point within this fraction of the
# re-simulated value (the limit its cases in resim_limits and the shared case c-resim1 hold).
RESIM_TOL = 0.10
# The tables resim compares: (Liberty table, the bench's kind of reading, output edge).
RESIM_TABLES = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"))


def unq(x):
    """Returns an attribute value as a plain string (quotes removed)."""
    return str(x).strip().strip('"')


def parse(path):
    """Returns the parsed library of a file; raises ValueError naming the file on a parse error."""
    try:
        return parse_liberty(open(path).read())
    except Exception as e:  # the parser raises lark errors of several kinds
        raise ValueError(f"{path}: not parseable Liberty ({str(e).splitlines()[0][:120]})") from None


def first_difference(a, b, path=""):
    """Returns a description of the first difference between two parsed groups, or None."""
    here = f"{path}/{a.group_name}({','.join(unq(x) for x in a.args)})"
    if a.group_name != b.group_name or [unq(x) for x in a.args] != [unq(x) for x in b.args]:
        return f"{here}: group differs from {b.group_name}({','.join(unq(x) for x in b.args)})"
    aa = [(x.name, str(x.value)) for x in a.attributes]
    ba = [(x.name, str(x.value)) for x in b.attributes]
    for (n1, v1), (n2, v2) in zip(aa, ba):
        if (n1, v1) != (n2, v2):
            if n1 == n2 and n1 == "values":
                x, y = np.array(a.get_array("values")), np.array(b.get_array("values"))
                if x.shape == y.shape:
                    i = np.unravel_index(np.argmax(np.abs(x - y)), x.shape)
                    return f"{here}: values differ, largest at {tuple(int(k) for k in i)}: {x[i]:.6g} vs {y[i]:.6g}"
            return f"{here}: {n1} = {v1[:60]} vs {n2} = {v2[:60]}"
    if len(aa) != len(ba):
        return f"{here}: {len(aa)} vs {len(ba)} attributes"
    if len(a.groups) != len(b.groups):
        return f"{here}: {len(a.groups)} vs {len(b.groups)} groups"
    for ga, gb in zip(a.groups, b.groups):
        d = first_difference(ga, gb, here)
        if d:
            return d
    return None


def equal(regen, committed):
    """Returns (ok, detail): identical text, else the first parsed difference."""
    ta, tb = open(regen).read(), open(committed).read()
    if ta == tb:
        lib = parse(regen)
        n = sum(len(c.get_groups("pin")) for c in lib.get_groups("cell"))
        return True, f"identical ({len(lib.get_groups('cell'))} cells, {n} pins, {len(ta)} bytes)"
    d = first_difference(parse(regen), parse(committed))
    return False, f"regenerated differs from committed: {d or 'text only (comments or layout)'}"


def cell_names(lib):
    """Returns the cell names of a parsed library."""
    return [unq(c.args[0]) for c in lib.get_groups("cell")]


def complete(paths):
    """Returns (ok, detail): every catalogue cell has a cell group in every file."""
    want = cells.all_cells()
    for p in paths:
        got = cell_names(parse(p))
        miss = [c for c in want if c not in got]
        extra = [c for c in got if c not in want]
        if miss or extra:
            return False, f"{p}: missing {' '.join(miss) or '-'}; not in the library {' '.join(extra) or '-'}"
    return True, f"{len(want)} cells in each of {len(paths)} files"


def find_cell(lib, cell):
    """Returns the cell group of a parsed library; raises naming the cell if absent."""
    for c in lib.get_groups("cell"):
        if unq(c.args[0]) == cell:
            return c
    raise ValueError(f"{cell}: no cell group in the Liberty file")


def functions(lib_path, model, workdir):
    """Returns (ok, detail): each cell's Liberty function/three_state equals its Verilog model."""
    import verilog_eval
    lib = parse(lib_path)
    logic = [c for c in cells.all_cells() if cells.is_logic(c) and c in cell_names(lib)]
    table = verilog_eval.table(model, workdir, logic)
    n = 0
    for c in logic:
        ins = cells.inputs(c)
        pins = {unq(p.args[0]): p for p in find_cell(lib, c).get_groups("pin")}
        for out in cells.outputs(c):
            if out not in pins:
                return False, f"{c}: no pin {out} in the Liberty file"
            f = unq(pins[out]["function"])
            t = unq(pins[out]["three_state"]) if pins[out]["three_state"] is not None else None
            for key, got in table[c].items():
                vals = dict(zip(ins, key))
                want = "z" if t and cells.evaluate(t, vals) else str(cells.evaluate(f, vals))
                n += 1
                if got[out] != want:
                    return False, (f"{c}: {cells.when_of(vals)}: Liberty {out} = {want} "
                                   f"(function {f}{', three_state ' + t if t else ''}), Verilog gives {got[out]}")
    return True, f"{n} output values of {len(logic)} cells agree (Liberty function/three_state vs iverilog)"


def group_end(text, i):
    """Returns the index just past the brace that closes the group whose '{' is text[i] (quoted
    strings and comments skipped); raises ValueError if it is never closed."""
    depth, n = 0, len(text)
    while i < n:
        ch = text[i]
        if ch == '"':
            i = text.find('"', i + 1)
            if i < 0:
                break
        elif text.startswith("/*", i):
            i = text.find("*/", i + 2)
            if i < 0:
                break
            i += 1
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise ValueError("a group is not closed")


def parse_cell(path, cell):
    """Returns a parsed library holding only CELL's group of the Liberty file PATH, under the
    file's library name (the other cells are not read: liberty-parser takes 0.24 s on a whole
    tt file, 0.03 s on mux2_4's group, once its grammar is loaded, about 3 s a process).
    Raises ValueError naming the file or the cell."""
    text = open(path).read()
    lib = re.search(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text, re.M)
    if not lib:
        raise ValueError(f"{path}: no library group")
    c = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not c:
        raise ValueError(f"{cell}: no cell group in {path}")
    try:
        body = text[c.start():group_end(text, c.end() - 1)]
        return parse_liberty(f"library ({lib.group(1)}) {{\n{body}\n}}\n")
    except Exception as e:  # an unclosed group, or lark errors of several kinds
        raise ValueError(f"{cell}: its group in {path} is not parseable Liberty ({str(e).splitlines()[0][:120]})") from None


def interpolate(group, slew, load):
    """Returns the bilinear interpolation of a 7x7 table at (slew, load), as OpenSTA does."""
    i1 = np.array(group.get_array("index_1")).ravel()
    i2 = np.array(group.get_array("index_2")).ravel()
    v = np.array(group.get_array("values"))
    a = min(max(np.searchsorted(i1, slew) - 1, 0), len(i1) - 2)
    b = min(max(np.searchsorted(i2, load) - 1, 0), len(i2) - 2)
    x = (slew - i1[a]) / (i1[a + 1] - i1[a])
    y = (load - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - x) * (1 - y) * v[a, b] + x * (1 - y) * v[a + 1, b]
            + (1 - x) * y * v[a, b + 1] + x * y * v[a + 1, b + 1])


def first_timing(lib, cell):
    """Returns (timing group, related pin, output pin, when or '') of the cell's first timing arc."""
    for p in find_cell(lib, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            return t, unq(t["related_pin"]), unq(p.args[0]), unq(t["when"]) if t["when"] is not None else ""
    raise ValueError(f"{cell}: no timing arc in the Liberty file")


def resim_point(lib, cell):
    """Returns (timing group, related pin, output pin, when, slew ns, load pF): the cell's first
    arc and the point the re-simulation reads, the geometric middle of its cell_rise table's
    slew indices 3 and 4 and load indices 3 and 4 (counted from 0), between the indices."""
    t, pin, out, when = first_timing(lib, cell)
    g = t.get_group("cell_rise")
    i1 = np.array(g.get_array("index_1")).ravel()
    i2 = np.array(g.get_array("index_2")).ravel()
    return t, pin, out, when, float(np.sqrt(i1[3] * i1[4])), float(np.sqrt(i2[3] * i2[4]))


def arc_text(pin, out, when, slew, load, corner):
    """Returns the arc and point as text (the start of the re-simulation's lines)."""
    return f"{pin}->{out}{' when ' + when if when else ''} at {slew:.4f} ns, {load:.5f} pF ({corner})"


def resim_simulate(cell, lib_path, pex, models, workdir):
    """Returns the re-simulation of the cell's first arc at the point resim_point reads from the
    Liberty file: {cell, corner, pin, out, when, slew_ns, load_pf, values: {table: ns}}, each
    value the bench's reading of its RESIM_TABLES kind and output edge (the largest over the
    arc's sensitisations). Raises if the bench simulated another arc or another point."""
    import liberty_bench
    lib = parse_cell(lib_path, cell)
    corner = unq(lib.args[0]).split("__", 1)[1]
    _, pin, out, when, slew, load = resim_point(lib, cell)
    os.makedirs(workdir, exist_ok=True)
    res = liberty_bench.characterise(cell, corner, pex, models, workdir, points=[(slew, load)], first_arc_only=True)
    arc = res["arcs"][0]
    if (arc["pin"], arc["out"], arc["when"]) != (pin, out, when):
        raise ValueError(f"{cell}: first arc simulated {arc_text(arc['pin'], arc['out'], arc['when'], slew, load, corner)}, "
                         f"the Liberty's is {pin}->{out}{' when ' + when if when else ''}")
    got = {}
    for cond in arc["conds"]:
        for kind, edge, s, c, v in cond["points"]:
            if (s, c) != (slew, load):
                raise ValueError(f"{cell}: simulated at {s} ns, {c} pF, not at the point {slew} ns, {load} pF")
            got[(kind, edge)] = max(got.get((kind, edge), v), v)
    values = {}
    for name, kind, edge in RESIM_TABLES:
        if (kind, edge) not in got:
            raise ValueError(f"{cell}: the re-simulation gave no {edge} {kind} for {name}")
        values[name] = got[(kind, edge)]
    return {"cell": cell, "corner": corner, "pin": pin, "out": out, "when": when,
            "slew_ns": slew, "load_pf": load, "values": values}


def resim_compare(lib_path, sim):
    """Returns (ok, detail, tables past the limit): each RESIM_TABLES table of the Liberty file,
    interpolated at the point, within RESIM_TOL of the re-simulated value SIM (resim_simulate of
    the same cell, arc and point; raises ValueError if the file's arc or point is another)."""
    cell = sim["cell"]
    lib = parse_cell(lib_path, cell)
    corner = unq(lib.args[0]).split("__", 1)[1]
    t, pin, out, when, slew, load = resim_point(lib, cell)
    if (corner, pin, out, when, slew, load) != tuple(sim[k] for k in ("corner", "pin", "out", "when", "slew_ns", "load_pf")):
        raise ValueError(f"{cell}: {lib_path} asks {arc_text(pin, out, when, slew, load, corner)}, the re-simulation "
                         f"ran {arc_text(sim['pin'], sim['out'], sim['when'], sim['slew_ns'], sim['load_pf'], sim['corner'])}")
    parts, bad = [], []
    for name, _, _ in RESIM_TABLES:
        tab, ref = interpolate(t.get_group(name), slew, load), sim["values"][name]
        err = tab / ref - 1
        if not abs(err) <= RESIM_TOL:
            bad.append(name)
        parts.append(f"{name} {tab:.4f} vs {ref:.4f} ({100 * err:+.1f}%)")
    head = arc_text(pin, out, when, slew, load, corner)
    if bad:
        head = (f"{cell}: {', '.join(bad)} past {100 * RESIM_TOL:g} % of the re-simulation; " + head)
    return not bad, f"{head}, table vs re-simulated: " + ", ".join(parts), bad


def resim(cell, lib_path, pex, models, workdir):
    """Returns (ok, detail): the first arc simulated at the point resim_point reads (between the
    table indices) against the Liberty tables' interpolation there (cell_rise, cell_fall, both
    transitions), each within RESIM_TOL of the simulated value."""
    ok, detail, _ = resim_compare(lib_path, resim_simulate(cell, lib_path, pex, models, workdir))
    return ok, detail


def limit_cases(readme=None):
    """Returns [(factor, must pass)] of the limit cases of resim: from a shared case's README
    table ('| 1.11 | fail, naming the table |'), else 1 +- 1.1 x RESIM_TOL (must fail) and
    1 +- 0.9 x RESIM_TOL (must pass). Raises ValueError if the README holds no such row."""
    if readme is None:
        return [(1 + s * f * RESIM_TOL, f < 1) for f in (1.1, 0.9) for s in (1, -1)]
    rows = re.findall(r"^\|\s*([0-9]*\.?[0-9]+)\s*\|\s*(pass|fail)\b", open(readme).read(), re.M | re.I)
    if not rows:
        raise ValueError(f"{readme}: no '| factor | pass or fail |' row")
    return [(float(f), v.lower() == "pass") for f, v in rows]


def resim_limits(cell, lib_path, pex, models, workdir, readme=None):
    """Returns (ok, detail): copies of the Liberty file in which one RESIM_TABLES table at a time
    is set, at the re-simulated point, to the re-simulated value x each factor of limit_cases
    (the four entries its interpolation there reads scaled alike, by bench2's Liberty writer),
    each judged by resim_compare against the one re-simulation: a factor that must fail fails
    naming that table alone, one that must pass passes."""
    sys.path.insert(0, os.path.join(os.path.dirname(HERE), "verify", "bench2"))
    import b2damage
    import b2liberty
    cases = limit_cases(readme)
    sim = resim_simulate(cell, lib_path, pex, models, workdir)
    text = open(lib_path).read()
    wrong, n = [], 0
    for name, _, _ in RESIM_TABLES:
        for f, must_pass in cases:
            lib = b2liberty.parse(text)
            _, t = b2damage.first_timing(b2damage.cell_group(lib, cell))
            b2damage.apply_loc(("table", t.sub(name)[0], sim["slew_ns"], sim["load_pf"]), sim["values"][name] * f)
            path = os.path.join(workdir, f"{cell}__{name}_x{f:g}.lib")
            b2damage.write(lib, path)
            ok, detail, bad = resim_compare(path, sim)
            n += 1
            if ok != must_pass or (not ok and bad != [name]):
                wrong.append(f"{name} x{f:g} {'passed' if ok else 'failed'} ({detail})")
    what = ", ".join(f"x{f:g} {'pass' if p else 'fail'}" for f, p in cases)
    if wrong:
        return False, f"{cell}: {len(wrong)} of {n} copies wrong (limit {100 * RESIM_TOL:g} %): " + "; ".join(wrong)
    return True, (f"{cell} {arc_text(sim['pin'], sim['out'], sim['when'], sim['slew_ns'], sim['load_pf'], sim['corner'])}: "
                  f"{n} copies, each of {', '.join(x for x, _, _ in RESIM_TABLES)} at the re-simulated value {what} "
                  f"(limit {100 * RESIM_TOL:g} %), failures naming their table; copies in {workdir}")


def halve_first_cell_rise(text, cell):
    """Returns the Liberty text with every value of the cell's first cell_rise table halved."""
    a = text.index(f'cell ("{cell}")')
    b = text.index("cell_rise", a)
    c = text.index("values(", b)
    d = text.index(");", c)

    def half(m):
        return f"{float(m.group(0)) / 2:.6g}"
    return text[:c] + re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", half, text[c:d]) + text[d:]


def damage_delay(lib_path, regen, pex, models, workdir):
    """Returns (ok, detail): a copy with inv_1's first cell_rise table halved is caught by the
    equality check and by the re-simulation."""
    cell = "vetrama__inv_1"
    os.makedirs(workdir, exist_ok=True)
    dmg = os.path.join(workdir, os.path.basename(lib_path).replace(".lib", "__dmg_delay.lib"))
    with open(dmg, "w") as f:
        f.write(halve_first_cell_rise(open(lib_path).read(), cell))
    eq_ok, eq_detail = equal(regen, dmg)
    rs_ok, rs_detail = resim(cell, dmg, pex, models, workdir)
    if eq_ok or rs_ok:
        return False, (f"not caught: equal {'passed' if eq_ok else 'failed'}, "
                       f"resim {'passed' if rs_ok else 'failed'} on {dmg}")
    return True, f"caught: {cell} cell_rise halved in {dmg}: equal ({eq_detail}); resim ({rs_detail})"


def main(argv):
    """Command-line entry; prints one line; returns 0 on PASS."""
    try:
        if argv[:1] == ["equal"] and len(argv) == 3:
            ok, d = equal(argv[1], argv[2])
        elif argv[:1] == ["complete"] and len(argv) >= 2:
            ok, d = complete(argv[1:])
        elif argv[:1] == ["functions"] and len(argv) == 4:
            ok, d = functions(*argv[1:])
        elif argv[:1] == ["resim"] and len(argv) == 6:
            ok, d = resim(*argv[1:])
        elif argv[:1] == ["resim-limits"] and len(argv) in (6, 7):
            ok, d = resim_limits(*argv[1:])
        elif argv[:1] == ["damage-delay"] and len(argv) == 6:
            ok, d = damage_delay(*argv[1:])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError, RuntimeError, KeyError) as e:
        ok, d = False, str(e)
    print(d)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
