"""OpenSTA against ngspice: a chain of cells of different kinds timed by OpenSTA (sta) from the
Liberty and simulated by bench2 on the cells' extracted netlists with parasitics.

The chain is the drive-1 cell of each family of CHAIN the Liberty has: an inverter, a 2:1 mux
through its select (its select arcs are split by `when`: OpenSTA must pick the sensitised one
from the tied data inputs), a tri-state buffer, a buffer, an inverting mux, tri-state inverters,
a mux of tri-state inverters; at least six, among them a mux2, an ebufn, an inverter and a
buffer. Every other input is tied (a primary input under set_case_analysis in OpenSTA, the rail
in ngspice) to the value that sensitises the path (checked against the Liberty's function). The chain's input has a
linear edge of IN_SLEW_NS (20-80 %), its output a load of LOAD_PF. Both input edges: the 50 % to
50 % delay from ngspice against OpenSTA's arrival time, within TOL."""
import os
import re
import subprocess

import b2liberty
import b2spice
import b2wave

TOL = 0.10
IN_SLEW_NS = 0.05
LOAD_PF = 0.005
# (family, chain pin, ties): the chain's order: the mux2 through its select in the state whose
# pin capacitance is the Liberty's (the largest), mux2i through a data pin (a transmission gate
# into its output inverter), mux2t through the other data pin.
CHAIN = [
    ("inv", "A", {}),
    ("mux2", "S", {"A0": 0, "A1": 1}),
    ("ebufn", "A", {"TE_B": 0}),
    ("buf", "A", {}),
    ("mux2i", "A0", {"S": 0, "A1": 0}),
    ("einvp", "A", {"TE": 1}),
    ("einvn", "A", {"TE_B": 0}),
    ("mux2t", "A1", {"S": 1, "A0": 0}),
]
NEED = {"mux2", "ebufn", "inv", "buf"}


def pick(lib):
    """Returns [(cell, family, chain pin, ties, output pin)]: the drive-1 cell of each family of
    CHAIN that the Liberty has; raises if a tie does not sensitise the pin by its function."""
    cells = {g.args[0]: g for g in lib.sub("cell")}
    out = []
    for fam, pin, ties in CHAIN:
        name = f"vetrama__{fam}_1"
        if name not in cells:
            continue
        outs = [p for p in cells[name].sub("pin") if p.attr("direction") == "output"]
        o = outs[0]
        f = o.attr("function")
        vals = [b2liberty.evaluate(f, {**ties, pin: v}) for v in (0, 1)]
        three = o.attr("three_state")
        if vals[0] == vals[1] or (three and any(b2liberty.evaluate(three, {**ties, pin: v}) for v in (0, 1))):
            raise b2spice.BenchError(f"{name}: ties {ties} do not sensitise {pin} (function {f})")
        out.append((name, fam, pin, ties, o.args[0]))
    return out


def chain_ok(chain):
    """Returns None if the chain has six cells, among them a mux2, an ebufn, an inverter and a
    buffer; else what it lacks."""
    fams = {f for _, f, *_ in chain}
    if len(chain) < 6 or not NEED <= fams:
        return (f"the Liberty gives a chain of {len(chain)} ({', '.join(sorted(fams))}); "
                f"need 6 with {', '.join(sorted(NEED))}")
    return None


def verilog(chain):
    """Returns the chain's Verilog netlist (module b2chain: input a, ties t_<k>_<pin>, output y)."""
    ins = ["a"] + [f"t{k}_{p.lower()}" for k, (c, _, _, ties, _) in enumerate(chain) for p in ties]
    lines = [f"module b2chain ({', '.join(ins + ['y'])});"] + [f"  input {i};" for i in ins] + ["  output y;"]
    lines += [f"  wire n{k};" for k in range(len(chain) + 1)] + ["  assign n0 = a;"]
    for k, (c, _, pin, ties, out) in enumerate(chain):
        conns = [f".{pin}(n{k})"] + [f".{p}(t{k}_{p.lower()})" for p in ties] + [f".{out}(n{k + 1})"]
        lines.append(f"  {c} u{k} ({', '.join(conns)});")
    lines += [f"  assign y = n{len(chain)};", "endmodule", ""]
    return "\n".join(lines)


