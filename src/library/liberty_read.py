"""A reader of Liberty text in the standard library only (the build's Python has no packages):
groups, simple and complex attributes, and the 2-D table lookup OpenSTA does (bilinear between
the indices, linear past the last ones), for the generators that take figures from the Liberty
(verilog_lib.py: the models' default delays).

  lib = parse(text)                      the top group (library)
  lib.sub("cell", NAME)                  subgroups by name and first argument
  lookup(table_group, templates, slew_ns, load_pf)   a delay table's value
"""
import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    """One Liberty group: name, args, attributes [(name, value string or [args])], subgroups."""

    def __init__(self, name, args):
        self.name, self.args, self.attrs, self.groups = name, args, [], []

    def attr(self, name, default=None):
        """Returns the first attribute NAME (a string, or a list of args for a complex one)."""
        return next((v for n, v in self.attrs if n == name), default)

    def sub(self, name, arg=None):
        """Returns the subgroups NAME (with first argument ARG if given), in file order."""
        return [g for g in self.groups if g.name == name and (arg is None or g.args[:1] == [arg])]


def _unquote(s):
    """Returns a token without its double quotes."""
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _tokens(text, path):
    """Returns the significant tokens of Liberty text; raises ValueError naming PATH where a
    character cannot start a token."""
    out, pos = [], 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise ValueError(f"{path}:{line}: not Liberty text: {text[pos:pos + 30]!r}")
        t, pos = m.group(0), m.end()
        if not (t.isspace() or t.startswith("/*") or t == "\\\n"):
            out.append(t)
    return out


def parse(text, path="Liberty"):
    """Returns the top group of Liberty text; raises ValueError naming PATH if it is malformed."""
    toks = _tokens(text, path)
    try:
        top, i = _statement(toks, 0)
    except IndexError:
        raise ValueError(f"{path}: Liberty text ends inside a group") from None
    if not isinstance(top, Group):
        raise ValueError(f"{path}: Liberty text does not start with a group")
    return top


def _statement(toks, i):
    """Returns (Group or (name, value), next index) of the statement starting at toks[i]."""
    name = toks[i]
    if toks[i + 1] == ":":
        j, val = i + 2, []
        while toks[j] != ";":
            val.append(_unquote(toks[j]))
            j += 1
        return (name, " ".join(val)), j + 1
    if toks[i + 1] != "(":
        raise ValueError(f"Liberty: {toks[i + 1]!r} after {name}")
    args, cur, j = [], [], i + 2
    while toks[j] != ")":
        if toks[j] == ",":
            args.append(" ".join(cur))
            cur = []
        else:
            cur.append(_unquote(toks[j]))
        j += 1
    if cur or args:
        args.append(" ".join(cur))
    j += 1
    if j < len(toks) and toks[j] == "{":
        g, j = Group(name, args), j + 1
        while toks[j] != "}":
            st, j = _statement(toks, j)
            (g.groups if isinstance(st, Group) else g.attrs).append(st)
        return g, j + 1
    if j < len(toks) and toks[j] == ";":
        j += 1
    return (name, args), j


def numbers(args):
    """Returns the floats of a complex attribute's arguments ("1, 2, 3" strings)."""
    return [float(x) for a in args for x in re.split(r"[,\s]+", a.strip()) if x]


def templates(lib):
    """Returns {template name: [variable_1, variable_2, ...]} of the library's table templates."""
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.sub(kind):
            out[g.args[0]] = [g.attr(f"variable_{k}") for k in (1, 2, 3) if g.attr(f"variable_{k}")]
    return out


def _segment(index, x):
    """Returns (i, fraction) placing x between index[i] and index[i + 1] (extrapolating linearly
    from the end segments, as OpenSTA does)."""
    if len(index) == 1:
        return 0, 0.0
    i = 0
    while i < len(index) - 2 and x > index[i + 1]:
        i += 1
    return i, (x - index[i]) / (index[i + 1] - index[i])


def lookup(table, tmpl, slew_ns, load_pf):
    """Returns a delay table's value (ns) at an input transition and a total output net
    capacitance, read as the table's template orders its variables (a scalar table: its value)."""
    vals = [numbers([v]) for v in (table.attr("values") or [])]
    if table.args[:1] == ["scalar"] or not table.attr("index_1"):
        return vals[0][0]
    var = tmpl[table.args[0]]
    at = {"input_net_transition": slew_ns, "total_output_net_capacitance": load_pf}
    if any(v not in at for v in var):
        raise ValueError(f"table {table.name} ({table.args[0]}): variables {var} are not a delay table's")
    i1 = numbers(table.attr("index_1"))
    if len(var) == 1:
        rows = vals[0] if len(vals) == 1 else [r[0] for r in vals]
        if len(rows) != len(i1):
            raise ValueError(f"table {table.name} ({table.args[0]}): {len(rows)} values for {len(i1)} indices")
        i, f = _segment(i1, at[var[0]])
        return rows[i] + f * (rows[min(i + 1, len(rows) - 1)] - rows[i])
    i2 = numbers(table.attr("index_2"))
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise ValueError(f"table {table.name} ({table.args[0]}): {len(vals)} rows of "
                         f"{'/'.join(str(len(r)) for r in vals)} values for {len(i1)} x {len(i2)} indices")
    i, f = _segment(i1, at[var[0]])
    j, g = _segment(i2, at[var[1]])
    i_, j_ = min(i + 1, len(i1) - 1), min(j + 1, len(i2) - 1)
    v00, v01, v10, v11 = vals[i][j], vals[i][j_], vals[i_][j], vals[i_][j_]
    return (1 - f) * (1 - g) * v00 + (1 - f) * g * v01 + f * (1 - g) * v10 + f * g * v11
