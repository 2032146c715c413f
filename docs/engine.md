# How vetrama synthesises a cell

`bin/vetrama CELL.sch [-o DIR]` netlists the schematic with xschem (LVS mode, the kit's
xschemrc), then runs `src/run_magic.tcl` in Magic batch, which calls `vetrama::synthesise`
(`src/synth.tcl`). Each stage prints one progress line with its time. The only per-cell input
is the schematic.

| stage | file | what it does |
|---|---|---|
| netlist | `src/netlist/read.tcl`, `check.tcl` | reads the `.subckt` (pins, `*.PININFO`, nfet/pfet_01v8 with W, L, nf, m); refuses unknown devices, W below 0.36 (or a finger below 0.42, the models' smallest bin), floating gates, missing power pins, pins on no device, channels from VPWR to VGND, wrong bodies |
| fold | `src/fold/fold.tcl` | splits each device into the fewest fingers that fit its diffusion band (N 0.52, P 0.79 um); devices on one gate net get the same count where widths allow |
| order | `src/order/euler.tcl`, `align.tcl` | random (seeded by the cell name) minimal Euler-trail covers of the N and P diffusion graphs, trails meeting on a net joined, some split at a rail; the N and P gate sequences aligned by longest common subsequence into shared gate columns; pairs scored by columns, breaks, off-rail trail ends and nets crossing one column |
| place | `src/place/symbolic.tcl` | turns an aligned pair into symbolic columns (contact slots and gate columns), decides where each diffusion contact sits (aligned with the other row's contact of the same net where possible) and which inner nodes need none, finds gate islands (runs of one gate net with one slot between each, or the two halves of a slot where a diffusion row breaks: one pad and a poly bar across the band serve them all; mux2i_1 12 -> 11 sites); cells made of clusters meeting only on pins are placed cluster by cluster (a cluster of only N or only P devices first joins the cluster it shares most nets with, so no row is left empty beside it) |
| route | `src/route/grid.tcl`, `maze.tcl` | pads first (each island's gate contact at its cheapest column), then negotiated-congestion maze routing of every signal net on li1 (band row, diffusion rows) and five met1 rows with mcons, rerouting after the first pass only the nets on a shared node, until none is; each pin keeps, where it can, an li1 node with free met1 for the block router |
| shapes, compact | `src/route/shapes.tcl`, `src/place/compact.tcl` | the shapes of every column (diffusion, gates, contacts, pads, wires), then the smallest x of each column that keeps every pair of shapes at its rule distance; width rounded up to whole sites |
| repair | `src/route/repair.tcl` | the routed wires on the chain of rule distances that sets the width are made dearer and their nets rerouted; the cheapest of three rounds is kept, for the best routing and up to four more that could still end narrower |
| views | `src/views/draw.tcl`, `frame.tcl`, `write.tcl` | paints the shapes and the frame (rails, wells, implant hints, boundary, ports) in Magic; writes .mag, GDS (dates zeroed, so builds repeat byte for byte) and a LEF macro, all-or-nothing |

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
the diffusions), and drive-1 stacks need two fingers (Wn + Wp <= 1.315 per finger). The
drive-4 tri-state inverters take 20 s or more to route.
