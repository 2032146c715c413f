# vetrama ORFS platform

An OpenROAD-flow-scripts platform for the vetrama cells (issue 7). After `make` in the
repository root (it generates the files under `build/platform/`), point a design at it:

    export PLATFORM     = vetrama
    export PLATFORM_DIR = <repo>/flow/platform
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<your config.mk>

`flow/designs/vblock/config.mk` is an example (it also passes `VETRAMA_ROOT`).

| file | what |
|---|---|
| `config.mk` | libraries, site, tap/fill/tie cells, routing layers; reads build/ and $PDK_ROOT |
| `build/platform/vetrama.tlef` | the kit's `sky130_fd_sc_hd__nom.tlef` plus SITE vetrama_site (flow/scripts/tech_lef.tcl) |
| `build/platform/vetrama_cells.lef` | the macros of the cells that built (src/library/lef_lib.tcl) |
| Liberty | `lib/vetrama__tt_025C_1v80.lib` once issue 6 lands, else a placeholder in build/platform |
| `flow/make_tracks.tcl` | tracks generated from tech/template.tcl |
| `tapcell.tcl` | vetrama__tap_1 checkerboard every 14 um (latch-up LU.2/LU.3: 15 um) |
| `pdn.tcl` | met1 followpins of the template's rail width (0.48), met4/met5 straps |
| `setRC.tcl`, `fastroute.tcl` | layer RC (same metal stack as sky130hd, read from ORFS), routing layers met1-met5 |
| `vetrama.lyt`, `vetrama.lyp` | KLayout technology for the GDS merge (DEF pins also on the drawing layer) |

Fill cells: vetrama__fill_8/4/2/1. Tie cell: vetrama__conb_1 (HI, LO).
