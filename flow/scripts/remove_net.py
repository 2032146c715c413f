#!/usr/bin/env python3
"""remove_net.py TOP IN.spice OUT.spice: damage for make test. Copies the reference netlist
with one internal net of TOP removed: every pin it connected gets a dangling net of its own.
The net is the first, by name, that is no port of TOP and joins at least two instance pins.
Prints "removed net NET (K pins)"."""
import re
import sys


def main():
    top, src, dst = sys.argv[1:4]
    text = open(src).read()
    m = re.search(rf"^\.subckt {re.escape(top)} (.*?)$(.*?)^\.ends", text, re.S | re.M)
    ports = set(m.group(1).split())
    body = m.group(2)
    count = {}
    for line in body.splitlines():
        if line.startswith("X"):
            for n in line.split()[1:-1]:
                count[n] = count.get(n, 0) + 1
    nets = sorted(n for n, k in count.items() if k >= 2 and n not in ports and "__open" not in n)
    if not nets:
        sys.exit(f"vetrama: {top}: no internal net to remove in {src}")
    net, k = nets[0], 0
    out = []
    for line in body.splitlines():
        if line.startswith("X"):
            f = line.split()
            for i in range(1, len(f) - 1):
                if f[i] == net:
                    k += 1
                    f[i] = f"{net}__cut{k}"
            line = " ".join(f)
        out.append(line)
    new = text[:m.start(2)] + "\n".join(out) + text[m.end(2):]
    open(dst, "w").write(new)
    print(f"removed net {net} ({k} pins)")


if __name__ == "__main__":
    main()
