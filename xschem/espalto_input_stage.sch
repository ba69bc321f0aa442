v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_input_stage} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=sp}
C {ipin.sym} 0 20 0 0 {name=p4 lab=sn}
C {ipin.sym} 0 40 0 0 {name=p5 lab=ph1}
C {ipin.sym} 0 60 0 0 {name=p6 lab=ph1_b}
C {ipin.sym} 0 80 0 0 {name=p7 lab=ph2}
C {ipin.sym} 0 100 0 0 {name=p8 lab=ph2_b}
C {ipin.sym} 0 120 0 0 {name=p9 lab=pd}
C {ipin.sym} 0 140 0 0 {name=p10 lab=vbn}
C {ipin.sym} 0 160 0 0 {name=p11 lab=vbp}
C {ipin.sym} 0 180 0 0 {name=p12 lab=vcn}
C {ipin.sym} 0 200 0 0 {name=p13 lab=vcp}
C {ipin.sym} 0 220 0 0 {name=p14 lab=vcmfb}
C {iopin.sym} 0 240 0 0 {name=p15 lab=foldp}
C {iopin.sym} 0 260 0 0 {name=p16 lab=foldn}
C {opin.sym} 0 280 0 0 {name=p17 lab=mp}
C {opin.sym} 0 300 0 0 {name=p18 lab=mn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 0 0 0 {name=MC1N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {CH1 straight, native NMOS still on at 0.81 V ss_cold} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MC1P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {CH1 PMOS half of the gate} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 0 0 0 {name=MC2N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1120 30 0 0 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {CH1 straight} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MC2P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {CH1 PMOS half} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 160 0 0 {name=MC3N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l17 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 160 0 0 {name=l18 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 320 190 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {CH1 crossed} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MC3P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l21 sig_type=std_logic lab=gn}
C {lab_pin.sym} 680 160 0 0 {name=l22 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 720 130 0 0 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {CH1 PMOS half} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 160 0 0 {name=MC4N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1080 160 0 0 {name=l26 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1120 190 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 160 0 1 {name=l28 sig_type=std_logic lab=vss}
T {CH1 crossed} 1160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MC4P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1480 160 0 0 {name=l30 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1520 130 0 0 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 160 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {CH1 PMOS half} 1560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=MI1 W=60 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l33 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 280 320 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 350 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {LVT pair near weak inversion for gm1 of 0.75 mS at 35 uA, low Vgs at 0.81 V input} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 320 0 0 {name=MI2 W=60 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l37 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 680 320 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 350 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matched half of the pair} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MT W=28 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 320 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 320 0 1 {name=l44 sig_type=std_logic lab=vss}
T {tail 70 uA, 14 units} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MF1 W=48 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l45 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1480 320 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 290 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 320 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {fold source 54 uA, 12 units of 4/2 for a low gm, feeds the pair, 7 uA of Gm3 and about 10 uA of branch} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MF2 W=48 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 280 480 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {fold source 54 uA} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=MK1 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l53 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 680 480 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 450 0 0 {name=l55 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 720 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {LVT cascode, a regular PMOS Vth of 1.2 V at ss_cold would leave the fold source in triode} 760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 480 0 0 {name=MK2 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 510 0 0 {name=l57 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1080 480 0 0 {name=l58 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1120 450 0 0 {name=l59 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1120 480 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {LVT cascode} 1160 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MQ1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l61 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1480 480 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 510 0 0 {name=l63 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1520 480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {NMOS cascode, 8 uA} 1560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MQ2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l65 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 280 640 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 670 0 0 {name=l67 sig_type=std_logic lab=kn}
C {lab_pin.sym} 320 640 0 1 {name=l68 sig_type=std_logic lab=vss}
T {NMOS cascode} 360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MS1 W=1.6 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l69 sig_type=std_logic lab=kp}
C {lab_pin.sym} 680 640 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 670 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l72 sig_type=std_logic lab=vss}
T {fixed sink 1.4 uA, L 4 um against flicker noise at 200 kHz, the CMFB sinks carry the rest of the branch} 760 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=MS2 W=1.6 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l73 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1080 640 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 670 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 640 0 1 {name=l76 sig_type=std_logic lab=vss}
T {fixed sink 1.4 uA} 1160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MR1 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l77 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1480 640 0 0 {name=l78 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1520 670 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 640 0 1 {name=l80 sig_type=std_logic lab=vss}
T {CMFB sink, twice the CMFB mirror diode, 0 to 20 uA covers the mirror mismatch, L 4 um cuts its flicker noise 16 times} 1560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MR2 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l81 sig_type=std_logic lab=kn}
C {lab_pin.sym} 280 800 0 0 {name=l82 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 320 830 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {CMFB sink} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MD1N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l85 sig_type=std_logic lab=mp}
C {lab_pin.sym} 680 800 0 0 {name=l86 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 720 830 0 0 {name=l87 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 720 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {CH2 straight, o1 and m sit near 0.7 V} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MD1P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 830 0 0 {name=l89 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1080 800 0 0 {name=l90 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1120 770 0 0 {name=l91 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1120 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 1160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MD2N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l93 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1480 800 0 0 {name=l94 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1520 830 0 0 {name=l95 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1520 800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {CH2 straight} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=MD2P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=l97 sig_type=std_logic lab=mn}
C {lab_pin.sym} 280 960 0 0 {name=l98 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 320 930 0 0 {name=l99 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 320 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 360 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MD3N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l101 sig_type=std_logic lab=mn}
C {lab_pin.sym} 680 960 0 0 {name=l102 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 720 990 0 0 {name=l103 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 720 960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {CH2 crossed} 760 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=MD3P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 990 0 0 {name=l105 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1080 960 0 0 {name=l106 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1120 930 0 0 {name=l107 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1120 960 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 1160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MD4N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l109 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1480 960 0 0 {name=l110 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1520 990 0 0 {name=l111 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1520 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {CH2 crossed} 1560 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1120 0 0 {name=MD4P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1150 0 0 {name=l113 sig_type=std_logic lab=mp}
C {lab_pin.sym} 280 1120 0 0 {name=l114 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 320 1090 0 0 {name=l115 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 320 1120 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=MZ1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l117 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 680 1120 0 0 {name=l118 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 1150 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l120 sig_type=std_logic lab=vss}
T {pulls o1 to vss in power-down} 760 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=MZ2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1090 0 0 {name=l121 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1080 1120 0 0 {name=l122 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 1150 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1120 0 1 {name=l124 sig_type=std_logic lab=vss}
T {pulls o1 to vss in power-down} 1160 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1120 0 0 {name=MZ3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 0 {name=l125 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1480 1120 0 0 {name=l126 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 1150 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1120 0 1 {name=l128 sig_type=std_logic lab=vss}
T {pulls m to vss so the second stage stays off} 1560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1280 0 0 {name=MZ4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l129 sig_type=std_logic lab=mn}
C {lab_pin.sym} 280 1280 0 0 {name=l130 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 1310 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1280 0 1 {name=l132 sig_type=std_logic lab=vss}
T {pulls m to vss} 360 1320 0 0 0.2 0.2 {}
C {capa.sym} 700 1280 0 0 {name=Cw_gp value=20f}
C {lab_pin.sym} 700 1250 0 0 {name=l133 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 1310 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire load estimate} 760 1320 0 0 0.2 0.2 {}
C {capa.sym} 1100 1280 0 0 {name=Cw_gn value=20f}
C {lab_pin.sym} 1100 1250 0 0 {name=l135 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1100 1310 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire load estimate} 1160 1320 0 0 0.2 0.2 {}
C {capa.sym} 1500 1280 0 0 {name=Cw_foldp value=30f}
C {lab_pin.sym} 1500 1250 0 0 {name=l137 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1500 1310 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate, fold node reaches the RRL} 1560 1320 0 0 0.2 0.2 {}
C {capa.sym} 300 1440 0 0 {name=Cw_foldn value=30f}
C {lab_pin.sym} 300 1410 0 0 {name=l139 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 300 1470 0 0 {name=l140 sig_type=std_logic lab=vss}
T {wire load estimate} 360 1480 0 0 0.2 0.2 {}
C {capa.sym} 700 1440 0 0 {name=Cw_o1p value=15f}
C {lab_pin.sym} 700 1410 0 0 {name=l141 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 700 1470 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate} 760 1480 0 0 0.2 0.2 {}
C {capa.sym} 1100 1440 0 0 {name=Cw_o1n value=15f}
C {lab_pin.sym} 1100 1410 0 0 {name=l143 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1100 1470 0 0 {name=l144 sig_type=std_logic lab=vss}
T {wire load estimate} 1160 1480 0 0 0.2 0.2 {}
C {capa.sym} 1500 1440 0 0 {name=Cw_mp value=20f}
C {lab_pin.sym} 1500 1410 0 0 {name=l145 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1500 1470 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire load estimate} 1560 1480 0 0 0.2 0.2 {}
C {capa.sym} 300 1600 0 0 {name=Cw_mn value=20f}
C {lab_pin.sym} 300 1570 0 0 {name=l147 sig_type=std_logic lab=mn}
C {lab_pin.sym} 300 1630 0 0 {name=l148 sig_type=std_logic lab=vss}
T {wire load estimate} 360 1640 0 0 0.2 0.2 {}
