#!/bin/bash
# tests/checks/sdf.sh NAME (issue 28): the specify paths of the committed verilog/vetrama.v against
# the committed tt Liberty, OpenSTA the reference and iverilog the simulator
# (src/library/sdf_check.py states each test and what iverilog's SDF annotator cannot do).
# Prints one line; exit 0 = PASS.
#   sdf-paths          every Liberty arc (as OpenSTA reads it) has exactly one path: pin, output,
#                      polarity from the sense, `if` equal in truth to the `when`; a three-state
#                      pin's enable and disable arcs one `=>` path of six delays; no other path
#   sdf-defaults       no SDF: every sensitisation of every logic cell simulated (iverilog
#                      -gspecify, with and without power pins), each output edge within 1 ps of
#                      OpenSTA's arc delay at the point the model's header states
#   sdf-annotate       OpenSTA's write_sdf (0.2 ns, 0.02 pF) on a netlist of every cell, annotated by
#                      iverilog: no SDF error or warning (every IOPATH matched), every edge within
#                      1 ps of the SDF delay iverilog gives its path, every path moved off its
#                      default, every timed cell with arcs at their own IOPATH
#   sdf-case           the shared case c-sdf1 (two inverters): y moves the sum of the IOPATHs after a
#   sdf-limits         the 1 ps limit: +-1.1 ps refused and +-0.9 kept on inv_1's rise; copies with
#                      its default 2 ps up and 2 ps down refused by sdf-defaults
#   sdf-damage-KIND    caught: path (inv_1's path removed), sense (mux2_1 S -=> X made +=>), cond
#                      (mux2_1's two S conditions swapped), default (inv_1's rise x2), tristate
#                      (ebufn_1's six delays cut to two), typ (annotated with -Ttyp), point (the SDF
#                      written at the defaults' point), iopath (inv_1's IOPATH doubled in the SDF)
source "$(dirname "$(readlink -f "$0")")/library_common.sh"
source tests/cases.sh
name=$1
lib=$(committed lib/vetrama__tt_025C_1v80.lib) || exit 1
model=$(committed verilog/vetrama.v) || exit 1
d=$WORK/sdf/${name#sdf-}
rm -rf "$d"
case $name in
sdf-paths|sdf-defaults|sdf-annotate|sdf-limits)
    python3 src/library/sdf_check.py ${name#sdf-} "$lib" "$model" $d ;;
sdf-case)
    c=$(case_dir c-sdf1) || { echo "$c"; exit 1; }
    python3 src/library/sdf_check.py case "$lib" "$model" "$c" $d ;;
sdf-damage-*)
    python3 src/library/sdf_check.py damage ${name#sdf-damage-} "$lib" "$model" $d ;;
*) echo "unknown check $name"; exit 1 ;;
esac
