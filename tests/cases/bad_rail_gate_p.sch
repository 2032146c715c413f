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
N 20 30 20 50 {lab=p1}
N 20 50 20 70 {lab=p1}
N 20 50 60 50 {lab=p1}
C {lab_pin.sym} 60 50 0 1 {name=l4 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP2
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
N -60 100 -20 100 {lab=VGND}
C {lab_pin.sym} -60 100 0 0 {name=l5 sig_type=std_logic lab=VGND}
N 20 100 50 100 {lab=VPB}
C {lab_pin.sym} 50 100 0 1 {name=l6 sig_type=std_logic lab=VPB}
N 20 130 20 170 {lab=Y}
N 20 170 20 210 {lab=Y}
N 20 170 100 170 {lab=Y}
C {lab_pin.sym} 100 170 0 1 {name=l7 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN1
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
N -60 240 -20 240 {lab=A}
C {lab_pin.sym} -60 240 0 0 {name=l8 sig_type=std_logic lab=A}
N 20 240 50 240 {lab=VNB}
C {lab_pin.sym} 50 240 0 1 {name=l9 sig_type=std_logic lab=VNB}
N 20 270 20 300 {lab=VGND}
C {lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VPWR}
C {iopin.sym} -260 -260 0 0 {name=p2 lab=VPB}
C {iopin.sym} -140 -260 0 0 {name=p3 lab=VNB}
C {iopin.sym} -20 -260 0 0 {name=p4 lab=VGND}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=A}
C {opin.sym} 300 -60 0 0 {name=p6 lab=Y}
T {bad_rail_gate_p   (bad input: must be rejected)} -380 -400 0 0 0.5 0.5 {}
T {MP2's gate is on VGND (an always-on pfet in series): a gate tied to a supply rail.} -380 -350 0 0 0.3 0.3 {}
