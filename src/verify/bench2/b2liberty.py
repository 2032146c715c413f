"""bench2's own reader of Liberty text (no package, nothing of src/library): groups, simple
and complex attributes, tables and their bilinear interpolation, and boolean expressions."""
import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    """One Liberty group: name, args, attributes [(name, value or [args])], subgroups."""

    def __init__(self, name, args):
        self.name, self.args, self.attrs, self.groups = name, args, [], []

    def attr(self, name):
        """Returns the first simple or complex attribute NAME (unquoted string or list), or None."""
        for n, v in self.attrs:
            if n == name:
                return v
        return None

    def sub(self, name, arg=None):
        """Returns the subgroups NAME (with first arg ARG if given)."""
        return [g for g in self.groups if g.name == name and (arg is None or (g.args[:1] == [arg]))]


def unquote(s):
    """Returns a token without its quotes."""
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def tokens(text):
    """Returns the significant tokens of Liberty text (comments, blanks and line joins dropped)."""
    out = []
    pos = 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at character {pos}: {text[pos:pos + 30]!r}")
        t = m.group(0)
        pos = m.end()
        if t.isspace() or t.startswith("/*") or t == "\\\n":
            continue
        out.append(t)
    return out


def parse(text):
    """Returns the top group (library) of Liberty text; raises ValueError on malformed text."""
    toks = tokens(text)
    top, i = _statement(toks, 0)
    if not isinstance(top, Group):
        raise ValueError("Liberty: the text does not start with a group")
    return top


def _args(toks, i):
    """Returns (args, next index) of a parenthesised list starting at toks[i] == '('."""
    args, cur = [], []
    i += 1
    while toks[i] != ")":
        if toks[i] == ",":
            args.append(" ".join(cur))
            cur = []
        else:
            cur.append(unquote(toks[i]))
        i += 1
    if cur or args:
        args.append(" ".join(cur))
    return args, i + 1


def _statement(toks, i):
    """Returns (Group or (name, value), next index) of the statement at toks[i]."""
    name = toks[i]
    if toks[i + 1] == ":":
        j = i + 2
        val = []
        while toks[j] != ";":
            val.append(unquote(toks[j]))
            j += 1
        return (name, " ".join(val)), j + 1
    if toks[i + 1] != "(":
        raise ValueError(f"Liberty: unexpected {toks[i + 1]!r} after {name}")
    args, j = _args(toks, i + 1)
    if j < len(toks) and toks[j] == "{":
        g = Group(name, args)
        j += 1
        while toks[j] != "}":
            st, j = _statement(toks, j)
            if isinstance(st, Group):
                g.groups.append(st)
            else:
                g.attrs.append(st)
        return g, j + 1
    if j < len(toks) and toks[j] == ";":
        j += 1
    return (name, args), j


def numbers(arg_list):
    """Returns the floats of a complex attribute's args ("1, 2, 3" strings)."""
    out = []
    for a in arg_list:
        out += [float(x) for x in re.split(r"[,\s]+", a.strip()) if x]
    return out


def table(g):
    """Returns (index_1, index_2 or None, rows) of a table group (values as rows of floats)."""
    i1 = numbers(g.attr("index_1") or [])
    i2 = g.attr("index_2")
    i2 = numbers(i2) if i2 is not None else None
    vals = g.attr("values") or []
    rows = [numbers([v]) for v in vals]
    if i2 is None and len(rows) == 1 and len(i1) > 1:
        rows = [[x] for x in rows[0]]
    return i1, i2, rows


def _bracket(index, x):
    """Returns (k, fraction) with index[k] <= x <= index[k+1] (extrapolating at the ends)."""
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def lookup(g, x1, x2=None):
    """Returns the table's value at (x1, x2) by bilinear interpolation between its indices
    (linear on a 1-D table; a scalar table returns its value)."""
    i1, i2, rows = table(g)
    if len(i1) <= 1 and (not i2 or len(i2) <= 1):
        return rows[0][0]
    a, fa = _bracket(i1, x1)
    if not i2 or len(i2) == 1:
        return rows[a][0] * (1 - fa) + rows[a + 1][0] * fa
    b, fb = _bracket(i2, x2)
    return ((1 - fa) * (1 - fb) * rows[a][b] + fa * (1 - fb) * rows[a + 1][b]
            + (1 - fa) * fb * rows[a][b + 1] + fa * fb * rows[a + 1][b + 1])


