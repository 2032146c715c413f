"""kit_copy.py KITCELL NAME OUT.gds: writes the kit cell KITCELL's layers under our name NAME,
the damaged copy that kit_xor.py must catch."""
import os
import sys

import klayout.db as db

kitcell, name, out = sys.argv[1:4]
kl = db.Layout()
kl.read(os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                     "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
src = kl.cell(kitcell)
if src is None:
    raise SystemExit("vetrama: no kit cell %s" % kitcell)
ly = db.Layout()
ly.dbu = kl.dbu
dst = ly.create_cell(name)
dst.copy_tree(src)
ly.write(out)
