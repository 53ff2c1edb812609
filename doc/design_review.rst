Design review
=============

The plan of the library was reviewed before its cells were drawn. That review looked for failures in ordinary operation, at the limits and mode changes, and in the budgets, and a feasibility run of the flow added three findings of its own. A second review came back to the decoder, the threshold module and the wrapper while the first decoder was being drawn, and a third set of findings (rows 20 to 30) followed once that precharged decoder had been measured. They led to the static decoder that the library has now. This page gives each finding with its fix and the test or run that covers it, and you can repeat every figure with the run named beside it.

The cells so far are the check-bit decoder tc_bdec3_1 and the CP gate tc_and2b_1, both routed in the first cut of tc_link_check, and the threshold module has been sized in two rounds by the study in doc/sizing.rst. Every other test named below comes with the part that it tests, and until then that part has a row in the pending list.

First review
------------

The failing cases and fixes in this table give the review's own figures, from "Design review of the tallycheck plan", which were not run again here. The last column names the project's test or run that covers each case, with its figures where it exists.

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
     - the sizing study (doc/sizing.rst, python3 -m tallycheck sizing): with the inverter of ratio 2 the pm_7 window is 7.46 to 7.54 um at tt and 6.06 to 6.25 um at ss and empty at ff and sf, so no width serves both; the replica unit of the second study keeps 23.8 mV of margin at sf and 36.3 mV at ss on the schematic-level module of the chosen design (doc/sizing.rst, second sizing round). The checker bench at tt and ss comes with tc_bthr7_1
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
     - relation3 and relation4 in tallycheck/squarelaw.py, with tests/test_squarelaw.py against a hand calculation; doc/sizing.rst (python3 -m tallycheck sizing) prints both relations at tt and ss
   * - 6
     - A larger inverter ratio passes the square-law bound on k while the simulated bound falls (7.99 to 5.50 at a ratio of 16).
     - medium
     - The study prints the simulated windows beside the bound, and only simulated margins count.
     - doc/sizing.rst (python3 -m tallycheck sizing), bound on k against the inverter ratio: at tt the square-law bound rises from 5.75 to 9.94 over ratios 0.125 to 32, while the simulated bound peaks at 7.04 at a ratio of 2 and falls to 5.12
   * - 7
     - With CP high a change of C discharges a second D line, which cannot recover, so a combinational view of the decoder is false.
     - medium
     - First fixed by timing C against CP. The static decoder (row 20) removes the case, because a change of C with CP high moves the low line to the new code, so the Liberty view is combinational from every input.
     - sign-off logic on tc_bdec3_1 with its default vectors, which change C while CP is high, and benches/decoder_c_change.sp below
   * - 8
     - The threshold module starts each evaluation from the all-high precharge state, where N floats (I pin high, W = 0) or sits on R (I pin low, W = 1).
     - medium
     - The legal inputs have exactly one D low, the verdict is read only under EVAL, and the arcs are characterised inside the legal set.
     - to come with tc_bthr7_1 (sign-off logic and arcs)
   * - 9
     - Each ngspice process spends about 8 s loading the models, so one job per grid point would take about 93 hours for tc_bthr7_1.
     - high
     - One process per cell and corner (or pin) loops over points and states in its control block. Side states are searched at one point.
     - the characterise stage time in the CI log (760 s on the RC netlists in a clean-clone .ci/run pinned to 2 cores, and 296 s on 6, at commit 89f2253; the budget row of the pending list holds the figures)
   * - 10
     - With the paper's sizing at L = 1 um tc_bthr7_1 is about 70 um wide, more than the 27.5 um between taps.
     - high
     - Row cells are at most 56 sites (26.88 um) wide, and the unit sizes are chosen against that limit.
     - to come with tc_bthr7_1 (sign-off drc and routed). The decoder is 55 sites wide (26.40 um in its LEF) and passes drc between taps.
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
     - pm_i is drawn as i - 1 whole fingers and one half finger (30 pull-up fingers with pm_I), and the margins are measured again at that unit.
     - The module is now a block-class cell (rows 36 to 40). doc/sizing.rst (python3 -m tallycheck sizing) counts each candidate's block in rows and sites with tallycheck/floorplan.py, and the chosen design takes 12 rows by 42 sites. Sign-off drc and routed come with tc_bthr7_1
   * - 16
     - A replica of one unit gives N - R a sigma of 11.5 mV at tt and 30 mV at ss, so the least margin is only 3.1 to 4.4 sigma.
     - medium
     - R is several whole units placed among the devices of N, and the least margin must be at least 4.5 sigma of N - R plus the comparator offset.
     - doc/sizing.rst (python3 -m tallycheck sizing), 100 paired mismatch samples at six corners with 4 replica units: the best candidate reaches 3.36 sigma of the paired decision at ss and -40 C, against 4.5, so the case stays open (pending row study:sizing:margin_sigma). A mismatch run of the checker bench comes with tc_bthr7_1
   * - 17
     - A routed block holding sky130_fd_sc_hs__buf_1 fails at once, because that cell has no netlist on this machine.
     - high
     - The block holds tallycheck cells only, with the platform's tap and fill cells, and the flow adds no buffers or resizer cells.
     - sign-off routed on tc_link_check (LVS 78 devices match); every platform cell is dont_use and the flow's repair, clock-tree and antenna-repair steps are left out (doc/block.rst)
   * - 18
     - The installed sky130hs KLayout technology streams the routing to unmapped layers, so the routed DRC passes on nothing and LVS finds every net open.
     - high
     - The flow runs on a run-time copy of the platform that takes its layer mapping from sky130hd.
     - sign-off routed (DRC in Magic and KLayout, LVS); the block step fails on any routing shape off the kit's layers or on a top cell without met1 and met2 wires (tests/test_block.py)
   * - 19
     - Magic grows nsdm and psdm only around each diffusion, so a clean cell fails next to the tap and fill cells. Saving with a folder in the name renames the cell.
     - medium
     - Every cell sets MASKHINTS_NSDM and MASKHINTS_PSDM over its full width, and Magic saves from inside the output folder.
     - sign-off abutment, which passes on tc_bdec3_1 and tc_and2b_1 with the tap, fill and buf_1 cells, and sign-off routed, where both sit among the tap and fill cells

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
     - decoder_hold on the precharged decoder, below. The droop stayed under 1.5 mV at tt_025C_1v80 and ss_100C_1v60 but reached 708 mV at sf and 25 C.
     - Fixed by the static decoder (row 20). Every unselected line is now driven by a literal pfet, and the hold sweep (Cells, tc_bdec3_1) finds every line within 0.001 mV of VPWR at all 16 corner points.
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
     - benches/decoder_c_change.sp on both decoders, below. On the precharged decoder D1 and D3 both stayed low until CP fell.
     - Removed by the static decoder. D1 returns high 0.12 ns after C1 falls at tt_025C_1v80 and only D3 stays low, so the Liberty view times C to D as combinational arcs.
   * - 5
     - DONE is set by VALID & EVAL, and VALID comes through tc_xor2_1, but delay_margin compares EVAL with Q0 and Q1.
     - none, the wrapper is not built
     - Holds for the plan. delay_margin_ns is taken at the inputs of the AND that feeds DONE, as the rise of EVAL less the last settling of VALID, and must be at least 0.1 ns.

