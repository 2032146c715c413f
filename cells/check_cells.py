#!/usr/bin/env python3
"""Netlist every cells/*.sch with xschem (LVS mode, kit xschemrc) into a temporary
folder and compare the result with the circuits described in draw_cells.py:
the .subckt exists with *.PININFO, the pins are the expected ones, and every device
(type, drain/source, gate, body, W, L, nf, m) is the intended one.

Usage: python3 cells/check_cells.py          (exit 1 on any mismatch)
Netlists go to a temporary folder and are never written into the repository.
"""
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import draw_cells  # noqa: E402

RC = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("PDK") or "sky130A",
                  "libs.tech/xschem/xschemrc")


def netlist(sch, outdir):
    cell = os.path.splitext(os.path.basename(sch))[0]
    r = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", RC, "--tcl",
                        "set lvs_netlist 1", "-o", outdir, "-N", cell + ".spice", sch],
                       capture_output=True, text=True, cwd=os.path.dirname(sch))
    path = os.path.join(outdir, cell + ".spice")
    return r, (open(path).read() if os.path.exists(path) else "")


def parse(text):
    lines, cur = [], ""
    for ln in text.splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    if cur:
        lines.append(cur)
    sub, pins, devs = None, None, []
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            sub, ports = t[1], t[2:]
        elif t[0] == "*.PININFO":
            pins = dict(x.split(":") for x in t[1:])
        elif t[0][0] in "Xx" and sub:
            kv = dict(x.split("=") for x in t[6:])
            devs.append((t[0][1:], t[1], t[2], t[3], t[4], t[5], kv))
    return sub, ports if sub else None, pins, devs


def main():
    tmp = tempfile.mkdtemp(prefix="vetrama_cells_")
    bad = 0
    n = 0
    for name, c in draw_cells.CELLS.items():
        sch = os.path.join(HERE, name + ".sch")
        # rebuild the expected device list exactly as draw_cells does
        exp = draw_cells.draw(name, c, tmp)
        r, text = netlist(sch, tmp)
        sub, ports, pins, devs = parse(text)
        errs = []
        if r.returncode != 0:
            errs.append("xschem exit %d: %s" % (r.returncode, r.stderr.strip()[:200]))
        if sub != name:
            errs.append("no .subckt %s" % name)
        want_pins = set(c["inputs"] + c["outputs"] + ["VPWR", "VGND", "VPB", "VNB"])
        if not pins or set(pins) != want_pins:
            errs.append("PININFO %s != %s" % (pins, sorted(want_pins)))
        elif ports is None or set(ports) != want_pins:
            errs.append("subckt ports %s" % ports)
        else:
            for p in c["inputs"]:
                if pins[p] != "I":
                    errs.append("pin %s dir %s" % (p, pins[p]))
            for p in c["outputs"]:
                if pins[p] != "O":
                    errs.append("pin %s dir %s" % (p, pins[p]))
        got = {}
        for (dn, d, g, sr, b, model, kv) in devs:
            got[dn] = (model, frozenset((d, sr)), g, b, float(kv.get("W", 0)),
                       kv.get("L"), kv.get("nf"), kv.get("m"))
        want = {}
        for (dn, k, d, g, sr, b, w, ln) in exp:
            model = "sky130_fd_pr__%sfet_01v8" % k
            want[dn] = (model, frozenset((d, sr)), g, b, float(draw_cells.fmt_w(w)),
                        draw_cells.fmt_w(ln), "1", "1")
        if got != want:
            for dn in sorted(set(got) | set(want)):
                if got.get(dn) != want.get(dn):
                    errs.append("%s: got %s want %s" % (dn, got.get(dn), want.get(dn)))
        n += 1
        if errs:
            bad += 1
            print("FAIL %s" % name)
            for e in errs:
                print("   " + e)
        else:
            print("ok   %-22s %2d devices, pins %s" % (name, len(devs), " ".join(ports)))
    print("%d cells, %d failed (netlists in %s)" % (n, bad, tmp))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
