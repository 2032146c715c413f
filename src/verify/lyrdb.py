"""lyrdb.py REPORT.lyrdb: counts the items of a KLayout report database per category.

Prints "count N" then one "category n | cell | first value" line per category with items.
"""
import sys
import xml.etree.ElementTree as ET


def count(path):
    """Returns (total, {category: [n, cell, first value]}) for the lyrdb at path."""
    root = ET.parse(path).getroot()
    per = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        cell = item.findtext("cell") or "?"
        value = item.findtext("values/value") or ""
        entry = per.setdefault(cat, [0, cell, value])
        entry[0] += 1
    return sum(e[0] for e in per.values()), per


def main():
    total, per = count(sys.argv[1])
    print(f"count {total}")
    for cat, (n, cell, value) in sorted(per.items()):
        print(f"{cat} {n} | {cell} | {value}")


if __name__ == "__main__":
    main()
