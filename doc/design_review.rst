Design review
=============

The plan of the library was reviewed before its cells were drawn. That review looked for failures in ordinary operation, at the limits and mode changes, and in the budgets, and a feasibility run of the flow added three findings of its own. A second review came back to the decoder, the threshold module and the wrapper while the decoder was being drawn. This page gives each finding with its fix and the test or run that covers it, and you can repeat every figure with the run named beside it.

Only the check-bit decoder tc_bdec3_1 exists so far, as a schematic, a layout, a LEF abstract and a Verilog model. Sign-off passes drc, abutment, lvs, pex, lef and original on it, and the decoder_hold row of the specification. Every other test named below comes with the part that it tests, and until then that part has a row in the pending list.

First review
------------

The figures in this table are the review's own, from "Design review of the tallycheck plan". They were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At threshold 7 the paper's output inverter has no pm_7 width that works at both tt (16.75 to 19.5 um) and ss (14.5 to 16.75 um) at L = 0.15 um, so 1111111/000 reads 00 at ss or a word of weight 6 escapes at tt.
     - high
     - N is compared with a replica node R (one pull-up unit against one pull-down unit) by a static comparator. pm_i is i - 0.5 units and pm_I one unit.
     - to come with the sizing study (margins at five corners and with mismatch) and the checker bench at tt and ss
   * - 2
     - A non-code word with 1 <= W < m passes through 01 or 10 on its way from 11 to 00, so VALID pulses and DONE latches. 441 of the 896 non-code words are exposed.
     - high
     - DONE sees VALID & EVAL, and EVAL is CP through a matched delay longer than the slowest verdict at ss.
     - to come with the wrapper bench (each non-code word right after a code word with W >= 1, at tt and ss)
   * - 3
     - After a word with W >= 1, a non-code word with W = 0 finds N still low in the module with no pull-up, so VALID is already high when REQ rises.
     - high
     - The same EVAL gating. The precharge state is outside the module's legal inputs and its verdict is never read.
     - to come with the wrapper bench (the seven W = 0 non-code words, and a start with N low)
   * - 4
     - The phase wiring gave M0 the threshold m + 1 while I is low, the reverse of Table 2 of the checker paper, so the appendix's vectors would test the wrong module.
     - medium
     - The I pin of M0 is driven by I_N and that of M1 by I.
     - to come with the checker bench, which holds code words to 10 with I low and 01 with I high
   * - 5
     - Relation (4) taken over i = 0 to 7 has an empty interval at i = 0 and asks for k = 8 at i = 7.
     - medium
     - nm_0 is counted in the D0 row, relation (3) is printed for i = 1 to 7, and i = 7 has no upper bound.
     - to come with the sizing study and its unit test against a hand calculation
   * - 6
     - A larger inverter ratio passes the square-law bound on k while the simulated bound falls (7.99 to 5.50 at a ratio of 16).
     - medium
     - The study prints the simulated windows beside the bound, and only simulated margins count.
     - to come with the sizing study report
   * - 7
     - With CP high a change of C discharges a second D line, which cannot recover, so a combinational view of the decoder is false.
     - medium
     - CP is the timing pin and C is constrained against CP. The second review's case 4 moves the hold to the falling edge. The logic check gets its own vectors, which change C only while CP is low.
     - to come with the decoder's Liberty view and vectors. Until then sign-off's logic check on tc_bdec3_1 fails in just this way.
   * - 8
     - The threshold module starts each evaluation from the all-high precharge state, where N floats (I pin high, W = 0) or sits on R (I pin low, W = 1).
     - medium
     - The legal inputs have exactly one D low, the verdict is read only under EVAL, and the arcs are characterised inside the legal set.
     - to come with tc_bthr7_1 (sign-off logic and arcs)
   * - 9
     - Each ngspice process spends about 8 s loading the models, so one job per grid point would take about 93 hours for tc_bthr7_1.
     - high
     - One process per cell and corner (or pin) loops over points and states in its control block. Side states are searched at one point.
     - to come with the characteriser (CI stage time within 12 minutes on 2 cores)
   * - 10
     - With the paper's sizing at L = 1 um tc_bthr7_1 is about 70 um wide, more than the 27.5 um between taps.
     - high
     - Row cells are at most 56 sites (26.88 um) wide, and the unit sizes are chosen against that limit.
     - to come with tc_bthr7_1 (sign-off drc and routed). The decoder is 45 sites wide and passes drc between taps.
   * - 11
     - The module's static current swamps its switching energy, so the energy depends on the window and on the leakage subtracted.
     - medium
     - The characteriser follows sign-off's definition. Charge per evaluation and static current per weight are reported beside a hand calculation.
     - to come with the characteriser (own tests, sign-off arcs)
   * - 12
     - At a 10 ps step the checker bench needs 21 minutes per corner for 2048 evaluations.
     - medium
     - A coarse maximum step with interpolated measurements, and verdict_ns from a short worst-case sequence.
     - to come with the checker bench (CI stage time)
   * - 13
     - Between words the modules drift to 11, and nothing tells a downstream indicator when Q0 and Q1 are valid.
     - medium
     - EVAL is a block port, and Q0 and Q1 are valid while it is high.
     - to come with the wrapper bench
   * - 14
     - A sender and receiver that answer at once keep CP low for only about 0.6 ns, while a plain delay chain is still high, so a stale verdict is acknowledged.
     - high
     - Each stage of the delay line is a tc_dly_1 followed by an AND with CP, so EVAL falls within one gate of CP. The second review's case 2 adds a rule for tc_dly_1.
     - to come with the wrapper bench, run with a zero-delay sender and receiver
   * - 15
     - 54 half-unit pmos fingers take 30 to 42 um, more than the 26.88 um limit.
     - high
     - pm_i is drawn as i - 1 whole fingers and one half finger (31 fingers in all), and the margins are measured again at that unit.
     - to come with the sizing study at the drawable unit and tc_bthr7_1 (sign-off drc and routed)
   * - 16
     - A replica of one unit gives N - R a sigma of 11.5 mV at tt and 30 mV at ss, so the least margin is only 3.1 to 4.4 sigma.
     - medium
     - R is several whole units placed among the devices of N, and the least margin must be at least 4.5 sigma of N - R plus the comparator offset.
     - to come with the sizing study (mismatch at tt, ss, sf and fs) and a mismatch run of the checker bench
   * - 17
     - A routed block holding sky130_fd_sc_hs__buf_1 fails at once, because that cell has no netlist on this machine.
     - high
     - The block holds tallycheck cells only, with the platform's tap and fill cells, and the flow adds no buffers or resizer cells.
     - to come with the block (sign-off routed)
   * - 18
     - The installed sky130hs KLayout technology streams the routing to unmapped layers, so the routed DRC passes on nothing and LVS finds every net open.
     - high
     - The flow runs on a run-time copy of the platform that takes its layer mapping from sky130hd.
     - to come with the block (sign-off routed)
   * - 19
     - Magic grows nsdm and psdm only around each diffusion, so a clean cell fails next to the tap and fill cells. Saving with a folder in the name renames the cell.
     - medium
     - Every cell sets MASKHINTS_NSDM and MASKHINTS_PSDM over its full width, and Magic saves from inside the output folder.
     - sign-off abutment, which passes on tc_bdec3_1 with the tap, fill and buf_1 cells

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 38 28

   * - Case
     - Failing case
     - Run
     - Status
   * - 1
     - A non-code word stalls the link with CP high. The unselected D lines leak low until the modules' pull-ups conduct, the verdict passes slowly through 10 or 01, and the word is acknowledged.
     - decoder_hold bench, below. The droop stays under 1.5 mV at tt_025C_1v80 and ss_100C_1v60 but reaches 708 mV at sf and 25 C.
     - Open and listed. The row is met at the sign-off corners, but the case holds at sf. One fix is a keeper on each D line, a weak pfet driven by an inverter from the line, but the drawn floorplan has 11 spare sites, fewer than eight inverters and long keepers need. The other is a wrapper that takes the verdict once, when EVAL rises, and blocks DONE until REQ falls if it was not valid. The fix is chosen and reviewed before it is built. The wrapper bench will hold stalled non-code words with W > m until the leakage settles at ss and 100 C.
   * - 2
     - tc_dly_1 keeps its output high for about 0.5 ns after its input falls, so after a CP low phase shorter than that every stage of the line sees CP and its own delay high, and EVAL rises at once.
     - none, tc_dly_1 is not built
     - Holds for the plan. tc_dly_1 delays only its rising edge, and its output falls within about one gate delay. The wrapper bench runs a zero-delay sender and receiver and checks that EVAL never rises early.
   * - 3
     - Mismatch slows the verdict of the threshold-7 module (W = 6, m = 7) but not the delay line, so EVAL can rise while a non-code word still shows a valid verdict.
     - none, the threshold module and the wrapper are not built
     - Holds for the plan. The delay line is sized for the slowest verdict with N - R and the comparator offset at their worst-case values (the 4.5 sigma bound of the module), and delay_margin_ns is measured so at each corner.
   * - 4
     - C launched by CP rising changes 0.4 ns later, which a hold against CP rising allows. From 110 to 100 with CP high, D3 falls as well and D1 stays low.
     - Transient of the extracted decoder at tt_025C_1v80 (benches/decoder_c_change.sp), below. D3 falls 0.17 ns after C changes, and D1 and D3 stay low until CP falls.
     - Holds for the plan. In the decoder's Liberty view C has setup against CP rising (setup_rising) and hold against CP falling (hold_falling). If sign-off cannot check that hold, it is listed with a 'tool:' reason and the smallest own check stands in.
   * - 5
     - DONE is set by VALID & EVAL, and VALID comes through tc_xor2_1, but delay_margin compares EVAL with Q0 and Q1.
     - none, the wrapper is not built
     - Holds for the plan. delay_margin_ns is taken at the inputs of the AND that feeds DONE, as the rise of EVAL less the last settling of VALID, and must be at least 0.1 ns.

