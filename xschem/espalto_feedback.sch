v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {espalto_feedback} 0 -330 0 0 0.5 0.5 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 300 0 0 {name=p2 lab=inn}
C {iopin.sym} 300 -180 0 0 {name=p3 lab=sp}
C {iopin.sym} 300 480 0 0 {name=p4 lab=sn}
C {ipin.sym} 1700 300 0 1 {name=p5 lab=outp}
C {ipin.sym} 1700 0 0 1 {name=p6 lab=outn}
C {iopin.sym} 0 560 0 1 {name=p7 lab=vss}
N 0 0 120 0 {}
N 180 0 300 0 {}
N 300 0 360 0 {}
N 360 0 450 0 {}
N 300 -180 300 0 {}
N 360 0 360 30 {}
N 510 0 555 0 {}
N 555 0 600 0 {}
N 660 0 705 0 {}
N 705 0 750 0 {}
N 810 0 855 0 {}
N 855 0 900 0 {}
N 960 0 1005 0 {}
N 1005 0 1050 0 {}
N 1110 0 1155 0 {}
N 1155 0 1200 0 {}
N 1260 0 1305 0 {}
N 1305 0 1350 0 {}
N 1410 0 1455 0 {}
N 1455 0 1500 0 {}
N 1560 0 1700 0 {}
N 0 300 120 300 {}
N 180 300 300 300 {}
N 300 300 360 300 {}
N 360 300 450 300 {}
N 300 300 300 480 {}
N 360 270 360 300 {}
N 510 300 555 300 {}
N 555 300 600 300 {}
N 660 300 705 300 {}
N 705 300 750 300 {}
N 810 300 855 300 {}
N 855 300 900 300 {}
N 960 300 1005 300 {}
N 1005 300 1050 300 {}
N 1110 300 1155 300 {}
N 1155 300 1200 300 {}
N 1260 300 1305 300 {}
N 1305 300 1350 300 {}
N 1410 300 1455 300 {}
N 1455 300 1500 300 {}
N 1560 300 1700 300 {}
C {sky130_fd_pr/res_high_po.sym} 150 0 3 0 {name=RI1 W=0.35 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 20 0 1 {name=l1 sig_type=std_logic lab=vss}
T {Rin 17.5 kOhm, with the
2.5 kOhm bridge source
it sets the gain of 100} 120 -142 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 300 3 1 {name=RI2 W=0.35 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 280 0 1 {name=l2 sig_type=std_logic lab=vss}
T {Rin, other side} 120 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 0 3 0 {name=RF1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 20 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 630 0 3 0 {name=RF2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 630 20 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 600 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 3 0 {name=RF3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 20 0 1 {name=l5 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 750 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 930 0 3 0 {name=RF4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 930 20 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 900 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 3 0 {name=RF5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 20 0 1 {name=l7 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1050 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1230 0 3 0 {name=RF6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1230 20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1200 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 0 3 0 {name=RF7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 20 0 1 {name=l9 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1350 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1530 0 3 0 {name=RF8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1530 20 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1500 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 300 3 1 {name=RF9 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 280 0 1 {name=l11 sig_type=std_logic lab=vss}
T {Rf, other side} 450 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 630 300 3 1 {name=RF10 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 630 280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 600 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 300 3 1 {name=RF11 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 280 0 1 {name=l13 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 750 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 930 300 3 1 {name=RF12 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 930 280 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 900 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 300 3 1 {name=RF13 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 280 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1050 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1230 300 3 1 {name=RF14 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1230 280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1200 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 300 3 1 {name=RF15 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 280 0 1 {name=l17 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1350 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1530 300 3 1 {name=RF16 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1530 280 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Rf segment,
250 kOhm} 1500 392 0 0 0.2 0.2 {}
T {Rf 2.0 MOhm in eight 250 kOhm segments, same
width as Rin so the ratio tracks} 450 -156 0 0 0.2 0.2 {}
C {capa.sym} 360 60 0 0 {name=Cw_sp value=30f}
C {lab_pin.sym} 360 90 0 1 {name=l19 sig_type=std_logic lab=vss}
T {wire load estimate,
summing node} 430 40 0 0 0.2 0.2 {}
C {capa.sym} 360 240 2 1 {name=Cw_sn value=30f}
C {lab_pin.sym} 360 210 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire load estimate} 430 240 0 0 0.2 0.2 {}
C {lab_wire.sym} 555 0 0 0 {name=l21 sig_type=std_logic lab=f1}
C {lab_wire.sym} 705 0 0 0 {name=l22 sig_type=std_logic lab=f2}
C {lab_wire.sym} 855 0 0 0 {name=l23 sig_type=std_logic lab=f3}
C {lab_wire.sym} 1005 0 0 0 {name=l24 sig_type=std_logic lab=f4}
C {lab_wire.sym} 1155 0 0 0 {name=l25 sig_type=std_logic lab=f5}
C {lab_wire.sym} 1305 0 0 0 {name=l26 sig_type=std_logic lab=f6}
C {lab_wire.sym} 1455 0 0 0 {name=l27 sig_type=std_logic lab=f7}
C {lab_wire.sym} 555 300 0 0 {name=l28 sig_type=std_logic lab=g1}
C {lab_wire.sym} 705 300 0 0 {name=l29 sig_type=std_logic lab=g2}
C {lab_wire.sym} 855 300 0 0 {name=l30 sig_type=std_logic lab=g3}
C {lab_wire.sym} 1005 300 0 0 {name=l31 sig_type=std_logic lab=g4}
C {lab_wire.sym} 1155 300 0 0 {name=l32 sig_type=std_logic lab=g5}
C {lab_wire.sym} 1305 300 0 0 {name=l33 sig_type=std_logic lab=g6}
C {lab_wire.sym} 1455 300 0 0 {name=l34 sig_type=std_logic lab=g7}
