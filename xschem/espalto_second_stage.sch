v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_second_stage} 0 -540 0 0 0.5 0.5 {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 150 0 0 {name=p3 lab=mp}
C {ipin.sym} 0 300 0 0 {name=p4 lab=mn}
C {ipin.sym} 0 -250 0 0 {name=p5 lab=vbp}
C {opin.sym} 1700 -160 0 0 {name=p6 lab=outp}
C {opin.sym} 1700 -100 0 0 {name=p7 lab=outn}
N 0 -400 500 -400 {}
N 500 -400 1300 -400 {}
N 0 400 500 400 {}
N 500 400 1300 400 {}
N 500 150 600 150 {}
N 1200 150 1300 150 {}
N 500 -250 600 -250 {}
N 1200 -250 1300 -250 {}
N 500 -400 500 -280 {}
N 500 -220 500 -160 {}
N 500 -160 500 -100 {}
N 500 -100 500 120 {}
N 500 180 500 400 {}
N 1300 -400 1300 -280 {}
N 1300 -220 1300 -100 {}
N 1300 -100 1300 120 {}
N 1300 180 1300 400 {}
N 0 -250 460 -250 {}
N 340 -100 500 -100 {}
N 340 -100 340 -30 {}
N 340 30 340 150 {}
N 0 150 340 150 {}
N 340 150 460 150 {}
N 1300 -100 1460 -100 {}
N 1460 -100 1460 -30 {}
N 1460 30 1460 150 {}
N 1340 150 1460 150 {}
N 0 300 1460 300 {}
N 1460 150 1460 300 {}
N 500 -160 700 -160 {}
N 700 -160 1700 -160 {}
N 700 -160 700 -130 {}
N 1460 -100 1600 -100 {}
N 1600 -100 1700 -100 {}
N 1600 -100 1600 -70 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=M1 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 150 0 1 {name=l1 sig_type=std_logic lab=vss}
T {common source 30 uA, gm2 about
0.45 mS puts the output pole
near 7 MHz with 10 pF} 530 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 150 0 1 {name=M2 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l2 sig_type=std_logic lab=vss}
T {matched half} 1270 192 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -250 0 0 {name=M3 W=24 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -250 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {load 30 uA, 6 units of 4/2} 530 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -250 0 1 {name=M4 W=24 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -250 0 1 {name=l5 sig_type=std_logic lab=vbp}
T {load 30 uA} 1270 -212 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=Cm1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {Miller 20 pF, sets GBW near
5 MHz with gm1 0.75 mS} 320 -20 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 0 0 1 {name=Cm2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {Miller 20 pF} 1480 -20 0 0 0.2 0.2 {}
C {capa.sym} 700 -100 0 0 {name=Cw_outp value=50f}
C {lab_pin.sym} 700 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
T {wire load estimate,
output route} 770 -126 0 0 0.2 0.2 {}
C {capa.sym} 1600 -40 0 0 {name=Cw_outn value=50f}
C {lab_pin.sym} 1600 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
T {wire load estimate} 1670 -66 0 0 0.2 0.2 {}
