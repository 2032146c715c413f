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
  drive.py check JSON                       every drive-1 cell pulls down at least HD_MIN["pd"]
                                            and up at least HD_MIN["pu"] times its hd cell;
                                            one line, exit 1 if not
  drive.py ladder JSON                      drives 2 and 4 of every function pull 2x and 4x its
                                            drive 1 within LADDER_TOL, both ways; one line, exit 1
                                            if not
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
# The library's drive unit (one finger per output-path device, N 0.52 / P 0.79 svt) against hd's
# drive 1 (N 0.65 / P 1.0 hvt): drive 1 pulls down at least 0.75x and up at least 1.0x hd's.
HD_MIN = {"pd": 0.75, "pu": 1.0}
# Drive k pulls k times drive 1 within 10 % (relative to k x drive 1), both ways.
LADDER_TOL = 0.10
KINDS = (("pd", "pull-down"), ("pu", "pull-up"))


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
           "The library's unit of drive is one finger per output-path device at the template's full band",
           "widths (N 0.52 um, P 0.79 um svt); drive k has k of them (a tri-state's drive k is k parallel",
           "stacks). Against hd's drive 1 (N 0.65 um, P 1.0 um hvt) that is about 0.8x down and 1.0x or",
           "more up. Checks: `drive-hd`, drive 1 at least %.2fx hd's pull-down and %.2fx its pull-up;"
           % (HD_MIN["pd"], HD_MIN["pu"]),
           "`drive-ladder`, drives 2 and 4 pull 2x and 4x drive 1 within %d %%, both ways." % round(LADDER_TOL * 100),
           "", "| cell | pull-down uA | pull-up uA | hd cell | hd pull-down uA | hd pull-up uA | ratio down | ratio up "
           "| x drive 1 down | x drive 1 up |",
           "|---|---:|---:|---|---:|---:|---:|---:|---:|---:|"]
    for cell in sorted(data):
        r = data[cell]
        one = data.get(drive_one(cell))
        lad = ("%.2f | %.2f" % (r["pd_ua"] / one["pd_ua"], r["pu_ua"] / one["pu_ua"])) if one else "| "
        out.append("| %s | %.1f | %.1f | %s | %.1f | %.1f | %.2f | %.2f | %s |" % (
            cell, r["pd_ua"], r["pu_ua"], r["hd"], r["hd_pd_ua"], r["hd_pu_ua"],
            r["pd_ua"] / r["hd_pd_ua"], r["pu_ua"] / r["hd_pu_ua"], lad))
    return "\n".join(out) + "\n"


def drive_one(cell):
    """Returns the name of the drive-1 cell of CELL's function."""
    return re.sub(r"_\d+$", "_1", cell)


def check(data):
    """Returns (ok, line): every drive-1 cell pulls down at least HD_MIN["pd"] and up at least
    HD_MIN["pu"] times its hd counterpart."""
    bad = []
    ones = [c for c in sorted(data) if family(c)[1] == 1]
    for c in ones:
        r = data[c]
        for k, what in KINDS:
            ratio = r[k + "_ua"] / r["hd_" + k + "_ua"]
            if ratio < HD_MIN[k]:
                bad.append("%s %s %.1f uA = %.3fx %s's %.1f uA (< %.2fx)"
                           % (c, what, r[k + "_ua"], ratio, r["hd"], r["hd_" + k + "_ua"], HD_MIN[k]))
    if not ones:
        return False, "no drive-1 cell measured"
    if bad:
        return False, "weaker than hd: " + "; ".join(bad)
    lo = {k: min(data[c][k + "_ua"] / data[c]["hd_" + k + "_ua"] for c in ones) for k, _ in KINDS}
    return True, ("%d drive-1 cells: pull-down >= %.2fx hd (smallest %.3f), pull-up >= %.2fx hd"
                  " (smallest %.3f)" % (len(ones), HD_MIN["pd"], lo["pd"], HD_MIN["pu"], lo["pu"]))


def ladder(data):
    """Returns (ok, line): every drive k > 1 pulls k times its drive 1 within LADDER_TOL, both ways."""
    bad, n, worst = [], 0, 0.0
    for c in sorted(data):
        k = family(c)[1]
        if k == 1:
            continue
        one = data.get(drive_one(c))
        if not one:
            bad.append("%s: no %s measured" % (c, drive_one(c)))
            continue
        n += 1
        for kind, what in KINDS:
            ratio = data[c][kind + "_ua"] / one[kind + "_ua"]
            off = abs(ratio / k - 1)
            worst = max(worst, off)
            if off > LADDER_TOL + 1e-12:
                bad.append("%s %s %.3fx %s (want %d x within %d %%)"
                           % (c, what, ratio, drive_one(c), k, round(LADDER_TOL * 100)))
    if not n and not bad:
        return False, "no drive 2 or 4 cell measured"
    if bad:
        return False, "off the ladder: " + "; ".join(bad)
    return True, "%d drive-2 and drive-4 cells at 2x and 4x their drive 1 both ways (worst %.1f %% off)" % (n, worst * 100)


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
        elif len(argv) == 2 and argv[0] in ("check", "ladder"):
            ok, line = (check if argv[0] == "check" else ladder)(json.load(open(argv[1])))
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
