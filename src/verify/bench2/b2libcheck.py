"""bench2's comparison of one cell's Liberty group with what b2libbench simulated at that corner.
Every comparison is a (what, Liberty value, bench2 value, limit) row; a row fails when
|Liberty - bench2| > limit. The limits (TOL) are relative to the bench2 value, except where a
floor is stated."""
import b2liberty

# Limits relative to bench2's value, at the table corner (a grid point: the table's own entry)
# and at the off-grid interior point (the table's bilinear interpolation, as STA reads it, whose
# own error there reaches 5 % on these tables); floors where a figure is near zero.
TOL = {
    "delay": 0.03, "delay_offgrid": 0.07,                # cell_rise/fall, enable, disable
    "transition": 0.05, "transition_offgrid": 0.10,      # rise/fall_transition
    "energy": 0.08, "energy_offgrid": 0.08,              # internal power, output and input
    "capacitance": 0.03,                                 # pin capacitances (rise, fall, pin)
    "leakage": 0.05,                                     # leakage per state and the cell's mean
}
FLOOR_NS = 0.001        # delays and transitions: 1 ps
FLOOR_NW = 2e-5         # leakage: 20 fW (11 fA at 1.8 V; a tie cell leaks 0.03 fW)
ENERGY_FLOOR = 0.08     # energies: at least 8 % of the larger of the run's two edge energies
                        # (a fall energy can cross zero)


class Rows:
    """Comparison rows of one cell and corner."""

    def __init__(self, cell, corner):
        self.cell, self.corner, self.rows, self.errors = cell, corner, [], []

    def num(self, what, kind, lib, ref, floor=0.0, ref_hi=None, loc=None):
        """Adds a numeric row: LIB within KIND's tolerance of REF (at least FLOOR); with REF_HI,
        of the range REF..REF_HI (two defensible readings of the same waveform). LOC: where the
        Liberty holds it (b2damage edits it there)."""
        lo, hi = (ref, ref) if ref_hi is None else (min(ref, ref_hi), max(ref, ref_hi))
        lim_lo = max(TOL[kind] * abs(lo), floor)
        lim_hi = max(TOL[kind] * abs(hi), floor)
        ok = lo - lim_lo <= lib <= hi + lim_hi
        dist = lo - lib if lib < lo else (lib - hi if lib > hi else 0.0)
        self.rows.append((what, kind, lib, ref if ref_hi is None else (lo, hi),
                          lim_lo if lib < lo else lim_hi, ok, dist, loc))

    def exact(self, what, lib, ref):
        """Adds a row that must match exactly (a sense, a function value)."""
        self.rows.append((what, "exact", lib, ref, 0, lib == ref, 0, None))

    def error(self, text):
        """Adds a failure that is not a comparison (missing group, arc not simulated)."""
        self.errors.append(text)

    def failed(self):
        """Returns the failing rows."""
        return [r for r in self.rows if not r[5]]


def when_ok(when, side):
    """Returns True if the Liberty `when` (None: always) holds for the side state."""
    if not when:
        return True
    try:
        return bool(b2liberty.evaluate(when, side))
    except ValueError:
        return False


def sense_of(edges):
    """Returns the timing_sense of a set of (input edge, output edge) pairs."""
    pos = any(i == o for i, o in edges)
    neg = any(i != o for i, o in edges)
    return "non_unate" if pos and neg else ("positive_unate" if pos else "negative_unate")


def out_state(m, st, out):
    """Returns the simulated output ('0', '1', 'z') of input state ST."""
    return next(d["out"][out] for d in m["dc"] if d["in"] == st)


def check_function(rows, m, pins):
    """Rows: every input state's simulated output against function/three_state."""
    for o in m["outs"]:
        pg = pins.get(o)
        if pg is None:
            rows.error(f"no pin {o}")
            continue
        f, t = pg.attr("function"), pg.attr("three_state")
        for d in m["dc"]:
            st = d["in"]
            try:
                want = "z" if t and b2liberty.evaluate(t, st) else str(b2liberty.evaluate(f, st)) if f else None
            except ValueError as e:
                rows.error(f"{o}: {e}")
                return
            rows.exact(f"{o} at {fmt(st)}", want, d["out"][o])


def fmt(st):
    """Returns a state as text 'A=1 S=0' (or '-' for none)."""
    return " ".join(f"{p}={v}" for p, v in st.items()) or "-"


def check_leakage(rows, m, cg):
    """Rows: each leakage_power group against the state(s) its `when` names; the cell value
    against the mean over every state."""
    groups = cg.sub("leakage_power")
    seen = set()
    for g in groups:
        w = g.attr("when")
        sts = [d for d in m["dc"] if when_ok(w, d["in"])]
        if not sts:
            rows.error(f"leakage when {w}: no state")
            continue
        for d in sts:
            seen.add(tuple(sorted(d["in"].items())))
            rows.num(f"leakage {fmt(d['in'])}", "leakage", float(g.attr("value")), d["leak_nw"], FLOOR_NW,
                     loc=("attr", g, "value"))
    if len(seen) != len(m["dc"]) and len(m["dc"]) > 1:
        rows.error(f"leakage: {len(m['dc']) - len(seen)} input states have no leakage_power group")
    mean = sum(d["leak_nw"] for d in m["dc"]) / len(m["dc"])
    cl = cg.attr("cell_leakage_power")
    if cl is None:
        rows.error("no cell_leakage_power")
    else:
        rows.num("cell_leakage_power (mean of the states)", "leakage", float(cl), mean, FLOOR_NW,
                 loc=("attr", cg, "cell_leakage_power"))


