#!/usr/bin/env python3
"""Output drive of every logic cell beside the kit's hd cell of the same function and drive.

The bench (issue 3, "drive 1 must be at least hd's drive 1"): tt, 25 C, 1.8 V, the output held
at 0.9 V by a voltage source, the inputs at the values that drive it low (pull-down) or high
(pull-up) along the cell's first data path with its other inputs at their sensitising values
(src/characterise/lab/cells.py). Our cells are the Magic-extracted netlists without parasitics
(build/extract/CELL.nopex.spice; at DC the parasitic capacitors do nothing), hd cells the kit's
own netlists (libs.ref/sky130_fd_sc_hd/spice), all in one ngspice run on the kit's tt section.

  drive.py measure JSON [CELL=NETLIST ...]  measure every logic cell (a CELL=NETLIST argument
                                            replaces that cell's netlist: the damage check)
  drive.py report JSON MD                   write the report (reports/drive.md)
  drive.py check JSON                       every drive-1 cell pulls down and up at least as
                                            hard as its hd counterpart; one line, exit 1 if not
Errors are one line naming the cell and the cause."""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "lab"))
import liberty_models  # noqa: E402
from cells import function, family, hd_equivalent, VDD_V  # noqa: E402
from netlist import CharError, load, logic_cells, netlist_path, read_ports, root  # noqa: E402

