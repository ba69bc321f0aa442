v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_bias} 60 -420 0 0 0.5 0.5 {}
T {vdd along the top, vss along the bottom; the reference current enters at the left and each bias line
is made left to right: vbp, vbn, vcp, vcn. Labels join only port nets (bulks and power-down gates); n1 carries a name tag only.} 60 -360 0 0 0.2 0.2 {}
C {iopin.sym} 60 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 160 0 0 {name=p3 lab=ibias}
C {ipin.sym} 60 480 0 0 {name=p4 lab=pd}
C {ipin.sym} 60 520 0 0 {name=p5 lab=pd_b}
C {opin.sym} 1900 120 0 0 {name=p6 lab=vbn}
C {opin.sym} 700 -20 0 0 {name=p7 lab=vbp}
C {opin.sym} 3420 160 0 0 {name=p8 lab=vcn}
C {opin.sym} 2700 -100 0 0 {name=p9 lab=vcp}
N 60 -300 560 -300 {}
N 560 -300 900 -300 {}
N 900 -300 1160 -300 {}
N 1160 -300 1420 -300 {}
N 1420 -300 2260 -300 {}
N 2260 -300 2600 -300 {}
N 2600 -300 2960 -300 {}
N 60 400 220 400 {}
N 220 400 560 400 {}
N 560 400 1420 400 {}
N 1420 400 1760 400 {}
N 1760 400 2020 400 {}
N 2020 400 2260 400 {}
N 2260 400 2960 400 {}
N 2960 400 3300 400 {}
N 560 -210 560 -300 {}
N 900 -210 900 -300 {}
N 1160 -210 1160 -300 {}
N 1420 -210 1420 -300 {}
N 2260 -210 2260 -300 {}
N 2600 -210 2600 -300 {}
N 2960 -210 2960 -300 {}
N 220 310 220 400 {}
N 560 310 560 400 {}
N 1420 310 1420 400 {}
N 1760 310 1760 400 {}
N 2020 310 2020 400 {}
N 2260 310 2260 400 {}
N 2960 310 2960 400 {}
N 3300 310 3300 400 {}
N 60 160 160 160 {}
N 160 160 220 160 {}
N 220 160 480 160 {}
N 220 160 220 250 {}
N 180 280 160 280 {}
N 160 280 160 160 {}
N 480 160 480 280 {}
N 480 280 520 280 {}
N 560 90 560 170 {}
N 560 170 560 250 {}
N 560 -150 560 -60 {}
N 560 -60 560 30 {}
N 520 -180 480 -180 {}
N 480 -180 480 -60 {}
N 480 -60 560 -60 {}
N 560 -60 700 -60 {}
N 700 -60 900 -60 {}
N 700 -60 700 -20 {}
N 900 -150 900 -60 {}
N 900 -60 1160 -60 {}
N 1160 -150 1160 -60 {}
N 1160 -60 1340 -60 {}
N 1340 -60 2880 -60 {}
N 1340 -60 1340 -180 {}
N 1340 -180 1380 -180 {}
N 2880 -60 2880 -180 {}
N 2880 -180 2920 -180 {}
N 1420 -150 1420 160 {}
N 1420 160 1420 250 {}
N 1380 280 1360 280 {}
N 1360 280 1360 160 {}
N 1360 160 1420 160 {}
N 1420 160 1760 160 {}
N 1760 250 1760 160 {}
N 1760 160 1900 160 {}
N 1900 160 1900 120 {}
N 1900 160 2020 160 {}
N 2020 250 2020 160 {}
N 2020 160 2200 160 {}
N 2200 160 2200 280 {}
N 2200 280 2220 280 {}
N 2260 250 2260 -100 {}
N 2260 -100 2260 -150 {}
N 2220 -180 2200 -180 {}
N 2200 -180 2200 -100 {}
N 2200 -100 2260 -100 {}
N 2260 -100 2600 -100 {}
N 2600 -150 2600 -100 {}
N 2600 -100 2700 -100 {}
N 2960 -150 2960 160 {}
N 2960 160 2960 250 {}
N 2920 280 2900 280 {}
N 2900 280 2900 160 {}
N 2900 160 2960 160 {}
N 2960 160 3300 160 {}
N 3300 250 3300 160 {}
N 3300 160 3420 160 {}
C {lab_wire.sym} 560 170 0 0 {name=l61 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=M0 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 280 0 1 {name=l1 sig_type=std_logic lab=vss}
T {reference diode, W/L 2/1 at the 5 uA
bench current, on in every mode} 260 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 280 0 0 {name=M1 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 280 0 1 {name=l2 sig_type=std_logic lab=vss}
T {1:1 copy of the reference
into the PMOS reference} 600 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=l4 sig_type=std_logic lab=pd_b}
T {opens the PMOS reference
in power-down} 600 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -180 0 0 {name=MP1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -180 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {PMOS unit, W/L 4/2 at 5 uA, Vdsat
about 0.25 V, so the fold sources
have a low gm} 600 -288 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -180 0 0 {name=MU1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -180 0 0 {name=l7 sig_type=std_logic lab=pd_b}
T {holds vbp at vdd
in power-down} 940 -288 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=MP2 W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {two 4/2 PMOS units (nf=2) give
10 uA, so that the NMOS reference
below can be two units} 1460 -288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MN2 W=4 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 280 0 1 {name=l9 sig_type=std_logic lab=vss}
T {two NMOS units of W/L 2/1 at 5 uA
each: half the spread of the tail
against the fold sources (design
notes, outputs at the supply)} 1460 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 280 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 280 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 280 0 0 {name=l11 sig_type=std_logic lab=pd}
T {holds vbn at vss
in power-down} 1800 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -180 0 0 {name=MP3 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -180 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2.5 uA for the NMOS
cascode bias} 3000 -288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 280 0 0 {name=MN3 W=0.5 L=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 280 0 1 {name=l13 sig_type=std_logic lab=vss}
T {W/L 1/11 of the unit at half its
current, about 0.4 V above a unit
sink Vgs, so the long sinks stay
saturated} 3000 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 280 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 280 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 280 0 0 {name=l15 sig_type=std_logic lab=pd}
T {holds vcn at vss
in power-down} 3340 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 0 {name=MN4 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2.5 uA for the PMOS
cascode bias} 2300 316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -180 0 0 {name=MP4 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {LVT like the cascodes it biases,
W/L 1/5 at 2.5 uA puts the fold
node about 0.3 V below vdd} 2300 -288 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -180 0 0 {name=MU4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -180 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 -180 0 0 {name=l19 sig_type=std_logic lab=pd_b}
T {holds vcp at vdd
in power-down} 2640 -288 0 0 0.2 0.2 {}
C {capa.sym} 2020 280 0 0 {name=Cw_vbn value=20f}
T {wire load
estimate} 2050 316 0 0 0.2 0.2 {}
C {capa.sym} 1160 -180 2 0 {name=Cw_vbp value=20f}
T {wire load
estimate} 1190 -220 0 0 0.2 0.2 {}
