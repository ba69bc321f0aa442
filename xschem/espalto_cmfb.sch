v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_cmfb} 0 -540 0 0 0.5 0.5 {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=outp}
C {ipin.sym} 0 160 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 480 0 0 {name=p5 lab=pd}
C {ipin.sym} 0 520 0 0 {name=p6 lab=pd_b}
C {ipin.sym} 0 560 0 0 {name=p7 lab=vbn}
C {opin.sym} 2100 -100 0 0 {name=p8 lab=vcmfb}
N 1300 -150 1400 -150 {}
N 1000 0 1100 0 {}
N 700 0 800 0 {}
N 900 160 1000 160 {}
N 1000 -250 1100 -250 {}
N 700 -250 800 -250 {}
N 1600 -250 1700 -250 {}
N 1600 100 1700 100 {}
N 1900 100 2000 100 {}
N 0 -400 700 -400 {}
N 700 -400 1100 -400 {}
N 1100 -400 1300 -400 {}
N 1300 -400 1600 -400 {}
N 0 400 520 400 {}
N 520 400 900 400 {}
N 900 400 1300 400 {}
N 1300 400 1600 400 {}
N 1600 400 1900 400 {}
N 0 -160 400 -160 {}
N 400 -160 400 -130 {}
N 0 160 400 160 {}
N 400 130 400 160 {}
N 400 -70 400 0 {}
N 400 0 400 70 {}
N 400 0 460 0 {}
N 460 0 520 0 {}
N 520 0 660 0 {}
N 520 0 520 30 {}
N 520 90 520 400 {}
N 700 -400 700 -280 {}
N 700 -220 700 -180 {}
N 700 -180 700 -110 {}
N 700 -110 700 -30 {}
N 640 -250 660 -250 {}
N 640 -250 640 -180 {}
N 640 -180 700 -180 {}
N 1100 -400 1100 -280 {}
N 1100 -220 1100 -180 {}
N 1100 -180 1100 -110 {}
N 1100 -110 1100 -30 {}
N 1140 -250 1160 -250 {}
N 1160 -250 1160 -180 {}
N 1100 -180 1160 -180 {}
N 700 30 700 80 {}
N 700 80 800 80 {}
N 800 80 900 80 {}
N 900 80 1100 80 {}
N 1100 30 1100 80 {}
N 900 80 900 130 {}
N 900 190 900 400 {}
N 1300 -400 1300 -180 {}
N 1300 -120 1300 -90 {}
N 1300 -90 1300 -60 {}
N 1300 0 1300 70 {}
N 1140 0 1220 0 {}
N 1220 0 1300 0 {}
N 1300 130 1300 400 {}
N 1160 -250 1560 -250 {}
N 1600 -400 1600 -280 {}
N 1600 -220 1600 -100 {}
N 1600 -100 1600 30 {}
N 1600 30 1600 70 {}
N 1540 100 1560 100 {}
N 1540 30 1540 100 {}
N 1540 30 1600 30 {}
N 1600 130 1600 400 {}
N 1600 -100 1900 -100 {}
N 1900 -100 2100 -100 {}
N 1900 -100 1900 70 {}
N 1900 130 1900 400 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RS1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
T {common-mode sense 1 MOhm,
twice the feedback resistor
load is negligible} 430 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 2 1 {name=RS2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {matched sense resistor} 430 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -150 0 0 {name=MW W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -150 0 0 {name=l4 sig_type=std_logic lab=pd}
T {opens the reference
divider in power-down} 1330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -30 0 0 {name=RR1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {reference divider top,
0.9 uA at 1.8 V} 1400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=RR2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {reference divider bottom} 1400 86 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 1 {name=MA W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {LVT pair keeps the tail in
saturation at 0.81 V ss_cold} 1070 36 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=MB W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sense side of the pair} 730 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MT W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l10 sig_type=std_logic lab=vbn}
T {tail 10 uA, two units, so the
sink range needs under 12 mV
of CM error} 930 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -250 0 1 {name=MPA W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {diode load, its current
mirrored to the sinks} 1070 -212 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -250 0 0 {name=MPB W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -250 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {diode load of the sense side} 730 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -250 0 0 {name=MPC W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {1:1 copy of the
reference-side current} 1630 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=MND W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {mirror diode at 5 uA, the
input-stage sinks are twice
this device, L 4 um like them} 1630 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=MZ W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 100 0 0 {name=l16 sig_type=std_logic lab=pd}
T {holds vcmfb at vss
in power-down} 1930 140 0 0 0.2 0.2 {}
C {capa.sym} 520 60 0 0 {name=Cw_vsense value=10f}
T {wire load estimate} 535 100 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 0 0 0 {name=l17 sig_type=std_logic lab=vsense}
C {lab_wire.sym} 700 -110 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1100 -110 0 0 {name=l19 sig_type=std_logic lab=na}
C {lab_wire.sym} 800 80 0 0 {name=l20 sig_type=std_logic lab=ctail}
C {lab_wire.sym} 1300 -90 0 0 {name=l21 sig_type=std_logic lab=ntop}
C {lab_wire.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=vref}
