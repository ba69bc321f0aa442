v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_cmfb} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=outp}
C {ipin.sym} 0 20 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 40 0 0 {name=p5 lab=pd}
C {ipin.sym} 0 60 0 0 {name=p6 lab=pd_b}
C {ipin.sym} 0 80 0 0 {name=p7 lab=vbn}
C {opin.sym} 0 100 0 0 {name=p8 lab=vcmfb}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RS1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {common-mode sense 1 MOhm, twice the feedback resistor load is negligible} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RS2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 30 0 0 {name=l5 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matched sense resistor} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MW W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l7 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 1080 0 0 0 {name=l8 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {opens the reference divider in power-down} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RR1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1480 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {reference divider top, 0.9 uA at 1.8 V} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=RR2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 130 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 190 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {reference divider bottom} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MA W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 190 0 0 {name=l19 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 720 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {LVT pair keeps the tail in saturation at 0.81 V ss_cold} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=MB W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1080 160 0 0 {name=l22 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1120 190 0 0 {name=l23 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1120 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sense side of the pair} 1160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MT W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l25 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1480 160 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 190 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail 10 uA, two units, so the sink range needs under 12 mV of CM error} 1560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MPA W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l29 sig_type=std_logic lab=na}
C {lab_pin.sym} 280 320 0 0 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} 320 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {diode load, its current mirrored to the sinks} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MPB W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 320 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {diode load of the sense side} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MPC W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 350 0 0 {name=l37 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1080 320 0 0 {name=l38 sig_type=std_logic lab=na}
C {lab_pin.sym} 1120 290 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1:1 copy of the reference-side current} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MND W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l41 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1480 320 0 0 {name=l42 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1520 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirror diode at 5 uA, the input-stage sinks are twice this device, L 4 um like them} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MZ W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l45 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 280 480 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 510 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {holds vcmfb at vss in power-down} 360 520 0 0 0.2 0.2 {}
C {capa.sym} 700 480 0 0 {name=Cw_vsense value=10f}
C {lab_pin.sym} 700 450 0 0 {name=l49 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 700 510 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} 760 520 0 0 0.2 0.2 {}
