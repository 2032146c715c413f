"""The library's cell catalogue for the Liberty and Verilog views: each family's logic function
(Liberty syntax), its tri-state condition, and the timing arcs derived from the function.

Pins and their order are read from the cell's schematic netlist (build/netlist/CELL.spice, the
`.subckt` line and `*.PININFO`), never from a copy: geometry and sizes change, names and
functions do not. Functions are written once here; the Verilog models are checked against the
extracted netlists by simulation (tests/checks/func.sh), which catches a wrong entry here too.
"""
import itertools
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIB_NAME = "vetrama"
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")

# family: {output pin: (function, three_state)}; three_state is the Liberty condition under which
# the output is high-impedance (None for a driven output). Data pins only; power pins are implicit.
FAMILIES = {
    "inv":   {"Y": ("!A", None)},
    "buf":   {"X": ("A", None)},
    "conb":  {"HI": ("1", None), "LO": ("0", None)},
    "einvp": {"Z": ("!A", "!TE")},
    "einvn": {"Z": ("!A", "TE_B")},
    "ebufn": {"Z": ("A", "TE_B")},
    "mux2t": {"X": ("(A0&!S) | (A1&S)", None)},
    "mux2":  {"X": ("(A0&!S) | (A1&S)", None)},
    "mux2i": {"Y": ("(!A0&!S) | (!A1&S)", None)},
    "tap":   {},
    "fill":  {},
}
# What each family is, for the Verilog header and the Liberty comments.
TITLES = {
    "inv": "inverter", "buf": "buffer", "conb": "constant high and low (tie) outputs",
    "einvp": "tri-state inverter, positive enable", "einvn": "tri-state inverter, negative enable",
    "ebufn": "tri-state buffer, negative enable",
    "mux2t": "2-input multiplexer from tri-state inverters", "mux2": "2-input multiplexer on transmission gates",
    "mux2i": "2-input inverting multiplexer on transmission gates",
    "tap": "well tap (VPB to VPWR, VNB to VGND)", "fill": "filler",
}
INFRA = ("tap", "fill")


def family(cell):
    """Returns the family of a cell name vetrama__FAMILY_DRIVE (e.g. 'mux2i')."""
    m = re.fullmatch(r"vetrama__([a-z0-9]+?)_(\d+)", cell)
    if not m or m.group(1) not in FAMILIES:
        raise ValueError(f"{cell}: not a vetrama cell name (vetrama__FAMILY_N, FAMILY in {sorted(FAMILIES)})")
    return m.group(1)


def drive(cell):
    """Returns the drive number of a cell name (the _N suffix)."""
    return int(cell.rsplit("_", 1)[1])


def all_cells():
    """Returns every cell of the library: infrastructure cells, then the schematics in cells/."""
    infra = ["vetrama__tap_1"] + [f"vetrama__fill_{n}" for n in (1, 2, 4, 8)]
    logic = sorted(f[:-4] for f in os.listdir(os.path.join(ROOT, "cells"))
                   if f.startswith("vetrama__") and f.endswith(".sch"))
    return infra + logic


def is_logic(cell):
    """Returns True for a cell with signal pins (not tap or fill)."""
    return family(cell) not in INFRA


def outputs(cell):
    """Returns {output pin: (function, three_state)} of a cell."""
    return FAMILIES[family(cell)]


def schematic_pins(cell, root=ROOT):
    """Returns (ordered pins, {pin: 'I'|'O'|'B'}) of the cell's schematic netlist."""
    path = os.path.join(root, "build", "netlist", f"{cell}.spice")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{cell}: no schematic netlist {path}")
    text = open(path).read()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not m or not info:
        raise ValueError(f"{cell}: {path} has no .subckt line or *.PININFO")
    dirs = dict(p.split(":") for p in info.group(1).split())
    return m.group(1).split(), dirs


def inputs(cell):
    """Returns the data input pins of a logic cell, in the order the functions name them."""
    fam = family(cell)
    if fam in INFRA:
        return []
    names = set()
    for f, t in FAMILIES[fam].values():
        names |= set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", f + " " + (t or "")))
    order = ["A", "A0", "A1", "S", "TE", "TE_B"]
    return [p for p in order if p in names]


def evaluate(expr, values):
    """Returns the 0/1 value of a Liberty boolean expression (! & | ^ parentheses) for {pin: 0|1}."""
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: f"v[{m.group(0)!r}]", expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(bool(eval(py, {"__builtins__": {}}, {"v": values})))


def output_state(cell, out, values):
    """Returns '0', '1' or 'z': what the cell's output pin shows for the input values."""
    f, t = outputs(cell)[out]
    if t is not None and evaluate(t, values):
        return "z"
    return str(evaluate(f, values))


def combinations(pins):
    """Returns every {pin: 0|1} assignment of the pins, in binary order (first pin most significant)."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when_of(values):
    """Returns the Liberty `when` string of an assignment, e.g. 'A0&!S'."""
    return "&".join(p if v else f"!{p}" for p, v in values.items()) or "1"


def arcs(cell):
    """Returns the timing arcs of a logic cell as dicts:
    kind 'comb' (pin, out, sense, when, conds: [(side assignment, sense)]): one arc per state of
    the other inputs that sensitises the pin (the pin moves the output between 0 and 1), each
    under `when` that state if the pin has more than one (mux2_1's S->X: a positive_unate arc
    when !A0&A1 and a negative_unate one when A0&!A1; A0->X: one when !A1&!S, one when A1&!S,
    so no table holds the faster of two sensitisations);
    'enable' / 'disable' (pin, out, sense, on: value of pin that enables, conds: {'rise'|'fall':
    side assignment}). Side assignments in binary order."""
    res = []
    ins = inputs(cell)
    for out, (f, t) in outputs(cell).items():
        for p in ins:
            others = [q for q in ins if q != p]
            comb = []
            ten = {}
            for side in combinations(others):
                lo, hi = dict(side, **{p: 0}), dict(side, **{p: 1})
                s0, s1 = output_state(cell, out, lo), output_state(cell, out, hi)
                if "z" not in (s0, s1) and s0 != s1:
                    comb.append((side, "positive_unate" if s1 == "1" else "negative_unate"))
                elif (s0 == "z") != (s1 == "z"):
                    on = 0 if s1 == "z" else 1
                    driven = s0 if on == 0 else s1
                    ten.setdefault("rise" if driven == "1" else "fall", (side, on))
            for side, sense in comb:
                res.append({"kind": "comb", "pin": p, "out": out, "sense": sense,
                            "when": when_of(side) if len(comb) > 1 else "", "conds": [(side, sense)]})
            if ten:
                on = next(iter(ten.values()))[1]
                conds = {edge: side for edge, (side, _) in ten.items()}
                res.append({"kind": "enable", "pin": p, "out": out, "on": on, "conds": conds,
                            "sense": "positive_unate" if on == 1 else "negative_unate"})
                res.append({"kind": "disable", "pin": p, "out": out, "on": on, "conds": conds,
                            "sense": "negative_unate" if on == 1 else "positive_unate"})
    return res


def quiet_condition(cell, pin):
    """Returns a side assignment under which toggling `pin` leaves every output unchanged
    (for input-pin internal power), or None if every toggle of it moves an output."""
    ins = inputs(cell)
    for side in combinations([q for q in ins if q != pin]):
        if all(output_state(cell, o, dict(side, **{pin: 0})) == output_state(cell, o, dict(side, **{pin: 1}))
               for o in outputs(cell)):
            return side
    return None
