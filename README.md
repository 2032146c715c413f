# vetrama

A standard-cell layout synthesiser for sky130A: Tcl running inside Magic turns an xschem
schematic into a DRC- and LVS-clean cell on a 2.38 um row (7 tracks of 0.34 um, 0.46 um site).

## The two commands

    make        # builds the library into build/ and regenerates the committed views and
                # reports: lef/vetrama.lef, lib/*.lib, verilog/vetrama.v, reports/*.md,
                # docs/template.md and flow/make_tracks.tcl
    make test   # runs every check; ends with one line "N passed, M failed"

Both run in parallel (`-j` from `nproc`). The kit is read from `$PDK_ROOT` (default `/opt/pdk`,
sky130A) at run time; nothing of it is copied here. The build's Python uses only the standard
library; the issue-6 checks import two packages (liberty-parser, and klayout as a wheel), which
`make` installs from PyPI into build/venv. CI runs `.ci/run`, which is `make test`.

`make test` checks, each writing one line to `build/test/results/<check>.txt`:
- `drc-taps-<cell>`: every cell between two tap cells, Magic `drc(full)` and the kit's KLayout
  deck `sky130A_mr.drc` (feol, beol, offgrid) both 0;
- `drc-array`: one abutment array of every cell (6 rows, every other row mirrored, aligned and
  staggered by one site, each cell beside itself flipped in x, taps at row ends and every
  8 um), both DRCs 0;
- `damage-spacing`, `damage-contact`: damaged copies built in build/ that the DRCs must catch;
- `malformed-*`: a missing GDS, a cell without a boundary, a file that is not GDS must fail
  with one line naming the cell;
- `lvs-selftest-*`: the netgen pass criterion on a hand-drawn test pair (tests/cases/lvs_nfet),
  including a W mismatch and a pin-name mismatch that must fail; `lvs-<cell>`: each logic cell
  against its schematic;
- `products`: the library LEF, template table and tracks file are complete.
- issue 3 (mk/synth.mk; tests/checks/synth.sh): `synth-bad-<case>` (each bad schematic in
  tests/cases is refused with one line naming the cell and the cause, earlier outputs kept),
  `synth-new-nand2`, `synth-new-a21oi` (cells the library does not have come out DRC- and
  LVS-clean), `synth-repeat` (two builds give byte-identical GDS), `synth-damage-contact`,
  `-swap`, `-cut` (a node's only contacts removed, ebufn's A and TE_B swapped, mux2's inner node
  cut: LVS or DRC must fail). How the engine works: docs/engine.md. Areas: reports/area.md.
- issue 3, drive (mk/drive.mk; tests/checks/drive.sh; src/characterise/drive.py): every logic
  cell's extracted netlist and the kit's hd netlist of the same function and drive, output held
  at 0.9 V, pull-down and pull-up at tt in one ngspice run; `make` writes `reports/drive.md`.
  Checks: `drive-report` (the committed report equals this build's), `drive-hd` (every drive-1
  cell at least as strong as its hd cell both ways), and the damages `drive-damage-weak`
  (einvp_1 with its pfets twice as long must be named) and `drive-damage-report`.
