# vetrama

A standard-cell layout synthesiser for sky130A: Tcl running inside Magic turns an xschem
schematic into a DRC- and LVS-clean cell on a 2.38 um row (7 tracks of 0.34 um, 0.46 um site).

## The two commands

    make        # builds the library into build/ and regenerates lef/vetrama.lef,
                # docs/template.md and flow/make_tracks.tcl
    make test   # runs every check; ends with one line "N passed, M failed"

Both run in parallel (`-j` from `nproc`). The kit is read from `$PDK_ROOT` (default `/opt/pdk`,
sky130A) at run time; nothing of it is copied here. Python is used only with its standard
library (XML parsing of KLayout reports): no venv or package to install. CI runs `.ci/run`,
which is `make test`.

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
