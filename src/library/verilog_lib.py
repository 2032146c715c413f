#!/usr/bin/env python3
"""Writes verilog/vetrama.v: a model of every cell in the kit's style (gate primitives and UDPs,
`celldefine`, power pins under `ifdef USE_POWER_PINS`, supply nets without them), each logic cell
with a specify block that holds a path for every timing arc of the Liberty it is given.

  verilog_lib.py LIB OUT.v        LIB: the tt Liberty (lib/vetrama__tt_025C_1v80.lib)

The body of each family is written here by hand (gate primitives), separately from the Liberty
functions in catalogue.py: tests/checks/func.sh checks the models against the extracted netlists in
ngspice, and liberty.sh checks the Liberty functions against these models, so neither is trusted
on its own. With power pins, every input passes a power-good UDP: the outputs are x unless
VPWR = 1 and VGND = 0.

The specify paths come from LIB, never from a list here: a combinational arc gives
`if (WHEN) (PIN +=> OUT)` (-=> negative_unate, => non_unate; no `if` where the arc has no
`when`) = (cell_rise, cell_fall); a three_state_enable arc and the three_state_disable arc of the
same pin give one `(PIN => OUT)` with the six delays t01, t10, t0Z, tZ1, t1Z, tZ0 = enable rise,
enable fall, disable rise (0->Z), enable rise, disable fall (1->Z), enable fall (the kit's hd
convention). Each default delay is the arc's table read as OpenSTA reads it at the input
transition DEFAULT_SLEW_NS and the load DEFAULT_LOAD_PF on the output net (plus the output pin's
own capacitance, which OpenSTA adds to its net), rounded to the 1 ps precision of the timescale.
An SDF annotation replaces them. Simulators use the paths only when asked (iverilog -gspecify).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import catalogue as cells  # noqa: E402
import liberty_read as lr  # noqa: E402

# The point where the default path delays are read from the Liberty tables.
DEFAULT_SLEW_NS = 0.05
DEFAULT_LOAD_PF = 0.005
# Liberty timing_sense: the path's polarity operator.
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}

# family: gate-level body; {in_X} is the power-checked input X.
BODIES = {
    "inv":   ["not not0 (Y, {in_A});"],
    "buf":   ["buf buf0 (X, {in_A});"],
    "einvp": ["notif1 notif10 (Z, {in_A}, {in_TE});"],
    "einvn": ["notif0 notif00 (Z, {in_A}, {in_TE_B});"],
    "ebufn": ["bufif0 bufif00 (Z, {in_A}, {in_TE_B});"],
    "mux2t": ["vetrama__udp_mux_2to1 mux0 (X, {in_A0}, {in_A1}, {in_S});"],
    "mux2":  ["vetrama__udp_mux_2to1 mux0 (X, {in_A0}, {in_A1}, {in_S});"],
    "mux2i": ["vetrama__udp_mux_2to1_N mux0 (Y, {in_A0}, {in_A1}, {in_S});"],
    "conb":  ["pullup pullup0 (hi0);", "pulldown pulldown0 (lo0);",
              "vetrama__udp_pwrgood pg_hi (HI, hi0, VPWR, VGND);",
              "vetrama__udp_pwrgood pg_lo (LO, lo0, VPWR, VGND);"],
    "tap":   [],
    "fill":  [],
}

PRIMITIVES = """// X = S ? A1 : A0 (as the kit's udp_mux_2to1)
primitive vetrama__udp_mux_2to1 (X, A0, A1, S);
    output X;
    input  A0, A1, S;
    table
    //  A0 A1 S : X
        0  0  ? : 0 ;
        1  1  ? : 1 ;
        0  ?  0 : 0 ;
        1  ?  0 : 1 ;
        ?  0  1 : 0 ;
        ?  1  1 : 1 ;
    endtable
endprimitive

// Y = !(S ? A1 : A0)
primitive vetrama__udp_mux_2to1_N (Y, A0, A1, S);
    output Y;
    input  A0, A1, S;
    table
    //  A0 A1 S : Y
        0  ?  0 : 1 ;
        1  ?  0 : 0 ;
        ?  0  1 : 1 ;
        ?  1  1 : 0 ;
        0  0  ? : 1 ;
        1  1  ? : 0 ;
    endtable
