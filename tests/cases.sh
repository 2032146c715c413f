# Sourced (bash) by the checks that run a shared case (tests/checks/*.sh): `case_dir NAME` prints
# the folder of the shared case NAME (c-xor1, c-lvs1, ...), or prints one line naming what is
# missing and returns 1 (the check then fails: a case is never skipped).
# The shared cases are read where they lie, never copied in: $VETRAMA_CASES if set, else
# ../shared/cases beside this checkout (or beside the main checkout of a git worktree), else
# ../shared/cases beside the checkout this one was cloned from (CI runs on a clone in a temporary
# folder: its origin is the working checkout).

# cases_root: prints the folder that holds the shared cases, or nothing.
cases_root() {
    local top common origin
    if [ -n "${VETRAMA_CASES:-}" ]; then echo "$VETRAMA_CASES"; return; fi
    top=$(git rev-parse --show-toplevel 2>/dev/null) || top=$PWD
    if [ -d "$top/../shared/cases" ]; then readlink -f "$top/../shared/cases"; return; fi
    common=$(git rev-parse --path-format=absolute --git-common-dir 2>/dev/null)
    if [ -n "$common" ] && [ -d "$common/../../shared/cases" ]; then readlink -f "$common/../../shared/cases"; return; fi
    origin=$(git -C "$top" remote get-url origin 2>/dev/null)
    if [ -n "$origin" ] && [ -d "$origin/../shared/cases" ]; then readlink -f "$origin/../shared/cases"; fi
}

# case_dir NAME: prints the folder of shared case NAME; returns 1 naming it when it is absent.
case_dir() {
    local root
    root=$(cases_root)
    if [ -z "$root" ] || [ ! -f "$root/$1/README.md" ]; then
        echo "shared case $1 not found (set VETRAMA_CASES to the folder that holds c-*/; looked in ${root:-../shared/cases})"
        return 1
    fi
    echo "$root/$1"
}
