Characterisation
================

The timing views are made from the extracted netlist that sign-off simulates (build/extracted/CELL.spice from ``signoff extract signoff/tallycheck.toml CELL``, with wire resistance and wiring capacitance), with the kit's combined device models, at the two locked corners tt_025C_1v80 and ss_100C_1v60. Run the steps in order:

.. code-block:: sh

   make characterise   # build/lib/tallycheck__tt_025C_1v80.lib and tallycheck__ss_100C_1v60.lib
   make models         # build/verilog/CELL.v, delays from the tt library
   make kit-reference  # the same code on eight kit cells, judged against the kit's Liberty
   make benchmark      # CPU-seconds a transient, and the difference from a finer run

The committed views in lib/ and verilog/ are copies of these files, and sign-off compares them with the rebuilt ones. Both are generated files, so copy them again after a change rather than editing them.

Tables
------

Every delay and slew table is 7 by 7, over input transition (index_1, ns) and output load (index_2, pF). The thresholds are the kit's: delay from 50% of the input to 50% of the output, slew from 20% to 80% of the swing. The input is a straight ramp whose 20% to 80% time is the index transition.

.. list-table:: Index values
   :header-rows: 1

   * - Index
     - Values
   * - input transition (ns)
     - 0.01, 0.04, 0.12, 0.3, 0.6, 1.0, 1.5
   * - output load (pF)
     - seven points in equal ratios from 0.0005 to the cell's largest load (0.05 for tc_bdec3_1, the kit's max_capacitance for a kit cell)

The kit's own transition index (0.01 to 1.5 ns in ratios of 2.3) was tried first. Its last step is too wide: sign-off's check between grid points found sky130_fd_sc_hd__maj3_1 8.4% off at 1.075 ns at ss_100C_1v60, because delay bends against transition there. The steps above narrow towards 1.5 ns, and every point between entries that sign-off checked then lies within 3.5% of ngspice (below). The decoder's largest load is 0.05 pF because a line pulled up by its literal pfets after a C change reaches a slew of about 1.5 ns there at ss_100C_1v60. A line drives only the gates of the threshold modules, a few fF.

Runs
----

Each edge is a transient of its own that starts from an operating point with the related input held at its starting level, so no history of an earlier edge is left on the floating nodes of a stack. The input ramp starts at 0.1 ns. The transient stops, by an ngspice ``stop`` with one condition for each of these, once all of them hold at one time point:

- the input ramp is complete,
- every output, held ones included, lies within 0.5% of the supply of its final rail, on either side of it,
- the current of VPWR and of VPB each lies within 1 uA of the final state's static current, which an operating point at the final input levels gives before the runs.

A held output counts because a held line dips while a C input of the decoder changes, and the currents count because internal nodes can still switch after the outputs have settled, which would cut the energy short. The stop is issued before every transient and deleted after it, so a ``reset`` (which drops it in ngspice 45) or an operating point in between cannot lose it or trip over it.

The first window of a run is the ramp plus 1 ns plus 40 ns/pF of load. A run that has not stopped within it runs on for up to four more windows, and one that has still not stopped fails with the cell, pin, edge, side state, grid point and the level of every output and supply current at its end. The step prints how many transients needed more than their first window, and the most windows that any took. No window is set for each cell, because the stop ends every run once it has settled.

Every output must also lie within 2% of its rail at the start of the edge. The transient uses trapezoidal integration, damped slightly (xmu = 0.49), with a truncation tolerance of 0.15 and a largest step of 1/40 of the first window. Undamped, the trapezoidal rule rings in the currents of the supply capacitances of a C-only netlist by about 1 uA, so the current condition of the stop never held (1.27 uA in VPB at the end of the fifth window, in a run of pin C0 of tc_bdec3_1 at tt_025C_1v80 with ``method=trap``, made while the stop was written and not kept). Sign-off's own runs use Gear integration, and the tables agree with them (below).

