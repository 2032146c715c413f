#!/usr/bin/env python3
"""Truth tables of the Verilog models, evaluated by Icarus Verilog (not by hand).

  verilog_eval.py MODEL.v WORKDIR CELL...   prints 'CELL A=0 TE=1 : Z=z' lines

table(model, workdir, cells, power_pins) compiles one testbench that walks every input
combination of every cell (binary order, cells.inputs order), waits 1 ns and prints each output
(0, 1, z or x). With power_pins, the testbench defines USE_POWER_PINS and drives VPWR=1, VGND=0.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import catalogue as cells  # noqa: E402


def testbench(cell_list, power_pins):
    """Returns the testbench text for the cells."""
    lines = ["`timescale 1ns / 1ps", "module vetrama_tb;"]
    body = []
    for n, c in enumerate(cell_list):
        ins, outs = cells.inputs(c), list(cells.outputs(c))
        for i in ins:
            lines.append(f"    reg i{n}_{i};")
        for o in outs:
            lines.append(f"    wire o{n}_{o};")
        conns = [f".{i}(i{n}_{i})" for i in ins] + [f".{o}(o{n}_{o})" for o in outs]
        if power_pins:
            conns += [".VPWR(1'b1)", ".VGND(1'b0)", ".VPB(1'b1)", ".VNB(1'b0)"]
        lines.append(f"    {c} u{n} ({', '.join(conns)});")
        for combo in cells.combinations(ins):
            sets = " ".join(f"i{n}_{i} = 1'b{v};" for i, v in combo.items())
            label = " ".join(f"{i}={v}" for i, v in combo.items())
            fmt = " ".join(f"{o}=%b" for o in outs)
            args = ", ".join(f"o{n}_{o}" for o in outs)
            body.append(f"        {sets} #1 $display(\"{c} {label} : {fmt}\"{', ' if args else ''}{args});")
    lines += ["    initial begin"] + body + ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def table(model, workdir, cell_list, power_pins=True):
    """Returns {cell: {tuple of input values: {output: '0'|'1'|'z'|'x'}}}; raises with the
    compiler's message if the model does not compile."""
    os.makedirs(workdir, exist_ok=True)
    tag = "pp" if power_pins else "nopp"
    tb = os.path.join(workdir, f"tb_{tag}.v")
    exe = os.path.join(workdir, f"tb_{tag}.vvp")
    with open(tb, "w") as f:
        f.write(testbench(cell_list, power_pins))
    cmd = ["iverilog", "-g2012", "-o", exe] + (["-DUSE_POWER_PINS"] if power_pins else []) + [model, tb]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog failed on {model}: {(r.stderr or r.stdout).strip()[:300]}")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    res = {c: {} for c in cell_list}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\S+) (.*?) ?: (.*)$", line)
        if m and m.group(1) in res:
            key = tuple(int(x.split("=")[1]) for x in m.group(2).split()) if m.group(2).strip() else ()
            res[m.group(1)][key] = dict(x.split("=") for x in m.group(3).split())
    for c in cell_list:
        if len(res[c]) != 2 ** len(cells.inputs(c)):
            raise RuntimeError(f"{c}: the Verilog testbench printed {len(res[c])} of "
                               f"{2 ** len(cells.inputs(c))} input combinations")
    return res


def main(argv):
    """Command-line entry; prints the tables; returns the exit code."""
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    t = table(argv[0], argv[1], argv[2:])
    for c, rows in t.items():
        for key, outs in rows.items():
            label = " ".join(f"{i}={v}" for i, v in zip(cells.inputs(c), key))
            print(f"{c} {label} : " + " ".join(f"{o}={v}" for o, v in outs.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
