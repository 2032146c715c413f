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
C {sky130_fd_pr/pfet_01v8.sym} 300 110 0 0 {name=MP2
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
N 240 110 280 110 {lab=S}
C {lab_pin.sym} 240 110 0 0 {name=l8 sig_type=std_logic lab=S}
N 320 110 350 110 {lab=VPB}
C {lab_pin.sym} 350 110 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 110 0 0 {name=MN2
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
N 440 110 480 110 {lab=S_B}
C {lab_pin.sym} 440 110 0 0 {name=l10 sig_type=std_logic lab=S_B}
N 520 110 550 110 {lab=VNB}
C {lab_pin.sym} 550 110 0 1 {name=l11 sig_type=std_logic lab=VNB}
N 320 80 320 40 {lab=A0}
N 520 80 520 40 {lab=A0}
N 320 40 410 40 {lab=A0}
N 410 40 520 40 {lab=A0}
C {lab_pin.sym} 410 40 0 1 {name=l12 sig_type=std_logic lab=A0}
N 320 140 320 180 {lab=A_SEL}
N 520 140 520 180 {lab=A_SEL}
N 320 180 410 180 {lab=A_SEL}
N 410 180 520 180 {lab=A_SEL}
C {lab_pin.sym} 410 180 0 1 {name=l13 sig_type=std_logic lab=A_SEL}
C {sky130_fd_pr/pfet_01v8.sym} 720 110 0 0 {name=MP3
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
N 660 110 700 110 {lab=S_B}
C {lab_pin.sym} 660 110 0 0 {name=l14 sig_type=std_logic lab=S_B}
N 740 110 770 110 {lab=VPB}
C {lab_pin.sym} 770 110 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 920 110 0 0 {name=MN3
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
N 860 110 900 110 {lab=S}
C {lab_pin.sym} 860 110 0 0 {name=l16 sig_type=std_logic lab=S}
N 940 110 970 110 {lab=VNB}
C {lab_pin.sym} 970 110 0 1 {name=l17 sig_type=std_logic lab=VNB}
N 740 80 740 40 {lab=A1}
N 940 80 940 40 {lab=A1}
N 740 40 830 40 {lab=A1}
N 830 40 940 40 {lab=A1}
C {lab_pin.sym} 830 40 0 1 {name=l18 sig_type=std_logic lab=A1}
N 740 140 740 180 {lab=A_SEL}
N 940 140 940 180 {lab=A_SEL}
N 740 180 830 180 {lab=A_SEL}
N 830 180 940 180 {lab=A_SEL}
C {lab_pin.sym} 830 180 0 1 {name=l19 sig_type=std_logic lab=A_SEL}
N 1120 -60 1120 -30 {lab=VPWR}
C {lab_pin.sym} 1120 -60 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP4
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
N 1040 0 1080 0 {lab=A_SEL}
C {lab_pin.sym} 1040 0 0 0 {name=l21 sig_type=std_logic lab=A_SEL}
N 1120 0 1150 0 {lab=VPB}
C {lab_pin.sym} 1150 0 0 1 {name=l22 sig_type=std_logic lab=VPB}
N 1120 30 1120 70 {lab=Y}
N 1120 70 1120 110 {lab=Y}
N 1120 70 1200 70 {lab=Y}
C {lab_pin.sym} 1200 70 0 1 {name=l23 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=MN4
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
N 1040 140 1080 140 {lab=A_SEL}
C {lab_pin.sym} 1040 140 0 0 {name=l24 sig_type=std_logic lab=A_SEL}
N 1120 140 1150 140 {lab=VNB}
C {lab_pin.sym} 1150 140 0 1 {name=l25 sig_type=std_logic lab=VNB}
N 1120 170 1120 200 {lab=VGND}
C {lab_pin.sym} 1120 200 0 1 {name=l26 sig_type=std_logic lab=VGND}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VPWR}
C {iopin.sym} -260 -260 0 0 {name=p2 lab=VPB}
C {iopin.sym} -140 -260 0 0 {name=p3 lab=VNB}
C {iopin.sym} -20 -260 0 0 {name=p4 lab=VGND}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=A0}
C {ipin.sym} -200 0 0 0 {name=p6 lab=A1}
C {ipin.sym} -200 60 0 0 {name=p7 lab=S}
C {opin.sym} 1400 -60 0 0 {name=p8 lab=Y}
T {vetrama__mux2i_2   Y = !(S ? A1 : A0) (transmission gates)} -380 -560 0 0 0.5 0.5 {}
T {Sizing: total W per device in um (L=0.15, nf=1, the engine folds): N band <= 0.52, P band <= 0.79.} -380 -510 0 0 0.3 0.3 {}
T {Every finger >= 0.42 (not the DRC minimum 0.36): the kit's ngspice models (combined/continuous,} -380 -490 0 0 0.3 0.3 {}
T {nshort/pshort) have no bin below W=0.42 at L=0.15, so a 0.36 device or finger cannot be simulated,} -380 -470 0 0 0.3 0.3 {}
T {neither from this schematic nor from an extracted layout.} -380 -450 0 0 0.3 0.3 {}
T {Design: TG mux with a restoring output inverter: full TGs (N 0.52 / P 0.79) pass A0/A1 with full} -380 -420 0 0 0.3 0.3 {}
T {swing to A_SEL, the output inverter N 1.04 / P 1.58 (drive 2) drives Y and sets the data paths' VM} -380 -400 0 0 0.3 0.3 {}
T {(output isolated from the inputs). The data inputs are not buffered (they see a TG diffusion plus} -380 -380 0 0 0.3 0.3 {}
T {the output inverter's gate): 8 devices against hd mux2i's 10, for area; the inversion comes free} -380 -360 0 0 0.3 0.3 {}
T {from the output stage. No node has a reduced swing. S_B inverter N 0.42 / P 0.55.} -380 -340 0 0 0.3 0.3 {}
