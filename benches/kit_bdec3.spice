* kit reference decoder

.subckt kit_bdec3 C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB

* complements of C
xi0 C0 VGND VNB VPB VPWR C0_N sky130_fd_sc_hd__inv_1
xi1 C1 VGND VNB VPB VPWR C1_N sky130_fd_sc_hd__inv_1
xi2 C2 VGND VNB VPB VPWR C2_N sky130_fd_sc_hd__inv_1

* line m falls when CP is high and C = 7 - m
* Pins A, B and C take the literals of C2, C1 and C0 and pin D takes CP,
* the bottom of the stack, in the order of the stacks of tc_bdec3_1.
xn0 C2 C1 C0 CP VGND VNB VPB VPWR D0 sky130_fd_sc_hd__nand4_1
xn1 C2 C1 C0_N CP VGND VNB VPB VPWR D1 sky130_fd_sc_hd__nand4_1
xn2 C2 C1_N C0 CP VGND VNB VPB VPWR D2 sky130_fd_sc_hd__nand4_1
xn3 C2 C1_N C0_N CP VGND VNB VPB VPWR D3 sky130_fd_sc_hd__nand4_1
xn4 C2_N C1 C0 CP VGND VNB VPB VPWR D4 sky130_fd_sc_hd__nand4_1
xn5 C2_N C1 C0_N CP VGND VNB VPB VPWR D5 sky130_fd_sc_hd__nand4_1
xn6 C2_N C1_N C0 CP VGND VNB VPB VPWR D6 sky130_fd_sc_hd__nand4_1
xn7 C2_N C1_N C0_N CP VGND VNB VPB VPWR D7 sky130_fd_sc_hd__nand4_1
.ends
