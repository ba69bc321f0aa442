v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_input_stage} 100 -120 0 0 0.5 0.5 {}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 1200 0 1 {name=p2 lab=vss}
C {ipin.sym} 140 70 0 0 {name=p3 lab=sp}
C {ipin.sym} 140 330 0 0 {name=p4 lab=sn}
C {ipin.sym} 140 440 0 0 {name=p5 lab=ph1}
C {ipin.sym} 140 480 0 0 {name=p6 lab=ph1_b}
C {ipin.sym} 140 520 0 0 {name=p7 lab=ph2}
C {ipin.sym} 140 560 0 0 {name=p8 lab=ph2_b}
C {ipin.sym} 140 600 0 0 {name=p9 lab=pd}
C {ipin.sym} 140 640 0 0 {name=p10 lab=vbn}
C {ipin.sym} 140 680 0 0 {name=p11 lab=vbp}
C {ipin.sym} 140 720 0 0 {name=p12 lab=vcn}
C {ipin.sym} 140 760 0 0 {name=p13 lab=vcp}
C {ipin.sym} 140 800 0 0 {name=p14 lab=vcmfb}
C {iopin.sym} 1440 320 0 1 {name=p15 lab=foldp}
C {iopin.sym} 2760 320 0 0 {name=p16 lab=foldn}
C {opin.sym} 4340 490 0 0 {name=p17 lab=mp}
C {opin.sym} 4180 750 0 0 {name=p18 lab=mn}
N 100 0 1600 0 {}
N 1600 0 2600 0 {}
N 100 1200 1440 1200 {}
N 1440 1200 1600 1200 {}
N 1600 1200 1840 1200 {}
N 1840 1200 2100 1200 {}
N 2100 1200 2360 1200 {}
N 2360 1200 2600 1200 {}
N 2600 1200 2760 1200 {}
N 2760 1200 4130 1200 {}
N 4130 1200 4260 1200 {}
N 140 70 220 70 {}
N 220 70 480 70 {}
N 480 70 720 70 {}
N 720 70 980 70 {}
N 140 330 220 330 {}
N 220 330 480 330 {}
N 480 330 720 330 {}
N 720 330 980 330 {}
N 220 130 480 130 {}
N 220 270 480 270 {}
N 480 130 480 180 {}
N 480 180 480 270 {}
N 480 180 1160 180 {}
N 1160 180 2300 180 {}
N 2300 180 2300 360 {}
N 2300 360 2340 360 {}
N 720 130 980 130 {}
N 720 270 980 270 {}
N 980 130 980 220 {}
N 980 220 980 270 {}
N 980 220 1230 220 {}
N 1230 220 1900 220 {}
N 1900 220 1900 360 {}
N 1900 360 1860 360 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 100 2 1 {name=MC1N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l1 sig_type=std_logic lab=ph1}
N 720 100 810 100 {}
C {lab_pin.sym} 810 100 0 1 {name=l2 sig_type=std_logic lab=vss}
T {CH1 straight, native NMOS
still on at 0.81 V at ss_cold} 680 22 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 100 0 0 {name=MC1P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 100 0 0 {name=l3 sig_type=std_logic lab=ph1_b}
N 980 100 1070 100 {}
C {lab_pin.sym} 1070 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {CH1 PMOS half of the gate} 940 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 300 0 0 {name=MC2N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l5 sig_type=std_logic lab=ph1}
N 220 300 310 300 {}
C {lab_pin.sym} 310 300 0 1 {name=l6 sig_type=std_logic lab=vss}
T {CH1 straight} 180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 2 1 {name=MC2P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l7 sig_type=std_logic lab=ph1_b}
N 480 300 570 300 {}
C {lab_pin.sym} 570 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {CH1 PMOS half} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 100 2 1 {name=MC3N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l9 sig_type=std_logic lab=ph2}
N 220 100 310 100 {}
C {lab_pin.sym} 310 100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {CH1 crossed} 180 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MC3P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l11 sig_type=std_logic lab=ph2_b}
N 480 100 570 100 {}
C {lab_pin.sym} 570 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {CH1 PMOS half} 440 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 300 0 0 {name=MC4N W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l13 sig_type=std_logic lab=ph2}
N 720 300 810 300 {}
C {lab_pin.sym} 810 300 0 1 {name=l14 sig_type=std_logic lab=vss}
T {CH1 crossed} 680 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 2 1 {name=MC4P W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l15 sig_type=std_logic lab=ph2_b}
N 980 300 1070 300 {}
C {lab_pin.sym} 1070 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {CH1 PMOS half} 940 345 0 0 0.2 0.2 {}
N 1820 330 1820 280 {}
N 1820 280 1600 280 {}
N 1820 390 1820 450 {}
N 1820 450 2100 450 {}
N 2100 450 2380 450 {}
N 2380 450 2380 390 {}
N 2100 450 2100 470 {}
N 2380 330 2380 280 {}
N 2380 280 2600 280 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 360 0 1 {name=MI1 W=60 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1820 360 1730 360 {}
C {lab_pin.sym} 1730 360 0 0 {name=l17 sig_type=std_logic lab=vss}
T {LVT pair near weak inversion,
gm1 of 0.75 mS at 35 uA,
low Vgs at the 0.81 V input} 1640 398 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 360 0 0 {name=MI2 W=60 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2380 360 2470 360 {}
C {lab_pin.sym} 2470 360 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matched half of the pair} 2390 398 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 500 0 0 {name=MT W=28 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 500 0 0 {name=l19 sig_type=std_logic lab=vbn}
N 2100 500 2100 530 {}
N 2100 530 2100 1200 {}
T {tail 70 uA, 14 units} 2200 495 0 0 0.2 0.2 {}
N 1600 0 1600 70 {}
N 1600 70 1600 100 {}
N 1600 130 1600 280 {}
N 1600 280 1600 320 {}
N 1600 320 1600 470 {}
N 1600 320 1520 320 {}
N 1520 320 1440 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 100 0 0 {name=MF1 W=48 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 100 0 0 {name=l20 sig_type=std_logic lab=vbp}
T {fold source 54 uA, 12 units of 4/2
for a low gm, feeds the pair, 7 uA
of Gm3 and about 10 uA of branch} 1720 75 0 0 0.2 0.2 {}
N 2600 0 2600 70 {}
N 2600 70 2600 100 {}
N 2600 130 2600 280 {}
N 2600 280 2600 320 {}
N 2600 320 2600 470 {}
N 2600 320 2680 320 {}
N 2680 320 2760 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 100 0 1 {name=MF2 W=48 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 100 0 1 {name=l21 sig_type=std_logic lab=vbp}
T {fold source 54 uA} 2390 85 0 0 0.2 0.2 {}
N 1600 530 1600 600 {}
N 1600 600 1600 640 {}
N 1600 640 1600 710 {}
N 1600 600 3720 600 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 500 0 0 {name=MK1 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 500 0 0 {name=l22 sig_type=std_logic lab=vcp}
N 1600 500 1690 500 {}
C {lab_pin.sym} 1690 500 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {LVT cascode, a regular PMOS Vth of 1.2 V at ss_cold
would leave the fold source in triode} 1630 543 0 0 0.2 0.2 {}
N 2600 530 2600 640 {}
N 2600 640 2600 710 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 500 0 1 {name=MK2 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 500 0 1 {name=l24 sig_type=std_logic lab=vcp}
N 2600 500 2510 500 {}
C {lab_pin.sym} 2510 500 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {LVT cascode} 2480 543 0 0 0.2 0.2 {}
N 1600 770 1600 830 {}
N 1600 830 1600 900 {}
N 1600 830 1840 830 {}
N 1840 830 1840 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 740 0 0 {name=MQ1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 740 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 1600 740 1690 740 {}
C {lab_pin.sym} 1690 740 0 1 {name=l27 sig_type=std_logic lab=vss}
T {NMOS cascode, 8 uA} 1740 735 0 0 0.2 0.2 {}
N 2600 770 2600 830 {}
N 2600 830 2600 900 {}
N 2600 830 2360 830 {}
N 2360 830 2360 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 740 0 1 {name=MQ2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 740 0 1 {name=l28 sig_type=std_logic lab=vcn}
N 2600 740 2510 740 {}
C {lab_pin.sym} 2510 740 0 0 {name=l29 sig_type=std_logic lab=vss}
T {NMOS cascode} 2390 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 930 0 0 {name=MS1 W=1.6 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 930 0 0 {name=l30 sig_type=std_logic lab=vbn}
N 1600 930 1600 960 {}
N 1600 960 1600 1200 {}
T {fixed sink 1.4 uA, L 4 um
against flicker noise at 200 kHz,
the CMFB sinks carry the rest
of the branch} 1610 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 930 0 1 {name=MS2 W=1.6 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 930 0 1 {name=l31 sig_type=std_logic lab=vbn}
N 2600 930 2600 960 {}
N 2600 960 2600 1200 {}
T {fixed sink 1.4 uA} 2470 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 930 0 0 {name=MR1 W=8 L=4 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l32 sig_type=std_logic lab=vcmfb}
N 1840 930 1840 960 {}
N 1840 960 1840 1200 {}
T {CMFB sink, twice the CMFB mirror
diode, 0 to 20 uA covers the
mirror mismatch, L 4 um cuts
its flicker noise 16 times,
five fingers as drawn} 1850 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 930 0 1 {name=MR2 W=8 L=4 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 930 0 1 {name=l33 sig_type=std_logic lab=vcmfb}
N 2360 930 2360 960 {}
N 2360 960 2360 1200 {}
T {CMFB sink} 2250 975 0 0 0.2 0.2 {}
N 3220 490 3480 490 {}
N 3480 490 3720 490 {}
N 3720 490 3980 490 {}
N 3980 490 4120 490 {}
N 4120 490 4260 490 {}
N 4260 490 4340 490 {}
N 3220 750 3480 750 {}
N 3480 750 3720 750 {}
N 3720 750 3980 750 {}
N 3980 750 4060 750 {}
N 4060 750 4130 750 {}
N 4130 750 4180 750 {}
N 3720 550 3980 550 {}
N 3720 690 3980 690 {}
N 3720 550 3720 600 {}
N 3720 600 3720 690 {}
N 3220 550 3480 550 {}
N 3220 690 3480 690 {}
N 3220 550 3220 640 {}
N 3220 640 3220 690 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 520 0 1 {name=MD1N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 520 0 1 {name=l34 sig_type=std_logic lab=ph1}
N 3980 520 3890 520 {}
C {lab_pin.sym} 3890 520 0 0 {name=l35 sig_type=std_logic lab=vss}
T {CH2 straight, o1 and m
sit near 0.7 V} 3890 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 520 2 0 {name=MD1P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3760 520 0 1 {name=l36 sig_type=std_logic lab=ph1_b}
N 3720 520 3630 520 {}
C {lab_pin.sym} 3630 520 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 3630 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 720 2 0 {name=MD2N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 720 0 1 {name=l38 sig_type=std_logic lab=ph1}
N 3480 720 3390 720 {}
C {lab_pin.sym} 3390 720 0 0 {name=l39 sig_type=std_logic lab=vss}
T {CH2 straight} 3390 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 720 0 1 {name=MD2P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 720 0 1 {name=l40 sig_type=std_logic lab=ph1_b}
N 3220 720 3130 720 {}
C {lab_pin.sym} 3130 720 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 3130 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 720 2 0 {name=MD3N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 720 0 1 {name=l42 sig_type=std_logic lab=ph2}
N 3980 720 3890 720 {}
C {lab_pin.sym} 3890 720 0 0 {name=l43 sig_type=std_logic lab=vss}
T {CH2 crossed} 3890 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 720 0 1 {name=MD3P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3760 720 0 1 {name=l44 sig_type=std_logic lab=ph2_b}
N 3720 720 3630 720 {}
C {lab_pin.sym} 3630 720 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 3630 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 520 0 1 {name=MD4N W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 520 0 1 {name=l46 sig_type=std_logic lab=ph2}
N 3480 520 3390 520 {}
C {lab_pin.sym} 3390 520 0 0 {name=l47 sig_type=std_logic lab=vss}
T {CH2 crossed} 3390 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 520 2 0 {name=MD4P W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 520 0 1 {name=l48 sig_type=std_logic lab=ph2_b}
N 3220 520 3130 520 {}
C {lab_pin.sym} 3130 520 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {CH2 PMOS half} 3130 452 0 0 0.2 0.2 {}
N 1600 640 1440 640 {}
N 1440 640 1440 670 {}
N 1440 640 1300 640 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 700 0 0 {name=MZ1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 700 0 0 {name=l50 sig_type=std_logic lab=pd}
N 1440 700 1440 730 {}
N 1440 730 1440 1200 {}
T {pulls o1 to vss
in power-down} 1330 745 0 0 0.2 0.2 {}
N 2600 640 2760 640 {}
N 2760 640 2760 670 {}
N 2760 640 2900 640 {}
N 2900 640 3220 640 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 700 0 1 {name=MZ2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 700 0 1 {name=l51 sig_type=std_logic lab=pd}
N 2760 700 2760 730 {}
N 2760 730 2760 1200 {}
T {pulls o1 to vss
in power-down} 2790 745 0 0 0.2 0.2 {}
N 4260 490 4260 520 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 550 0 0 {name=MZ3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 550 0 0 {name=l52 sig_type=std_logic lab=pd}
N 4260 550 4260 580 {}
N 4260 580 4260 1200 {}
T {pulls m to vss so the
second stage stays off} 4140 575 0 0 0.2 0.2 {}
N 4130 750 4130 850 {}
C {sky130_fd_pr/nfet_01v8.sym} 4110 880 0 0 {name=MZ4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4090 880 0 0 {name=l53 sig_type=std_logic lab=pd}
N 4130 880 4130 910 {}
N 4130 910 4130 1200 {}
T {pulls m to vss} 4140 920 0 0 0.2 0.2 {}
C {lab_wire.sym} 1900 220 0 0 {name=l62 sig_type=std_logic lab=gp}
C {lab_wire.sym} 2300 180 0 0 {name=l63 sig_type=std_logic lab=gn}
C {lab_wire.sym} 2100 450 0 0 {name=l64 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1600 600 0 0 {name=l65 sig_type=std_logic lab=o1p}
C {lab_wire.sym} 2600 640 0 0 {name=l66 sig_type=std_logic lab=o1n}
C {lab_wire.sym} 1600 830 0 0 {name=l67 sig_type=std_logic lab=kp}
C {lab_wire.sym} 2600 830 0 0 {name=l68 sig_type=std_logic lab=kn}
