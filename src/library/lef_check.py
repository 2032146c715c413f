#!/usr/bin/env python3
"""Checks of the library LEF against the cells' GDS (build/venv's Python: klayout.db).

  lef_check.py equal REGENERATED.lef COMMITTED.lef   identical text, else the first differing line
  lef_check.py cell CELL LIB.lef CELL.gds            the cell's macro: every coordinate on the
                                                     GRID_UM grid; every PIN rect on li1/met1/nwell
                                                     inside the metal (or well) of the net that
                                                     carries the pin's label in the GDS (li1, mcon
                                                     and met1 connected, nwell through its taps);
                                                     pwell is not drawn and not checked; all li1 and met1 of the
                                                     GDS covered by pin rects or OBS
  lef_check.py damage-pin CELL PIN LIB.lef CELL.gds OUTDIR
                                                     a copy with PIN's rects moved one site right
                                                     must fail `cell` and `equal`
Each prints one line; exit 0 = PASS.
"""
import os
import re
import sys

import klayout.db as db

GRID_UM = 0.005
# LEF layer: (drawing, label) GDS layer/datatype of sky130A
LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)), "nwell": ((64, 20), (64, 5))}
MCON = (67, 44)
TAP, LICON = (65, 44), (66, 44)   # well taps join the nwell to li1 (tap cell: VPB is VPWR)
COVER = ("li1", "met1")


def macros(text):
    """Returns {macro name: {'pins': {pin: [(layer, (x1, y1, x2, y2))]}, 'obs': [...], 'text': str}}."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        entry = {"pins": {}, "obs": [], "text": m.group(0)}
        for blk in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.M | re.S):
            entry["pins"][blk.group(1)] = rects(blk.group(2))
        obs = re.search(r"^  OBS\n(.*?)^  END\n", body, re.M | re.S)
        if obs:
            entry["obs"] = rects(obs.group(1))
        out[name] = entry
    return out


def rects(text):
    """Returns [(layer, (x1, y1, x2, y2))] of the LAYER/RECT statements in a LEF block."""
    res, layer = [], None
    for line in text.splitlines():
        m = re.match(r"\s*LAYER (\S+)", line)
        if m:
            layer = m.group(1)
        m = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", line)
        if m:
            res.append((layer, tuple(float(x) for x in m.groups())))
    return res


def off_grid(entry):
    """Returns the first coordinate of a macro (SIZE, ORIGIN, RECTs) off the grid, or None."""
    nums = re.findall(r"(?:RECT|SIZE|ORIGIN)\s+([-\d.\s]+?)(?:BY\s+([-\d.]+))?\s*;", entry["text"])
    for group in nums:
        for x in " ".join(group).split():
            if abs(round(float(x) / GRID_UM) * GRID_UM - float(x)) > 1e-9:
                return x
    return None


def nets(gds, cell):
    """Returns (layout dbu, {net name: {lef layer: Region}}) from the GDS by connectivity."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{cell}: no cell {cell} in {gds}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay, lbl = {}, {}
    for name, (dr, lb) in LAYERS.items():
        lay[name] = l2n.make_layer(ly.layer(*dr), name)
        lbl[name] = l2n.make_text_layer(ly.layer(*lb), name + "_lbl")
        l2n.connect(lay[name])
        l2n.connect(lay[name], lbl[name])
    mcon = l2n.make_layer(ly.layer(*MCON), "mcon")
    l2n.connect(mcon)
    l2n.connect(lay["li1"], mcon)
    l2n.connect(mcon, lay["met1"])
    tap, licon = l2n.make_layer(ly.layer(*TAP), "tap"), l2n.make_layer(ly.layer(*LICON), "licon")
    l2n.connect(tap)
    l2n.connect(licon)
    l2n.connect(lay["nwell"], tap)
    l2n.connect(tap, licon)
    l2n.connect(licon, lay["li1"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    res = {}
    for net in circ.each_net():
        for label in (net.name or "").split(","):
            if not label:
                continue
            res.setdefault(label, {})
            for name in LAYERS:
                reg = l2n.shapes_of_net(net, lay[name], True)
                res[label][name] = res[label].get(name, db.Region()) + reg
    everything = {name: db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[name][0]))) for name in LAYERS}
    return ly.dbu, res, everything


