"""Extracted netlists: where they are, their ports, renamed copies for the benches, hashes."""
import glob
import hashlib
import os

from cells import is_hd


class CharError(Exception):
    """A named characterisation failure (cell, path, cause): printed as one line, never a trace."""


def root():
    """Returns the repository root (three levels above this file)."""
    return os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))


def logic_cells():
    """Returns the logic cells of the library (every cells/vetrama__*.sch)."""
    return sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(root(), "cells", "vetrama__*.sch")))


def netlist_path(cell, kind):
    """Returns the path of a cell's extracted netlist, kind 'pex' or 'nopex'."""
    if is_hd(cell):
        return os.path.join(root(), "build", "char", "hd", f"{cell}.{kind}.spice")
    return os.path.join(root(), "build", "extract", f"{cell}.{kind}.spice")


def read_ports(text, cell, where):
    """Returns the port list of the .subckt CELL in netlist text, or raises CharError."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return ports
    raise CharError(f"{cell}: {where} has no .subckt {cell}")


def load(cell, kind, path=None):
    """Returns (text, ports) of a cell's extracted netlist; CharError if it is missing/empty."""
    path = path or netlist_path(cell, kind)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise CharError(f"{cell}: no extracted netlist {os.path.relpath(path, root())} "
                        f"(the cell did not build or was not extracted)")
    with open(path) as f:
        text = f.read()
    ports = read_ports(text, cell, os.path.relpath(path, root()))
    if not any(l.split()[:1] and l.split()[0][0] in "Xx" for l in text.splitlines()):
        raise CharError(f"{cell}: {kind} netlist has no devices")
    return text, ports


def device_sizes(cells):
    """Returns {device: sorted [(l_um, w_um)]} of the kit devices in the pex and nopex netlists
    of CELLS that exist (w/nf as well where a device has fingers)."""
    import re
    out = {}
    for c in cells:
        for k in ("pex", "nopex"):
            p = netlist_path(c, k)
            if not os.path.isfile(p):
                continue
            for line in open(p):
                w = line.split()
                if not w or w[0][:1] not in "Xx":
                    continue
                dev = next((x for x in w if x.startswith("sky130_fd_pr__")), None)
                kv = dict(re.findall(r"\b(w|l|nf)=([\d.eE+-]+)", line))
                if dev and "w" in kv and "l" in kv:
                    wid, l = float(kv["w"]), float(kv["l"])
                    out.setdefault(dev, set()).update({(l, wid), (l, wid / float(kv.get("nf", 1)))})
    return {d: sorted(s) for d, s in out.items()}


def renamed(text, cell, kind):
    """Returns the netlist text with .subckt/.ends of CELL renamed CELL__KIND."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            line = line.replace(cell, f"{cell}__{kind}", 1)
        out.append(line)
    return "\n".join(out) + "\n"


def sha256_file(path):
    """Returns the hex sha256 of a file's bytes ('missing' if it does not exist)."""
    if not os.path.isfile(path):
        return "missing"
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def code_files():
    """Returns the bench sources whose content every report depends on (sorted paths): the lab's
    modules and ../liberty_models.py, which writes its model decks."""
    d = os.path.dirname(os.path.abspath(__file__))
    return sorted([os.path.join(d, f) for f in os.listdir(d) if f.endswith(".py")] +
                  [os.path.join(os.path.dirname(d), "liberty_models.py")])


def inputs_hash(cells, netlists=None, override=None):
    """Returns a short sha256 of the bench sources, the pex/nopex netlists of CELLS (written
    canonically by extract.tcl, so their bytes repeat across runs and machines) and our cells'
    schematics (their text is quoted);
    netlists {kind: path} replaces the netlists of cell OVERRIDE (damaged copies)."""
    h = hashlib.sha256()
    for f in code_files():
        h.update(os.path.basename(f).encode() + sha256_file(f).encode())
    for c in cells:
        for k in ("pex", "nopex"):
            p = (netlists or {}).get(k) if c == override else None
            h.update(f"{c}.{k}".encode() + sha256_file(p or netlist_path(c, k)).encode())
        # The schematic's text, which the report quotes (report.design).
        sch = os.path.join(root(), "cells", f"{c}.sch")
        if not is_hd(c) and os.path.isfile(sch):
            h.update(f"{c}.sch".encode() + sha256_file(sch).encode())
    return h.hexdigest()[:16]
