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
N -60 0 -20 0 {lab=A}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=A}
N 20 0 50 0 {lab=VPB}
C {lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=VPB}
N 20 30 20 70 {lab=A_B}
N 20 70 20 110 {lab=A_B}
N 20 70 100 70 {lab=A_B}
C {lab_pin.sym} 100 70 0 1 {name=l4 sig_type=std_logic lab=A_B}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1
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
N -60 140 -20 140 {lab=A}
C {lab_pin.sym} -60 140 0 0 {name=l5 sig_type=std_logic lab=A}
N 20 140 50 140 {lab=VNB}
C {lab_pin.sym} 50 140 0 1 {name=l6 sig_type=std_logic lab=VNB}
N 20 170 20 200 {lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=VGND}
N 280 -60 280 -30 {lab=VPWR}
C {lab_pin.sym} 280 -60 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2
L=0.15
W=3.16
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
N 200 0 240 0 {lab=A_B}
C {lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=A_B}
N 280 0 310 0 {lab=VPB}
C {lab_pin.sym} 310 0 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 280 30 280 70 {lab=X}
N 280 70 280 110 {lab=X}
N 280 70 360 70 {lab=X}
C {lab_pin.sym} 360 70 0 1 {name=l11 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 140 0 0 {name=MN2
L=0.15
W=2.08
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
N 200 140 240 140 {lab=A_B}
C {lab_pin.sym} 200 140 0 0 {name=l12 sig_type=std_logic lab=A_B}
N 280 140 310 140 {lab=VNB}
C {lab_pin.sym} 310 140 0 1 {name=l13 sig_type=std_logic lab=VNB}
N 280 170 280 200 {lab=VGND}
C {lab_pin.sym} 280 200 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VPWR}
C {iopin.sym} -260 -260 0 0 {name=p2 lab=VPB}
C {iopin.sym} -140 -260 0 0 {name=p3 lab=VNB}
C {iopin.sym} -20 -260 0 0 {name=p4 lab=VGND}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=A}
C {opin.sym} 560 -60 0 0 {name=p6 lab=X}
T {vetrama__buf_4   X = A} -380 -560 0 0 0.5 0.5 {}
T {Sizing: total W per device in um (L=0.15, nf=1, the engine folds): N band <= 0.52, P band <= 0.79.} -380 -510 0 0 0.3 0.3 {}
T {Every finger >= 0.42 (not the DRC minimum 0.36): the kit's ngspice models (combined/continuous,} -380 -490 0 0 0.3 0.3 {}
T {nshort/pshort) have no bin below W=0.42 at L=0.15, so a 0.36 device or finger cannot be simulated,} -380 -470 0 0 0.3 0.3 {}
T {neither from this schematic nor from an extracted layout.} -380 -450 0 0 0.3 0.3 {}
T {Design: Input stage N 0.52 / P 0.79 (one finger: the input sees one gate pair; the full band sets VM} -380 -420 0 0 0.3 0.3 {}
T {and gives the smallest sigma(VM) of one finger), output stage N 2.08 / P 3.16 (drive 4).} -380 -400 0 0 0.3 0.3 {}
