#!/usr/bin/env python3
"""OpenSTA on a Liberty file: it must read with no warning, and time a netlist that uses every
cell of the library.

  sta_check.py LIB OUTDIR             PASS: no warning or error from sta; the worst path runs
                                      through every logic cell; every cell instantiated
  sta_check.py damage LIB OUTDIR      a copy of LIB naming an undefined table template must fail

The netlist (OUTDIR/vetrama_all.v) is one chain A -> each logic cell in turn -> Y (inverters and
buffers on A, tri-states on A with their enable from a primary input, muxes on A0 with S and
A1 from primary inputs), the tie cell on two outputs, and one instance of each tap and fill.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import catalogue as cells  # noqa: E402

CHAIN_PIN = {"inv": "A", "buf": "A", "einvp": "A", "einvn": "A", "ebufn": "A",
             "mux2t": "A0", "mux2": "A0", "mux2i": "A0"}


def netlist(cell_list):
    """Returns (Verilog text, logic cells in chain order)."""
    chain = [c for c in cell_list if cells.family(c) in CHAIN_PIN]
    side = sorted({p for c in chain for p in cells.inputs(c) if p != CHAIN_PIN[cells.family(c)]})
    ins = ["a"] + [p.lower() for p in side]
    lines = ["module vetrama_all (" + ", ".join(ins + ["y", "hi", "lo"]) + ");"]
    lines += [f"    input {i};" for i in ins] + ["    output y, hi, lo;"]
    lines += [f"    wire n{k};" for k in range(len(chain) + 1)]
    lines.append("    assign n0 = a;")
    for k, c in enumerate(chain):
        conns = []
        for p in cells.inputs(c):
            conns.append(f".{p}(n{k})" if p == CHAIN_PIN[cells.family(c)] else f".{p}({p.lower()})")
        out = list(cells.outputs(c))[0]
        conns.append(f".{out}(n{k + 1})")
        lines.append(f"    {c} u{k} ({', '.join(conns)});")
    lines.append(f"    assign y = n{len(chain)};")
    for c in cell_list:
        if cells.family(c) == "conb":
            lines.append(f"    {c} tie ( .HI(hi), .LO(lo) );")
        elif not cells.is_logic(c):
            lines.append(f"    {c} phys_{c.split('__')[1]} ();")
    return "\n".join(lines + ["endmodule", ""]), chain


def run_sta(lib, outdir, cell_list):
    """Returns (ok, detail) of reading LIB and timing the all-cells netlist."""
    os.makedirs(outdir, exist_ok=True)
    text, chain = netlist(cell_list)
    v = os.path.join(outdir, "vetrama_all.v")
    with open(v, "w") as f:
        f.write(text)
    rpt = os.path.join(outdir, "paths.rpt")
    tcl = os.path.join(outdir, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(f"""read_liberty {os.path.abspath(lib)}
read_verilog {os.path.abspath(v)}
link_design vetrama_all
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -from [get_ports a] -to [get_ports y] -fields {{slew cap}} -digits 4 > {os.path.abspath(rpt)}
report_instance u0
puts "INSTANCES [llength [get_cells *]]"
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True)
    log = r.stdout + r.stderr
    bad = [l for l in log.splitlines() if re.search(r"\b(Warning|Error|error)\b", l)]
    if r.returncode != 0 or bad:
        return False, f"sta on {lib}: {(bad or [log.strip()[-200:]])[0][:300]}"
    report = open(rpt).read() if os.path.exists(rpt) else ""
    missing = [c for c in chain if f"({c})" not in report]
    m = re.search(r"^\s*([-\d.]+)\s+data arrival time", report, re.M)
    n = re.search(r"INSTANCES (\d+)", log)
    if missing or not m or not n or int(n.group(1)) != len(cell_list):
        return False, (f"sta on {lib}: path a->y lacks {' '.join(missing[:5]) or '-'}; "
                       f"arrival {'found' if m else 'missing'}; instances {n.group(1) if n else '?'} of {len(cell_list)}")
    return True, (f"read with no warning; a->y through all {len(chain)} logic cells arrives at "
                  f"{float(m.group(1)):.3f} ns; {n.group(1)} instances (every cell)")


def damage(lib, outdir, cell_list):
    """Returns (ok, detail): a copy of the library naming an undefined template is caught."""
    os.makedirs(outdir, exist_ok=True)
    dmg = os.path.join(outdir, os.path.basename(lib).replace(".lib", "__dmg_template.lib"))
    text = open(lib).read()
    with open(dmg, "w") as f:
        f.write(text.replace('cell_rise ("del_1_7_7")', 'cell_rise ("del_1_7_8")', 1))
    ok, d = run_sta(dmg, os.path.join(outdir, "damage"), cell_list)
    if ok:
        return False, f"not caught: {dmg} read and timed without warning"
    return True, f"caught: undefined table template in {dmg}: {d}"


def main(argv):
    """Command-line entry; prints one line; returns 0 on PASS."""
    cell_list = cells.all_cells()
    try:
        if len(argv) == 2:
            ok, d = run_sta(argv[0], argv[1], cell_list)
        elif len(argv) == 3 and argv[0] == "damage":
            ok, d = damage(argv[1], argv[2], cell_list)
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ValueError) as e:
        ok, d = False, str(e)
    print(d)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
