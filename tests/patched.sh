# Sourced (bash) by the checks that plant a deliberate test bug (tests/checks/{synth,lvs,liberty}.sh):
# a bug is a patch (tests/cases/{damage,lvs_bugs,resim_bugs}/*.patch) applied to a copy of the
# code, never to the product; its first line says it is a DELIBERATE TEST BUG.

# patched_copy PATCH DIR: copies the code (bin/, src/, tech/) into DIR/clean and DIR/damaged and
# applies PATCH to DIR/damaged with `git apply`; returns 0 if PATCH is marked a deliberate test
# bug, applied, and changed the copy; else prints why and returns 1. Run from the repository top.
patched_copy() {
    local patch=$PWD/$1 d=$2 top
    [ -f "$patch" ] || { echo "no test bug $1"; return 1; }
    head -n 1 "$patch" | grep -q "DELIBERATE TEST BUG" || { echo "$1: its first line does not say it is a DELIBERATE TEST BUG"; return 1; }
    rm -rf "$d/clean" "$d/damaged"; mkdir -p "$d/clean"
    cp -a bin src tech "$d/clean/" && cp -a "$d/clean" "$d/damaged" || { echo "cannot copy the code into $d"; return 1; }
    # No repository above the copy (git stops at DIR): git apply then patches the copy's files
    # (inside this repository it would skip paths outside its working folder).
    top=$(readlink -f "$d")
    (cd "$d/damaged" && GIT_CEILING_DIRECTORIES=$top git apply "$patch") >"$d/apply.log" 2>&1 \
        || { echo "the test bug $1 did not apply: $(head -n 1 "$d/apply.log")"; return 1; }
    ! diff -rq "$d/clean" "$d/damaged" >/dev/null || { echo "the test bug $1 left the copy unchanged"; return 1; }
}