endprimitive

// OUT = IN when VPWR = 1 and VGND = 0, else x
primitive vetrama__udp_pwrgood (OUT, IN, VPWR, VGND);
    output OUT;
    input  IN, VPWR, VGND;
    table
    // IN VPWR VGND : OUT
       0  1    0    : 0 ;
       1  1    0    : 1 ;
       x  1    0    : x ;
       ?  0    0    : x ;
       ?  1    1    : x ;
       ?  x    0    : x ;
       ?  1    x    : x ;
       ?  0    1    : x ;
       ?  x    1    : x ;
       ?  0    x    : x ;
       ?  x    x    : x ;
    endtable
endprimitive
"""


def verilog_condition(cell, when, ins):
    """Returns a Liberty `when` expression as a Verilog condition on the cell's input ports
    (! & | ^ and parentheses; Liberty's * and + as & and |); raises ValueError naming the cell."""
    out = []
    for t in re.findall(r"\s+|[A-Za-z_][A-Za-z0-9_]*|.", when):
        if t.isspace():
            continue
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t):
            if t not in ins:
                raise ValueError(f"{cell}: when \"{when}\" names {t}, not an input of the cell")
            out.append(t)
        elif t in "!&|^()01":
            out.append(t)
        elif t in "*+":
            out.append({"*": "&", "+": "|"}[t])
        else:
            raise ValueError(f"{cell}: when \"{when}\": operator {t!r} not translated to Verilog")
    return " ".join(out).replace("! ", "!").replace("( ", "(").replace(" )", ")")


def ns(x):
    """Returns a delay in ns as Verilog text at the 1 ps precision of the timescale."""
    return f"{x:.3f}"


def specify(cell, lcell, tmpl):
    """Returns the specify block lines of a logic cell from its Liberty cell group LCELL (empty
    for a cell without timing arcs); raises ValueError naming the cell where an arc cannot be a
    path."""
    ins, paths = cells.inputs(cell), []
    for pin in lcell.sub("pin"):
        out = pin.args[0]
        if pin.attr("direction") != "output":
            continue
        if out not in cells.outputs(cell):
            raise ValueError(f"{cell}: Liberty output {out} is not an output of the model")
        load = DEFAULT_LOAD_PF + float(pin.attr("capacitance", "0"))
        tri = {}
        for t in pin.sub("timing"):
            kind = t.attr("timing_type", "combinational")
            when = t.attr("when")
            cond = f"if ({verilog_condition(cell, when, ins)}) " if when else ""

            def delay(name, t=t, kind=kind):
                """Returns the arc's table NAME at the default point."""
                g = t.sub(name)
                if not g:
                    raise ValueError(f"{cell}: {kind} arc {t.attr('related_pin')}->{out} has no {name}")
                try:
                    return lr.lookup(g[0], tmpl, DEFAULT_SLEW_NS, load)
                except ValueError as e:
                    raise ValueError(f"{cell}: {kind} arc {t.attr('related_pin')}->{out}: {e}") from None
            for rel in t.attr("related_pin", "").split():
                if rel not in ins:
                    raise ValueError(f"{cell}: related_pin {rel} of {out} is not an input of the model")
                if kind == "combinational":
                    sense = t.attr("timing_sense", "non_unate")
                    if sense not in POLARITY:
                        raise ValueError(f"{cell}: timing_sense {sense} of {rel}->{out} is not a Liberty sense")
                    paths.append(f"        {cond}({rel} {POLARITY[sense]} {out}) = "
                                 f"({ns(delay('cell_rise'))}, {ns(delay('cell_fall'))});  // {sense}: cell_rise, cell_fall")
                elif kind in ("three_state_enable", "three_state_disable"):
                    tri.setdefault((rel, cond), {})[kind] = (delay("cell_rise"), delay("cell_fall"))
                else:
                    raise ValueError(f"{cell}: timing_type {kind} ({rel}->{out}) is not a combinational or three-state arc")
        for (rel, cond), k in tri.items():
            if len(k) != 2:
                raise ValueError(f"{cell}: {rel}->{out} has a three_state_enable or a three_state_disable arc without the other")
            (er, ef), (dr, df) = k["three_state_enable"], k["three_state_disable"]
            six = ", ".join(ns(x) for x in (er, ef, dr, er, df, ef))
            paths.append(f"        {cond}({rel} => {out}) = ({six});  // three_state: t01, t10, t0Z, tZ1, t1Z, tZ0")
    return ["    specify"] + paths + ["    endspecify"] if paths else []