def sta(lib_path, chain, folder):
    """Returns {'rise': ns, 'fall': ns}: OpenSTA's arrival at y for a rising and a falling a."""
    os.makedirs(folder, exist_ok=True)
    v = os.path.join(folder, "chain.v")
    with open(v, "w") as f:
        f.write(verilog(chain))
    case = [f"set_case_analysis {val} [get_ports t{k}_{p.lower()}]"
            for k, (_, _, _, ties, _) in enumerate(chain) for p, val in ties.items()]
    tcl = os.path.join(folder, "chain.tcl")
    with open(tcl, "w") as f:
        f.write("\n".join([f"read_liberty {os.path.abspath(lib_path)}", f"read_verilog {v}", "link_design b2chain",
                           "create_clock -name vclk -period 100", "set_input_delay 0 -clock vclk [get_ports a]",
                           "set_output_delay 0 -clock vclk [get_ports y]",
                           f"set_input_transition {IN_SLEW_NS} [get_ports a]", f"set_load {LOAD_PF} [get_ports y]"]
                          + case + [
                              "report_checks -rise_from [get_ports a] -to [get_ports y] -path_delay max -digits 5",
                              "report_checks -fall_from [get_ports a] -to [get_ports y] -path_delay max -digits 5"]) + "\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, "sta.log"), "w") as f:
        f.write(log)
    arr = [float(x) for x in re.findall(r"^\s*([\d.]+)\s+data arrival time", log, re.M)]
    if r.returncode != 0 or len(arr) < 2:
        raise b2spice.BenchError(f"sta gave {len(arr)} arrival times (see {folder}/sta.log)")
    return {"rise": arr[0], "fall": arr[1]}, log


def spice(chain, section, temp, vdd, folder):
    """Returns ({'rise': ns, 'fall': ns}, CPU s): ngspice's 50 % to 50 % delay from a to y."""
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
    lines = [f"* bench2 chain at {section}"] + b2spice.section_lines(section) + [
        f".temp {temp:g}", b2spice.LIMITS, ".options noinit klu", f"Vdd vdd 0 {vdd:g}"]
    done = set()
    ramp = IN_SLEW_NS / 0.6
    t1, t2, t_end = 0.2, 6.0, 12.0
    lines.append(f"Va n0 0 PWL(0 0 {t1}n 0 {t1 + ramp:.6g}n {vdd:g} {t2}n {vdd:g} {t2 + ramp:.6g}n 0)")
    for k, (c, _, pin, ties, out) in enumerate(chain):
        path = os.path.join(root, "build", "extract", f"{c}.pex.spice")
        if c not in done:
            lines.append(f".include {path}")
            done.add(c)
        ports = b2spice.subckt_ports(path, c)
        conn = {pin: f"n{k}", out: f"n{k + 1}", **{p: ("vdd" if v else "0") for p, v in ties.items()}}
        nodes = ["vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else conn.get(p) for p in ports]
        if None in nodes:
            raise b2spice.BenchError(f"{c}: port {ports[nodes.index(None)]} is not connected in the chain")
        lines.append(f"Xu{k} " + " ".join(nodes) + f" {c}")
    n = len(chain)
    lines += [f"Cy n{n} 0 {LOAD_PF}p", ".control", f"tran 0.5p {t_end}n 0 2p", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", f"wrdata chain.dat v(n0) v(n{n})", "echo B2END", ".endc", ".end"]
    log, cpu = b2spice.run("\n".join(lines) + "\n", folder, "chain")
    w = b2spice.read_columns(os.path.join(folder, "chain.dat"))
    t, a, y = w["time"], w["v(n0)"], w[f"v(n{n})"]
    res = {}
    for edge, lo, hi in (("rise", 0, t2 * 1e-9), ("fall", t2 * 1e-9, t_end * 1e-9)):
        ta = b2wave.crossing(t, a, vdd / 2, lo, hi)
        ty = b2wave.crossing(t, y, vdd / 2, lo, hi, last=True)
        if ta is None or ty is None:
            raise b2spice.BenchError(f"chain at {section}: y does not switch after a's {edge}")
        res[edge] = (ty - ta) * 1e9
    return res, cpu


def compare(got, sim):
    """Returns (ok, {edge: relative error}): OpenSTA's arrivals GOT against ngspice's SIM."""
    errs = {e: got[e] / sim[e] - 1 for e in ("rise", "fall")}
    return all(abs(x) <= TOL for x in errs.values()), errs


def run(lib_path, folder):
    """Returns (ok, detail, CPU s): the chain timed by OpenSTA and by ngspice at LIB_PATH's corner."""
    lib = b2liberty.parse(open(lib_path).read())
    chain = pick(lib)
    bad = chain_ok(chain)
    if bad:
        return False, bad, 0.0
    oc = lib.sub("operating_conditions")[0]
    section = lib.args[0].split("__", 1)[1].split("_", 1)[0]
    got, _ = sta(lib_path, chain, folder)
    sim, cpu = spice(chain, section, float(oc.attr("temperature")), float(oc.attr("voltage")), folder)
    ok, errs = compare(got, sim)
    names = " -> ".join(f"{c.split('__')[1]}.{pin}" for c, _, pin, _, _ in chain)
    detail = (f"{names}: OpenSTA {got['rise']:.4f}/{got['fall']:.4f} ns, ngspice {sim['rise']:.4f}/"
              f"{sim['fall']:.4f} ns (a rising/falling; {100 * errs['rise']:+.1f} %/{100 * errs['fall']:+.1f} %, "
              f"limit {100 * TOL:.0f} %)")
    return ok, detail, cpu
