v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -190 100 -190 {}
L 4 -100 190 100 190 {}
L 4 -100 -190 -100 190 {}
L 4 100 -190 100 190 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 100 0 120 0 {}
L 4 -40 -210 -40 -190 {}
L 4 -40 190 -40 210 {}
L 4 40 -210 40 -190 {}
L 4 40 190 40 210 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=X1 dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=X2 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=X3 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=X4 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=X5 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=X6 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=X7 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D4 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=D5 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=D6 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=D7 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=I dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=CP dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 -42.5 -212.5 -37.5 -207.5 {name=VPWR dir=inout}
B 5 -42.5 207.5 -37.5 212.5 {name=VGND dir=inout}
B 5 37.5 -212.5 42.5 -207.5 {name=VPB dir=inout}
B 5 37.5 207.5 42.5 212.5 {name=VNB dir=inout}
T {X1} -95 -164 0 0 0.2 0.2 {}
T {X2} -95 -144 0 0 0.2 0.2 {}
T {X3} -95 -124 0 0 0.2 0.2 {}
T {X4} -95 -104 0 0 0.2 0.2 {}
T {X5} -95 -84 0 0 0.2 0.2 {}
T {X6} -95 -64 0 0 0.2 0.2 {}
T {X7} -95 -44 0 0 0.2 0.2 {}
T {D0} -95 -24 0 0 0.2 0.2 {}
T {D1} -95 -4 0 0 0.2 0.2 {}
T {D2} -95 16 0 0 0.2 0.2 {}
T {D3} -95 36 0 0 0.2 0.2 {}
T {D4} -95 56 0 0 0.2 0.2 {}
T {D5} -95 76 0 0 0.2 0.2 {}
T {D6} -95 96 0 0 0.2 0.2 {}
T {D7} -95 116 0 0 0.2 0.2 {}
T {I} -95 136 0 0 0.2 0.2 {}
T {CP} -95 156 0 0 0.2 0.2 {}
T {Q} 95 -4 0 1 0.2 0.2 {}
T {VPWR} -40 -185 0 0 0.2 0.2 {hcenter=true}
T {VGND} -40 171 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -185 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 171 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -202 0 0 0.2 0.2 {}