def module(cell, lcell=None, tmpl=None):
    """Returns the Verilog text of one cell's module (with its specify block from the Liberty
    cell group LCELL for a logic cell)."""
    fam = cells.family(cell)
    outs, ins = list(cells.outputs(cell)), cells.inputs(cell)
    ports = outs + ins
    pp = list(cells.POWER_PINS)
    lines = [f"// {cell}: {cells.TITLES[fam]}"]
    for o, (f, t) in cells.outputs(cell).items():
        lines.append(f"//   {o} = {f}" + (f", high impedance when {t}" if t else ""))
    lines += ["`celldefine", f"module {cell} ("]
    lines += [f"    {p}," for p in ports[:-1]] + ([f"    {ports[-1]}"] if ports else [])
    lines += ["`ifdef USE_POWER_PINS", ("    , " if ports else "    ") + ", ".join(pp), "`endif", ");"]
    lines += [f"    output {o};" for o in outs] + [f"    input  {i};" for i in ins]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    input  {p};" for p in pp]
    lines += ["`else", "    supply1 VPWR;", "    supply0 VGND;", "    supply1 VPB;", "    supply0 VNB;", "`endif"]
    if fam == "conb":
        lines += ["    wire hi0, lo0;"]
    for i in ins:
        lines += [f"    wire {i}_pg;", f"    vetrama__udp_pwrgood pg_{i} ({i}_pg, {i}, VPWR, VGND);"]
    sub = {f"in_{i}": f"{i}_pg" for i in ins}
    lines += ["    " + b.format(**sub) for b in BODIES[fam]]
    if lcell is not None:
        lines += specify(cell, lcell, tmpl)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library(cell_list, lib_path):
    """Returns the whole library file, the specify paths from the Liberty file LIB_PATH; raises
    ValueError naming the cell or the file where they cannot be made."""
    lib = lr.parse(open(lib_path).read(), lib_path)
    tmpl = lr.templates(lib)
    name = lib.args[0] if lib.args else "?"
    mods = []
    for c in cell_list:
        lcell = None
        if cells.is_logic(c):
            found = lib.sub("cell", c)
            if not found:
                raise ValueError(f"{c}: not in {lib_path}")
            lcell = found[0]
        mods.append(module(c, lcell, tmpl))
    head = ["// vetrama standard cells: Verilog models (kit style): function, and a specify path per",
            "// Liberty timing arc (used by simulators that time paths, e.g. iverilog -gspecify).",
            "// Generated by src/library/verilog_lib.py: do not edit.",
            "// Define USE_POWER_PINS for the ports VPWR VGND VPB VNB (outputs are x unless VPWR=1, VGND=0).",
            f"// Default path delays: the Liberty {name} tables at input transition {DEFAULT_SLEW_NS:g} ns and",
            f"// output load {DEFAULT_LOAD_PF:g} pF (plus the output pin's own capacitance), in ns; an SDF",
            "// annotation replaces them.",
            "`ifndef VETRAMA_V", "`define VETRAMA_V", "`timescale 1ns / 1ps", "`default_nettype none", "",
            PRIMITIVES]
    return "\n".join(head + mods + ["`default_nettype wire", "`endif // VETRAMA_V", ""])


def main(argv):
    """Command-line entry; writes the library file only if its text changed; returns exit code."""
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    lib_path, out = argv
    try:
        text = library(cells.all_cells(), lib_path)
    except (OSError, ValueError, IndexError, KeyError) as e:
        print(f"vetrama: verilog_lib: {lib_path}: {e}" if not str(e).startswith(("vetrama__", lib_path))
              else f"vetrama: verilog_lib: {e}", file=sys.stderr)
        return 1
    if not (os.path.exists(out) and open(out).read() == text):
        with open(out + ".tmp", "w") as f:
            f.write(text)
        os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
