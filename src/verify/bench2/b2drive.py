"""bench2's drive currents (reports/drive.md): every cell of the table and its hd cell, tt, 25 C,
1.8 V, the output held at 0.9 V by a source, the inputs along the first data path of the cell's
own report (its VTC table's first path: the path pin at 0 and at 1, the others tied); the
current into the held output's source with the pin driving the output low is the pull-down,
high the pull-up. Ours: the extracted netlist without parasitics; hd: the kit's own netlist
(libs.ref/sky130_fd_sc_hd/spice), as the table's heading states. One ngspice process."""
import os
import re

import b2lab
import b2reports
import b2spice

HD_SPICE = os.path.join(b2spice.PDK_ROOT, b2spice.PDK, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
V_HELD = 0.9


def table(root):
    """Returns the rows of reports/drive.md (cell, hd cell and their currents)."""
    path = os.path.join(root, "reports", "drive.md")
    rows = []
    cols = None
    for n, line in enumerate(open(path).read().splitlines()):
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols is None:
            cols = cells
        elif not set(line.replace("|", "").strip()) <= set("-: "):
            rows.append(dict(zip(cols, cells), _line=n))
    return rows, open(path).read()


def measure(root, folder):
    """Returns ({cell: {pd, pu}} in uA for every cell and hd cell of the table, CPU s)."""
    rows, _ = table(root)
    reps = b2reports.reports(root)
    os.makedirs(folder, exist_ok=True)
    lines = [f"* bench2 drive"] + b2spice.section_lines("tt") + [
        ".temp 25", b2spice.LIMITS, f"Vdd vdd 0 {b2lab.VDD}", f".include {HD_SPICE}"]
    probes, done = [], set()
    for r in rows:
        cell, hd = r["cell"], r["hd cell"]
        label = b2reports.section(reps[cell], "VTC")[1][0]["path"]
        pin, out, ties = b2lab.parse_path(label)
        for name, path in ((cell, b2lab.netlist(cell, "nopex")), (hd, HD_SPICE)):
            if name in done:
                continue
            done.add(name)
            if path != HD_SPICE:
                lines.append(f".include {path}")
            ports = b2spice.subckt_ports(path, name)
            for v in (0, 1):
                tag = f"{len(probes)}"
                conn = {**ties, pin: v, out: f"o{tag}"}
                nodes = b2spice.port_nodes(ports, conn, "vdd", f"{name} (drive bench)")
                lines += [f"X{tag} " + " ".join(nodes) + f" {name}", f"Vo{tag} o{tag} 0 {V_HELD}"]
                probes.append((name, tag))
    ctl = [".control", "op"] + [f"let c{t} = i(vo{t})\necho B2 {t} $&c{t}" for _, t in probes]
    ctl += ["echo B2END", ".endc", ".end"]
    log, cpu = b2spice.run("\n".join(lines + ctl) + "\n", folder, "drive")
    got = b2spice.echoes(log)
    res = {}
    for name, t in probes:
        if t not in got:
            raise b2spice.BenchError(f"{name}: the drive bench gave no current (see {folder}/drive.log)")
        i = got[t]   # current into the source from the output node: positive when the cell pulls up
        d = res.setdefault(name, {})
        d["pu" if i > 0 else "pd"] = abs(i) * 1e6
    for name, d in res.items():
        if set(d) != {"pd", "pu"}:
            raise b2spice.BenchError(f"{name}: the path pin at 0 and at 1 do not pull the output both ways")
    return res, cpu


def check(root, sims, rows_out):
    """Adds the rows of reports/drive.md against bench2's currents SIMS."""
    rows, text = table(root)
    if "held at 0.9 V" not in text.replace("\n", " "):
        rows_out.errors.append("reports/drive.md no longer states the output held at 0.9 V (bench2 simulates that)")
    one = {}
    for r in rows:
        one[r["cell"]] = r
    for r in rows:
        cell, hd = r["cell"], r["hd cell"]
        for col, name, key in (("pull-down uA", cell, "pd"), ("pull-up uA", cell, "pu"),
                               ("hd pull-down uA", hd, "pd"), ("hd pull-up uA", hd, "pu")):
            rows_out.rel(f"drive {cell} {col}", float(r[col]), sims[name][key], b2reports.TOL_DRIVE,
                         loc=(r["_line"], col))
        for col, a, b in (("ratio down", "pull-down uA", "hd pull-down uA"),
                          ("ratio up", "pull-up uA", "hd pull-up uA")):
            rows_out.add(f"drive {cell} {col} = {a} / {b}", float(r[col]), float(r[a]) / float(r[b]), 0.006)
        d1 = one.get(re.sub(r"_\d+$", "_1", cell))
        if d1:
            for col, a in (("x drive 1 down", "pull-down uA"), ("x drive 1 up", "pull-up uA")):
                rows_out.add(f"drive {cell} {col}", float(r[col]), float(r[a]) / float(d1[a]), 0.006)
