#!/usr/bin/env python3
"""substitutes.py WANTED -- BUILT: for every WANTED cell (names vetrama__<fn>_<drive>) not in
BUILT, prints "missing substitute": the nearest drive of the same function that built, so that
the block still routes while a cell is missing (the block-cells check fails naming it).
Exits 1 naming a function none of whose drives built."""
import re
import sys


def main():
    args = sys.argv[1:]
    cut = args.index("--")
    wanted, built = args[:cut], set(args[cut + 1:])
    for c in wanted:
        if c in built:
            continue
        m = re.match(r"(.*_)(\d+)$", c)
        if not m:
            sys.exit(f"vetrama: {c}: did not build and has no drive to substitute")
        drives = sorted((abs(int(re.match(r".*_(\d+)$", b).group(1)) - int(m.group(2))), b)
                        for b in built if re.match(re.escape(m.group(1)) + r"\d+$", b))
        if not drives:
            sys.exit(f"vetrama: {c}: did not build, nor did any other drive of it")
        print(c, drives[0][1])


if __name__ == "__main__":
    main()