The decoder after it was measured
---------------------------------

The first decoder, the precharged design of the checker paper, was measured with a stall of CP, and a half keeper on each line was studied and dropped for a static decoder. The failing cases and figures in this table are those of "Design review of the tallycheck plan", section "The decoder after it was drawn", and were not run again here unless the last column gives a run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A non-code word stalls the link with CP high. An unselected line of the precharged decoder is held by its charge alone and settles 708 mV below VPWR at sf and 25 C, so the modules' pull-up on it conducts and the stalled verdict drifts to 01 or 10, which the wrapper acknowledges.
     - high
     - The static decoder. Each output is a four-input NAND of CP and its three literals, so every unselected line is driven high by a literal pfet.
     - the hold sweep (``make hold-sweep``, 16 corner points, tabled in Cells) and decoder_hold under sign-off at tt and ss. The wrapper bench's stalled words at ss and sf are planned (pending rows planned:bench:wrapper and planned:case:wrapper_corner_sweep).
   * - 21
     - A half keeper against a short CP low phase: with a zero-delay sender and receiver CP is low for about 0.6 ns, D7 (about 95 fF) reaches only 0.67 V at tt, and the keeper then holds it there or restores it too late, so 1111110/001 reads 00.
     - high
     - No keeper. Every line must rise from 0 to 90% of VPWR within 0.6 ns of CP falling at ss_100C_1v60, with 10 fF plus 13 fF per pull-up unit on it, so the precharge pfet of each line is sized for its load.
     - ``make kit-compare``, precharge to 90% with the line loads (tabled in Cells). On the RC netlist that sign-off simulates it is 651 ps at ss_100C_1v60 with CP on its met1 strap, a listed miss (study:kit_compare:precharge); the spine gave 803 ps on the RC netlist and 539 ps on the capacitance-only one. The wrapper bench with a zero-delay sender and receiver is planned (planned:bench:wrapper).
   * - 22
     - The matched delay is checked at tt and ss at 100 C, but the comparator's least overdrive is at ss and -40 C, where a stand-in comparator took 4.94 ns against 0.69 ns for a 20-inverter line. A margin rule of 4.5 sigma plus offset also allows no overdrive at all.
     - high
     - The module's margin must exceed 4.5 sigma plus offset plus a residual overdrive, the delay line is sized for that residual at the slowest corner, and the wrapper bench is repeated at ff, sf, fs and ss at -40 C.
     - the second sizing study measures V_res and finds none within its sweep at a matched delay of 5 ns (row 38, planned:case:residual_overdrive); the wrapper corner sweep is planned (planned:case:wrapper_corner_sweep)
   * - 23
     - The smallest useful half keeper (W 0.42, L 2 um) slows evaluation by 12 to 19% over the corners, and its 24 long devices need 61 to 92 sites against 56.
     - medium
     - No keeper. The literal pfets hold the lines with no contention, and the static decoder is 55 sites wide.
     - ``make kit-compare``, CP to D against the kit's gates (Cells), and sign-off drc between taps
   * - 24
     - A device that holds a line stuck on (a keeper, or in the static decoder a literal pfet) leaves the selected line at 38 to 102 mV, which weakens pm_m by 10 to 20% and lets 1111110/000 read 10.
     - medium
     - The fault campaign adds stuck-on and stuck-open literal pfets with their detecting words and lists the misses.
     - planned (planned:study:fault_injection)
   * - 25
     - An operating point of a hold bench with a keeper loop returns the loop's trip point (875 mV of droop at ss, -40 C and 1.6 V) instead of the state that a stall reaches from precharge.
     - medium
     - A hold bench starts from the precharged state. decoder_hold now runs a transient with CP low and then high for each code, and fails unless the lowest unselected line has settled.
     - decoder_hold and its stand-in tests in tests/test_benches.py, one of which droops without settling and must fail
   * - 26
     - A stack nfet stuck on (Appendix A.1, item 8), the C0 device of D2 with C = 100: a literal pfet as strong as the stack holds D2 at 1.14 V at tt, so the second low line that the checker paper relies on never appears, and through a shared tree node the selected D3 rises to 0.47 V.
     - high
     - Literal pfets of minimum width (0.42 um) against a stack of 1.0 um, and no node shared between stacks.
     - the stuck-on run below: D2 falls to 277 mV at tt_025C_1v80 and 290 mV at ss_100C_1v60, and D3 stays at 0 mV. The fault campaign with its escapes is planned (planned:study:fault_injection).
   * - 27
     - With a static pull-up, more of the appendix's faults go unseen than the eight stuck-open precharge pfets: CP stuck at 1 (item 4), the VPWR to CP bridge of Table 4, a stuck-on foot and the 24 stuck-open literal pfets. Each leaves every evaluated line correct once its code has changed.
     - medium
     - The fault campaign lists them as undetectable with that reason.
     - planned (planned:study:fault_injection names them)
   * - 28
     - A stuck-on pull-up holds its line at 1. For D0 and D1 the verdict is then undecided: with W = 1 the module whose I pin is low sits exactly at R, and with W = 0 the other floats.
     - medium
     - The module makes both states decisive (for example pm_I a little under one unit), or the sizing study shows how they fall and the campaign lists the misses.
     - planned (planned:case:stuck_high_line)
   * - 29
     - "At most the delay of eight nand4_1" fails for a 0.52 um stack: 271 ps against 229 ps with CP on pin A at 20 fF and tt.
     - medium
     - Stacks of at least 0.65 um (the cell has 1.0 um), and the kit's gates take CP on pin D, the bottom of their stack as in the cell.
     - ``make kit-compare`` (Cells). The capacitance-only netlists gave 272 ps against 282 ps at tt_025C_1v80 and 479 ps against 489 ps at ss_100C_1v60 at the CP pin with 20 fF. On the RC netlists with CP on its met1 strap, the decoder is faster than the kit's gates from its own CP pin (304 against 325 ps at tt_025C_1v80 and 523 against 557 ps at ss_100C_1v60 with 20 fF), and from the CP driver's input it is 6% and 11% faster with the line loads but 42% and 35% slower with 20 fF, because its CP pin carries the gates of every precharge finger and foot.
   * - 30
     - The stall checks ran only at ss, where the precharged decoder passed (1.43 mV), while it failed at sf and 25 C.
     - medium
     - decoder_hold starts from precharge, and the project's sweep covers tt, ss, ff, sf and fs at -40, 25 and 100 C. The wrapper's stalled words also run at sf and 25 C.
     - the hold sweep (Cells); the wrapper at sf is planned (planned:case:wrapper_corner_sweep)

