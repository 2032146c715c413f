#!/usr/bin/env python3
"""Draw the vetrama logic-cell schematics (.sch) and symbols (.sym) for xschem 3.4.

The circuits below are the designer's description of each cell: columns of
stacked P/N devices (CMOS stages, tri-state stacks, tie devices) and
transmission gates.  This script only places them on the xschem canvas
(one column per stage, signal flow left to right, VPWR on top, VGND at the
bottom, labels on every terminal) and writes ordinary xschem files.

Usage: python3 cells/draw_cells.py [OUTDIR]     (default: the cells/ folder)
"""
import os
import sys

XSCHEM_HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NFET_PROPS = ("name={name}\nL={l}\nW={w}\nnf=1\nmult=1\n"
              "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
              "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
              "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
              "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
              "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
              "sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n")

P_W = {}   # filled per cell for the README


def fmt_w(w):
    s = ("%.3f" % w).rstrip("0").rstrip(".")
    return s


class Sch:
    def __init__(self):
        self.lines = []
        self.nlab = 0
        self.np = 0
        self.nn = 0
        self.devices = []   # (name, type, d, g, s, b, w, l) for the README / checks

    def wire(self, x1, y1, x2, y2, lab):
        self.lines.append("N %g %g %g %g {lab=%s}" % (x1, y1, x2, y2, lab))

    def label(self, x, y, lab, right=False, rot=0):
        self.nlab += 1
        self.lines.append("C {lab_pin.sym} %g %g %d %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, rot, 1 if right else 0, self.nlab, lab))

    def text(self, x, y, txt, size=0.3, layer=None):
        txt = txt.replace("{", "\\{").replace("}", "\\}")
        attr = "layer=%d" % layer if layer is not None else ""
        self.lines.append("T {%s} %g %g 0 0 %g %g {%s}" % (txt, x, y, size, size, attr))

    def pin(self, kind, x, y, lab, idx):
        # kind: ipin, opin, iopin
        self.lines.append("C {%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (kind, x, y, idx, lab))

    def fet(self, kind, x, y, w, l=0.15):
        if kind == "n":
            self.nn += 1
            name = "MN%d" % self.nn
            sym, model = "sky130_fd_pr/nfet_01v8.sym", "nfet_01v8"
        else:
            self.np += 1
            name = "MP%d" % self.np
            sym, model = "sky130_fd_pr/pfet_01v8.sym", "pfet_01v8"
        props = NFET_PROPS.format(name=name, w=fmt_w(w), l=fmt_w(l), model=model)
        self.lines.append("C {%s} %g %g 0 0 {%s}" % (sym, x, y, props))
        return name

    # ---- drawing primitives for one device with labelled gate and body ----
    def device(self, kind, x, y, gate, w, top, bot, l=0.15):
        """Device at (x,y); gate stub to the left with a label, body to the right.
        top/bot: nets of the upper and lower diffusion terminal (labels are added
        by the caller through wires)."""
        name = self.fet(kind, x, y, w, l)
        self.wire(x - 60, y, x - 20, y, gate)
        self.label(x - 60, y, gate)
        body = "VNB" if kind == "n" else "VPB"
        self.wire(x + 20, y, x + 50, y, body)
        self.label(x + 50, y, body, right=True)
        # nfet: D top, S bottom; pfet: S top, D bottom
        if kind == "n":
            d, s = top, bot
        else:
            s, d = top, bot
        self.devices.append((name, kind, d, gate, s, body, w, l))
        return name

    def stack_column(self, x, col):
        """A CMOS column: P devices from VPWR down to the output, N devices from
        the output down to VGND.  col = dict(p=[(gate,W)..] top->bottom,
        pmid=[nets], out=net, n=[(gate,W)..] top->bottom, nmid=[nets],
        nout=net (only when P and N drains are different nets, e.g. tie cell)."""
        p, n = col.get("p", []), col.get("n", [])
        out = col["out"]
        nout = col.get("nout", out)
        pnets = ["VPWR"] + col.get("pmid", []) + [out] if p else ["VPWR"]
        nnets = [nout] + col.get("nmid", []) + ["VGND"] if n else ["VGND"]
        assert len(pnets) == len(p) + 1 and len(nnets) == len(n) + 1, col
        y = 0
        # VPWR stub
        if p:
            self.wire(x + 20, y - 60, x + 20, y - 30, "VPWR")
            self.label(x + 20, y - 60, "VPWR", right=True, rot=0)
        for i, (g, w, *l) in enumerate(p):
            self.device("p", x, y, g, w, pnets[i], pnets[i + 1], *l)
            if i < len(p) - 1:
                mid = pnets[i + 1]
                self.wire(x + 20, y + 30, x + 20, y + 50, mid)
                self.wire(x + 20, y + 50, x + 20, y + 70, mid)
                self.wire(x + 20, y + 50, x + 60, y + 50, mid)
                self.label(x + 60, y + 50, mid, right=True)
                y += 100
        ypd = y + 30                      # last P drain
        ynd = ypd + 80                    # first N drain
        yout = ypd + 40
        if p and n and out == nout:
            self.wire(x + 20, ypd, x + 20, yout, out)
            self.wire(x + 20, yout, x + 20, ynd, out)
            self.wire(x + 20, yout, x + 100, yout, out)
            self.label(x + 100, yout, out, right=True)
        else:
            if p:
                self.wire(x + 20, ypd, x + 20, ypd + 20, out)
                self.wire(x + 20, ypd + 20, x + 80, ypd + 20, out)
                self.label(x + 80, ypd + 20, out, right=True)
            if n:
                self.wire(x + 20, ynd, x + 20, ynd - 20, nout)
                self.wire(x + 20, ynd - 20, x + 80, ynd - 20, nout)
                self.label(x + 80, ynd - 20, nout, right=True)
        y = ynd + 30
        for j, (g, w, *l) in enumerate(n):
            self.device("n", x, y, g, w, nnets[j], nnets[j + 1], *l)
            if j < len(n) - 1:
                mid = nnets[j + 1]
                self.wire(x + 20, y + 30, x + 20, y + 50, mid)
                self.wire(x + 20, y + 50, x + 20, y + 70, mid)
                self.wire(x + 20, y + 50, x + 60, y + 50, mid)
                self.label(x + 60, y + 50, mid, right=True)
                y += 100
        if n:
            self.wire(x + 20, y + 30, x + 20, y + 60, "VGND")
            self.label(x + 20, y + 60, "VGND", right=True)
        return 260

    def tg_column(self, x, col):
        """Transmission gate: pfet and nfet side by side, both between nets a (top)
        and b (bottom).  col = dict(a=, b=, ng=, pg=, wn=, wp=)."""
        a, b = col["a"], col["b"]
        y = 110
        xp, xn = x, x + 200
        self.device("p", xp, y, col["pg"], col["wp"], a, b)
        self.device("n", xn, y, col["ng"], col["wn"], a, b)
        for (yy, yt, net) in ((y - 30, y - 70, a), (y + 30, y + 70, b)):
            self.wire(xp + 20, yy, xp + 20, yt, net)
            self.wire(xn + 20, yy, xn + 20, yt, net)
            self.wire(xp + 20, yt, xp + 110, yt, net)
            self.wire(xp + 110, yt, xn + 20, yt, net)
            self.label(xp + 110, yt, net, right=True)
        return 380

    def save(self, path):
        with open(path, "w") as f:
            f.write(XSCHEM_HDR)
            f.write("\n".join(self.lines) + "\n")


def sym_file(path, cell, inputs, outputs, descr):
    """A box symbol: inputs left, outputs right, VPWR/VPB top, VGND/VNB bottom.
    Pin order (the .subckt order): inputs, VGND VNB VPB VPWR, outputs (as the kit)."""
    h = max(len(inputs), len(outputs), 2) * 20 + 20
    w = 140
    L = []
    L.append("v {xschem version=3.4.7 file_version=1.2}")
    L.append("G {}")
    L.append("K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}")
    L.append("V {}\nS {}\nE {}")
    L.append("L 4 -%d -%d %d -%d {}" % (w // 2, h // 2, w // 2, h // 2))
    L.append("L 4 -%d %d %d %d {}" % (w // 2, h // 2, w // 2, h // 2))
    L.append("L 4 -%d -%d -%d %d {}" % (w // 2, h // 2, w // 2, h // 2))
    L.append("L 4 %d -%d %d %d {}" % (w // 2, h // 2, w // 2, h // 2))
    pins = []
    for i, p in enumerate(inputs):
        y = -h // 2 + 20 + i * 20
        x = -w // 2 - 20
        pins.append((p, "in", x, y))
        L.append("L 4 %d %d %d %d {}" % (x, y, -w // 2, y))
        L.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, -w // 2 + 4, y - 6))
    for p, x in (("VGND", -30), ("VNB", 30)):
        y = h // 2 + 20
        pins.append((p, "inout", x, y))
        L.append("L 4 %d %d %d %d {}" % (x, h // 2, x, y))
        L.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, x - 14, h // 2 - 18))
    for p, x in (("VPB", 30), ("VPWR", -30)):
        y = -h // 2 - 20
        pins.append((p, "inout", x, y))
        L.append("L 4 %d %d %d %d {}" % (x, y, x, -h // 2))
        L.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (p, x - 14, -h // 2 + 4))
    for i, p in enumerate(outputs):
        y = -h // 2 + 20 + i * 20
        x = w // 2 + 20
        pins.append((p, "out", x, y))
        L.append("L 4 %d %d %d %d {}" % (w // 2, y, x, y))
        L.append("T {%s} %d %d 0 1 0.2 0.2 {}" % (p, w // 2 - 4, y - 6))
    # order the pin boxes: inputs, VGND, VNB, VPB, VPWR, outputs
    order = list(inputs) + ["VGND", "VNB", "VPB", "VPWR"] + list(outputs)
    byname = {p[0]: p for p in pins}
    for p in order:
        _, d, x, y = byname[p]
        L.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, d))
    L.append("T {@symname} -%d %d 0 0 0.25 0.25 {}" % (w // 2, -h // 2 - 44))
    L.append("T {@name} %d %d 0 0 0.25 0.25 {}" % (w // 2 - 30, h // 2 + 24))
    L.append("T {%s} -%d %d 0 0 0.18 0.18 {}" % (descr, w // 2, -h // 2 - 70))
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def inv(a, y, wn, wp, l=0.15):
    """Inverter; L: the gate length of its N and P (one gate column: the engine draws a column's
    poly at one length)."""
    return dict(kind="stack", p=[(a, wp, l)], out=y, n=[(a, wn, l)])


def tri(a, en, en_b, y, wn, wp, pmid, nmid, en_wn=None, en_wp=None):
    """Tri-state inverter: P: VPWR -[a]- pmid -[en_b]- y ; N: y -[en]- nmid -[a]- VGND.
    WN/WP the data devices' widths, EN_WN/EN_WP the enables' (default: the same)."""
    en_wn = wn if en_wn is None else en_wn
    en_wp = wp if en_wp is None else en_wp
    return dict(kind="stack", p=[(a, wp), (en_b, en_wp)], pmid=[pmid], out=y,
                n=[(en, en_wn), (a, wn)], nmid=[nmid])


def tg(a, b, ng, pg, wn, wp):
    return dict(kind="tg", a=a, b=b, ng=ng, pg=pg, wn=wn, wp=wp)


# The library's unit of drive: one finger per output-path device at the template's full band
# widths (N 0.52, P 0.79). Drive k has k such fingers per output-path device (total W; the engine
# folds it into k fingers); stacks stay stacks (a tri-state's drive-k output is k parallel stacks
# of one-finger devices).
UNIT = (0.52, 0.79)
OUT = {d: (d * UNIT[0], d * UNIT[1]) for d in (1, 2, 4)}
# Inner stages a data input meets first (buffer inputs, mux data inverters and gates, the ebufn A
# inverter): one finger at the full band widths. The first stage sets the path's VM and its
# sigma(VM) (Pelgrom: sigma ~ 1/sqrt(W L)); a full-band finger costs no width over a narrower one
# (one gate column either way) and gives the smallest sigma(VM) a single finger can.
FIRST = UNIT

CELLS = {}


def add(name, inputs, outputs, func, cols, note):
    CELLS[name] = dict(inputs=inputs, outputs=outputs, func=func, cols=cols, note=note)


SIZING = ("Sizing: total W per device in um (L=0.15, nf=1, the engine folds): N band <= 0.52,"
          " P band <= 0.79. Every finger >= 0.42 (not the DRC minimum 0.36): the kit's ngspice models"
          " (combined/continuous, nshort/pshort) have no bin below W=0.42 at L=0.15, so a 0.36"
          " device or finger cannot be simulated, neither from this schematic nor from an"
          " extracted layout.")

for d in (1, 2, 4):
    wn, wp = OUT[d]
    add("vetrama__inv_%d" % d, ["A"], ["Y"], "Y = !A", [inv("A", "Y", wn, wp)],
        "N %s, P %s (%d finger%s each of 0.52 / 0.79: drive %d in the library's unit)."
        % (fmt_w(wn), fmt_w(wp), d, "s" if d > 1 else "", d))

# buffers: an input stage of one full-band finger, the output stage the inverter of the same drive.
for d in (1, 2, 4):
    wn, wp = OUT[d]
    bn, bp = FIRST
    add("vetrama__buf_%d" % d, ["A"], ["X"], "X = A",
        [inv("A", "A_B", bn, bp), inv("A_B", "X", wn, wp)],
        "Input stage N %s / P %s (one finger: the input sees one gate pair; the full band sets VM"
        " and gives the smallest sigma(VM) of one finger), output stage N %s / P %s (drive %d)."
        % (fmt_w(bn), fmt_w(bp), fmt_w(wn), fmt_w(wp), d))

add("vetrama__conb_1", [], ["HI", "LO"], "HI = 1, LO = 0 (tie cell)",
    [dict(kind="stack", p=[("LO", 0.55)], out="HI", n=[("HI", 0.42)], nout="LO")],
    "Cross-coupled tie pair: pfet VPWR->HI gated by LO, nfet VGND->LO gated by HI. Only the"
    " HI=1/LO=0 state is stable (leakage of the off devices pulls back from the other one)."
    " No gate is tied to a rail directly.")

# Tri-state output stages: k parallel stacks of one finger a device at drive k (N 0.52, P 0.79),
# each stack with its own inner nodes (a node inside a stack of one-finger devices needs no contact
# and no wire). The enable inverter (TE or TE_B, the select path) N 0.42 / P 0.55 at drives 1 and
# 2 (it drives one or two stacks' enable gates), one full-band finger at drive 4 (four stacks).
ENINV = {1: (0.42, 0.55), 2: (0.42, 0.55), 4: UNIT}
# ebufn_1 keeps the drive unit's stack and a full-band A inverter: its energy target (<= 0.9 x hd
# at FO4) was met only with the stack's A_B devices narrower (N 0.42 / P 0.55, with an A inverter
# N 0.52 / P 0.66 at L=0.175: 22.13 fJ, 0.89 x hd, sigma(VM) 22.4 mV), which leaves its drive at
# 0.67x hd's pull-down and 0.85x its pull-up, under the drive-hd check's 0.75x and 1.00x, and
# ebufn_2 then 2.26x / 2.43x it, outside the drive-ladder check's 10 %.
TRI_STACKS = {1: 1, 2: 2, 4: 4}
# Enables on the rail side, as hd has them (the data devices next to the output, whose input
# edges then need not charge the stack node), where the engine made the cell no wider: einvp_1,
# einvn_1 (there a site narrower, as hd's), einvp_2, einvn_2 (with SHARED, a site narrower),
# einvp_4, einvn_4, ebufn_1, ebufn_2, ebufn_4 (with SHARED; SHARED with its enables next to Z
# routed nowhere) and mux2t_4. mux2t_1 and mux2t_2 keep theirs next to A_SEL_B (their S path is
# slower with S on the devices far from A_SEL_B).
RAIL_SIDE = {"vetrama__einvp_1", "vetrama__einvn_1", "vetrama__einvp_2", "vetrama__einvn_2",
             "vetrama__einvp_4", "vetrama__einvn_4", "vetrama__ebufn_1", "vetrama__ebufn_2",
             "vetrama__ebufn_4", "vetrama__mux2t_4"}


# Tri-state stages whose stacks share one inner node per row (as hd's einvp_2 does), their P
# enables 0.73 um (the template's P band less the high poly strap's notch, strap_pdiff_y0): the
# engine then puts each N enable and P enable in one split column, the N enables joined by a low
# poly strap and the P enables by a high one (docs/engine.md).
# einvp_2 and einvn_2: 7 sites instead of 9 (hd's width); einvp_4 and einvn_4 12
# sites instead of 15, ebufn_4 (its enables on the rail side) 14 instead of 16 (the engine's
# covers joined where like gates meet: the enables in one run, the data devices in another, as in
# hd's einvp_4). Where the enable inverter's input is the P enables' gate net (einvn: TE_B), its P
# is SPLIT_PE as well (inv_p), so that the high poly strap joins its gate to the P enables' halves:
# one island and one pad for all of them (einvn_4: 13 sites with its P at 0.79). Tried and not
# kept: ebufn_2 (12 sites against 10); ebufn_4's TE inverter P at 0.73 (14 sites all the same,
# 5.98 um without wires against 6.44).
SHARED = {"vetrama__einvp_2", "vetrama__einvn_2", "vetrama__einvp_4", "vetrama__einvn_4",
          "vetrama__ebufn_4"}
SPLIT_PE = 0.73


def inv_p(wp, pin, shared):
    """Returns the width of the enable inverter's P (WP as sized) in a cell whose stacks share their
    inner nodes (SHARED): at most SPLIT_PE where its input PIN is the P enables' gate net (TE_B),
    so that one high poly strap joins its gate to theirs."""
    return min(wp, SPLIT_PE) if shared and pin == "TE_B" else wp


def stack_order(col, rail):
    """Returns the tri-state stack column COL (tri()) with its enables moved to the rail side
    (the data devices next to the output) if RAIL."""
    if rail:
        col["p"] = col["p"][::-1]
        col["n"] = col["n"][::-1]
    return col


def tri_stage(a, stacks, rail, data=UNIT, shared=False):
    """Returns the tri-state output stage of STACKS parallel stacks of one unit finger a device,
    driven by A into Z, enables on the rail side if RAIL, each stack with its own inner nodes, or
    with SHARED one inner node per row for all stacks and the P enables at the width a high poly
    strap's notch leaves (SPLIT_PE); DATA: the data (A) devices' N and P widths."""
    return [stack_order(tri(a, "TE", "TE_B", "Z", data[0], data[1],
                            "p1" if shared else "p%d" % i, "n1" if shared else "n%d" % i,
                            UNIT[0], SPLIT_PE if shared else UNIT[1]), rail)
            for i in range(1, stacks + 1)]


# What SHARED gives each cell (the Design note): its width in sites and without SHARED.
SHARED_SITES = {2: "7 sites, 9 otherwise", 4: "12 sites, 15 otherwise"}


def stage_text(stacks, rail, why="", shared=False, sites=None):
    """Returns the description of a tri-state output stage of STACKS stacks (WHY: why its enables
    stand where they do, if said; SHARED: the stacks share their inner nodes, SITES what that gives,
    by default SHARED_SITES of the stack count)."""
    if shared:
        return ("%d N stacks of 2 x %s and %d P stacks of %s (data) and %s (enable) in series,"
                " sharing one inner node per row, enables on the rail side (A next to Z): the P"
                " enables narrower than the band by the high poly strap's notch, so that each N and"
                " P enable share a split gate column (N halves joined by a low poly strap, P halves"
                " by a high one, as hd's einvp_2; %s)"
                % (stacks, fmt_w(UNIT[0]), stacks, fmt_w(UNIT[1]), fmt_w(SPLIT_PE),
                   sites or SHARED_SITES[stacks]))
    return ("%d N stack%s of 2 x %s and %d P stack%s of 2 x %s in series, enables %s"
            % (stacks, "s" if stacks > 1 else "", fmt_w(UNIT[0]), stacks, "s" if stacks > 1 else "",
               fmt_w(UNIT[1]),
               ("on the rail side (A next to Z%s)" % why) if rail else "next to Z (A on the rail side)"))


for d in (1, 2, 4):
    en, ep = ENINV[d]
    for fam, pin, inner in (("einvp", "TE", "TE_B"), ("einvn", "TE_B", "TE")):
        rail = "vetrama__%s_%d" % (fam, d) in RAIL_SIDE
        shared = "vetrama__%s_%d" % (fam, d) in SHARED
        ip = inv_p(ep, pin, shared)
        add("vetrama__%s_%d" % (fam, d), ["A", pin], ["Z"],
            "Z = TE ? !A : hi-Z" if pin == "TE" else "Z = !TE_B ? !A : hi-Z",
            [inv(pin, inner, en, ip)] + tri_stage("A", TRI_STACKS[d], rail, UNIT, shared),
            "%s inverter N %s / P %s; output (drive %d): %s. A meets the output stack first: its"
            " devices are full-band fingers." % (inner, fmt_w(en), fmt_w(ip), d,
                                                  stage_text(TRI_STACKS[d], rail,
                                                             ", as hd's: 5 sites, 6 the other way" if d == 1 else "",
                                                             shared)))
    # ebufn: an A inverter (the stage A meets first) in front of einvn_d's output stacks, and the
    # TE inverter. At drives 2 and 4 the A inverter is one full-band finger and the stacks are
    # einvn_d's; ebufn_1 has its own sizing (EBUFN_1).
    rail = "vetrama__ebufn_%d" % d in RAIL_SIDE
    shared = "vetrama__ebufn_%d" % d in SHARED
    ip = ep
    (an, ap), al, data = FIRST, 0.15, UNIT
    note = ("A inverter (A_B) N %s / P %s, the stage A meets first (one full-band finger: it sets"
            " VM and sigma(VM)); TE inverter N %s / P %s; then einvn_%d's output (drive %d): %s."
            % (fmt_w(an), fmt_w(ap), fmt_w(en), fmt_w(ip), d, d, stage_text(TRI_STACKS[d], rail, "", shared,
                                                            "14 sites, 16 otherwise")))
    add("vetrama__ebufn_%d" % d, ["A", "TE_B"], ["Z"], "Z = !TE_B ? A : hi-Z",
        [inv("TE_B", "TE", en, ip), inv("A", "A_B", an, ap, al)]
        + tri_stage("A_B", TRI_STACKS[d], rail, data, shared),
        note)

# muxes: the stages a data input meets first (mux2's input inverters, mux2i's and mux2's TGs,
# mux2t_2's and mux2t_4's tri-state inverters) one full-band finger a device; the S_B inverter
# N 0.42 / P 0.55 (the select path); the output inverter of the drive.
INNER = FIRST
SB = (0.42, 0.55)
# mux2t's tri-state inverters: (N, P) of the data devices (A0, A1) and of the enables (S, S_B).
# mux2t_1's are narrower than the full-band finger for its energy target (<= 0.9x hd mux2_1 per
# output transition at FO4): that load is four mux2t_1 A0 inputs (the data devices' gates) and the
# A_SEL_B charge includes the enables' drains. Data devices N 0.5 / P 0.5 keep N near full band
# (sigma(VM) and the corner range grow fastest with a narrower data N); enables N 0.42 / P 0.55
# (the enables hardly move the data paths' VM; a narrower enable P lowers the S path's VM).
MUX2T_DATA = {1: (0.5, 0.5), 2: INNER, 4: INNER}
MUX2T_EN = {1: (0.42, 0.55), 2: INNER, 4: INNER}
for d in (1, 2, 4):
    wn, wp = OUT[d]
    in_n, in_p = INNER
    dn, dp = MUX2T_DATA[d]
    sn, sp = MUX2T_EN[d]
    rail = "vetrama__mux2t_%d" % d in RAIL_SIDE
    where = "on the rail side" if rail else "next to A_SEL_B"
    if (dn, dp) == (sn, sp):
        tri_text = ("N %s / P %s per device into A_SEL_B (the stage A0 and A1 meet first), enables %s"
                    % (fmt_w(dn), fmt_w(dp), where))
    else:
        tri_text = ("into A_SEL_B, enables %s: data devices (A0, A1: met first) N %s"
                    " / P %s, enables (S, S_B) N %s / P %s: under the full-band finger for the FO4"
                    " energy (the load is four A0 inputs; A_SEL_B carries the enables' drains), at"
                    " some cost in VM, VM range and the S path's sigma(VM)"
                    % (where, fmt_w(dn), fmt_w(dp), fmt_w(sn), fmt_w(sp)))
    add("vetrama__mux2t_%d" % d, ["A0", "A1", "S"], ["X"], "X = S ? A1 : A0 (tri-state inverters)",
        [inv("S", "S_B", *SB),
         stack_order(tri("A0", "S_B", "S", "A_SEL_B", dn, dp, "p0", "n0", sn, sp), rail),
         stack_order(tri("A1", "S", "S_B", "A_SEL_B", dn, dp, "p1", "n1", sn, sp), rail),
         inv("A_SEL_B", "X", wn, wp)],
        "S_B inverter N 0.42 / P 0.55; tri-state inverters (A0 on when S=0, A1 on when S=1) %s;"
        " output inverter N %s / P %s (drive %d). Every stage restores: no node has a reduced swing."
        % (tri_text, fmt_w(wn), fmt_w(wp), d))
    add("vetrama__mux2_%d" % d, ["A0", "A1", "S"], ["X"], "X = S ? A1 : A0 (transmission gates)",
        [inv("S", "S_B", *SB),
         inv("A0", "A0_B", in_n, in_p),
         tg("A0_B", "A_SEL_B", "S_B", "S", in_n, in_p),
         inv("A1", "A1_B", in_n, in_p),
         tg("A1_B", "A_SEL_B", "S", "S_B", in_n, in_p),
         inv("A_SEL_B", "X", wn, wp)],
        "Buffered TG mux: input inverters on A0/A1 (N %s / P %s, the stage each data input meets"
        " first: one full-band finger sets VM and sigma(VM)) so the data pins see gates only and"
        " every TG is driven by a restoring stage; full TGs (N %s / P %s, gates S_B/S and S/S_B)"
        " into A_SEL_B (full rail-to-rail swing, no ratioed node); output inverter N %s / P %s"
        " (drive %d) drives X, so X never sees the TG resistance and A_SEL_B is isolated from the"
        " load. S_B inverter N 0.42 / P 0.55."
        % (fmt_w(in_n), fmt_w(in_p), fmt_w(in_n), fmt_w(in_p), fmt_w(wn), fmt_w(wp), d))
    add("vetrama__mux2i_%d" % d, ["A0", "A1", "S"], ["Y"], "Y = !(S ? A1 : A0) (transmission gates)",
        [inv("S", "S_B", *SB),
         tg("A0", "A_SEL", "S_B", "S", in_n, in_p),
         tg("A1", "A_SEL", "S", "S_B", in_n, in_p),
         inv("A_SEL", "Y", wn, wp)],
        "TG mux with a restoring output inverter: full TGs (N %s / P %s) pass A0/A1 with full swing"
        " to A_SEL, the output inverter N %s / P %s (drive %d) drives Y and sets the data paths' VM"
        " (output isolated from the inputs). The data inputs are not buffered (they see a TG"
        " diffusion plus the output inverter's gate): 8 devices against hd mux2i's 10, for area;"
        " the inversion comes free from the output stage. No node has a reduced swing. S_B"
        " inverter N 0.42 / P 0.55."
        % (fmt_w(in_n), fmt_w(in_p), fmt_w(wn), fmt_w(wp), d))


def draw(name, c, outdir):
    s = Sch()
    # pins: power top-left, inputs left, outputs right
    idx = 0
    pins_in = c["inputs"]
    x0 = 0
    # columns
    x = x0
    for col in c["cols"]:
        if col["kind"] == "stack":
            x += s.stack_column(x, col)
        else:
            x += s.tg_column(x + 40, col) + 40
    # pins
    yb = -260
    for i, p in enumerate(["VPWR", "VPB", "VNB", "VGND"]):
        idx += 1
        s.pin("iopin", -260 + i * 120 - 120, yb, p, idx)
    for i, p in enumerate(pins_in):
        idx += 1
        s.pin("ipin", -200, -60 + 60 * i, p, idx)
    for i, p in enumerate(c["outputs"]):
        idx += 1
        s.pin("opin", x + 40, -60 + 60 * i, p, idx)
    s.text(-380, -560, "%s   %s" % (name, c["func"]), 0.5)
    ly = -510
    # The cell's own paragraph starts with "Design:"; the characterisation report quotes it.
    for para in (SIZING, "Design: " + c["note"]):
        words, line = para.split(), ""
        for wd in words:
            if len(line) + len(wd) > 100:
                s.text(-380, ly, line.strip(), 0.3)
                ly += 20
                line = ""
            line += " " + wd
        if line:
            s.text(-380, ly, line.strip(), 0.3)
            ly += 30
    s.save(os.path.join(outdir, name + ".sch"))
    sym_file(os.path.join(outdir, name + ".sym"), name, pins_in, c["outputs"], c["func"])
    return s.devices


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    only = sys.argv[2:]  # optional cell names
    alldev = {}
    for name, c in CELLS.items():
        if only and name not in only:
            continue
        alldev[name] = draw(name, c, outdir)
    # expected device list, used by check_cells.sh to compare with the xschem netlist
    with open(os.environ.get("VETRAMA_EXPECTED", "/tmp/vetrama_expected_devices.txt"), "w") as f:
        for name, devs in alldev.items():
            for (dn, k, dd, g, ss, b, w, ln) in devs:
                f.write("%s %s %s %s %s %s %s %s %s\n" % (name, dn, k, dd, g, ss, b, fmt_w(w), fmt_w(ln)))


if __name__ == "__main__":
    main()
