"""SPICE benches (circuits only; the analyses are in control.py) for one cell:
 - vtc deck (one per corner): every data path of the pex and the nopex netlist on one swept
   input Vsw, plus two reference devices whose currents name the corner;
 - tran deck (tt): every path x {pex, nopex} x {10 ps, 100 ps edge} x {one copy, four copies}
   of the same cell as load, the enable/disable benches of tri-state cells, 5-stage rings.
Every bench instance connects VPWR/VPB to vdd and VGND/VNB to 0, except the cell under test of
each delay bench: its VPWR and VPB go to a node of its own, fed from vdd by a 0 V source whose
current the energy measures integrate (so they see that cell alone, not its loads nor the
input source)."""
import os

from cells import VDD_V
from liberty_models import ITERATION_LIMITS
from netlist import CharError

KINDS = ("pex", "nopex")
SLEWS_PS = (10, 100)
LOADS = (1, 4)                  # copies of the same cell on the output: the lab's one, and FO4
# Input edges (start of the edge): 1900 ps apart, so that the first output transition's energy
# window holds all of it (at 1000 ps, the edge before, mux2_1's S->X output with FO4 and a 100 ps
# edge was still rising, 1.777 V at 905 ps: its FO4 load is four S pins).
T_RISE_PS, T_FALL_PS = 100, 2000
# The end of the transient: 2900 ps after the falling input edge, for the energy window of the
# second output transition (1900 ps after it, the rising output of mux2i_1, ours and hd, with FO4
# was still 34 to 262 mV below VDD, drawing 6 to 23 uA, and the last 100 ps of einvp_1's and
# einvn_1's windows held 3 % of the mean).
TRAN_STOP_PS = T_FALL_PS + 2900
# Energy windows: the supply charge of the cell under test from each input edge's start to the
# next edge (or the end): [T_RISE_PS, T_FALL_PS] and [T_FALL_PS, TRAN_STOP_PS]. The last
# ENERGY_TAIL_PS of each window are measured as well: run.energy_results requires the energy
# drawn there to be a small fraction of the figure (the transition ended inside the window).
ENERGY_TAIL_PS = 100
RING_STOP_PS = 10000
R_PULL_OHM = 100e3              # tri-state benches: the pull to the opposite rail
RING_STAGES = 5
SWEEP_STEP_V = 0.005
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def lib_line(corner, models):
    """Returns the line that loads a kit corner (tt_mm: mismatch on): the reduced deck in
    folder MODELS (run.write_models; proven equal to the kit section)."""
    return f".include {os.path.join(models, corner + '.spice')}"


def instance(name, cell, kind, ports, conn, vpwr="vdd"):
    """Returns an X line of CELL__KIND in port order; conn maps signal pins to nodes; VPWR and
    VPB go to node VPWR (default vdd)."""
    nodes = []
    for p in ports:
        if p in POWER:
            nodes.append(vpwr if POWER[p] == "vdd" else POWER[p])
        elif p in conn:
            nodes.append(conn[p])
        else:
            raise CharError(f"{cell}: {kind} netlist port {p} is not a pin the benches know")
    missing = [p for p in list(conn) + list(POWER) if p not in ports]
    if missing:
        raise CharError(f"{cell}: {kind} netlist lacks pin(s) {' '.join(missing)}")
    return f"X{name} {' '.join(nodes)} {cell}__{kind}"


def ties(path):
    """Returns the conn entries of a path's tied inputs (1 -> vdd, 0 -> 0)."""
    return {k: ("vdd" if v else "0") for k, v in path.ties.items()}


def header(title, corner, includes, models):
    """Returns the first lines of a deck: title, kit models, temperature, the KLU solver (the
    same solutions as ngspice's default Sparse 1.3, to every printed digit, in half the time on
    the transient benches: their matrices have thousands of extracted RC nodes), netlists,
    supply; the iteration limits of every deck (liberty_models.ITERATION_LIMITS)."""
    lines = [f"* vetrama characterisation: {title} at {corner}", lib_line(corner, models), ".temp 25",
             ".options klu", ITERATION_LIMITS]
    lines += [f".include {f}" for f in includes]
    lines += [f"VDD vdd 0 {VDD_V}"]
    return lines


