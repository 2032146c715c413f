#!/bin/bash
# tests/checks/targets.sh NAME: the list of figures not yet met (spec/targets.tsv, read by
# src/library/targets.py from this build's reports). Prints one line; exits 0 on PASS.
#   targets-read        every row of the spec is well formed and reads its report
#   targets-floor       every seeded target (tests/cases/targets_floor.tsv) is still in the spec,
#                       with the same sense and a target no looser
#   targets-limits      rows of every sense at a measured figure, just inside and just past the
#                       target on each side, come out met and not met as they must
#   targets-print       `make test`'s summary prints every row not met before its closing line
#   targets-damage-loosened / -dropped   a copy with one target loosened / one row removed:
#                       targets-floor's comparison must name the row
#   targets-damage-malformed             copies with a bad sense, target, measure, argument
#                       count, a repeated name or a wrong field count: each refused naming the row
#   targets-damage-report                a report without the row's figure and a missing report:
#                       the row must come out not met ("not measured"), never met
cd "$(dirname "$(readlink -f "$0")")/../.." || exit 1
name=$1 py=src/library/targets.py spec=spec/targets.tsv floor=tests/cases/targets_floor.tsv d=build/test/targets
mkdir -p $d

# floor_check SPEC: prints the floor rows SPEC drops or loosens; returns 0 if none.
floor_check() {
    awk -F'\t' 'FNR == NR { if ($0 !~ /^#/ && NF == 6) { s[$1] = $2; t[$1] = $3 } ; next }
        $0 !~ /^#/ && NF == 6 { if ($1 in s) { if ($2 != s[$1]) bad = bad " " $1 " (sense " $2 " for " s[$1] ")";
              else if (($2 ~ /</ && $3 + 0 > t[$1] + 0) || ($2 ~ />/ && $3 + 0 < t[$1] + 0)) bad = bad " " $1 " (target " $3 " for " t[$1] ")";
              seen[$1] = 1 } }
        END { for (k in s) if (!(k in seen)) bad = bad " " k " (dropped)"; if (bad != "") { print "loosened or dropped:" bad; exit 1 } }' \
        "$floor" "$1"
}

# plus A B: prints A + B.
plus() { awk -v a="$1" -v b="$2" 'BEGIN {print a + b}'; }

case $name in
targets-read)
    out=$(python3 $py check $spec 2>&1) || { echo "$out"; exit 1; }
    table=$(python3 $py table $spec 2>&1) || { echo "$table"; exit 1; }
    rows=$(grep -vc '^#\|^$' $spec); got=$(printf '%s\n' "$table" | wc -l)
    [ "$rows" = "$got" ] || { echo "$rows rows in the spec, $got read"; exit 1; }
    echo "$out; $(printf '%s\n' "$table" | awk -F'\t' '$5 == "met"' | wc -l) met, $(printf '%s\n' "$table" | awk -F'\t' '$5 != "met"' | wc -l) not met" ;;
targets-floor)
    out=$(floor_check $spec) || { echo "$out"; exit 1; }
    echo "all $(grep -vc '^#\|^$' $floor) seeded targets present and no looser" ;;
targets-damage-loosened)
    awk -F'\t' 'BEGIN {OFS = "\t"} $1 == "width-mux2_1" {$3 = 1.5} {print}' $spec >$d/loosened.tsv
    out=$(floor_check $d/loosened.tsv) && { echo "not caught: a looser width-mux2_1 passed"; exit 1; }
    [[ $out == *"width-mux2_1 (target 1.5 for 1)"* ]] || { echo "caught, but not naming width-mux2_1: $out"; exit 1; }
    echo "caught: $out" ;;
targets-damage-dropped)
    grep -v '^min-nm-ebufn_1	' $spec >$d/dropped.tsv
    out=$(floor_check $d/dropped.tsv) && { echo "not caught: a spec without min-nm-ebufn_1 passed"; exit 1; }
    [[ $out == *"min-nm-ebufn_1 (dropped)"* ]] || { echo "caught, but not naming min-nm-ebufn_1: $out"; exit 1; }
    echo "caught: $out" ;;
