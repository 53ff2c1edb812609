* Characterise test netlists

.subckt tc_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt tc_nand2_1 A B VGND
+ VNB VPB
+ VPWR Y mult=1
X0 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
