v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_bias} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 20 0 0 {name=p4 lab=pd}
C {ipin.sym} 0 40 0 0 {name=p5 lab=pd_b}
C {opin.sym} 0 60 0 0 {name=p6 lab=vbn}
C {opin.sym} 0 80 0 0 {name=p7 lab=vbp}
C {opin.sym} 0 100 0 0 {name=p8 lab=vcn}
C {opin.sym} 0 120 0 0 {name=p9 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M0 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 5 uA bench current, on in every mode} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 copy into the PMOS reference} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1120 30 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {opens the PMOS reference in power-down} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS unit, W/L 4/2 at 5 uA, Vdsat about 0.25 V, so the fold sources have a low gm} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=MU1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 160 0 0 {name=l18 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 320 130 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {holds vbp at vdd in power-down} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MP2 W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 160 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {two 4/2 units: 10 uA into the NMOS reference, so that it can be two units} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=MN2 W=4 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 160 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 190 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 160 0 1 {name=l28 sig_type=std_logic lab=vss}
T {two NMOS units of W/L 2/1 at 5 uA each: half the spread of the tail against the fold sources (design notes, outputs at the supply)} 1160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 160 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 190 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {holds vbn at vss in power-down} 1560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MP3 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l33 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 280 320 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2.5 uA for the NMOS cascode bias} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MN3 W=0.5 L=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 680 320 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W/L 1/11 of the unit at half its current, about 0.4 V above a unit sink Vgs, so the long sinks stay saturated} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l41 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1080 320 0 0 {name=l42 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 320 0 1 {name=l44 sig_type=std_logic lab=vss}
T {holds vcn at vss in power-down} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MN4 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1480 320 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 350 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l48 sig_type=std_logic lab=vss}
T {2.5 uA for the PMOS cascode bias} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 480 0 0 {name=MP4 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l49 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 480 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {LVT like the cascodes it biases, W/L 1/5 at 2.5 uA puts the fold node about 0.3 V below vdd} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MU4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 680 480 0 0 {name=l54 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 720 450 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {holds vcp at vdd in power-down} 760 520 0 0 0.2 0.2 {}
C {capa.sym} 1100 480 0 0 {name=Cw_vbn value=20f}
C {lab_pin.sym} 1100 450 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 510 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire load estimate} 1160 520 0 0 0.2 0.2 {}
C {capa.sym} 1500 480 0 0 {name=Cw_vbp value=20f}
C {lab_pin.sym} 1500 450 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 510 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {wire load estimate} 1560 520 0 0 0.2 0.2 {}