HD_SPICE = os.path.join(liberty_models.PDK_ROOT, liberty_models.PDK,
                        "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CORNER = "tt"
TEMP_C = 25
VOUT_V = 0.9
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def vectors(cell):
    """Returns ({pin: 0/1} driving the output low, the same driving it high, output pin), or None
    for a cell without a data path (the tie cell)."""
    fn = function(cell)
    if not fn.paths:
        return None
    p = fn.paths[0]
    low = dict(p.ties)
    low[p.pin] = 1 if p.inverting else 0
    high = dict(p.ties)
    high[p.pin] = 0 if p.inverting else 1
    return low, high, fn.out


def bench(tag, ports, name, vec, out):
    """Returns the lines of one bench: instance of NAME (its PORTS) with inputs VEC, output held
    at VOUT_V by source V<tag> (its current is the drive)."""
    nodes = []
    for p in ports:
        if p in POWER:
            nodes.append(POWER[p])
        elif p == out:
            nodes.append(f"o_{tag}")
        elif p in vec:
            nodes.append("vdd" if vec[p] else "0")
        else:
            raise CharError(f"{name}: port {p} is neither a supply, the output {out} nor a bench input")
    return [f"X{tag} {' '.join(nodes)} {name}", f"V{tag} o_{tag} 0 {VOUT_V}"]


def measure(replace):
    """Returns {cell: {pd_ua, pu_ua, hd, hd_pd_ua, hd_pu_ua}} of every logic cell with a data
    path; REPLACE {cell: netlist path} stands in for a cell's extracted netlist."""
    cells = [c for c in logic_cells() if vectors(c)]
    hd_text = open(HD_SPICE).read()
    includes, ports = [HD_SPICE], {}
    for cell in cells:
        path = replace.get(cell)
        path = os.path.abspath(path) if path else netlist_path(cell, "nopex")
        ports[cell] = load(cell, "nopex", path)[1]
        includes.append(path)
        hd = hd_equivalent(cell)
        ports.setdefault(hd, read_ports(hd_text, hd, HD_SPICE))
    lines, probes = [], []
    for i, cell in enumerate(cells):
        low, high, out = vectors(cell)
        for who in (cell, hd_equivalent(cell)):
            for kind, vec in (("pd", low), ("pu", high)):
                tag = f"{kind}{i}{'h' if who != cell else 'v'}"
                lines += bench(tag, ports[who], who, vec, out)
                probes.append((cell, who, kind, tag))
    deck = [f"* vetrama drive bench at {CORNER}, output held at {VOUT_V} V",
            f".lib {os.path.join(liberty_models.COMBINED, 'sky130.lib.spice')} {CORNER}",
            f".temp {TEMP_C}", liberty_models.ITERATION_LIMITS, f"VDD vdd 0 {VDD_V}"] + [f".include {f}" for f in includes]
    deck += lines + [".control", "op"] + [f"print i(V{t})" for *_, t in probes] + [".endc", ".end"]
    outp = liberty_models.run_ngspice("\n".join(deck) + "\n", os.path.join(root(), "build"))
    got = {}
    for m in re.finditer(r"^i\(v(\w+)\)\s*=\s*(\S+)", outp, re.M | re.I):
        got[m.group(1).lower()] = float(m.group(2))
    res = {}
    for cell, who, kind, tag in probes:
        if tag.lower() not in got:
            err = [l for l in outp.splitlines() if "error" in l.lower()][:1]
            raise CharError(f"{who}: ngspice gave no current for its {kind} bench"
                            + (f" ({err[0].strip()})" if err else ""))
        ua = abs(got[tag.lower()]) * 1e6
        r = res.setdefault(cell, {"hd": hd_equivalent(cell)})
        r[("" if who == cell else "hd_") + kind + "_ua"] = round(ua, 1)
    return res


def report(data):
    """Returns the text of reports/drive.md."""
    out = ["# Output drive beside sky130_fd_sc_hd", "",
           "Generated by `make` (src/characterise/drive.py); do not edit. tt, 25 C, 1.8 V; the output",
           f"held at {VOUT_V} V, the inputs driving it low (pull-down) or high (pull-up) along the first data",
           "path (src/characterise/lab/cells.py). vetrama: the Magic-extracted netlist without parasitics;",
           "hd: the kit's netlist (its pfets are pfet_01v8_hvt). mux2t stands beside hd mux2.",
           "Issue 3 asks drive 1 >= hd drive 1 (check `drive-hd`); drives 2 and 4 are shown for the record.",
           "", "| cell | pull-down uA | pull-up uA | hd cell | hd pull-down uA | hd pull-up uA | ratio down | ratio up |",
           "|---|---:|---:|---|---:|---:|---:|---:|"]
    for cell in sorted(data):
        r = data[cell]
        out.append("| %s | %.1f | %.1f | %s | %.1f | %.1f | %.2f | %.2f |" % (
            cell, r["pd_ua"], r["pu_ua"], r["hd"], r["hd_pd_ua"], r["hd_pu_ua"],
            r["pd_ua"] / r["hd_pd_ua"], r["pu_ua"] / r["hd_pu_ua"]))
    weak = [c for c in sorted(data) if family(c)[1] > 1 and
            (data[c]["pd_ua"] < data[c]["hd_pd_ua"] or data[c]["pu_ua"] < data[c]["hd_pu_ua"])]
    out += ["", "Drive 2 and 4 cells weaker than hd in one direction: " + (", ".join(weak) if weak else "none") + "."]
    return "\n".join(out) + "\n"


def check(data):
    """Returns (ok, line): every drive-1 cell at least as strong as its hd counterpart both ways."""
    bad = []
    ones = [c for c in sorted(data) if family(c)[1] == 1]
    for c in ones:
        r = data[c]
        for k, what in (("pd", "pull-down"), ("pu", "pull-up")):
            if r[k + "_ua"] < r["hd_" + k + "_ua"]:
                bad.append("%s %s %.1f uA < %s %.1f uA" % (c, what, r[k + "_ua"], r["hd"], r["hd_" + k + "_ua"]))
    if not ones:
        return False, "no drive-1 cell measured"
    if bad:
        return False, "weaker than hd: " + "; ".join(bad)
    lo = min(min(data[c]["pd_ua"] / data[c]["hd_pd_ua"], data[c]["pu_ua"] / data[c]["hd_pu_ua"]) for c in ones)
    return True, "%d drive-1 cells at least as strong as hd both ways (smallest ratio %.2f)" % (len(ones), lo)


def main(argv):
    try:
        if len(argv) >= 2 and argv[0] == "measure":
            repl = dict(a.split("=", 1) for a in argv[2:])
            data = measure(repl)
            tmp = argv[1] + ".tmp"
            with open(tmp, "w") as f:
                json.dump(data, f, indent=1, sort_keys=True)
            os.replace(tmp, argv[1])
        elif len(argv) == 3 and argv[0] == "report":
            text = report(json.load(open(argv[1])))
            with open(argv[2] + ".tmp", "w") as f:
                f.write(text)
            os.replace(argv[2] + ".tmp", argv[2])
        elif len(argv) == 2 and argv[0] == "check":
            ok, line = check(json.load(open(argv[1])))
            print(line)
            return 0 if ok else 1
        else:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 2
    except (CharError, ValueError, OSError) as e:
        print(f"drive: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
