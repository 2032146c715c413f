# Bad-input schematics

Each `bad_<cause>.sch` (cell name = file name) netlists with xschem
(`xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl "set lvs_netlist 1" ...`)
into a complete `.subckt`; `bin/vetrama` must exit non-zero with a message naming the cell,
the device or net and the cause below, and leave earlier outputs of that cell untouched.
xschem itself exits 10 (its ERC: undriven net) on bad_floating_gate and bad_dangling_pin but
still writes the whole netlist; the other cases exit 0. Redraw with `python3 tests/cases/draw_cases.py`.

- `bad_unknown_device.sch`: MN1 is `sky130_fd_pr__nfet_g5v0d10v5` (L=0.5) -> unknown device type (only nfet_01v8 / pfet_01v8 are accepted).
- `bad_narrow_w.sch`: MN1 has W=0.30 -> width below the 0.36 um minimum (device MN1).
- `bad_floating_gate.sch`: gates of MP2/MN2 on net A_BB, which no device drives and which is not a pin -> floating gate (net A_BB).
- `bad_missing_vgnd.sch`: no VGND pin (MN1's source is an internal net VGND) -> missing power pin VGND.
- `bad_misspelt_pin.sch`: supply pin spelt VPRW (pfet source on VPRW), no VPWR -> missing pin VPWR / unknown pin VPRW.
- `bad_rail_short.sch`: MP2 has source VPWR and drain VGND (gate A) -> a device connects VPWR to VGND (rail short through MP2).
- `bad_dangling_pin.sch`: output pin Z touches no device -> pin Z cannot be connected/routed (net Z has no terminal).
- `bad_unroutable.sch`: a series N stack A1..A12 and a series P stack of the same gates interleaved (A6 A12 A5 A11 ...): every placement leaves more nets crossing one column than there are tracks -> routing failed, net ... cannot be routed (the search tries every tier first: about a minute).
- `bad_unfoldable_nand2.sch`: the nand2 of issue 13, series nfets MN1/MN2 of W=0.65: one finger is wider than the 0.52 N band, two would be 0.325 (below the 0.42 minimum finger) -> device MN1 W=0.65 cannot be folded (with the N widths that fold).
- `bad_unfoldable_p.sch`: an inverter whose MP1 has W=0.82: one finger is wider than the 0.79 P band, two would be 0.41 -> device MP1 W=0.82 cannot be folded (P widths that fold: W <= 0.79 or W >= 0.84).

- `bad_rail_gate_n.sch`: an inverter with an always-on nfet MN1 (gate on VPWR) in series in its N stack -> device XMN1: gate tied to supply rail VPWR (not taken).
- `bad_rail_gate_p.sch`: an inverter with an always-on pfet MP2 (gate on VGND) in series in its P stack -> device XMP2: gate tied to supply rail VGND (not taken).

# Good inputs

Each `new_<gate>.sch` is a static gate the library does not have, drawn at the drive unit (one
finger of N 0.52 / P 0.79 a device, series devices at the same widths; `_2`: two fingers a
device): nand2, nor2, a21oi, o21ai, nand3 and nand2_2. `synth-new-<gate>` requires each to come
out DRC-clean in both tools between taps and LVS-clean; `make` builds them into build/ too, and
reports/area.md lists their widths beside hd's gate of the same function and drive (the rows
width-new_* and synth-cpu-new_* of spec/targets.tsv).

# Deliberate test bugs (damage/)

Each `damage/<name>.patch` is a deliberate test bug: a unified diff of the engine's
src/views/draw.tcl, src/views/make_infra.tcl or bin/vetrama whose first lines say so, which
tests/checks/synth.sh applies with `git apply` to a copy of the engine under build/test/synth,
never to the product (which has no switch that damages a drawing). `contact_Y`, `cut_A_SEL_B` and
the two `swap_*` stop with an error if the cell built lacks the net or the pins they name.

- `contact_Y.patch` (synth-damage-contact, inv_1): every diffusion and poly contact of net Y dropped.
- `swap_A_TE_B.patch` (synth-damage-swap, ebufn_1): the labels of pins A and TE_B swapped.
- `cut_A_SEL_B.patch` (synth-damage-cut, mux2_1): net A_SEL_B's li1 shapes that span the li1 band
  or reach more than 0.1 um out of it dropped.
- `met1_spacing.patch` (synth-selfcheck-drc, inv_1): a met1 square 0.06 um above the VGND rail.
- `swap_A0_A1.patch` (synth-selfcheck-lvs, mux2_1): the labels of pins A0 and A1 swapped.
- `env_switch_tcl.patch` (synth-noswitch-damage-tcl): draw.tcl swaps the pins named in
  `$VETRAMA_DAMAGE` ("swap P Q").
- `env_switch_sh.patch` (synth-noswitch-damage-sh): bin/vetrama copies the file named in
  `$VETRAMA_NETLIST` over the schematic's netlist.
- `env_switch_infra.patch` (synth-noswitch-damage-infra): src/views/make_infra.tcl draws the fill
  widths listed in `$VETRAMA_FILLS`.

# The LVS criterion's own cases (tests/checks/lvs.sh)

`lvs_nfet/`: a hand-drawn pair, `draw.tcl` (one nfet W 0.42 L 0.15, its ports made in the
schematic's order D G S VNB) against `vlvs_nfet.sch`; `vlvs_nfet_badw.sch` (W 0.50) and
`vlvs_nfet_badpin.sch` (pin GATE for G) must fail. The checks also damage copies of the pair's
xschem netlist under build/verify (W or L just past and just inside the kit's tolerance on each
side, the first two ports swapped).

`lvs_bugs/`: deliberate test bugs, patches applied to a copy under build/test, never to the
product: `loose_tolerance.patch` (W and L held to 2 %) and `no_port_order.patch` (the port-order
part left out) to src/verify/netgen_lvs.sh by `lvs-selftest-bug-*`; `engine_port_order.patch`
(a cell's ports left in the order drawn) to src/views/draw.tcl by `synth-selfcheck-ports`.
