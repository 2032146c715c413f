"""kit_xor.py OURS_DIR [EXTRA.gds ...]: is any vetrama cell equal to a kit cell?

Compares every cell GDS in OURS_DIR (and any EXTRA files) with every cell of the kit's
sky130_fd_sc_hd GDS, read from $PDK_ROOT at run time, on diffusion, poly, li1 and met1:
a pair is equal when the XOR of each of those layers (both cells at their own origin) is
empty. Prints one line; exits 1 if any pair is equal, 2 on a tool failure.
"""
import glob
import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def regions(layout, cell):
    """Returns {layer name: merged Region} of CELL flattened, in database units of LAYOUT."""
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def signature(regs):
    """Returns a cheap fingerprint (area per layer) to skip pairs that cannot be equal."""
    return tuple(regs[n].area() for n in sorted(LAYERS))


def load(path):
    """Returns [(cell name, regions)] of every top cell in the GDS file PATH (dbu 0.001)."""
    layout = db.Layout()
    layout.read(path)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise SystemExit("vetrama: %s: database unit %g, expected 0.001" % (path, layout.dbu))
    return [(c.name, regions(layout, c)) for c in layout.top_cells()]


def main():
    ours_dir, extra = sys.argv[1], sys.argv[2:]
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                       "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    if not os.path.exists(kit):
        print("vetrama: kit GDS missing: %s" % kit)
        return 2
    kl = db.Layout()
    kl.read(kit)
    kits = {}
    for c in kl.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            r = regions(kl, c)
            kits.setdefault(signature(r), []).append((c.name, r))
    ours = []
    for p in sorted(glob.glob(os.path.join(ours_dir, "vetrama__*.gds"))) + extra:
        ours += load(p)
    equal, pairs = [], 0
    for name, r in ours:
        for kname, kr in kits.get(signature(r), []):
            pairs += 1
            if all((r[n] ^ kr[n]).is_empty() for n in LAYERS):
                equal.append("%s = %s" % (name, kname))
    ncells = sum(len(v) for v in kits.values())
    if equal:
        print("equal to a kit cell: " + ", ".join(equal))
        return 1
    print("no cell equal to a kit cell (%d of ours x %d hd cells; %d pairs XORed)" % (len(ours), ncells, pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
