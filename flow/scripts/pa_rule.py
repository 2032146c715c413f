#!/usr/bin/env python3
"""pa_rule.py REACH LEF EXPECT: writes the test macros that measure what OpenROAD's pin access
(drt FlexPA) needs of an li1 pin, and what it must find of each (EXPECT: "CELL reachable" or
"CELL unreachable" a line). REACH (um) is what the engine keeps free of other met1 beyond a pin's
via centre in the stub's direction: the stub (src/route/access.tcl stub_um) plus met1 spacing.

Every macro is 4 sites of the vetrama row with its met1 rails and one signal pin P: a gate-contact
pad's li1 (0.17 x 0.33) in the band, off the met1 tracks, and met1 OBS bars that shut the ways a
stub could leave a via on it (east and west: vertical bars 0.33 from the pad's centre; north and
south: horizontal bars). The pin must be reachable exactly when one way is open to REACH:
  pad       nothing shut
  ns        east and west shut (met1 the wrong way, north or south, open)
  north     east, west and south shut          south   east, west and north shut
  shut      all four shut (the control: pin access must fail)
  nreach    east, west, south shut, a bar north at REACH: open
  nshort    the same bar 0.03 nearer: shut
  wreach    north, south, east shut, a bar west at REACH: open
  wshort    the same bar 0.03 nearer: shut
"""
import sys

W, H = 1.84, 2.38            # four sites of the vetrama row
CX, CY = 0.92, 1.03          # the pad's centre: the band, between the tracks at 0.85 and 1.19
PAD = (CX - 0.085, 0.865, CX + 0.085, 1.195)
SHORT = 0.03                 # how much nearer a bar shuts what REACH leaves open
BAR = 0.14                   # width of the OBS bars


def rect(r):
    """Returns a LEF RECT line of rectangle R (x0, y0, x1, y1)."""
    return "        RECT %.3f %.3f %.3f %.3f ;\n" % r


def macro(name, obs):
    """Returns the LEF MACRO NAME: the rails, pin P (the pad) and met1 OBS rectangles OBS."""
    s = f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {W:.3f} BY {H:.3f} ;\n" \
        "  SYMMETRY X Y ;\n  SITE vetrama_site ;\n"
    for pin, use, y in (("VGND", "GROUND", 0.0), ("VPWR", "POWER", H)):
        s += f"  PIN {pin}\n    DIRECTION INOUT ;\n    USE {use} ;\n    PORT\n      LAYER met1 ;\n" \
             + rect((0.0, y - 0.24, W, y + 0.24)) + f"    END\n  END {pin}\n"
    s += "  PIN P\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n" \
         + rect(PAD) + "    END\n  END P\n"
    if obs:
        s += "  OBS\n      LAYER met1 ;\n" + "".join(rect(r) for r in obs) + "  END\n"
    return s + f"END {name}\n\n"


def cases(reach):
    """Returns [(name, obs, reachable)]: the macros and whether OpenROAD must reach their pin."""
    west = (CX - 0.33 - BAR, 0.30, CX - 0.33, 2.00)
    east = (CX + 0.33, 0.30, CX + 0.33 + BAR, 2.00)
    x0, x1 = west[2], east[0]
    south = (x0, 0.60, x1, 0.60 + BAR)         # 0.43 below the centre: a stub south is shut
    north = (x0, 1.32, x1, 1.32 + BAR)         # 0.29 above the centre: a stub north is shut
    at = lambda d: (x0, CY + d, x1, CY + d + BAR)
    wbar = lambda d: (CX - d - BAR, 0.30, CX - d, 2.00)
    sw = lambda d: (CX - d, 0.60, x1, 0.60 + BAR)
    nw = lambda d: (CX - d, 1.32, x1, 1.32 + BAR)
    return [
        ("pad", [], True),
        ("ns", [west, east], True),
        ("north", [west, east, south], True),
        ("south", [west, east, north], True),
        ("shut", [west, east, south, north], False),
        ("nreach", [west, east, south, at(reach)], True),
        ("nshort", [west, east, south, at(reach - SHORT)], False),
        ("wreach", [wbar(reach), east, sw(reach), nw(reach)], True),
        ("wshort", [wbar(reach - SHORT), east, sw(reach - SHORT), nw(reach - SHORT)], False),
    ]


def main():
    reach = float(sys.argv[1])
    lef = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    expect = ""
    for name, obs, ok in cases(reach):
        cell = f"parule__{name}_1"
        lef += macro(cell, obs)
        expect += f"{cell} {'reachable' if ok else 'unreachable'}\n"
    open(sys.argv[2], "w").write(lef + "END LIBRARY\n")
    open(sys.argv[3], "w").write(expect)


if __name__ == "__main__":
    main()
