decoder with one stack nfet stuck on

* C = 100 selects D3. The C0 nfet of D2 is stuck on in the netlist copy, so
* D2's stack conducts against its C0 literal pfet.
xdut C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB tc_bdec3_1

* feed the cell
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* hold CP high with C = 100
vcp CP 0 {vdd}
vc0 C0 0 0
vc1 C1 0 0
vc2 C2 0 {vdd}

.control
set num_threads=1
op
let faulty_line_mv = 1000 * v(d2)
let selected_line_mv = 1000 * v(d3)
echo faulty_line_mv = $&faulty_line_mv
echo selected_line_mv = $&selected_line_mv
.endc

.end
