# tallycheck

tallycheck is a SKY130 standard-cell library for a delay-insensitive on-chip link. The link carries 7 data bits with a 3-bit Berger check part in B1 encoding, and the library holds the totally self-checking Berger code checker of "New efficient totally self-checking Berger code checkers" (Kavousianos, Nikolos, Foukarakis, Gnardellis) and the handshake cells around it. Every cell is drawn on the sky130hs row template, so OpenROAD places and routes it next to the platform's own tap and fill cells.

The cells so far are the static check-bit decoder tc_bdec3_1 and the wrapper's CP gate tc_and2b_1, and the routed block tc_link_check holds both. The rest of the checker and the handshake cells follow; signoff/pending lists what is not built or not met yet.

## Tools

The library needs these tools on the PATH, with the SKY130 process kit in `$PDK_ROOT` (sky130A) and OpenROAD-flow-scripts in `$FLOW_HOME`:

| Tool | Used for |
|---|---|
| xschem | schematics and their netlists |
| Magic | layout, GDS and LEF |
| ngspice | simulation |
| OpenROAD-flow-scripts, OpenROAD and KLayout | the routed block |
| signoff | sign-off of every view |
| Python 3.11 with numpy and klayout | the `tallycheck` package that drives the steps |

`signoff` judges what the project builds: DRC, abutment, LVS, extraction, LEF, originality, the routed block, the Liberty and Verilog views against ngspice, and the specification's rows. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Building

Build every listed cell's views into build/ (template, schematic netlists, layout, GDS, LEF and the extracted netlists):

    make all

Every cell is extracted with wire resistance and wiring capacitance (`parasitics = "rc"` in signoff/tallycheck.toml), and that is the netlist that sign-off, the characteriser and the studies simulate. The extract step fails if the netlist of a cell extracted that way holds no resistor. The benchmark also needs the capacitance-only netlists, which this writes into build/extracted_c/ and leaves build/extracted/ as it was:

    python3 -m tallycheck extract --parasitics c

Characterise every listed cell at the two locked corners into build/lib/tallycheck__tt_025C_1v80.lib and build/lib/tallycheck__ss_100C_1v60.lib, write the Verilog models with delays from the tt library into build/verilog/, and run the characteriser on the kit cells of signoff/kit_reference.toml, from the kit's own layouts as sign-off extracts them, against the kit's Liberty (doc/characterisation.rst):

    make characterise
    make models
    make kit-reference

lib/ and verilog/ hold committed copies of these generated files, and sign-off compares them with the rebuilt ones.

Measure the characteriser's CPU-seconds a transient and its largest difference from a finer run, on the C and RC netlists of tc_bdec3_1 (it needs both extractions above, and takes several minutes):

    make benchmark

Place and route tc_link_check with every listed cell into build/block/ (doc/block.rst). The step runs the flow on a copy of the sky130hs platform that it makes in build/block/platform/, checks that the routing lies on the kit's layers, and reports the timing and antennas at both corners:

    make block

Run the decoder's studies on its extracted netlist: the comparison with the kit's sky130_fd_sc_hd gates (the kit's layouts, extracted as the library is), the hold sweep over 16 corner points and the stuck-on stack nfet of the design review (each writes a table to build/studies/). A study's miss that stands in signoff/pending is printed as a listed miss and does not stop the run, a miss that is not listed fails it, and so does a row under which nothing is missed:

    make studies

Size the threshold module of the checker: the unit, the network's devices drawn larger and the comparator's pair and mirror drawn larger, against the margin rule of 4.5 sigma of the paired decision plus a residual overdrive at six corners, with each candidate's block size, static current, input capacitance and verdict delay, the decoder at the chosen module's line loads, and relation (3) of the checker paper recomputed for SKY130. The study writes doc/sizing.rst and the sizes file xschem/tc_bthr7_1_sizes.toml, both committed, and keeps its runs in build/sizing. A full run took 2756 s on 8 cores. `python3 -m tallycheck sizing --resume` runs the verdict delays again on the device, network and comparator runs kept in build/sizing (2126 s on 8 cores), and `--reuse` reads the delay runs there whose decks have not changed (179 to 279 s; a run with it wrote the committed page). A run uses up to 8 ngspice processes of about 1 GB each. That is far more than the share of the studies in the CI budget, so `make test` runs its unit tests (on level 1 stand-in devices) but not the study itself:

    make sizing

Run the tests, which rebuild the views, characterise, route the block, run the kit reference and the studies, and then the unit tests and sign-off:

    make test

The tests need pytest and docutils, the package's test extra. The cells are listed in signoff/tallycheck.toml, and the Makefile has one target for each step of the flow.

## Layout of the repository

| Path | Contents |
|---|---|
| tallycheck/ | the Python package and its command line |
| xschem/ | schematics and symbols, the source of every netlist |
| layout/ | Magic Tcl, one script per cell and the shared procedures in tc.tcl |
| benches/ | ngspice decks |
| block/ | the routed block's netlist, SDC, pin placement and flow configuration |
| lef/, lib/, verilog/ | committed views, rebuilt and compared by sign-off |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | unit tests, with tests/cases for own inputs, tests/fixtures for files from elsewhere and tests/faults for planted faults |
| doc/ | the datasheet, the characterisation notes, the sizing study of the threshold module, the routed block and the design review table |
