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
| pad plans | `src/place/pads.tcl` | for a placement, where every island's pad stands (over one of its gates, a slot between them, or the slot beyond either end), all islands together: the narrowest plans by the width the placement, its contacts and the pads take without wires (below) |
| route | `src/route/grid.tcl`, `maze.tcl`, `access.tcl` | pads first (a plan's, or each island's at its cheapest column), then negotiated-congestion maze routing of every signal net on li1 (band row, diffusion rows, in the plan search the low P track) and five met1 rows with mcons, rerouting after the first pass only the nets on a shared node, until none is; each pin keeps an access for the block router: an li1 node with room for a via and a met1 stub east, west, north or south (below, *Pin access*) |
| shapes, compact | `src/route/shapes.tcl`, `src/place/compact.tcl` | the shapes of every column (diffusion, gates, contacts, pads, wires), then the smallest x of each column that keeps every pair of shapes at its rule distance; width rounded up to whole sites (only pairs of classes with a rule are looked at, and a net's pieces of a class are found by net and class: the same result as pairing every shape with every other, about 3x and then 2x faster; buf_4 6.7 -> 2.4 ms a compaction) |
| repair | `src/route/repair.tcl` | the routed wires on the chain of rule distances that sets the width are made dearer and their nets rerouted; the cheapest of three rounds is kept, for the best routing and up to four more that could still end narrower |
| variants | `src/place/variants.tcl` | layout variants chosen on the compacted cell (a pad on its slot's centre or upright, a band node's li1 beside its column's centre), in the pads phase and again on the best routings; kept only where the cell ends a site narrower |
| views | `src/views/draw.tcl`, `frame.tcl`, `write.tcl` | paints the shapes and the frame (rails, wells, implant hints, boundary, ports) in Magic, the ports numbered in the order of the schematic's `.subckt` line (so the extracted netlist, the GDS and the LEF list them as the schematic and the released SPICE and CDL netlists do); writes .mag, GDS (dates zeroed, so builds repeat byte for byte) and a LEF macro, all-or-nothing |
| check | `src/selfcheck/selfcheck.tcl` | in the same Magic process, on the views just written (in bin/vetrama's work folder): the .mag extracted for LVS, the GDS read back and placed between two tap cells drawn from the template (as `drc-taps-CELL` wraps it), Magic `drc(full)`; a dirty cell is refused |
| lvs | `bin/vetrama`, `src/verify/netgen_lvs.sh` | netgen LVS of that extraction against the schematic's xschem netlist, the criterion of `lvs-CELL` (a unique match, no property errors, pins matched, the two `.subckt` lines listing the ports in the same order); only then are the views moved into DIR |

## The search

First the pad-plan search (`plan_search` in `src/synth.tcl`), then the tiers below, the width
repair, and last the pads phase and the layout variants (*Hand-drawn widths*, below).

**Pad plans.** An island's pad may stand over any of its gate columns, a slot between them, or
the contact slot beyond either end (the poly bridges to it in the band; on a slot it leans 0.06
toward its gate, `pad_shift_um`, and that slot's straps stop short of it). A plan gives every
island of a placement its column, no two pads on one column and no two islands' poly bars
sharing one. Which plan is best is decided on geometry, not guessed: each plan's width is what
the compactor gives the placement's diffusion, gates, contacts and pads with no wire at all, a
lower bound of every routing with those pads. Computed exactly this way, one plan would cost a
compaction (1.5 to 4 ms); instead the shapes are grouped (the placement, each slot's contacts
as they stand beside a pad or not, each island's pad at each of its columns), the rule bounds
between every pair of groups are worked out once and kept (the largest gap per pair of columns),
and a plan's width is one longest-path pass over the bounds of its groups (0.1 to 0.5 ms; equal
to the full compaction's width on every plan of new_nand2, new_a21oi, new_nand2_2, buf_2 and
mux2_1, 6,500 plans). The plans are enumerated by a depth-first branch and bound over the
islands: a partial plan's width (the later islands' slots counted as beside a pad, which pushes
less) is a lower bound of all its completions, so a partial plan wider than the eighth-narrowest
complete plan found so far (over all placements) is dropped; of plans as narrow, those whose pads
block least are kept (`plan_pad_cost`: the contacts' wires and through-straps each pad pushes away
or blocks, the estimate the tiers place pads by). Six placements, at most 400 plan widths
together (`PLAN` in `src/synth.tcl`): the small cells are enumerated completely (new_a21oi: 200
plans over its six placements, 156 widths worked out; buf_4 156, 134), the large ones stop at the
count (mux2_1 has 6,210 plans, ebufn_4 far more) and are then not proven.

**Which placements.** The six are the first of the search's placements that differ in more than
which of identical fingers stands where (`plan_syms`; `structure` in `src/place/symbolic.tcl`): of
new_nand2_2's 24 placements two differ, of inv_4's one, and such copies route alike. Then come
placements whose diffusion trail starts and ends on an inner net (`inner_covers` in
`src/order/euler.tcl`; the search's own covers start and end on a rail): new_nand2_2's N row
n1 A Y A n1 B VGND B n1, which leaves its output one column with N and P contacts of Y straight
above each other and n1's three contacts joined in met1 along the N row (hd's nand2_2 joins them
with two li1 tracks in its 0.65 um N diffusion; the 0.52 um N row here has room for one). These
covers are drawn with the generator's state put back afterwards, so the rest of the search is
what it was.

**Routing the plans.** The eight narrowest plans of all placements are routed in order of their
width (of plans as narrow, each placement's two best before any placement's third, then the
placement's rank: new_nand2_2's inner-net placement is its fourth), pads fixed. The count of
routings is 8, or 1300 over the square of the placement's columns if more (`routes`,
`colroutes`: a routing's work grows with its columns times its nets, both about as many as the
columns; new_a21oi 26, new_nand2_2 and einvp_1 16, buf_4 10, einvn_2, mux2_1 and larger cells 8). The pins' accesses are chosen before routing, all pins together, on
the plan's unrouted column centres (`access_sets` in `src/route/access.tcl`): each pin's options
are its own contact straps, an li1 stub from its pad down or up to a free N or P node of the pad's
column, a via on its pad and its own met1 down or up the column to row N or P (the access then on
that met1, as `met1_access`), or the pad itself on the band row (last); a set is one option per
pin whose met1 (via pads, 0.49 um stubs and met1 stubs) keeps met1 spacing between pins and stays
in the cell, searched depth first (at most 2000 steps), cheapest first by option cost. These sets
hold stubs east or west only; a stub north or south is found after routing, where none east or
west is left. Sets that differ only in stub directions and in which of its own straps a pin takes
are one kind. Only the stubs are held before routing (a pin on its own strap takes its access
after routing, when the wires are known). A plan is routed with the cheapest kind (two net
orders), then the next two kinds, then with nothing held (each pin's access found after routing
on the unrouted columns, weighing the met1 routed and the other pins' accesses there, stubs grown
on nodes left free; met1 then crosses other pins' li1 at no extra cost, `PIN_COST` elsewhere):
every kind, even after one reaches the plan's width, for a kind costlier by option cost may route
as narrow with less wire. Plans are routed until the next is wider than a routing found (one as
narrow may still route with less wire), or four routings (`more`) after the first as narrow as the
narrowest plan of all (inv_1's pad alone is its fourth), or the count is spent. A routing as narrow as the
narrowest plan of all, every plan weighed, ends the whole search: no other pads nor routing of
these placements can be narrower, and the tiers below are skipped (nand2, nor2, nand2_2, buf_1,
buf_2, buf_4, inv, conb).

**Of routings as narrow, the least wire.** The cheapest routing wins (`evaluate`): narrowest,
then fewest pins without access, then the least wire on the nets: a via costs 1, a wire segment
0.1. (Weighed instead by the area of the signal nets' li1 and met1, 2 a um2, einvn_2 and mux2_4
took other layouts as wide, FO4 +0.7 % and +0.2 %, energy +0.6 % and +0.4 %: area does not weigh
li1's resistance; the count stayed.) Before, the plan search ended at the first routing as narrow
as its plan, and inv_1's was its input's pad with its own met1 stub down to row N and its output around
the pad through the low P track: input-to-ground capacitance 0.133 -> 0.234 fF, input to output
0.045 -> 0.133 fF, FO4 64.0 -> 76.3 ps, energy 17.48 -> 20.45 fJ, for no width. Every kind of
every plan routed, its pad alone on the band (no via, its output one li1 strap) wins, and inv_1,
inv_2 and inv_4 have again the layouts they had before the plan search. And where a plan routing
wins, one tier routing whose width without wires is that width is repaired too (`REPAIR_EVEN`,
besides those the width repair takes below): repaired to it, it wins by `PLAN_TIE`, so a cell the
plans make no narrower keeps its layout (einvp_2: its plan routing, as wide as the tiers' repaired
one, FO4 117.2 -> 121.8 ps, energy 34.14 -> 35.63 fJ).

**What the search costs.** One at a time, each cell built in turn by the engine before issue 14's
changes (f9b8b08) and after, on the same machine at the same time (`vetrama: cpu`, self-check
included; the machine ran about a fifth slower than when reports/area.md was last measured, so
both columns are higher than that report's): new_a21oi 1.48 -> 1.79 s, new_nand3 1.39 -> 1.59,
new_o21ai 1.53 -> 1.70, new_nand2 1.26 -> 1.19, new_nor2 1.39 -> 1.29, new_nand2_2 1.93 -> 1.78
(proven now, the tiers skipped), inv_1 1.19 -> 1.32, buf_1 1.56 -> 1.40, buf_4 1.81 -> 1.65,
einvn_1 1.95 -> 2.13, einvp_1 1.64 -> 1.85, einvn_2 2.29 -> 2.51, einvp_2 1.85 -> 2.07 (its one
more repair, `REPAIR_EVEN`). The extra routings of cells of few columns and the exploring after a
routing as narrow as the narrowest plan cost 0.1 to 0.3 s a small cell; the large cells are
within the noise of a run (a second either way).

**The low P track.** The plan search's router has a fourth li1 row, L (y 1.365..1.535, template
`lowli_y0_um`/`lowli_y1_um`): li1 along the bottom of the P diffusion, under the P straps it
passes, which then start at `pcon_y0_low_um` (1.785; a rail strap still reaches its rail above).
It carries a net past another net's P contact (hd's cells do the same under their VPWR straps):
buf_2's A_B from its P contact to the band, new_nand2_2's Y between its two P contacts. An li1
wire from the band straight up to row P holds L's node in its column. The tiers below route
without it, as they did before it existed (with it, einvn_4 and mux2t_4 came out a site wider).
Moving along L costs 8 (`li_l`; 2 and 4 lost ebufn_2 and mux2_2 their narrower results).

The plan search's routings join the tiers' in one pool (the cheapest wins, then width repair),
but cost 25 more (`PLAN_TIE`): of two routings as wide, with as many pins reached, the tiers'
wins, so a cell the plans make no narrower keeps the layout it had (einvp_1's plan routing, as
wide and with fewer vias, ran its output through 0.5 kOhm more li1, and the lab's tphz target,
0.9 VDD under a 100 kOhm pull, sat above the output's level). Only the cells the plan search
proves (inv_1, inv_2, inv_4, conb_1 at their old widths) and the narrower ones changed layout.

What it gave, library widths in sites (before -> after): buf_2 5 -> 4, buf_4 7 -> 6, ebufn_2
11 -> 10, mux2_1 12 -> 11, mux2_2 13 -> 12; then (issue 14: the measured access rule and the
search above) buf_1 4 -> 3, einvp_4 16 -> 15; no cell wider. The test gates:
new_nand2 4 -> 3, new_nor2 4 -> 3, new_a21oi 6 -> 5, new_nand2_2 8 -> 7 -> 5, new_o21ai and
new_nand3 5 (both 4 since: the pads phase, and for new_o21ai the low-track access, below).

**Pin access.** The rule (`src/route/access.tcl`): each signal pin keeps one access, an L1M1 via
on the pin's li1 at a node of row N, B or P (its met1 pad 0.29 x 0.23 um) and a met1 stub 0.49 um
long from the via centre (three met1 widths and half a width of end) east, west, north or south,
both at met1 spacing (0.14) from every other net's met1 and the rails, and inside the cell; or
else a node of the pin's own met1. What backs it is a measurement of the block router's own pin
access (OpenROAD drt, FlexPA), the check `block-pins-rule` (`flow/scripts/pa_rule.py`): on test
macros of the row, an li1 pad in the band (between two met1 tracks) with met1 obstructions that
shut the ways out, OpenROAD reaches the pad with every way open, with east and west shut (a stub
north or south: met1's wrong way, which it takes), with only north or only south open, and with
one way open to 0.63 um of the via centre (stub and spacing), north or west; it does not reach
it with all four ways shut, nor with the one way shut 0.03 um nearer. So the stub is 0.49 um, its
direction any of four, and a pad between the tracks is reached. (hd's nand3_1 and a21oi_1 probed
the same way: their access points are li1 vias on the tracks, and their cells have no met1 of
their own to shut any way.) The engine's rule had allowed east and west only. Where accesses are
chosen, east and west still come first (`ACCESS_NS`: north and south cost more), as the router
tries them first, so that every access the old rule allowed stays where it was: with the new rule
alone, only buf_1 changed (4 -> 3 sites: its input's access north of its pad, found after
routing) and new_o21ai (another layout, as wide). `block-pins` (every pin of every cell, R0 and
MX, three abutted copies) and the routed block (`block-route`, 0 violations) hold it on the
library; the test gates' pins are reached by the same pin access too. Since issue 14 an access may also stand on
the low P track (row L, a via between the tracks at 1.19 and 1.53), found after routing in the
pad-plan search's second net order only (*new_o21ai at hd's width*, below).

**Hand-drawn widths: the npc strip, layout variants and the pads phase.** hd's nand3_1 and
a21oi_1 (read from the kit's GDS) cross the band in li1 (x 0.515 to 0.695) between two pads that
stand off their columns: the left pad 0.225 um left of its gate, the middle one 0.06 um right of
its gate. Three things let the engine draw the same:

- *The npc strip* (template `npc_y0_um`/`npc_y1_um`, `vetrama::frame::npc_strip`): every logic
  cell carries nitride poly cut as one strip across its whole width over the gate-contact licon
  row (Magic's `MASKHINTS_NPC`), as hd's cells do, so abutting cells' strips meet (npc.2) and a
  poly licon needs only poly.2's half of its pad from the cell edge, no longer 0.235 um
  (`edge_um pclicon` is gone). Magic and the KLayout deck 0 between taps and in the abutment
  array. Alone it moved no cell's width; it lowered new_nand3's narrowest plan from 2.30 to 1.84
  um without wires (pads on the left end slot, on B and on the right end slot: hd's arrangement).
- *Layout variants* (`src/place/variants.tcl`, `variant_options` in `src/route/shapes.tcl`),
  chosen after routing on the compacted cell, none changing what connects to what: a pad on a
  slot standing on the slot's centre instead of leaning 0.06 to its gate (`c`); a pad on a gate
  column with its li1 upright, 0.08 above and below the licon and none beside it, the straps of
  the slots beside it then kept clear of the band as a pad's slot's are (`u`); a band node's li1
  and the vertical li1 through it `band_jog_um` (0.075) beside its column's centre (`boff`),
  where no pad, via, pin access or stub stands on it, that slot's straps kept clear of the band
  too. A wire off its column ends flush with the centred li1 of its net it meets (Magic's li.1
  check flags a step shorter than li1's width where one wire ends part-way along another), and a
  gap under li1 spacing between two such centred pieces is filled (else a notch: einvp_2).
  `refine_variants` tries the variants with a shape on the chain of rule distances that sets the
  width, one at a time, keeps one where the right edge moves left, and keeps the lot only if the
  cell ends a whole site narrower (a cell no narrower keeps its layout); at most 24 compactions,
  each worked out from the last one's pair bounds for the few shapes that changed
  (`right_from`: 0.4 ms instead of 9 for mux2_1's 213 shapes). The compactor keeps the last
  shapes' pair bounds (`pairs_of`), which also spares the search compacting the same shapes
  twice.
- *The pads phase* (`pads_best` in `src/synth.tcl`), after the width repair: the narrowest four
  pad plans below the width found, each routed with every pin that has a pad reached on the pad
  itself (`pad_access_set`: a via on the band, its stub north then south, or south then north,
  then west or east, the first that keeps met1 spacing: no stub holds an li1 node or a met1 row a
  wire could pass the pads by, where the held sets' cheapest, an li1 stub up or down the pad's
  column, cut the N row or the low track a crossing needs), both adjacency costs and the low
  track at 8 and at 4, each routing repaired with the variants (its chain taken from the layout in
  its variants, so the repair reroutes a wire that no variant fits, as Y across A's column in
  nand3). Then `variants_best`: the best repaired routing and the next three cheapest within a
  site of it repaired again with the variants. Either phase keeps a routing only if it is a whole
  site narrower, and none runs once the width is the narrowest plan's.

What it gave, widths in sites before -> after (the same search otherwise): new_nand3 5 -> 4 and
new_a21oi 5 -> 4 (hd's), ebufn_1 8 -> 7, ebufn_4 17 -> 16, mux2_1 11 -> 10, mux2_2 12 -> 11,
mux2_4 14 -> 13, mux2i_2 11 -> 10, mux2i_4 13 -> 12, mux2t_1 11 -> 9 (hd's), mux2t_2 11 -> 10;
and einvp_1 6 -> 5 and einvn_1 6 -> 5 (hd's), whose schematics now have their enables on the rail
side, as hd's (einvn_1 also needs the alignment's tie-break below; the other order was tried for
every einv and ebufn cell: einvp_2 and einvp_4 would draw a site
narrower with their enables next to Z, but there the inner node between A's device and the
enable, cut off from its rail, drifts below the threshold after an edge: at ss it still draws
0.64 % and 0.73 % of the edge's charge 2.4 ns on, past the Liberty bench's settling check, so they
keep the rail side). What it costs: the library's synthesis CPU went from 84 to about 200 s (8 parallel
builds; the tri-state and mux cells of 15 columns and more 9 to 24 s each, the small static cells
within 0.3 s of before).

**Which row's unshared gate first.** Where the N and P gate sequences align as well with either
row's unshared gate first (`merge` in `src/order/align.tcl`), the N row's comes first, unless only
the P row's has the gate net of the column before: then one gate island (one pad, one poly bar)
serves both, as in hd's einvn_1, whose P enable TE_B stands beside its TE_B inverter and is fed by
a poly bar from it (einvn_1 6 -> 5 sites; ebufn_1 and ebufn_2 took other layouts as wide).

**new_o21ai at hd's width: pin access on the low track.** Its placement is hd's (N row nm A2
VGND A1 nm B1 Y, P row VPWR A2 pm A1 Y B1 VPWR) and its narrowest pad plan, A2's pad on the left
end slot, A1's on its gate, B1's on the right end slot, is 1.84 um without wires. The output joins
its P contact (slot 2) to its N contact (slot 3, right under B1's pad), and nm its two N contacts
(slots 0 and 2) across VGND's. Measured on that plan, in li1 neither fits: nm over the VGND
contact (hd's way, in its 0.65 um N diffusion) would need the VGND licon 0.01 um below the
diffusion's licon.5a enclosure, the output down slot 2 stands 0.04 um from A1's pad's li1 (li.3:
0.17), and down slot 3 meets B1's pad. So nm takes met1 along the N row, vias on its own two contacts, and the
output met1 from a via on its P contact down slot 2 to the band row, across it over B1's pad and
down slot 3 to a via on its N contact (the two N-row via pads 0.14 apart: slot 3 moves 0.01 um, in
the plan's 0.06 um of slack). That shuts every access A1 and B1 had: the met1 pad of a via on A1's
pad would stand 0.005 um from the output's met1 down slot 2 (met1.2: 0.14), and li1 stubs to the
N and P rows of its column 0.04 um from the VGND and output straps (li.3: 0.17); B1's pad lies
under the output's met1. hd raises B1's
pad above the band instead (its row is 2.72 um high); here that needs B1's pfet at most 0.455 um
(tried, branch `raised-pad`: 0.015 um short even so).

What the engine does now (`free_stubs` in `src/route/access.tcl`, `plan_search` in
`src/synth.tcl`):

- *Access on the low track.* A pin with a pad may take its access on the low P track (row L,
  y 1.45, between the block router's tracks at 1.19 and 1.53): li1 from its pad up to L in its own
  column, or along the band to the next column and up, and there the via pad and 0.49 um stub of
  the access rule, east, west, north or south, held clear of other nets' met1 like any other (the
  pad covers met1 rows Q and R of its column: `pad_rows`). A P strap of another net beside it starts
  above the track as for a low-track wire (`pcon_y0_low_um`). Found only after routing, on nodes
  no net uses, and dearer (`LOW_ACCESS`, 40, a stub north or south 30 more as any) than an access
  east or west that passes the geometric check, cheaper than one that fails it. new_o21ai's A1
  takes it in slot 1 (no P contact there: the A2-A1 node pm has none), its stub west; B1 in slot 3,
  under VPWR's strap (which then starts at 1.785), its stub north.
- *Which routings.* Where the pad-plan search has not yet reached a plan as narrow as the
  narrowest of all, it routes that plan with nothing held in the second net order as well
  (new_o21ai's nm before its output: nm's via then stands on its own contact and the output's met1
  goes round by the band row), the low-track access allowed (`LOWACCESS`, kept with the routing
  for its repairs); the routing is kept only if it reaches the plan, which proves the cell and ends
  the search, and otherwise neither kept nor counted in the search's routings. A cell it does not
  prove synthesises as before.

What it gave: new_o21ai 5 -> 4 sites (1.84 um, hd's o21ai_1), Magic drc(full) 0 between taps,
KLayout 0 (`drc-taps-new_o21ai`), LVS match; OpenROAD's pin access (flow/scripts/pin_access.sh,
the macro renamed into the library's pattern, R0 and MX, three copies) reaches all its pins, A1
and B1 from the low track. Of the library and the test gates (built with `make -j2` and compared
with a build of main), every other cell came out byte for byte as before except ebufn_1: at 3.22
um as before, but proven by the plan search (TE_B reached from the low track), so the tiers are
skipped and it keeps another layout, 20 vias instead of 21, less li1 and met1 (its
characterisation report goes stale). Synthesis CPU of new_o21ai (`vetrama: cpu`, self-check
included, main and this branch built in turn, twelve runs each, the machine at a load of 10 to 13
on 8 cores): 2.13 to 3.89 s, median 2.33 -> 1.26 to 2.37 s, median 1.41 (with the cell proven,
the tiers, repair and pads phase are skipped: plans 0.33 s, repair 0.06 s; the self-check is
0.6 to 0.9 s of it). ebufn_1, four runs each: mean 2.7 -> 2.9 s (within the noise). Elsewhere the second order costs one or two routings that are not kept, on
a narrowest plan not yet reached when it comes (new_a21oi, new_nand2_2, einvp_1 two, buf_4 and
mux2_1 one; new_nand2, new_nor2, new_nand3, inv_1 none): a few ms each in the small cells.

Tried before and not kept (issue 14; the code is on branch `raised-pad`, not merged): a raised
pad, licon at y 1.285..1.455 (li.3 above the band channel's li1, its li1 0.08 beside the licon),
its poly from the band's pad height up, the psdm hint notched around it by licon.9's 0.11 and its
npc reaching the cell edge within npc.2, allowed on a slot whose P diffusion and that of the gates
beside it is at most 0.455 um wide (licon.9 + psdm.5a above the licon), its routing node row L.
With new_o21ai's B1 pfet at 0.45 (a change of the schematic) the plan with B1's pad raised was
1.84 um without wires, but no routing reached it: Y rising between B1's and A1's gates needed 0.015
um more even with A1's P gate 0.06 beside its N gate. Also tried on the whole library as a layout
variant: a gate column's P gate 0.06 beside its N gate, joined by their poly overlapping in the
band; no cell came out narrower and mux2i_2 a site wider (10 -> 11). In this session, before the
access after routing: the low-track access offered before routing among the held sets (options
ranked by cost, li1 stubs that would stand within li1 spacing of another net's strap at the
plan's columns dropped) routed new_o21ai no narrower than 2.30 um in the first eight sets, the
router's cheapest path for the output then being li1 down beside A1's pad or met1 along the N row
that nm's via needs.

**Split columns, poly straps at two heights, pads in diffusion breaks (issue 15).** hd's
einvp_2 (7 sites) stands its N enable and its P enable in one poly column cut in the band: the
N half (TE) joined to the TE inverter's gate and the other N enable by a poly strap just above the
N diffusion, the P half (TE_B) joined to the other P enable by a strap just below the P
diffusion, which is narrowed there, and TE_B's pad standing in the diffusion break beside it.
The engine draws the same:

- *Split columns* (`split_columns` in `src/order/align.tcl`): in each run of gate columns of one
  row alone, the N row's k-th and the P row's k-th share a column; where their nets differ it is
  split, its N half up to the low strap's top (template `strap_lo_y1_um`, 0.98) and its P half from
  the high strap's bottom (`strap_hi_y0_um`, 1.19; poly.2 between). A P gate is split only if its
  finger is at most 0.73 um (`strap_pdiff_y0_um`: the P diffusion under a high strap starts 0.075
  above it, 1.415 instead of 1.355).
- *Straps* (`split_islands` in `src/place/symbolic.tcl`, `strap_shapes` in
  `src/route/shapes.tcl`): an island now runs over the halves of its net too, N halves joined by
  a low strap (0.83..0.98, poly.4 above the N diffusion), P halves by a high one (1.19..1.34),
  whole gates beside them at the half's level, and never both levels in one island; a high strap
  joins a whole gate only if its P finger fits the notch. The two islands of a split column own
  its columns together (their straps at two heights); no pad stands on a split column.
- *Pads in a break* (plan option `{column b}`, pad variant `b`): a pad on the slot beside a
  diffusion break may stand in the break, half of `break_um` (0.26) off the slot, between the two
  strips' end contacts and above and below their diffusion; its li1 reaches back to its column's
  node in the band, and the contacts on both sides of the break keep their straps clear of it.
- *Which placements* (`cluster_candidates`, `plan_syms` in `src/synth.tcl`): the placements of
  the covers the search already draws, split; and covers cut at an inner net and joined again in
  every way there (`net_split_covers` in `src/order/euler.tcl`: parallel stacks sharing their inner
  node put their enables side by side, as hd has them), each row's with the other's, ranked by
  their columns and trails, then by columns, crossing nets, islands and islands of halves with no
  break or edge beside them; of the first 6 structures the 3 whose narrowest pad plan (60 plan
  widths each, `splitscan`, `splitsteps`) is narrowest join the pad-plan search, with a count of
  plan widths of their own. The tiers do not route them. All of it generates its covers with the
  generator's state put back, so a cell whose schematic gives no split column synthesises as
  before: every cell of the library and every test gate came out byte for byte as before.

What it gave: einvp_2 drawn with its two stacks sharing their inner nodes and its P enables at
0.73 um (hd's einvp_2 narrows them too) has a placement of 3.22 um without wires (7 sites, hd's
width) and routes to 8 sites (9 before; Magic drc(full) 0 between taps, LVS match); einvn_2 so
drawn, its enables moved to the rail side as well, also 8 (9 before). The same change made
ebufn_2 12 sites (10 before) and left einvp_4 and einvn_4 at 15 at three to four times the CPU;
ebufn_4 did not route. So only einvp_2 and einvn_2 took it then (`SHARED` in `cells/draw_cells.py`;
the drive-4 cells since, below: *Four stacks*).
hd's cells are 7 sites: the routing of these placements stopped a site above their 3.22 um
without wires (7 since: *einvp_2 and einvn_2 at hd's width*, below). What it costs the other cells: their layouts are byte for byte as before; the
split placements' covers and short plan searches add 0.1 to 0.7 s of CPU to a cell with an
inverter of a narrow P finger beside a tri-state or transmission-gate stage (ebufn_1 1.3 -> 1.7 s,
mux2t_1 3.6 -> 4.3 s, measured in one parallel run of the library each).

**Screening the plans as narrow (issue 15: the narrow plans that do not route).** mux2i_1's
eight kept plans (3.68 um without wires, 8 sites, hd's width) are all of its first placement
(columns, N/P: slot A0/-, gate S_B (N), slot A_SEL/A0, gate S, slot A1/A_SEL, gate S_B (P), slot
S_B/A1, slot -/S_B, gate S, slot VGND/VPWR, gate A_SEL, slot Y/Y) and differ only in where the two
S_B pads, the two S pads and A_SEL's pad stand; the search routed two of them (its count of 8
routings) and neither routed. None of the eight routes at all: with every net order, every access
set and both adjacency costs the negotiation runs into its limit (16 passes, or 5 with as many
nodes shared), S, A_SEL, S_B and A1 colliding: five pads leave the band seven free nodes for A0,
A_SEL, A1 and S_B to cross between the diffusions, while S joins its pads at columns 3 and 8 over
S_B's pad in met1. Given 60 passes, 27 of 384 attempts route, at 4.60 to 5.52 um before repair (10
to 12 sites: no better than the tiers' 4.60). The placement has 48 plans as narrow; ranked by
`plan_pad_cost` (pads that block least first), the eight kept are among the least routable. Of the
40 others, plans with S's second pad on the VGND/VPWR slot beside its gate (column 9) or A_SEL's
on the end slot route at once (no access held, the first net order; 10 to 35 ms a failing
attempt), and one of them, repaired in the variants, ends at 4.14 um (9 sites).

So where none of the kept plans routes (`plan_screen` in `src/synth.tcl`; `SCREEN`): the plans
as narrow as the narrowest are listed again (48 a placement, 400 plan widths, the split placements
left out), and those not yet routed are tried in turn, each with no access held and the first net
order, at both adjacency costs, until 96 attempts are spent or 3 routings found; those join the
routings as the plan search's do (`PLAN_TIE`), and the tiers are skipped: of mux2i_1, mux2i_2 and
mux2i_4 (the three cells whose kept plans route none) the tiers' routings lost to the screened
ones all the same (the same GDS with the tiers run and without). Only those three cells take it
(the screen runs for no other cell); every other cell and test gate came out byte for byte as
before. Widths in sites, before -> after: mux2i_1 10 -> 9 (hd 8; 57 attempts, 3 routings), mux2i_2
10 -> 9 (hd 11; 82 attempts), mux2i_4 12 -> 12 (another layout as wide: a screened routing wins on
wire; 96 attempts, 2 routings). CPU (`vetrama: cpu`, each cell built by the engine before and after
at the same time, three times, on a machine under heavy load): mux2i_1 10.4 -> 8.8 s, mux2i_2 12.7
-> 12.0 s, mux2i_4 21.6 -> 13.7 s (the screen costs 1.2 to 3.5 s, the tiers it skips 3 to 4 s and
their repairs more).

What keeps the others a site or more above hd's width (their layouts' chains of rule distances,
`critical`): every one is a sum of three to six wire pushes of 0.13 to 0.22 um over the
placement's 0.21 um pitch, none of which alone is a site (content: the right edge with its edge
distance, against the sites' width). mux2i_1 (9, content 4.10 um, 8 sites are 3.68): A0's and
A_SEL's N-row vias two columns apart (0.43), A_SEL's met1 up from its via beside S's band via
(0.355), S's met1 step from its band via up to row R in the next column (0.355), A1's met1 from its
N-row via up to the band in the next column and into its band via in the one after (0.355 twice),
A_SEL's and Y's P-row vias side by side (0.43). einvp_2 and einvn_2 (8 then, 7 since: *einvp_2
and einvn_2 at hd's width*, below; content 3.62 and 3.605
um, 7 sites are 3.22): every column at the placement's pitch but two: A's access on its end-slot
pad with its stub west (0.49 um) toward Z's access via on the band at column 9 (0.775 um over two
columns where the placement gives 0.42), and TE_B's band li1 beside the TE pad (+0.055). A's stub
cannot turn north or south: p1's P-row via at column 11 holds the R row above the pad and n1's
N-row met1 the row below it, both crossing Z's through-strap at column 9 in met1 (rows N and P),
which also shuts Z's own accesses there. Were it free to, the two band vias would still need 0.43
um where the placement gives 0.42: content 3.275 um with TE_B's push, 3.22 (7 sites) without it.
mux2_1 (10,
content 4.58, 9 sites hold 4.14): S's met1 step from its band via up to row R in the next column
(0.355), S's R-row wire beside S_B's P-row via (0.355), S_B's upright pad beside S's band li1
(0.34), A_SEL_B's li1 up to row P on its gate column beside X's strap (0.34): 0.55 um over the
pitch, 0.44 to save. mux2_4 (13, content 5.845, 12 sites hold 5.52): six such pushes, two of them met1 steps of one net
(S at columns 0-1, A_SEL_B at 8-9). ebufn_2 (10, content 4.54; 9 since, *Plans with room for wires*, below): TE's N-row via beside Z's access
stub (0.775 over three columns), Z's access beside A_B's via (0.43), three li1 pushes of 0.13.
mux2_2 (11, content 4.87, 10 sites are 4.60; hd 9): S's upright pad on the end slot beside S_B's
band li1 (0.40), A1_B's band li1 beside S's pad (0.42), S's and S_B's pads two columns apart
(0.50 where the placement gives 0.42). mux2t_2 (10) is at its bound: it needs another
placement.

Tried and not kept (issue 15, this session):

- *More of the search.* Every kept plan of mux2_1, ebufn_2 and einvp_2 routed with every access
  set, both adjacency costs and both net orders, and 40 plans each of mux2_1, ebufn_2, einvp_2,
  einvn_2, mux2_2 and mux2_4 with the cheapest set and with none, each routing repaired in the
  variants: none narrower than the cells' widths (the screen helps only where no plan routes).
  Repair with 6 rounds instead of 3, or 10 pads-phase plans and 10 variant repairs instead of 4
  (low-track costs 8, 4 and 2): no cell narrower.
- *Straps held before routing.* The access sets' straps reserved before routing as their stubs
  are (`plan_access`): einvp_2 3.68 um at best, mux2i_1 and mux2_1 no narrower, most plans no
  longer route.
- *Joined pieces in compaction.* The compactor keeps every pair of one net's li1 or met1 pieces
  at their spacing rule unless a third spans their whole facing height. Pieces one above the other
  that a third joins (a met1 step from a band via up to row Q or R in the next column), or whose
  facing side another piece of the net covers, need none; pieces facing each other over some height
  that a third joins need it only where the notch between them is not filled (a fill over the
  facing height, never nearer another net's shape than that net's own distance from the two
  pieces). Magic drc(full) 0 and LVS match on all 31 cells and test gates. In the whole search:
  mux2t_4 12 -> 11 sites, no cell wider, but 14 other cells came out in other layouts as wide (the
  repair's chains and the compaction's columns move), and no target cell narrower. Only in the
  pads phase and the variants, each layout redrawn without it where as narrow: mux2t_4 11, and 7
  cells (ebufn_2, ebufn_4, einvn_2, einvp_2, mux2_1, mux2t_1, mux2t_2) in other layouts as wide (a
  repair in the joined compaction reroutes along another chain). Only on each repaired routing's
  layout, or only on the chosen one: mux2t_4 stays 12 (its 11 needs the repair's chains in the
  joined compaction). Not kept: the one site, on a cell already at hd's mux2_4 width (12), does
  not pay for the other cells' new layouts; the same-net steps it would spare are in mux2i_1's,
  mux2_1's and mux2_4's chains above, none of them a site alone. Letting any two pieces of one net
  that face each other over at least their width stand nearer (the gap filled, no third piece
  needed: S_B's two low-track pieces in mux2_1), in the whole search: content mux2_1 4.58 -> 4.51
  um, mux2_4 5.845 -> 5.76, mux2i_1 4.10 -> 4.00, no target cell a site narrower.
- *A stub beside a via pad's row.* A stub north from the band ends 0.235 um below a P-row via pad
  (and one south from row P as far above a band via pad), yet the row the pad overhangs (R, Q) is
  held for the pad's net and shuts it (einvp_2's A: its stub could then turn north). Letting such a
  stub use a row held only as a pad's: no cell changed at all; in einvp_2 the accesses are chosen
  pin by pin, A's west stub first, and with A's access on its pad the two band vias would still
  stand 0.01 um too near at the placement's pitch.

**Plans with room for wires (issue 15).** A plan's width is whole sites, so the plan search
takes every plan of a cell's narrowest width as equally good and keeps the eight whose pads block
least (`plan_pad_cost`); yet their content, the right edge before rounding (`plan_width` returns it
now as a third element), differs, and what it leaves below the sites' width is all the room the
wires have. ebufn_2's kept plans (4.14 um, 9 sites) are 4.015 to 4.135 um of content without
wires; the search meets four more as narrow at 3.995 that it never keeps (pads at columns 0 5 8
10 13 16, 1 4 8 10 13 16, 0 4 .., 0 6 ..: A_B's pad on the slot beside its gate). What the engine
does now (`best_plans` in `src/place/pads.tcl`, `slack_plans` and `synthesise` in
`src/synth.tcl`): `best_plans` also returns up to `SLACK` (2) complete plans it met that are as
narrow as the narrowest kept but not kept, the least content first (of those as narrow, the pads
that block least first); after the layout variants, the pads phase (`pads_best`) routes those of
all placements, again least content first, as it routes its own (every pin with a pad reached on
it, both adjacency costs, low-track costs 8 and 4, each routing repaired in the variants), kept
only if a whole site narrower, and not run where the width is already the narrowest plan's. The
kept plans and everything before are unchanged. What it gave: ebufn_2 10 -> 9 sites (4.14 um,
hd's 9; plan 1 4 8 10 13 16 routed at 4.60 with its pins on their pads, the variants' repair 4.105
um of content), Magic drc(full) 0 between taps, LVS match; every other cell and test gate byte for
byte as before (`make -j3` of the 25 cells and 6 gates against a build of 393d20a: GDS md5 and LEF
sizes). What it costs (the phase alone, timed in the engine run under tclsh): 0 where the search
met no plan as narrow beyond those it kept (einvp_2, einvn_2) or the width is already the
narrowest plan's (mux2i_2, mux2t_2, ebufn_1, ebufn_4), else 0.4 to 2.1 s (mux2_1 0.4, mux2i_4 0.5, mux2_2 1.2,
einvn_4 1.2, mux2_4 1.5, einvp_4 1.7, ebufn_2 2.1, mux2t_4 2.1 s). `vetrama: cpu` (self-check
included, 393d20a and this branch built side by side, two runs each, three builds at a time on a
loaded machine): ebufn_2 9.6, 8.3 -> 8.1, 9.7 s; mux2_1 7.4, 6.3 -> 11.0, 6.9; mux2_2 10.4, 10.1
-> 11.7, 15.0; einvp_2 7.3, 9.1 -> 10.3, 8.8 (the noise is as large as the phase).

Tried and not kept (this session, mux2_1 and ebufn_2; numbers from the engine run under tclsh,
the same search as `bin/vetrama`'s):

- *Plans ranked by content first* (of plans as wide, least content before pad cost, in the plan
  search itself): ebufn_2 9 sites, but mux2_1 10 -> 11 (5.06 um: its kept plans became the
  high-slack ones, which route badly, below). Content as the tie-break after pad cost: no change.
- *More slack plans*: `SLACK` 4 and 8 (the pads phase routes at most 4 plans): mux2_1 4.58 um of
  content, 10 sites, as with 2. Slack plans routed as the plan search routes (held access sets 0,
  1, 2 and none, both orders, the cheapest repaired in the variants) instead of as the pads phase:
  ebufn_2 stays at 10 (the same plan routes at 4.60, but only the pads phase's routing of it with
  its pins on their pads repairs to 4.14).
- *mux2_1's high-slack plans* (content 3.835, 3.85, 3.885 without wires: A0's and A1's pads on
  their own gates, A_SEL_B's on the end slot), each routed with both adjacency costs and the access
  sets padsS, padsN, 0, 1, 2 and none, each repaired in the variants: 4.755 um of content at best
  (11 sites): a pad on its own gate's column puts its band li1 beside the input inverter's output
  strap (A1 beside A1_B, 0.42 where the pitch is 0.21), more than the slack gained.
- *mux2_1 with S's pad on its own gate* (column 1, so that S_B's contacts at column 0 could join
  across the band there): 15 such plans as narrow, the three least content (3.99 to 4.04 um) routed
  as above: 4.675 um of content at best, 11 sites.
- *Repair choosing by content*: each round, the chain's nets rerouted all at once and one at a
  time, the result with the least content before rounding kept (variants kept on any gain, not
  only a site), six rounds, on each routing the variants phase repairs: mux2_1 4.655 to 4.985 um
  at best, none below the 4.58 the present repair reaches; more rounds of the present repair (8):
  4.58 in round 3, then 4.945 and 4.60 (it wanders: its penalties stay).
- *Repair penalty* 4, 16, 32 (8 now): mux2_1 11 sites (5.06) with each; ebufn_2 10 (content 4.52 to
  4.58). The variants' search with 60 compactions and 8 rounds (24 and 4 now): no change.

Why mux2_1 stays at 10 (content 4.58, 9 sites hold 4.14, its placement's plans 3.835 to 4.14 without
wires): its chain's four pushes are one knot around S. S's pad is on the end slot (column 0), beside
S_B's contacts, which join N to P around it in li1 and leave in met1 by a via on row P at column 0;
that via's pad covers row R there, and A0's access via on its pad at column 2 covers row Q there, so
S must step from Q to R at column 1 (0.355 where the pitch is 0.21) to cross column 2 on row R. Row
R's wire then stands 0.095 below any P-row via pad of another column (met1.2: 0.14), so it must turn
down before S_B's P-row via at column 5 (0.355), and S reaches its second pad (column 7) by a band
via at column 6 whose li1 stands beside S_B's upright pad at column 5 (0.34). S_B cannot take the low
track instead (A0_B's N-to-P li1 holds it at column 4). The fourth push (A_SEL_B's li1 from row P
down its gate column 13 beside X's strap, 0.34) would need A_SEL_B's via on its pad and X's access
stub west, which then meets A1's access stub south at column 12. Removing one push leaves 4.435 um
or more: all four must go together.

**einvp_2 and einvn_2 at hd's width: Z's access on the low track, a pad beside its gate column
(issue 15).** Both cells 8 -> 7 sites (3.68 -> 3.22 um, hd's width; Magic
drc(full) 0 between taps, KLayout 0 on the cell, LVS match; OpenROAD's pin access,
`flow/scripts/pin_access.sh`, R0 and MX, three copies: 0 of 54 pins unreachable on einvp_2,
einvn_2 and einvn_4, 0 of 462 on the library's 25 cells). Two changes, each needed (the chain above: the band vias 0.355 um and TE_B's push
0.055 um over the placement's 3.21 um):

- *An access on the low track under the pin's own li1* (`own_low_ok`, `check_access` in
  `src/route/access.tcl`, `LOW_OWN` 60 in `src/route/grid.tcl`). Where a pin's li1 runs up its
  column through the low track (Z's through-strap at column 9, which holds row L's node:
  `commit_path`), the via may stand there (between the wire-only rows Q and R, the via pad covering
  both, as the low-track access of issue 14), its stub east, west, north or south, in the pad-plan
  search (the unrouted columns known). It costs more than any access that passes the check on the
  unrouted columns (0 to 53, north and south included), less than one that fails it (100 more). Z's
  band via had only that choice: rows N and P at column 9 carry n1's and p1's met1 across Z, and on
  the band its via pad stood 0.01 um too near A's pad access two columns on, or A's west stub 0.355
  um too near it. On row L the via pad is 0.19 um above the band's via pads: A keeps its west stub
  and columns 9 to 11 stand at the placement's pitch (content 3.62 -> 3.42 um, and 3.265 with
  TE_B's band li1 jogged 0.075 beside column 0: still 8 sites).
- *A pad upright beside its gate column* (pad variants `u+`, `u-`: `pad_gate_shift_um`, 0.055 um,
  in `tech/template.tcl`; `gate_shapes_of`, `drawn_access` in `src/route/`). TE's pad on its gate
  (column 1) stood 0.21 um from TE_B's N-to-P li1 through the band at column 0 (the cell's edge
  column): li1 spacing needs 0.34, 0.265 with TE_B's li1 jogged (band_jog 0.075). Shifted
  `pad_gate_shift_um` right (poly pad, licon and upright li1; its poly pad still over the gate's
  poly on both sides) with its band node's li1 (`boff` of the column), the two stand at the
  contact-to-gate pitch: 0.055 = li.3 + li.1 - band_jog - 0.21, the least shift that does it. A pin
  access on the band at that column moves with the pad (`drawn_access`: the access carries the
  offset; its phantom via and stub, the LEF pin's li1 square, `verify_access`), so TE's via pad then
  stands at met1 spacing from TE_B's band via at column 3: columns 1 and 3 0.485 um apart where
  the placement gives 0.475, which the placement's 0.01 um of slack takes (content 3.220 um exactly,
  7 sites). The variant is tried aside (`shift_aside` in `src/synth.tcl`): in the pads phase and the
  variants phase, each routing and repair round whose other variants gain no site is refined again
  with the shifted pads too (only where it is no wider than the width that phase is to beat, and a
  site less would beat the narrowest such layout yet); nothing of the search reads that, and the
  narrowest such layout is kept at the end (`shifted_best`) only if a whole site narrower than what
  the search found. Tried first inside the phases (the shifted pads among the variants of every
  repair there): mux2t_1 and einvp_4 came out in other layouts as wide; as a last phase of its own
  (pads and variants phases again with the shift): the same cells as now, but synthesis CPU einvp_4
  13.1 -> 24.2 s, mux2_2 13.3 -> 22.6 s, ebufn_2 10.7 -> 14.7 s (paired runs); aside without the
  width bound: einvp_4 19.5 -> 21.7, mux2_2 14.6 -> 16.5, ebufn_2 8.7 -> 11.5, mux2i_1 5.1 -> 6.7 s.

What else changed: einvn_4's Z takes the low-track access too (`{13 L -1}` instead of `{13 N 1}`,
whose stub failed the check on the unrouted columns): the same width (5.52), columns moved 0.005
um; every other cell and test gate byte for byte as before (`make -j3` of the 25 cells and 6 gates
against a build of the baseline, 393d20a). Synthesis CPU (`vetrama: cpu`, self-check included,
the baseline and this branch built side by side, one core each, the machine loaded by other work):
einvp_2 11.3, 8.6 -> 10.3, 9.8 s; einvn_2 7.5, 8.2 -> 10.4, 8.7 s; einvn_4 12.8, 13.9 -> 15.0,
15.0 s; einvp_4 19.5 -> 17.6 s; mux2_2 16.8 -> 18.7 s; ebufn_2 11.3 -> 12.1 s; mux2i_1 7.0 -> 4.9 s
(a run varies by a quarter either way here: within the noise but for about a second more on the
cells with a pads phase).

What still stands between the drive-2 tri-states and less: einvp_2's layout is at its placement's
width without wires (content 3.220 um, its chain the placement's own but for TE's via pad beside
TE_B's band via, +0.01 um, in the placement's slack); a narrower cell needs another placement.

**Four stacks: like gates joined at the shared node (issue 15, drive 4).** Why einvp_4 drawn
SHARED stayed at 15 sites: the search never drew hd's arrangement. Its four stacks' shared node
n1 has eight fingers on it, so a trail passes it four times and `net_split_covers` cut each cover
into five pieces there; `rejoins` joins pieces two at a time and only up to four pieces, so for
five it returned them unjoined (five trails, four breaks), and the narrowest split placement it
had, one trail with three enables in a run and the fourth beside the inverter (N row TE_B TE VGND
TE n1 TE VGND TE n1 A Z A n1 A Z A n1 TE VGND), was 5.52 um without wires with five islands
(the pad plans of the first twelve split structures: all 5.52). hd's grouping drawn by hand (N
row TE_B TE VGND TE n1 TE VGND TE n1 TE VGND | n1 A Z A n1 A Z A n1, the P row alike with TE_B
and p1) is 5.06 um without wires, hd's 11 sites: three islands (TE: the inverter's gate and the
four N halves on a low strap; TE_B: the four P halves on a high strap, its pad in the break; A)
instead of five. Routed by hand (plan search, repair, pads phase) it came to 5.52, 12 sites.
What the engine does now (`alike_joins`, `orientations` in `src/order/euler.tcl`): after its
covers, `net_split_covers` adds up to `ALIKE` (8) more: the same random covers cut at each inner
net, their pieces grouped by the gate net beside their end at that net and each group joined
into one trail (a piece ending there, every piece with both ends there, a piece starting there),
in every order and either way round. Parallel stacks sharing a node then put their like gates in
one run, however many stacks: einvp_4's placement above comes first of its split placements
(ranked by columns, crossing nets and islands, as before). Three other changes came with it:

- *einvn_4's TE inverter P at 0.73* (`inv_p` in `cells/draw_cells.py`, a schematic choice):
  its input TE_B is the P enables' gate, and a high strap joins a whole gate only if its P finger
  fits the notch (0.73), so with 0.79 its gate was an island of its own: narrowest plan 5.52,
  routed 5.98 (13 sites); at 0.73 it joins the P halves' island, 5.06 and 5.52 (12 sites).
  ebufn_4's TE inverter at 0.73 was tried too: 5.98 without wires against 6.44, but 14 sites all
  the same, so it keeps 0.79.
- *A pad in a break beside its own net's wire* (`break_pad_fills` in `src/route/shapes.tcl`):
  einvn_4's first build was refused by the self-check (li.3 at x 3.11..3.19, y 1.115..1.365):
  TE's pad stood in the break (its li1 0.865..1.195), joined to its column by the band's li1
  (0.945..1.115), and TE's own li1 ran from that band node up the column to the low track: a notch
  0.09 wide between the wire and the pad. Where a pad stands in a break and its net's li1 leaves
  the band in the pad's column, the join is drawn at the pad's full height (compacted as any
  shape). No cell of the library had that case before (all byte for byte as before).
- *Tier placements ruled out by their pads* (`tier_may_win` in `src/synth.tcl`, `plan_within` in
  `src/place/pads.tcl`): the tiers route the placements without split columns, which for these
  cells (every n1 and p1 contact to join) route nowhere: 96 routings at 0.2 s each, 0 routed. A
  tier placement none of whose pad plans is as narrow as a routing already found (depth-first
  over its pad plans, at most `TIER_PLAN` 60 plan widths, ended by the first plan within that
  width) is not routed: no routing of it is narrower than its placement, contacts and pads alone.
  einvn_4: all 24 (twice 12) ruled out, tiers 17 -> 0.9 s; einvp_4 12 of 24, 22 -> 10 s;
  ebufn_4 none (its tier placements have plans within its plan routing's 6.90 um: 96 routings,
  0 routed, 19 s). Every other cell routed exactly what it routed before (the rule never fired
  there: no other log has the line's "not routed").

What it gave (widths in sites, baseline -> now; without wires in um): einvp_4 15 -> 12 (5.06,
hd 11), einvn_4 15 -> 12 (5.06 placement, chosen layout's bound 5.52; hd 11), ebufn_4 16 -> 14
(6.44; hd 13; SHARED with its enables on the rail side, as hd's: with them next to Z its split
placements routed nowhere, "A_B collides with Z"). Magic drc(full) 0 between taps, LVS match;
every other cell and test gate byte for byte as before (`make -j3` of the 25 cells and 6 gates
against a build of the baseline, a64d58e). Electrically (full characterisation of the three,
reports regenerated and compared, not committed): the drive ladder passes (pull-down 4.00x drive
1, pull-up 3.83x, worst of the library 4.2 % off); hd-relative pull-up 1.02; FO4 delay (pex, the
summary's figure) einvp_4 134.7 -> 122.0 ps, einvn_4 138.2 -> 131.2, ebufn_4 172.1 -> 127.3;
energy per transition 77.5 -> 64.2, 81.1 -> 64.9, 54.1 -> 37.5 fJ; sigma(VM) 12.7 -> 13.3,
12.8 -> 13.1, 27.1 -> 27.2 mV; worst noise margin (mismatch) 623 -> 622, 623 -> 618, 750 ->
745 mV; enable/disable (pex, ps, tpZH/tpZL/tpHZ/tpLZ) einvp_4 128.0/38.7/313.4/297.8 ->
116.7/36.3/282.8/253.7, einvn_4 82.5/112.3/328.2/271.5 -> 81.4/103.5/260.2/241.7, ebufn_4
32.3/84.0/147.7/164.9 -> 59.1/86.4/218.7/192.8 (ebufn_4's enable now on the rail side: its TE
edges charge the shared inner node through the enable devices; tpHZ +71 ps). Synthesis CPU
(`vetrama: cpu`, self-check included, this branch and the baseline built side by side, two at a
time, the machine at a load of 7 to 14 from other work; two runs each): einvp_4 24.2, 25.0 ->
23.5, 32.6 s; einvn_4 22.3, 29.2 -> 19.6, 27.4 s; ebufn_4 28.1, 26.6 -> 34.4, 37.6 s. Where it
goes now (einvp_4, one run alone): order+place 0.9 s, plans 1.8, tiers 10 (22 without the rule
above), repair_best 0.6, pads phase 13.4 (its 16 routings of the four narrowest plans, 5.06,
each repaired in the variants: one of them gives 5.52), variants 2.9. einvn_4 reaches 5.52 in
its first repair; its pads phase (17.5 s) then finds nothing narrower. Unchanged cells, the same
pairing (noise): einvp_2 13.6 -> 15.0, ebufn_2 13.7 -> 19.7, mux2_2 25.9 -> 22.1, mux2t_1 6.8 ->
10.0 s; in the library builds their stage lines moved both ways (ebufn_2 18.1 -> 12.2, mux2t_1
7.8 -> 6.4 s), the extra covers cost no measurable stage time.

What blocks 11 sites (einvp_4's chosen layout, the compactor's chain of rule distances, right to
left): in the data run (n1 A Z A n1 A Z A n1, P alike with p1) Z's two N and two P contacts and
n1's and p1's three each must all be joined, and n1 and p1 also to the enable run's; with one li1
track in the band, Z and n1 take met1 along row N and Z and p1 along row P, side by side: Z's met1
at column 13 stands met1.2 (0.14) from n1's at column 12 (their centres 0.355 um apart, two
contact-to-gate steps elsewhere take 0.21), and on row P Z's at column 17 from p1's at 15; the
rest of the chain is the placement's own (contacts to gates, A's pad beside TE_B's pad in the
break at poly.2: columns 10 and 11 0.68 um apart). hd's 0.65 um N diffusion and 2.72 um row carry
those joins in two li1 tracks inside the diffusion rows.

Also found (not an engine fault): Magic 8.3.629 crashed (SIGSEGV, exit 139) in the self-check's
`drc catchup` on einvn_4 under `make`, in DRCContinuous reading a cell of its queue of cells to
check that had been freed (the core's queue head: a CellDef with garbage name and flags); four
runs of four under make, none run by hand, and reproduced by hand with make's environment
variables set (MAKEFLAGS, MAKELEVEL, MFLAGS): it depends on the heap's layout, so any cell may
meet it in some environment. The self-check now catches the background DRC up (in drc(full), set
first) before it forgets a cell (`forget` in `src/selfcheck/selfcheck.tcl`), so the queue holds
no cell that goes away; einvn_4 then builds under make (the library and gates built again, all
clean, the same bytes). What it costs: the check stage's CPU over the 31 cells and gates, 765 ->
862 ms on average (1102 ms with the catch-up in the default drc(fast), which loaded a second
style; the check sets drc(full) first now); whole runs of small cells, paired and three each:
buf_1 1.81 -> 1.95 s, inv_1 1.73 -> 1.71, inv_2 1.71 -> 1.82, conb_1 1.78 -> 1.68 (noise of
the same size).

Tried and not kept: ebufn_4 SHARED with its enables next to Z (no routing at all: the plan
search's 2 plans routed nothing, nor did the tiers, and the widened search (24 placements, 6
orders, then without the access reservation) spent over two minutes before it gave up: "net A_B
cannot be routed (no free path; it collides with Z)"); ebufn_4's TE inverter at 0.73 (above).
hd's ebufn_4 arrangement (its A and TE_B inverters at the left end, A then TE_B as its pins
stand: N row A_B A VGND TE_B TE | n1 TE VGND TE n1 TE VGND TE n1 A_B Z A_B n1 A_B Z A_B n1, P
alike), drawn by hand, and two variants (the inverters TE_B then A; the enables and the data
devices in trails of their own) are 5.98 um without wires, hd's 13 sites, against 6.44 for the
placement the engine chose, but none routed: the plan search's two plans it tried, 8 routings,
0 routed. The engine does not draw them (alike_joins keeps the inverters at the ends of the
enable run, where the random cover put them), so nothing of it is kept. mux2t_2 (its stacks cannot share
their inner nodes: each has its own data input) with its P enables at 0.73, so that its S and
S_B enables may share split columns (its drive is its output inverter's): narrowest plan 4.60
um and 10 sites, as before (tclsh run of the engine on the edited netlist; not kept). Not tried
for lack of time: mux2_2 (11 sites, its narrowest plan 4.60 um, 10: its routings stop a site
above it after repair; its chosen layout's right edge is at 4.87 um, 0.27 over 4.60, and the
chain that sets it runs through the band: S's pad (column 5) at li.3 from A1_B's band node (4),
S_B's pad (7) at li.3 from S's, S's second pad (8) at poly.2 from S_B's, A0's pad (12) beside
A_SEL_B's gate (13): the transmission gates' select pads in one li1 row).

**mux2_4 at 12 sites: what blocks it, measured (issue 15; nothing kept).** mux2_4 is 13 sites
(5.98 um), its placement 12 without wires (5.52), content 5.845. Its chosen layout's chain (columns
0 to 20, the pushes over the placement's 0.21 um pitch): S's band via at column 0 and its met1
step up to row Q and over to column 1 (0.355; S_B's P-row via pad at column 0 against S's row-R
wire at column 1 sets the same 0.355, so the step's same-net distance alone is not what holds
it), S's row-R wire beside S_B's P-row via at column 5 (0.355), S_B's N-row li1 at gate column 5
beside A_SEL_B's N strap (0.34), A_SEL_B's band li1 beside S's pad at column 7 (0.34), A_SEL_B's
P-row via at column 8 and its step to row R (0.355, same net), S_B's pad at column 9 beside A1_B's
band li1 (0.34); the rest is the placement's (two pads at poly.2, 0.36). The transmission gates'
three select pads (S_B, S, S_B at columns 5, 7, 9) stand between the inverter outputs' N-to-P li1
straps through the band (A0_B 4, A_SEL_B 6 and 8, A1_B 10): each pad beside such a strap costs
0.13 (0.055 jogged), the same knot as mux2_1's (above). What the newer mechanisms give here,
each measured on the engine in tclsh (the same search as `bin/vetrama`, harness outside the tree):

- *Low-track access everywhere* (`LOWACCESS` forced on in every routing, repair and phase): A0 and
  A1 take it in some routings (`A0 {2 L 1}`, `A1 {12 L 1}`, S's access on its second pad), the best
  of them 5.96 um of content before repair; the chosen layout is the same (5.845, 13 sites).
- *Wider phases*: `VARIANTS` 40 and 10 pads-phase plans, with and without the forced low-track
  access: 5.845, 13 sites. Adjacency costs `ADJS` {6 40}, {16 40}, {40 80} instead of {6 16}:
  content 5.845, 5.95, 5.86 (13 sites).
- *An optimistic bound over every routing the search evaluates* (plan search, slack plans, pads
  phase, tiers and every repair round: the 18 evaluations under 6.0 um): each compacted with every pair of
  one net's met1 pieces free of spacing (unsound: a superset of the joined-pieces relaxation tried
  before, above), refined in every variant including the shifted upright pads and kept on any gain
  (not only a whole site): 5.71 um of content at best; with one net's li1 pieces freed too, 5.64.
  Both above 5.52: no change to compaction, same-net distances or layout variants can give mux2_4
  12 sites on the routings the search finds; its best such layout is held by band li1 (A_SEL_B's
  and A1_B's straps beside the S and S_B pads at 0.34, 0.265 jogged) and S_B's pads two columns
  from S's (0.48). The same bound for mux2_1 (81 evaluations under 6.0 um; it is 10 sites, 4.60): 4.51 um with met1
  freed, 4.495 with li1 too, against 4.14 for 9 sites.

So 12 sites needs routings the search does not make: the inverter outputs joined N to P away from
the band columns beside the select pads (in met1, or through the low track), which shuts rows the
S and S_B wires use now, or another placement in which no select pad stands beside a through-band strap. Neither
tried (time).

**mux2t_2 and the 9-site mux (not kept, this session).** mux2t_2 is 10 sites at its bound (4.60
um); hd's mux2_2 is 9 (4.14); mux2t_1 reaches 9 with content 4.045 um without wires and routes
to exactly 4.14 (its wires take the 0.095 left). What was measured, the engine run under tclsh
(`flow/scripts/plan_scan.tcl CELL WIDTH_UM ?SPICE?`: 60 random covers a row and the net-split
covers, every N cover with every P cover, with and without split columns, each structure's pad
plans without wires; about 9 min of CPU for mux2t_2):

- *Every structure the generators give.* mux2t_2: 238 structures of at most 19 columns, none with
  a pad plan within 4.14 um (proven by `plan_within`); the least content 4.175 um (N row VGND [A0]
  n0 [S_B] A_SEL_B [S] n1 [A1] VGND [A_SEL_B] X [A_SEL_B] VGND [S] S_B, P row VPWR [A0] p0 [S]
  A_SEL_B [S_B] p1 [A1] VPWR, then alike: the enables in three columns, S's shared, each S_B over
  the other row's bare diffusion; the output inverter's fingers sharing X between the mux stage
  and the S inverter; pads A0 on the end slot, S_B, S, S_B, A1 on their gates, A_SEL_B on the X slot, S on
  its gate). The engine's chosen placement (the output inverter at the left end) is 4.28 at best.
  The same with mux2t_1's data and enable sizes (0.5/0.5, enables 0.42/0.55), and with the
  enables on the rail side (hd's topology, P enables 0.73): no structure within 4.14 either (604
  and 574 structures, the least content 4.170 and 4.230 um, the same kinds of row as above); of
  the latter, the engine's split placements (S_B/S crossing in split columns at the stage's ends,
  hd's arrangement) are 5.06 at best (11 sites).
- *What sets 4.175.* 16 column steps of 0.21 and the two edges (3.88), plus pads: S's and S_B's
  pads on their gates beside A_SEL_B's contacts 0.29 instead of 0.21 (twice), S's pad beside
  VGND's contact 0.265, S_B's and A1's pads on their gates either side of the uncontacted n1/p1
  slot 0.50 (two li1 pads 0.33 wide at li.3) where 0.42 would do: 0.295 over. With the pads of
  S_B, S and S_B upright (variant `u`: li1 0.17 wide) the plan is 4.115 um, 9 sites; three such
  plans (S on its gate or the end slot, A1 and S upright too) held fixed and routed (the pads set
  upright in the grid, access sets 0, 1, 2, none, padsS and padsN, both net orders, both adjacency
  costs, each routing repaired in the variants): 72 attempts, 33 routed, 2 of them repaired to 4.60
  um, 23 to 5.06, 8 to 5.52 (A1's access failing on the compacted cell 28 times); 0.025 um of room
  is not enough for the wires. So offering upright pads to the plan search was not built: it would
  not make mux2t_2 narrower.
- *The enables crossing in two split columns* (N S_B | P S, then N S | P S_B beside A_SEL_B's
  contact, P enables at 0.55): no pad plan at all (four halves, each an island of its own, and
  three slots beside them; no pad stands on a split column). With a pad on A_SEL_B's slot joining
  S's P half (high strap) and N half (low strap), drawn for the measurement only: 4.895 um at
  best (11 sites): the pad's poly (y 0.865..1.195) faces the other net's halves, which reach 0.98
  from below and start at 1.19 above, so each split column stands 0.42 from the pad's slot.
- *The data crossing* (N A0 ... A1, P A1 ... A0, data P at 0.55 so they split, the enables
  shared): 5.52 um (four data halves, four pads on slots, two of them the rail slots).

What blocks 9 sites: with one gate-contact row, eight gate columns and seven pads need 4.175 um
without wires at best, 0.035 over 9 sites, and about 0.13 over once mux2t_1's share of wires
(0.095) is added; every arrangement with fewer columns (split columns, crossing data) costs
0.21 to 0.27 more per half-pad than the column it saves (hd's row is 2.72 um high, 0.34 more).

## The tiers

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
site wider before repair can end narrower after it (einvn_4 16 -> 15); none more than a site
wider ever did over the library (all 31 cells and test gates logged), so those are skipped. The
plan search's routings have a quota of one extra repair of their own, so that they never take a
place of the tiers' routings; where a plan routing is the best, one more tier routing as wide
without wires as it is repaired (`REPAIR_EVEN`, above). A last line gives the width of the chosen placement without its
wires (`bound`), which `reports/area.md` lists beside the routed width.
The tiers are skipped where the plan search proves its routing or screened plans routed (above,
*Screening the plans as narrow*). When none routes the search widens (24 placements, six orders; the access found after routing
first, then the one reserved before), and last gives up the pin-access reservation; one line per search step says what it tried and how long it took.
A pin is reachable by the block router on an li1 node with room for a via and its met1 stub (east
or west first, then north or south), or else on its own in-cell met1 (`src/route/access.tcl`). The negotiated-congestion router gives up
an attempt after 16 passes, or when the number of shared nodes has stayed the same for 5 passes.
Every coordinate comes from `tech/template.tcl`; `docs/template.md` lists them with their rules.

Known limits (see `reports/area.md`): the single gate-contact row makes multi-stage cells with
split N/P gate nets (tri-states, transmission gates) wider than hd: an N gate and a P gate of
different nets share a column only where each half reaches a gate of its net beside it by a
poly strap (split columns, above), never with a pad of its own (two pads and their poly bars do
not fit the 0.6 um between the diffusions). The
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
`src/verify/lvs_reason.py`, or `ports in another order: P is port i in the layout, j in the
schematic; ..`, `src/verify/port_order.py`). Earlier outputs stay as they were. No flag turns it off; the
KLayout deck stays in `make test` (`drc-taps-CELL`). `synth-selfcheck-drc` and
`synth-selfcheck-lvs` prove it can fail: a met1 square 0.06 um above the VGND rail (refused
naming met1.2 over the square) and mux2_1 with A0 and A1 swapped (refused naming both pins),
and an engine that leaves the ports in the order drawn (`synth-selfcheck-ports`, refused naming
the ports that moved),
each drawn by a copy of the engine patched with a deliberate test bug
(tests/cases/damage/*.patch); the engine itself has no switch that damages a drawing.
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
still meet it (1.2 to 1.7 s). (The "first check" cost was Magic compiling drc(full) a second time
when the check switched the CIF output style; the check now compiles it once, see *Synthesis CPU
time* below.)

## Synthesis CPU time

Every output stayed what it was: the GDS of the 25 cells and 6 test gates byte for byte (md5) and
their LEF too; the .mag views differ only in their `checkpaint` rectangles (below). What was cut:

- *Magic's DRC styles* (`bin/vetrama`, `src/selfcheck/selfcheck.tcl`). Magic compiles the current
  DRC style when it loads the tech file and again whenever the CIF output style changes (DRC rules
  read CIF layers). With the kit's tech file every run compiled drc(fast), which nothing here uses,
  at start, then drc(full) for the self-check, then drc(full) again when its first check switched
  to the DRC's CIF style `drc` (the "first check of any layout" above). bin/vetrama now starts
  Magic from the kit's .magicrc with a copy of the kit's tech file whose DRC style line lists an
  empty style first, `drc(none)`; the self-check switches the CIF style under it and then compiles
  drc(full) once. The rules are the same (Magic's `drc printrules` of drc(full), 26 MB, identical
  either way), `synth-selfcheck-drc` and `-lvs` refuse their cells with the same lines, and where
  the kit's files lack the lines rewritten the kit's own .magicrc is used (checked: same GDS). The
  .mag view's `checkpaint` rectangles (the area Magic has yet to check, the drawing grown by the
  current style's halo) are now drc(none)'s, tighter; nothing here reads them. Measured on the
  loaded machine, Magic's tech load 0.41 -> 0.17 s and the self-check's style compiles 0.79 ->
  0.44 s: about 0.6 s of CPU a cell.
- *The router* (`shortest` in `src/route/maze.tcl`): the step cost worked out inline (step_cost's
  sums in the same order), a set of finished nodes instead of a distance per reached node (every
  step costs at least 1: none is reached shorter later); the static part of the step costs kept
  across negotiations of the same straps, pads, accesses and costs (`static_for`: the tiers route
  one placement with four net orders, the repair reroutes it). Over mux2i_1's first 15 negotiations,
  38 % fewer instructions (valgrind).
- *Shapes and compaction* (`src/route/shapes.tcl`, `src/place/compact.tcl`, `variants.tcl`, `pads.tcl`,
  `access.tcl`): template values, row heights, diffusion bands, edge distances, pin access shapes
  and nodes worked out once; a placement's diffusion shapes, and the wire, gate and low-track
  shapes of the last four grids, kept (`memo`: the layout variants redraw one routing many times,
  changing one pad or band node at a time); `low_pairs` reads the shapes' fields from lists made
  once per base (`lp_prep`, patched for the changed shapes) and the rule distance per class pair;
  the bridging pieces of a net found once per pair of columns; after a change only the pieces of a
  net and class the changed shape has are paired again (nothing else about a pair of unchanged
  shapes can change); no `max()` (a Tcl command call) in the inner loops. The layout variants of
  mux2_2's first 6 routings: 55 % fewer instructions (ebufn_4's first 3: 58 %); the whole search of
  new_o21ai 42 % fewer.

Each cell built by the engine before (37f972d) and after, the two at the same time, one core each,
best of three runs (`vetrama: cpu`, s; the machine was loaded by other builds, load 4 to 12 on 8
cores, so both columns are above a quiet machine's):

| cell | before | after | change |
|---|---:|---:|---:|
| new_a21oi | 2.02 | 1.55 | -23 % |
| new_nand2 | 1.42 | 1.05 | -26 % |
| new_nand2_2 | 2.02 | 1.23 | -39 % |
| new_nand3 | 1.71 | 1.26 | -26 % |
| new_nor2 | 1.38 | 1.24 | -11 % |
| new_o21ai | 3.35 | 1.92 | -43 % |
| buf_1 | 1.80 | 1.36 | -25 % |
| buf_2 | 1.64 | 1.43 | -13 % |
| buf_4 | 1.78 | 1.70 | -5 % |
| conb_1 | 1.60 | 1.26 | -21 % |
| ebufn_1 | 2.41 | 1.89 | -22 % |
| ebufn_2 | 14.95 | 8.75 | -41 % |
| ebufn_4 | 30.19 | 15.55 | -48 % |
| einvn_1 | 2.85 | 2.14 | -25 % |
| einvn_2 | 12.62 | 8.31 | -34 % |
| einvn_4 | 21.48 | 16.00 | -26 % |
| einvp_1 | 1.85 | 1.26 | -32 % |
| einvp_2 | 10.93 | 6.38 | -42 % |
| einvp_4 | 22.06 | 15.10 | -32 % |
| inv_1 | 1.66 | 1.26 | -24 % |
| inv_2 | 1.28 | 1.28 | -0 % |
| inv_4 | 1.54 | 1.23 | -20 % |
| mux2_1 | 13.46 | 6.85 | -49 % |
| mux2_2 | 20.41 | 9.60 | -53 % |
| mux2_4 | 17.89 | 11.94 | -33 % |
| mux2i_1 | 6.24 | 4.46 | -28 % |
| mux2i_2 | 9.50 | 6.33 | -33 % |
| mux2i_4 | 11.72 | 11.16 | -5 % |
| mux2t_1 | 6.21 | 4.70 | -24 % |
| mux2t_2 | 6.88 | 4.69 | -32 % |
| mux2t_4 | 8.47 | 4.72 | -44 % |
| all 31 | 243.3 | 157.6 | -35 % |

A single run on this machine varies by a quarter either way, so the rows where the two best runs
hardly differ (inv_2, buf_4, mux2i_4) were measured again, paired: inv_2 1.67 -> 1.26 s and buf_4
1.78 -> 1.29 s (best of three whole runs each), mux2i_4's search alone (the engine in tclsh, no
Magic) 11.3 -> 6.3 s (best of two).

What else costs time. A static cell now spends about 0.65 s in Magic's fixed costs (start and tech
load 0.25 s, the DRC's CIF style and drc(full) 0.4 s: both needed by the check), 0.05 s each in
xschem and netgen, and 0.05 to 0.8 s in the search. In the large cells the router's Dijkstra
search (in Tcl: about 45 to 70 % of einvp_4's, einvn_4's and ebufn_4's search) and the layout
variants' compactions dominate. Not done: a heap or buckets for the router's open set (the scan for
the nearest open node is 16 to 17 % of the router's instructions, and a heap's sifting in Tcl
bytecode costs about as much as scanning a dozen open nodes). Tried and not kept: the pair bounds
of each base pre-split per column pair (more to prepare than it saved), handing the grid to
`commit_path` unshared (no change).

How it is measured. A build under `make -jN` runs N syntheses at once, and on this machine (8
logical cores) a cell's CPU time then grows by up to 1.7x against a run alone (new_a21oi 1.5 s
alone, 2.9 s in a build beside eight others); runs of one cell alone still differ by up to 45 %.
So the figure the targets read is a benchmark, `make bench-synth` (src/library/bench_synth.sh):
every logic cell and test gate synthesised three times, one run at a time, the least CPU time of
the three, written with the engine's and each schematic's hash into reports/synth-cpu.md, which
reports/area.md shows beside the build's own figure. It is not part of `make test`; the check
`synth-bench-current` refuses the report once the engine's sources or a schematic have changed
since it ran (`synth-bench-stale`: three damaged copies refused). The benchmark of 2026-12-17 on an
idle machine: the test gates 1.05 to 1.28 s, inv 1.10 to 1.40 s, buf 1.57 to 2.01 s, conb 1.56 s,
einvp_1 1.71 s; the tri-state and mux cells 2.3 to 24 s.
