#!/usr/bin/env python3
"""pin_report.py LEF < "CELL PIN ORIENT" lines: prints each with the pin's li1 rectangles and
the met1 OBS rectangles that lie over it or within a via pad and met1.2 spacing of it (cell
coordinates, um): what keeps the router from dropping an mcon on the pin."""
import re
import sys

PAD = 0.145 + 0.14   # half the L1M1 via's met1 pad (0.29) plus met1.2 spacing (0.14)


def rects(text, layer):
    """Returns the RECTs (x0, y0, x1, y1) of LAYER in a LEF PORT/OBS text."""
    out, cur = [], None
    for line in text.splitlines():
        m = re.match(r"\s*LAYER (\S+)", line)
        if m:
            cur = m.group(1)
        m = re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+)", line)
        if m and cur == layer:
            out.append(tuple(float(v) for v in m.groups()))
    return out


def near(a, b, d):
    """Returns True if rectangles A and B are closer than D."""
    return a[0] - d < b[2] and b[0] - d < a[2] and a[1] - d < b[3] and b[1] - d < a[3]


def main():
    lef = open(sys.argv[1]).read()
    for line in sys.stdin:
        cell, pin, orient = line.split()
        mac = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}", lef, re.S | re.M).group(1)
        p = re.search(rf"^\s*PIN {pin}\n(.*?)^\s*END {pin}", mac, re.S | re.M).group(1)
        obs = re.search(r"^\s*OBS\n(.*?)^\s*END", mac, re.S | re.M)
        li = rects(p, "li1")
        m1 = [o for o in rects(obs.group(1), "met1") if any(near(o, r, PAD) for r in li)] if obs else []
        fmt = lambda rs: " ".join("(%.3f %.3f %.3f %.3f)" % r for r in rs) or "none"
        print(f"{cell} {pin} {orient}: li1 {fmt(li)}; met1 OBS near it {fmt(m1)}")


if __name__ == "__main__":
    main()
