v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tc_bdec3_1 footed precharged check-bit decoder} 40 -880 0 0 0.6 0.6 {}
N 420 -720 440 -720 {lab=C0}
N 480 -720 560 -720 {lab=VPB}
N 420 -600 440 -600 {lab=C0}
N 480 -600 560 -600 {lab=VNB}
N 480 -780 480 -750 {lab=VPWR}
N 480 -690 480 -660 {lab=C0_N}
N 480 -660 480 -630 {lab=C0_N}
N 480 -660 540 -660 {lab=C0_N}
N 480 -570 480 -540 {lab=VGND}
N 700 -720 720 -720 {lab=C1}
N 760 -720 840 -720 {lab=VPB}
N 700 -600 720 -600 {lab=C1}
N 760 -600 840 -600 {lab=VNB}
N 760 -780 760 -750 {lab=VPWR}
N 760 -690 760 -660 {lab=C1_N}
N 760 -660 760 -630 {lab=C1_N}
N 760 -660 820 -660 {lab=C1_N}
N 760 -570 760 -540 {lab=VGND}
N 980 -720 1000 -720 {lab=C2}
N 1040 -720 1120 -720 {lab=VPB}
N 980 -600 1000 -600 {lab=C2}
N 1040 -600 1120 -600 {lab=VNB}
N 1040 -780 1040 -750 {lab=VPWR}
N 1040 -690 1040 -660 {lab=C2_N}
N 1040 -660 1040 -630 {lab=C2_N}
N 1040 -660 1100 -660 {lab=C2_N}
N 1040 -570 1040 -540 {lab=VGND}
N 1280 -600 1300 -600 {lab=CP}
N 1340 -600 1420 -600 {lab=VNB}
N 1340 -660 1340 -630 {lab=F}
N 1340 -570 1340 -540 {lab=VGND}
N 420 -340 440 -340 {lab=CP}
N 480 -340 560 -340 {lab=VPB}
N 480 -400 480 -370 {lab=VPWR}
N 480 -310 480 -280 {lab=D0}
N 480 -280 480 -250 {lab=D0}
N 420 -220 440 -220 {lab=C0}
N 480 -220 560 -220 {lab=VNB}
N 480 -190 480 -170 {lab=S1_0}
N 480 -170 480 -150 {lab=S1_0}
N 420 -120 440 -120 {lab=C1}
N 480 -120 560 -120 {lab=VNB}
N 480 -90 480 -70 {lab=S2_0}
N 480 -70 480 -50 {lab=S2_0}
N 420 -20 440 -20 {lab=C2}
N 480 -20 560 -20 {lab=VNB}
N 480 10 480 40 {lab=F}
N 700 -340 720 -340 {lab=CP}
N 760 -340 840 -340 {lab=VPB}
N 760 -400 760 -370 {lab=VPWR}
N 760 -310 760 -280 {lab=D1}
N 760 -280 760 -250 {lab=D1}
N 700 -220 720 -220 {lab=C0_N}
N 760 -220 840 -220 {lab=VNB}
N 760 -190 760 -170 {lab=S1_1}
N 760 -170 760 -150 {lab=S1_1}
N 700 -120 720 -120 {lab=C1}
N 760 -120 840 -120 {lab=VNB}
N 760 -90 760 -70 {lab=S2_1}
N 760 -70 760 -50 {lab=S2_1}
N 700 -20 720 -20 {lab=C2}
N 760 -20 840 -20 {lab=VNB}
N 760 10 760 40 {lab=F}
N 980 -340 1000 -340 {lab=CP}
N 1040 -340 1120 -340 {lab=VPB}
N 1040 -400 1040 -370 {lab=VPWR}
N 1040 -310 1040 -280 {lab=D2}
N 1040 -280 1040 -250 {lab=D2}
N 980 -220 1000 -220 {lab=C0}
N 1040 -220 1120 -220 {lab=VNB}
N 1040 -190 1040 -170 {lab=S1_2}
N 1040 -170 1040 -150 {lab=S1_2}
N 980 -120 1000 -120 {lab=C1_N}
N 1040 -120 1120 -120 {lab=VNB}
N 1040 -90 1040 -70 {lab=S2_2}
N 1040 -70 1040 -50 {lab=S2_2}
N 980 -20 1000 -20 {lab=C2}
N 1040 -20 1120 -20 {lab=VNB}
N 1040 10 1040 40 {lab=F}
N 1260 -340 1280 -340 {lab=CP}
N 1320 -340 1400 -340 {lab=VPB}
N 1320 -400 1320 -370 {lab=VPWR}
N 1320 -310 1320 -280 {lab=D3}
N 1320 -280 1320 -250 {lab=D3}
N 1260 -220 1280 -220 {lab=C0_N}
N 1320 -220 1400 -220 {lab=VNB}
N 1320 -190 1320 -170 {lab=S1_3}
N 1320 -170 1320 -150 {lab=S1_3}
N 1260 -120 1280 -120 {lab=C1_N}
N 1320 -120 1400 -120 {lab=VNB}
N 1320 -90 1320 -70 {lab=S2_3}
N 1320 -70 1320 -50 {lab=S2_3}
N 1260 -20 1280 -20 {lab=C2}
N 1320 -20 1400 -20 {lab=VNB}
N 1320 10 1320 40 {lab=F}
N 1540 -340 1560 -340 {lab=CP}
N 1600 -340 1680 -340 {lab=VPB}
N 1600 -400 1600 -370 {lab=VPWR}
N 1600 -310 1600 -280 {lab=D4}
N 1600 -280 1600 -250 {lab=D4}
N 1540 -220 1560 -220 {lab=C0}
N 1600 -220 1680 -220 {lab=VNB}
N 1600 -190 1600 -170 {lab=S1_4}
N 1600 -170 1600 -150 {lab=S1_4}
N 1540 -120 1560 -120 {lab=C1}
N 1600 -120 1680 -120 {lab=VNB}
N 1600 -90 1600 -70 {lab=S2_4}
N 1600 -70 1600 -50 {lab=S2_4}
N 1540 -20 1560 -20 {lab=C2_N}
N 1600 -20 1680 -20 {lab=VNB}
N 1600 10 1600 40 {lab=F}
N 1820 -340 1840 -340 {lab=CP}
N 1880 -340 1960 -340 {lab=VPB}
N 1880 -400 1880 -370 {lab=VPWR}
N 1880 -310 1880 -280 {lab=D5}
N 1880 -280 1880 -250 {lab=D5}
N 1820 -220 1840 -220 {lab=C0_N}
N 1880 -220 1960 -220 {lab=VNB}
N 1880 -190 1880 -170 {lab=S1_5}
N 1880 -170 1880 -150 {lab=S1_5}
N 1820 -120 1840 -120 {lab=C1}
N 1880 -120 1960 -120 {lab=VNB}
N 1880 -90 1880 -70 {lab=S2_5}
N 1880 -70 1880 -50 {lab=S2_5}
N 1820 -20 1840 -20 {lab=C2_N}
N 1880 -20 1960 -20 {lab=VNB}
N 1880 10 1880 40 {lab=F}
N 2100 -340 2120 -340 {lab=CP}
N 2160 -340 2240 -340 {lab=VPB}
N 2160 -400 2160 -370 {lab=VPWR}
N 2160 -310 2160 -280 {lab=D6}
N 2160 -280 2160 -250 {lab=D6}
N 2100 -220 2120 -220 {lab=C0}
N 2160 -220 2240 -220 {lab=VNB}
N 2160 -190 2160 -170 {lab=S1_6}
N 2160 -170 2160 -150 {lab=S1_6}
N 2100 -120 2120 -120 {lab=C1_N}
N 2160 -120 2240 -120 {lab=VNB}
N 2160 -90 2160 -70 {lab=S2_6}
N 2160 -70 2160 -50 {lab=S2_6}
N 2100 -20 2120 -20 {lab=C2_N}
N 2160 -20 2240 -20 {lab=VNB}
N 2160 10 2160 40 {lab=F}
N 2380 -340 2400 -340 {lab=CP}
N 2440 -340 2520 -340 {lab=VPB}
N 2440 -400 2440 -370 {lab=VPWR}
N 2440 -310 2440 -280 {lab=D7}
N 2440 -280 2440 -250 {lab=D7}
N 2380 -220 2400 -220 {lab=C0_N}
N 2440 -220 2520 -220 {lab=VNB}
N 2440 -190 2440 -170 {lab=S1_7}
N 2440 -170 2440 -150 {lab=S1_7}
N 2380 -120 2400 -120 {lab=C1_N}
N 2440 -120 2520 -120 {lab=VNB}
N 2440 -90 2440 -70 {lab=S2_7}
N 2440 -70 2440 -50 {lab=S2_7}
N 2380 -20 2400 -20 {lab=C2_N}
N 2440 -20 2520 -20 {lab=VNB}
N 2440 10 2440 40 {lab=F}
C {devices/ipin.sym} 120 -760 0 0 {name=p1 lab=C0}
C {devices/ipin.sym} 120 -720 0 0 {name=p2 lab=C1}
C {devices/ipin.sym} 120 -680 0 0 {name=p3 lab=C2}
C {devices/ipin.sym} 120 -640 0 0 {name=p4 lab=CP}
C {devices/opin.sym} 180 -760 0 0 {name=p5 lab=D0}
C {devices/opin.sym} 180 -720 0 0 {name=p6 lab=D1}
C {devices/opin.sym} 180 -680 0 0 {name=p7 lab=D2}
C {devices/opin.sym} 180 -640 0 0 {name=p8 lab=D3}
C {devices/opin.sym} 180 -600 0 0 {name=p9 lab=D4}
C {devices/opin.sym} 180 -560 0 0 {name=p10 lab=D5}
C {devices/opin.sym} 180 -520 0 0 {name=p11 lab=D6}
C {devices/opin.sym} 180 -480 0 0 {name=p12 lab=D7}
C {devices/iopin.sym} 80 -560 0 0 {name=p13 lab=VPWR}
C {devices/iopin.sym} 80 -520 0 0 {name=p14 lab=VGND}
C {devices/iopin.sym} 80 -480 0 0 {name=p15 lab=VPB}
C {devices/iopin.sym} 80 -440 0 0 {name=p16 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 460 -720 0 0 {name=MPI0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -600 0 0 {name=MNI0
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 740 -720 0 0 {name=MPI1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 740 -600 0 0 {name=MNI1
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -720 0 0 {name=MPI2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -600 0 0 {name=MNI2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -600 0 0 {name=MNF
L=0.15
W=0.52
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -340 0 0 {name=MP0
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -220 0 0 {name=MN0_0
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=MN1_0
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 0 {name=MN2_0
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 740 -340 0 0 {name=MP1
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 740 -220 0 0 {name=MN0_1
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 740 -120 0 0 {name=MN1_1
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 740 -20 0 0 {name=MN2_1
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -340 0 0 {name=MP2
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -220 0 0 {name=MN0_2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -120 0 0 {name=MN1_2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -20 0 0 {name=MN2_2
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 0 {name=MP3
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -220 0 0 {name=MN0_3
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=MN1_3
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=MN2_3
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -340 0 0 {name=MP4
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -220 0 0 {name=MN0_4
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -120 0 0 {name=MN1_4
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -20 0 0 {name=MN2_4
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -340 0 0 {name=MP5
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -220 0 0 {name=MN0_5
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -120 0 0 {name=MN1_5
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -20 0 0 {name=MN2_5
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -340 0 0 {name=MP6
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -220 0 0 {name=MN0_6
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -120 0 0 {name=MN1_6
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -20 0 0 {name=MN2_6
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -340 0 0 {name=MP7
L=0.15
W=0.62
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -220 0 0 {name=MN0_7
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -120 0 0 {name=MN1_7
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -20 0 0 {name=MN2_7
L=0.15
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -720 0 0 {name=l1 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 560 -720 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l3 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l5 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 540 -660 0 1 {name=l6 sig_type=std_logic lab=C0_N}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 700 -720 0 0 {name=l8 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 840 -720 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l10 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 760 -780 0 0 {name=l12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l13 sig_type=std_logic lab=C1_N}
C {devices/lab_pin.sym} 760 -540 0 0 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 -720 0 0 {name=l15 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1120 -720 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l17 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1040 -780 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1100 -660 0 1 {name=l20 sig_type=std_logic lab=C2_N}
C {devices/lab_pin.sym} 1040 -540 0 0 {name=l21 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l22 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l23 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1340 -660 0 0 {name=l24 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l25 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l26 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l29 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l30 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 560 -220 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l32 sig_type=std_logic lab=S1_0}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l33 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 560 -120 0 1 {name=l34 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l35 sig_type=std_logic lab=S2_0}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l36 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l37 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 480 40 0 0 {name=l38 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l39 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 840 -340 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 760 -280 0 1 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l43 sig_type=std_logic lab=C0_N}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l45 sig_type=std_logic lab=S1_1}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l46 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l47 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l48 sig_type=std_logic lab=S2_1}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l49 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l50 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 760 40 0 0 {name=l51 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l52 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1120 -340 0 1 {name=l53 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l54 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l55 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l56 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l57 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1040 -170 0 1 {name=l58 sig_type=std_logic lab=S1_2}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l59 sig_type=std_logic lab=C1_N}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l61 sig_type=std_logic lab=S2_2}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l62 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l63 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l64 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1260 -340 0 0 {name=l65 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1400 -340 0 1 {name=l66 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l67 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l68 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1260 -220 0 0 {name=l69 sig_type=std_logic lab=C0_N}
C {devices/lab_pin.sym} 1400 -220 0 1 {name=l70 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l71 sig_type=std_logic lab=S1_3}
C {devices/lab_pin.sym} 1260 -120 0 0 {name=l72 sig_type=std_logic lab=C1_N}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l73 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l74 sig_type=std_logic lab=S2_3}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l75 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l77 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l78 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1680 -340 0 1 {name=l79 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l80 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l81 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1540 -220 0 0 {name=l82 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l83 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l84 sig_type=std_logic lab=S1_4}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l85 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1680 -120 0 1 {name=l86 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l87 sig_type=std_logic lab=S2_4}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l88 sig_type=std_logic lab=C2_N}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l89 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l90 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1820 -340 0 0 {name=l91 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1960 -340 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l93 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 -280 0 1 {name=l94 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l95 sig_type=std_logic lab=C0_N}
C {devices/lab_pin.sym} 1960 -220 0 1 {name=l96 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l97 sig_type=std_logic lab=S1_5}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l98 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1960 -120 0 1 {name=l99 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=l100 sig_type=std_logic lab=S2_5}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l101 sig_type=std_logic lab=C2_N}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l102 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1880 40 0 0 {name=l103 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 2100 -340 0 0 {name=l104 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 2240 -340 0 1 {name=l105 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2160 -400 0 0 {name=l106 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2160 -280 0 1 {name=l107 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l108 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 2240 -220 0 1 {name=l109 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2160 -170 0 1 {name=l110 sig_type=std_logic lab=S1_6}
C {devices/lab_pin.sym} 2100 -120 0 0 {name=l111 sig_type=std_logic lab=C1_N}
C {devices/lab_pin.sym} 2240 -120 0 1 {name=l112 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l113 sig_type=std_logic lab=S2_6}
C {devices/lab_pin.sym} 2100 -20 0 0 {name=l114 sig_type=std_logic lab=C2_N}
C {devices/lab_pin.sym} 2240 -20 0 1 {name=l115 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2160 40 0 0 {name=l116 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l117 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 2520 -340 0 1 {name=l118 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2440 -400 0 0 {name=l119 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2440 -280 0 1 {name=l120 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 2380 -220 0 0 {name=l121 sig_type=std_logic lab=C0_N}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l122 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2440 -170 0 1 {name=l123 sig_type=std_logic lab=S1_7}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l124 sig_type=std_logic lab=C1_N}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l125 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2440 -70 0 1 {name=l126 sig_type=std_logic lab=S2_7}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l127 sig_type=std_logic lab=C2_N}
C {devices/lab_pin.sym} 2520 -20 0 1 {name=l128 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2440 40 0 0 {name=l129 sig_type=std_logic lab=F}
