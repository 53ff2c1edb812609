tc_and2b_1 against sky130_fd_sc_hd__and2b_1 on one testbench

* Keep gmin below the leakage that the averages measure.
.options gmin=1e-15

* each design has a supply of its own
vtc vdd_tc 0 {vdd}
vhd vdd_hd 0 {vdd}

* B rises at 1 ns and falls at 3 ns with A_N low, and rises again at
* 4 ns; A_N then rises at 5 ns and falls at 7 ns. Ramps are 0.2 ns, so
* 0.12 ns from 20% to 80%.
.param ramp=0.2n
vb b 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 4n 0 {4n + ramp} {vdd})
va a_n 0 pwl(0 0 5n 0 {5n + ramp} {vdd} 7n {vdd} {7n + ramp} 0)

* the designs, each loaded with the decoder's CP pin and its wire in the block
xtc a_n b x_tc vdd_tc 0 vdd_tc 0 tc_and2b_1
xhd a_n b 0 0 vdd_hd vdd_hd x_hd sky130_fd_sc_hd__and2b_1
ctc x_tc 0 44f
chd x_hd 0 44f

* copies held with X low (A_N and B low) and X high (B high), for leakage
vhigh high 0 {vdd}
vtc0 vdd_tc0 0 {vdd}
vtc1 vdd_tc1 0 {vdd}
vhd0 vdd_hd0 0 {vdd}
vhd1 vdd_hd1 0 {vdd}
xtc0 0 0 x_tc0 vdd_tc0 0 vdd_tc0 0 tc_and2b_1
xtc1 0 high x_tc1 vdd_tc1 0 vdd_tc1 0 tc_and2b_1
xhd0 0 0 0 0 vdd_hd0 vdd_hd0 x_hd0 sky130_fd_sc_hd__and2b_1
xhd1 0 high 0 0 vdd_hd1 vdd_hd1 x_hd1 sky130_fd_sc_hd__and2b_1

.csparam vdd={vdd}
.control
set num_threads=1
op
foreach design tc hd
  let leakage_x_low_nw_$design = -i(v{$design}0) * vdd * 1e9
  let leakage_x_high_nw_$design = -i(v{$design}1) * vdd * 1e9
end
print leakage_x_low_nw_tc leakage_x_low_nw_hd leakage_x_high_nw_tc leakage_x_high_nw_hd
tran 1p 9n
let half = vdd / 2
let low = 0.2 * vdd
let high = 0.8 * vdd
foreach design tc hd
  let x = v(x_$design)
  meas tran b_rise_$design trig v(b) val=$&half rise=1 targ x val=$&half rise=1
  meas tran b_fall_$design trig v(b) val=$&half fall=1 targ x val=$&half fall=1
  meas tran a_rise_$design trig v(a_n) val=$&half rise=1 targ x val=$&half fall=2
  meas tran a_fall_$design trig v(a_n) val=$&half fall=1 targ x val=$&half rise=3
  meas tran slew_rise_$design trig x val=$&low rise=1 targ x val=$&high rise=1
  meas tran slew_fall_$design trig x val=$&high fall=1 targ x val=$&low fall=1
  meas tran charge_b_$design integ i(v$design) from=0.9n to=3.9n
end
foreach design tc hd
  let delay_b_rise_ps_$design = b_rise_$design * 1e12
  let delay_b_fall_ps_$design = b_fall_$design * 1e12
  let delay_a_n_rise_ps_$design = a_rise_$design * 1e12
  let delay_a_n_fall_ps_$design = a_fall_$design * 1e12
  let slew_rise_ps_$design = slew_rise_$design * 1e12
  let slew_fall_ps_$design = slew_fall_$design * 1e12
  let energy_b_cycle_fj_$design = -charge_b_$design * vdd * 1e15
end
print delay_b_rise_ps_tc delay_b_rise_ps_hd delay_b_fall_ps_tc delay_b_fall_ps_hd
print delay_a_n_rise_ps_tc delay_a_n_rise_ps_hd delay_a_n_fall_ps_tc delay_a_n_fall_ps_hd
print slew_rise_ps_tc slew_rise_ps_hd slew_fall_ps_tc slew_fall_ps_hd
print energy_b_cycle_fj_tc energy_b_cycle_fj_hd
.endc
.end
