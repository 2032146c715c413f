#!/usr/bin/env python3
"""The five Liberty corners and their ngspice model decks.

  liberty_models.py deck CORNER OUT.spice   the kit's model section for CORNER reduced to the two
                                            devices the cells use (see reduce_section)
  liberty_models.py skew OUTDIR OUT.json    Idsat of nfet/pfet_01v8 per corner against tt at
                                            25 C, 1.8 V, on the reduced decks in OUTDIR
  liberty_models.py same CORNER OUTDIR      prints 'same' if a test circuit gives the same
                                            currents on the reduced deck as on the kit's full
                                            `.lib` section (exit 1 and the numbers otherwise)

Loading the kit's combined `.lib` takes ~2.6 s per ngspice process, almost all of it in devices
the cells never use. The reduced deck keeps the section's parameter files and models_global as
they are and, from models_fet.spice, only the subcircuits sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 (~40 ms to load). It is written under build/ from $PDK_ROOT at run time;
`same` proves it equal to the full section (check liberty-models-*).
"""
import json
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# name: (kit model section, temperature in C, supply in V); names as the kit's Liberty files
# name corners (sky130_fd_sc_hd__tt_025C_1v80). The kit ships no sf/fs Liberty: those two are
# named by the model section at the typical temperature and supply.
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "sf_025C_1v80": ("sf", 25.0, 1.80),
    "fs_025C_1v80": ("fs", 25.0, 1.80),
}


def section_lines(section):
    """Returns the lines of `.lib SECTION` ... `.endl` of the kit's combined sky130.lib.spice."""
    lines, inside = [], False
    for line in open(os.path.join(COMBINED, "sky130.lib.spice")):
        s = line.strip()
        if re.match(rf"\.lib\s+{section}\s*$", s, re.I):
            inside = True
        elif inside and re.match(r"\.endl", s, re.I):
            return lines
        elif inside:
            lines.append(s)
    raise ValueError(f"corner {section}: no section in {COMBINED}/sky130.lib.spice")


def device_subckts(path):
    """Returns the text of the DEVICES' .subckt ... .ends blocks in a kit model file."""
    out, keep = [], False
    for line in open(path):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            keep = m.group(1) in DEVICES
        if keep:
            out.append(line)
        if keep and re.match(r"\.ends", line, re.I):
            keep = False
    return "".join(out)


def reduce_section(section):
    """Returns the reduced model deck of a kit section: its .param lines, the continuous
    parameter files and models_global inline, and only the DEVICES from models_fet."""
    out = [f"* Reduced from {COMBINED}/sky130.lib.spice section {section}: nfet/pfet_01v8 only\n"]
    for s in section_lines(section):
        if s.lower().startswith(".param"):
            out.append(s + "\n")
            continue
        m = re.match(r"\.include\s+(\S+)", s, re.I)
        if not m:
            continue
        inc = m.group(1)
        path = os.path.join(COMBINED, inc)
        if re.match(r"continuous/parameters_", inc) or inc == "continuous/models_global.spice":
            out.append(f"* {inc}\n" + open(path).read() + "\n")
        elif inc == "continuous/models_fet.spice":
            out.append(f"* {inc} ({', '.join(DEVICES)})\n" + device_subckts(path))
    if not any(d in "".join(out) for d in DEVICES):
        raise ValueError(f"corner {section}: no {DEVICES} in the kit's models")
    return "".join(out)


def write_spiceinit(folder):
    """Writes the kit's spinit as FOLDER/.spiceinit (single-threaded); returns its path."""
    path = os.path.join(folder, ".spiceinit")
    with open(path, "w") as f:
        f.write(open(os.path.join(COMBINED, "spinit")).read())
        f.write("set num_threads=1\n")
    return path


def run_ngspice(deck_text, folder=None):
    """Runs ngspice in batch on the deck text in a scratch folder; returns its stdout."""
    with tempfile.TemporaryDirectory(dir=folder) as d:
        write_spiceinit(d)
        with open(os.path.join(d, "deck.sp"), "w") as f:
            f.write(deck_text)
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
        return r.stdout + r.stderr


def idsat_deck(models_line, temp_c, vdd):
    """Returns a deck printing 'ID n p' (saturation currents of W=1 um n and p devices)."""
    return f"""* idsat
{models_line}
.option scale=1.0u
.temp {temp_c}
Xn dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vdd vdd 0 {vdd}
Vdn vdd dn 0
Vg g 0 {vdd}
Vgp gp 0 0
Vdp dp 0 0
.control
op
echo ID $&i(vdn) $&i(vdp)
.endc
.end
"""


def idsat(models_line, temp_c, vdd):
    """Returns (I nfet, I pfet) in A from ngspice; raises with the log if none was printed."""
    log = run_ngspice(idsat_deck(models_line, temp_c, vdd))
    m = re.search(r"^ID\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise RuntimeError("idsat: ngspice printed no currents:\n" + log[-2000:])
    return abs(float(m.group(1))), abs(float(m.group(2)))


def main(argv):
    """Command-line entry; returns the exit code."""
    if len(argv) == 3 and argv[0] == "deck":
        corner, out = argv[1], argv[2]
        text = reduce_section(CORNERS[corner][0])
        with open(out + ".tmp", "w") as f:
            f.write(text)
        os.replace(out + ".tmp", out)
        return 0
    if len(argv) == 3 and argv[0] == "skew":
        folder, out = argv[1], argv[2]
        cur = {c: idsat(f".include {os.path.abspath(folder)}/{c}.spice", 25.0, 1.8) for c in CORNERS}
        tt = cur["tt_025C_1v80"]
        skew = {c: {"nfet_pct": round(100 * (n / tt[0] - 1), 1), "pfet_pct": round(100 * (p / tt[1] - 1), 1)}
                for c, (n, p) in cur.items()}
        with open(out, "w") as f:
            json.dump(skew, f, indent=1, sort_keys=True)
        return 0
    if len(argv) == 3 and argv[0] == "same":
        corner, folder = argv[1], argv[2]
        sec, temp, vdd = CORNERS[corner]
        full = idsat(f".lib {COMBINED}/sky130.lib.spice {sec}", temp, vdd)
        red = idsat(f".include {os.path.abspath(folder)}/{corner}.spice", temp, vdd)
        if full != red:
            print(f"{corner}: reduced deck differs: full {full}, reduced {red}")
            return 1
        print(f"{corner}: nfet {full[0]*1e6:.3f} uA, pfet {full[1]*1e6:.3f} uA on both the full section and the reduced deck")
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