def check_caps(rows, m, pins):
    """Rows: each input pin's rise, fall and pin capacitance against the largest over the states
    of the other inputs; a tri-state output's capacitance while disabled."""
    for p in m["ins"]:
        runs = [x for x in m["cap"] if x["pin"] == p]
        if not runs:
            continue
        pg = pins.get(p)
        if pg is None:
            rows.error(f"no pin {p}")
            continue
        r = max(x["rise_pf"] for x in runs)
        f = max(x["fall_pf"] for x in runs)
        both = max(0.5 * (x["rise_pf"] + x["fall_pf"]) for x in runs)
        for name, ref in (("rise_capacitance", r), ("fall_capacitance", f), ("capacitance", both)):
            v = pg.attr(name)
            if v is None:
                rows.error(f"pin {p}: no {name}")
            else:
                rows.num(f"{p} {name} (largest of {len(runs)} states)", "capacitance", float(v), ref,
                         loc=("attr", pg, name))
    for o in sorted({x["pin"] for x in m.get("ocap", [])}):
        runs = [x for x in m["ocap"] if x["pin"] == o]
        v = pins[o].attr("capacitance") if o in pins else None
        if v is None:
            rows.error(f"tri-state pin {o}: no capacitance")
        else:
            rows.num(f"{o} capacitance (disabled, largest of {len(runs)} states)", "capacitance", float(v),
                     max(x["pf"] for x in runs), loc=("attr", pins[o], "capacitance"))


def check_input_power(rows, m, pins):
    """Rows: each input pin's internal_power (its `when`) against the runs in the states it
    names where the pin moves no output."""
    for p in m["ins"]:
        pg = pins.get(p)
        runs = [x for x in m["ipower"] if x["pin"] == p]
        for ip in pg.sub("internal_power") if pg else []:
            w = ip.attr("when")
            sel = [x for x in runs if when_ok(w, x["side"])]
            if not sel:
                rows.error(f"pin {p} internal_power when {w}: no state toggles {p} without moving the output")
                continue
            for x in sel:
                floor = ENERGY_FLOOR * max(abs(x["rise"]), abs(x["fall"]))
                for edge in ("rise", "fall"):
                    tab = ip.sub(f"{edge}_power")
                    if not tab:
                        rows.error(f"pin {p}: no {edge}_power")
                        continue
                    rows.num(f"{p} {edge}_power {fmt(x['side'])} {x['slew']:.4g} ns", "energy" + grid_of(x),
                             b2liberty.lookup(tab[0], x["slew"]), x[edge], floor,
                             loc=("table", tab[0], x["slew"], None))


def arcs_of(out_pin):
    """Returns [(timing group, related pin, type, when)] of an output pin."""
    res = []
    for t in out_pin.sub("timing"):
        res.append((t, t.attr("related_pin"), t.attr("timing_type") or "combinational", t.attr("when")))
    return res


def power_groups(out_pin, pin, side):
    """Returns the output pin's internal_power groups of related PIN whose `when` (if any)
    holds in the side state."""
    return [g for g in out_pin.sub("internal_power") if g.attr("related_pin") == pin
            and when_ok(g.attr("when"), side)]


def grid_of(x):
    """Returns '' for a run at a point of the table's indices, '_offgrid' for the interior point."""
    return "" if x["grid"] else "_offgrid"


def timing_rows(rows, tag, t, edge, x, e):
    """Rows: cell_EDGE and EDGE_transition of timing group T against one simulated edge E."""
    g = grid_of(x)
    for name, kind, val, first in ((f"cell_{edge}", "delay", e["delay"], e.get("delay_first")),
                                   (f"{edge}_transition", "transition", e["tran"], e.get("tran_first"))):
        tab = t.sub(name)
        if not tab:
            rows.error(f"{tag}: no {name}")
            continue
        rows.num(f"{tag} {name}", kind + g, b2liberty.lookup(tab[0], x["slew"], x["load"]), val, FLOOR_NS, first,
                 loc=("table", tab[0], x["slew"], x["load"]))


def power_rows(rows, tag, pw, edge, x, energy, floor):
    """Rows: the EDGE_power table of each internal_power group PW at run X's point against the
    simulated ENERGY (pJ), with FLOOR."""
    for g in pw:
        tab = g.sub(f"{edge}_power")
        if tab:
            rows.num(f"{tag} {edge}_power", "energy" + grid_of(x),
                     b2liberty.lookup(tab[0], x["slew"], x["load"]), energy, floor,
                     loc=("table", tab[0], x["slew"], x["load"]))


