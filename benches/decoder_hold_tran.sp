decoder hold by transient with CP held high

* Keep gmin far below the leakage of a held line, as in decoder_hold.sp.
.options gmin=1e-17

xdut C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB tc_bdec3_1

* feed the cell
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* C = 010 selects D5; D1 is the line that settles lowest at sf and 25 C
vcp CP 0 pwl(0 0 1n 0 1.1n {vdd})
vc0 C0 0 0
vc1 C1 0 {vdd}
vc2 C2 0 0

.csparam vdd={vdd}

.control
tran 10p 1 0 1m
let limit = vdd - 0.1
meas tran cross_ms when v(d1)=$&limit fall=1
let cross_ms = cross_ms * 1000
meas tran d1_1ms find v(d1) at=1e-3
meas tran d1_20ms find v(d1) at=20e-3
meas tran d1_1s find v(d1) at=1
echo crossing_ms = $&cross_ms
.endc

.end
