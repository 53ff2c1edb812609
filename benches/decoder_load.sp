decoder under test alone with set line loads

* Slots from 1 ns: C changes at the start of each slot, CP rises 3 ns
* later, stays high for the time high and is low for 9 ns after that.
* The codes count from 0 to 7, starting from C = 111. With high at 8 ns
* the stimulus, drivers and solver settings are those of decoder_kit.sp,
* so both benches time the decoder alike.
.param start=1n setup=3n ramp=50p
.param slot={setup + high + 9e-9}
.options gmin=1e-15

* feed the decoder and its drivers apart
vdut vdd_dut 0 {vdd}
vdrvdut vdd_drv_dut 0 {vdd}

* ramps into the drivers, which invert them
vr0 r0 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {slot - ramp} {2 * slot})
vr1 r1 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {2 * slot - ramp} {4 * slot})
vr2 r2 0 dc 0 pulse(0 {vdd} {start} {ramp} {ramp} {4 * slot - ramp} {8 * slot})
vrcp rcp 0 dc {vdd} pulse({vdd} 0 {start + setup} {ramp} {ramp} {high - ramp} {slot})

* drivers
xdut_c0 r0 0 0 vdd_drv_dut vdd_drv_dut c0_dut sky130_fd_sc_hd__inv_1
xdut_c1 r1 0 0 vdd_drv_dut vdd_drv_dut c1_dut sky130_fd_sc_hd__inv_1
xdut_c2 r2 0 0 vdd_drv_dut vdd_drv_dut c2_dut sky130_fd_sc_hd__inv_1
xdut_cp rcp 0 0 vdd_drv_dut vdd_drv_dut cp_dut sky130_fd_sc_hd__inv_1

* decoder, with VPB on VPWR as the row's taps have it
xdut c0_dut c1_dut c2_dut cp_dut d0_dut d1_dut d2_dut d3_dut d4_dut d5_dut d6_dut d7_dut vdd_dut 0 vdd_dut 0 tc_bdec3_1

* The loads load0 to load7 and the time high come from .param lines that
* the runner puts in front of the deck, so the deck does not run alone.
cdut0 d0_dut 0 {load0}
cdut1 d1_dut 0 {load1}
cdut2 d2_dut 0 {load2}
cdut3 d3_dut 0 {load3}
cdut4 d4_dut 0 {load4}
cdut5 d5_dut 0 {load5}
cdut6 d6_dut 0 {load6}
cdut7 d7_dut 0 {load7}

.csparam vdd={vdd}
.csparam stop={start + 8 * slot}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* run the codes with the largest step of decoder_kit.sp, 25 ps
tran 1p $&stop 0 25p
wrdata loads.txt v(r0) v(r1) v(r2) v(rcp) v(cp_dut) v(d0_dut) v(d1_dut) v(d2_dut) v(d3_dut) v(d4_dut) v(d5_dut) v(d6_dut) v(d7_dut) i(vdut) i(vdrvdut)
.endc

.end
