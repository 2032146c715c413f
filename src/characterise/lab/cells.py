"""What each cell does, as the characterisation benches need it: the output pin, the data paths
(each input to the output with the other inputs at sensitising values), the enable of tri-state
cells, the path a ring oscillator uses, and the kit hd cell it is compared with.

The functions are fixed by the cell names (cells/README.md); the engine builds the layouts."""
import re

VDD_V = 1.8
HD_PREFIX = "sky130_fd_sc_hd__"
# hd cells extracted from the kit GDS at run time and run through the same benches.
HD_CELLS = [HD_PREFIX + c for c in
            ("inv_1", "buf_1", "einvp_1", "einvn_1", "ebufn_1", "mux2_1", "mux2i_1")]
HD_RING = HD_PREFIX + "inv_1"   # the reference ring of every ring table


class Path:
    """One data path: input pin -> output pin, other inputs tied (name -> 0/1), inverting or not."""

    def __init__(self, pin, ties, inverting):
        self.pin, self.ties, self.inverting = pin, dict(ties), inverting

    def label(self, out):
        """Returns a printable 'A0->X (S=0, A1=0)'."""
        t = ", ".join(f"{k}={v}" for k, v in self.ties.items())
        return f"{self.pin}->{out}" + (f" ({t})" if t else "")


class Function:
    """The function of a cell family: output pin, paths, enable (pin, active level, data value
    that drives the output high), ring path index (None if the cell does not invert)."""

    def __init__(self, text, out, paths, enable=None, ring=None):
        self.text, self.out, self.paths, self.enable, self.ring = text, out, paths, enable, ring

    def inputs(self):
        """Returns every input pin the benches drive."""
        pins = []
        for p in self.paths:
            for q in [p.pin] + list(p.ties):
                if q not in pins:
                    pins.append(q)
        return pins


def _mux(out, inverting):
    """Returns the three paths of a 2:1 mux (A0, A1 selected; S with A0=0, A1=1)."""
    return [Path("A0", {"S": 0, "A1": 0}, inverting), Path("A1", {"S": 1, "A0": 0}, inverting),
            Path("S", {"A0": 0, "A1": 1}, inverting)]


FAMILIES = {
    "inv": lambda: Function("Y = !A", "Y", [Path("A", {}, True)], ring=0),
    "buf": lambda: Function("X = A", "X", [Path("A", {}, False)]),
    "conb": lambda: Function("HI = 1, LO = 0 (tie cell)", None, []),
    "einvp": lambda: Function("Z = TE ? !A : hi-Z", "Z", [Path("A", {"TE": 1}, True)],
                              enable=("TE", 1, 0), ring=0),
    "einvn": lambda: Function("Z = !TE_B ? !A : hi-Z", "Z", [Path("A", {"TE_B": 0}, True)],
                              enable=("TE_B", 0, 0), ring=0),
    "ebufn": lambda: Function("Z = !TE_B ? A : hi-Z", "Z", [Path("A", {"TE_B": 0}, False)],
                              enable=("TE_B", 0, 1)),
    "mux2": lambda: Function("X = S ? A1 : A0", "X", _mux("X", False)),
    "mux2t": lambda: Function("X = S ? A1 : A0 (tri-state inverters)", "X", _mux("X", False)),
    "mux2i": lambda: Function("Y = !(S ? A1 : A0)", "Y", _mux("Y", True), ring=0),
}


def family(cell):
    """Returns (family, drive) of a vetrama or hd cell name, or raises ValueError naming it."""
    m = re.fullmatch(r"(?:vetrama__|sky130_fd_sc_hd__)([a-z0-9]+?)_(\d+)", cell)
    if not m or m[1] not in FAMILIES:
        raise ValueError(f"{cell}: unknown cell family (no function known to the benches)")
    return m[1], int(m[2])


def function(cell):
    """Returns the Function of a cell."""
    return FAMILIES[family(cell)[0]]()


def hd_equivalent(cell):
    """Returns the kit hd cell of the same function and drive as a vetrama cell (mux2t stands
    beside hd mux2), whether or not the lab extracts it."""
    fam, drive = family(cell)
    return HD_PREFIX + ("mux2" if fam == "mux2t" else fam) + f"_{drive}"


def hd_counterpart(cell):
    """Returns the hd cell a vetrama cell stands beside in the lab (hd_equivalent, if the lab
    extracts it), or None."""
    hd = hd_equivalent(cell)
    return hd if hd in HD_CELLS else None


def is_hd(cell):
    """Returns True for a kit hd cell."""
    return cell.startswith(HD_PREFIX)


def hd_needs(cell):
    """Returns the hd cells whose results a vetrama cell's report shows (counterpart, ring)."""
    out = []
    hd = hd_counterpart(cell)
    if hd:
        out.append(hd)
    if function(cell).ring is not None and HD_RING not in out:
        out.append(HD_RING)
    return out


if __name__ == "__main__":   # `cells.py`: the hd cells the benches need (mk/char.mk)
    print(" ".join(HD_CELLS))
