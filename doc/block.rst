Routed block
============

tc_link_check is the four-phase receiver front end of the link, placed and routed by OpenROAD-flow-scripts on the sky130hs platform. It holds only tallycheck cells, with the platform's tap and fill cells around them, so that every cell of the library is proven to place, abut and route in a real block. This first cut holds the check-bit decoder and the CP gate. The other cells of the wrapper join it as they are drawn, and the ports that stand in for them now (DONE and D0 to D7) then become inner nets.

The CP gate makes the checker clock CP = REQ & !DONE (tc_and2b_1 with A_N on DONE and B on REQ), and CP drives the decoder's CP pin. The decoder's select lines leave the block as ports.

.. list-table:: Ports of the first cut
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - C0, C1, C2
     - input
     - check part, B1 encoding
   * - REQ
     - input
     - four-phase request from the sender
   * - DONE
     - input
     - verdict taken, which the wrapper's asymmetric C-element will drive
   * - D0 to D7
     - output
     - the decoder's select lines, which the threshold modules will load
   * - VDD, VSS
     - supply
     - met5 straps of the platform's power grid

.. list-table:: Instances
   :header-rows: 1

   * - Instance
     - Cell
     - Connections
   * - cp_gate
     - tc_and2b_1
     - A_N = DONE, B = REQ, X = CP
   * - decoder
     - tc_bdec3_1
     - C0 to C2 from the ports, CP from cp_gate, D0 to D7 to the ports

Flow
----

Run the block step after the views and the Liberty files are built:

    make views characterise block

It makes a copy of the sky130hs platform in build/block/platform/sky130hs, runs the flow there with the settings in block/config.mk, and leaves 6_final.odb and 6_final.gds in build/block, which the routed check of sign-off reads. The copy differs from the installed platform in one file. Its KLayout technology takes the LEF/DEF layer mapping of the sky130hd platform, because the installed sky130hs one streams the routing to layers 1/0 to 12/0, which no deck knows. The Liberty and GDS folders of the copy are links to the installed ones.

The block's structural netlist (block/tc_link_check.v) goes straight to the floorplan, and nothing in the flow may add a cell of its own. The platform's logic cells have no netlist on this machine, so a block holding one could not pass LVS.

.. list-table:: Flow settings (block/config.mk)
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_NETLIST_FILES
     - block/tc_link_check.v
     - the netlist is structural, so synthesis is left out
   * - ADDITIONAL_LEFS, ADDITIONAL_GDS
     - build/lef/tc_*.lef, build/gds/tc_*.gds
     - the cells as now drawn
   * - ADDITIONAL_LIBS
     - build/lib/tallycheck__tt_025C_1v80.lib
     - the cells' timing at tt
   * - DIE_AREA, CORE_AREA
     - 60 by 50 um, core 5 um inside, which the floorplan snaps to the sites and rows (5.28, 6.66 to 54.72, 43.29 um)
     - room for the decoder between two taps and for one strap of met4 and met5
   * - DONT_USE_CELLS
     - every sky130_fd_sc_hs cell
     - no step may pick a platform logic cell
   * - DONT_BUFFER_PORTS
     - 1
     - no port buffers
   * - PRE_FLOORPLAN_TCL, PRE_RESIZE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL
     - block/no_platform_cells.tcl
     - replaces the repair steps and, with no clock, the clock-tree step
   * - SKIP_ANTENNA_REPAIR
     - 1
     - its diodes are platform cells
   * - SKIP_REPAIR_TIE_FANOUT, SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP, GPL_TIMING_DRIVEN = 0
     - as named
     - the other steps that would place or size cells
   * - SKIP_REPORT_METRICS
     - 1
     - the metrics report after the clock-tree step stops with a domain error on a block with no clock
   * - IO_CONSTRAINTS
     - block/pins.tcl
     - inputs on the left edge, select lines on the right
   * - NUM_CORES, OR_SEED
     - the cores present, 1
     - the router's only seed is fixed

With every platform cell set dont_use, the resizer's repair_design and the clock-tree synthesis stop for want of a buffer. block/no_platform_cells.tcl therefore replaces the flow's repair helpers with steps that only print that they are left out, and replaces clock_tree_synthesis while the SDC has no clock.

OpenROAD warns that the cells' VPB and VNB pins lie on nwell and pwell, which the sky130hs technology LEF does not define, and leaves those pins without shapes. The wells reach VDD and VSS through the tap cells, as the kit's own tapless cells do, and the LVS of the routed block finds every device's body on its supply.

After the flow, the step checks where the routing went. Every shape of the top cell and of the via cells that the flow wrote must lie on a layer of the kit (li1 67/20 and met1 68/20 up to met5 72/20, their vias, pin and label layers, and the boundary 235/4), and the top cell must hold wires on met1 and met2. A GDS streamed with the installed sky130hs technology fails this, and so does a GDS with no routing. The step then runs block/report_block.tcl in OpenROAD at tt_025C_1v80 and ss_100C_1v60 on 6_final.odb with the flow's parasitics (6_final.spef) and the library of that corner, and fails if a constrained path misses its SDC or check_antennas finds a violation.

