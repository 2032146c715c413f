# vetrama

A standard-cell layout synthesiser for sky130A: Tcl running inside Magic turns an xschem
schematic into a DRC- and LVS-clean cell on a 2.38 um row (7 tracks of 0.34 um, 0.46 um site).

## The two commands

    make        # builds the library into build/ and regenerates the committed views and
                # reports: lef/vetrama.lef, lib/*.lib, verilog/vetrama.v, reports/*.md,
                # docs/template.md and flow/make_tracks.tcl
    make test   # runs every check; prints the figures not yet met, then "N passed, M failed"

Both run in parallel (`-j` from `nproc`). The kit is `$PDK` (default sky130A, the only kit the
template is drawn for) under `$PDK_ROOT` (default `/opt/pdk`), read at run time; nothing of it is
copied here. `make`, `make test` and `bin/vetrama` refuse any other kit name, or a `PDK_ROOT`
without the kit, at once with one line naming it. The build's Python uses only the standard
library; the Liberty and XOR checks import two packages (liberty-parser, and klayout as a
wheel), which `make` installs from PyPI into build/venv (wheels only: nothing is compiled).

CI runs `.ci/run` on a clean clone: it installs from Debian (one `apt-get update`, then
`apt-get install`) only the basic tools that are missing (make, tcl, python3 with venv, gawk,
sed, grep, findutils, diffutils, git, perl, coreutils), fails naming any EDA tool of the machine
that is absent (magic, netgen, klayout, xschem, ngspice, openroad, sta, yosys, iverilog), builds
the venv (`make build/venv/ok`), then runs `make test`. It needs no HOME and no FLOW_HOME of its
own (ORFS defaults to `/opt/orfs/flow`).

The shared cases that issues name (c-xor1, c-lvs1, ...: inputs and the verdicts their README
states) are run by `make test` where they lie, never copied in: `$VETRAMA_CASES`, else
`../shared/cases` beside this checkout (or beside the main checkout of a git worktree), else
beside the checkout this one was cloned from (tests/cases.sh). A case not found fails its check.

`make release VERSION=x.y` writes `build/release/vetrama-x.y/` (GDS, .mag, LEF, Liberty at five
corners, Verilog, SPICE and CDL netlists, xschem schematics and symbols, the ORFS platform, docs
and reports, with SHA256SUMS); it refuses, naming the rows, while the list of figures holds one.

## Inputs bin/vetrama does not take

Each is refused before anything is drawn, in one line naming the cell, the device or net and the
cause (tests/cases/bad_*.sch hold one of each): a device other than nfet_01v8/pfet_01v8; a W per
finger below 0.36 um or below the models' 0.42 um bin, or one no finger count folds into the band;
L below 0.15; a body not on VNB/VPB; a supply pin missing; a channel from VPWR to VGND, or an nfet
on VPWR / a pfet on VGND; diffusion on a body pin; a floating gate; a pin on no device; a net that
cannot be routed; and a transistor whose gate is tied to a supply rail (VPWR, VGND, VPB, VNB: an
always-on device): the engine routes gates on signal nets only, so such a gate would be drawn
unconnected. Drive such a gate from a tie cell's output (vetrama__conb_1) or a pin instead.

## The list of figures not yet met

`spec/targets.tsv` holds every target the library is judged by (cell widths against hd,
synthesis CPU time, block core area against hd, FO4 delay and energy per transition against hd,
sigma(VM), VM range and noise margin of mux2_1 and ebufn_1): its sense, its value and the report
it is read from. `make test` reads each from this build's reports (src/library/targets.py) and
prints the rows not met, with what was measured, just before its closing line. A figure not
measured counts as not met. An unmet figure is not a failed check; a row leaves the list only by
being met, and a target is never loosened (the check `targets-floor` holds the seeded ones).

## What `make test` checks, stage by stage

