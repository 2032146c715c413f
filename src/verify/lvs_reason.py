#!/usr/bin/env python3
"""lvs_reason.py LVS.txt LVS.json: prints on one line why a netgen LVS report fails, naming the
first mismatch: "property errors: ...", "netlists differ: ..." (a device class, a device or a net)
or "pins differ: ...". The pass criterion is not decided here (src/verify/netgen_lvs.sh)."""
import json
import sys


def terminals(frag):
    """Returns the fanout of one net fragment [name, [[class, pin, count], ...]]."""
    return sum(c for _, _, c in frag[1])


def nets_text(frags):
    """Returns the net fragments as 'a (2 terminals), b (1)', or 'none'."""
    out = [f for f in frags if not f[0].startswith("(no matching")]
    if not out:
        return "none"
    words = ["%s (%d terminal%s)" % (f[0], terminals(f), "" if terminals(f) == 1 else "s") if i == 0
             else "%s (%d)" % (f[0], terminals(f)) for i, f in enumerate(out)]
    return ", ".join(words)


def unmatched(frags, others):
    """Returns the net fragments of FRAGS without those the other side has under the same name
    and fanout (they are in the class only because their fanouts look alike)."""
    seen = {(f[0], terminals(f)) for f in others}
    return [f for f in frags if (f[0], terminals(f)) not in seen]


def device_class_text(entry):
    """Returns '2 sky130_fd_pr__nfet_01v8' of a [class, count] pair, or 'none'."""
    return "none" if entry[0].startswith("(no matching") else "%d %s" % (entry[1], entry[0])


def first_mismatch(top):
    """Returns the first netlist mismatch of the top circuit's JSON, or ''."""
    lay, ref = top.get("devices", [[], []])
    for a, b in zip(lay, ref):
        if a[0] != b[0] or a[1] != b[1]:
            return "layout has %s where the schematic has %s" % (device_class_text(a), device_class_text(b))
    for group in top.get("badelements", []):
        a = [e[0] for e in group[0] if not e[0].startswith("(no matching")]
        b = [e[0] for e in group[1] if not e[0].startswith("(no matching")]
        return "layout device %s against schematic device %s" % (", ".join(a) or "none", ", ".join(b) or "none")
    for group in top.get("badnets", []):
        a, b = unmatched(group[0], group[1]), unmatched(group[1], group[0])
        if not a and not b:
            a, b = group
        return "layout net %s against schematic net %s" % (nets_text(a), nets_text(b))
    n = top.get("nets", [0, 0])
    if n[0] != n[1]:
        return "layout has %d nets, the schematic %d" % (n[0], n[1])
    return ""


def first_property(top):
    """Returns the first property error of the top circuit's JSON, or ''."""
    for pair in top.get("properties", []):
        sides = ["%s %s" % (d[0], " ".join("%s=%s" % (k, v) for k, v in d[1])) for d in pair]
        return "layout %s against schematic %s" % tuple(sides[:2])
    return ""


def first_pin(txt):
    """Returns the first row of the top cell's pin table (the report's last) that netgen marks
    as a mismatch, or ''."""
    table = txt.split("Subcircuit pins:")[-1]
    for line in table.splitlines():
        if "|" not in line or not ("**Mismatch**" in line or "(no " in line):
            continue
        a, b = (x.replace("**Mismatch**", "").strip() for x in line.split("|", 1))
        if a.startswith("(no "):
            return "the schematic's pin %s is no pin of the layout" % b.split()[0]
        if b.startswith("(no "):
            return "the layout's pin %s is no pin of the schematic" % a.split()[0]
        return "the layout's pin %s is on the net the schematic calls %s" % (a, b)
    return ""


def main():
    txt = open(sys.argv[1]).read()
    try:
        circuits = json.load(open(sys.argv[2]))
        top = [c for c in circuits if "name" in c][-1]
    except (OSError, ValueError, IndexError):
        top = {}
    if "Property errors were found" in txt:
        print("property errors: " + (first_property(top) or "see the report"))
    elif first_mismatch(top) or "Netlists do not match" in txt:
        print("netlists differ: " + (first_mismatch(top) or "netgen finds no match"))
    elif "failed pin matching" in txt or "**Mismatch**" in txt:
        print("pins differ: " + (first_pin(txt) or "see the report"))
    elif "Final result: Circuits match uniquely" not in txt:
        print("netlists differ: netgen finds no unique match")
    else:
        print("pin lists not equivalent")


if __name__ == "__main__":
    main()
