"""bench2's own ngspice plumbing (shares nothing with src/characterise): the kit's model lines
for one section, a cell's extracted netlist under a name of the run's choosing, running one
ngspice process single-threaded in a run folder, and reading what it wrote.

The kit is read from $PDK_ROOT at run time. A section of libs.tech/combined/sky130.lib.spice is
loaded as its own .param lines and its .include lines, absolute, of the parameter files,
models_global and models_fet only: the bipolar, diode, resistor, capacitor and legacy discrete
model files are devices no cell uses, and they are 97 % of the 3 s a full `.lib` load takes
(0.1 s this way). The check bench2-models-SECTION proves this load equal to the full `.lib`."""
import os
import re
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
PDK = os.environ.get("PDK") or "sky130A"
COMBINED = os.path.join(PDK_ROOT, PDK, "libs.tech", "combined")
LIB_SPICE = os.path.join(COMBINED, "sky130.lib.spice")
FET_FILES = ("continuous/parameters_", "continuous/models_global.spice", "continuous/models_fet.spice")
# Newton iteration limits of every bench2 deck (counts; ngspice's defaults written out).
LIMITS = ".options itl1=100 itl2=50 itl4=10"


class BenchError(Exception):
    """A named bench2 failure: printed as one line."""


def section_lines(section):
    """Returns the lines of the kit's `.lib SECTION` that load its fets: the .param lines and the
    .include lines of FET_FILES, with absolute paths."""
    out, inside, found = [], False, False
    for line in open(LIB_SPICE):
        s = line.strip()
        if re.fullmatch(rf"\.lib\s+{re.escape(section)}", s, re.I):
            inside = found = True
            continue
        if inside and re.match(r"\.endl", s, re.I):
            break
        if not inside:
            continue
        if s.lower().startswith(".param"):
            out.append(s)
        m = re.match(r"\.include\s+(\S+)", s, re.I)
        if m and m.group(1).startswith(FET_FILES):
            out.append(f".include {os.path.join(COMBINED, m.group(1))}")
    if not found:
        raise BenchError(f"no section {section} in {LIB_SPICE}")
    return out


def full_lib_line(section):
    """Returns the `.lib` line that loads the whole kit section (the reference of bench2-models)."""
    return f".lib {LIB_SPICE} {section}"


def subckt_ports(path, name):
    """Returns the port list of `.subckt NAME` in a netlist file (continuation lines joined)."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"{name}: no netlist {path}")
    lines = open(path).read().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise BenchError(f"{name}: no .subckt {name} in {path}")


def port_nodes(ports, conn, vpwr, who):
    """Returns the node of each of PORTS: supplies to VPWR and 0, signal pins by CONN (1 and 0 to
    the rails vdd and 0, else the node named); raises naming WHO and a port CONN leaves open."""
    nodes = []
    for p in ports:
        if p in ("VPWR", "VPB"):
            nodes.append(vpwr)
        elif p in ("VGND", "VNB"):
            nodes.append("0")
        elif p in conn:
            x = conn[p]
            nodes.append("vdd" if x == 1 else "0" if x == 0 else x)
        else:
            raise BenchError(f"{who}: port {p} is not connected by the bench")
    return nodes


def renamed_copy(path, name, new, folder):
    """Writes FOLDER/NEW.spice: the netlist with `.subckt NAME` renamed NEW; returns its path."""
    out = []
    for line in open(path).read().splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            line = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", line, flags=re.I)
        out.append(line)
    dst = os.path.join(folder, f"{new}.spice")
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")
    return dst


def run(deck, folder, name):
    """Runs `ngspice -b NAME.sp` (single thread, the kit's spinit) in FOLDER; returns (stdout,
    ngspice CPU seconds). Raises naming the deck if ngspice failed to start or died."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(open(os.path.join(COMBINED, "spinit")).read() + "\nset num_threads=1\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as f:
        f.write(deck)
    t0 = os.times()
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 and "B2END" not in log:
        err = [l for l in log.splitlines() if re.search(r"rror|fatal|too small", l)][:2]
        raise BenchError(f"ngspice {folder}/{name}.sp exit {r.returncode}: {'; '.join(err) or log[-200:]}")
    return log, cpu


def echoes(log, prefix="B2"):
    """Returns {key: float} of the lines `PREFIX key value` the deck echoed."""
    out = {}
    for m in re.finditer(rf"^{prefix} (\S+) (\S+)\s*$", log, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def read_columns(path):
    """Returns {vector name: [values]} of a wrdata file written with wr_singlescale and
    wr_vecnames (one header line of names, then rows)."""
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no {path}")
    cols, names = None, None
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if names is None:
                names = [n.lower() for n in w]
                cols = [[] for _ in names]
                continue
            for c, v in zip(cols, w):
                c.append(float(v))
    if names is None:
        raise BenchError(f"{path} is empty")
    return dict(zip(names, cols))
