# How vetrama synthesises a cell

`bin/vetrama CELL.sch [-o DIR]` netlists the schematic with xschem (LVS mode, the kit's
xschemrc), then runs `src/run_magic.tcl` in Magic batch, which calls `vetrama::synthesise`
(`src/synth.tcl`) and then the self-check (below) on the views it wrote. Each stage prints one
progress line with its time. The only per-cell input is the schematic.

| stage | file | what it does |
|---|---|---|
| netlist | `src/netlist/read.tcl`, `check.tcl` | reads the `.subckt` (pins, `*.PININFO`, nfet/pfet_01v8 with W, L, nf, m); refuses unknown devices, W below 0.36 (or a finger below 0.42, the models' smallest bin), floating gates, missing power pins, pins on no device, channels from VPWR to VGND, wrong bodies |
| fold | `src/fold/fold.tcl` | splits each device into the fewest fingers that fit its diffusion band (N 0.52, P 0.79 um); devices on one gate net get the same count where widths allow (never below the 0.42 um minimum finger); refuses a device no finger count folds into fingers of 0.42 um up to its band, naming its W and the widths that fold, computed from the template (N: W <= 0.52 or 0.84..1.04 or 1.26..1.56 or 1.68..2.08 or W >= 2.10; P: W <= 0.79 or W >= 0.84) |
| order | `src/order/euler.tcl`, `align.tcl` | random (seeded by the cell name) minimal Euler-trail covers of the N and P diffusion graphs, trails meeting on a net joined, some split at a rail; the N and P gate sequences aligned by longest common subsequence into shared gate columns; pairs scored by columns, breaks, off-rail trail ends and nets crossing one column |
| place | `src/place/symbolic.tcl` | turns an aligned pair into symbolic columns (contact slots and gate columns), decides where each diffusion contact sits (aligned with the other row's contact of the same net where possible) and which inner nodes need none, finds gate islands (runs of one gate net with one slot between each, or the two halves of a slot where a diffusion row breaks: one pad and a poly bar across the band serve them all; mux2i_1 12 -> 11 sites); cells made of clusters meeting only on pins are placed cluster by cluster (a cluster of only N or only P devices first joins the cluster it shares most nets with, so no row is left empty beside it) |
| route | `src/route/grid.tcl`, `maze.tcl` | pads first (each island's gate contact at its cheapest column), then negotiated-congestion maze routing of every signal net on li1 (band row, diffusion rows) and five met1 rows with mcons, rerouting after the first pass only the nets on a shared node, until none is; each pin keeps, where it can, an li1 node with free met1 for the block router |
| shapes, compact | `src/route/shapes.tcl`, `src/place/compact.tcl` | the shapes of every column (diffusion, gates, contacts, pads, wires), then the smallest x of each column that keeps every pair of shapes at its rule distance; width rounded up to whole sites |
| repair | `src/route/repair.tcl` | the routed wires on the chain of rule distances that sets the width are made dearer and their nets rerouted; the cheapest of three rounds is kept, for the best routing and up to four more that could still end narrower |
| views | `src/views/draw.tcl`, `frame.tcl`, `write.tcl` | paints the shapes and the frame (rails, wells, implant hints, boundary, ports) in Magic; writes .mag, GDS (dates zeroed, so builds repeat byte for byte) and a LEF macro, all-or-nothing |
| check | `src/selfcheck/selfcheck.tcl` | in the same Magic process, on the views just written (in bin/vetrama's work folder): the .mag extracted for LVS, the GDS read back and placed between two tap cells drawn from the template (as `drc-taps-CELL` wraps it), Magic `drc(full)`; a dirty cell is refused |
| lvs | `bin/vetrama`, `src/verify/netgen_lvs.sh` | netgen LVS of that extraction against the schematic's xschem netlist, the criterion of `lvs-CELL` (a unique match, no property errors, pins matched); only then are the views moved into DIR |

Twelve placements are tried, four net orders each, until six have routed; the narrowest wins.
Placements take the router's adjacency cost in turn (6, then 16: `ADJS` in `src/route/grid.tcl`):
the low one routes crowded cells, the high one keeps other nets' wires off a column's
neighbours so the compactor need not spread them (against 6 alone: einvn_4 18 -> 16 sites,
einvp_4 19 -> 17, mux2_1 13 -> 12, no cell wider). The best routing is then repaired
(`src/route/repair.tcl`): the compactor names the chain of rule distances that sets the width
(`critical` in `src/place/compact.tcl`), the routed wires on it are made dearer for good and
their nets rerouted, three rounds, and the cheapest result of all is kept (ebufn_1 11 -> 10
sites, einvp_4 17 -> 16). The next four routings in order of cost whose width without wires is
below the best repaired width are repaired too (`repair_best` in `src/synth.tcl`): a routing a
site wider before repair can end narrower after it (einvn_4 16 -> 15). A last line gives the width of the chosen placement without its
wires (`bound`), which `reports/area.md` lists beside the routed width.
When none routes the search widens (24 placements, six orders; the access found after routing
first, then the one reserved before), and last gives up the pin-access reservation; one line per search step says what it tried and how long it took.
A pin is reachable by the block router on an li1 node with room for a via and its met1 stub, or
else on its own in-cell met1 (`src/route/access.tcl`). The negotiated-congestion router gives up
an attempt after 16 passes, or when the number of shared nodes has stayed the same for 5 passes.
Every coordinate comes from `tech/template.tcl`; `docs/template.md` lists them with their rules.

Known limits (see `reports/area.md`): the single gate-contact row makes multi-stage cells with
split N/P gate nets (tri-states, transmission gates) wider than hd: an N gate and a P gate of
different nets cannot share a column (their two pads and poly bars do not fit the 0.6 um between
the diffusions). The
drive-4 tri-state inverters take 20 s or more to route.

## No silent wrong cell: the self-check

bin/vetrama hands out no cell it has not checked. Once the views are written into its work
folder, the Magic process that drew them forgets the cell, extracts the written .mag
(`ext2spice lvs`), reads the written GDS back, draws the tap cell from the template (so a fresh
checkout needs no build/ folder), places the cell between two taps and runs `drc(full)` over
the wrapper; netgen then compares the extraction with the schematic's netlist. A cell with a
DRC error is refused with one line naming the first rule and where it is in the cell
(`vetrama: CELL: self-check: Magic drc(full) of the cell between two taps finds N errors;
first: RULE at x .., y .. um`); a cell that fails LVS with the first mismatch
(`... LVS of the extracted cell against the schematic: netlists differ: layout net ..
against schematic net ..`, `pins differ: ..`, `property errors: ..`,
`src/verify/lvs_reason.py`). Earlier outputs stay as they were. No flag turns it off; the
KLayout deck stays in `make test` (`drc-taps-CELL`). `synth-selfcheck-drc` and
`synth-selfcheck-lvs` prove it can fail: a met1 square 0.06 um above the VGND rail (refused
naming met1.2 over the square) and mux2_1 with A0 and A1 swapped (refused naming both pins).
With the fold of issue 13 undone, it refuses that nand2 (W=0.65 nfets in two 0.325 um fingers)
on diff/tap.2; the P case (W=0.82 in two 0.41 um fingers) is DRC- and LVS-clean, and only the
fold's own refusal keeps it out (the models have no bin below 0.42 um).

What it costs (CPU, user + system). Over the 25 logic cells of cells/, built by `make -j3 all`
(the stage lines of build/log/CELL.log): the `check` stage (extraction, tap, GDS read back,
`drc(full)` between taps) takes 0.53 to 0.79 s a cell, 0.67 s on average, and the `lvs` stage
(netgen) 0.03 to 0.05 s: 0.71 s a cell, 17.8 s for the library. Paired runs one after the
other (inv_1, buf_1, conb_1, inv_4, buf_4, three each, with and without the self-check) add
0.60 s a cell on average to the `vetrama: cpu` line. Nearly all of it is Magic's fixed cost of
`drc(full)` in a process: loading the style (about 0.27 s) and the first check of any layout,
however small (about 0.30 s); the DRC of the wrapper itself takes about 0.04 s, extraction and
the tap 0.01 s each. The summed `vetrama: cpu` lines of the library went from 117.5 s to 130.6 s
(parallel runs: the search's own CPU varies by a second or more from run to run). The synthesis
CPU figures of `reports/area.md` include the self-check: buf_4 (1.4 -> 2.2 s) and einvp_2
(1.7 -> 2.3 s) now miss the 2 s target of spec/targets.tsv; buf_1, buf_2, conb_1 and inv_1/2/4
still meet it (1.2 to 1.7 s).