Runs whose outcome is not known beforehand, such as the probes of a pulse-width search, keep a fixed window and no stop, because a stop that waits for a rail never fires on a probe that does not toggle. Such a probe reads as not switched, which is a result and not a failure. Garbled or missing output of a probe still fails.

Side states
-----------

An arc is measured in each side state that lets its output switch. Where there are several, all are run at one grid point (0.3 ns, the fourth load), and each of the four tables takes the slowest, so that delay and slew may come from different states. The full grid then runs for the chosen states. Every arc of tc_bdec3_1 has exactly one side state, because each output is a NAND of four literals. sky130_fd_sc_hd__maj3_1 has two for each arc.

Capacitance, energy and leakage
-------------------------------

Input capacitance is the charge that the driving source delivers over the edge, divided by the swing, at 0.3 ns and the smallest load. It is taken in every side state, and rise_capacitance and fall_capacitance are the largest. The pin capacitance is their mean.

Internal energy is the energy drawn from VPWR and VPB over the edge, less the resting power over the same window and less load times VDD squared for every output that rises. A falling output has nothing taken off. rise_power and fall_power of an arc are the energy of the edge on which its output rises or falls, in the side state of its delay table. The kit splits the load's energy between the two edges instead, so compare the sum of rise_power and fall_power with the kit's, not each on its own.

A C input of the decoder moves two lines at once while CP is high, one down and one up. Each of the two arcs then carries the whole edge's energy, so a power analysis that adds both arcs counts that edge twice. The energy of a C change while CP is low, which switches only the cell's own inverter, is not in the library, because no output moves.

Leakage is the power drawn from every source at an operating point with gmin at 1e-15 S, because the simulator's default gmin alone draws more than the decoder's stacks leak. With every input low at tt_025C_1v80, sign-off's arcs check reports 72.6 pW at its configured gmin and 1.2 pW at 1e-15, and the library gives 1.2 pW. Every input state gets a leakage_power group, and cell_leakage_power is their mean.

Sessions
--------

Loading the sky130 models takes about 8 s of CPU in each ngspice process, so each worker keeps one ngspice process in pipe mode (``ngspice -p``) for one cell at one corner, and sends it chunks of runs. A chunk holds one side state of one pin at one input transition over every load (14 transients), the capacitance runs of a pin, a side-state search, or the leakage states. The workers are threads, one for each core present, each with one ngspice process that runs on one thread, in folders under build/characterise/workerN/CORNER_CELL.

A worker keeps its cell and corner while they have chunks left. It then moves to the cell and corner with the most chunks beyond the workers already on it, which costs one more model load. It does not move where those chunks, shared with one more worker, would take less time than a model load by the times measured so far, and it stops when there is nowhere left to move. A pin whose arcs have several side states runs its search first, and the grid of the states that it chose goes to the front of its cell's chunks. A failed chunk stops every worker at its next chunk, and the step reports every failure with the folder of its files. The files of a chunk that was measured are deleted.

The step prints the transients, model loads and CPU-seconds of ngspice when it ends. Every transient starts from an operating point, so the same netlist gives the same tables however the chunks fall to the workers.

The library is now characterised on its RC netlists. ``python3 -m tallycheck characterise`` on them, with eight workers on the development machine and the decoder with its CP strap, ran 4368 transients with 15 model loads in 1497 CPU-s of ngspice and 216 s, 0.34 CPU-s a transient. In the clean-clone .ci/run of commit 89f2253 the stage took 296 s pinned to six cores and 760 s pinned to two (taskset). The table below gives the runs on the C-only netlists that the step used before.

.. list-table:: Runs of the characterise and kit-reference steps on the development machine, with the C-only netlists
   :header-rows: 1

   * - Step
     - Workers
     - Transients
     - Model loads
     - CPU of ngspice
     - Wall time, as the step prints it
   * - ``python3 -m tallycheck characterise``
     - 8
     - 4368
     - 16
     - 699 s
     - 96 s
   * - the same under ``taskset -c 2,3``, ``--workers 2``
     - 2
     - 4368
     - 5
     - 629 s
     - 346 s
   * - ``python3 -m tallycheck kit-reference``
     - 8
     - 5092
     - 29
     - 346 s
     - 53 s
   * - the same under ``taskset -c 2,3``, ``--workers 2``
     - 2
     - 5092
     - 20
     - 229 s
     - 134 s

