#!/usr/bin/env python3
"""lvs_cases.py COMMAND ...: the netlist side of the LVS criterion's checks (tests/checks/lvs.sh).
  tolerance SETUP DEVICE      prints "w TOL l TOL": the relative tolerance the netgen setup file
                              SETUP (the kit's) gives DEVICE's W and L (exit 1 naming what is
                              missing)
  scale IN DEVICE PROP F OUT  writes OUT: the netlist IN with PROP (W or L) of instance DEVICE
                              multiplied by F; prints "DEVICE PROP=OLD -> NEW"
  swap IN CELL OUT            writes OUT: IN with the first two ports of `.subckt CELL` swapped;
                              prints "P and Q"
  rows README                 prints the table of a shared LVS case (file, verdict, and the words
                              a failure must name), one row a line, tab-separated: "FILE match" or
                              "FILE fail WORD..." (exit 1 naming a row it cannot read)"""
import re
import sys


def tolerance(setup, device):
    """Returns {prop: tolerance} that SETUP's `property ... tolerance` lines give DEVICE: each such
    line applies to every device of the `devices` list its loop runs over (the kit's layout)."""
    devices, out = [], {}
    for line in open(setup):
        w = line.split()
        if w[:3] == ["set", "devices", "{}"]:
            devices = []
        elif w[:2] == ["lappend", "devices"]:
            devices += w[2:]
        elif "tolerance" in w and device in devices:
            for prop, tol in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", line.split("tolerance", 1)[1]):
                out[prop.lower()] = float(tol)
    return out


def scale(src, device, prop, factor, dst):
    """Writes DST: SRC with PROP of instance DEVICE times FACTOR; returns 'DEVICE PROP=OLD -> NEW'."""
    text, done = [], None
    for line in open(src):
        w = line.split()
        if w and w[0] == device and done is None:
            m = re.search(rf"(?<=\s){prop}=([0-9.eE+-]+)", line, re.I)
            if m:
                new = "%.6g" % (float(m[1]) * factor)
                line = line[:m.start(1)] + new + line[m.end(1):]
                done = f"{device} {prop}={m[1]} -> {new}"
        text.append(line)
    if done is None:
        sys.exit(f"no {prop} of {device} in {src}")
    open(dst, "w").write("".join(text))
    return done


def swap(src, cell, dst):
    """Writes DST: SRC with the first two ports of `.subckt CELL` swapped; returns 'P and Q'."""
    text, done = [], None
    for line in open(src):
        w = line.split()
        if len(w) >= 4 and w[0].lower() == ".subckt" and w[1] == cell and done is None:
            w[2], w[3] = w[3], w[2]
            done = f"{w[3]} and {w[2]}"
            line = " ".join(w) + "\n"
        text.append(line)
    if done is None:
        sys.exit(f"no .subckt {cell} with two ports in {src}")
    open(dst, "w").write("".join(text))
    return done


def rows(readme):
    """Returns [(file, verdict, words)] of the case's table: a row whose last column begins with
    'match' must match; one that begins with 'fail' must fail naming, from its change column,
    the device and 'PROP=NEW' of a changed W or L ('MN2 W 0.52 -> 0.526'), or both ports of a
    swap ('A0 and S swapped')."""
    out = []
    for line in open(readme):
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) < 3 or not cols[0].endswith(".spice"):
            continue
        file, change, verdict = cols[0], cols[1], cols[-1].lower()
        if verdict.startswith("match"):
            out.append((file, "match", []))
            continue
        if not verdict.startswith("fail"):
            sys.exit(f"{readme}: row {file}: verdict '{cols[-1]}' is neither match nor fail")
        prop = re.match(r"(\S+)\s+([WL])\s+([0-9.]+)\s*->\s*([0-9.]+)", change)
        ports = re.match(r"(\S+)\s+and\s+(\S+)\s+swapped", change)
        if prop:
            out.append((file, "fail", [prop[1], f"{prop[2]}={prop[4]}"]))
        elif ports:
            out.append((file, "fail", [ports[1], ports[2]]))
        else:
            sys.exit(f"{readme}: row {file}: cannot read what '{change}' must be named by")
    if not out:
        sys.exit(f"{readme}: no table of netlists and verdicts")
    return out


def main():
    cmd, args = sys.argv[1], sys.argv[2:]
    if cmd == "tolerance":
        t = tolerance(*args)
        if "w" not in t or "l" not in t:
            sys.exit(f"{args[0]}: no W and L tolerance for {args[1]}")
        print("w %g l %g" % (t["w"], t["l"]))
    elif cmd == "scale":
        print(scale(args[0], args[1], args[2], float(args[3]), args[4]))
    elif cmd == "swap":
        print(swap(*args))
    elif cmd == "rows":
        for file, verdict, words in rows(args[0]):
            print("\t".join([file, verdict] + words))
    else:
        sys.exit(f"unknown command {cmd}")


if __name__ == "__main__":
    main()