def check_comb(rows, m, opin, t, pin, when):
    """Rows: a combinational arc against every simulated sensitisation its `when` admits."""
    sel = [x for x in m["comb"] if x["pin"] == pin and when_ok(when, x["side"])]
    if not sel:
        rows.error(f"{pin}->{opin.args[0]} when {when}: no simulated sensitisation")
        return set()
    rows.exact(f"{pin}->{opin.args[0]} {when or ''} timing_sense", t.attr("timing_sense"),
               sense_of({("rise", x["in_rise"]["edge"]) for x in sel} | {("fall", x["in_fall"]["edge"]) for x in sel}))
    for x in sel:
        pw = power_groups(opin, pin, x["side"])
        for e in (x["in_rise"], x["in_fall"]):
            edge = e["edge"]
            tag = f"{pin}->{opin.args[0]} {fmt(x['side'])} {x['slew']:.4g} ns {x['load']:.4g} pF"
            timing_rows(rows, tag, t, edge, x, e)
            floor = ENERGY_FLOOR * max(abs(x["in_rise"]["energy"]), abs(x["in_fall"]["energy"]))
            power_rows(rows, tag, pw, edge, x, e["energy"], floor)
            if not pw:
                rows.error(f"{tag}: no internal_power of related pin {pin}")
    return {(pin, tuple(sorted(x["side"].items()))) for x in sel}


def three_state_runs(rows, m, kind, opin, t, pin, when):
    """Returns bench2's KIND runs (enable or disable) of PIN that the arc's WHEN admits, with a row
    for the arc's timing_sense from the pin's edge (an error row if there is none)."""
    sel = [x for x in m[kind] if x["pin"] == pin and when_ok(when, x["side"])]
    if not sel:
        rows.error(f"{kind} {pin}: not simulated")
        return []
    rows.exact(f"{pin}->{opin.args[0]} three_state_{kind} timing_sense", t.attr("timing_sense"),
               "positive_unate" if sel[0]["pin_edge"] == "rise" else "negative_unate")
    return sel


def check_enable(rows, m, opin, t, pin, when):
    """Rows: a three_state_enable arc (cell_rise = z to 1, cell_fall = z to 0) and its sense."""
    sel = three_state_runs(rows, m, "enable", opin, t, pin, when)
    for x in sel:
        pw = power_groups(opin, pin, x["side"])
        edge = x["edge"]
        tag = f"enable {pin}->{opin.args[0]} {fmt(x['side'])} {x['slew']:.4g} ns {x['load']:.4g} pF"
        timing_rows(rows, tag, t, edge, x, x)
        power_rows(rows, tag, pw, edge, x, x["energy"], ENERGY_FLOOR * abs(x["energy"]))
    return {(pin, tuple(sorted(x["side"].items()))) for x in sel}


def check_disable(rows, m, opin, t, pin, when):
    """Rows: a three_state_disable arc (cell_rise = 0 to z, cell_fall = 1 to z) and its sense."""
    sel = three_state_runs(rows, m, "disable", opin, t, pin, when)
    for x in sel:
        name = "cell_rise" if x["from"] == "0" else "cell_fall"
        tab = t.sub(name)
        if not tab:
            rows.error(f"disable {pin}: no {name}")
            continue
        i1, i2, _ = b2liberty.table(tab[0])
        load = i2[0] if i2 else None
        rows.num(f"disable {pin}->{opin.args[0]} from {x['from']} {fmt(x['side'])} {x['slew']:.4g} ns {name}",
                 "delay" + grid_of(x), b2liberty.lookup(tab[0], x["slew"], load), x["delay"], FLOOR_NS,
                 loc=("table", tab[0], x["slew"], load))
    return {(pin, tuple(sorted(x["side"].items()))) for x in sel}


def check_cell(m, lib):
    """Returns Rows: every Liberty entry of the cell against bench2's figures M."""
    cell = m["cell"]
    rows = Rows(cell, m["corner"])
    cgs = [g for g in lib.sub("cell") if g.args[:1] == [cell]]
    if not cgs:
        rows.error("no cell group")
        return rows
    cg = cgs[0]
    pins = {p.args[0]: p for p in cg.sub("pin")}
    check_function(rows, m, pins)
    check_leakage(rows, m, cg)
    if "cap" not in m:
        return rows
    check_caps(rows, m, pins)
    check_input_power(rows, m, pins)
    covered = set()
    for o in m["outs"]:
        for t, pin, typ, when in arcs_of(pins[o]):
            if typ == "combinational":
                covered |= check_comb(rows, m, pins[o], t, pin, when)
            elif typ == "three_state_enable":
                covered |= check_enable(rows, m, pins[o], t, pin, when)
            elif typ == "three_state_disable":
                covered |= check_disable(rows, m, pins[o], t, pin, when)
            else:
                rows.error(f"{pin}->{o}: timing_type {typ} not checked by bench2")
    for kind in ("comb", "enable", "disable"):
        for x in m[kind]:
            k = (x["pin"], tuple(sorted(x["side"].items())))
            if k not in covered:
                rows.error(f"{kind} {x['pin']} at {fmt(x['side'])}: simulated, but no Liberty arc covers it")
                covered.add(k)
    return rows
