# vetrama logic cells: xschem schematics and symbols

Each `vetrama__<cell>.sch` is the LVS reference and the only per-cell input of the
synthesiser; `vetrama__<cell>.sym` is its symbol (pins in the kit's order: inputs, VGND VNB
VPB VPWR, outputs) for testbenches. Devices are `sky130_fd_pr/nfet_01v8.sym` and
`pfet_01v8.sym` (nfet body VNB, pfet body VPB), L=0.15, nf=1, mult=1, W = total width in
um; the engine folds it into fingers (N band <= 0.52, P band <= 0.79).

- `draw_cells.py` describes every circuit (stages, nets, W) and draws the .sch/.sym files:
  one column per stage, signal flow left to right, VPWR on top, VGND at the bottom, a
  label on every terminal, the sizing reasoning as a text comment in each schematic.
  Re-run with `python3 cells/draw_cells.py`.
- `check_cells.py` netlists every .sch with xschem in LVS mode (the kit xschemrc) into a
  temporary folder and compares pins, pin directions and every device (nets, W, L, nf, m)
  with the description. Netlists are never written into the repository.

## Sizing choices
- Minimum finger 0.42 um, not the 0.36 DRC minimum: the kit's ngspice models
  (`libs.tech/combined`, nshort/pshort bins at L=0.15) start at W=0.42; a 0.36 device
  or finger ("could not find a valid modelname") cannot be simulated.
