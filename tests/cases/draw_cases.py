#!/usr/bin/env python3
"""Draw the bad-input schematics of tests/cases/ (see README.md there).

Each case is a small cell drawn like the library cells (cells/draw_cells.py) with one
defect.  All of them netlist with xschem; the synthesiser must reject each one.
Usage: python3 tests/cases/draw_cases.py [OUTDIR]
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "cells"))
import draw_cells as dc  # noqa: E402

POWER = ["VPWR", "VPB", "VNB", "VGND"]


def cell(name, cols, inputs, outputs, power, note, edit=None):
    s = dc.Sch()
    x = 0
    for col in cols:
        if col["kind"] == "stack":
            x += s.stack_column(x, col)
        else:
            x += s.tg_column(x + 40, col) + 40
    idx = 0
    for i, p in enumerate(power):
        idx += 1
        s.pin("iopin", -380 + i * 120, -260, p, idx)
    for i, p in enumerate(inputs):
        idx += 1
        s.pin("ipin", -200, -60 + 60 * i, p, idx)
    for i, p in enumerate(outputs):
        idx += 1
        s.pin("opin", x + 40, -60 + 60 * i, p, idx)
    s.text(-380, -400, "%s   (bad input: must be rejected)" % name, 0.5)
    s.text(-380, -350, note, 0.3)
    if edit:
        s.lines = [edit(ln) for ln in s.lines]
    return s


def cases():
    inv = dc.inv
    out = {}
    # 1. a device the engine does not know (5 V thick-oxide nfet)
    out["bad_unknown_device"] = cell(
        "bad_unknown_device", [inv("A", "Y", 0.84, 1.10)], ["A"], ["Y"], POWER,
        "MN1 is sky130_fd_pr__nfet_g5v0d10v5, not nfet_01v8.",
        lambda ln: ln.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_g5v0d10v5.sym")
        .replace("model=nfet_01v8", "model=nfet_g5v0d10v5").replace("L=0.15", "L=0.5")
        if "nfet_01v8" in ln else ln)
    # 2. a transistor narrower than the 0.36 um diffusion minimum
    out["bad_narrow_w"] = cell(
        "bad_narrow_w", [inv("A", "Y", 0.30, 1.10)], ["A"], ["Y"], POWER,
        "MN1 has W=0.30 (below 0.36 um).")
    # 3. a gate on a net that nothing drives and that is not a pin
    out["bad_floating_gate"] = cell(
        "bad_floating_gate",
        [inv("A", "A_B", 0.42, 0.55), inv("A_BB", "X", 0.84, 1.10)], ["A"], ["X"], POWER,
        "The output stage gates are on A_BB, driven by nothing and not a pin (A_B is meant).")
    # 4. no VGND pin: the nfet source net VGND is an internal net of the cell
    out["bad_missing_vgnd"] = cell(
        "bad_missing_vgnd", [inv("A", "Y", 0.84, 1.10)], ["A"], ["Y"],
        ["VPWR", "VPB", "VNB"], "No VGND pin (the nfet source is on an internal net VGND).")
    # 5. misspelt power pin VPRW instead of VPWR
    out["bad_misspelt_pin"] = cell(
        "bad_misspelt_pin", [inv("A", "Y", 0.84, 1.10)], ["A"], ["Y"],
        ["VPRW", "VPB", "VNB", "VGND"], "The supply pin and the pfet source are VPRW, not VPWR.",
        lambda ln: ln.replace("lab=VPWR", "lab=VPRW"))
    # 6. one device from VPWR straight to VGND: a rail-to-rail short through a channel
    out["bad_rail_short"] = cell(
        "bad_rail_short",
        [inv("A", "Y", 0.84, 1.10),
         dict(kind="stack", p=[("A", 0.55)], out="VGND", n=[])],
        ["A"], ["Y"], POWER,
        "MP2 has source VPWR and drain VGND (gate A): it shorts the rails whenever A=0.")
    # 7. an output pin that no device touches: a pin net the router cannot complete
    out["bad_dangling_pin"] = cell(
        "bad_dangling_pin", [inv("A", "Y", 0.84, 1.10)], ["A"], ["Y", "Z"], POWER,
        "Output pin Z connects to no device.")
    # 8. a circuit whose nets cannot all be routed: one series N stack with its gates A1..A12 in
    #    order, one series P stack with the same gates interleaved (A6 A12 A5 A11 ...), so that
    #    whatever the placement, more gate nets must cross one column than the cell has tracks
    g = ["A%d" % i for i in range(1, 13)]
    perm = [5, 11, 4, 10, 3, 9, 2, 8, 1, 7, 0, 6]
    out["bad_unroutable"] = cell(
        "bad_unroutable",
        [dict(kind="stack", p=[(g[i], 0.79) for i in perm], pmid=["p%d" % i for i in range(1, 12)],
              out="Y", n=[(x, 0.52) for x in g], nmid=["n%d" % i for i in range(1, 12)])],
        g, ["Y"], POWER,
        "Series N stack A1..A12, series P stack A6 A12 A5 A11 A4 A10 A3 A9 A2 A8 A1 A7: no gate"
        " order shares more than a few columns, and the rest cross the cell on too few tracks.")
    # 9. the nand2 of issue 13: series nfets of W=0.65, wider than the 0.52 N band, yet two
    #    fingers of 0.325 would be narrower than the models' 0.42 minimum: no finger count folds it
    out["bad_unfoldable_nand2"] = cell(
        "bad_unfoldable_nand2",
        [dict(kind="stack", p=[("A", 0.79)], out="Y", n=[("A", 0.65), ("B", 0.65)], nmid=["n1"]),
         dict(kind="stack", p=[("B", 0.79)], out="Y", n=[])],
        ["A", "B"], ["Y"], POWER,
        "Series nfets of W=0.65: one finger is wider than the 0.52 N band, two are 0.325 (below 0.42).")
    # 10. an inverter whose pfet W=0.82 cannot fold: one finger is wider than the 0.79 P band,
    #     two are 0.41, below the 0.42 minimum finger
    out["bad_unfoldable_p"] = cell(
        "bad_unfoldable_p", [inv("A", "Y", 0.52, 0.82)], ["A"], ["Y"], POWER,
        "MP1 has W=0.82: one finger is wider than the 0.79 P band, two are 0.41 (below 0.42).")
    # 11. an always-on nfet (gate on VPWR) in series in an inverter's N stack: a gate tied to a
    #     supply rail, which the engine does not draw (it routes gates on signal nets only)
    out["bad_rail_gate_n"] = cell(
        "bad_rail_gate_n",
        [dict(kind="stack", p=[("A", 0.79)], out="Y", n=[("VPWR", 0.52), ("A", 0.52)], nmid=["n1"])],
        ["A"], ["Y"], POWER,
        "MN1's gate is on VPWR (an always-on nfet in series): a gate tied to a supply rail.")
    # 12. an always-on pfet (gate on VGND) in series in an inverter's P stack
    out["bad_rail_gate_p"] = cell(
        "bad_rail_gate_p",
        [dict(kind="stack", p=[("A", 0.79), ("VGND", 0.79)], pmid=["p1"], out="Y", n=[("A", 0.52)])],
        ["A"], ["Y"], POWER,
        "MP2's gate is on VGND (an always-on pfet in series): a gate tied to a supply rail.")
    return out


def good_cases():
    """Static cells the library does not contain: each must come out DRC- and LVS-clean."""
    out = {}
    out["new_nand2"] = cell(
        "new_nand2",
        [dict(kind="stack", p=[("A", 0.79)], out="Y", n=[("A", 0.52), ("B", 0.52)], nmid=["n1"]),
         dict(kind="stack", p=[("B", 0.79)], out="Y", n=[])],
        ["A", "B"], ["Y"], POWER, "Y = !(A & B): a cell the engine has never been shown.")
    out["new_a21oi"] = cell(
        "new_a21oi",
        [dict(kind="stack", p=[("A1", 0.79), ("B1", 0.79)], pmid=["pm"], out="Y",
              n=[("A1", 0.52), ("A2", 0.52)], nmid=["nm"]),
         dict(kind="stack", p=[("A2", 0.79)], out="pm", n=[]),
         dict(kind="stack", p=[], out="Y", n=[("B1", 0.52)])],
        ["A1", "A2", "B1"], ["Y"], POWER, "Y = !((A1 & A2) | B1): a cell the engine has never been shown.")
    # Issue 14: the static gates of hd's list at the drive unit (one finger of N 0.52 / P 0.79 per
    # device, series devices at the same widths), and a drive-2 nand2 (two such fingers a device).
    out["new_nor2"] = cell(
        "new_nor2",
        [dict(kind="stack", p=[("A", 0.79), ("B", 0.79)], pmid=["p1"], out="Y", n=[("A", 0.52)]),
         dict(kind="stack", p=[], out="Y", n=[("B", 0.52)])],
        ["A", "B"], ["Y"], POWER, "Y = !(A | B): a cell the engine has never been shown.")
    out["new_o21ai"] = cell(
        "new_o21ai",
        [dict(kind="stack", p=[("A2", 0.79), ("A1", 0.79)], pmid=["pm"], out="Y",
              n=[("B1", 0.52), ("A1", 0.52)], nmid=["nm"]),
         dict(kind="stack", p=[("B1", 0.79)], out="Y", n=[]),
         dict(kind="stack", p=[], out="nm", n=[("A2", 0.52)])],
        ["A1", "A2", "B1"], ["Y"], POWER, "Y = !((A1 | A2) & B1): a cell the engine has never been shown.")
    out["new_nand3"] = cell(
        "new_nand3",
        [dict(kind="stack", p=[("A", 0.79)], out="Y", n=[("A", 0.52), ("B", 0.52), ("C", 0.52)],
              nmid=["n1", "n2"]),
         dict(kind="stack", p=[("B", 0.79)], out="Y", n=[]),
         dict(kind="stack", p=[("C", 0.79)], out="Y", n=[])],
        ["A", "B", "C"], ["Y"], POWER, "Y = !(A & B & C): a cell the engine has never been shown.")
    out["new_nand2_2"] = cell(
        "new_nand2_2",
        [dict(kind="stack", p=[("A", 1.58)], out="Y", n=[("A", 1.04), ("B", 1.04)], nmid=["n1"]),
         dict(kind="stack", p=[("B", 1.58)], out="Y", n=[])],
        ["A", "B"], ["Y"], POWER, "Y = !(A & B) at drive 2 (two fingers a device): a cell the engine has never been shown.")
    for name, s in out.items():
        s.text(-380, -450, "(good input: must synthesise clean)", 0.4)
    return out


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else HERE
    for name, s in list(cases().items()) + list(good_cases().items()):
        s.save(os.path.join(outdir, name + ".sch"))


if __name__ == "__main__":
    main()