The decoder_hold bench holds CP high and finds, for each of the eight codes, the DC operating point of the decoder. The unselected lines float, so that point is the level to which a stall of unlimited length settles. The bench prints droop_mv, VPWR less the lowest unselected line over all codes, which must be at most 100 mV, because the modules' pull-up on a line starts to conduct at about 0.1 V below VPWR. worst_code is C2 C1 C0 read as a binary number.

.. list-table:: decoder_hold
   :header-rows: 1

   * - Netlist
     - Corner
     - droop_mv
     - Run
   * - schematic
     - tt_025C_1v80
     - 1.25
     - ``signoff sim signoff/tallycheck.toml decoder_hold --schematic``
   * - schematic
     - ss_100C_1v60
     - 0.32
     - the same
   * - extracted
     - tt_025C_1v80
     - 0.85
     - ``signoff sim signoff/tallycheck.toml decoder_hold``
   * - extracted
     - ss_100C_1v60
     - 1.43
     - the same
   * - extracted
     - sf, 25 C, 1.8 V
     - 708
     - ``benches/run_deck.sh benches/decoder_hold.sp sf 25 1.8 build/extracted/tc_bdec3_1.spice``
   * - extracted
     - sf, 100 C, 1.8 V
     - 122
     - the same with ``sf 100 1.8``
   * - extracted
     - tt at 100 C, ss at 25 C, ff and fs at 25 C and 100 C
     - 0.73 at most
     - the same with each process, temperature and supply

