"""sh_env_reads.py SCRIPT...: prints, one a line and sorted, the variables each bash SCRIPT reads
from the environment: those it expands ($X, ${X...}, outside single quotes and comments) before
the end of the first line that assigns them (X=..., local/export/declare/readonly X, for X in,
read X), so that `export X=${X:-d}` counts as a read. Positional and special parameters ($1, $?,
$#) and bash's own variables are not environment reads. Each SCRIPT is read on its own (a sourced
file is given as a SCRIPT of its own). It errs toward naming a variable: a function that reads
one assigned further down names it too. Not seen: reads through other programs (printenv, awk's
ENVIRON). Exits 2 on a file it cannot read.

Used by the check synth-noswitch (tests/checks/synth.sh) on bin/vetrama and src/kit.sh."""
import re
import sys

# bash's own variables (set by the shell, not read from the environment).
BASH_OWN = {"BASH_SOURCE", "BASHPID", "BASH_REMATCH", "FUNCNAME", "LINENO", "PIPESTATUS", "PWD",
            "OLDPWD", "RANDOM", "SECONDS", "EPOCHREALTIME", "IFS", "OPTARG", "OPTIND", "REPLY"}
NAME = r"[A-Za-z_][A-Za-z0-9_]*"
ASSIGN = re.compile(r"(?:^|[\s;&|(])(?:(?:local|export|declare|readonly|typeset)(?:\s+-\w+)*\s+)?(" + NAME + r")\+?=")
BARE = re.compile(r"(?:^|[\s;&|(])(?:local|export|declare|readonly|typeset|read)(?:\s+-\w+)*((?:\s+" + NAME + r")+)\s*(?:$|[;&|)])")
FOR = re.compile(r"(?:^|[\s;&|(])for\s+(" + NAME + r")\s+in\b")
EXPAND = re.compile(r"\$\{?[#!]?(" + NAME + r")")


def code_of(line, state):
    """Returns (text of LINE outside single quotes and comments, the quote state at its end);
    STATE is the quote state ('' , "'" or '"') the line starts in."""
    out = []
    i = 0
    while i < len(line):
        c = line[i]
        if state == "'":
            if c == "'":
                state = ""
            out.append(" ")
        elif c == "\\":
            out.append(line[i:i + 2])
            i += 1
        elif state == '"':
            if c == '"':
                state = ""
            out.append(c)
        elif c == "'":
            state = "'"
            out.append(" ")
        elif c == '"':
            state = '"'
            out.append(c)
        elif c == "#" and (i == 0 or line[i - 1] in " \t;("):
            break
        else:
            out.append(c)
        i += 1
    return "".join(out), state


def env_reads(path):
    """Returns the set of variables the bash script PATH reads from the environment."""
    assigned = set()
    reads = set()
    state = ""
    with open(path) as f:
        for line in f:
            code, state = code_of(line.rstrip("\n"), state)
            for name in EXPAND.findall(code):
                if name not in assigned and name not in BASH_OWN:
                    reads.add(name)
            for name in ASSIGN.findall(code) + FOR.findall(code):
                assigned.add(name)
            for names in BARE.findall(code):
                assigned.update(names.split())
    return reads


def main(paths):
    """Prints the environment reads of every script in PATHS; returns the exit status."""
    names = set()
    for p in paths:
        try:
            names |= env_reads(p)
        except OSError as e:
            print(f"sh_env_reads: cannot read {p}: {e.strerror}", file=sys.stderr)
            return 2
    for n in sorted(names):
        print(n)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