The characteriser before RC sign-off
------------------------------------

Before every cell is signed off on its RC netlist, the review measured the characteriser on the decoder's RC netlist and looked at the early stop that was to make it fit the budget. The failing cases and figures in this table are those of "Design review of the tallycheck plan", rows 32, 33 and 35, and were not run again here unless the last column gives a run. Rows 31 and 34 are in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - RC characterisation does not fit the budget. The decoder alone takes 1984 transients a corner at 0.81 CPU-s each, 26.8 min on 2 cores for both corners, and 17 min with trapezoidal integration and the early stop, against 20 min for the whole library.
     - high
     - The 2-core figures bind, and a stage bound by CPU gets four times its 8-core share. The target is 0.2 CPU-s a transient on RC netlists, through fewer model loads, full rounds of work and, where needed, a reduced RC netlist of the project's own held within 2% of the full one. A share that is missed stays a budget row.
     - ``make benchmark`` (CPU-s a transient on the C and RC netlists, in Characterisation); the stage times in the CI log; the budget row of the pending list holds what is still missed
   * - 33
     - A stop that waits for the expected rail never fires on a pulse-width probe that does not toggle, and one that takes either rail fires at once, so a bisection returns its upper bound. ngspice 45 also drops a ``stop when`` silently on ``reset``.
     - medium
     - The stop only on runs whose final value is known. Probes keep a fixed window and read "not switched" as a result. The stop is issued before every run.
     - tests/test_stop.py: a held output that dips during the edge and recovers after the other output has settled (the run stops after it), a probe that does not toggle (not switched, in its fixed window) and one that does; tests/test_characterise.py: the stop lines of every run
   * - 35
     - An early stop on the outputs cuts off supply charge that still flows. The module's static current changes with its state, and tc_tff_1's master nodes switch after Q has settled, so the energy can fall outside sign-off's factor of 1.35.
     - medium
     - The stop also waits for the supply currents to settle to the final state's static current, and the energy is compared once with sign-off's figure.
     - tests/test_stop.py: a supply current of 100 uA that flows for 1.85 ns after the output has settled (333 fJ by hand); sign-off's energy comparison in the arcs check (Characterisation)