- Output stage per drive: _1 N 0.84 (2x0.42) / P 1.10 (2x0.55); _2 N 1.04 (2x0.52) /
  P 1.58 (2x0.79); _4 N 2.08 (4x0.52) / P 3.16 (4x0.79). Tri-state inverters
  (einvp, einvn) put that width in parallel stacks of one-finger devices (two stacks at _1
  and _2, four at _4), each stack with its own inner nodes, so no inner node needs a
  contact; ebufn_1 is an A inverter in front of the einvn_1 stacks, ebufn_2/_4 drive a
  stack-free output pfet/nfet from a NAND2/NOR2 pre-driver (as stacks, _2 would pull down
  242 uA against hd ebufn_2's 317).
- Small internal stages (TE/TE_B, S_B, buffer inputs) N 0.42 / P 0.55, one finger;
  0.52 / 0.79 (still one finger) where they drive a _2/_4 stage (buf_2/_4 input,
  einv*/ebufn_4 enable and A inverters, mux inner stages at _2/_4).
- Drive (tt, 1.8 V, output held at 0.9 V, |I| in uA, same bench on the kit's hd spice;
  hd pfets are hvt): inv_1 352/158 vs hd 262/110; buf_1 352/158 vs 203/87;
  einvp/einvn_1 (two parallel stacks of 0.42/0.55) 216/79 vs 159/55; ebufn_1 (A inverter, then two parallel stacks of 0.42/0.55 as einvn_1) 196/78 vs 159/55; mux2_1 and mux2t_1 352/158 vs hd mux2_1 262/110;
  mux2i_1 352/158 vs 159/55. Drive 1 >= hd drive 1 for every cell. Drive 2 and 4 pull-up
  >= hd, pull-down 0.85-0.91x hd (2 or 4 fingers of 0.52 cap the N width).

## Transmission-gate cells (issue 4)
- mux2: input inverters on A0/A1 (data pins see gates only, each TG is driven by a
  restoring stage), full TGs (N and P on the same two nodes, gates S_B/S for A0, S/S_B
  for A1) into A_SEL_B, output inverter to X, S_B by an inverter. Every node swings rail
  to rail (full TGs, no ratioed node); X is driven by the output inverter only.
- mux2i: full TGs pass A0/A1 directly to A_SEL, output inverter to Y (the inversion of the
  output stage gives Y). No reduced swing anywhere. Data inputs are unbuffered: they drive a
  TG diffusion and, when selected, the output inverter gate; chosen for the 8-site target
  (8 devices, as against 10 in hd mux2i_1). Y is isolated from the inputs by the inverter.

## Cells
- `vetrama__inv_1`: Y = !A | pins A VGND VNB VPB VPWR Y | MP1 Y/VPWR g=A W=1.1, MN1 Y/VGND g=A W=0.84 | single stage
- `vetrama__inv_2`: Y = !A | pins A VGND VNB VPB VPWR Y | MP1 Y/VPWR g=A W=1.58, MN1 Y/VGND g=A W=1.04 | single stage
- `vetrama__inv_4`: Y = !A | pins A VGND VNB VPB VPWR Y | MP1 Y/VPWR g=A W=3.16, MN1 Y/VGND g=A W=2.08 | single stage
- `vetrama__buf_1`: X = A | pins A VGND VNB VPB VPWR X | MP1 A_B/VPWR g=A W=0.55, MN1 A_B/VGND g=A W=0.42, MP2 X/VPWR g=A_B W=0.79, MN2 X/VGND g=A_B W=0.52 | small input inverter (A_B) then output inverter of the drive
- `vetrama__buf_2`: X = A | pins A VGND VNB VPB VPWR X | MP1 A_B/VPWR g=A W=0.79, MN1 A_B/VGND g=A W=0.52, MP2 X/VPWR g=A_B W=1.58, MN2 X/VGND g=A_B W=1.04 | small input inverter (A_B) then output inverter of the drive
- `vetrama__buf_4`: X = A | pins A VGND VNB VPB VPWR X | MP1 A_B/VPWR g=A W=0.79, MN1 A_B/VGND g=A W=0.52, MP2 X/VPWR g=A_B W=3.16, MN2 X/VGND g=A_B W=2.08 | small input inverter (A_B) then output inverter of the drive
- `vetrama__conb_1`: HI = 1, LO = 0 (tie cell) | pins VGND VNB VPB VPWR HI LO | MP1 HI/VPWR g=LO W=0.55, MN1 LO/VGND g=HI W=0.42 | cross-coupled tie pair, no rail-tied gates
- `vetrama__einvp_1`: Z = TE ? !A : hi-Z | pins A TE VGND VNB VPB VPWR Z | MP1 TE_B/VPWR g=TE W=0.55, MN1 TE_B/VGND g=TE W=0.42, MP2 p1/VPWR g=A W=0.55, MP3 Z/p1 g=TE_B W=0.55, MN2 Z/n1 g=TE W=0.42, MN3 n1/VGND g=A W=0.42, MP4 p2/VPWR g=A W=0.55, MP5 Z/p2 g=TE_B W=0.55, MN4 Z/n2 g=TE W=0.42, MN5 n2/VGND g=A W=0.42 | enable inverter; parallel stacks of one-finger devices (A on the rail side, enables next to Z), each with its own stack nodes
- `vetrama__einvn_1`: Z = !TE_B ? !A : hi-Z | pins A TE_B VGND VNB VPB VPWR Z | MP1 TE/VPWR g=TE_B W=0.55, MN1 TE/VGND g=TE_B W=0.42, MP2 p1/VPWR g=A W=0.55, MP3 Z/p1 g=TE_B W=0.55, MN2 Z/n1 g=TE W=0.42, MN3 n1/VGND g=A W=0.42, MP4 p2/VPWR g=A W=0.55, MP5 Z/p2 g=TE_B W=0.55, MN4 Z/n2 g=TE W=0.42, MN5 n2/VGND g=A W=0.42 | enable inverter; parallel stacks of one-finger devices (A on the rail side, enables next to Z), each with its own stack nodes
- `vetrama__ebufn_1`: Z = !TE_B ? A : hi-Z | pins A TE_B VGND VNB VPB VPWR Z | MP1 TE/VPWR g=TE_B W=0.55, MN1 TE/VGND g=TE_B W=0.42, MP2 A_B/VPWR g=A W=0.55, MN2 A_B/VGND g=A W=0.42, MP3 p1/VPWR g=A_B W=0.55, MP4 Z/p1 g=TE_B W=0.55, MN3 Z/n1 g=TE W=0.42, MN4 n1/VGND g=A_B W=0.42, MP5 p2/VPWR g=A_B W=0.55, MP6 Z/p2 g=TE_B W=0.55, MN5 Z/n2 g=TE W=0.42, MN6 n2/VGND g=A_B W=0.42 | A inverter (A_B) and TE inverter, then the einvn_1 output (two parallel stacks of one-finger devices)
- `vetrama__einvp_2`: Z = TE ? !A : hi-Z | pins A TE VGND VNB VPB VPWR Z | MP1 TE_B/VPWR g=TE W=0.55, MN1 TE_B/VGND g=TE W=0.42, MP2 p1/VPWR g=A W=0.79, MP3 Z/p1 g=TE_B W=0.79, MN2 Z/n1 g=TE W=0.52, MN3 n1/VGND g=A W=0.52, MP4 p2/VPWR g=A W=0.79, MP5 Z/p2 g=TE_B W=0.79, MN4 Z/n2 g=TE W=0.52, MN5 n2/VGND g=A W=0.52 | enable inverter; parallel stacks of one-finger devices (A on the rail side, enables next to Z), each with its own stack nodes
- `vetrama__einvn_2`: Z = !TE_B ? !A : hi-Z | pins A TE_B VGND VNB VPB VPWR Z | MP1 TE/VPWR g=TE_B W=0.55, MN1 TE/VGND g=TE_B W=0.42, MP2 p1/VPWR g=A W=0.79, MP3 Z/p1 g=TE_B W=0.79, MN2 Z/n1 g=TE W=0.52, MN3 n1/VGND g=A W=0.52, MP4 p2/VPWR g=A W=0.79, MP5 Z/p2 g=TE_B W=0.79, MN4 Z/n2 g=TE W=0.52, MN5 n2/VGND g=A W=0.52 | enable inverter; parallel stacks of one-finger devices (A on the rail side, enables next to Z), each with its own stack nodes
- `vetrama__ebufn_2`: Z = !TE_B ? A : hi-Z | pins A TE_B VGND VNB VPB VPWR Z | MP1 TE/VPWR g=TE_B W=0.55, MN1 TE/VGND g=TE_B W=0.42, MP2 PG/VPWR g=A W=0.55, MN2 PG/pn g=A W=0.42, MN3 pn/VGND g=TE W=0.42, MP3 PG/VPWR g=TE W=0.55, MP4 np/VPWR g=A W=0.55, MP5 NG/np g=TE_B W=0.55, MN4 NG/VGND g=A W=0.42, MN5 NG/VGND g=TE_B W=0.42, MP6 Z/VPWR g=PG W=1.58, MN6 Z/VGND g=NG W=1.04 | NAND2 (PG) / NOR2 (NG) pre-driver into a stack-free output pfet/nfet; TE by a small inverter
- `vetrama__einvp_4`: Z = TE ? !A : hi-Z | pins A TE VGND VNB VPB VPWR Z | MP1 TE_B/VPWR g=TE W=0.79, MN1 TE_B/VGND g=TE W=0.52, MP2 p1/VPWR g=A W=0.79, MP3 Z/p1 g=TE_B W=0.79, MN2 Z/n1 g=TE W=0.52, MN3 n1/VGND g=A W=0.52, MP4 p2/VPWR g=A W=0.79, MP5 Z/p2 g=TE_B W=0.79, MN4 Z/n2 g=TE W=0.52, MN5 n2/VGND g=A W=0.52, MP6 p3/VPWR g=A W=0.79, MP7 Z/p3 g=TE_B W=0.79, MN6 Z/n3 g=TE W=0.52, MN7 n3/VGND g=A W=0.52, MP8 p4/VPWR g=A W=0.79, MP9 Z/p4 g=TE_B W=0.79, MN8 Z/n4 g=TE W=0.52, MN9 n4/VGND g=A W=0.52 | enable inverter; parallel stacks of one-finger devices (A on the rail side, enables next to Z), each with its own stack nodes
- `vetrama__einvn_4`: Z = !TE_B ? !A : hi-Z | pins A TE_B VGND VNB VPB VPWR Z | MP1 TE/VPWR g=TE_B W=0.79, MN1 TE/VGND g=TE_B W=0.52, MP2 p1/VPWR g=A W=0.79, MP3 Z/p1 g=TE_B W=0.79, MN2 Z/n1 g=TE W=0.52, MN3 n1/VGND g=A W=0.52, MP4 p2/VPWR g=A W=0.79, MP5 Z/p2 g=TE_B W=0.79, MN4 Z/n2 g=TE W=0.52, MN5 n2/VGND g=A W=0.52, MP6 p3/VPWR g=A W=0.79, MP7 Z/p3 g=TE_B W=0.79, MN6 Z/n3 g=TE W=0.52, MN7 n3/VGND g=A W=0.52, MP8 p4/VPWR g=A W=0.79, MP9 Z/p4 g=TE_B W=0.79, MN8 Z/n4 g=TE W=0.52, MN9 n4/VGND g=A W=0.52 | enable inverter; parallel stacks of one-finger devices (A on the rail side, enables next to Z), each with its own stack nodes
- `vetrama__ebufn_4`: Z = !TE_B ? A : hi-Z | pins A TE_B VGND VNB VPB VPWR Z | MP1 TE/VPWR g=TE_B W=0.79, MN1 TE/VGND g=TE_B W=0.52, MP2 PG/VPWR g=A W=0.79, MN2 PG/pn g=A W=0.52, MN3 pn/VGND g=TE W=0.52, MP3 PG/VPWR g=TE W=0.79, MP4 np/VPWR g=A W=0.79, MP5 NG/np g=TE_B W=0.79, MN4 NG/VGND g=A W=0.52, MN5 NG/VGND g=TE_B W=0.52, MP6 Z/VPWR g=PG W=3.16, MN6 Z/VGND g=NG W=2.08 | NAND2 (PG) / NOR2 (NG) pre-driver into a stack-free output pfet/nfet; TE by a small inverter
- `vetrama__mux2t_1`: X = S ? A1 : A0 (tri-state inverters) | pins A0 A1 S VGND VNB VPB VPWR X | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 p0/VPWR g=A0 W=0.55, MP3 A_SEL_B/p0 g=S W=0.55, MN2 A_SEL_B/n0 g=S_B W=0.42, MN3 n0/VGND g=A0 W=0.42, MP4 p1/VPWR g=A1 W=0.55, MP5 A_SEL_B/p1 g=S_B W=0.55, MN4 A_SEL_B/n1 g=S W=0.42, MN5 n1/VGND g=A1 W=0.42, MP6 X/VPWR g=A_SEL_B W=1.1, MN6 X/VGND g=A_SEL_B W=0.84 | two tri-state inverters (A0 on at S=0, A1 at S=1) sharing S_B into A_SEL_B, output inverter to X
- `vetrama__mux2_1`: X = S ? A1 : A0 (transmission gates) | pins A0 A1 S VGND VNB VPB VPWR X | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 A0_B/VPWR g=A0 W=0.55, MN2 A0_B/VGND g=A0 W=0.42, MP3 A_SEL_B/A0_B g=S W=0.55, MN3 A0_B/A_SEL_B g=S_B W=0.42, MP4 A1_B/VPWR g=A1 W=0.55, MN4 A1_B/VGND g=A1 W=0.42, MP5 A_SEL_B/A1_B g=S_B W=0.55, MN5 A1_B/A_SEL_B g=S W=0.42, MP6 X/VPWR g=A_SEL_B W=1.1, MN6 X/VGND g=A_SEL_B W=0.84 | input inverters on A0/A1 (gate-only data inputs), full TGs into A_SEL_B (full swing), output inverter to X
- `vetrama__mux2i_1`: Y = !(S ? A1 : A0) (transmission gates) | pins A0 A1 S VGND VNB VPB VPWR Y | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 A_SEL/A0 g=S W=0.55, MN2 A0/A_SEL g=S_B W=0.42, MP3 A_SEL/A1 g=S_B W=0.55, MN3 A1/A_SEL g=S W=0.42, MP4 Y/VPWR g=A_SEL W=1.1, MN4 Y/VGND g=A_SEL W=0.84 | full TGs pass A0/A1 unbuffered (full swing) to A_SEL, output inverter to Y; data inputs see TG diffusion + one gate
- `vetrama__mux2t_2`: X = S ? A1 : A0 (tri-state inverters) | pins A0 A1 S VGND VNB VPB VPWR X | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 p0/VPWR g=A0 W=0.79, MP3 A_SEL_B/p0 g=S W=0.79, MN2 A_SEL_B/n0 g=S_B W=0.52, MN3 n0/VGND g=A0 W=0.52, MP4 p1/VPWR g=A1 W=0.79, MP5 A_SEL_B/p1 g=S_B W=0.79, MN4 A_SEL_B/n1 g=S W=0.52, MN5 n1/VGND g=A1 W=0.52, MP6 X/VPWR g=A_SEL_B W=1.58, MN6 X/VGND g=A_SEL_B W=1.04 | two tri-state inverters (A0 on at S=0, A1 at S=1) sharing S_B into A_SEL_B, output inverter to X
- `vetrama__mux2_2`: X = S ? A1 : A0 (transmission gates) | pins A0 A1 S VGND VNB VPB VPWR X | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 A0_B/VPWR g=A0 W=0.79, MN2 A0_B/VGND g=A0 W=0.52, MP3 A_SEL_B/A0_B g=S W=0.79, MN3 A0_B/A_SEL_B g=S_B W=0.52, MP4 A1_B/VPWR g=A1 W=0.79, MN4 A1_B/VGND g=A1 W=0.52, MP5 A_SEL_B/A1_B g=S_B W=0.79, MN5 A1_B/A_SEL_B g=S W=0.52, MP6 X/VPWR g=A_SEL_B W=1.58, MN6 X/VGND g=A_SEL_B W=1.04 | input inverters on A0/A1 (gate-only data inputs), full TGs into A_SEL_B (full swing), output inverter to X
- `vetrama__mux2i_2`: Y = !(S ? A1 : A0) (transmission gates) | pins A0 A1 S VGND VNB VPB VPWR Y | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 A_SEL/A0 g=S W=0.79, MN2 A0/A_SEL g=S_B W=0.52, MP3 A_SEL/A1 g=S_B W=0.79, MN3 A1/A_SEL g=S W=0.52, MP4 Y/VPWR g=A_SEL W=1.58, MN4 Y/VGND g=A_SEL W=1.04 | full TGs pass A0/A1 unbuffered (full swing) to A_SEL, output inverter to Y; data inputs see TG diffusion + one gate
- `vetrama__mux2t_4`: X = S ? A1 : A0 (tri-state inverters) | pins A0 A1 S VGND VNB VPB VPWR X | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 p0/VPWR g=A0 W=0.79, MP3 A_SEL_B/p0 g=S W=0.79, MN2 A_SEL_B/n0 g=S_B W=0.52, MN3 n0/VGND g=A0 W=0.52, MP4 p1/VPWR g=A1 W=0.79, MP5 A_SEL_B/p1 g=S_B W=0.79, MN4 A_SEL_B/n1 g=S W=0.52, MN5 n1/VGND g=A1 W=0.52, MP6 X/VPWR g=A_SEL_B W=3.16, MN6 X/VGND g=A_SEL_B W=2.08 | two tri-state inverters (A0 on at S=0, A1 at S=1) sharing S_B into A_SEL_B, output inverter to X
- `vetrama__mux2_4`: X = S ? A1 : A0 (transmission gates) | pins A0 A1 S VGND VNB VPB VPWR X | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 A0_B/VPWR g=A0 W=0.79, MN2 A0_B/VGND g=A0 W=0.52, MP3 A_SEL_B/A0_B g=S W=0.79, MN3 A0_B/A_SEL_B g=S_B W=0.52, MP4 A1_B/VPWR g=A1 W=0.79, MN4 A1_B/VGND g=A1 W=0.52, MP5 A_SEL_B/A1_B g=S_B W=0.79, MN5 A1_B/A_SEL_B g=S W=0.52, MP6 X/VPWR g=A_SEL_B W=3.16, MN6 X/VGND g=A_SEL_B W=2.08 | input inverters on A0/A1 (gate-only data inputs), full TGs into A_SEL_B (full swing), output inverter to X
- `vetrama__mux2i_4`: Y = !(S ? A1 : A0) (transmission gates) | pins A0 A1 S VGND VNB VPB VPWR Y | MP1 S_B/VPWR g=S W=0.55, MN1 S_B/VGND g=S W=0.42, MP2 A_SEL/A0 g=S W=0.79, MN2 A0/A_SEL g=S_B W=0.52, MP3 A_SEL/A1 g=S_B W=0.79, MN3 A1/A_SEL g=S W=0.52, MP4 Y/VPWR g=A_SEL W=3.16, MN4 Y/VGND g=A_SEL W=2.08 | full TGs pass A0/A1 unbuffered (full swing) to A_SEL, output inverter to Y; data inputs see TG diffusion + one gate
