v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=D}
N 0 30 0 60 {lab=S}
N 0 0 40 0 {lab=VNB}
N -20 0 -60 0 {lab=G}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -60 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 0 0 0 {name=p4 lab=VNB}
