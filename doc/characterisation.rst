Characterisation
================

The timing views are made from the extracted netlist that sign-off simulates (build/extracted/CELL.spice from ``signoff extract signoff/tallycheck.toml CELL``), with the kit's combined device models, at the two locked corners tt_025C_1v80 and ss_100C_1v60. Run the steps in order:

.. code-block:: sh

   make characterise   # build/lib/tallycheck__tt_025C_1v80.lib and tallycheck__ss_100C_1v60.lib
   make models         # build/verilog/CELL.v, delays from the tt library
   make kit-reference  # the same code on four kit cells, judged against the kit's Liberty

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
     - seven points in equal ratios from 0.0005 to the cell's largest load (0.05 for tc_bdec3_1)

The kit's own transition index (0.01 to 1.5 ns in ratios of 2.3) was tried first. Its last step is too wide: sign-off's check between grid points found sky130_fd_sc_hd__maj3_1 8.4% off at 1.075 ns at ss_100C_1v60, because delay bends against transition there. The steps above narrow towards 1.5 ns, and every point between entries that sign-off checked then lies within 3.5% of ngspice (below). The decoder's largest load is 0.05 pF because a line pulled up by its literal pfets after a C change reaches a slew of about 1.5 ns there at ss_100C_1v60. A line drives only the gates of the threshold modules, a few fF.

Each edge is a run of its own that starts from an operating point with the related input held at its starting level, so no history of an earlier edge is left on the floating nodes of a stack. A run lasts the ramp plus 1 ns plus a time for each pF of load that the cell sets (100 ns/pF for tc_bdec3_1), and every output must lie within 2% of its rail at the start and at the end, or the run fails. The transient uses Gear integration with a truncation tolerance of 0.15, tight enough that linear interpolation between its time points agrees with sign-off's own runs (below).

Side states
-----------

An arc is measured in each side state that lets its output switch. Where there are several, all are run at one grid point (0.3 ns, the fourth load), and each of the four tables takes the slowest, so that delay and slew may come from different states. The full grid then runs for the chosen states. Every arc of tc_bdec3_1 has exactly one side state, because each output is a NAND of four literals. sky130_fd_sc_hd__maj3_1 has two for each arc.

Capacitance, energy and leakage
-------------------------------

Input capacitance is the charge that the driving source delivers over the edge, divided by the swing, at 0.3 ns and the smallest load. It is taken in every side state, and rise_capacitance and fall_capacitance are the largest. The pin capacitance is their mean.

Internal energy is the energy drawn from VPWR and VPB over the edge, less the resting power over the same window and less load times VDD squared for every output that rises. A falling output has nothing taken off. rise_power and fall_power of an arc are the energy of the edge on which its output rises or falls, in the side state of its delay table. The kit splits the load's energy between the two edges instead, so compare the sum of rise_power and fall_power with the kit's, not each on its own.

A C input of the decoder moves two lines at once while CP is high, one down and one up. Each of the two arcs then carries the whole edge's energy, so a power analysis that adds both arcs counts that edge twice. The energy of a C change while CP is low, which switches only the cell's own inverter, is not in the library, because no output moves.

Leakage is the power drawn from every source at an operating point with gmin at 1e-15 S, because the simulator's default gmin alone draws more than the decoder's stacks leak. With every input low at tt_025C_1v80, sign-off's arcs check reports 72.6 pW at its configured gmin and 1.2 pW at 1e-15, and the library gives 1.2 pW. Every input state gets a leakage_power group, and cell_leakage_power is their mean.

Jobs
----

Loading the sky130 models takes about 8 s in each ngspice process, so each process runs many edges. A pin whose arcs need a side-state search runs whole in one job. Any other pin is split into jobs of a few side states over the whole grid: four on one or two workers, where fewer model loads finish sooner, and two on more workers, so that the pool stays busy. The states in which the pin moves no output give only its capacitance, at one grid point, and run in the pin's last job. The processes run in a pool sized to the cores that the job may use, one ngspice thread each, in folders under build/characterise/CORNER/CELL/PIN. Nothing is random, so the same netlist gives the same tables on every run, and the libraries written with two and with eight workers are identical.

.. list-table:: Time of ``python3 -m tallycheck characterise`` for tc_bdec3_1 and tc_and2b_1 at both corners
   :header-rows: 1

   * - Machine
     - Cores
     - Jobs
     - Wall time, as the step prints it
   * - the development machine
     - 8
     - 28
     - 249 s (26.5 min of CPU)
   * - the development machine, under ``taskset -c 2,3``
     - 2
     - 18
     - 543 s (17.8 min of CPU)
   * - a clean clone in CI, 8 cores
     - 8
     - 28
     - 194 s
   * - a clean clone in CI, pinned to 2 cores
     - 2
     - 18
     - 686 s

The same work takes 26.5 min of CPU on eight workers against 17.8 min on two, partly from ten more model loads and mostly because each process runs slower while eight run together. The CI log prints the time of the characterise stage on its own machine.

Agreement with sign-off
-----------------------

Sign-off's arcs check simulates the tables again at chosen grid points with its own benches. In the whole run of ``signoff run signoff/tallycheck.toml`` at the end of a clean-clone .ci/run on the libraries that ``make characterise`` wrote, every delay and slew that it checked lay within 0.15% of its runs for tc_bdec3_1 (the largest difference 129.2 ps against 129.0 ps) and within 0.11% for tc_and2b_1 (193.9 ps against 193.7 ps), and every energy within 0.8% and 0.04%. The pin capacitances lay within 4% of the top of sign-off's range over side states, because the library takes the largest state at its own grid point.

The kit reference
-----------------

signoff/kit_reference.toml is a configuration of kind models for sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__maj3_1 and sky130_fd_sc_hd__and2b_1. ``make kit-reference`` characterises the four cells from the kit's own netlists (sky130_fd_sc_hd.spice) with the same code into build/kit_reference/lib/, and sign-off's reference check compares every delay and slew entry with the kit's Liberty of that corner.

.. list-table:: Median error against the kit's Liberty, from ``make kit-reference`` with the index above
   :header-rows: 1

   * - Corner
     - Entries
     - Median error
     - Bar
     - Furthest cell
   * - tt_025C_1v80
     - 1764
     - 11.8%
     - 25%
     - sky130_fd_sc_hd__and2b_1, 16.9%
   * - ss_100C_1v60
     - 1764
     - 24.1%
     - 25%
     - sky130_fd_sc_hd__maj3_1, 28.5%

The bar is sign-off's for netlists without parasitics. The error at ss_100C_1v60 is close to it, and it has a direction: the tables made here are faster than the kit's, most of all where an nfet pulls the output down (median ratio of cell_fall at ss_100C_1v60 0.64 for and2b_1, 0.66 for maj3_1, 0.71 for nand3_1 and 0.75 for inv_1). Sign-off's arcs check runs the same netlists with the same models and agrees with these tables within 0.6% at the grid points it checked and within 3.5% between them, so the difference lies between the device models on this machine and those behind the kit's Liberty, not in the measurement. The per-entry ratios are in build/signoff/kit_reference/models/reference.CORNER.csv after a run.

The energies of sky130_fd_sc_hd__maj3_1 are 13% above sign-off's at tt_025C_1v80 (18.87 fJ against 16.64 fJ for a rise and a fall from C). Its rise_power and fall_power come from the side states of its rise and fall delays, which differ, while sign-off takes both edges in one state. Sign-off compares energy only roughly for kind models, and the check passes.