.. list-table:: The placed block (``make block``)
   :header-rows: 1

   * - Figure
     - Value
   * - rows
     - 11 rows of 103 sites (49.44 by 36.63 um of core)
   * - instances
     - 186: cp_gate, decoder, 19 sky130_fd_sc_hs__tapvpwrvgnd_1 and 165 fill cells
   * - routing shapes in the top cell and via cells
     - 30 on met1, 44 on met2, 36 on met3, 5 on met4, 3 on met5, 1 on li1
   * - flow time, 6 cores
     - 55 s
   * - sign-off routed check
     - DRC clean in Magic and KLayout, LVS 78 devices match, both cells as now drawn

The figures are those that ``python3 -m tallycheck block`` printed in the clean-clone .ci/run pinned to six cores (taskset) of commit 89f2253, with the decoder's CP strap. The same commit's run pinned to 2 cores took 49 s for the flow, and the CI log prints the whole step as "stage block". Clean-clone runs before that commit took 122 s on 8 cores and 164 s on 2 for the flow.

Timing
------

The block has no clock port, so block/tc_link_check.sdc constrains the decoder's evaluation with set_max_delay. Every path from REQ, C0, C1 and C2 to D0 to D7 must take at most 1.0 ns, with 0.12 ns input transitions and 20 fF on each select line, which stands in for the threshold modules. DONE returns to the CP gate in the wrapper, both from the checker and through the delay line, so timing is cut at the A_N pin of cp_gate by instance and pin. While DONE is a port this cut only removes the paths from DONE.

.. list-table:: OpenSTA on the routed block (``make block``, build/block/report_CORNER.rpt)
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - worst slack of set_max_delay 1.0 ns
     - 0.320 ns (C1 rising to D7 rising)
     - 0.058 ns (C1 rising to D7 rising)
   * - worst path from REQ
     - 0.509 ns, REQ falling to D0 rising, slack 0.491 ns
     - 0.726 ns, REQ rising to D0 falling, slack 0.274 ns
   * - REQ rising to CP rising (cp_gate/B to X, 47 fF)
     - 0.229 ns
     - 0.299 ns
   * - REQ rising to D7 falling
     - 0.522 ns
     - 0.794 ns
   * - paths from DONE
     - none
     - none

report_disabled_edges at tt lists exactly the cut::

    DONE cp_gate/A_N constraint
    cp_gate A_N X constraint

The slowest path of the block is a line rising after a C change, through the decoder's literal pfets of 0.42 um, which is the slowest arc of that cell. In the checker, C settles while CP is low, before the evaluation.

The path from REQ rising to D7 falling was simulated again in ngspice on the two extracted cells, which carry wire resistance, with the wiring capacitance of 6_final.spef on CP (1.81 fF) and on D7 (6.91 fF beside the 20 fF load), code 000 and the same 0.12 ns ramp on REQ. benches/block_cp_path.sp holds the testbench, and the block's report gives the same path by name:

    cat build/extracted/tc_and2b_1.spice build/extracted/tc_bdec3_1.spice > build/decks/link_cells.spice
    sh benches/run_deck.sh benches/block_cp_path.sp tt 25 1.8 build/decks/link_cells.spice
    sh benches/run_deck.sh benches/block_cp_path.sp ss 100 1.6 build/decks/link_cells.spice

.. list-table:: REQ rising to D7 falling, OpenSTA against ngspice
   :header-rows: 1

   * - Corner
     - OpenSTA
     - ngspice
   * - tt_025C_1v80, REQ to CP
     - 229 ps
     - 232 ps
   * - tt_025C_1v80, REQ to D7
     - 522 ps
     - 533 ps
   * - ss_100C_1v60, REQ to CP
     - 299 ps
     - 300 ps
   * - ss_100C_1v60, REQ to D7
     - 794 ps
     - 806 ps

The two agree within 2.1%, and the simulation is the slower. The Liberty tables are read between grid points, and the testbench gives CP and D7 their wiring capacitance as one lump at the pin.

What sign-off does not judge
----------------------------

Sign-off's routed check judges the block's DRC and LVS, and that it uses every row cell as now drawn. It does not judge the block's timing, antennas or density.

.. list-table::
   :header-rows: 1

   * - Item
     - What the project checks
   * - timing
     - OpenSTA at tt_025C_1v80 and ss_100C_1v60 with the routed parasitics, as above. The block step fails on a negative slack. Hold and the wrapper's handshake timing are not checked, because the block has no clock and no sequential cell yet.
   * - antennas
     - check_antennas on 6_final.odb at both corners found 0 nets and 0 pins in violation. The step fails on any. The flow's antenna repair is left out, because its diodes are platform cells.
   * - density
     - Nothing. The block has no metal fill (USE_FILL is not set), and no density rule is run on it.