targets-limits)
    # A measured figure (inv_1's width ratio and mux2_1's min noise margin, both read from the
    # reports) against targets at it and 0.001 either side, for each sense.
    w=$(python3 $py table $spec | awk -F'\t' '$1 == "width-inv_1" {print $4}')
    n=$(python3 $py table $spec | awk -F'\t' '$1 == "min-nm-mux2_1" {print $4}')
    [ -n "$w" ] && [ "$w" != - ] && [ -n "$n" ] && [ "$n" != - ] || { echo "width-inv_1 or min-nm-mux2_1 not measured ($w, $n)"; exit 1; }
    { printf '# name\tsense\ttarget\tunit\treport\tmeasure\n'
      m="reports/area.md	width_vs_hd vetrama__inv_1"; q="reports/summary.md	min_nm_mv vetrama__mux2_1"
      for s in "<= $w met" "<= $(plus $w -0.001) past" "<= $(plus $w 0.001) met" \
               "< $w past" "< $(plus $w 0.001) met"; do
          set -- $s; printf 'w%s%s-%s\t%s\t%s\tx\t%s\n' "$1" "$3" "$2" "$1" "$2" "$m"; done
      for s in ">= $n met" ">= $(plus $n 0.001) past" ">= $(plus $n -0.001) met" \
               "> $n past" "> $(plus $n -0.001) met"; do
          set -- $s; printf 'n%s%s-%s\t%s\t%s\tmV\t%s\n' "$1" "$3" "$2" "$1" "$2" "$q"; done
    } >$d/limits.tsv
    # Row names: w (the width) or n (the margin), the sense, met or past, the target.
    bad=$(python3 $py table $d/limits.tsv | awk -F'\t' '{want = ($1 ~ /past/) ? "not met" : "met"; if ($5 != want) print $1 " " $2 " " $3 " measured " $4 ": " $5 " (want " want ")"}')
    [ -z "$bad" ] || { echo "wrong verdicts: $bad"; exit 1; }
    echo "$(grep -vc '^#' $d/limits.tsv) rows at and 0.001 past each side of width $w and margin $n mV, every sense: verdicts right" ;;
targets-print)
    out=$(tests/summary 2>&1)
    last=$(printf '%s\n' "$out" | tail -1)
    [ "$last" = "0 passed, 0 failed" ] || { echo "summary's last line: $last"; exit 1; }
    unmet=$(python3 $py table $spec | awk -F'\t' '$5 != "met" {print $1}')
    n=$(printf '%s\n' "$unmet" | grep -c .)
    printf '%s\n' "$out" | grep -q "^Figures not yet met: $n of " || { echo "no 'Figures not yet met: $n' line"; exit 1; }
    for r in $unmet; do printf '%s\n' "$out" | grep -q "^  $r  " || { echo "row $r not printed"; exit 1; }; done
    echo "summary prints the $n rows not met, then its closing line" ;;
targets-damage-malformed)
    row=$(grep -m1 '^width-inv_1	' $spec)
    hdr='# name	sense	target	unit	report	measure'
    caught=""
    for k in sense target measure args dup fields; do
        case $k in
            sense)   r=$(printf '%s\n' "$row" | awk -F'\t' 'BEGIN{OFS="\t"} {$2 = "=<"; print}') ;;
            target)  r=$(printf '%s\n' "$row" | awk -F'\t' 'BEGIN{OFS="\t"} {$3 = "one"; print}') ;;
            measure) r=$(printf '%s\n' "$row" | awk -F'\t' 'BEGIN{OFS="\t"} {$6 = "width_vs_kit vetrama__inv_1"; print}') ;;
            args)    r=$(printf '%s\n' "$row" | awk -F'\t' 'BEGIN{OFS="\t"} {$6 = "width_vs_hd"; print}') ;;
            dup)     r=$(printf '%s\n%s\n' "$row" "$row") ;;
            fields)  r=$(printf '%s\n' "$row" | cut -f1-5) ;;
        esac
        printf '%s\n%s\n' "$hdr" "$r" >$d/malformed-$k.tsv
        out=$(python3 $py check $d/malformed-$k.tsv 2>&1) && { echo "not caught: $k"; exit 1; }
        [ "$(printf '%s\n' "$out" | wc -l)" = 1 ] && [[ $out == *"malformed-$k.tsv:"* ]] \
            || { echo "$k: refused, but not in one line naming the row: $out"; exit 1; }
        caught="$caught $k"
    done
    echo "caught, each in one line naming the row:$caught" ;;
targets-damage-report)
    # A copy of the reports: area.md without inv_1's row; summary.md absent.
    mkdir -p $d/root/reports
    grep -v '^| vetrama__inv_1 ' reports/area.md >$d/root/reports/area.md
    rm -f $d/root/reports/summary.md
    printf '# name\tsense\ttarget\tunit\treport\tmeasure\n' >$d/report.tsv
    printf 'gone-row\t<=\t100\tx\treports/area.md\twidth_vs_hd vetrama__inv_1\n' >>$d/report.tsv
    printf 'gone-report\t>=\t0\tmV\treports/summary.md\tmin_nm_mv vetrama__mux2_1\n' >>$d/report.tsv
    t=$(python3 $py table --root $d/root $d/report.tsv) || { echo "$t"; exit 1; }
    bad=$(printf '%s\n' "$t" | awk -F'\t' '$5 != "not met" || $6 !~ /^not measured/ {print $1 ": " $5 " " $6}')
    [ -z "$bad" ] || { echo "not caught: $bad"; exit 1; }
    echo "caught: $(printf '%s\n' "$t" | awk -F'\t' '{printf "%s %s (%s); ", $1, $5, $6}')" ;;
*) echo "unknown check $name"; exit 1 ;;
esac
