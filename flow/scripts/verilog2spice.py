#!/usr/bin/env python3
"""verilog2spice.py TOP NETLIST.v CELLDIR OUT.spice [SKIP...]: converts OpenROAD's powered
structural Verilog (write_verilog -include_pwr_gnd) into a SPICE netlist for netgen: the
subcircuit of every cell used (from CELLDIR/<cell>.spice, the xschem LVS netlists, pin order
from their .subckt lines) then .subckt TOP with one X line per instance. Instances of the
masters named in SKIP (tap and fill cells: no devices, Magic extracts nothing for them) are
left out. Exits 1 naming a master with no netlist or a pin it does not have."""
import os
import re
import sys


def ident(s):
    """Returns a Verilog identifier (escaped or not) as a SPICE node name."""
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def parse(text):
    """Returns (ports in order, [(master, inst, {pin: net})]) of the one module in TEXT."""
    text = re.sub(r"//.*", "", text)
    m = re.search(r"module\s+\S+\s*\((.*?)\);(.*)endmodule", text, re.S)
    ports = [ident(p) for p in m.group(1).split(",")]
    body = m.group(2)
    widths = {}
    for d in re.finditer(r"\b(input|output|inout)\s*(\[(\d+):(\d+)\])?\s*([^;]+);", body):
        for name in d.group(5).split(","):
            widths[ident(name)] = (int(d.group(3)), int(d.group(4))) if d.group(2) else None
    bits = []
    for p in ports:
        w = widths.get(p)
        if w is None:
            bits.append(p)
        else:
            step = -1 if w[0] >= w[1] else 1
            bits += [f"{p}[{i}]" for i in range(w[0], w[1] + step, step)]
    insts = []
    for i in re.finditer(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", body, re.S | re.M):
        master, inst, conns = i.group(1), ident(i.group(2)), i.group(3)
        if master in ("input", "output", "inout", "wire", "assign"):
            continue
        pins = {c.group(1): ident(c.group(2)) for c in
                re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)\s]+)\s*\)", conns)}
        insts.append((master, inst, pins))
    return bits, insts


def subckt(celldir, master):
    """Returns (pin order, .subckt text) of MASTER's netlist in CELLDIR."""
    path = os.path.join(celldir, master + ".spice")
    if not os.path.exists(path):
        sys.exit(f"vetrama: {master}: no LVS netlist {path}")
    text = open(path).read()
    m = re.search(rf"^\.subckt\s+{master}\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        sys.exit(f"vetrama: {master}: no .subckt {master} in {path}")
    return m.group(1).split(), m.group(0)


def main():
    top, vfile, celldir, out = sys.argv[1:5]
    skip = set(sys.argv[5:])
    bits, insts = parse(open(vfile).read())
    cells, lines, n = {}, [], 0
    for master, inst, pins in insts:
        if master in skip:
            continue
        if master not in cells:
            cells[master] = subckt(celldir, master)
        order = cells[master][0]
        for p in pins:
            if p not in order:
                sys.exit(f"vetrama: {master}: instance {inst} uses pin {p} it does not have")
        n += 1
        nets = [pins.get(p, f"{inst}/{p}__open") for p in order]
        lines.append(f"X{inst} " + " ".join(nets) + f" {master}")
    with open(out, "w") as f:
        f.write(f"* {top}: from {os.path.basename(vfile)} by flow/scripts/verilog2spice.py\n")
        for master in sorted(cells):
            f.write(cells[master][1] + "\n\n")
        f.write(f".subckt {top} " + " ".join(bits) + "\n")
        f.write("\n".join(lines) + "\n.ends\n")
    print(f"{n} instances of {len(cells)} cells")


if __name__ == "__main__":
    main()
