v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_feedback} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} 0 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -20 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 0 0 0 {name=p3 lab=sp}
C {iopin.sym} 0 20 0 0 {name=p4 lab=sn}
C {ipin.sym} 0 40 0 0 {name=p5 lab=outp}
C {ipin.sym} 0 60 0 0 {name=p6 lab=outn}
C {iopin.sym} 0 80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RI1 W=0.35 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rin 17.5 kOhm, with the 2.5 kOhm bridge source it sets the gain of 100} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RI2 W=0.35 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 30 0 0 {name=l5 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {Rin, other side} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RF1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1100 30 0 0 {name=l8 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1080 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {Rf 2.0 MOhm in eight 250 kOhm segments, same width as Rin so the ratio tracks} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RF2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l10 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1500 30 0 0 {name=l11 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=RF3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 130 0 0 {name=l13 sig_type=std_logic lab=f2}
C {lab_pin.sym} 300 190 0 0 {name=l14 sig_type=std_logic lab=f3}
C {lab_pin.sym} 280 160 0 0 {name=l15 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=RF4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 130 0 0 {name=l16 sig_type=std_logic lab=f3}
C {lab_pin.sym} 700 190 0 0 {name=l17 sig_type=std_logic lab=f4}
C {lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 160 0 0 {name=RF5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 130 0 0 {name=l19 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1100 190 0 0 {name=l20 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1080 160 0 0 {name=l21 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 1160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 160 0 0 {name=RF6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 130 0 0 {name=l22 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1500 190 0 0 {name=l23 sig_type=std_logic lab=f6}
C {lab_pin.sym} 1480 160 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 1560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 320 0 0 {name=RF7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 290 0 0 {name=l25 sig_type=std_logic lab=f6}
C {lab_pin.sym} 300 350 0 0 {name=l26 sig_type=std_logic lab=f7}
C {lab_pin.sym} 280 320 0 0 {name=l27 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=RF8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 290 0 0 {name=l28 sig_type=std_logic lab=f7}
C {lab_pin.sym} 700 350 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 320 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 320 0 0 {name=RF9 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 290 0 0 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 350 0 0 {name=l32 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1080 320 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Rf, other side} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 320 0 0 {name=RF10 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 290 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1500 350 0 0 {name=l35 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1480 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 480 0 0 {name=RF11 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 450 0 0 {name=l37 sig_type=std_logic lab=g2}
C {lab_pin.sym} 300 510 0 0 {name=l38 sig_type=std_logic lab=g3}
C {lab_pin.sym} 280 480 0 0 {name=l39 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=RF12 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 450 0 0 {name=l40 sig_type=std_logic lab=g3}
C {lab_pin.sym} 700 510 0 0 {name=l41 sig_type=std_logic lab=g4}
C {lab_pin.sym} 680 480 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 480 0 0 {name=RF13 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 450 0 0 {name=l43 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1100 510 0 0 {name=l44 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1080 480 0 0 {name=l45 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 1160 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 480 0 0 {name=RF14 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 450 0 0 {name=l46 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1500 510 0 0 {name=l47 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1480 480 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 1560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 640 0 0 {name=RF15 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 610 0 0 {name=l49 sig_type=std_logic lab=g6}
C {lab_pin.sym} 300 670 0 0 {name=l50 sig_type=std_logic lab=g7}
C {lab_pin.sym} 280 640 0 0 {name=l51 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=RF16 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 610 0 0 {name=l52 sig_type=std_logic lab=g7}
C {lab_pin.sym} 700 670 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Rf segment, 250 kOhm} 760 680 0 0 0.2 0.2 {}
C {capa.sym} 1100 640 0 0 {name=Cw_sp value=30f}
C {lab_pin.sym} 1100 610 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1100 670 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load estimate, summing node} 1160 680 0 0 0.2 0.2 {}
C {capa.sym} 1500 640 0 0 {name=Cw_sn value=30f}
C {lab_pin.sym} 1500 610 0 0 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1500 670 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire load estimate} 1560 680 0 0 0.2 0.2 {}
