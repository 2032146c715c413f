#!/bin/bash
# src/library/venv_clean.sh DIR: prints the files under DIR that carry the compiler flag
# -march=native (banned here: gcc 12.2 miscompiles under it on some hosts), one line naming them;
# exits 0 if there are none, 1 if there are.
dir=$1
[ -d "$dir" ] || { echo "$dir: no such folder"; exit 1; }
bad=$(grep -rl -e '-march=native' "$dir" 2>/dev/null | sort)
[ -z "$bad" ] && { echo "no file under $dir carries -march=native"; exit 0; }
echo "$(printf '%s\n' "$bad" | wc -l) file(s) under $dir carry -march=native: $(printf '%s ' $bad | cut -c1-300)"
exit 1