Every check writes one line (`PASS` or `FAIL`, its time, what it found) to
`build/test/results/<check>.txt`; nothing is skipped (a check that cannot run fails and says
why). Each is proven by a damaged copy it must catch, built under build/test. Limits are
counts (simulation steps and iterations, search tries), never seconds; every random choice
(Euler covers, Monte Carlo, ORFS's OR_SEED, test vectors) has a fixed seed.

1. The kit (tests/checks/kit.sh). `kit-name` (PDK=nokit) and `kit-root` (an empty PDK_ROOT):
   `make`, `make test` and `bin/vetrama` each refuse in one line, start no tool, write nothing;
   `kit-good`, the control.
2. Schematic to cell: the synthesiser (tests/checks/synth.sh; engine notes in docs/engine.md).
   bin/vetrama checks its own output before it writes any view (Magic `drc(full)` of the cell
   between two taps, netgen LVS against the schematic by the criterion of step 4) and refuses a
   cell that is not clean. The engine numbers a cell's ports in the order of its schematic's
   `.subckt` line, so its extracted netlist, GDS and LEF list them as the released SPICE and CDL
   netlists do.
   `synth-bad-<case>`: each bad schematic in tests/cases is refused with one line naming the
   cell and the cause, earlier outputs kept (among them devices whose W no finger count folds
   into fingers of 0.42 um up to the band, and a transistor whose gate is tied to a supply rail);
   `synth-case-rail1`: the shared case c-rail1 (always-on devices in series), each schematic
   refused in one line naming the device whose gate the schematic puts on a rail, and that rail; `synth-new-nand2`, `-nor2`, `-a21oi`, `-o21ai`,
   `-nand3`, `-nand2_2`: static gates the library does not have (tests/cases/new_*.sch, at the
   drive unit) come out DRC- and LVS-clean (`make` also builds them beside the library, for their
   widths and synthesis CPU in reports/area.md beside hd's and their rows in the list); `synth-repeat`: two builds give identical
   GDS; `synth-damage-contact`, `-swap`, `-cut`: a node's only contacts removed, two inputs
   swapped, an inner node cut, each refused by the self-check and caught by LVS or DRC of this
   harness; `synth-selfcheck-drc`, `-lvs`: a met1 spacing error and two swapped pins, each
   refused naming the rule and its place, or the pins; `synth-selfcheck-ports`: an engine copy
   that leaves the ports in the order drawn (power first,
   tests/cases/lvs_bugs/engine_port_order.patch) refused naming the ports that moved. Each of
   these damaged cells is drawn by a
   copy of the engine (bin/, src/, tech/ under build/test/synth) patched with a deliberate test
   bug, tests/cases/damage/*.patch, whose first lines say so; the check proves the patch applied
   and that the unpatched copy builds the cell. bin/vetrama itself has no switch: no environment
   variable, option or file of its own changes what it draws from the schematic, the template and
   the kit (its options are `-o DIR` and `-h`; xschem runs with its HOME in the work folder and
   the kit's xschemrc, Magic with the kit's .magicrc alone, which keeps it from reading a
   .magicrc of the home or work folder). `synth-noswitch`: with `VETRAMA_DAMAGE="swap A0 A1"`
   (the switch it once had) set, it builds mux2_1 byte for byte as the library's; its Magic
   stage, under a read trace on Tcl's `env` (src/verify/env_reads.tcl), reads only the three
   variables bin/vetrama sets for it (the netlist, the cell, the output folder), and the script
   that draws the tap and fill cells only the output folder the Makefile sets; bin/vetrama and
   src/kit.sh read from the environment only `PDK`, `PDK_ROOT` and `TMPDIR`
   (src/verify/sh_env_reads.py); `synth-noswitch-damage-tcl`, `-sh`, `-infra`: engine copies patched with
   a switch (draw.tcl swapping the pins named in `$VETRAMA_DAMAGE`; bin/vetrama taking its netlist
   from `$VETRAMA_NETLIST`; make_infra.tcl drawing the fill widths in `$VETRAMA_FILLS`) are
   refused; `synth-drawn`: the committed schematics are what
   cells/draw_cells.py and tests/cases/draw_cases.py draw;
   `synth-bench-current`: reports/synth-cpu.md, the synthesis CPU benchmark that reports/area.md
   and the CPU rows of the list read (`make bench-synth`, not part of `make test`: every cell and
   test gate three times, one run at a time, the least CPU time kept; while the engine is
   unchanged only the cells whose schematic changed run again; a build under `make -jN`
   measures each cell while the other jobs share the cores), ran on the engine's sources and the
   schematics as they are; `synth-bench-stale` proves it refuses a copy with a schematic's hash,
   the engine's hash or a row changed.
3. Layout rules (tests/check). `drc-taps-<cell>`: every cell between two tap cells, Magic
   `drc(full)` and the kit's KLayout deck (feol, beol, offgrid) both 0; `drc-array`: every cell
   in an abutment array (rows mirrored, aligned and staggered, each cell beside its mirror
   image, taps at row ends and every 8 um) both 0; `damage-spacing`, `damage-contact`: damaged
   taps both tools must catch; `malformed-*`: a missing GDS, a cell without a boundary, a file
   that is not GDS each fail in one line naming the cell.
4. Connectivity. Every LVS of the project (the cells, bin/vetrama's self-check, the block) uses
   one criterion, src/verify/netgen_lvs.sh: netgen with the kit's setup (sky130A_setup.tcl: W and
   L of the FETs held to 1 %) reports a unique match, no property errors, no pin mismatch and
   equivalent pin lists, and the two `.subckt` lines list their ports in the same order
   (src/verify/port_order.py; netgen matches pins by name, but the released netlists are
   instantiated by position). `lvs-selftest-*` prove it on a hand-drawn pair (tests/cases/lvs_nfet,
   tests/checks/lvs.sh): `match` (the control); `property` (W 0.50 against 0.42) and `pin` (GATE for
   G) must fail; `w-past-up`, `-down`, `l-past-up`, `-down`: the schematic's W or L times
   1 +- 1.1 t, t the tolerance the kit's setup gives nfet_01v8 (read from `$PDK_ROOT` at run time),
   must fail naming the device and the value; `w-inside-*`, `l-inside-*` (1 +- 0.9 t) must match
   (netgen refuses above 1 % of the smaller value: W 0.4242 against 0.42 passes, 0.424242 and
   0.4158 fail); `ports`: the first two ports of the schematic's `.subckt` line swapped must fail
   naming both; `bug-tolerance` and `bug-ports`: copies of the criterion with a deliberate test bug
   (tests/cases/lvs_bugs: W and L held to 2 %, the port order left out) match what the criterion
   fails, so the cases above catch such a change. `lvs-case-c-lvs1`: the shared case c-lvs1 (read
   where it lies, tests/cases.sh): each row of its README table, against build/mag/vetrama__mux2_1.mag
   extracted by src/verify/extract.tcl, gives the verdict stated there (W +0.77 % matches; W +1.15 %
   and L +1.13 % fail naming MN2 and the value; A0 and S swapped in the `.subckt` line fail naming
   both). `lvs-<cell>`: each logic cell's extraction against its xschem schematic.
5. Views. `products`: the library LEF, template table and tracks file complete; `lef-equal`,
   `lef-<cell>` (grid, pins inside their metal, OBS), `lef-damage-pin`; `liberty-models-*` (the
   reduced model decks equal the kit's sections), `liberty-equal-<corner>` (regenerated Liberty
   equals the committed file), `liberty-complete`, `liberty-functions` (against the Verilog
   models under iverilog), `liberty-resim-<cell>` (the first arc re-simulated at the geometric
   middle of slew and load indices 3 and 4, between the table indices: cell_rise, cell_fall and
   both transitions, each table's interpolation there within 10 % of the simulated value),
   `liberty-limits-resim` (copies of the tt Liberty with one of inv_1's four tables at a time set
   there to the re-simulated value x1.11 and x0.89: resim fails naming that table; x1.09 and
   x0.91: it passes; the factors follow the gate's one limit, RESIM_TOL), `liberty-case-resim1`
   (the same with the factors and verdicts of the shared case c-resim1, read where it lies, so a
   changed limit fails), `liberty-damage-resim-tol`, `-relative`, `-point` (deliberate bugs,
   tests/cases/resim_bugs/*.patch applied to a copy of the code: the limit 12 %, the error taken
   against the table instead of the simulation, the table read one grid cell off: each caught by
   the checks its patch names), `liberty-damage-*`, `liberty-limits-leak` (a state's leakage
   solved twice: 0.11 % apart either way refused, 0.09 % kept), `liberty-limits-settle` and
   `-tail` (the bench's own gates: an output 2.2 % of VDD off its rail at the end of a window,
   either side, and 1.1 % of the larger edge charge drawn in a window's last 20 %, refused; 1.8 %
   and 0.9 % kept); `func-<cell>` (the extracted netlist with parasitics against the Verilog model
   at tt and ss; tie, tap and fill cells their DC tests), `func-verilog-pp`, `func-damage-*`,
   `func-limits-swing`, `-tie`, `-fill` (the gate's own function on levels 11 % of VDD off the
   rail, a tie level 22 mV off, a fill cell drawing 1.1 pA: refused; 9 %, 18 mV, 0.9 pA: kept); `sta-<corner>` (OpenSTA reads each Liberty with no warning), `sta-damage`;
   `xor-kit` (no cell of ours is a copy of a kit cell: diff and poly, the transistor layers,
   equal to a sky130_fd_sc_hd cell's in any of the four row orientations, as drawn, mirrored,
   flipped or rotated 180, at any offset, each cell placed by its own diff+poly bounding box;
   the verdict names both cells, the orientation and whether li1 and met1 are the kit's too;
   it compares whole cells: a kit cell's shapes set among other shapes of a cell of ours are not
   looked for),
   `xor-damage-same`, `-moved`, `-mirror`, `-flip`, `-rot180`, `-devices`, `-dbu` (kit cells so
   placed, `-devices` with diff and poly alone, `-dbu` in a GDS of database unit 0.0005 um, each
   caught naming the kit cell), `xor-case` (the shared
   case c-xor1 from its folder: every variant of its README gets its verdict). `lib/vetrama__<corner>.lib`
   (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80) and
   `verilog/vetrama.v` are generated by `make` and committed. Each input's capacitance is the
   largest over the states of the other inputs; a pin that sensitises the output in several
   states has one arc per state under its `when` (mux2 S->X: a positive_unate and a
   negative_unate arc); leakage is measured with the output left to the cell alone (each state
   solved twice, the second time by Newton from the first, the two agreeing to 0.1 %); a tri-state
   output's load index is the net capacitance with its own pin capacitance in it (OpenSTA adds
   that to the net the output drives).

   Delays in the Verilog models (tests/checks/sdf.sh, src/library/sdf_check.py). Each logic
   cell's model has a specify block generated from the committed tt Liberty (never typed): one
   path per combinational arc, `if (<its when>) (PIN +=> OUT)` (`-=>` negative_unate, `=>`
   non_unate, no `if` where the arc has no `when`), and for a three-state pin its
   three_state_enable and three_state_disable arcs as one `(PIN => OUT)` with the six delays
   t01, t10, t0Z, tZ1, t1Z, tZ0 (the kit's hd convention). The default delays are the arcs'
   tables read as OpenSTA reads them at an input transition of 0.05 ns and an output load of
   0.005 pF (plus the output pin's own capacitance), in 1 ps steps; the file's header states
   the point and an SDF annotation replaces them; simulators use them only when asked
   (iverilog `-gspecify`; the functional checks above do not). `sdf-paths`: every arc OpenSTA
   reads from the Liberty has exactly one path (pin, output, polarity, condition equal in truth
   to the `when`, two or six delays) and no path is without an arc; `sdf-defaults`: every
   sensitisation of every logic cell simulated without SDF (with and without power pins), each
   output edge, enable and disable edges too, within 1 ps of OpenSTA's delay of its arc at that
   point; `sdf-annotate`: a netlist of every cell, each pin on its own port, timed by OpenSTA
   on the committed Liberty (0.2 ns, 0.02 pF) with `write_sdf`, annotated by iverilog 13
   (`-gspecify -ginterconnect -Tmax`, `$sdf_annotate`, `-sdf-warn`): no SDF error or warning
   (every IOPATH matched), every simulated edge within 1 ps of the SDF delay iverilog gives its
   path, every path moved off its default, and in every timed cell arcs at their own IOPATH's
   delay; `sdf-case`: the shared case c-sdf1 (two inv_1 in a chain: y moves the sum of the two
   IOPATH delays after a, 103 and 101 ps); `sdf-limits` (1.1 ps off refused and 0.9 ps kept,
   either way; inv_1's default 2 ps up and 2 ps down refused); `sdf-damage-path` (inv_1's path
   removed), `-sense` (mux2_1's S `-=>` made `+=>`), `-cond` (mux2_1's two S conditions
   swapped), `-default` (inv_1's rise x2), `-tristate` (ebufn_1's six delays cut to two),
   `-typ` (annotated with `-Ttyp`), `-point` (the SDF written at the defaults' own point),
   `-iopath` (inv_1's IOPATH doubled in the SDF), each caught. What cannot be mended here, as
   the tools stand: OpenSTA writes a COND only from a Liberty `sdf_cond` (ours has none, nor
   has the kit's hd Liberty), iverilog 13 ignores a COND IOPATH anyway (and rejects `&` in
   one), and an IOPATH without COND lands on every path of its pin pair, the last one written
   winning: under an SDF in iverilog, a pin with several conditional arcs (the mux2 families'
   S, and A0/A1 where their two arcs differ) takes its last arc's delays in every state.
   OpenSTA writes no three_state_disable arc (its enable pin's IOPATH holds the enable rise and
   fall), so under an SDF a disable edge takes the enable's delay (0->Z the rise, 1->Z the
   fall). Of the 174 edges `sdf-annotate` times, 40 carry another arc's delay this way (the
   largest gap: einvp_1's TE 0->Z, 432 ps for its own 17). Without an SDF every arc keeps its
   own default. The path polarity (`+=>`, `-=>`) is not simulated (a simulator picks the rise or
   fall delay from the output's edge); `sdf-paths` checks it.
6. Characterisation. Drive (src/characterise/drive.py): every extracted cell and the kit's hd
   cell of the same function and drive, output held at 0.9 V; `drive-report` (reports/drive.md
   equals this build's), `drive-hd`, `drive-damage-*`. The inverter-lab method
   (src/characterise/lab) on every extracted cell beside the kit's hd cells extracted from
   `$PDK_ROOT`'s GDS at run time: VTC figures, delays (10 and 100 ps edges, one copy and FO4)
   and in the same benches the energy per output transition (the supply charge of the cell
   under test alone, through VPWR and VPB, x 1.8 V; rise and fall and their mean),
   enable/disable, five corners, 200-sample mismatch, 5-stage rings, with and without
   parasitics. `make` rewrites reports/<cell>.md and reports/summary.md when their recorded
   inputs hash (bench sources, netlists, the schematic's `Design:` note) changes; `make test`
   never rewrites them. `char-<cell>`: its report current, intact, and equal to a reduced run
   (tt and ss, 30 Monte Carlo samples); `char-summary`, `char-extract-repeat` (identical
   extractions in two folders), `char-models-<section>`, `char-damage-*` (among them `energy`:
   inv_1's report with its energy figures x2 and its body hash recomputed; `leak`: a cell
   whose supply current has not died down by the end of an energy window); `char-limits-*`
   (src/verify/char_limits.py: each limit of these checks through the lab's own function, on
   inv_1's reduced run and report: `digits`, a report figure one unit of its last digit off the
   reduced run passes, two units fail naming it; `mc-sigma`, sigma(VM) x2^(+-1.1) fails,
   x2^(+-0.9) passes; `mc-mean`, the mean VM +-1.1x its limit (4 standard errors + 1 mV) fails,
   +-0.9x passes; `ramp-agree` (3 mV), `ramp-window` (its 50 mV guard, 5 mV past or inside),
   `energy-tail` (1 % of the mean), `swing` (0.5 VDD): 1.1x past refused, 0.9x inside kept).
7. The block (tests/checks/block.sh). vblock (flow/designs/vblock) uses every cell; yosys maps
   it onto the cells and ORFS places and routes it on our platform (flow/platform) and on
   sky130hd (reports/block.md compares them): `block-pins`, `block-pins-rule` (the engine's
   pin-access rule against OpenROAD's pin access on test macros: a pad reached with one way out,
   east, west, north or south, to the engine's stub and spacing, and not 0.03 um short of it nor
   with every way shut), `block-route`, `block-cells`,
   `block-drc-magic`, `block-drc-klayout`, `block-lvs` (merged GDS against the powered
   netlist, by the criterion of step 4 without its port order: a routed GDS holds none, KLayout
   writes the pin texts layer by layer, so neither the block's nor its cells' port order can be
   checked there; each cell's is held by `lvs-<cell>`), `block-sim` (routed netlist against a golden model), `block-damage-*`.
   The block's timing setup is stated once, in `spec/block.tsv`: virtual clock vclk of 4.0 ns,
   input and output delays 0.8 ns on every input and output, output load 0.005 pF, no input
   transition, derate, max transition/capacitance/fanout or margin of the flow's own (the
   Liberty's limits apply: default_max_transition 1.5 ns, each pin's max_capacitance), Liberty
   corner tt_025C_1v80 paired with sky130hd's layer RC (setRC.tcl) and OpenRCX rules
   (rcx_patterns.rules, by sha256; 6_final.spef, from which block_metrics.tcl reads the worst
   path, is extracted with them), utilisation 50 %, density 0.65, seed 1, and every other
   setting of the design configs the same in both runs. `block-setup`
   (src/verify/block_setup.tcl, no flow run) reads what each run uses -- the runs mk/flow.mk
   makes, their ORFS variables as ORFS's make resolves them (flow/scripts/orfs_make.sh, the
   command line run_orfs.sh runs the flow with), SDC_FILE evaluated in a Tcl interpreter whose
   SDC commands record their arguments, the RC files ORFS sources (load.tcl's choice and the platform's
   setRC.tcl, which detail_place.tcl always sources) evaluated the same way, a derate.tcl in the platform, the headers of the Liberty files of LIB_FILES (units,
   corner, default limits), RCX_RULES, and the hook Tcl files (*_TCL, MAKE_TRACKS) for any
   OpenSTA SDC command or set_layer_rc/set_wire_rc -- and names the first row that differs;
   block_metrics.tcl takes the Liberty from the run's LIB_FILES and the worst path's delay from
   the path itself (arrival at the output less the input delay). `block-setup-limits`: each
   numeric kind (period, clock waveform, input and output delay, load, layer R and C, via R,
   max transition, a flow setting) times 1 +- 2e-6 (twice the spec's tolerance, 1e-6) refused naming it, times
   1 +- 5e-7 kept; `block-setup-damage`: every other kind changed in a copy (tests/cases/
   block_setup.tsv: clock name, waveform, sources; delays or load on other objects or with other
   options; an input transition, a derate in the SDC or the platform, each limit in the SDC, the
   flow or the Liberty, another SDC command, a constraint in a hook; the Liberty's units or
   corner; RCX rules of the kit's nom or max corner, none, another layer RC set, an RC command
   with -corner or not stated; a setting different in one run; mk/flow.mk running another
   config; the SDC missing, empty, only comments, an error) refused naming it, and equivalent
   forms (literal numbers, options reordered, the SDC moved, setRC inlined) kept;
   `block-setup-c-sdc1`: the shared case c-sdc1 read where it lies, each change of its table
   applied to a copy (the number on the SDC line most like the row, the file removed and
   emptied, RCX rules of the kit's min and max corners) with the verdict it states. Not
   compared: the platforms' own settings outside the timing setup (sky130hd sets
   MATCH_CELL_FOOTPRINT = 1 for its resizer, vetrama's platform does not); a hook is read as
   text, not followed into the files it sources.
8. The list and the release. `targets-read`, `targets-floor` (no seeded target dropped or
   loosened), `targets-limits` (rows of every sense at, inside and 0.001 past a measured figure
   come out right), `targets-print` (the summary prints every unmet row before its closing
   line), `targets-damage-*`; `release-written` (a copied list with every row met: written,
   SHA256SUMS verifies, every view there, the platform self-contained), `release-refused` (one
   row 0.001 past: refused naming it, an earlier release intact), `release-real` (the list as it
   stands: refused naming exactly its rows), `release-version`; `release-ports`: the released SPICE and
   CDL netlists (as release.sh writes them) list every cell's ports in the order of its extracted
   layout (the port-order part of the LVS criterion), and `release-damage-ports` (two ports of one
   cell swapped in a copy of the SPICE) is caught naming both.
9. The second bench (tests/checks/bench2.sh, src/verify/bench2, mk/bench2.mk). Code written apart
   from src/characterise (no module, helper or deck template shared): it reads only the extracted
   netlists, the kit's models from `$PDK_ROOT` and the Liberty and report files it checks; what
   to simulate comes from the simulated truth table, the Liberty's pins, `when`s and indices and
   the reports' own rows, never from a list of cells. Its simulations are make jobs under
   build/test/bench2 that the checks wait for (one ngspice process at a time each):
   - `bench2-models-<section>` (tt ss ff sf fs tt_mm): bench2 loads a kit section by its
     parameter files, models_global and models_fet only (0.1 s against 3 s for the full `.lib`);
     the on and off currents of nfet, pfet and pfet_hvt are identical with the full `.lib`
     (tt_mm: 100 mismatch draws each, means and deviations within 4 standard errors).
   - `bench2-lib-<cell>`, tt and ss: a DC operating point of every input state gives the truth
     table (0, 1, or z through 1 MOhm to VDD/2: `function` and `three_state`), the leakage per
     state (a second instance, its output left to the cell alone, ngspice gmin 1e-16 S) and the
     output drive (which sizes the windows). From that truth table: every input toggled in every
     state of the others; where the output moves 0<->1, both edges at the table corner (first
     slew, first load) and at an off-grid interior point (geometric middles of slews 4-5 and
     loads 3-4): `cell_rise`, `cell_fall`, both transitions, `rise_power`/`fall_power` of the
     arc whose `when` holds there, and `timing_sense` from which output edge follows which input
     edge; where it moves between z and driven, `three_state_enable` (from the opposite rail)
     and `three_state_disable`; where it does not move, the input pin's `internal_power` (a window that
     ends before the cell has settled is run again twice as long, at most four times in all); in
     every state, the pin capacitance (the Liberty's must be the largest over the states); a
     tri-state output's capacitance; every simulated sensitisation must be covered by an arc.
   - `bench2-report-<cell>`, `bench2-summary`, `bench2-drive`: every figure of reports/ simulated
     under the conditions its table's heading states (a heading that states others fails): VTC
     figures at five corners (quasi-static ramps, 1 mV steps where a slope exceeds 0.5), the
     corners' measured device skew, tp and energy of every path, netlist, edge (10, 100 ps) and
     load (one copy, FO4), enable/disable, 5-stage rings, tie levels, the drive currents, and a
     Monte Carlo of 40 copies per path (tt_mm, fixed seed) for mean and sigma(VM) and worst
     MR0/MR1; ours and the hd rows.
   - `bench2-sta-tt`, `-ss`: inv_1, mux2_1 through S, ebufn_1, buf_1, mux2i_1 through A0,
     einvp_1, einvn_1, mux2t_1 through A1 (the drive-1 cell of each family present; other
     inputs tied, set_case_analysis in OpenSTA): OpenSTA's arrival from the committed Liberty
     against ngspice on the extracted netlists, both input edges, within 10 % (-0.6/+0.3 % at
     tt, -1.2/-1.0 % at ss).
   - `bench2-damage-*`, each caught: inv_1's cell_rise table x2 and x0.5, cell_rise swapped with
     cell_fall, its timing_sense flipped, its leakage with a 1e12 ohm holder added (the old
     bench's error); mux2_1's S capacitance replaced by its smallest state, S->X merged into one
     non_unate arc of the slower tables (the old Liberty); the report whose two paths differ
     most in VM with those VMs swapped. `bench2-limits-*`: on a real figure of each limit kind,
     bench2's value + s x f x the limit for s = +-1: f = 1.1 must fail naming it, f = 0.9 must
     pass (for 10 %: x1.11 and x0.89 fail, x1.09 and x0.91 pass), the floors as well (delay,
     transition, energy, leakage); `bench2-limits-range` (a transition read as a range of two
     crossings: past and inside each end, through the same row check, on made-up readings),
     `bench2-limits-models-mm` (the tt_mm comparison's 4 standard errors, mean and deviation, on
     fixed-seed samples). The enable/disable floor (1 ps) binds no real figure (the least
     enable or disable time of the reports is 22.7 ps, whose 6 % is 1.4 ps); it is the tp
     floor's code and constant, whose case `bench2-limits-report-tp-floor` holds.

   Limits (the Liberty or report figure against bench2's):

   | figure | limit |
   |---|---|
   | Liberty delays (cell_rise/fall, enable, disable) | 3 % at the table corner, 7 % off-grid (the tables' own bilinear interpolation is up to 5 % off there); floor 1 ps |
   | Liberty transitions | 5 % corner, 10 % off-grid, floor 1 ps; where the output crosses a level twice (an enable edge's coupling dip through 80 %) within the range of its first- and last-crossing readings |
   | Liberty internal power (output and input) | 8 %, floor 8 % of the larger of the run's two edge energies |
   | Liberty pin capacitances | 3 % of the largest over the states |
   | Liberty leakage | 5 %, floor 20 fW |
   | VTC figures, corner VM/shift/MR0/MR1, tie levels | 3 mV |
   | corners' measured device skew | 1 % point |
   | tp | 2 %, floor 1 ps (the lab's 10 ps largest step puts inv_1's nopex tpLH 0.8 ps off) |
   | energy per transition | 2 %, floor 2 % of the bench's larger edge energy |
   | enable/disable times | 6 %, floor 1 ps (a disable crosses a slow RC tail: the lab reads einvp_1's tpHZ 40.1 ps against 42.0 at 1 ps steps) |
   | ring period | 2 %; drive currents 1 % |
   | Monte Carlo (40 samples against 200, 4 standard errors) | mean VM 4 sigma sqrt(1/40 + 1/200) + 2 mV; sigma(VM): ln of the ratio within 0.495 (0.61x to 1.64x); worst MR0/MR1 within bench2's mean - 6 to - 0.5 sigma |
   | derived columns (est, mean, per stage, ratios) | their printed rounding |
   | OpenSTA against ngspice | 10 % |

   CPU (ngspice, measured on this machine, one thread a process): the Liberty figures 101 s at
   tt and 109 s at ss for the 25 logic cells (0.5 s for inv_1 to 12 s for mux2_4 a corner); the
   report figures 744 s for 25 cells and 7 hd cells (Monte Carlo 356, transients 252, VTCs 75,
   rings 61; inv_1 2.8 s, mux2_4 75 s); drive 2 s; the checks themselves 50 s (the full-`.lib`
   model loads). About 1000 CPU s in all, 8 to 9 minutes of `make test` on two cores.

## Tool versions (made with)

| tool | version |
|---|---|
| Magic | 8.3.629 |
| xschem | 3.4.7 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| ngspice | 45 |
| OpenROAD / OpenSTA | 26Q2 / 3.1.0 |
| yosys | 0.69 |
| Icarus Verilog (iverilog) | 13.0 |

## Folders

| folder | what |
|---|---|
| `tech/template.tcl` | the row template: every coordinate, with the kit rule that fixed it |
| `cells/` | xschem schematics and symbols of the logic cells (the LVS references) |
| `bin/vetrama` | the synthesiser command: `bin/vetrama CELL.sch -o DIR` |
| `src/netlist, fold, order, place, route` | the synthesis engine, one stage each |
| `src/selfcheck/` | bin/vetrama's self-check in the generating Magic process (drc(full) between taps, extraction) |
| `src/views/` | paint primitives, the cell frame, tap and fill cells, view writers |
| `src/characterise/` | extraction for simulation, the drive bench, the inverter lab (`lab/`), the Liberty bench |
| `src/library/` | generators of `lef/vetrama.lef`, Liberty, Verilog (its specify paths from the tt Liberty, read by `liberty_read.py`), `docs/template.md`, `flow/make_tracks.tcl`, reports/area.md; the list of figures (`targets.py`) and the release (`release.sh`) |
| `src/kit.sh`, `mk/kit.mk` | the kit's name and folder, refused at once if not sky130A under `$PDK_ROOT` |
| `spec/targets.tsv` | the figures the library is judged by |
| `spec/block.tsv` | the block's timing setup (SDC, limits, Liberty corner and its RC), shared by both ORFS runs |
| `mk/` | each stage's build rules and checks, read by the Makefile |
| `src/verify/` | verification harness: Magic and KLayout DRC, tap wrapper, abutment array, damaged copies, LVS, the synthesiser's environment reads (`env_reads.tcl`, `sh_env_reads.py`) |
| `src/verify/bench2/` | the second bench (issue 16): its own ngspice decks for every Liberty entry and report figure, their checks, damages and limit cases |
| `tests/` | `check` (one check), `checks/` (a family of checks each), `summary`, `cases/` (inputs the project wrote: schematics, the targets floor, `damage/`, `lvs_bugs/`, `resim_bugs/`: the deliberate test bugs, each applied by `tests/patched.sh` to a copy of the code under build/test, never to the product; `tests/cases.sh` finds the shared cases) |
| `lef/vetrama.lef` | the library LEF (SITE and every macro), generated, committed |
| `docs/template.md` | table of every template value, generated, committed |
| `flow/` | OpenROAD platform files (`make_tracks.tcl` generated) |
| `build/` | everything built (GDS, .mag, LEF, reports); git-ignored |