- issue 5 (mk/char.mk; tests/checks/char.sh; src/characterise/lab): the inverter-lab method on
  every extracted cell beside the kit's hd cells (inv_1, buf_1, einvp_1, einvn_1, ebufn_1, mux2_1,
  mux2i_1, extracted by Magic from `$PDK_ROOT`'s GDS into build/char/hd at run time): VTC figures,
  delays (10 and 100 ps edges, one copy and FO4), enable/disable, five corners, 200-sample mismatch,
  5-stage rings, pex and nopex side by side; each report opens with the circuit as the designer
  stated it in the schematic (the `Design:` paragraph of cells/CELL.sch: buffering, sizing,
  swing). `make` rewrites `reports/<cell>.md` and
  `reports/summary.md` when their recorded inputs hash (bench sources, the cell's and its hd
  cells' netlists, the cell's schematic) no longer matches; `make test` never rewrites them. Extraction writes every R
  and C with sorted nodes, in sorted lines, at three significant digits (Magic's own order and
  fifth digit move with the working folder). Checks: `char-extract-repeat` (the kit's ebufn_1 and
  mux2i_1 extracted in two folders give identical netlists), `char-reduced`
  (the reduced run, tt and ss with 30 Monte Carlo samples, one make job per cell, completed),
  `char-<cell>` (its report current, intact, and equal to the reduced run's tt and ss figures; a
  stale report is named with the hashes), `char-summary`, `char-models-<section>` (the lab's
  reduced model decks, from src/characterise/liberty_models.py with pfet_01v8_hvt and only the size
  bins the netlists use, equal to the kit's full section at every kept size; tt_mm with its
  mismatch draws), and the damages `char-damage-edited`, `-summary`, `-stale`, `-noswitch`, `-missing`,
  `-models`, `-raw` (a repeat extraction with one capacitor's nodes swapped).
- issue 6 (mk/library.mk; tests/checks/{liberty,func,lef,sta}.sh): `liberty-models-*` (the
  reduced model decks equal the kit's full sections), `liberty-equal-<corner>` (regenerated
  Liberty identical to the committed `lib/` file), `liberty-complete`, `liberty-functions`
  (Liberty functions against the Verilog models under iverilog), `liberty-resim-<cell>` (one arc
  re-simulated between the table indices, within 10 %), `func-<cell>` (extracted netlist with
  parasitics against the Verilog model at tt and ss; tie, tap and fill cells their stated DC
  tests), `func-verilog-pp`, `lef-equal`, `lef-<cell>` (grid, pins inside their metal, OBS),
  `sta-<corner>` (OpenSTA reads each Liberty with no warning and times a netlist of every cell),
  and the damages `liberty-damage-delay`, `func-damage-verilog`, `func-damage-netlist`,
  `lef-damage-pin`, `sta-damage`. `lib/vetrama__<corner>.lib` (tt_025C_1v80, ss_100C_1v60,
  ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80) and `verilog/vetrama.v` are generated by `make` and
  committed; the checks' Python packages (liberty-parser, klayout) go into `build/venv`, less
  numpy.distutils, whose flag tables carry -march=native (banned here): `liberty-venv` finds no
  -march=native left in the venv, and `liberty-damage-venv` proves the scan names a planted one.
- issue 7 (mk/flow.mk; tests/checks/block.sh): vblock (flow/designs/vblock), a block using
  every cell, synthesised by yosys onto the cells and placed and routed by ORFS on our platform
  (flow/platform, see its README) and on sky130hd (reports/block.md compares them):
  `block-pins` (router access to every cell pin), `block-route` (0 router DRC), `block-cells`
  (every cell in the routed netlist), `block-drc-magic`, `block-drc-klayout` (merged GDS 0),
  `block-lvs` (merged GDS against the powered netlist), `block-sim` (routed netlist against a
  golden model), and the damages `block-damage-route`, `-shift`, `-net`, `-sim`.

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

## Folders

| folder | what |
|---|---|
| `tech/template.tcl` | the row template: every coordinate, with the kit rule that fixed it |
| `cells/` | xschem schematics and symbols of the logic cells (the LVS references) |
| `bin/vetrama` | the synthesiser command: `bin/vetrama CELL.sch -o DIR` |
| `src/netlist, fold, order, place, route` | the synthesis engine, one stage each |
| `src/views/` | paint primitives, the cell frame, tap and fill cells, view writers |
| `src/library/` | generators of `lef/vetrama.lef`, `docs/template.md`, `flow/make_tracks.tcl` |
| `src/verify/` | verification harness: Magic and KLayout DRC, tap wrapper, abutment array, damaged copies, LVS |
| `tests/` | `check` (one check), `summary`, `products.sh`, hand-made test cases |
| `lef/vetrama.lef` | the library LEF (SITE and every macro), generated, committed |
| `docs/template.md` | table of every template value, generated, committed |
| `flow/` | OpenROAD platform files (`make_tracks.tcl` generated) |
| `build/` | everything built (GDS, .mag, LEF, reports); git-ignored |