EXPR_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[!&|^()'+*01])")


def evaluate(expr, values):
    """Returns 0/1: the Liberty boolean EXPR (! ' & * | + ^, parentheses, 0, 1, juxtaposition as
    AND) for {pin: 0|1}; raises ValueError on a pin it does not know."""
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = EXPR_TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"expression {expr!r}: cannot read at {pos}")
        toks.append(m.group(1))
        pos = m.end()
    val, i = _or(toks, 0, values, expr)
    if i != len(toks):
        raise ValueError(f"expression {expr!r}: trailing {toks[i:]}")
    return val


def _or(t, i, v, e):
    """Returns (value, next) of an OR/XOR chain."""
    a, i = _and(t, i, v, e)
    while i < len(t) and t[i] in "|+^":
        op = t[i]
        b, i = _and(t, i + 1, v, e)
        a = (a ^ b) if op == "^" else (a | b)
    return a, i


def _and(t, i, v, e):
    """Returns (value, next) of an AND chain (& * or juxtaposition)."""
    a, i = _unary(t, i, v, e)
    while i < len(t) and (t[i] in "&*" or t[i] == "(" or t[i] == "!" or t[i][0].isalnum() or t[i][0] == "_"):
        if t[i] in "&*":
            i += 1
        b, i = _unary(t, i, v, e)
        a &= b
    return a, i


def _unary(t, i, v, e):
    """Returns (value, next) of a possibly negated primary (prefix ! or postfix ')."""
    if i >= len(t):
        raise ValueError(f"expression {e!r} ends early")
    if t[i] == "!":
        a, i = _unary(t, i + 1, v, e)
        return 1 - a, i
    if t[i] == "(":
        a, i = _or(t, i + 1, v, e)
        if i >= len(t) or t[i] != ")":
            raise ValueError(f"expression {e!r}: unbalanced parentheses")
        i += 1
    elif t[i] in ("0", "1"):
        a, i = int(t[i]), i + 1
    elif t[i] in v:
        a, i = int(v[t[i]]), i + 1
    else:
        raise ValueError(f"expression {e!r}: unknown pin {t[i]}")
    while i < len(t) and t[i] == "'":
        a, i = 1 - a, i + 1
    return a, i


def _q(s):
    """Returns a simple attribute value as Liberty text (numbers bare, anything else quoted)."""
    try:
        float(s)
        return s
    except ValueError:
        return s if s in ("true", "false") else f'"{s}"'


def dump(g, ind=0):
    """Returns Liberty text of group G (bench2 writes its damaged copies with it)."""
    p = " " * ind
    args = ", ".join(_q(a) if a and not re.fullmatch(r"[\w.]+", a) else a for a in g.args)
    out = [f"{p}{g.name} ({args}) {{"]
    for n, v in g.attrs:
        if isinstance(v, list):
            out.append(f"{p}    {n} (" + ", ".join(f'"{a}"' for a in v) + ");")
        else:
            out.append(f"{p}    {n} : {_q(v)};")
    for s in g.groups:
        out.append(dump(s, ind + 4))
    return "\n".join(out + [f"{p}}}"])


def set_attr(g, name, value):
    """Sets the first attribute NAME of G (adds it if absent)."""
    for i, (n, v) in enumerate(g.attrs):
        if n == name:
            g.attrs[i] = (n, value)
            return
    g.attrs.append((name, value))


def scale_table(g, factor):
    """Multiplies every value of table group G by FACTOR."""
    i1, i2, rows = table(g)
    new = [", ".join(f"{x * factor:.6g}" for x in r) for r in rows]
    if i2 is None and all(len(r) == 1 for r in rows):
        new = [", ".join(f"{r[0] * factor:.6g}" for r in rows)]
    set_attr(g, "values", new)


def entries(g, x1, x2=None):
    """Returns the (row, column) entries of table G that its lookup at (x1, x2) reads (one on a
    grid point, two or four between)."""
    i1, i2, rows = table(g)
    def near(i, x):
        k, f = _bracket(i, x)
        if abs(f) < 1e-9:
            return [k]
        if abs(f - 1) < 1e-9:
            return [k + 1]
        return [k, k + 1]
    r = near(i1, x1) if len(i1) > 1 else [0]
    c = near(i2, x2) if i2 and len(i2) > 1 else [0]
    return [(a, b) for a in r for b in c]


def scale_entries(g, x1, x2, factor):
    """Multiplies the entries the lookup of G at (x1, x2) reads by FACTOR (so the lookup there
    scales by FACTOR and no lookup that reads other entries moves)."""
    i1, i2, rows = table(g)
    for a, b in entries(g, x1, x2):
        rows[a][b] *= factor
    if i2 is None and len(rows[0]) == 1:
        set_attr(g, "values", [", ".join(f"{r[0]:.9g}" for r in rows)])
    else:
        set_attr(g, "values", [", ".join(f"{x:.9g}" for x in r) for r in rows])
