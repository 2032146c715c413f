v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=VPWR}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.15
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -60 0 -20 0 {lab=TE}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=TE}
N 20 0 50 0 {lab=VPB}
C {lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=VPB}
N 20 30 20 70 {lab=TE_B}
N 20 70 20 110 {lab=TE_B}
N 20 70 100 70 {lab=TE_B}
C {lab_pin.sym} 100 70 0 1 {name=l4 sig_type=std_logic lab=TE_B}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -60 140 -20 140 {lab=TE}
C {lab_pin.sym} -60 140 0 0 {name=l5 sig_type=std_logic lab=TE}
N 20 140 50 140 {lab=VNB}
C {lab_pin.sym} 50 140 0 1 {name=l6 sig_type=std_logic lab=VNB}
N 20 170 20 200 {lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=VGND}
N 280 -60 280 -30 {lab=VPWR}
C {lab_pin.sym} 280 -60 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2
L=0.15
W=0.73
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 200 0 240 0 {lab=TE_B}
C {lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=TE_B}
N 280 0 310 0 {lab=VPB}
C {lab_pin.sym} 310 0 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 280 30 280 50 {lab=p1}
N 280 50 280 70 {lab=p1}
N 280 50 320 50 {lab=p1}
C {lab_pin.sym} 320 50 0 1 {name=l11 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MP3
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 200 100 240 100 {lab=A}
C {lab_pin.sym} 200 100 0 0 {name=l12 sig_type=std_logic lab=A}
N 280 100 310 100 {lab=VPB}
C {lab_pin.sym} 310 100 0 1 {name=l13 sig_type=std_logic lab=VPB}
N 280 130 280 170 {lab=Z}
N 280 170 280 210 {lab=Z}
N 280 170 360 170 {lab=Z}
C {lab_pin.sym} 360 170 0 1 {name=l14 sig_type=std_logic lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=MN2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 200 240 240 240 {lab=A}
C {lab_pin.sym} 200 240 0 0 {name=l15 sig_type=std_logic lab=A}
N 280 240 310 240 {lab=VNB}
C {lab_pin.sym} 310 240 0 1 {name=l16 sig_type=std_logic lab=VNB}
N 280 270 280 290 {lab=n1}
N 280 290 280 310 {lab=n1}
N 280 290 320 290 {lab=n1}
C {lab_pin.sym} 320 290 0 1 {name=l17 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=MN3
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 200 340 240 340 {lab=TE}
C {lab_pin.sym} 200 340 0 0 {name=l18 sig_type=std_logic lab=TE}
N 280 340 310 340 {lab=VNB}
C {lab_pin.sym} 310 340 0 1 {name=l19 sig_type=std_logic lab=VNB}
N 280 370 280 400 {lab=VGND}
C {lab_pin.sym} 280 400 0 1 {name=l20 sig_type=std_logic lab=VGND}
N 540 -60 540 -30 {lab=VPWR}
C {lab_pin.sym} 540 -60 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP4
L=0.15
W=0.73
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 0 500 0 {lab=TE_B}
C {lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=TE_B}
N 540 0 570 0 {lab=VPB}
C {lab_pin.sym} 570 0 0 1 {name=l23 sig_type=std_logic lab=VPB}
N 540 30 540 50 {lab=p1}
N 540 50 540 70 {lab=p1}
N 540 50 580 50 {lab=p1}
C {lab_pin.sym} 580 50 0 1 {name=l24 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MP5
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 100 500 100 {lab=A}
C {lab_pin.sym} 460 100 0 0 {name=l25 sig_type=std_logic lab=A}
N 540 100 570 100 {lab=VPB}
C {lab_pin.sym} 570 100 0 1 {name=l26 sig_type=std_logic lab=VPB}
N 540 130 540 170 {lab=Z}
N 540 170 540 210 {lab=Z}
N 540 170 620 170 {lab=Z}
C {lab_pin.sym} 620 170 0 1 {name=l27 sig_type=std_logic lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MN4
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 240 500 240 {lab=A}
C {lab_pin.sym} 460 240 0 0 {name=l28 sig_type=std_logic lab=A}
N 540 240 570 240 {lab=VNB}
C {lab_pin.sym} 570 240 0 1 {name=l29 sig_type=std_logic lab=VNB}
N 540 270 540 290 {lab=n1}
N 540 290 540 310 {lab=n1}
N 540 290 580 290 {lab=n1}
C {lab_pin.sym} 580 290 0 1 {name=l30 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 520 340 0 0 {name=MN5
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 340 500 340 {lab=TE}
C {lab_pin.sym} 460 340 0 0 {name=l31 sig_type=std_logic lab=TE}
N 540 340 570 340 {lab=VNB}
C {lab_pin.sym} 570 340 0 1 {name=l32 sig_type=std_logic lab=VNB}
N 540 370 540 400 {lab=VGND}
C {lab_pin.sym} 540 400 0 1 {name=l33 sig_type=std_logic lab=VGND}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VPWR}
C {iopin.sym} -260 -260 0 0 {name=p2 lab=VPB}
C {iopin.sym} -140 -260 0 0 {name=p3 lab=VNB}
C {iopin.sym} -20 -260 0 0 {name=p4 lab=VGND}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=A}
C {ipin.sym} -200 0 0 0 {name=p6 lab=TE}
C {opin.sym} 820 -60 0 0 {name=p7 lab=Z}
T {vetrama__einvp_2   Z = TE ? !A : hi-Z} -380 -560 0 0 0.5 0.5 {}
T {Sizing: total W per device in um (L=0.15, nf=1, the engine folds): N band <= 0.52, P band <= 0.79.} -380 -510 0 0 0.3 0.3 {}
T {Every finger >= 0.42 (not the DRC minimum 0.36): the kit's ngspice models (combined/continuous,} -380 -490 0 0 0.3 0.3 {}
T {nshort/pshort) have no bin below W=0.42 at L=0.15, so a 0.36 device or finger cannot be simulated,} -380 -470 0 0 0.3 0.3 {}
T {neither from this schematic nor from an extracted layout.} -380 -450 0 0 0.3 0.3 {}
T {Design: TE_B inverter N 0.42 / P 0.55; output (drive 2): 2 N stacks of 2 x 0.52 and 2 P stacks of} -380 -420 0 0 0.3 0.3 {}
T {0.79 (data) and 0.73 (enable) in series, sharing one inner node per row, enables on the rail side (A} -380 -400 0 0 0.3 0.3 {}
T {next to Z): the P enables narrower than the band by the high poly strap's notch, so that each N and} -380 -380 0 0 0.3 0.3 {}
T {P enable share a split gate column (N halves joined by a low poly strap, P halves by a high one, as} -380 -360 0 0 0.3 0.3 {}
T {hd's einvp_2; 7 sites, 9 otherwise). A meets the output stack first: its devices are full-band} -380 -340 0 0 0.3 0.3 {}
T {fingers.} -380 -320 0 0 0.3 0.3 {}
