"""kit_xor.py OURS_DIR [EXTRA.gds ...]: is any vetrama cell a copy of a kit cell?

Compares every cell GDS in OURS_DIR (and any EXTRA files) with every cell of the kit's
sky130_fd_sc_hd GDS, read from $PDK_ROOT at run time. A cell is a copy of a kit cell when its
transistor layers (diffusion and poly) equal the kit cell's in one of the four orientations a row
allows (as drawn, mirrored left-right, flipped top-bottom, rotated 180) at any offset: each cell's
shapes are moved so that the lower-left corner of their diff+poly bounding box is the origin,
then the XOR of each layer is taken. The verdict names both cells and the orientation, and
whether first metal (li1, met1) is the kit's too. A cell without diffusion or poly (a tap or a
fill cell) is a copy when its li1 and met1 equal a kit cell's, placed by their own bounding box. Prints one line; exits 1 if any cell is a copy,
2 on a tool failure.
"""
import glob
import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
# The transistor layers: equal on these alone makes a copy.
DEVICE = ("diff", "poly")
# The orientations of a cell in a row: name -> the transformation about the origin.
ORIENTATIONS = {"as drawn": db.Trans.R0, "mirrored left-right": db.Trans.M90,
                "flipped top-bottom": db.Trans.M0, "rotated 180": db.Trans.R180}


def regions(layout, cell):
    """Returns {layer name: merged Region} of CELL flattened, in units of 0.001 um (the kit's
    database unit) whatever the database unit of LAYOUT."""
    scale = db.ICplxTrans(layout.dbu / 0.001)
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(scale).merged()
    return out


def compared(regs):
    """Returns the layers that decide whether REGS is a copy: diff and poly, or li1 and met1 in a
    cell that has neither diff nor poly."""
    return DEVICE if any(not regs[n].is_empty() for n in DEVICE) else ("li1", "met1")


def normalised(regs, rot):
    """Returns REGS turned by the fixed rotation/mirror ROT, then moved so that the lower-left
    corner of the bounding box of its compared layers is at the origin (the same shapes wherever
    they were)."""
    t = db.Trans(rot)
    turned = {n: r.transformed(t) for n, r in regs.items()}
    box = db.Region()
    for n in compared(turned):
        box += turned[n]
    box = box.bbox()
    move = db.Trans(-box.left, -box.bottom) if not box.empty() else db.Trans()
    return {n: r.transformed(move) for n, r in turned.items()}


def signature(regs):
    """Returns a fingerprint that no orientation or offset changes (the area of each compared
    layer), to skip pairs that cannot be equal."""
    return tuple((n, regs[n].area()) for n in compared(regs))


def load(path):
    """Returns [(cell name, regions)] of every top cell in the GDS file PATH."""
    layout = db.Layout()
    layout.read(path)
    return [(c.name, regions(layout, c)) for c in layout.top_cells()]


def kit_cells(path):
    """Returns {signature: [(kit cell name, normalised regions)]} of every hd cell in PATH."""
    kl = db.Layout()
    kl.read(path)
    kits = {}
    for c in kl.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            r = regions(kl, c)
            kits.setdefault(signature(r), []).append((c.name, normalised(r, db.Trans.R0)))
    return kits


def same(a, b, layers):
    """Returns True when regions A and B have an empty XOR on every layer of LAYERS."""
    return all((a[n] ^ b[n]).is_empty() for n in layers)


def copies(name, regs, kits):
    """Returns (verdicts naming each kit cell that cell NAME copies, pairs XORed)."""
    found, pairs = [], 0
    cands = kits.get(signature(regs), [])
    layers = compared(regs)
    if all(regs[n].is_empty() for n in layers):
        return found, pairs
    for oname, rot in ORIENTATIONS.items():
        ours = normalised(regs, rot)
        for kname, kr in cands:
            pairs += 1
            if not same(ours, kr, layers):
                continue
            what = "equal" if same(ours, kr, LAYERS) else "transistor layers (diff, poly) equal"
            found.append("%s = %s (%s, %s)" % (name, kname, what, oname))
    return found, pairs


def main():
    ours_dir, extra = sys.argv[1], sys.argv[2:]
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                       "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    if not os.path.exists(kit):
        print("vetrama: kit GDS missing: %s" % kit)
        return 2
    kits = kit_cells(kit)
    ours = []
    for p in sorted(glob.glob(os.path.join(ours_dir, "vetrama__*.gds"))) + extra:
        try:
            ours += load(p)
        except RuntimeError as e:
            print("vetrama: %s: cannot be read as GDS: %s" % (p, str(e).splitlines()[0]))
            return 2
    equal, pairs = [], 0
    for name, r in ours:
        f, n = copies(name, r, kits)
        equal += f
        pairs += n
    ncells = sum(len(v) for v in kits.values())
    if equal:
        print("copy of a kit cell: " + ", ".join(equal))
        return 1
    print("no cell a copy of a kit cell (%d of ours x %d hd cells x %d orientations, any offset; "
          "%d pairs XORed)" % (len(ours), ncells, len(ORIENTATIONS), pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
