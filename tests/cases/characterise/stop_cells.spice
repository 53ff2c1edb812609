* Stand-in cells for the characteriser's stop, made of behavioural sources
* so that they need no device models. Each output is driven through a
* resistor onto a capacitor.

* Y = !A with a time constant of about 0.6 ns, so that it settles to 0.5%
* after its first window
.subckt tc_slow_1 A Y VGND VNB VPB VPWR
b1 yi VGND v = v(VPWR) * 0.5 * (1 - tanh(20 * (v(A) / v(VPWR) - 0.5)))
r1 yi Y 6k
c1 Y VGND 100f
.ends

* Y sits halfway between the rails whatever A does
.subckt tc_stuck_1 A Y VGND VNB VPB VPWR
r1 VPWR Y 10k
r2 Y VGND 10k
.ends

* Y stays high whatever A does
.subckt tc_held_1 A Y VGND VNB VPB VPWR
r1 VPWR Y 1k
c1 Y VGND 10f
.ends

* Y = !A and Z = B, where Z dips by a third of the supply from 0.15 ns, during
* the input's edge, to 2 ns, well after Y has settled
.subckt tc_dip_1 A B Y Z VGND VNB VPB VPWR
b1 yi VGND v = v(VPWR) * 0.5 * (1 - tanh(20 * (v(A) / v(VPWR) - 0.5)))
r1 yi Y 1k
c1 Y VGND 10f
b2 zi VGND v = v(B) * (1 - 0.33 * (time > 0.15n) * (time < 2n))
r2 zi Z 1k
c2 Z VGND 10f
.ends

* Y = !A, and VPWR feeds 100 uA to VGND from 0.15 ns, during the input's edge,
* to 2 ns, well after Y has settled
.subckt tc_drain_1 A Y VGND VNB VPB VPWR
b1 yi VGND v = v(VPWR) * 0.5 * (1 - tanh(20 * (v(A) / v(VPWR) - 0.5)))
r1 yi Y 1k
c1 Y VGND 10f
b2 VPWR VGND i = 100u * (time > 0.15n) * (time < 2n)
.ends

* X = the majority of A, B and C, through 2 kOhm onto 20 fF
.subckt tc_maj_1 A B C X VGND VNB VPB VPWR
b1 xi VGND v = v(VPWR) * 0.5 * (1 + tanh(20 * ((v(A) + v(B) + v(C)) / v(VPWR) - 1.5)))
r1 xi X 2k
c1 X VGND 20f
.ends
