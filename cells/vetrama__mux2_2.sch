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
N -60 0 -20 0 {lab=S}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=S}
N 20 0 50 0 {lab=VPB}
C {lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=VPB}
N 20 30 20 70 {lab=S_B}
N 20 70 20 110 {lab=S_B}
N 20 70 100 70 {lab=S_B}
C {lab_pin.sym} 100 70 0 1 {name=l4 sig_type=std_logic lab=S_B}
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
N -60 140 -20 140 {lab=S}
C {lab_pin.sym} -60 140 0 0 {name=l5 sig_type=std_logic lab=S}
N 20 140 50 140 {lab=VNB}
C {lab_pin.sym} 50 140 0 1 {name=l6 sig_type=std_logic lab=VNB}
N 20 170 20 200 {lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=VGND}
N 280 -60 280 -30 {lab=VPWR}
C {lab_pin.sym} 280 -60 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2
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
N 200 0 240 0 {lab=A0}
C {lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=A0}
N 280 0 310 0 {lab=VPB}
C {lab_pin.sym} 310 0 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 280 30 280 70 {lab=A0_B}
N 280 70 280 110 {lab=A0_B}
N 280 70 360 70 {lab=A0_B}
C {lab_pin.sym} 360 70 0 1 {name=l11 sig_type=std_logic lab=A0_B}
C {sky130_fd_pr/nfet_01v8.sym} 260 140 0 0 {name=MN2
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
N 200 140 240 140 {lab=A0}
C {lab_pin.sym} 200 140 0 0 {name=l12 sig_type=std_logic lab=A0}
N 280 140 310 140 {lab=VNB}
C {lab_pin.sym} 310 140 0 1 {name=l13 sig_type=std_logic lab=VNB}
N 280 170 280 200 {lab=VGND}
C {lab_pin.sym} 280 200 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 560 110 0 0 {name=MP3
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
N 500 110 540 110 {lab=S}
C {lab_pin.sym} 500 110 0 0 {name=l15 sig_type=std_logic lab=S}
N 580 110 610 110 {lab=VPB}
C {lab_pin.sym} 610 110 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 760 110 0 0 {name=MN3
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
N 700 110 740 110 {lab=S_B}
C {lab_pin.sym} 700 110 0 0 {name=l17 sig_type=std_logic lab=S_B}
N 780 110 810 110 {lab=VNB}
C {lab_pin.sym} 810 110 0 1 {name=l18 sig_type=std_logic lab=VNB}
N 580 80 580 40 {lab=A0_B}
N 780 80 780 40 {lab=A0_B}
N 580 40 670 40 {lab=A0_B}
N 670 40 780 40 {lab=A0_B}
C {lab_pin.sym} 670 40 0 1 {name=l19 sig_type=std_logic lab=A0_B}
N 580 140 580 180 {lab=A_SEL_B}
N 780 140 780 180 {lab=A_SEL_B}
N 580 180 670 180 {lab=A_SEL_B}
N 670 180 780 180 {lab=A_SEL_B}
C {lab_pin.sym} 670 180 0 1 {name=l20 sig_type=std_logic lab=A_SEL_B}
N 960 -60 960 -30 {lab=VPWR}
C {lab_pin.sym} 960 -60 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=MP4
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
N 880 0 920 0 {lab=A1}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=A1}
N 960 0 990 0 {lab=VPB}
C {lab_pin.sym} 990 0 0 1 {name=l23 sig_type=std_logic lab=VPB}
N 960 30 960 70 {lab=A1_B}
N 960 70 960 110 {lab=A1_B}
N 960 70 1040 70 {lab=A1_B}
C {lab_pin.sym} 1040 70 0 1 {name=l24 sig_type=std_logic lab=A1_B}
C {sky130_fd_pr/nfet_01v8.sym} 940 140 0 0 {name=MN4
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
N 880 140 920 140 {lab=A1}
C {lab_pin.sym} 880 140 0 0 {name=l25 sig_type=std_logic lab=A1}
N 960 140 990 140 {lab=VNB}
C {lab_pin.sym} 990 140 0 1 {name=l26 sig_type=std_logic lab=VNB}
N 960 170 960 200 {lab=VGND}
C {lab_pin.sym} 960 200 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1240 110 0 0 {name=MP5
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
N 1180 110 1220 110 {lab=S_B}
C {lab_pin.sym} 1180 110 0 0 {name=l28 sig_type=std_logic lab=S_B}
N 1260 110 1290 110 {lab=VPB}
C {lab_pin.sym} 1290 110 0 1 {name=l29 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 110 0 0 {name=MN5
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
N 1380 110 1420 110 {lab=S}
C {lab_pin.sym} 1380 110 0 0 {name=l30 sig_type=std_logic lab=S}
N 1460 110 1490 110 {lab=VNB}
C {lab_pin.sym} 1490 110 0 1 {name=l31 sig_type=std_logic lab=VNB}
N 1260 80 1260 40 {lab=A1_B}
N 1460 80 1460 40 {lab=A1_B}
N 1260 40 1350 40 {lab=A1_B}
N 1350 40 1460 40 {lab=A1_B}
C {lab_pin.sym} 1350 40 0 1 {name=l32 sig_type=std_logic lab=A1_B}
N 1260 140 1260 180 {lab=A_SEL_B}
N 1460 140 1460 180 {lab=A_SEL_B}
N 1260 180 1350 180 {lab=A_SEL_B}
N 1350 180 1460 180 {lab=A_SEL_B}
C {lab_pin.sym} 1350 180 0 1 {name=l33 sig_type=std_logic lab=A_SEL_B}
N 1640 -60 1640 -30 {lab=VPWR}
C {lab_pin.sym} 1640 -60 0 1 {name=l34 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=MP6
L=0.15
W=1.58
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
N 1560 0 1600 0 {lab=A_SEL_B}
C {lab_pin.sym} 1560 0 0 0 {name=l35 sig_type=std_logic lab=A_SEL_B}
N 1640 0 1670 0 {lab=VPB}
C {lab_pin.sym} 1670 0 0 1 {name=l36 sig_type=std_logic lab=VPB}
N 1640 30 1640 70 {lab=X}
N 1640 70 1640 110 {lab=X}
N 1640 70 1720 70 {lab=X}
C {lab_pin.sym} 1720 70 0 1 {name=l37 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 140 0 0 {name=MN6
L=0.15
W=1.04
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
N 1560 140 1600 140 {lab=A_SEL_B}
C {lab_pin.sym} 1560 140 0 0 {name=l38 sig_type=std_logic lab=A_SEL_B}
N 1640 140 1670 140 {lab=VNB}
C {lab_pin.sym} 1670 140 0 1 {name=l39 sig_type=std_logic lab=VNB}
N 1640 170 1640 200 {lab=VGND}
C {lab_pin.sym} 1640 200 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VPWR}
C {iopin.sym} -260 -260 0 0 {name=p2 lab=VPB}
C {iopin.sym} -140 -260 0 0 {name=p3 lab=VNB}
C {iopin.sym} -20 -260 0 0 {name=p4 lab=VGND}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=A0}
C {ipin.sym} -200 0 0 0 {name=p6 lab=A1}
C {ipin.sym} -200 60 0 0 {name=p7 lab=S}
C {opin.sym} 1920 -60 0 0 {name=p8 lab=X}
T {vetrama__mux2_2   X = S ? A1 : A0 (transmission gates)} -380 -560 0 0 0.5 0.5 {}
T {Sizing: total W per device in um (L=0.15, nf=1, the engine folds): N band <= 0.52, P band <= 0.79.} -380 -510 0 0 0.3 0.3 {}
T {Every finger >= 0.42 (not the DRC minimum 0.36): the kit's ngspice models (combined/continuous,} -380 -490 0 0 0.3 0.3 {}
T {nshort/pshort) have no bin below W=0.42 at L=0.15, so a 0.36 device or finger cannot be simulated,} -380 -470 0 0 0.3 0.3 {}
T {neither from this schematic nor from an extracted layout.} -380 -450 0 0 0.3 0.3 {}
T {Design: Buffered TG mux: input inverters on A0/A1 (N 0.52 / P 0.79, the stage each data input meets} -380 -420 0 0 0.3 0.3 {}
T {first: one full-band finger sets VM and sigma(VM)) so the data pins see gates only and every TG is} -380 -400 0 0 0.3 0.3 {}
T {driven by a restoring stage; full TGs (N 0.52 / P 0.79, gates S_B/S and S/S_B) into A_SEL_B (full} -380 -380 0 0 0.3 0.3 {}
T {rail-to-rail swing, no ratioed node); output inverter N 1.04 / P 1.58 (drive 2) drives X, so X never} -380 -360 0 0 0.3 0.3 {}
T {sees the TG resistance and A_SEL_B is isolated from the load. S_B inverter N 0.42 / P 0.55.} -380 -340 0 0 0.3 0.3 {}
