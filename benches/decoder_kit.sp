decoder against a reference built from the kit's gates

* Slots of 20 ns from 1 ns: C changes at the start of each slot, CP rises
* 3 ns later and falls 8 ns after that. The codes count from 0 to 7,
* starting from C = 111.
.param slot=20n start=1n setup=3n high=8n ramp=50p

* Keep gmin below the leakage that the operating points measure.
.options gmin=1e-15

* feed the designs and each design's drivers apart
vdut vdd_dut 0 {vdd}
vkit vdd_kit 0 {vdd}
vdrvdut vdd_drv_dut 0 {vdd}
vdrvkit vdd_drv_kit 0 {vdd}

* ramps into the drivers, which invert them
vr0 r0 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {slot - ramp} {2 * slot})
vr1 r1 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {2 * slot - ramp} {4 * slot})
vr2 r2 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {4 * slot - ramp} {8 * slot})
vrcp rcp 0 dc {vdd} pulse({vdd} 0 {start + setup} {ramp} {ramp} {high - ramp} {slot})

* drivers of the decoder under test
xdut_c0 r0 0 0 vdd_drv_dut vdd_drv_dut c0_dut sky130_fd_sc_hd__inv_1
xdut_c1 r1 0 0 vdd_drv_dut vdd_drv_dut c1_dut sky130_fd_sc_hd__inv_1
xdut_c2 r2 0 0 vdd_drv_dut vdd_drv_dut c2_dut sky130_fd_sc_hd__inv_1
xdut_cp rcp 0 0 vdd_drv_dut vdd_drv_dut cp_dut sky130_fd_sc_hd__inv_1

* drivers of the kit reference
xkit_c0 r0 0 0 vdd_drv_kit vdd_drv_kit c0_kit sky130_fd_sc_hd__inv_1
xkit_c1 r1 0 0 vdd_drv_kit vdd_drv_kit c1_kit sky130_fd_sc_hd__inv_1
xkit_c2 r2 0 0 vdd_drv_kit vdd_drv_kit c2_kit sky130_fd_sc_hd__inv_1
xkit_cp rcp 0 0 vdd_drv_kit vdd_drv_kit cp_kit sky130_fd_sc_hd__inv_1

* designs, with VPB on VPWR as the row's taps have it
xdut c0_dut c1_dut c2_dut cp_dut d0_dut d1_dut d2_dut d3_dut d4_dut d5_dut d6_dut d7_dut vdd_dut 0 vdd_dut 0 tc_bdec3_1
xkit c0_kit c1_kit c2_kit cp_kit d0_kit d1_kit d2_kit d3_kit d4_kit d5_kit d6_kit d7_kit vdd_kit 0 vdd_kit 0 kit_bdec3

* loads, 20 fF until the control block sets the line loads
cdut0 d0_dut 0 20f
cdut1 d1_dut 0 20f
cdut2 d2_dut 0 20f
cdut3 d3_dut 0 20f
cdut4 d4_dut 0 20f
cdut5 d5_dut 0 20f
cdut6 d6_dut 0 20f
cdut7 d7_dut 0 20f
ckit0 d0_kit 0 20f
ckit1 d1_kit 0 20f
ckit2 d2_kit 0 20f
ckit3 d3_kit 0 20f
ckit4 d4_kit 0 20f
ckit5 d5_kit 0 20f
ckit6 d6_kit 0 20f
ckit7 d7_kit 0 20f

.csparam vdd={vdd}
.csparam stop={start + 8 * slot}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Set the loop count before the first analysis, so that it lands in the
* const plot, which the plots of later analyses can still see.
let code = 0

* The largest step is 25 ps: the solver's own step control takes the edges,
* and a run with 5 ps moved no delay by more than 1.5 ps (0.2%) and no
* energy by more than 0.3 fJ on the RC netlists, and took about five times as long.

* run the codes with 20 fF on every line
tran 1p $&stop 0 25p
wrdata even.txt v(r0) v(r1) v(r2) v(rcp) v(cp_dut) v(d0_dut) v(d1_dut) v(d2_dut) v(d3_dut) v(d4_dut) v(d5_dut) v(d6_dut) v(d7_dut) i(vdut) i(vdrvdut) v(cp_kit) v(d0_kit) v(d1_kit) v(d2_kit) v(d3_kit) v(d4_kit) v(d5_kit) v(d6_kit) v(d7_kit) i(vkit) i(vdrvkit)

* hold each code with CP low and with CP high
while code < 8
  alter vr0 dc = vdd * (1 - code % 2)
  alter vr1 dc = vdd * (1 - floor(code / 2) % 2)
  alter vr2 dc = vdd * (1 - floor(code / 4))
  alter vrcp dc = vdd
  op
  wrdata leak_low_$&code v(d0_dut) v(d1_dut) v(d2_dut) v(d3_dut) v(d4_dut) v(d5_dut) v(d6_dut) v(d7_dut) i(vdut) v(d0_kit) v(d1_kit) v(d2_kit) v(d3_kit) v(d4_kit) v(d5_kit) v(d6_kit) v(d7_kit) i(vkit)
  alter vrcp dc = 0
  op
  wrdata leak_high_$&code v(d0_dut) v(d1_dut) v(d2_dut) v(d3_dut) v(d4_dut) v(d5_dut) v(d6_dut) v(d7_dut) i(vdut) v(d0_kit) v(d1_kit) v(d2_kit) v(d3_kit) v(d4_kit) v(d5_kit) v(d6_kit) v(d7_kit) i(vkit)
  let code = code + 1
end

* run the codes again with the line loads
alter cdut0 16.5f
alter cdut1 16.5f
alter cdut2 29.5f
alter cdut3 42.5f
alter cdut4 55.5f
alter cdut5 68.5f
alter cdut6 81.5f
alter cdut7 94.5f
alter ckit0 16.5f
alter ckit1 16.5f
alter ckit2 29.5f
alter ckit3 42.5f
alter ckit4 55.5f
alter ckit5 68.5f
alter ckit6 81.5f
alter ckit7 94.5f
tran 1p $&stop 0 25p
wrdata lines.txt v(r0) v(r1) v(r2) v(rcp) v(cp_dut) v(d0_dut) v(d1_dut) v(d2_dut) v(d3_dut) v(d4_dut) v(d5_dut) v(d6_dut) v(d7_dut) i(vdut) i(vdrvdut) v(cp_kit) v(d0_kit) v(d1_kit) v(d2_kit) v(d3_kit) v(d4_kit) v(d5_kit) v(d6_kit) v(d7_kit) i(vkit) i(vdrvkit)
.endc

.end
