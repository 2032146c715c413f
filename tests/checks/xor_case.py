"""xor_case.py CASE_DIR WORK: runs a shared copy-check case (c-xor1) from its folder.

Reads the table of CASE_DIR/README.md (| variant | transformation | verdict |), makes each variant
from the kit at run time with src/verify/kit_copy.py (its diff, poly, li1 and met1 flattened,
placed by the row's transformation, under the name vetrama__fake_1) or takes the named built cell
("vetrama__X as built"), asks src/verify/kit_xor.py, and compares its answer with the verdict
("equal to KITCELL" or "no kit cell equal"). Prints one line; exits 0 only if every row got its
verdict.

Transformations read (um; steps joined by ", then "): "none"; "moved A right|left [and B up|down]"
(or up/down first); "mirrored left-right (x -> W - x)"; "mirrored top-bottom (y -> H - y)";
"rotated 180 (x -> W - x, y -> H - y)"; a mirror or rotation without its formula turns the cell
about the middle of the kit cell's boundary (235/4).
"""
import os
import re
import subprocess
import sys

import klayout.db as db

PY = sys.executable
NAME = "vetrama__fake_1"


def rows(readme):
    """Returns [(variant, transformation, verdict)] of the README's table (header and rule skipped)."""
    out = []
    for line in open(readme):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 3 or not line.startswith("|") or set(cells[0]) <= set("-: ") or cells[0] == "variant":
            continue
        out.append(tuple(c.strip("`") for c in cells))
    return out


def boundary(kitcell):
    """Returns the (x0 + x1, y0 + y1) sums of the kit cell KITCELL's boundary box (prBoundary 235/4,
    else its whole bounding box), in um: a mirror about the boundary's middle is x -> sum - x."""
    kl = db.Layout()
    kl.read(os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                         "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    c = kl.cell(kitcell)
    if c is None:
        raise ValueError("no kit cell " + kitcell)
    li = kl.find_layer(235, 4)
    box = c.dbbox_per_layer(li) if li is not None and not c.dbbox_per_layer(li).empty() else c.dbbox()
    return box.left + box.right, box.bottom + box.top


def step(text, sums):
    """Returns the DCplxTrans (um) of one transformation step TEXT (SUMS: the boundary's x0 + x1
    and y0 + y1, for a mirror given without its formula); raises ValueError if unread."""
    t = text.strip()
    if t == "none":
        return db.DCplxTrans()
    m = re.fullmatch(r"moved ([-\d.]+) (right|left|up|down)(?: and ([-\d.]+) (right|left|up|down))?", t)
    if m:
        dx = dy = 0.0
        for amount, way in ((m.group(1), m.group(2)), (m.group(3), m.group(4))):
            if amount is None:
                continue
            v = float(amount) * (1 if way in ("right", "up") else -1)
            if way in ("right", "left"):
                dx += v
            else:
                dy += v
        return db.DCplxTrans(dx, dy)
    m = re.fullmatch(r"mirrored left-right(?: \(x -> ([\d.]+) - x\))?", t)
    if m:
        return db.DCplxTrans(float(m.group(1) or sums[0]), 0) * db.DCplxTrans.M90
    m = re.fullmatch(r"mirrored top-bottom(?: \(y -> ([\d.]+) - y\))?(?:, as in a flipped row)?", t)
    if m:
        return db.DCplxTrans(0, float(m.group(1) or sums[1])) * db.DCplxTrans.M0
    m = re.fullmatch(r"rotated 180(?: \(x -> ([\d.]+) - x, y -> ([\d.]+) - y\))?", t)
    if m:
        return db.DCplxTrans(float(m.group(1) or sums[0]), float(m.group(2) or sums[1])) * db.DCplxTrans.R180
    raise ValueError(t)


def transformation(text, kitcell):
    """Returns the KLayout string of the whole transformation TEXT of KITCELL (steps in order)."""
    t = db.DCplxTrans()
    sums = boundary(kitcell)
    for s in re.split(r",? then ", text):
        t = step(s, sums) * t
    return str(t)


def verdict_ok(verdict, rc, out):
    """Returns True when kit_xor.py's exit code RC and line OUT give VERDICT."""
    m = re.fullmatch(r"equal to (sky130_fd_sc_hd__\w+)", verdict)
    if m:
        return rc == 1 and ("= %s " % m.group(1)) in out
    if verdict == "no kit cell equal":
        return rc == 0
    raise ValueError("verdict '%s'" % verdict)


def run(case, work, root):
    """Returns (ok, summary) of every row of CASE's table, made in WORK."""
    table = rows(os.path.join(case, "README.md"))
    if not table:
        return False, "no table of variants in %s/README.md" % case
    got = []
    for variant, how, verdict in table:
        gds = os.path.join(work, variant + ".gds")
        built = re.fullmatch(r"(vetrama__\w+) as built", how)
        if built:
            gds = os.path.join(root, "build/gds", built.group(1) + ".gds")
            if not os.path.exists(gds):
                return False, "%s: not built: %s" % (variant, gds)
        else:
            kitcell = re.search(r"sky130_fd_sc_hd__\w+", verdict) or re.search(r"sky130_fd_sc_hd__\w+", open(os.path.join(case, "README.md")).read())
            try:
                trans = transformation(how, kitcell.group(0))
            except ValueError as e:
                return False, "%s: cannot read the transformation '%s'" % (variant, e)
            r = subprocess.run([PY, os.path.join(root, "src/verify/kit_copy.py"), kitcell.group(0), NAME, gds,
                                "--trans", trans], capture_output=True, text=True)
            if r.returncode:
                return False, "%s: kit_copy failed: %s" % (variant, (r.stdout + r.stderr).strip())
        r = subprocess.run([PY, os.path.join(root, "src/verify/kit_xor.py"), os.path.join(work, "none"), gds],
                           capture_output=True, text=True)
        out = r.stdout.strip()
        if r.returncode == 2 or not verdict_ok(verdict, r.returncode, out):
            return False, "%s (%s): must be '%s', got: %s" % (variant, how, verdict, out or r.stderr.strip())
        got.append("%s: %s" % (variant, "equal" if r.returncode else "none equal"))
    return True, "%d variants as the README states (%s)" % (len(got), "; ".join(got))


def main():
    case, work = sys.argv[1], sys.argv[2]
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    os.makedirs(os.path.join(work, "none"), exist_ok=True)
    ok, line = run(case, work, root)
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
