v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sp dir=in}
L 4 -120 40 -100 40 {}
T {sp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sn dir=in}
L 4 -120 60 -100 60 {}
T {sn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ph1 dir=in}
L 4 -120 80 -100 80 {}
T {ph1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ph1_b dir=in}
L 4 -120 100 -100 100 {}
T {ph1_b} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ph2 dir=in}
L 4 -120 120 -100 120 {}
T {ph2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ph2_b dir=in}
L 4 -120 140 -100 140 {}
T {ph2_b} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=pd dir=in}
L 4 -120 160 -100 160 {}
T {pd} -95 154 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vbn dir=in}
L 4 100 0 120 0 {}
T {vbn} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vbp dir=in}
L 4 100 20 120 20 {}
T {vbp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vcn dir=in}
L 4 100 40 120 40 {}
T {vcn} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vcp dir=in}
L 4 100 60 120 60 {}
T {vcp} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vcmfb dir=in}
L 4 100 80 120 80 {}
T {vcmfb} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=foldp dir=inout}
L 4 100 100 120 100 {}
T {foldp} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=foldn dir=inout}
L 4 100 120 120 120 {}
T {foldn} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=mp dir=out}
L 4 100 140 120 140 {}
T {mp} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=mn dir=out}
L 4 100 160 120 160 {}
T {mn} 95 154 0 1 0.2 0.2 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
