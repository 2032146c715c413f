#!/usr/bin/env python3
"""The Verilog models' specify paths against the Liberty, with OpenSTA as the reference and
iverilog as the simulator (issue 28).

  sdf_check.py paths LIB MODEL.v WORK      every timing arc OpenSTA reads from LIB has exactly one
                                           path in MODEL.v (pin, output, polarity from the sense,
                                           `if` equal in truth to the `when`; a three-state pin's
                                           enable and disable arcs one `=>` path of six delays),
                                           and no path is without an arc
  sdf_check.py defaults LIB MODEL.v WORK   no SDF: every sensitisation of every logic cell
                                           simulated (iverilog -gspecify, with and without power
                                           pins); each output edge within 1 ps of OpenSTA's delay
                                           of the arc that times it, at the point MODEL.v's header
                                           states (enable and disable edges too)
  sdf_check.py annotate LIB MODEL.v WORK   OpenSTA's write_sdf at another point (input transition
                                           ANNOT_SLEW_NS, load ANNOT_LOAD_PF) annotated by iverilog
                                           ($sdf_annotate, -Tmax: OpenSTA writes min::max and no
                                           typical): no SDF error or warning (every IOPATH
                                           matched); each simulated edge within 1 ps of the SDF
                                           delay iverilog gives its path; every path with an edge
                                           whose SDF delay is more than 1 ps from its default
                                           (else the run could not tell annotation happened);
                                           every timed cell with an arc simulated at its own
                                           IOPATH's delay
  sdf_check.py case LIB MODEL.v CASEDIR WORK
                                           the shared case c-sdf1 as its README states it
  sdf_check.py damage KIND LIB MODEL.v WORK
                                           a damaged copy of MODEL.v (DAMAGES) or a damaged
                                           annotation run (RUN_DAMAGES) that must be refused
  sdf_check.py limits LIB MODEL.v WORK     the 1 ps limit: +-1.1 ps refused, +-0.9 ps kept on
                                           inv_1's real rise; copies with its default 2 ps (the
                                           timescale's step past the limit) up, and 2 ps down,
                                           refused by `defaults`

What iverilog 13 does with an SDF (read in its source, vpi/sys_sdf.c and sdf_parse.y, and
seen here): an IOPATH without COND lands on every path of its pin pair, whatever their
conditions, the last IOPATH of the pair winning; a COND IOPATH is ignored (a warning under
-sdf-warn) and `&` in a COND is a syntax error. OpenSTA writes COND only from a Liberty
`sdf_cond` (ours has none, nor has the kit's hd Liberty) and writes no three_state_disable arc:
its IOPATH of an enable pin holds the enable rise and fall, which iverilog spreads over all six
transitions (0->Z takes the rise, 1->Z the fall). So under an SDF in iverilog the conditional
arcs of one pin pair share the last one's delays, and a disable takes the enable's; without an
SDF every arc keeps its own default. The check expects exactly this and counts what it costs.
Each prints one line; exit 0 = PASS.
"""
import itertools
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import catalogue as cells  # noqa: E402

TOL_PS = 1.0
STEP_PS = 10000           # one input change every 10 ns: every delay here is below 3 ns
ANNOT_SLEW_NS = 0.2       # the annotation run's point, away from the defaults'
ANNOT_LOAD_PF = 0.02
RISING = {"^", "Z1", "0Z"}     # output transitions that take an SDF IOPATH's first (rise) value
TO_EDGE = {("0", "1"): "^", ("1", "0"): "v", ("z", "1"): "Z1", ("z", "0"): "Z0",
           ("0", "z"): "0Z", ("1", "z"): "1Z"}


def agree(sim_ps, ref_ps):
    """Returns True if a simulated delay is within TOL_PS of its reference."""
    return abs(sim_ps - ref_ps) <= TOL_PS


def short(cell):
    """Returns a cell's name without the library prefix (mux2_1)."""
    return cell.split("__", 1)[1]


def label(c, p, ie, o, oe, state):
    """Returns an event's name, e.g. 'mux2_1 S^ -> X v when A0&!A1' (the other inputs' state)."""
    return f"{short(c)} {p}{ie} -> {o} {oe} when {cells.when_of({q: v for q, v in state.items() if q != p})}"


# ---- the netlist that uses every cell, each pin on its own port -------------------------------

