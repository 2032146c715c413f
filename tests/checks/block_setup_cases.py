#!/usr/bin/env python3
"""block_setup_cases.py MODE ROOT OUT [CASE_DIR]: runs the cases of the check block-setup
(src/verify/block_setup.tcl) on copies of the checkout ROOT under OUT and prints one line (exit 0
when every case comes out as it must). MODE:
  limits  the `limit` rows of tests/cases/block_setup.tsv: each numeric value times 1 +- 2 x the
          spec's tolerance_rel must fail naming it, times 1 +- tolerance_rel / 2 must pass;
  damage  the other rows of tests/cases/block_setup.tsv, each a change that must fail naming
          what changed, or an equivalent form that must pass;
  shared  the shared case CASE_DIR (c-sdc1): every row of the table of its README.md applied to a
          copy, with the verdict it states.
Every mode first checks an unchanged copy, which must pass. A copy holds flow/, spec/ and
mk/flow.mk copied and lib/*.lib linked (a Liberty a case edits is copied first)."""
import os
import re
import shutil
import subprocess
import sys

ROOT = OUT = None


def spec_value(key):
    """Returns the value of KEY in ROOT/spec/block.tsv."""
    for line in open(os.path.join(ROOT, "spec", "block.tsv")):
        c = line.rstrip("\n").split("\t")
        if not line.startswith("#") and len(c) > 1 and c[0] == key:
            return c[1].strip()
    raise SystemExit(f"spec/block.tsv has no row {key}")