RC sign-off
-----------

Every cell is now extracted and signed off with wire resistance (``parasitics = "rc"`` in signoff/tallycheck.toml). The failing cases are those of "Design review of the tallycheck plan", rows 31 and 34, and the figures of the first column were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Sign-off's default extraction has no wire resistance. The static decoder fed CP along about 7 kOhm of poly, and on the RC netlist its selected line fell in 448 ps against 269 ps on the capacitance-only one at tt (642 against 470 ps at ss), while precharge took 788 ps against 600 ps at ss. The Liberty view described a cell 40 to 95% faster than the one drawn.
     - high
     - Every cell is signed off with ``parasitics = "rc"``, and the extract step fails on an RC netlist without a resistor. CP reaches every gate of the decoder from a met1 strap through a poly contact in each group of CP columns, and poly runs no further than poly_run in layout/tc.tcl (2.5 um) from a poly contact.
     - ``signoff run signoff/tallycheck.toml`` on the RC netlists; tests/test_polyrun.py (a bar 0.01 um past the limit fails and one 0.01 um under passes, an L whose straight distance is under the limit fails, every drawn cell is held to it); tests/test_layout.py (an RC netlist without a resistor fails); the kit comparison on RC netlists (Cells), where precharge at ss_100C_1v60 is 651 ps, from 803 ps on the spine, and still over 600 ps (study:kit_compare:precharge in the pending list)
   * - 34
     - N spans most of the row, li1 has about 100 times met1's sheet resistance, and a pull-up source sits 279 to 790 ohm from VPWR in the RC netlists. 150 uA of pm_7 current through 341 ohm is 51 mV, the module's whole least margin at tt, and the drop depends on which devices conduct, while R, being compact, does not see it.
     - medium
     - N, R and the module's supply straps in met1, every unit and replica unit with the same contacts and diffusion, and the margins measured on the RC netlist.
     - planned with tc_bthr7_1 (planned:case:module_met1_straps): the threshold bench's margins on its RC netlist

