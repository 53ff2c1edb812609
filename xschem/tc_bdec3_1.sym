v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 70 -100 70 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
L 4 -40 -120 -40 -100 {}
L 4 -40 100 -40 120 {}
L 4 40 -120 40 -100 {}
L 4 40 100 40 120 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=C0 dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=C1 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=C2 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=CP dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=D0 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=D1 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=D2 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=D3 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=D4 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=D5 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=D6 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=D7 dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VPWR dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=VGND dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VPB dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=VNB dir=inout}
T {C0} -95 -74 0 0 0.2 0.2 {}
T {C1} -95 -54 0 0 0.2 0.2 {}
T {C2} -95 -34 0 0 0.2 0.2 {}
T {CP} -95 66 0 0 0.2 0.2 {}
T {D0} 95 -74 0 1 0.2 0.2 {}
T {D1} 95 -54 0 1 0.2 0.2 {}
T {D2} 95 -34 0 1 0.2 0.2 {}
T {D3} 95 -14 0 1 0.2 0.2 {}
T {D4} 95 6 0 1 0.2 0.2 {}
T {D5} 95 26 0 1 0.2 0.2 {}
T {D6} 95 46 0 1 0.2 0.2 {}
T {D7} 95 66 0 1 0.2 0.2 {}
T {VPWR} -40 -95 0 0 0.2 0.2 {hcenter=true}
T {VGND} -40 81 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -95 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 81 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -112 0 0 0.2 0.2 {}
