#!/usr/bin/env python3
"""port_order.py LAY.spice CELL REF.spice REFCELL: the port-order part of the LVS criterion
(src/verify/netgen_lvs.sh). netgen matches pins by name, so two ports swapped in a .subckt line
pass its LVS; the netlists a user instantiates by position must list them in the order the
schematic does. Compares the .subckt port list of CELL in LAY.spice with that of REFCELL in
REF.spice over the names both hold (a name only one side has is netgen's pin mismatch to
report). Prints nothing and exits 0 when they come in the same order; prints one line naming
every port whose position differs and exits 1 otherwise; exits 2 naming a missing subcircuit."""
import sys


def ports(path, cell):
    """Returns the port list of `.subckt CELL` in the SPICE file PATH ('+' continuations joined),
    or None when the file has no such subcircuit."""
    lines = []
    for raw in open(path, errors="replace"):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    return None


def moved(lay, ref):
    """Returns [(name, layout position, schematic position)] (1-based, over the names both
    lists hold) of every port whose position differs, or [] when the order is the same."""
    common = set(lay) & set(ref)
    a = [p for p in lay if p in common]
    b = [p for p in ref if p in common]
    return [(p, i + 1, b.index(p) + 1) for i, p in enumerate(a) if b[i] != p]


def main():
    lay_path, cell, ref_path, refcell = sys.argv[1:5]
    lay, ref = ports(lay_path, cell), ports(ref_path, refcell)
    for got, name, path in ((lay, cell, lay_path), (ref, refcell, ref_path)):
        if got is None:
            print(f"vetrama: {cell}: no .subckt {name} in {path}", file=sys.stderr)
            return 2
    diff = moved(lay, ref)
    if not diff:
        return 0
    what = "; ".join(f"{p} is port {i} in the layout, {j} in the schematic" for p, i, j in diff)
    print(f"ports in another order: {what} (layout: {' '.join(lay)}; schematic: {' '.join(ref)})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
