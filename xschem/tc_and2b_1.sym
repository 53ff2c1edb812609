v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 -80 40 -60 {}
L 4 40 60 40 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A_N dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=B dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=X dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VPWR dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VGND dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VPB dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VNB dir=inout}
T {A_N} -95 -24 0 0 0.2 0.2 {}
T {B} -95 16 0 0 0.2 0.2 {}
T {X} 95 -4 0 1 0.2 0.2 {}
T {VPWR} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {VGND} -40 41 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 41 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -72 0 0 0.2 0.2 {}