Second sizing round
-------------------

The first sizing study chose a unit that fits one row, at about 2 sigma of mismatch at sf and 1 sigma at ss and -40 C. The architecture then made tc_bthr7_1 a block-class cell with a CP pin and one margin rule. Rows 36 to 40 are those of "Design review of the tallycheck plan", section "The decoder after it was drawn", from the part that follows the first sizing study, and their first column gives that review's figures, which were not run again here. Rows 41 to 47 came from a review of the CP-switched module and its comparator before the second study was built, run on its prototype at schematic level, and their figures are that review's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The 4.5 sigma rule named tt, ss, sf and fs only. At ss and -40 C the first unit keeps 16.4 mV with R at 0.21 V, and the comparator's offset (-5.6 mV mean, 8.5 mV sigma) outweighs the network's 5.7 mV, so the module is at 1.06 sigma there.
     - high
     - The rule holds at tt, ss, ff, sf, fs and ss at -40 C. The comparator's systematic offset is designed out by a second stage whose nfet has twice the mirror's W/L at its length and whose pfet matches the tail, and its pair and mirror are drawn 1 to 16 times larger. A unit is kept only if R stays at or above 0.25 V and inside the comparator's input range.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse): the comparator's mean offset is -0.80 to 0.33 mV over the six corners; the only unit inside the input range at every corner (nfet L 0.5 um) has R at 0.207 V at ss and -40 C, and the units with R above 0.25 V there leave the range at ss and fs; the least margin in sigma of any candidate is 3.36, at ss and -40 C, so the rule is missed (study:sizing:margin_sigma)
   * - 37
     - The platform's power grid reaches a macro only on met4 and met5, its met1 followpins stop at the cut rows, and the flow does not run check_power_grid, so a module powered on met1 is left unpowered.
     - high
     - The block's own PDN script gives the module's supply pins a grid, the flow runs check_power_grid, and the halo is a few um.
     - planned with the module in the routed block (planned:block:tc_link_check)
   * - 38
     - At exactly 4.5 sigma the worst sample has no overdrive left, and the comparator's output moves from 90% to 10% of VDD over 3.17 mV at sf, so no delay line covers it.
     - high
     - One rule: the margin less the adverse mean offset is at least 4.5 sigma of the paired decision plus V_res, the overdrive at which the verdict at the slowest corner settles within the matched delay.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse): V_res is measured on both sides of the threshold at ss and at ss and -40 C against a matched delay of 5 ns; every candidate has a side at one of those corners whose verdict does not settle within 5 ns at 13 mV, the largest overdrive of the sweep, so no candidate has a V_res and the rule is missed (study:sizing:margin_sigma, planned:case:residual_overdrive)
   * - 39
     - Repeating devices in parallel makes a transient 6.6 s instead of 0.8 to 0.9 s, and gives each nm_i several drain contacts, so the planted fault no longer exists.
     - high
     - Units are drawn larger, W and L together, which keeps one device and one drain contact for each nm_i.
     - tests/test_sizing.py (every network device is scaled on the 5 nm grid and there is one device for each nm_i at every scale); the nm_i drain contact fault is planned (planned:fault:nm_drain_contact)
   * - 40
     - Moving the square-law fit to moderate overdrive overstates the nfet's current at full drive by 29%, which shifts C_H and C_L by about 18%, while relations (3) and (4) use both devices at full drive.
     - medium
     - The full-drive fit is kept, its Vt is named as an effective parameter, and the constant-current threshold (100 nA times W/L) is printed beside it.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), Device parameters; tests/test_sizing.py (the constant-current threshold of a synthetic curve against a hand value, and a curve that never reaches the level fails)
   * - 41
     - While CP is low the comparator's first-stage output floated and kept the last verdict, so after CP rose Q first showed the previous word's verdict and the new one came 1.5 to 3.4 ns later at tt (up to 19.6 ns at ss).
     - high
     - An nfet on CP_N shorts the first stage's two outputs while CP is low, so that each evaluation starts balanced, and the study's delay run measures from CP rising as well as from Dm falling.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), Verdict delay. From Dm falling with CP already high, the comparator still starts from the wrong rail, because N has no pull-up until Dm falls, and every candidate is slow there (study:sizing:margin_sigma)
   * - 42
     - The tail pfet was in its linear region at every corner, and at ss and fs R lay outside the comparator's input range (tail current 26% and 29% of its largest), so the designed-out offset came back (-2.7 mV at ss).
     - high
     - Tail, bias and second-stage pfets four times wider, and the unit screen keeps only units whose R is inside the range at every corner.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), The unit (R of each unit and the end of the range at every corner)
   * - 43
     - With every D high, the W = 1 state of the module whose I pin is low sits at R and the W = 0 state of the other floats, and in a transient the floating N follows the word before (-0.31 V after a W >= 1 word, so Q reads high and a stuck line escapes).
     - high
     - Not fixed: pm_I is still one unit. The study tables both states at the operating point, and the fault campaign is to list the misses.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), Select lines stuck high; planned:case:stuck_high_line
   * - 44
     - The second stage's nfet is twice the mirror's area, so a larger comparator loads its first stage more while the tail current stays the same, and the verdict slows: 6.47 ns at one times the area and 24.97 ns at four times, at tt.
     - medium
     - Not fixed: the study tables the verdict delay of every comparator area. Scaling the tail current with the area is left to the next round.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), The design space (nominal delays not settled within 12 ns at tt from four times the area); study:sizing:margin_sigma
   * - 45
     - The CP pin's load was not reported: 16.5 fF a module at one times, 317 fF at six times, most of it the replica's nfets, while two modules, the decoder and the delay line share CP from tc_and2b_1.
     - medium
     - The study reports the CP pin's capacitance of the chosen design.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), Input capacitance; the wrapper bench on the real CP load is planned (planned:bench:wrapper)
   * - 46
     - A stall on a non-code word keeps CP high, so the static current flows for the whole stall.
     - low
     - The static current with CP high is a recorded figure, per data weight.
     - the second sizing study (doc/sizing.rst, python3 -m tallycheck sizing, full run of 2756 s then --reuse), Static current; planned:row:static_current
   * - 47
     - Q is held high while CP is low, so the cell's function and timing arcs now depend on CP.
     - low
     - The Liberty and Verilog views of tc_bthr7_1 take CP as an input.
     - planned with tc_bthr7_1 (planned:cell:tc_bthr7_1)

