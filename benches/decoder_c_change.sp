decoder with C changing while CP is high
xdut C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB tc_bdec3_1
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
* CP rises at 2 ns, C goes 110 -> 100 at 2.4 ns, CP falls at 6 ns
vcp CP 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)
vc0 C0 0 0
vc1 C1 0 pwl(0 {vdd} 2.4n {vdd} 2.45n 0)
vc2 C2 0 {vdd}
.csparam vdd={vdd}
.control
tran 1p 8n
let half = vdd / 2

meas tran d1_fall when v(d1)=$&half fall=1
meas tran d3_fall when v(d3)=$&half fall=1
meas tran d1_at_2n4 find v(d1) at=2.4n
meas tran d1_at_5n find v(d1) at=5n
meas tran d3_at_5n find v(d3) at=5n
meas tran d1_max_after find v(d1) at=5.95n
meas tran d1_peak max v(d1) from=2.5n to=5.95n
meas tran d3_at_5n95 find v(d3) at=5.95n
meas tran others_min min v(d0) from=2n to=5.95n
meas tran d5_min min v(d5) from=2n to=5.95n
meas tran d1_rise when v(d1)=$&half rise=1
meas tran cp_rise when v(cp)=$&half rise=1
meas tran c1_fall when v(c1)=$&half fall=1
meas tran cp_fall when v(cp)=$&half fall=1
meas tran d3_rise when v(d3)=$&half rise=1
.endc
.end
