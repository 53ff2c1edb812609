# A test copy of xschem/tc_bthr7_1_sizes.toml with a CP pin: the gates of MNR0 to MNR3 and MNB
# move from VPWR to CP. W and L in um.

[unit]
pfet_width = 0.84
pfet_half_width = 0.42
pfet_length = 0.18
nfet_width = 0.7
nfet_length = 0.5
replica_units = 4

[devices]
MPU0_H = { kind = "pfet", drain = "N", gate = "D0", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU1_H = { kind = "pfet", drain = "N", gate = "D1", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU2_0 = { kind = "pfet", drain = "N", gate = "D2", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU2_H = { kind = "pfet", drain = "N", gate = "D2", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU3_0 = { kind = "pfet", drain = "N", gate = "D3", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU3_1 = { kind = "pfet", drain = "N", gate = "D3", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU3_H = { kind = "pfet", drain = "N", gate = "D3", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU4_0 = { kind = "pfet", drain = "N", gate = "D4", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU4_1 = { kind = "pfet", drain = "N", gate = "D4", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU4_2 = { kind = "pfet", drain = "N", gate = "D4", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU4_H = { kind = "pfet", drain = "N", gate = "D4", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU5_0 = { kind = "pfet", drain = "N", gate = "D5", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU5_1 = { kind = "pfet", drain = "N", gate = "D5", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU5_2 = { kind = "pfet", drain = "N", gate = "D5", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU5_3 = { kind = "pfet", drain = "N", gate = "D5", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU5_H = { kind = "pfet", drain = "N", gate = "D5", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU6_0 = { kind = "pfet", drain = "N", gate = "D6", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU6_1 = { kind = "pfet", drain = "N", gate = "D6", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU6_2 = { kind = "pfet", drain = "N", gate = "D6", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU6_3 = { kind = "pfet", drain = "N", gate = "D6", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU6_4 = { kind = "pfet", drain = "N", gate = "D6", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU6_H = { kind = "pfet", drain = "N", gate = "D6", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPU7_0 = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU7_1 = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU7_2 = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU7_3 = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU7_4 = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU7_5 = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MPU7_H = { kind = "pfet", drain = "N", gate = "D7", source = "VPWR", bulk = "VPB", w = 0.42, l = 0.18 }
MPI = { kind = "pfet", drain = "N", gate = "I", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MNX1 = { kind = "nfet", drain = "N", gate = "X1", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MNX2 = { kind = "nfet", drain = "N", gate = "X2", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MNX3 = { kind = "nfet", drain = "N", gate = "X3", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MNX4 = { kind = "nfet", drain = "N", gate = "X4", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MNX5 = { kind = "nfet", drain = "N", gate = "X5", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MNX6 = { kind = "nfet", drain = "N", gate = "X6", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MNX7 = { kind = "nfet", drain = "N", gate = "X7", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MN0 = { kind = "nfet", drain = "N", gate = "D0_N", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MPR0 = { kind = "pfet", drain = "R", gate = "VGND", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MNR0 = { kind = "nfet", drain = "R", gate = "CP", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MPR1 = { kind = "pfet", drain = "R", gate = "VGND", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MNR1 = { kind = "nfet", drain = "R", gate = "CP", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MPR2 = { kind = "pfet", drain = "R", gate = "VGND", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MNR2 = { kind = "nfet", drain = "R", gate = "CP", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MPR3 = { kind = "pfet", drain = "R", gate = "VGND", source = "VPWR", bulk = "VPB", w = 0.84, l = 0.18 }
MNR3 = { kind = "nfet", drain = "R", gate = "CP", source = "VGND", bulk = "VNB", w = 0.7, l = 0.5 }
MPD0 = { kind = "pfet", drain = "D0_N", gate = "D0", source = "VPWR", bulk = "VPB", w = 1, l = 0.15 }
MND0 = { kind = "nfet", drain = "D0_N", gate = "D0", source = "VGND", bulk = "VNB", w = 0.65, l = 0.15 }
MNB = { kind = "nfet", drain = "BIAS", gate = "CP", source = "VGND", bulk = "VNB", w = 0.42, l = 1 }
MPB = { kind = "pfet", drain = "BIAS", gate = "BIAS", source = "VPWR", bulk = "VPB", w = 1.12, l = 0.5 }
MPT = { kind = "pfet", drain = "TAIL", gate = "BIAS", source = "VPWR", bulk = "VPB", w = 1.12, l = 0.5 }
MPCN0 = { kind = "pfet", drain = "MIR", gate = "N", source = "TAIL", bulk = "VPB", w = 1.12, l = 0.3 }
MPCR0 = { kind = "pfet", drain = "CMP", gate = "R", source = "TAIL", bulk = "VPB", w = 1.12, l = 0.3 }
MPCN1 = { kind = "pfet", drain = "MIR", gate = "N", source = "TAIL", bulk = "VPB", w = 1.12, l = 0.3 }
MPCR1 = { kind = "pfet", drain = "CMP", gate = "R", source = "TAIL", bulk = "VPB", w = 1.12, l = 0.3 }
MPCN2 = { kind = "pfet", drain = "MIR", gate = "N", source = "TAIL", bulk = "VPB", w = 1.12, l = 0.3 }
MPCR2 = { kind = "pfet", drain = "CMP", gate = "R", source = "TAIL", bulk = "VPB", w = 1.12, l = 0.3 }
MNM0 = { kind = "nfet", drain = "MIR", gate = "MIR", source = "VGND", bulk = "VNB", w = 1, l = 2 }
MNM1 = { kind = "nfet", drain = "CMP", gate = "MIR", source = "VGND", bulk = "VNB", w = 1, l = 2 }
MPQ = { kind = "pfet", drain = "Q", gate = "CMP", source = "VPWR", bulk = "VPB", w = 1, l = 0.15 }
MNQ = { kind = "nfet", drain = "Q", gate = "CMP", source = "VGND", bulk = "VNB", w = 0.65, l = 0.15 }
