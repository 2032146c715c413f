v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 4 -90 -10 -70 -10 {}
T {A} -66 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
T {TE_B} -66 4 0 0 0.2 0.2 {}
L 4 -30 30 -30 50 {}
T {VGND} -44 12 0 0 0.2 0.2 {}
L 4 30 30 30 50 {}
T {VNB} 16 12 0 0 0.2 0.2 {}
L 4 30 -50 30 -30 {}
T {VPB} 16 -26 0 0 0.2 0.2 {}
L 4 -30 -50 -30 -30 {}
T {VPWR} -44 -26 0 0 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {Z} 66 -16 0 1 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=A dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=TE_B dir=in}
B 5 -32.5 47.5 -27.5 52.5 {name=VGND dir=inout}
B 5 27.5 47.5 32.5 52.5 {name=VNB dir=inout}
B 5 27.5 -52.5 32.5 -47.5 {name=VPB dir=inout}
B 5 -32.5 -52.5 -27.5 -47.5 {name=VPWR dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=Z dir=out}
T {@symname} -70 -74 0 0 0.25 0.25 {}
T {@name} 40 54 0 0 0.25 0.25 {}
T {Z = !TE_B ? A : hi-Z} -70 -100 0 0 0.18 0.18 {}