On the landed commit before this characteriser, the first two runs took 249 s (26.5 min of CPU) and 543 s (17.8 min of CPU), with a fixed window for every run, Gear integration and one ngspice process for every job. The libraries written with two and with eight workers are identical. The kit reference is bound by its model loads, because each of its sixteen cells and corners needs one and its transients take about 0.014 CPU-s each. The CI log prints the time of the characterise and kit-reference stages on its own machine. In the clean-clone .ci/run of commit 05b770f on the development machine they took 79 s and 59 s, the latter with the kit's extraction and sign-off's run of the reference.

The benchmark
-------------

``make benchmark`` (``python3 -m tallycheck benchmark`` after both extractions) measures what a transient costs. It runs pin C0 of tc_bdec3_1 in one side state over the whole grid (98 transients) on the C-only netlist (build/extracted_c/, from ``python3 -m tallycheck extract --parasitics c``) and on the RC netlist (build/extracted/), at both corners, in three settings and a reference:

.. list-table:: Settings of the benchmark
   :header-rows: 1

   * - Setting
     - Integration
     - End of each run
   * - landed
     - Gear, reltol 1e-3, trtol 0.15, as sign-off's own runs
     - a fixed window of the ramp, 1 ns and 100 ns/pF, as tc_bdec3_1 had before the stop
   * - stop
     - as landed
     - the stop
   * - product
     - the characteriser's own, damped trapezoidal
     - the stop
   * - reference
     - Gear, reltol 1e-4, chgtol 1e-17, ten times the points a window
     - the stop

Each setting runs in a session of its own, and its CPU time is that of its ngspice process less that of a session which only loads the models and the circuit. CPU time varied by up to a factor of 2 between the benchmark runs made for this page, on the same decks on this shared machine, so every setting runs three times and the least time counts. The time points a transient do not vary, and they are given beside it. The table gives the largest difference of every delay, slew and energy from the reference, and whether every delay and slew lies within 0.6 ps or 0.5% of the landed setting, whose integration is sign-off's.

.. list-table:: ``python3 -m tallycheck benchmark --workers 4 --repeats 3`` on the development machine, with the C-only netlist then in build/extracted/ and the RC netlist from ``python3 -m tallycheck extract --parasitics rc`` then in build/extracted_rc/, of the decoder with its CP poly spine, at commit 37e858e
   :header-rows: 1

   * - Netlist
     - Corner
     - Setting
     - CPU-s a transient
     - Time points a transient
     - Largest delay difference
     - Largest slew difference
     - Largest energy difference
     - Within sign-off's method
   * - C
     - tt_025C_1v80
     - landed
     - 0.158
     - 183
     - 0.34 ps, 0.62%
     - 0.85 ps, 0.61%
     - 24.41%
     - yes
   * - C
     - tt_025C_1v80
     - stop
     - 0.130
     - 157
     - 0.55 ps, 0.27%
     - 0.83 ps, 0.57%
     - 3.22%
     - yes
   * - C
     - tt_025C_1v80
     - product
     - 0.068
     - 122
     - 0.94 ps, 0.75%
     - 1.00 ps, 0.77%
     - 3.86%
     - yes
   * - C
     - tt_025C_1v80
     - reference
     - 0.359
     - 554
     - reference
     - reference
     - reference
     - no
   * - C
     - ss_100C_1v60
     - landed
     - 0.134
     - 170
     - 0.51 ps, 0.18%
     - 1.28 ps, 0.64%
     - 26.62%
     - yes
   * - C
     - ss_100C_1v60
     - stop
     - 0.121
     - 150
     - 0.44 ps, 0.21%
     - 1.23 ps, 0.64%
     - 3.63%
     - yes
   * - C
     - ss_100C_1v60
     - product
     - 0.067
     - 117
     - 0.86 ps, 0.40%
     - 1.82 ps, 0.72%
     - 3.17%
     - yes
   * - C
     - ss_100C_1v60
     - reference
     - 0.489
     - 592
     - reference
     - reference
     - reference
     - no
   * - RC
     - tt_025C_1v80
     - landed
     - 0.507
     - 182
     - 0.42 ps, 0.38%
     - 0.98 ps, 0.70%
     - 25.88%
     - yes
   * - RC
     - tt_025C_1v80
     - stop
     - 0.496
     - 160
     - 0.46 ps, 0.41%
     - 0.98 ps, 0.73%
     - 4.01%
     - yes
   * - RC
     - tt_025C_1v80
     - product
     - 0.376
     - 124
     - 0.71 ps, 0.84%
     - 1.37 ps, 0.86%
     - 4.51%
     - yes
   * - RC
     - tt_025C_1v80
     - reference
     - 1.704
     - 615
     - reference
     - reference
     - reference
     - no
   * - RC
     - ss_100C_1v60
     - landed
     - 0.496
     - 169
     - 0.46 ps, 0.20%
     - 1.38 ps, 0.73%
     - 23.95%
     - yes
   * - RC
     - ss_100C_1v60
     - stop
     - 0.419
     - 153
     - 0.46 ps, 0.19%
     - 1.38 ps, 0.72%
     - 2.35%
     - yes
   * - RC
     - ss_100C_1v60
     - product
     - 0.382
     - 119
     - 0.95 ps, 0.46%
     - 1.89 ps, 0.74%
     - 3.27%
     - yes
   * - RC
     - ss_100C_1v60
     - reference
     - 1.729
     - 661
     - reference
     - reference
     - reference
     - no

