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
N -60 0 -20 0 {lab=A6}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=A6}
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
N -60 100 -20 100 {lab=A12}
C {lab_pin.sym} -60 100 0 0 {name=l5 sig_type=std_logic lab=A12}
N 20 100 50 100 {lab=VPB}
C {lab_pin.sym} 50 100 0 1 {name=l6 sig_type=std_logic lab=VPB}
N 20 130 20 150 {lab=p2}
N 20 150 20 170 {lab=p2}
N 20 150 60 150 {lab=p2}
C {lab_pin.sym} 60 150 0 1 {name=l7 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3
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
N -60 200 -20 200 {lab=A5}
C {lab_pin.sym} -60 200 0 0 {name=l8 sig_type=std_logic lab=A5}
N 20 200 50 200 {lab=VPB}
C {lab_pin.sym} 50 200 0 1 {name=l9 sig_type=std_logic lab=VPB}
N 20 230 20 250 {lab=p3}
N 20 250 20 270 {lab=p3}
N 20 250 60 250 {lab=p3}
C {lab_pin.sym} 60 250 0 1 {name=l10 sig_type=std_logic lab=p3}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4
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
N -60 300 -20 300 {lab=A11}
C {lab_pin.sym} -60 300 0 0 {name=l11 sig_type=std_logic lab=A11}
N 20 300 50 300 {lab=VPB}
C {lab_pin.sym} 50 300 0 1 {name=l12 sig_type=std_logic lab=VPB}
N 20 330 20 350 {lab=p4}
N 20 350 20 370 {lab=p4}
N 20 350 60 350 {lab=p4}
C {lab_pin.sym} 60 350 0 1 {name=l13 sig_type=std_logic lab=p4}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5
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
N -60 400 -20 400 {lab=A4}
C {lab_pin.sym} -60 400 0 0 {name=l14 sig_type=std_logic lab=A4}
N 20 400 50 400 {lab=VPB}
C {lab_pin.sym} 50 400 0 1 {name=l15 sig_type=std_logic lab=VPB}
N 20 430 20 450 {lab=p5}
N 20 450 20 470 {lab=p5}
N 20 450 60 450 {lab=p5}
C {lab_pin.sym} 60 450 0 1 {name=l16 sig_type=std_logic lab=p5}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP6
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
N -60 500 -20 500 {lab=A10}
C {lab_pin.sym} -60 500 0 0 {name=l17 sig_type=std_logic lab=A10}
N 20 500 50 500 {lab=VPB}
C {lab_pin.sym} 50 500 0 1 {name=l18 sig_type=std_logic lab=VPB}
N 20 530 20 550 {lab=p6}
N 20 550 20 570 {lab=p6}
N 20 550 60 550 {lab=p6}
C {lab_pin.sym} 60 550 0 1 {name=l19 sig_type=std_logic lab=p6}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP7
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
N -60 600 -20 600 {lab=A3}
C {lab_pin.sym} -60 600 0 0 {name=l20 sig_type=std_logic lab=A3}
N 20 600 50 600 {lab=VPB}
C {lab_pin.sym} 50 600 0 1 {name=l21 sig_type=std_logic lab=VPB}
N 20 630 20 650 {lab=p7}
N 20 650 20 670 {lab=p7}
N 20 650 60 650 {lab=p7}
C {lab_pin.sym} 60 650 0 1 {name=l22 sig_type=std_logic lab=p7}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP8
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
N -60 700 -20 700 {lab=A9}
C {lab_pin.sym} -60 700 0 0 {name=l23 sig_type=std_logic lab=A9}
N 20 700 50 700 {lab=VPB}
C {lab_pin.sym} 50 700 0 1 {name=l24 sig_type=std_logic lab=VPB}
N 20 730 20 750 {lab=p8}
N 20 750 20 770 {lab=p8}
N 20 750 60 750 {lab=p8}
C {lab_pin.sym} 60 750 0 1 {name=l25 sig_type=std_logic lab=p8}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP9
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
N -60 800 -20 800 {lab=A2}
C {lab_pin.sym} -60 800 0 0 {name=l26 sig_type=std_logic lab=A2}
N 20 800 50 800 {lab=VPB}
C {lab_pin.sym} 50 800 0 1 {name=l27 sig_type=std_logic lab=VPB}
N 20 830 20 850 {lab=p9}
N 20 850 20 870 {lab=p9}
N 20 850 60 850 {lab=p9}
C {lab_pin.sym} 60 850 0 1 {name=l28 sig_type=std_logic lab=p9}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP10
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
N -60 900 -20 900 {lab=A8}
C {lab_pin.sym} -60 900 0 0 {name=l29 sig_type=std_logic lab=A8}
N 20 900 50 900 {lab=VPB}
C {lab_pin.sym} 50 900 0 1 {name=l30 sig_type=std_logic lab=VPB}
N 20 930 20 950 {lab=p10}
N 20 950 20 970 {lab=p10}
N 20 950 60 950 {lab=p10}
C {lab_pin.sym} 60 950 0 1 {name=l31 sig_type=std_logic lab=p10}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP11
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
N -60 1000 -20 1000 {lab=A1}
C {lab_pin.sym} -60 1000 0 0 {name=l32 sig_type=std_logic lab=A1}
N 20 1000 50 1000 {lab=VPB}
C {lab_pin.sym} 50 1000 0 1 {name=l33 sig_type=std_logic lab=VPB}
N 20 1030 20 1050 {lab=p11}
N 20 1050 20 1070 {lab=p11}
N 20 1050 60 1050 {lab=p11}
C {lab_pin.sym} 60 1050 0 1 {name=l34 sig_type=std_logic lab=p11}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP12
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
N -60 1100 -20 1100 {lab=A7}
C {lab_pin.sym} -60 1100 0 0 {name=l35 sig_type=std_logic lab=A7}
N 20 1100 50 1100 {lab=VPB}
C {lab_pin.sym} 50 1100 0 1 {name=l36 sig_type=std_logic lab=VPB}
N 20 1130 20 1170 {lab=Y}
N 20 1170 20 1210 {lab=Y}
N 20 1170 100 1170 {lab=Y}
C {lab_pin.sym} 100 1170 0 1 {name=l37 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MN1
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
N -60 1240 -20 1240 {lab=A1}
C {lab_pin.sym} -60 1240 0 0 {name=l38 sig_type=std_logic lab=A1}
N 20 1240 50 1240 {lab=VNB}
C {lab_pin.sym} 50 1240 0 1 {name=l39 sig_type=std_logic lab=VNB}
N 20 1270 20 1290 {lab=n1}
N 20 1290 20 1310 {lab=n1}
N 20 1290 60 1290 {lab=n1}
C {lab_pin.sym} 60 1290 0 1 {name=l40 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=MN2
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
N -60 1340 -20 1340 {lab=A2}
C {lab_pin.sym} -60 1340 0 0 {name=l41 sig_type=std_logic lab=A2}
N 20 1340 50 1340 {lab=VNB}
C {lab_pin.sym} 50 1340 0 1 {name=l42 sig_type=std_logic lab=VNB}
N 20 1370 20 1390 {lab=n2}
N 20 1390 20 1410 {lab=n2}
N 20 1390 60 1390 {lab=n2}
C {lab_pin.sym} 60 1390 0 1 {name=l43 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MN3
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
N -60 1440 -20 1440 {lab=A3}
C {lab_pin.sym} -60 1440 0 0 {name=l44 sig_type=std_logic lab=A3}
N 20 1440 50 1440 {lab=VNB}
C {lab_pin.sym} 50 1440 0 1 {name=l45 sig_type=std_logic lab=VNB}
N 20 1470 20 1490 {lab=n3}
N 20 1490 20 1510 {lab=n3}
N 20 1490 60 1490 {lab=n3}
C {lab_pin.sym} 60 1490 0 1 {name=l46 sig_type=std_logic lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MN4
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
N -60 1540 -20 1540 {lab=A4}
C {lab_pin.sym} -60 1540 0 0 {name=l47 sig_type=std_logic lab=A4}
N 20 1540 50 1540 {lab=VNB}
C {lab_pin.sym} 50 1540 0 1 {name=l48 sig_type=std_logic lab=VNB}
N 20 1570 20 1590 {lab=n4}
N 20 1590 20 1610 {lab=n4}
N 20 1590 60 1590 {lab=n4}
C {lab_pin.sym} 60 1590 0 1 {name=l49 sig_type=std_logic lab=n4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MN5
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
N -60 1640 -20 1640 {lab=A5}
C {lab_pin.sym} -60 1640 0 0 {name=l50 sig_type=std_logic lab=A5}
N 20 1640 50 1640 {lab=VNB}
C {lab_pin.sym} 50 1640 0 1 {name=l51 sig_type=std_logic lab=VNB}
N 20 1670 20 1690 {lab=n5}
N 20 1690 20 1710 {lab=n5}
N 20 1690 60 1690 {lab=n5}
C {lab_pin.sym} 60 1690 0 1 {name=l52 sig_type=std_logic lab=n5}
C {sky130_fd_pr/nfet_01v8.sym} 0 1740 0 0 {name=MN6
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
N -60 1740 -20 1740 {lab=A6}
C {lab_pin.sym} -60 1740 0 0 {name=l53 sig_type=std_logic lab=A6}
N 20 1740 50 1740 {lab=VNB}
C {lab_pin.sym} 50 1740 0 1 {name=l54 sig_type=std_logic lab=VNB}
N 20 1770 20 1790 {lab=n6}
N 20 1790 20 1810 {lab=n6}
N 20 1790 60 1790 {lab=n6}
C {lab_pin.sym} 60 1790 0 1 {name=l55 sig_type=std_logic lab=n6}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=MN7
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
N -60 1840 -20 1840 {lab=A7}
C {lab_pin.sym} -60 1840 0 0 {name=l56 sig_type=std_logic lab=A7}
N 20 1840 50 1840 {lab=VNB}
C {lab_pin.sym} 50 1840 0 1 {name=l57 sig_type=std_logic lab=VNB}
N 20 1870 20 1890 {lab=n7}
N 20 1890 20 1910 {lab=n7}
N 20 1890 60 1890 {lab=n7}
C {lab_pin.sym} 60 1890 0 1 {name=l58 sig_type=std_logic lab=n7}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=MN8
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
N -60 1940 -20 1940 {lab=A8}
C {lab_pin.sym} -60 1940 0 0 {name=l59 sig_type=std_logic lab=A8}
N 20 1940 50 1940 {lab=VNB}
C {lab_pin.sym} 50 1940 0 1 {name=l60 sig_type=std_logic lab=VNB}
N 20 1970 20 1990 {lab=n8}
N 20 1990 20 2010 {lab=n8}
N 20 1990 60 1990 {lab=n8}
C {lab_pin.sym} 60 1990 0 1 {name=l61 sig_type=std_logic lab=n8}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=MN9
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
N -60 2040 -20 2040 {lab=A9}
C {lab_pin.sym} -60 2040 0 0 {name=l62 sig_type=std_logic lab=A9}
N 20 2040 50 2040 {lab=VNB}
C {lab_pin.sym} 50 2040 0 1 {name=l63 sig_type=std_logic lab=VNB}
N 20 2070 20 2090 {lab=n9}
N 20 2090 20 2110 {lab=n9}
N 20 2090 60 2090 {lab=n9}
C {lab_pin.sym} 60 2090 0 1 {name=l64 sig_type=std_logic lab=n9}
C {sky130_fd_pr/nfet_01v8.sym} 0 2140 0 0 {name=MN10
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
N -60 2140 -20 2140 {lab=A10}
C {lab_pin.sym} -60 2140 0 0 {name=l65 sig_type=std_logic lab=A10}
N 20 2140 50 2140 {lab=VNB}
C {lab_pin.sym} 50 2140 0 1 {name=l66 sig_type=std_logic lab=VNB}
N 20 2170 20 2190 {lab=n10}
N 20 2190 20 2210 {lab=n10}
N 20 2190 60 2190 {lab=n10}
C {lab_pin.sym} 60 2190 0 1 {name=l67 sig_type=std_logic lab=n10}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MN11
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
N -60 2240 -20 2240 {lab=A11}
C {lab_pin.sym} -60 2240 0 0 {name=l68 sig_type=std_logic lab=A11}
N 20 2240 50 2240 {lab=VNB}
C {lab_pin.sym} 50 2240 0 1 {name=l69 sig_type=std_logic lab=VNB}
N 20 2270 20 2290 {lab=n11}
N 20 2290 20 2310 {lab=n11}
N 20 2290 60 2290 {lab=n11}
C {lab_pin.sym} 60 2290 0 1 {name=l70 sig_type=std_logic lab=n11}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MN12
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
N -60 2340 -20 2340 {lab=A12}
C {lab_pin.sym} -60 2340 0 0 {name=l71 sig_type=std_logic lab=A12}
N 20 2340 50 2340 {lab=VNB}
C {lab_pin.sym} 50 2340 0 1 {name=l72 sig_type=std_logic lab=VNB}
N 20 2370 20 2400 {lab=VGND}
C {lab_pin.sym} 20 2400 0 1 {name=l73 sig_type=std_logic lab=VGND}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=VPWR}
C {iopin.sym} -260 -260 0 0 {name=p2 lab=VPB}
C {iopin.sym} -140 -260 0 0 {name=p3 lab=VNB}
C {iopin.sym} -20 -260 0 0 {name=p4 lab=VGND}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=A1}
C {ipin.sym} -200 0 0 0 {name=p6 lab=A2}
C {ipin.sym} -200 60 0 0 {name=p7 lab=A3}
C {ipin.sym} -200 120 0 0 {name=p8 lab=A4}
C {ipin.sym} -200 180 0 0 {name=p9 lab=A5}
C {ipin.sym} -200 240 0 0 {name=p10 lab=A6}
C {ipin.sym} -200 300 0 0 {name=p11 lab=A7}
C {ipin.sym} -200 360 0 0 {name=p12 lab=A8}
C {ipin.sym} -200 420 0 0 {name=p13 lab=A9}
C {ipin.sym} -200 480 0 0 {name=p14 lab=A10}
C {ipin.sym} -200 540 0 0 {name=p15 lab=A11}
C {ipin.sym} -200 600 0 0 {name=p16 lab=A12}
C {opin.sym} 300 -60 0 0 {name=p17 lab=Y}
T {bad_unroutable   (bad input: must be rejected)} -380 -400 0 0 0.5 0.5 {}
T {Series N stack A1..A12, series P stack A6 A12 A5 A11 A4 A10 A3 A9 A2 A8 A1 A7: no gate order shares more than a few columns, and the rest cross the cell on too few tracks.} -380 -350 0 0 0.3 0.3 {}