At sf and 25 C the worst line of the extracted decoder (D1 with C = 010) falls 0.1 V below VPWR 0.51 ms after CP rises, and it settles at 1.089 V within 20 ms, within 3 mV of the operating point that decoder_hold finds there (``benches/run_deck.sh benches/decoder_hold_tran.sp sf 25 1.8 build/extracted/tc_bdec3_1.spice``). At -40 C the operating point is not resolved, because the leakage is so small that the figure moves by up to 1 V with the solver's tolerances (the same deck with other gmin, abstol and reltol settings, run while the bench was written and not kept).

Note that ngspice's default gmin puts 1 pS across every junction, about forty times the leakage of a held line at tt and 25 C. With it the same bench reads 451 mV at tt_025C_1v80 on the extracted netlist. The deck therefore sets gmin to 1e-17 S, where the figure no longer moves (0.87 mV at 1e-15 S and 0.85 mV at 1e-17 S). These figures come from ``benches/run_deck.sh`` on copies of the deck with the gmin line removed or changed.

.. list-table:: Case 4, extracted decoder, C from 110 to 100 with CP high
   :header-rows: 1

   * - Event (half supply)
     - tt_025C_1v80
     - ss_100C_1v60
   * - CP rises
     - 2.025 ns
     - 2.025 ns
   * - D1 falls
     - 2.099 ns
     - 2.151 ns
   * - C1 falls (C becomes 100)
     - 2.425 ns
     - 2.425 ns
   * - D3 falls
     - 2.594 ns
     - 2.688 ns
   * - D1 just before CP falls
     - -0.18 V
     - -0.16 V
   * - CP falls
     - 6.025 ns
     - 6.025 ns
   * - D1, D3 back above half supply
     - 6.064 ns, 6.092 ns
     - 6.075 ns, 6.095 ns

The transient was run with ``benches/run_deck.sh benches/decoder_c_change.sp tt 25 1.8 build/extracted/tc_bdec3_1.spice`` (and ``ss 100 1.6``) on the netlist from ``signoff extract signoff/tallycheck.toml tc_bdec3_1``, with 50 ps edges and the D lines unloaded. D1 goes below ground because C1 falling couples into it through the gate of the stack device that it turns off.
