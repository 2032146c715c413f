v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
T {A0} -66 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {A1} -66 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {S} -66 14 0 0 0.2 0.2 {}
L 4 -30 40 -30 60 {}
T {VGND} -44 22 0 0 0.2 0.2 {}
L 4 30 40 30 60 {}
T {VNB} 16 22 0 0 0.2 0.2 {}
L 4 30 -60 30 -40 {}
T {VPB} 16 -36 0 0 0.2 0.2 {}
L 4 -30 -60 -30 -40 {}
T {VPWR} -44 -36 0 0 0.2 0.2 {}
L 4 70 -20 90 -20 {}
T {X} 66 -26 0 1 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=A0 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=A1 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=S dir=in}
B 5 -32.5 57.5 -27.5 62.5 {name=VGND dir=inout}
B 5 27.5 57.5 32.5 62.5 {name=VNB dir=inout}
B 5 27.5 -62.5 32.5 -57.5 {name=VPB dir=inout}
B 5 -32.5 -62.5 -27.5 -57.5 {name=VPWR dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=X dir=out}
T {@symname} -70 -84 0 0 0.25 0.25 {}
T {@name} 40 64 0 0 0.25 0.25 {}
T {X = S ? A1 : A0 (tri-state inverters)} -70 -110 0 0 0.18 0.18 {}
