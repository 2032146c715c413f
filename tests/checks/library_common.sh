#!/bin/bash
# Sourced by tests/checks/{liberty,func,lef,sta}.sh (issue 6): paths and helpers.
cd "$(dirname "$(readlink -f "${BASH_SOURCE[0]}")")/../.." || exit 1
source src/kit.sh || exit 1
PY=build/venv/bin/python
MODELS=build/library/models
WORK=build/test/library
mkdir -p $WORK

# committed FILE: prints the path of FILE as committed (HEAD's blob, copied under $WORK/committed),
# or FILE itself outside a git checkout; fails naming FILE if it was never committed.
committed() {
    local f=$1 out=$WORK/committed/$1
    if git rev-parse --is-inside-work-tree >/dev/null 2>&1; then
        mkdir -p "$(dirname "$out")"
        # Checks run in parallel: each writes its own copy and renames it into place.
        git show "HEAD:$f" >"$out.$$" 2>/dev/null || { rm -f "$out.$$"; echo "$f is not committed" >&2; return 1; }
        mv -f "$out.$$" "$out"
        echo "$out"
    else
        [ -f "$f" ] && echo "$f" || { echo "$f missing" >&2; return 1; }
    fi
}

# need FILE...: fails with one line naming the first missing file (a build step that failed).
need() {
    local f
    for f in "$@"; do
        [ -s "$f" ] || { echo "not built: $f (see build/log and the make output)"; return 1; }
    done
}
