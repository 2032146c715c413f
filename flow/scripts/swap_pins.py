#!/usr/bin/env python3
"""swap_pins.py IN.v OUT.v MASTER PIN1 PIN2: damage for make test. Copies a structural
Verilog netlist with the nets on PIN1 and PIN2 of the first instance of MASTER exchanged.
Prints "swapped PIN1/PIN2 of INST (MASTER)"."""
import re
import sys


def main():
    src, dst, master, p1, p2 = sys.argv[1:6]
    text = open(src).read()
    m = re.search(rf"^\s*{re.escape(master)}\s+(\S+)\s*\((.*?)\);", text, re.S | re.M)
    if not m:
        sys.exit(f"vetrama: {master}: no instance in {src}")
    body = m.group(2)
    if f".{p1}(" not in body or f".{p2}(" not in body:
        sys.exit(f"vetrama: {master} {m.group(1)}: pins {p1}/{p2} not both connected")
    body = body.replace(f".{p1}(", ".@@(").replace(f".{p2}(", f".{p1}(").replace(".@@(", f".{p2}(")
    open(dst, "w").write(text[:m.start(2)] + body + text[m.end(2):])
    print(f"swapped {p1}/{p2} of {m.group(1).lstrip(chr(92))} ({master})")


if __name__ == "__main__":
    main()
