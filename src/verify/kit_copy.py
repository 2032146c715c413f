"""kit_copy.py KITCELL NAME OUT.gds [--trans T] [--layers L,...] [--dbu U]: writes a copy of the kit cell
KITCELL (read from $PDK_ROOT's sky130_fd_sc_hd GDS) under our name NAME, the damaged copy that
kit_xor.py must catch: its diff, poly, li1 and met1 (or the layers L) flattened and placed by
the KLayout transformation T in um ("r0 0,0" as drawn; "m90 4.14,0" mirrored left-right about
x = 2.07; "m0 0,2.72" flipped; "r180 4.14,2.72"; "r0 0.23,0" moved one half site), in a file of
database unit U um (default the kit's, 0.001)."""
import argparse
import os

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("kitcell")
    ap.add_argument("name")
    ap.add_argument("out")
    ap.add_argument("--trans", default="r0 0,0")
    ap.add_argument("--layers", default=",".join(LAYERS))
    ap.add_argument("--dbu", type=float, default=None)
    a = ap.parse_args()
    kl = db.Layout()
    kl.read(os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                         "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    src = kl.cell(a.kitcell)
    if src is None:
        raise SystemExit("vetrama: no kit cell %s" % a.kitcell)
    t = db.DCplxTrans.from_s(a.trans)
    ly = db.Layout()
    ly.dbu = a.dbu or kl.dbu
    dst = ly.create_cell(a.name)
    for name in a.layers.split(","):
        if name not in LAYERS:
            raise SystemExit("vetrama: kit_copy: unknown layer %s (one of %s)" % (name, ", ".join(LAYERS)))
        li = kl.find_layer(*LAYERS[name])
        if li is None:
            continue
        shapes = db.Region(src.begin_shapes_rec(li)).transformed(db.ICplxTrans(kl.dbu / ly.dbu)).transformed(t.to_itrans(ly.dbu))
        dst.shapes(ly.layer(*LAYERS[name])).insert(shapes)
    ly.write(a.out)


if __name__ == "__main__":
    main()
