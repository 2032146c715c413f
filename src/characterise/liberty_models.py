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

# The kit: its folder and name (make and src/kit.sh refuse any other than sky130A).
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
PDK = os.environ.get("PDK") or "sky130A"
COMBINED = os.path.join(PDK_ROOT, PDK, "libs.tech", "combined")
# Every ngspice deck of the project carries this line: its analyses are bounded by counts, never
# by seconds. Newton iterations per DC operating point (itl1), per DC sweep point (itl2) and per
# transient time point (itl4), written out at ngspice's own defaults (so no figure moves); beyond
# them each deck has a fixed number of sweep points, a fixed tstop and largest step (a step that
# shrinks below ngspice's minimum ends the run with "timestep too small"), and fixed loop counts.
ITERATION_LIMITS = ".options itl1=100 itl2=50 itl4=10"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
# The lab's benches also run the kit's hd cells, whose pfets are pfet_01v8_hvt.
LAB_DEVICES = DEVICES + ("sky130_fd_pr__pfet_01v8_hvt",)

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


def bin_covers(model_text, sizes):
    """Returns False only for a binned .model card (lmin, lmax, wmin, wmax in m) whose bin holds
    none of SIZES [(l_um, w_um)]; a margin of 1 nm keeps every bin ngspice could pick."""
    g = {k.lower(): float(v) for k, v in
         re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", model_text, re.I)}
    if len(g) != 4:
        return True
    e = 1e-9
    return any(g["lmin"] - e <= 1e-6 * l < g["lmax"] + e and g["wmin"] - e <= 1e-6 * w < g["wmax"] + e
               for l, w in sizes)


def device_subckts(path, devices=DEVICES, sizes=None):
    """Returns the text of the DEVICES' .subckt ... .ends blocks in a kit model file; with SIZES
    {device: [(l_um, w_um)]}, each keeps only the binned .model cards those sizes select."""
    out, keep, dev, card = [], False, None, []

    def flush():
        """Appends the pending .model card unless SIZES rule its bin out."""
        if card and (sizes is None or bin_covers("".join(card), sizes.get(dev, []))):
            out.extend(card)
        card.clear()
    for line in open(path):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            keep, dev = m.group(1) in devices, m.group(1)
        if not keep:
            continue
        if card and line.startswith("+"):
            card.append(line)
            continue
        flush()
        if re.match(r"\.model\s", line, re.I):
            card.append(line)
            continue
        out.append(line)
        if re.match(r"\.ends", line, re.I):
            keep = False
    flush()
    return "".join(out)


def reduce_section(section, devices=DEVICES, sizes=None):
    """Returns the reduced model deck of a kit section: its .param lines, the continuous
    parameter files and models_global inline, and only DEVICES (default: nfet/pfet_01v8) from
    models_fet. The characterisation lab (src/characterise/lab) adds LAB_DEVICES' pfet_01v8_hvt
    (the kit's hd cells), uses the mismatch section tt_mm, and passes SIZES {device: [(l_um,
    w_um)]}: of the 48 size bins of each device only those its netlists select are kept (the
    expansion of every bin's .model card into every device instance was a third of a transient
    bench's run time)."""
    what = "nfet/pfet_01v8 only" if devices == DEVICES else ", ".join(devices)
    if sizes is not None:
        what += "; bins of " + "; ".join(f"{d.split('__')[1]} " + " ".join(f"{l:g}/{w:g}" for l, w in sorted(sizes.get(d, [])))
                                         for d in devices)
    out = [f"* Reduced from {COMBINED}/sky130.lib.spice section {section}: {what}\n"]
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
            out.append(f"* {inc} ({', '.join(devices)})\n" + device_subckts(path, devices, sizes))
    text = "".join(out)
    missing = [d for d in devices if not re.search(rf"\.subckt\s+{d}\s", text, re.I)]
    if missing:
        raise ValueError(f"corner {section}: no {' '.join(missing)} in the kit's models")
    return text


def write_spiceinit(folder):
    """Writes the kit's spinit as FOLDER/.spiceinit, single-threaded (ngspice's OpenMP threads
    ignore OMP_NUM_THREADS and only spin when every core is busy); returns its path."""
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


PROBE_GATES = {"sky130_fd_pr__nfet_01v8": "g"}   # nfets: gate at VDD; pfets: gate at 0 (gp)


def idsat_deck(models_line, temp_c, vdd, devices=DEVICES, mc=0, sizes=None):
    """Returns a deck printing 'ID i1 i2 ...': the saturation currents (|Vgs| = |Vds| = VDD) of
    one device of each of DEVICES, W=1 um (SIZES {device: [(l_um, w_um)]}: one of each size
    instead), once, or with MC (> 0) fixed-seed mismatch draws (mc_source) a line each."""
    inst, sense = [], []
    for d in devices:
        for l, w in sorted(sizes.get(d, [])) if sizes else [(0.15, 1)]:
            k = len(inst)
            if d in PROBE_GATES:
                inst.append(f"X{k} d{k} g 0 0 {d} w={w:g} l={l:g}\nVd{k} vdd d{k} 0")
            else:
                inst.append(f"X{k} d{k} gp vdd vdd {d} w={w:g} l={l:g}\nVd{k} d{k} 0 0")
            sense.append(f"$&i(vd{k})")
    echo = "echo ID " + " ".join(sense) + "\n"
    runs = "op\n" + echo
    if mc:
        runs = "setseed 7\n" + "".join("mc_source\nop\n" + echo for _ in range(mc))
    inst = "\n".join(inst)
    return f"""* idsat
{models_line}
.option scale=1.0u
{ITERATION_LIMITS}
.temp {temp_c}
{inst}
Vdd vdd 0 {vdd}
Vg g 0 {vdd}
Vgp gp 0 0
.control
{runs}.endc
.end
"""


def probe(models_line, temp_c, vdd, devices=DEVICES, mc=0, sizes=None):
    """Returns the printed 'ID ...' lines of idsat_deck (a list of strings)."""
    return re.findall(r"^ID\s.*$", run_ngspice(idsat_deck(models_line, temp_c, vdd, devices, mc, sizes)), re.M)


def idsat(models_line, temp_c, vdd):
    """Returns (I nfet, I pfet) in A from ngspice; raises with the log if none was printed."""
    log = run_ngspice(idsat_deck(models_line, temp_c, vdd))
    m = re.search(r"^ID\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise RuntimeError("idsat: ngspice printed no currents:\n" + log[-2000:])
    return abs(float(m.group(1))), abs(float(m.group(2)))


def same_section(section, path, devices=DEVICES, mc=0, temp_c=25.0, vdd=1.8, sizes=None):
    """Returns (equal, one-line detail): the saturation currents of DEVICES (each of SIZES if
    given) on the reduced deck PATH against the kit's full SECTION, digit for digit; with MC > 0
    that many fixed-seed mismatch draws, which must all differ (mismatch really on)."""
    full = probe(f".lib {COMBINED}/sky130.lib.spice {section}", temp_c, vdd, devices, mc, sizes)
    red = probe(f".include {os.path.abspath(path)}", temp_c, vdd, devices, mc, sizes)
    if len(full) != (mc or 1):
        return False, f"{section}: the full section printed {len(full)} current lines, {mc or 1} expected"
    if mc and len(set(full)) != mc:
        return False, f"{section}: the {mc} mismatch draws are not all different (mismatch off?)"
    if full != red:
        if len(red) != len(full):
            return False, f"{section}: the reduced deck printed {len(red)} current lines, the kit section {len(full)}"
        line = next(i for i in range(len(full)) if full[i] != red[i])
        a, b = full[line].split()[1:], red[line].split()[1:]
        k = next((i for i in range(len(a)) if i >= len(b) or a[i] != b[i]), 0)
        return False, (f"{section}: reduced deck differs from the kit section: current {k + 1} of line "
                       f"{line + 1}: {a[k]} A on the kit section, {b[k] if k < len(b) else 'none'} on the reduced deck")
    n = len(full[0].split()) - 1
    first = ", ".join(f"{d.split('__')[1]} {abs(float(x)) * 1e6:.3f}"
                      for d, x in zip(devices, full[0].split()[1:]) if not sizes)
    what = f"{n} device sizes" if sizes else f"{first} uA"
    return True, (f"{section}: {what}" + (f", {mc} mismatch draws" if mc else "")
                  + " equal on the kit section and the reduced deck")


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