Together the stop and the damped trapezoidal rule take a third of the time points out of a transient, and cut its CPU time by 57% and 50% on the C-only netlist and by 26% and 23% on the RC netlist, at tt_025C_1v80 and ss_100C_1v60. The split between the two is less certain, because the noise between repeats is as large as either step. The third change is the sessions, which cut the model loads of the characterise step from one for each of 28 jobs to 16 on eight workers and 5 on two, and keep every worker busy to the end (the time table above). The reference differs from sign-off's own integration by up to 1.4 ps in slew, as much as the characteriser does, so the characteriser is held to the landed setting, and it lies within 0.6 ps or 0.5% of it at every entry on both netlists and at both corners.

On the RC netlist a transient still takes 0.38 CPU-s, against the 0.2 that the budget of release 1 needs. A reduced RC netlist of the project's own was not made. In the RC netlist of tc_bdec3_1 every one of the 82 devices has a node of its own at each terminal (328 of the 417 nodes, with 16 ports), which leaves 73 nodes that an elimination could remove, and a probe that tied only the well and substrate nodes (VPB and VNB) to their ports moved the delay of D0 by 19%, so a netlist within 2% of the full one would keep nearly every node. That probe was run while the characteriser was changed and was not kept.

Agreement with sign-off
-----------------------

Sign-off's arcs check simulates the tables again at chosen grid points with its own benches and Gear integration. In a run of ``signoff run signoff/tallycheck.toml`` on the RC netlists, with the libraries that ``make characterise`` wrote from them at commit 89f2253, it checked 326 delays and slews of tc_bdec3_1 and tc_and2b_1 at both corners. Every one lay within 0.6 ps or 0.5% of its runs: the largest share was 0.42% (a slew of 81.16 ps against 80.82 ps), and the largest difference 1.2 ps (a slew of 784.6 ps against 783.4 ps, 0.15%). The energies of the library were 2.1% below to 1.2% above sign-off's, which takes the supplies over a window of its own, against a bar of a factor of 1.35. On the C-only netlists, at the end of the clean-clone .ci/run of commit 05b770f, the 344 delays and slews checked then lay within 0.51% or 1.0 ps and the energies 0.4 to 5.1% below. The pin capacitances lie within 4% of the top of sign-off's range over side states, because the library takes the largest state at its own grid point.