def vtc_body(cell, fn, ports, prefix):
    """Returns (instance lines, output nodes {(path index or 'HI'/'LO', kind): node}) of a
    cell's VTC benches on the swept node vin; node and instance names start with PREFIX."""
    lines, outs = [], {}
    for k in KINDS:
        if not fn.paths:   # tie cell: its two outputs
            hi, lo = f"{prefix}hi_{k}", f"{prefix}lo_{k}"
            lines.append(instance(f"{prefix}tie_{k}", cell, k, ports[k], {"HI": hi, "LO": lo}))
            outs[("HI", k)], outs[("LO", k)] = hi, lo
        for i, p in enumerate(fn.paths):
            node = f"{prefix}v_{i}_{k}"
            conn = ties(p)
            conn[p.pin], conn[fn.out] = "vin", node
            lines.append(instance(f"{prefix}vtc_{i}_{k}", cell, k, ports[k], conn))
            outs[(i, k)] = node
    return lines, outs


def vtc_deck(title, corner, includes, bodies, models):
    """Returns a VTC deck: the swept source, the reference devices whose saturation currents
    name the corner, and the instance lines of BODIES."""
    lines = header(title, corner, includes, models)
    from control import ramp_points
    pwl = " ".join(f"{t:.6g}u {v:g}" for t, v in ramp_points())
    lines += [f"Vsw vin 0 DC 0 PWL({pwl})",
              "* reference devices: their saturation currents name the corner",
              "Vpn pn 0 1.8", "Xpn pn vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
              "Vpp pp 0 0", "Xpp pp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
    for b in bodies:
        lines += b
    return "\n".join(lines + [".end"]) + "\n"


def edge_source(name, node, slew_ps, start_low=True):
    """Returns a PWL source: a pulse with edges of SLEW_PS at T_RISE_PS and T_FALL_PS."""
    lo, hi = (0, VDD_V) if start_low else (VDD_V, 0)
    t = [0, T_RISE_PS, T_RISE_PS + slew_ps, T_FALL_PS, T_FALL_PS + slew_ps]
    v = [lo, lo, hi, hi, lo]
    pts = " ".join(f"{a}p {b}" for a, b in zip(t, v))
    return f"V{name} {node} 0 PWL({pts})"


def tran_deck(cell, fn, ports, includes, models):
    """Returns (deck text, measures) of the tt transient bench; measures is a list of
    (name, kind of figure, ngspice meas body)."""
    lines = header(f"{cell} transients", "tt", includes, models)
    meas = []
    half = VDD_V / 2
    for s in SLEWS_PS:
        lines.append(edge_source(f"s{s}", f"in{s}", s))
    for i, p in enumerate(fn.paths):
        for k in KINDS:
            for s in SLEWS_PS:
                for n in LOADS:
                    tag = f"{i}_{k}_{s}_{n}"
                    out = f"o_{tag}"
                    conn = ties(p)
                    conn[p.pin], conn[fn.out] = f"in{s}", out
                    lines.append(f"Vp_{tag} vdd vp_{tag} 0")   # the supply of the cell under test
                    lines.append(instance(f"d_{tag}", cell, k, ports[k], conn, vpwr=f"vp_{tag}"))
                    for j in range(n):
                        lc = ties(p)
                        lc[p.pin], lc[fn.out] = out, f"lo_{tag}_{j}"
                        lines.append(instance(f"l_{tag}_{j}", cell, k, ports[k], lc))
                    # input rises then falls; the output follows or inverts
                    r_out = "FALL" if p.inverting else "RISE"
                    f_out = "RISE" if p.inverting else "FALL"
                    n_r = "tphl" if p.inverting else "tplh"
                    n_f = "tplh" if p.inverting else "tphl"
                    meas.append((f"{n_r}_{tag}", "tp", f"TRIG v(in{s}) VAL={half} RISE=1 "
                                 f"TARG v({out}) VAL={half} {r_out}=1"))
                    meas.append((f"{n_f}_{tag}", "tp", f"TRIG v(in{s}) VAL={half} FALL=1 "
                                 f"TARG v({out}) VAL={half} {f_out}=1"))
                    meas += energy_measures(tag, p.inverting)
    if fn.enable:
        lines += tristate_bench(cell, fn, ports, meas)
    return "\n".join(lines + [".end"]) + "\n", meas


def energy_measures(tag, inverting):
    """Returns the measures of the supply charge (C) of the cell under test of bench TAG: q<r|f>
    over the window of the output rising or falling (the input rises at T_RISE_PS, falls at
    T_FALL_PS), q<r|f>t over the last ENERGY_TAIL_PS of that window."""
    win = [(T_RISE_PS, T_FALL_PS), (T_FALL_PS, TRAN_STOP_PS)]   # after the input rises, falls
    out = ["f", "r"] if inverting else ["r", "f"]
    meas = []
    for o, (a, b) in zip(out, win):
        meas.append((f"q{o}_{tag}", "energy", f"INTEG i(Vp_{tag}) FROM={a}p TO={b}p"))
        meas.append((f"q{o}t_{tag}", "energy", f"INTEG i(Vp_{tag}) FROM={b - ENERGY_TAIL_PS}p TO={b}p"))
    return meas


def tristate_bench(cell, fn, ports, meas):
    """Returns the lines of the enable/disable benches and appends their measures: Z pulled
    by R_PULL_OHM to the rail opposite the level it is driven to, one copy of the cell as load;
    enable at T_RISE_PS, disable at T_FALL_PS (10 ps edges). Enable: enable edge 50 % to Z 50 %;
    disable: enable edge 50 % to the last crossing of Z through 10 % of VDD off its driven rail
    (the enable edge couples into Z and can cross that level once before the driver lets go)."""
    pin, active, a_high = fn.enable
    path = fn.paths[0]
    lines = [edge_source("en", "en", 10, start_low=(active == 1))]
    e_on = "RISE" if active == 1 else "FALL"
    e_off = "FALL" if active == 1 else "RISE"
    half = VDD_V / 2
    for k in KINDS:
        for lvl in ("h", "l"):
            z = f"z_{k}_{lvl}"
            conn = ties(path)
            conn[pin] = "en"
            a = a_high if lvl == "h" else 1 - a_high
            conn[path.pin], conn[fn.out] = ("vdd" if a else "0"), z
            lines.append(instance(f"z_{k}_{lvl}", cell, k, ports[k], conn))
            lc = ties(path)
            lc[path.pin], lc[fn.out] = z, f"zl_{k}_{lvl}"
            lines.append(instance(f"zl_{k}_{lvl}", cell, k, ports[k], lc))
            lines.append(f"Rz_{k}_{lvl} {z} {'0' if lvl == 'h' else 'vdd'} {R_PULL_OHM:g}")
            if lvl == "h":
                meas.append((f"tpzh_{k}", "en", f"TRIG v(en) VAL={half} {e_on}=1 TARG v({z}) VAL={half} RISE=1"))
                meas.append((f"tphz_{k}", "en", f"TRIG v(en) VAL={half} {e_off}=1 TARG v({z}) VAL={0.9 * VDD_V:g} FALL=LAST"))
            else:
                meas.append((f"tpzl_{k}", "en", f"TRIG v(en) VAL={half} {e_on}=1 TARG v({z}) VAL={half} FALL=1"))
                meas.append((f"tplz_{k}", "en", f"TRIG v(en) VAL={half} {e_off}=1 TARG v({z}) VAL={0.1 * VDD_V:g} RISE=LAST"))
    return lines


def ring_deck(cell, fn, ports, includes, models):
    """Returns (deck text, measures) of a RING_STAGES ring of the cell's ring path per
    extraction, started by an initial condition; the period is (2nd to 5th rising crossing) / 3."""
    p = fn.paths[fn.ring]
    lines = header(f"{cell} ring oscillators", "tt", includes, models)
    meas = []
    for k in KINDS:
        for j in range(RING_STAGES):
            conn = ties(p)
            conn[p.pin], conn[fn.out] = f"r_{k}_{j}", f"r_{k}_{(j + 1) % RING_STAGES}"
            lines.append(instance(f"r_{k}_{j}", cell, k, ports[k], conn))
        lines.append(f".ic v(r_{k}_0)=0 v(r_{k}_1)={VDD_V}")
        meas.append((f"ring3_{k}", "ring", f"TRIG v(r_{k}_0) VAL={VDD_V / 2} RISE=2 "
                     f"TARG v(r_{k}_0) VAL={VDD_V / 2} RISE=5"))
    return "\n".join(lines + [".end"]) + "\n", meas
