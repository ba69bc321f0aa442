v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sp dir=inout}
L 4 -120 40 -100 40 {}
T {sp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sn dir=inout}
L 4 -120 60 -100 60 {}
T {sn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=in}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=in}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
