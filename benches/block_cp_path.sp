tc_link_check path from REQ through the CP gate to D7
xgate DONE REQ CP VPWR VGND VPB VNB tc_and2b_1
xdec C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB tc_bdec3_1
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* wiring of the routed block (6_final.spef totals) and the SDC's 20 fF on D7
ccp CP 0 1.81f
cd7 D7 0 26.91f

* code 000 selects D7; REQ rises with 0.12 ns from 20% to 80%
vdone DONE 0 0
vc0 C0 0 0
vc1 C1 0 0
vc2 C2 0 0
vreq REQ 0 pwl(0 0 1n 0 1.2n {vdd})
.csparam vdd={vdd}
.control
tran 1p 4n
let half = vdd / 2
meas tran req_rise when v(req)=$&half rise=1
meas tran cp_rise when v(cp)=$&half rise=1
meas tran d7_fall when v(d7)=$&half fall=1
let gate_ps = (cp_rise - req_rise) * 1e12
let path_ps = (d7_fall - req_rise) * 1e12
print gate_ps path_ps
.endc
.end