def expand(s):
    """Returns S with $FLOW_HOME and $PDK_ROOT expanded and \\n as a new line."""
    s = s.replace("$FLOW_HOME", os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    s = s.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return s.replace("\\n", "\n")


def make_copy(name):
    """Returns a fresh copy of the checkout's flow/, spec/ and lib/ under OUT/NAME."""
    d = os.path.join(OUT, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(os.path.join(d, "lib"))
    for sub in ("flow", "spec"):
        shutil.copytree(os.path.join(ROOT, sub), os.path.join(d, sub), symlinks=True)
    os.makedirs(os.path.join(d, "mk"))
    shutil.copyfile(os.path.join(ROOT, "mk", "flow.mk"), os.path.join(d, "mk", "flow.mk"))
    for f in sorted(os.listdir(os.path.join(ROOT, "lib"))):
        if f.endswith(".lib"):
            os.symlink(os.path.join(ROOT, "lib", f), os.path.join(d, "lib", f))
    return d


def own(path):
    """Makes PATH a file of its own (a linked Liberty is copied); returns its text ("" if none)."""
    if os.path.islink(path):
        target = os.path.realpath(path)
        os.unlink(path)
        shutil.copyfile(target, path)
    return open(path).read() if os.path.exists(path) else ""


def edit_line(path, regex, fn):
    """Replaces the first line of PATH matching REGEX by fn(line); returns False if none matches."""
    lines = own(path).split("\n")
    for i, l in enumerate(lines):
        if re.search(regex, l):
            lines[i] = fn(l)
            open(path, "w").write("\n".join(lines))
            return True
    return False


def apply(d, kind, f, args):
    """Applies one edit to the copy D; returns an error text or ""."""
    p = os.path.join(d, f)
    if kind == "append":
        text = own(p)
        open(p, "w").write(text + ("" if text.endswith("\n") else "\n") + expand(args[0]) + "\n")
    elif kind == "write":
        own(p)
        open(p, "w").write(expand(args[0] if args else "") + ("\n" if args and args[0] else ""))
    elif kind == "remove":
        os.remove(p)
    elif kind == "copy":
        src = expand(args[0])
        src = src if os.path.isabs(src) else os.path.join(d, src)
        if os.path.lexists(p):
            os.remove(p)
        shutil.copyfile(src, p)
    elif kind == "replace":
        if not edit_line(p, args[0], lambda l: expand(args[1] if len(args) > 1 else "")):
            return f"no line of {f} matches {args[0]!r}"
    elif kind == "scale":
        regex, number, factor = args
        num = re.compile(r"(?<![\w.])" + re.escape(number) + r"(?![\w.])")
        ok = edit_line(p, regex, lambda l: num.sub("%.12g" % (float(number) * factor), l, count=1))
        if not ok:
            return f"no line of {f} matches {regex!r}"
    else:
        return f"unknown edit kind {kind}"
    return ""


def check(d):
    """Runs the check on the copy D; returns (exit status, its line)."""
    r = subprocess.run(["tclsh", os.path.join(ROOT, "src", "verify", "block_setup.tcl"), d],
                       capture_output=True, text=True,
                       env=dict(os.environ, VB_SETUP_WORK=os.path.join(d, "work")))
    out = (r.stdout + r.stderr).strip().split("\n")
    return r.returncode, out[-1] if out else ""


def verdict(name, edits, must):
    """Makes the case NAME (EDITS: (kind, file, args) in order), checks it; returns "" if it comes
    out as MUST ("pass" or "fail:WORDS") or what went wrong."""
    d = make_copy(name)
    for kind, f, args in edits:
        err = apply(d, kind, f, args)
        if err:
            return f"case {name}: {err}"
    rc, line = check(d)
    if must == "pass":
        return "" if rc == 0 else f"case {name} must pass: {line}"
    words = must.split(":", 1)[1]
    if rc == 1 and words.lower() in line.lower():
        return ""
    return f"case {name} must fail naming {words!r}: exit {rc}, {line}"


def table_cases():
    """Returns [(name, must, [(kind, file, args)])] of tests/cases/block_setup.tsv, the limit rows
    expanded into their four cases."""
    cases, order, setup = {}, [], {}
    tol = float(spec_value("tolerance_rel"))
    for line in open(os.path.join(ROOT, "tests", "cases", "block_setup.tsv")):
        if line.startswith("#") or not line.strip():
            continue
        c = line.rstrip("\n").split("\t")
        name, must, kind, f, args = c[0], c[1], c[2], c[3], c[4:]
        if must == "-" and kind != "limit":
            setup.setdefault(name, []).append((kind, f, args))
            continue
        if kind == "limit":
            regex, number, words = args[0], args[1], args[2]
            pre = setup.get(name, [])
            for tag, factor, m in (("past+", 1 + 2 * tol, "fail:" + words), ("past-", 1 - 2 * tol, "fail:" + words),
                                   ("inside+", 1 + tol / 2, "pass"), ("inside-", 1 - tol / 2, "pass")):
                n = f"limit-{name}-{tag}"
                order.append(n)
                cases[n] = ("limit", m, pre + [("scale", f, [regex, number, factor])])
            continue
        if name not in cases:
            order.append(name)
            cases[name] = ("damage", must, [])
        cases[name][2].append((kind, f, args))
    return [(n, cases[n][1], cases[n][2]) for n in order if (cases[n][0] == "limit") == (MODE == "limits")]


def sdc_file():
    """Returns the SDC_FILE of the vetrama run as ORFS resolves it, relative to ROOT."""
    cfg = os.path.join(ROOT, "flow", "designs", "vblock", "config.mk")
    r = subprocess.run([os.path.join(ROOT, "flow", "scripts", "orfs_make.sh"), ROOT, cfg, "/dev/null/x.v",
                        os.path.join(OUT, "work"), "print-SDC_FILE"], capture_output=True, text=True)
    m = re.search(r"^SDC_FILE: (\S+)", r.stdout, re.M)
    if not m:
        raise SystemExit("ORFS's make printed no SDC_FILE for " + cfg)
    return os.path.relpath(m.group(1), ROOT)


def shared_cases(case_dir):
    """Returns [(name, must, edits)] of the table of CASE_DIR/README.md, or raises naming a row it
    cannot read. A row: `FILE: what A -> B` (the number A on the line of FILE whose words are most
    like WHAT becomes B), `none`, the constraint file `missing or empty` (two cases), or the RC set
    paired with the corner replaced by another corner's (the kit's OpenRCX min and max rules)."""
    out, sdc = [], sdc_file()
    rows = [l for l in open(os.path.join(case_dir, "README.md")) if l.startswith("|")]
    for l in rows[2:]:
        change, must = [c.strip() for c in l.strip().strip("|").split("|")][:2]
        m = re.match(r"fail, naming the (.+)$", must)
        if must == "pass":
            verdict_ = "pass"
        elif m:
            verdict_ = "fail:" + (os.path.basename(sdc) if m.group(1) == "file" else m.group(1))
        else:
            raise SystemExit(f"{case_dir}: verdict not understood: {must}")
        name = "shared-" + re.sub(r"[^a-z0-9]+", "-", change.lower()).strip("-")[:40]
        num = re.match(r"^(?:([\w/.-]+):\s*)?(.*?)\s+([-+\d.eE]+)\s*->\s*([-+\d.eE]+)$", change)
        if change == "none":
            out.append((name, verdict_, []))
        elif num:
            f = num.group(1) or sdc
            f = f if "/" in f else os.path.join(os.path.dirname(sdc), f)
            a, b = num.group(3), num.group(4)
            line = closest_line(os.path.join(ROOT, f), a, num.group(2))
            if line is None:
                raise SystemExit(f"{case_dir}: no single line of {f} holds {a} for '{change}'")
            out.append((name, verdict_, [("scale", f, ["^" + re.escape(line) + "$", a, float(b) / float(a)])]))
        elif "missing or empty" in change and "constraint file" in change:
            out.append((name + "-missing", verdict_, [("remove", sdc, [])]))
            out.append((name + "-empty", verdict_, [("write", sdc, [""])]))
        elif "RC set" in change and "corner" in change:
            rules = "$(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.%s.calibre"
            for c in ("min", "max"):
                out.append((f"{name}-{c}", verdict_, [("replace", "flow/platform/config.mk",
                            [r"^export RCX_RULES\b", "export RCX_RULES = " + rules % c])]))
        else:
            raise SystemExit(f"{case_dir}: change not understood: {change}")
    return out


def closest_line(path, number, what):
    """Returns the line of PATH holding NUMBER whose words share most with WHAT (None if no
    single best)."""
    num = re.compile(r"(?<![\w.])" + re.escape(number) + r"(?![\w.])")
    want = set(re.findall(r"[a-z]+", what.lower()))
    scored = []
    for l in open(path).read().split("\n"):
        if num.search(l) and not l.lstrip().startswith("#"):
            words = set(re.findall(r"[a-z]+", l.lower().replace("_", " ")))
            scored.append((len(want & words), l))
    scored.sort(key=lambda t: -t[0])
    if not scored or (len(scored) > 1 and scored[0][0] == scored[1][0]):
        return None
    return scored[0][1]


def main():
    global ROOT, OUT, MODE
    MODE, ROOT, OUT = sys.argv[1], os.path.abspath(sys.argv[2]), os.path.abspath(sys.argv[3])
    os.makedirs(OUT, exist_ok=True)
    bad = verdict(f"{MODE}-control", [], "pass")
    if bad:
        print("control (unchanged copy): " + bad)
        return 1
    cases = shared_cases(sys.argv[4]) if MODE == "shared" else table_cases()
    if not cases:
        print(f"no cases for {MODE}")
        return 1
    for name, must, edits in cases:
        bad = verdict(name, edits, must)
        if bad:
            print(bad)
            return 1
    fails = sum(1 for c in cases if c[1] != "pass")
    print(f"{len(cases)} cases as they must be ({fails} refused naming the value, "
          f"{len(cases) - fails} kept) and the unchanged copy passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