def netlist(power_pins=False):
    """Returns (Verilog text of module vetrama_sdf, [(cell, instance, {pin: port})]): every cell
    of the catalogue once, every data pin of a logic cell on a top-level port of its own."""
    ports, insts, lines = [], [], []
    for c in cells.all_cells():
        inst = f"u_{short(c)}"
        if not cells.is_logic(c):
            lines.append(f"    {c} {inst} ();")
            continue
        pins = {p: f"{short(c)}__{p}" for p in cells.inputs(c) + list(cells.outputs(c))}
        ports += [(pins[p], "input") for p in cells.inputs(c)] + [(pins[o], "output") for o in cells.outputs(c)]
        conns = [f".{p}({n})" for p, n in pins.items()]
        if power_pins:
            conns += [".VPWR(1'b1)", ".VGND(1'b0)", ".VPB(1'b1)", ".VNB(1'b0)"]
        lines.append(f"    {c} {inst} ({', '.join(conns)});")
        insts.append((c, inst, pins))
    head = ["module vetrama_sdf (" + ", ".join(n for n, _ in ports) + ");"]
    head += [f"    {d} {n};" for n, d in ports]
    return "\n".join(head + lines + ["endmodule", ""]), insts


# ---- OpenSTA: the arcs it reads from the Liberty, their delays, its SDF -----------------------