Runs on the static decoder
--------------------------

The hold sweep over 16 corner points (``make hold-sweep``) is tabled in Cells, under tc_bdec3_1.

The stuck-on run of row 26 ties the gate of the C0 nfet of D2 (the device between D2 and S2_1) to VPWR in a copy of the extracted RC netlist, holds CP high with C = 100 and finds the operating point (``python3 -m tallycheck stuck-on``, which writes the copy and runs benches/decoder_stuck_on.sp).

.. list-table:: Row 26, C0 nfet of D2 stuck on, C = 100
   :header-rows: 1

   * - Line
     - tt_025C_1v80
     - ss_100C_1v60
   * - D2, the faulty line
     - 277 mV
     - 290 mV
   * - D3, the selected line
     - 0.002 mV
     - 0.023 mV

The same C change as case 4 (``benches/run_deck.sh benches/decoder_c_change.sp tt 25 1.8 build/extracted/tc_bdec3_1.spice``, and ``ss 100 1.6``) now moves the low line. On the RC netlist of the decoder with its CP strap, D1 falls at 2.087 ns, C1 falls at 2.425 ns, D1 is back above half supply at 2.551 ns and D3 falls at 2.665 ns (2.130, 2.596 and 2.767 ns at ss_100C_1v60). While they cross, the other lines dip by 67 mV at most at tt_025C_1v80 and 70 mV at ss_100C_1v60. The capacitance-only netlist of the decoder with its CP spine gave 2.082, 2.546 and 2.633 ns and 55 mV at tt_025C_1v80.

