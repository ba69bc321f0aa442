v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 320 -130 320 -130 -20 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vdd dir=inout}
L 4 -150 0 -130 0 {}
T {vdd} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vss dir=inout}
L 4 -150 20 -130 20 {}
T {vss} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=outp dir=in}
L 4 -150 40 -130 40 {}
T {outp} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=outn dir=in}
L 4 -150 60 -130 60 {}
T {outn} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=foldp dir=inout}
L 4 -150 80 -130 80 {}
T {foldp} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=foldn dir=inout}
L 4 -150 100 -130 100 {}
T {foldn} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=sp dir=in}
L 4 -150 120 -130 120 {}
T {sp} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=sn dir=in}
L 4 -150 140 -130 140 {}
T {sn} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vbn dir=in}
L 4 -150 160 -130 160 {}
T {vbn} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vbp dir=in}
L 4 -150 180 -130 180 {}
T {vbp} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vcn dir=in}
L 4 -150 200 -130 200 {}
T {vcn} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=vcp dir=in}
L 4 -150 220 -130 220 {}
T {vcp} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=pd dir=in}
L 4 -150 240 -130 240 {}
T {pd} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=pd_b dir=in}
L 4 -150 260 -130 260 {}
T {pd_b} -125 254 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=ph1 dir=in}
L 4 -150 280 -130 280 {}
T {ph1} -125 274 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ph1_b dir=in}
L 4 150 0 130 0 {}
T {ph1_b} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ph2 dir=in}
L 4 150 20 130 20 {}
T {ph2} 125 14 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ph2_b dir=in}
L 4 150 40 130 40 {}
T {ph2_b} 125 34 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=int_rst dir=in}
L 4 150 60 130 60 {}
T {int_rst} 125 54 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=int_rst_b dir=in}
L 4 150 80 130 80 {}
T {int_rst_b} 125 74 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=cint_on dir=in}
L 4 150 100 130 100 {}
T {cint_on} 125 94 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=cint_on_b dir=in}
L 4 150 120 130 120 {}
T {cint_on_b} 125 114 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=atest_en dir=in}
L 4 150 140 130 140 {}
T {atest_en} 125 134 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=atest dir=inout}
L 4 150 160 130 160 {}
T {atest} 125 154 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=sum_p dir=inout}
L 4 150 180 130 180 {}
T {sum_p} 125 174 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=sum_n dir=inout}
L 4 150 200 130 200 {}
T {sum_n} 125 194 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=gate_p dir=in}
L 4 150 220 130 220 {}
T {gate_p} 125 214 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=gate_n dir=in}
L 4 150 240 130 240 {}
T {gate_n} 125 234 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=cm_sense dir=out}
L 4 150 260 130 260 {}
T {cm_sense} 125 254 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=cm_ctl dir=in}
L 4 150 280 130 280 {}
T {cm_ctl} 125 274 0 1 0.2 0.2 {}
T {@symname} -60 325 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
