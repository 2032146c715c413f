#!/bin/bash
# release.sh [--gate] VERSION SPEC OUTDIR: writes OUTDIR/vetrama-VERSION/, every view a flow user needs, and
# its checksum manifest SHA256SUMS, from a built tree (`make`). Refuses (exit 1, one line naming the
# rows) while SPEC (spec/targets.tsv) holds a figure not met, and names a view that is missing;
# it then writes nothing and leaves an earlier release of that version as it was. With --gate it
# only refuses or says the gate is open (`make release` asks before it builds).
#
#   gds/ mag/          every cell of lef/vetrama.lef (build/gds, build/mag)
#   lef/vetrama.lef    the library LEF          lib/   Liberty at the five corners
#   verilog/vetrama.v  the Verilog models       spice/vetrama.spice, cdl/vetrama.cdl  schematic netlists
#   xschem/            the cells' schematics and symbols
#   platform/          the ORFS platform (flow/platform, the technology LEF, the tracks), reading
#                      the release's own lef/, lib/ and gds/
#   docs/, reports/    the template record, the engine notes and the generated reports
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
root=$PWD
gate_only=0; [ "$1" = --gate ] && { gate_only=1; shift; }
version=$1 spec=$2 outdir=$3
die() { echo "vetrama: release ${version:-?}: $*" >&2; exit 1; }
[ $# -eq 3 ] || die "usage: release.sh VERSION SPEC OUTDIR"
[[ $version =~ ^[0-9]+\.[0-9]+$ ]] || die "VERSION must be x.y (numbers), got '$version'"
gate=$(python3 src/library/targets.py gate "$spec" 2>&1) || die "refused: $gate"
[ $gate_only = 1 ] && { echo "vetrama: release $version: $gate"; exit 0; }

lef=lef/vetrama.lef
cells=$(awk '$1 == "MACRO" {print $2}' $lef)
[ -n "$cells" ] || die "no MACRO in $lef (run make first)"
corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80"
need=(verilog/vetrama.v build/platform/vetrama.tlef flow/make_tracks.tcl docs/template.md)
for c in $cells; do need+=(build/gds/$c.gds build/mag/$c.mag); done
for k in $corners; do need+=(lib/vetrama__$k.lib); done
for f in "${need[@]}"; do [ -s "$f" ] || die "$f missing (run make first)"; done

mkdir -p "$outdir"; outdir=$(cd "$outdir" && pwd)
final=$outdir/vetrama-$version
tmp=$(mktemp -d "$outdir/.vetrama-$version.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp"/{gds,mag,lef,lib,verilog,spice,cdl,xschem,platform,docs,reports}
for c in $cells; do cp build/gds/$c.gds "$tmp/gds/"; cp build/mag/$c.mag "$tmp/mag/"; done
cp $lef "$tmp/lef/"
for k in $corners; do cp lib/vetrama__$k.lib "$tmp/lib/"; done
cp verilog/vetrama.v "$tmp/verilog/"
cp cells/vetrama__*.sch cells/vetrama__*.sym "$tmp/xschem/"
msg=$(python3 src/library/netlist_lib.py $lef build/netlist "$tmp/spice/vetrama.spice" "$tmp/cdl/vetrama.cdl" 2>&1) \
    || die "${msg#vetrama: }"
cp flow/platform/* "$tmp/platform/"
cp build/platform/vetrama.tlef flow/make_tracks.tcl "$tmp/platform/"
# The platform reads the release's own views: these settings come before the repository's config.mk.
{
    echo "# vetrama $version: the ORFS platform of this release (PLATFORM_DIR = this folder)."
    echo "VETRAMA_ROOT     := \$(abspath \$(PLATFORM_DIR)/..)"
    echo "VETRAMA_TECH_LEF := \$(PLATFORM_DIR)/vetrama.tlef"
    echo "VETRAMA_CELL_LEF := \$(VETRAMA_ROOT)/lef/vetrama.lef"
    echo "VETRAMA_GDS_DIR  := \$(VETRAMA_ROOT)/gds"
    echo "VETRAMA_TRACKS   := \$(PLATFORM_DIR)/make_tracks.tcl"
    cat flow/platform/config.mk
} >"$tmp/platform/config.mk"
cp docs/template.md docs/engine.md "$tmp/docs/"
cp reports/*.md "$tmp/reports/"
cp spec/targets.tsv "$tmp/docs/targets.tsv"
{
    echo "# vetrama $version"
    echo
    echo "sky130A standard cells on a 2.38 um row (0.46 um site), from \`make release\` at commit"
    echo "$(git rev-parse --short HEAD 2>/dev/null || echo unknown). Cells: $(echo $cells | wc -w)."
    echo "Every figure of docs/targets.tsv was met (src/library/targets.py: $gate)."
    echo "SHA256SUMS holds the checksum of every other file: \`sha256sum -c SHA256SUMS\`."
} >"$tmp/README.md"
(cd "$tmp" && find . -type f ! -name SHA256SUMS | sed 's|^\./||' | LC_ALL=C sort | xargs sha256sum >SHA256SUMS)
chmod 755 "$tmp"
rm -rf "$final.old"
[ -e "$final" ] && mv "$final" "$final.old"
mv "$tmp" "$final" && rm -rf "$final.old"
echo "vetrama: release $version written to $final ($(echo $cells | wc -w) cells, $(wc -l <"$final/SHA256SUMS") files)"