def box(r, dbu):
    """Returns a klayout Region of one LEF rect (um) in database units."""
    return db.Region(db.Box(*(round(v / dbu) for v in r)))


def check_cell(cell, lef, gds):
    """Returns (ok, detail) of one macro against the cell's GDS."""
    text = open(lef).read()
    mac = macros(text).get(cell)
    if mac is None:
        return False, f"{cell}: no MACRO {cell} in {lef}"
    bad = off_grid(mac)
    if bad:
        return False, f"{cell}: coordinate {bad} in {lef} is off the {GRID_UM} um grid"
    dbu, by_net, everything = nets(gds, cell)
    n = 0
    covered = {name: db.Region() for name in COVER}
    for pin, rs in mac["pins"].items():
        for layer, r in rs:
            if layer in COVER:
                covered[layer] += box(r, dbu)
            if layer not in LAYERS:
                continue
            metal = by_net.get(pin, {}).get(layer)
            if metal is None or metal.is_empty():
                return False, f"{cell}: pin {pin} has a {layer} rect but the GDS has no {layer} net labelled {pin}"
            outside = box(r, dbu) - metal
            if not outside.is_empty():
                return False, (f"{cell}: pin {pin} {layer} rect {' '.join(f'{v:.3f}' for v in r)} lies outside "
                               f"the GDS {layer} of net {pin} ({outside.area() * dbu * dbu:.4f} um2)")
            n += 1
    for layer, r in mac["obs"]:
        if layer in COVER:
            covered[layer] += box(r, dbu)
    for layer in COVER:
        left = everything[layer] - covered[layer]
        if not left.is_empty():
            b = left.bbox()
            return False, (f"{cell}: {layer} of the GDS not covered by pins or OBS near "
                           f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f})-({b.right * dbu:.3f}, {b.top * dbu:.3f})")
    return True, (f"{n} pin rects on the {GRID_UM} um grid and inside their nets' metal; "
                  f"li1 and met1 beyond the pins covered by OBS ({len(mac['obs'])} rects)")


def equal(regen, committed):
    """Returns (ok, detail): identical text, else the first differing line."""
    a, b = open(regen).read().splitlines(), open(committed).read().splitlines()
    if a == b:
        return True, f"identical ({len(a)} lines, {len(macros(chr(10).join(a) + chr(10)))} macros)"
    for k, (x, y) in enumerate(zip(a, b)):
        if x != y:
            return False, f"line {k + 1} differs: regenerated '{x.strip()}' vs committed '{y.strip()}'"
    return False, f"regenerated has {len(a)} lines, committed {len(b)}"


def damage_pin(cell, pin, lef, gds, outdir):
    """Returns (ok, detail): a copy of the LEF with the pin moved one site right is caught."""
    text = open(lef).read()
    mac = macros(text)[cell]["text"]
    blk = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", mac, re.M | re.S).group(0)

    def shift(m):
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        return f"RECT {x1 + 0.46:.3f} {y1:.3f} {x2 + 0.46:.3f} {y2:.3f}"
    moved = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", shift, blk)
    os.makedirs(outdir, exist_ok=True)
    dmg = os.path.join(outdir, "vetrama__dmg_pin.lef")
    with open(dmg, "w") as f:
        f.write(text.replace(mac, mac.replace(blk, moved)))
    ok1, d1 = check_cell(cell, dmg, gds)
    ok2, d2 = equal(dmg, lef)
    if ok1 or ok2:
        return False, f"not caught: cell check {'passed' if ok1 else 'failed'}, equal {'passed' if ok2 else 'failed'} ({dmg})"
    return True, f"caught: {cell} pin {pin} moved 0.46 um right in {dmg}: {d1}; equal: {d2}"


def main(argv):
    """Command-line entry; prints one line; returns 0 on PASS."""
    try:
        if argv[:1] == ["equal"] and len(argv) == 3:
            ok, d = equal(argv[1], argv[2])
        elif argv[:1] == ["cell"] and len(argv) == 4:
            ok, d = check_cell(*argv[1:])
        elif argv[:1] == ["damage-pin"] and len(argv) == 6:
            ok, d = damage_pin(*argv[1:])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError, RuntimeError, KeyError, AttributeError) as e:
        ok, d = False, f"{type(e).__name__}: {e}"
    print(d)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
