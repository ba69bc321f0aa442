v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_second_stage} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=mp}
C {ipin.sym} 0 20 0 0 {name=p4 lab=mn}
C {ipin.sym} 0 40 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 60 0 0 {name=p6 lab=outp}
C {opin.sym} 0 80 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {common source 30 uA, gm2 about 0.45 mS puts the output pole near 7 MHz with 10 pF} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=mn}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched half} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M3 W=24 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {load 30 uA, 6 units of 4/2} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=24 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {load 30 uA} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=Cm1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 130 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 190 0 0 {name=l18 sig_type=std_logic lab=mp}
T {Miller 20 pF, sets GBW near 5 MHz with gm1 0.75 mS} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 160 0 0 {name=Cm2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 190 0 0 {name=l20 sig_type=std_logic lab=mn}
T {Miller 20 pF} 760 200 0 0 0.2 0.2 {}
C {capa.sym} 1100 160 0 0 {name=Cw_outp value=50f}
C {lab_pin.sym} 1100 130 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 190 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire load estimate, output route} 1160 200 0 0 0.2 0.2 {}
C {capa.sym} 1500 160 0 0 {name=Cw_outn value=50f}
C {lab_pin.sym} 1500 130 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 190 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire load estimate} 1560 200 0 0 0.2 0.2 {}
