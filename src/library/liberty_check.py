#!/usr/bin/env python3
"""Checks of the Liberty files (run with build/venv's Python: liberty-parser, numpy).

  liberty_check.py equal REGENERATED.lib COMMITTED.lib   identical text; else the first parsed
                                                         difference (group path, attribute/table)
  liberty_check.py complete LIB...                       every cell of the catalogue in each file
  liberty_check.py functions LIB MODEL.v WORKDIR         Liberty function/three_state of every
                                                         cell = the Verilog model under iverilog
  liberty_check.py resim CELL LIB PEX MODELS WORKDIR     one arc re-simulated between the indices
                                                         within 10 % of the table's interpolation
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

RESIM_TOL = 0.10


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
    """Returns (timing group, related pin, output pin) of the cell's first timing arc."""
    for p in find_cell(lib, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            return t, unq(t["related_pin"]), unq(p.args[0])
    raise ValueError(f"{cell}: no timing arc in the Liberty file")


def resim(cell, lib_path, pex, models, workdir):
    """Returns (ok, detail): the first arc simulated at the geometric middle of slew and load
    indices 3-4 against the table's interpolation (cell_rise, cell_fall, both transitions)."""
    import liberty_bench
    lib = parse(lib_path)
    corner = unq(lib.args[0]).split("__", 1)[1]
    t, pin, out = first_timing(lib, cell)
    g = t.get_group("cell_rise")
    i1 = np.array(g.get_array("index_1")).ravel()
    i2 = np.array(g.get_array("index_2")).ravel()
    slew, load = float(np.sqrt(i1[3] * i1[4])), float(np.sqrt(i2[3] * i2[4]))
    os.makedirs(workdir, exist_ok=True)
    res = liberty_bench.characterise(cell, corner, pex, models, workdir, points=[(slew, load)], first_arc_only=True)
    arc = res["arcs"][0]
    if (arc["pin"], arc["out"]) != (pin, out):
        return False, f"{cell}: first arc simulated {arc['pin']}->{arc['out']}, Liberty has {pin}->{out}"
    sim = {}
    for cond in arc["conds"]:
        for kind, edge, s, c, v in cond["points"]:
            if kind in ("delay", "transition"):
                sim[(kind, edge)] = max(sim.get((kind, edge), v), v)
    parts, ok = [], True
    for kind, edge, name in (("delay", "rise", "cell_rise"), ("delay", "fall", "cell_fall"),
                             ("transition", "rise", "rise_transition"), ("transition", "fall", "fall_transition")):
        tab = interpolate(t.get_group(name), slew, load)
        err = sim[(kind, edge)] / tab - 1
        ok &= abs(err) <= RESIM_TOL
        parts.append(f"{name} {sim[(kind, edge)]:.4f} vs {tab:.4f} ({100 * err:+.1f}%)")
    return ok, f"{pin}->{out} at {slew:.4f} ns, {load:.5f} pF ({corner}): " + ", ".join(parts)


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