def sta_edges(lib, work, tag, slew_ns, load_pf, sdf=None):
    """Runs OpenSTA on the all-cells netlist at an input transition and output load; returns
    {instance: [edge]} with edge = {from, to, role, sense, cond, arcs: {(in_edge, out_edge): ns}}
    and writes the SDF to SDF if given; raises ValueError with OpenSTA's first warning or error."""
    os.makedirs(work, exist_ok=True)
    v = os.path.join(work, "vetrama_sdf.v")
    with open(v, "w") as f:
        f.write(netlist()[0])
    out_sdf = os.path.abspath(sdf or os.path.join(work, f"{tag}.sdf"))
    tcl = os.path.join(work, f"{tag}.tcl")
    with open(tcl, "w") as f:
        f.write(f"""read_liberty {os.path.abspath(lib)}
read_verilog {os.path.abspath(v)}
link_design vetrama_sdf
set_input_transition {slew_ns} [all_inputs]
set_load {load_pf} [all_outputs]
write_sdf {out_sdf}
foreach c [get_cells *] {{
    foreach e [join [get_timing_edges -of_objects $c]] {{
        if {{$e eq ""}} continue
        puts "EDGE [get_full_name [$e from_pin]] [get_full_name [$e to_pin]] [$e sense] {{[$e cond]}} [$e role]"
        foreach a [$e timing_arcs] {{
            puts "ARC [$a from_edge] [$a to_edge] [lindex [$e arc_delay_strings $a 0 6] end]"
        }}
    }}
}}
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(work, f"{tag}.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if re.search(r"\b(Warning|Error|error)\b", ln)]
    if r.returncode != 0 or bad:
        raise ValueError(f"OpenSTA on {lib}: {(bad or [log.strip()[-200:]])[0][:200]}")
    edges = {}
    for ln in log.splitlines():
        m = re.match(r"EDGE (\S+)/(\S+) (\S+)/(\S+) (\S+) \{(.*)\} (.+)$", ln)
        if m:
            if m.group(1) != m.group(3):
                raise ValueError(f"OpenSTA edge across instances: {ln}")
            cur = {"from": m.group(2), "to": m.group(4), "sense": m.group(5), "cond": m.group(6).strip(),
                   "role": m.group(7).strip(), "arcs": {}}
            edges.setdefault(m.group(1), []).append(cur)
            continue
        m = re.match(r"ARC (\S+) (\S+) (\S+)$", ln)
        if m:
            cur["arcs"][(m.group(1), m.group(2))] = float(m.group(3))
    return edges


def sdf_iopaths(path):
    """Returns {instance: [(from, to, rise_ns, fall_ns, has_cond)]} of an SDF, in file order;
    each value is a triple's last (max) field, one value meaning rise = fall."""
    out, inst = {}, None
    for ln in open(path):
        m = re.search(r"\(INSTANCE\s*([^)\s]*)\s*\)", ln)
        if m:
            inst = m.group(1)
            continue
        m = re.search(r"\(IOPATH\s+(\S+)\s+(\S+)\s+(.*)$", ln)
        if m and inst:
            vals = [float(t.split(":")[-1]) for t in re.findall(r"\(([-\d.:]+)\)", m.group(3))]
            if not vals:
                raise ValueError(f"{path}: IOPATH with no delay: {ln.strip()}")
            out.setdefault(inst, []).append((m.group(1), m.group(2), vals[0], vals[-1], "COND" in ln))
    return out


# ---- the model's specify paths ----------------------------------------------------------------

PATH_RE = re.compile(r"^\s*(?:if\s*\((?P<cond>.*)\)\s*)?\(\s*(?P<src>\w+)\s*(?P<pol>[+-]?)=>\s*(?P<dst>\w+)\s*\)"
                     r"\s*=\s*\((?P<dly>[^)]*)\)\s*;")


def model_paths(model):
    """Returns {module: [path]} of the specify blocks of a Verilog file, path = {src, dst, pol
    ('+', '-' or ''), cond (Verilog text or ''), delays_ns [...]}; raises ValueError on a line in
    a specify block that is not a path."""
    out, mod, inside = {}, None, False
    for n, ln in enumerate(open(model), 1):
        s = ln.split("//")[0].strip()
        m = re.match(r"module\s+(\w+)", s)
        if m:
            mod = m.group(1)
        elif s == "specify":
            inside = True
            out.setdefault(mod, [])
        elif s == "endspecify":
            inside = False
        elif inside and s:
            m = PATH_RE.match(s)
            if not m:
                raise ValueError(f"{model}:{n}: not a module path: {s}")
            out[mod].append({"src": m.group("src"), "dst": m.group("dst"), "pol": m.group("pol"),
                             "cond": (m.group("cond") or "").strip(),
                             "delays_ns": [float(x) for x in m.group("dly").split(",")]})
    return out


def truth(expr, names, syntax):
    """Returns the truth table (tuple over every assignment of NAMES, binary order) of a condition
    in OpenSTA's syntax ('sta': ! * + ^) or Verilog's ('v': ! ~ & && | || ^); '' is always true."""
    if not expr:
        return tuple(1 for _ in itertools.product((0, 1), repeat=len(names)))
    py = expr
    if syntax == "sta":
        py = py.replace("*", " and ").replace("+", " or ")
    else:
        py = py.replace("&&", " and ").replace("||", " or ").replace("&", " and ").replace("|", " or ")
        py = py.replace("~", " not ")
    py = py.replace("!", " not ").replace("^", " != ")
    py = re.sub(r"\b1'b([01])\b", r"\1", py)
    for w in set(re.findall(r"[A-Za-z_]\w*", py)) - {"and", "or", "not"} - set(names):
        raise ValueError(f"condition {expr!r} names {w}, not an input")
    res = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        res.append(int(bool(eval(py, {"__builtins__": {}}, dict(zip(names, bits))))))
    return tuple(res)


def paths(lib, model, work):
    """Returns (ok, detail): OpenSTA's arcs of every logic cell against MODEL's specify paths."""
    edges = sta_edges(lib, work, "defaults", *default_point(model))
    mp = model_paths(model)
    insts = {inst: c for c, inst, _ in netlist()[1]}
    bad, n_arcs, n_paths = [], 0, 0
    pol = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
    for inst, c in insts.items():
        names = cells.inputs(c)
        have = list(mp.get(c, []))
        n_paths += len(have)
        used = set()

        def take(src, dst, cond_tt, want_pol, n_delays, what):
            """Marks the one path of MODEL that fits an arc; records what is wrong if none does."""
            hits = [k for k, p in enumerate(have) if p["src"] == src and p["dst"] == dst
                    and truth(p["cond"], names, "v") == cond_tt]
            if len(hits) != 1:
                bad.append(f"{c}: {what} {src}->{dst} has {len(hits)} paths of its condition")
                return
            p = have[hits[0]]
            if p["pol"] != want_pol:
                bad.append(f"{c}: {what} {src}->{dst} path polarity '{p['pol'] or 'none'}=>' for '{want_pol or 'none'}=>'")
            if len(p["delays_ns"]) != n_delays:
                bad.append(f"{c}: {what} {src}->{dst} path has {len(p['delays_ns'])} delays, not {n_delays}")
            used.add(hits[0])
        tri = {}
        for e in edges.get(inst, []):
            n_arcs += 1
            tt = truth(e["cond"], names, "sta")
            if e["role"] == "combinational":
                take(e["from"], e["to"], tt, pol.get(e["sense"], "?"), 2, f"{e['sense']} arc")
            elif e["role"] in ("tristate enable", "tristate disable"):
                tri.setdefault((e["from"], e["to"], tt), set()).add(e["role"])
            else:
                bad.append(f"{c}: arc {e['from']}->{e['to']} of role {e['role']} has no path kind")
        for (src, dst, tt), roles in tri.items():
            if len(roles) != 2:
                bad.append(f"{c}: {src}->{dst} has only a {' '.join(roles)} arc")
            take(src, dst, tt, "", 6, "three-state arcs")
        for k, p in enumerate(have):
            if k not in used:
                bad.append(f"{c}: path {p['src']} {p['pol']}=> {p['dst']}{' if ' + p['cond'] if p['cond'] else ''} has no Liberty arc")
    if not edges:
        bad.append("OpenSTA gave no timing arc")
    if bad:
        return False, f"{len(bad)} faults: " + "; ".join(bad[:4])
    return True, (f"{n_arcs} Liberty arcs of {len(insts)} logic cells (OpenSTA on {os.path.basename(lib)}) "
                  f"= {n_paths} specify paths of {os.path.basename(model)}: pin, output, polarity, condition; "
                  f"three-state pins one six-delay path")


# ---- simulation --------------------------------------------------------------------------------

def plan():
    """Returns {instance: [step]}: for every logic cell, every input toggled in every state of the
    others where it moves an output: a setting step, then the pin up and down (measured steps).
    step = (assignment {pin: 0|1}, measured pin or None)."""
    out = {}
    for c, inst, _ in netlist()[1]:
        steps = []
        ins = cells.inputs(c)
        for p in ins:
            for side in cells.combinations([q for q in ins if q != p]):
                lo, hi = dict(side, **{p: 0}), dict(side, **{p: 1})
                if all(cells.output_state(c, o, lo) == cells.output_state(c, o, hi) for o in cells.outputs(c)):
                    continue
                steps += [(lo, None), (hi, p), (lo, p)]
        out[inst] = steps
    return out


def testbench(steps, power_pins, sdf_path=None):
    """Returns the testbench text: the all-cells netlist driven by the plan, one step each
    STEP_PS, every output change printed 'O time_ps port value'."""
    text, insts = netlist(power_pins)
    regs, outs = [], []
    for c, inst, pins in insts:
        regs += [pins[p] for p in cells.inputs(c)]
        outs += [pins[o] for o in cells.outputs(c)]
    lines = [text, "`timescale 1ps / 1ps", "module vetrama_sdf_tb;"]
    lines += [f"    reg {r} = 1'b0;" for r in regs] + [f"    wire {o};" for o in outs]
    lines.append("    vetrama_sdf dut (" + ", ".join(f".{n}({n})" for n in regs + outs) + ");")
    for o in outs:
        lines.append(f"    always @({o}) $display(\"O %0t {o} %b\", $time, {o});")
    lines.append("    initial begin")
    if sdf_path:
        lines.append(f"        $sdf_annotate(\"{os.path.abspath(sdf_path)}\", vetrama_sdf_tb.dut);")
    n_steps = max((len(s) for s in steps.values()), default=0)
    pins = {inst: p for c, inst, p in insts}
    for k in range(n_steps):
        sets = [f"{pins[i][p]} = 1'b{v};" for i, s in steps.items() if k < len(s) for p, v in s[k][0].items()]
        lines.append(f"        #{STEP_PS} " + " ".join(sets))
    lines += [f"        #{STEP_PS} $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(model, work, tag, power_pins, sdf_path=None, flags=()):
    """Compiles and runs the testbench; returns ({port: [(time_ps, value)]}, SDF messages)."""
    os.makedirs(work, exist_ok=True)
    tb = os.path.join(work, f"tb_{tag}.v")
    with open(tb, "w") as f:
        f.write(testbench(plan(), power_pins, sdf_path))
    exe = os.path.join(work, f"tb_{tag}.vvp")
    cmd = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", *flags, "-o", exe] + (["-DUSE_POWER_PINS"] if power_pins else [])
    r = subprocess.run(cmd + [model, tb], capture_output=True, text=True)
    if r.returncode != 0:
        raise ValueError(f"iverilog failed on {model}: {(r.stderr or r.stdout).strip()[:200]}")
    r = subprocess.run(["vvp", "-n", exe, "-sdf-warn"], capture_output=True, text=True)
    with open(os.path.join(work, f"tb_{tag}.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    events, msgs = {}, []
    for ln in (r.stdout + r.stderr).splitlines():
        m = re.match(r"O (\d+) (\S+) (\S+)$", ln)
        if m:
            events.setdefault(m.group(2), []).append((int(m.group(1)), m.group(3)))
        elif ln.startswith("SDF"):
            msgs.append(ln.strip())
    return events, msgs


def measure(events):
    """Returns [(cell, instance, pin, out, state, in_edge, out_edge, delay_ps)] for every measured
    step of the plan, or raises ValueError naming the first step whose output did not move once
    to the expected value within its step."""
    res = []
    steps = plan()
    for c, inst, pins in netlist()[1]:
        for k, (state, p) in enumerate(steps[inst]):
            if p is None:
                continue
            t0 = (k + 1) * STEP_PS
            prev = steps[inst][k - 1][0]
            for o in cells.outputs(c):
                a, b = cells.output_state(c, o, prev), cells.output_state(c, o, state)
                if a == b:
                    continue
                ev = [(t, v) for t, v in events.get(pins[o], []) if t0 <= t < t0 + STEP_PS]
                if len(ev) != 1 or ev[0][1] != b:
                    raise ValueError(f"{c}: {p} {'^' if state[p] else 'v'} in {cells.when_of(state)}: "
                                     f"{o} should go {a}->{b} once, saw {ev or 'nothing'}")
                res.append((c, inst, p, o, state, "^" if state[p] else "v", TO_EDGE[(a, b)], ev[0][0] - t0))
    return res


def reference(edges, inst, c, pin, out, state, in_edge, out_edge):
    """Returns OpenSTA's delay (ps) of the arc that times this event (its edge's condition holds in
    STATE), or raises ValueError if no arc, or more than one, does."""
    names = cells.inputs(c)
    hits = []
    for e in edges.get(inst, []):
        if e["from"] != pin or e["to"] != out or (in_edge, out_edge) not in e["arcs"]:
            continue
        if truth(e["cond"], names, "sta")[int("".join(str(state[n]) for n in names), 2)]:
            hits.append(e["arcs"][(in_edge, out_edge)] * 1000)
    if len(hits) != 1:
        raise ValueError(f"{c}: {pin} {in_edge} -> {out} {out_edge} in {cells.when_of(state)}: "
                         f"{len(hits)} Liberty arcs time it")
    return hits[0]


def default_point(model):
    """Returns (slew_ns, load_pf) the model's header states for its default delays."""
    m = re.search(r"at input transition ([\d.]+) ns and\s*\n//\s*output load ([\d.]+) pF", open(model).read())
    if not m:
        raise ValueError(f"{model}: no header line stating the default delays' input transition and load")
    return float(m.group(1)), float(m.group(2))


def defaults(lib, model, work, flags=()):
    """Returns (ok, detail): without SDF, every measured edge against OpenSTA at the stated point."""
    slew, load = default_point(model)
    edges = sta_edges(lib, work, "defaults", slew, load)
    bad, worst, n = [], (0.0, ""), 0
    for pp in (False, True):
        events, msgs = simulate(model, work, "defaults_pp" if pp else "defaults", pp, None, flags)
        if msgs:
            bad.append(msgs[0])
        for c, inst, p, o, st, ie, oe, d in measure(events):
            ref = reference(edges, inst, c, p, o, st, ie, oe)
            n += 1
            if abs(d - ref) > worst[0]:
                worst = (abs(d - ref), label(c, p, ie, o, oe, st))
            if not agree(d, ref):
                bad.append(f"{label(c, p, ie, o, oe, st)}{' (power pins)' if pp else ''}: {d} ps, Liberty {ref:.1f} ps")
    if bad:
        return False, f"{len(bad)} of {n} simulated edges off: " + "; ".join(bad[:3])
    return True, (f"{n} simulated edges ({n // 2} with, {n // 2} without power pins; no SDF) of {len(edges)} cells = OpenSTA's "
                  f"arc delays at {slew:g} ns, {load:g} pF within {TOL_PS:g} ps (largest {worst[0]:.2f} ps, {worst[1]})")


def annotate(lib, model, work, flags=("-Tmax",), point=(ANNOT_SLEW_NS, ANNOT_LOAD_PF), sdf_edit=None):
    """Returns (ok, detail): OpenSTA's SDF (written at POINT, then passed through SDF_EDIT if
    given: a damage) annotated by iverilog onto the all-cells netlist."""
    slew, load = default_point(model)
    dflt = sta_edges(lib, work, "defaults", slew, load)
    sdf = os.path.join(work, "annotate.sdf")
    own = sta_edges(lib, work, "annotate", *point, sdf)
    if sdf_edit:
        text = open(sdf).read()
        with open(sdf, "w") as f:
            f.write(sdf_edit(text))
    iop = sdf_iopaths(sdf)
    n_iop = sum(len(v) for v in iop.values())
    bad, n, borrowed, big = [], 0, set(), (0.0, "")
    moved, own_ok = {}, {}
    for pp in (False, True):
        events, msgs = simulate(model, work, "annotate_pp" if pp else "annotate", pp, sdf, flags)
        bad += msgs[:2]
        for c, inst, p, o, st, ie, oe, d in measure(events):
            n += 1
            last = [x for x in iop.get(inst, []) if x[0] == p and x[1] == o and not x[4]]
            if not last:
                bad.append(f"{short(c)}: no IOPATH {p} {o} in the SDF")
                continue
            used = (last[-1][2] if oe in RISING else last[-1][3]) * 1000
            if not agree(d, used):
                bad.append(f"{label(c, p, ie, o, oe, st)}: {d} ps, SDF {used:.0f} ps")
            key = (c, p, o)
            moved[key] = moved.get(key, False) or not agree(used, reference(dflt, inst, c, p, o, st, ie, oe))
            mine = reference(own, inst, c, p, o, st, ie, oe)
            if abs(used - mine) <= 0.5 + TOL_PS:
                own_ok[c] = own_ok.get(c, False) or agree(d, used)
            else:
                own_ok.setdefault(c, False)
                borrowed.add((c, p, o, cells.when_of(st), ie, oe))
                if abs(used - mine) > big[0]:
                    big = (abs(used - mine), f"{label(c, p, ie, o, oe, st)}: {used:.0f} ps for its own {mine:.0f}")
    still = [f"{short(c)} {p}->{o}" for (c, p, o), m in moved.items() if not m]
    if still:
        bad.append(f"paths whose every SDF delay equals their default (annotation not shown): {' '.join(still[:4])}")
    missing = [short(c) for c, ok in own_ok.items() if not ok]
    if missing:
        bad.append(f"no arc equal to its own IOPATH in {' '.join(missing[:5])}")
    if bad:
        return False, f"{len(bad)} faults ({n} simulated edges): " + "; ".join(bad[:3])
    return True, (f"{n_iop} IOPATHs of OpenSTA's SDF ({point[0]:g} ns, {point[1]:g} pF) all matched, no SDF message; "
                  f"{n} edges ({n // 2} with, {n // 2} without power pins) = the SDF within {TOL_PS:g} ps; every path "
                  f"off its default; all {len(own_ok)} timed cells have arcs at their own IOPATH; {len(borrowed)} edges "
                  f"at another arc's IOPATH (iverilog: no COND, last IOPATH of a pin pair wins; OpenSTA: no disable "
                  f"arc), worst {big[1] or '-'}")


# ---- the shared case c-sdf1 --------------------------------------------------------------------

def case(lib, model, case_dir, work):
    """Returns (ok, detail): the case's steps (its README): OpenSTA's SDF of top.v, iverilog with
    $sdf_annotate; y must move the sum of the chain's IOPATH delays after a, within 1 ps."""
    os.makedirs(work, exist_ok=True)
    top = os.path.join(case_dir, "top.v")
    sdf = os.path.abspath(os.path.join(work, "top.sdf"))
    tcl = os.path.join(work, "case.tcl")
    with open(tcl, "w") as f:
        f.write(f"""read_liberty {os.path.abspath(lib)}
read_verilog {top}
link_design top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports y]
write_sdf {sdf}
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True)
    if r.returncode != 0 or re.search(r"\b(Warning|Error)\b", r.stdout + r.stderr) or not os.path.exists(sdf):
        return False, f"OpenSTA: {(r.stdout + r.stderr).strip()[:200]}"
    iop = sdf_iopaths(sdf)
    # the chain a -> ... -> y through one-input cells, in top.v's instance order
    chain, net = [], "a"
    inst_re = re.compile(r"^\s*(vetrama__\w+)\s+(\w+)\s*\((.*)\)\s*;", re.M)
    conns = [(m.group(1), m.group(2), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(3))))
             for m in inst_re.finditer(open(top).read())]
    while net != "y":
        nxt = [(c, i, p) for c, i, p in conns if net in [p[x] for x in cells.inputs(c) if x in p]]
        if len(nxt) != 1 or len(cells.inputs(nxt[0][0])) != 1:
            return False, f"{top}: net {net} does not feed exactly one one-input cell"
        c, i, p = nxt[0]
        chain.append((c, i, cells.inputs(c)[0], list(cells.outputs(c))[0]))
        net = p[list(cells.outputs(c))[0]]
    tb = os.path.join(work, "tb_case.v")
    with open(tb, "w") as f:
        f.write(f"""`timescale 1ps / 1ps
module tb;
    reg a = 1'b0;
    wire y;
    top dut (.a(a), .y(y));
    always @(y) $display("O %0t y %b", $time, y);
    initial begin
        $sdf_annotate("{sdf}", tb.dut);
        #{STEP_PS} a = 1'b1;
        #{STEP_PS} a = 1'b0;
        #{STEP_PS} $finish;
    end
endmodule
""")
    exe = os.path.join(work, "case.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-o", exe, model, top, tb],
                       capture_output=True, text=True)
    if r.returncode != 0:
        return False, f"iverilog: {(r.stderr or r.stdout).strip()[:200]}"
    r = subprocess.run(["vvp", "-n", exe, "-sdf-warn"], capture_output=True, text=True)
    out = r.stdout + r.stderr
    msgs = [ln for ln in out.splitlines() if ln.startswith("SDF")]
    ys = [(int(t), v) for t, v in re.findall(r"^O (\d+) y (\S+)$", out, re.M)]
    res = []
    for k, a_val in ((1, 1), (2, 0)):
        t0, v, want = k * STEP_PS, a_val, 0.0
        for c, i, pin, o in chain:
            nv = int(cells.output_state(c, o, {pin: v}))
            x = [e for e in iop.get(i, []) if e[0] == pin and e[1] == o]
            if len(x) != 1:
                return False, f"{i}: {len(x)} IOPATH {pin} {o} in {sdf}"
            want += (x[0][2] if nv else x[0][3]) * 1000
            v = nv
        ev = [(t, val) for t, val in ys if t0 <= t < t0 + STEP_PS]
        got = ev[0][0] - t0 if len(ev) == 1 and ev[0][1] == str(v) else None
        res.append((("a^" if a_val else "av"), got, want))
    bad = msgs[:2] + [f"{e}: y moved {g} ps after, SDF sum {w:.0f} ps" for e, g, w in res if g is None or not agree(g, w)]
    if bad:
        return False, "; ".join(bad)
    return True, (f"{len(chain)} IOPATHs annotated with no SDF message; y after "
                  + ", ".join(f"{e} {g} ps = SDF sum {w:.0f} ps" for e, g, w in res))


# ---- damaged copies and the limit ---------------------------------------------------------------

def edit_model(model, out, cell, fn):
    """Writes a copy of MODEL with FN applied to the specify lines of CELL's module; returns the
    number of lines changed (0: the damage was not made)."""
    lines, mod, n = open(model).read().split("\n"), None, 0
    spec = []
    for k, ln in enumerate(lines):
        m = re.match(r"module\s+(\w+)", ln)
        if m:
            mod = m.group(1)
        if mod == cell and "=>" in ln:
            spec.append(k)
    new = fn([lines[k] for k in spec])
    for k, t in zip(spec, new):
        if t != lines[k]:
            n += 1
        lines[k] = t
    with open(out, "w") as f:
        f.write("\n".join(lines))
    return n


def scale_first_delay(ln, f=2.0, add_ps=0.0):
    """Returns a path line with its first delay x F (+ ADD_PS)."""
    m = re.search(r"= \(([\d.]+)", ln)
    v = float(m.group(1)) * f + add_ps / 1000
    return ln[:m.start(1)] + f"{v:.3f}" + ln[m.end(1):]


DAMAGES = {
    # kind: (cell, edit of its path lines, checks that must fail, what)
    "path": ("vetrama__inv_1", lambda ls: ["" for _ in ls], ("paths", "annotate"), "inv_1's path A -=> Y removed"),
    "sense": ("vetrama__mux2_1", lambda ls: [ln.replace("(S -=> X)", "(S +=> X)") for ln in ls], ("paths",),
              "mux2_1's S -=> X made +=>"),
    "cond": ("vetrama__mux2_1", lambda ls: [ln.replace("(!A0 & A1) (S", "(@@) (S").replace("(A0 & !A1) (S", "(!A0 & A1) (S")
                                             .replace("(@@) (S", "(A0 & !A1) (S") for ln in ls],
             ("paths", "defaults"), "mux2_1's two S->X conditions swapped"),
    "default": ("vetrama__inv_1", lambda ls: [scale_first_delay(ln) for ln in ls], ("defaults",),
                "inv_1's default cell_rise x2"),
    "tristate": ("vetrama__ebufn_1", lambda ls: [re.sub(r"(\(TE_B => Z\) = \([\d.]+, [\d.]+), [^)]*\)", r"\1)", ln) for ln in ls],
                 ("paths", "defaults"), "ebufn_1's six-delay TE_B => Z cut to its two enable delays"),
}


def inv_1_doubled(text):
    """Returns SDF text with the IOPATH delays of instance u_inv_1 doubled."""
    def dbl(m):
        """Returns an IOPATH line with its numbers doubled."""
        return re.sub(r"[\d.]+", lambda x: f"{2 * float(x.group(0)):.3f}", m.group(0))
    return re.sub(r"\(INSTANCE u_inv_1\).*?\n \)", lambda m: re.sub(r"\(IOPATH .*", dbl, m.group(0)), text, flags=re.S)


# Damaged annotation runs of the unchanged model: kind: (what, annotate() arguments, the gate's words).
RUN_DAMAGES = {
    "typ": ("iverilog -Ttyp: OpenSTA's SDF has no typical field, so nothing is annotated",
            {"flags": ("-Ttyp",)}, "SDF ERROR"),
    "point": ("the SDF written at the defaults' own point: every annotated delay equals its default",
              {"point": (0.05, 0.005)}, "annotation not shown"),
    "iopath": ("inv_1's IOPATH delays doubled in the SDF: annotated and simulated, but not its arc's",
               {"sdf_edit": inv_1_doubled}, "no arc equal to its own IOPATH in inv_1"),
}


def damage(kind, lib, model, work):
    """Returns (ok, detail): the damaged copy (or run) of KIND is caught by every check it names."""
    os.makedirs(work, exist_ok=True)
    if kind in RUN_DAMAGES:
        what, kw, marker = RUN_DAMAGES[kind]
        ok, d = annotate(lib, model, os.path.join(work, "run"), **kw)
        if ok or marker not in d:
            return False, f"not caught ({marker!r} not reported): {what}: {d}"
        return True, f"caught: {what}: {d}"
    cell, fn, checks, what = DAMAGES[kind]
    dmg = os.path.join(work, "vetrama.v")
    if edit_model(model, dmg, cell, fn) == 0:
        return False, f"damage not made: {what} (no such path in {model})"
    found = []
    for chk in checks:
        try:
            ok, d = {"paths": paths, "defaults": defaults, "annotate": annotate}[chk](lib, dmg, os.path.join(work, chk))
        except ValueError as e:
            ok, d = False, str(e)
        if ok:
            return False, f"not caught by {chk}: {what} in {dmg}: {d}"
        found.append(f"{chk}: {d[:120]}")
    return True, f"caught: {what} in {dmg}: " + " / ".join(found)


def limits(lib, model, work):
    """Returns (ok, detail): the 1 ps limit's verdicts on a real delay and on damaged copies."""
    edges = sta_edges(lib, work, "defaults", *default_point(model))
    arcs = [e["arcs"].get(("v", "^")) for e in edges.get("u_inv_1", []) if e["from"] == "A"]
    if len(arcs) != 1 or arcs[0] is None:
        return False, "no inv_1 A v -> Y ^ arc from OpenSTA"
    ref = arcs[0] * 1000                           # inv_1's A->Y rise at the default point (ps)
    cases = [(ref + 1.1, False), (ref - 1.1, False), (ref + 0.9, True), (ref - 0.9, True)]
    wrong = [f"{d - ref:+.1f} ps" for d, want in cases if agree(d, ref) != want]
    if wrong:
        return False, f"wrong verdicts at {', '.join(wrong)} of {ref:.1f} ps"
    found = []
    for add in (2.0, -2.0):
        dmg = os.path.join(work, f"plus{add:+.0f}ps", "vetrama.v")
        os.makedirs(os.path.dirname(dmg), exist_ok=True)
        if edit_model(model, dmg, "vetrama__inv_1", lambda ls: [scale_first_delay(ln, 1.0, add) for ln in ls]) == 0:
            return False, "damage not made: no inv_1 path"
        try:
            ok, d = defaults(lib, dmg, os.path.dirname(dmg))
        except ValueError as e:
            ok, d = False, str(e)
        if ok:
            return False, f"inv_1's default rise {add:+.0f} ps not refused: {d}"
        found.append(f"{add:+.0f} ps refused ({d.split(': ', 1)[-1].split(';')[0]})")
    return True, (f"limit {TOL_PS:g} ps: inv_1's rise {ref:.1f} ps +-1.1 refused, +-0.9 kept; its default in a copy "
                  + ", ".join(found))


def main(argv):
    """Command-line entry; prints one line; returns 0 on PASS."""
    try:
        if len(argv) == 4 and argv[0] in ("paths", "defaults", "annotate", "limits"):
            ok, d = {"paths": paths, "defaults": defaults, "annotate": annotate, "limits": limits}[argv[0]](*argv[1:])
        elif len(argv) == 5 and argv[0] == "case":
            ok, d = case(*argv[1:])
        elif len(argv) == 5 and argv[0] == "damage" and (argv[1] in DAMAGES or argv[1] in RUN_DAMAGES):
            ok, d = damage(*argv[1:])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError) as e:
        ok, d = False, str(e)
    print(d)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
