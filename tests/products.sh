#!/bin/bash
# tests/products.sh: checks what `make` generates besides the cells: lef/vetrama.lef holds the
# SITE and one MACRO per build/gds cell, docs/template.md one row per template value, and the
# tracks file li1..met5. Prints a one-line summary; exits 1 naming the first thing missing.
cd "$(dirname "$(readlink -f "$0")")/.." || exit 1
lef=lef/vetrama.lef; doc=docs/template.md; tracks=flow/make_tracks.tcl
site=$(echo 'source tech/template.tcl; puts [vetrama::tpl::get site_name]' | tclsh)
grep -q "^SITE $site\$" $lef || { echo "$lef: no SITE $site"; exit 1; }
n=0
for g in build/gds/vetrama__*.gds; do
    c=$(basename "$g" .gds)
    grep -q "^MACRO $c\$" $lef || { echo "$lef: no MACRO $c"; exit 1; }
    n=$((n + 1))
done
want=$(echo 'source tech/template.tcl; puts [llength $vetrama::tpl::ORDER]' | tclsh)
rows=$(grep -c '^| `' $doc)
[ "$rows" = "$want" ] || { echo "$doc: $rows rows for $want template values"; exit 1; }
for l in li1 met1 met2 met3 met4 met5; do
    grep -q "^make_tracks $l " $tracks || { echo "$tracks: no tracks for $l"; exit 1; }
done
echo "SITE $site and $n macros in $lef, $rows values in $doc, 6 layers in $tracks"