The kit reference
-----------------

signoff/kit_reference.toml is a configuration of kind models that names eight sky130_fd_sc_hd cells: inv_1, nand3_1, maj3_1, and2b_1, nor3_1, xor2_1, o21ai_1 and a21oi_1. It sets ``parasitics = "c"``, so the cells are the kit's own layouts as ``signoff extract`` extracts them, with wiring capacitance. ``make kit-reference`` extracts them into build/extracted/, characterises them with the same code into build/kit_reference/lib/, and runs sign-off, whose reference check compares every delay and slew entry with the kit's Liberty of that corner, at its bar of 10% for extracted netlists.

The characteriser reads each kit cell's inputs, output functions and largest load (max_capacitance) from the kit's tt_025C_1v80 Liberty and its area from the kit's LEF, so the configuration alone names the reference cells. It refuses a kind that it does not measure, and names the kind: a flip-flop, latch or other cell with a state, a three-state output, a cell with no input (a tie cell), or supply pins other than VPWR, VGND, VPB and VNB.

.. list-table:: Median error of delays and slews against the kit's Liberty by cell and output edge, and the median ratio of the delays to the kit's, from ``make kit-reference`` in the clean-clone .ci/run of commit 05b770f
   :header-rows: 1

   * - Cell
     - Output edge
     - tt_025C_1v80 error
     - tt_025C_1v80 delay ratio
     - ss_100C_1v60 error
     - ss_100C_1v60 delay ratio
   * - a21oi_1
     - fall
     - 2.8%
     - 1.01
     - 19.1%
     - 0.80
   * - a21oi_1
     - rise
     - 7.9%
     - 1.08
     - 3.9%
     - 0.98
   * - and2b_1
     - fall
     - 2.6%
     - 0.99
     - 20.6%
     - 0.80
   * - and2b_1
     - rise
     - 14.9%
     - 1.11
     - 3.0%
     - 0.97
   * - inv_1
     - fall
     - 3.7%
     - 0.96
     - 20.8%
     - 0.79
   * - inv_1
     - rise
     - 24.7%
     - 1.26
     - 18.1%
     - 1.19
   * - maj3_1
     - fall
     - 4.1%
     - 1.03
     - 15.2%
     - 0.85
   * - maj3_1
     - rise
     - 9.7%
     - 1.05
     - 5.6%
     - 0.93
   * - nand3_1
     - fall
     - 9.1%
     - 1.08
     - 20.3%
     - 0.79
   * - nand3_1
     - rise
     - 9.3%
     - 1.10
     - 3.1%
     - 1.01
   * - nor3_1
     - fall
     - 2.0%
     - 1.00
     - 16.0%
     - 0.82
   * - nor3_1
     - rise
     - 17.1%
     - 1.16
     - 2.0%
     - 1.03
   * - o21ai_1
     - fall
     - 3.9%
     - 0.98
     - 21.6%
     - 0.77
   * - o21ai_1
     - rise
     - 15.0%
     - 1.15
     - 3.1%
     - 1.02
   * - xor2_1
     - fall
     - 6.1%
     - 1.06
     - 11.9%
     - 0.90
   * - xor2_1
     - rise
     - 10.6%
     - 1.08
     - 1.6%
     - 0.98
   * - all
     - both
     - 7.2% of 3920 entries
     -
     - 7.9% of 3920 entries
     -

At ss_100C_1v60 the falling delays made here are 10 to 23% faster than the kit's in every cell (median ratio 0.77 to 0.90), while the rising edges lie within 6% except for inv_1 (18%). At tt_025C_1v80 the falling edges lie within 10%, and the rising delays are 5 to 26% slower than the kit's, inv_1 the furthest. Sign-off's arcs check runs the same netlists with the same models and passed at every point it checked (within its 5% or 2 ps, at grid points and between them), so the difference lies between the device models on this machine and those behind the kit's Liberty, not in the measurement. The per-entry figures are in build/signoff/kit_reference/models/reference.CORNER.csv after a run.