Found while drawing the static decoder
--------------------------------------

The static decoder passed its precharge limit only on the capacitance-only netlist. On the RC netlist, which sign-off now simulates, D0 precharged in 803 ps at ss_100C_1v60 against 600 ps, because CP reached the precharge fingers through a poly spine of about 7 kOhm. The redrawn decoder feeds CP from a met1 strap (row 31 above) and precharges in 651 ps, so the case is still open and stands in the pending list as study:kit_compare:precharge. The run, the figures and the reason are in Cells, under tc_bdec3_1.

Runs on the precharged decoder
------------------------------

The figures below were measured on the first decoder, whose schematic, layout and benches are in commit 53aa02f. You can repeat them from a checkout of that commit, with the commands given.

The decoder_hold bench of that commit held CP high and found, for each of the eight codes, the DC operating point of the decoder. The unselected lines floated, so that point was the level to which a stall of unlimited length settles. The bench printed droop_mv, VPWR less the lowest unselected line over all codes, which must be at most 100 mV, because the modules' pull-up on a line starts to conduct at about 0.1 V below VPWR. worst_code is C2 C1 C0 read as a binary number.

The decoder_hold bench of today, which starts each code from the precharged state, reads 708.2 mV at sf and 25 C and 0.85 mV at tt and 25 C on the extracted netlist of that commit, as the operating point did (``benches/run_deck.sh benches/decoder_hold.sp sf 25 1.8 NETLIST`` with the netlist of commit 53aa02f).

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

ngspice's default gmin puts 1 pS across every junction, about forty times the leakage of a held line at tt and 25 C. With it the same bench reads 451 mV at tt_025C_1v80 on the extracted netlist. The deck therefore sets gmin to 1e-17 S, as decoder_hold still does, where the figure no longer moves (0.87 mV at 1e-15 S and 0.85 mV at 1e-17 S). These figures come from ``benches/run_deck.sh`` on copies of the deck with the gmin line removed or changed.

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
