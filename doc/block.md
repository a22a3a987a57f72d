# The routed block

The spine block is where bolift cells are placed and routed by OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2 platform, next to the kit's own cells. Today it holds four rows of 16 bo_dff_nclk, each wired as a shift register and clocked by its own bo_clkinv_rvs_4, which is half a spine row and the rated load of that driver. A sampler region beside the rows holds a chain of four bo_dff_nclk behind bo_clkinv_fvs_4, so that every row cell of the library appears in the block. The clock port `clk` feeds every driver's input directly, and each driver's output is the clock of its own row only.

| row | driver | receivers | logic between stages |
|---|---|---|---|
| row0 | bo_clkinv_rvs_4 | 16 | sg13g2_inv_1 |
| row1 | bo_clkinv_rvs_4 | 16 | sg13g2_xor2_1 with the `mode` input, then a wire, repeated |
| row2 | bo_clkinv_rvs_4 | 16 | sg13g2_nand2_1 with `mode`, then sg13g2_inv_1, repeated |
| row3 | bo_clkinv_rvs_4 | 16 | wire (a plain shift register, as in the power bench) |
| sample_fvs4 | bo_clkinv_fvs_4 | 4 | sg13g2_inv_1 |

Each row has a data input `d_ROW` and an output `q_ROW` from its last stage. The block is 130 by 130 um, 43% of the core is cells, and the flow adds three buffers on the `mode` input, which feeds 16 gates, and 1,380 fill cells.

## Building it

    make block

This builds the cells if needed, writes the netlist, SDC and flow configuration of block/spine/ from the description block/spine/spine.toml, runs ORFS once into build/block/, runs OpenSTA at both corners, and then checks the routed database and the timing. `make test` runs it after the cells and before the unit tests and signoff, and signoff's routed check then runs DRC and LVS on the routed GDS (`signoff run signoff/bolift.toml --only routed` runs that alone). The flow takes about 2 minutes 20 seconds on 2 cores.

The description is the only file to edit. A row names its driver, its receiver (bo_dff_nclk unless stated), the number of receivers and the list of kit cells that is repeated between stages. A new driver cell goes in as a new row, and a double-height driver brings bo_dh_site into the flow by itself (its site LEF first in ADDITIONAL_LEFS and ADDITIONAL_SITES set). `python3 -m bolift.block block/spine/spine.toml` rewrites the three files, and a unit test fails when the committed files differ from the generator's output. The generator refuses a description in which a built cell appears in no row.

Note that with SYNTH_NETLIST_FILES every call of the ORFS Makefile starts from the netlist again, so our Makefile clears build/block/ and calls the flow once, with the target `finish`.

## Using bolift cells in OpenROAD-flow-scripts

The same settings serve any design that instantiates bolift cells. Our block/spine/config.mk is an example.

| variable | value in the spine block | why |
|---|---|---|
| ADDITIONAL_LEFS | build/lef/CELL.lef of each cell used, after build/lef/bo_dh_site.lef when a double-height cell is used | ORFS reads these after the kit's technology and cell LEF. Our cell LEF names CoreSite, which the kit's cell LEF defines, so a bolift LEF read before the kit's stops with ODB-0186 (unknown site). The site LEF must come before any cell that uses bo_dh_site |
| ADDITIONAL_GDS | build/gds/CELL.gds of each cell used | merged into the final GDS |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | bolift_typ_1p20V_25C.lib, bolift_slow_1p08V_125C.lib | On this platform ADDITIONAL_LIBS never reaches LIB_FILES, while the per-corner variables are added to TYP_LIB_FILES and SLOW_LIB_FILES. bolift has no fast corner, so FAST_LIB_FILES would have no bolift cells |
| CORNERS | slow typ | the resizer repairs at both corners that have bolift Liberty |
| DONT_USE_CELLS | += every bolift cell | the resizer never inserts or sizes to a bolift cell |
| PRE_FLOORPLAN_TCL | block/flow/keep.tcl | connects the supplies, then sets dont_touch on every bolift cell and on every net that reaches a bolift receiver's clock pin |
| PRE_CTS_TCL | block/flow/cts.tcl | names the clock nets from the port to the receivers as nets that clock_tree_synthesis skips |
| SYNTH_NETLIST_FILES | block/spine/spine.v | the netlist of instances goes through as written, with no synthesis |
| SDC_FILE | block/spine/spine.sdc | 200 MHz, port delays of 20% of the period, sg13g2_buf_4 driving the inputs and 6 fF on the outputs (the platform's synthesis driver and load) |
| CORE_UTILIZATION | 40 | the floorplan's size |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | signoff's notes on this platform ('signoff help closing') advise no decap cells among the fill cells, and sg13g2_fill_1 is one of the kit cells that signoff abuts with every bolift cell. We did not try the decap cells |
| OR_SEED | 42 | the detailed router gives the same result on every run |

Two more facts of the platform matter. It sets MATCH_CELL_FOOTPRINT to 1, and every bolift cell has a cell_footprint of its own (its name), so `report_equiv_cells -match_cell_footprint` lists each bolift cell alone and the resizer cannot exchange bo_clkinv_rvs_4 and bo_clkinv_fvs_4, which it pairs by function when the footprints are missing. And our Verilog models list their ports in the kit's order, outputs first, as in `module bo_dff_nclk (Q, CLK, D)`, so a netlist that connects by position gets the same pins as with the kit's cells. We follow the kit's models under $PDK_ROOT. The older copy in the ORFS platform lists a kit flip-flop's CLK last.

### dont_touch and the supplies

global_connect skips an instance that is marked dont_touch (ODB-0383), and the platform connects the supplies only in its grid script, after the floorplan. We therefore connect VDD and VSS ourselves at the start of the floorplan step and set dont_touch after that. In a short run on this flow, an instance marked before global_connect stayed off VDD. The flags are stored in the database, so they hold through every later step.

dont_touch on the receivers has a price, because the resizer does not buffer a net that ends on their pins. It therefore leaves unbuffered the data inputs and outputs that meet a receiver directly (RSZ-0084 and RSZ-0085 in the global placement log), and by the same rule we expect that it cannot add a hold buffer between two receivers wired Q to D (not tried). OpenSTA finds no such path in this block that needs one (the least hold slack is 131 ps at typical, in row3), and the timing check below fails if it ever does.

### Keeping clock tree synthesis off the reduced-swing nets

The clock network is in the netlist, so no tree is built. clock_tree_synthesis ignores dont_touch on nets. Left alone, it plans a tree on each reduced-swing net and then stops with ODB-0370 at the first dont_touch driver. ORFS has no switch that skips the step. We tried `set_cts_config -skip_nets` with the reduced-swing nets alone, and the tool then built a tree on the port net `clk`, whose sinks are the drivers' inputs, and stopped with ODB-0370 at a dont_touch driver's input. block/flow/cts.tcl therefore also names the nets into the drivers. The port net is a root net, so the tool skips the whole clock (CTS-0042) and finds no clock net to build. A design that also clocks kit flip-flops from the same port therefore gets no tree for them either, and needs their buffers in its netlist or a clock port of their own. We chose this over a CTS_ARGS of our own because it changes no other setting of the step, and because the nets are found from the design (every net on a bolift receiver's clock pin, and every net into the cells that drive those), so the hook needs no list of names. The reason for all of it is that a kit buffer on a reduced-swing net would conduct through its PMOS in every low phase.

## Checks of the routed block

Two checks of our own read the routed database (bolift/routed.py, run by `make block` and by tests/test_routed.py):

- Every bo_dff_nclk CLK pin is on the net of the bolift driver that the netlist names for it, that driver is the cell that the netlist names, and the net carries exactly the pins that the netlist gives it. A kit buffer on a reduced-swing net, or a moved clock pin, fails.
- Every bolift instance of the netlist is in the database with its own cell, and no other bolift instance is. A swapped, resized or inserted bolift cell fails.

The tests make five copies of the routed database with openroad -python, each with one fault. In them a clock pin is moved to another row's driver, a driver is replaced by its full-swing twin or by sg13g2_inv_4, a kit buffer is inserted on a reduced-swing net, or an extra bo_dff_nclk is added. Each copy fails, and so do a missing or garbled database and a netlist that does not name its connections.

## Timing

bolift/timing.py runs OpenSTA once for each corner of the specification, with the platform's kit Liberty and ours, the final netlist and SDC, and the SPEF that OpenRCX extracted from the routed design, with propagated clocks. It writes build/block/timing/CORNER.txt, a summary that the check reads, and CORNER.rpt with the full paths, the pulse-width check, the clock latencies and report_power. The check fails on a negative setup, hold or pulse-width slack at either corner, and on a summary that is missing, incomplete or has a line that it cannot read. The block closes at 200 MHz at both corners.

| corner | worst setup slack | path | worst hold slack | path | least pulse-width slack |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.822 ns | mode to row1_ff3/D | 0.131 ns | row3_ff4 to row3_ff5/D | 1.974 ns (row0_ff12/CLK low) |
| slow_1p08V_125C | 0.326 ns | mode to row1_ff5/D | 0.207 ns | row3_ff4 to row3_ff5/D | 1.581 ns (row0_ff14/CLK low) |

The worst setup path is a half cycle. The inverting drivers clock every receiver on the falling edge of `clk`, while the input delays count from its rising edge. At the slow corner the receiver's setup time there is 0.91 ns.

The clock arrives at each receiver's CLK pin after the falling edge of `clk`, as below (ns, first and last receiver of each row).

| row | typ first | typ last | slow first | slow last |
|---|---|---|---|---|
| row0 | 0.0959 | 0.0974 | 0.1477 | 0.1491 |
| row1 | 0.0946 | 0.0950 | 0.1460 | 0.1464 |
| row2 | 0.0932 | 0.0963 | 0.1450 | 0.1480 |
| row3 | 0.0934 | 0.0932 | 0.1453 | 0.1451 |
| sample_fvs4 | 0.0842 | 0.0840 | 0.1365 | 0.1362 |

About half of each arrival is the port net (the input driver and five driver inputs), and the rest is the driver's rise into 46 to 50 fF (13 fF for the sampler chain) with under 5 ps of wire. A test holds each driver's delay in these runs to its Liberty table at the same input slew and load within 3% or 1 ps (the RVS cell's rise and fall differ by a factor of four there), and the wire from the driver to the first receiver to under 20 ps. These figures come from the run of this commit and are rewritten by every `make block`.

## How OpenSTA and report_power see a reduced-swing net

OpenSTA takes every net to swing from rail to rail and times it at the library's thresholds. Our Liberty times every pin at 50% of VDD, and its slew thresholds (60% and 90% of VDD) lie inside the reduced swing, so the driver's output arcs and the receiver's CLK arcs were characterised at the same levels. Their sum is still longer than the real delay from the driver's input to Q, because the receiver switches sooner on the RVS edge than on the straight ramp of its table, so the hold slacks of paths launched by bo_dff_nclk are optimistic (Characterisation, section Thresholds). What OpenSTA cannot know is that the net never falls below about 0.4 V. A kit cell on the net would be timed as if its PMOS turned off in the low phase, which it does not, and no check of OpenSTA would report the current that it then draws. The routed checks above stand in for that.

report_power books the net's switching power as C VDD^2 f, for a full swing. A test holds each RVS driver's report_power figure to that sum plus its Liberty energy within 2%. The driver really draws C VDD (VDD - V_low) f from the supply, which at the typical corner, with the low level at about 0.40 V at the end of the low phase (the swing bench at 65 fF), is two thirds of that. For row3's net of 48.8 fF at 200 MHz that is 9.4 uW, in place of the 14.1 uW that report_power books. The driver's own energy in our Liberty does include the gate of MN2 and the reduced swing, so report_power charges the RVS cell for its extra load and gives it none of its saving.

With the data inputs at an activity of 0.10, as in the power bench, report_power gives the following for row3, the plain shift register, against the same row with bo_clkinv_fvs_4 put in the driver's place (OpenSTA's replace_cell, same wires).

| corner | row3, driver and receivers | driver alone | power bench, same row (power_ratio) |
|---|---|---|---|
| typ_1p20V_25C | 112.30 uW against 111.43 uW, 1.008 | 17.28 uW against 16.45 uW, 1.050 | 0.904 |
| slow_1p08V_125C | 60.95 uW against 60.32 uW, 1.010 | 13.68 uW against 13.11 uW, 1.044 | 0.871 |

Over the four rows report_power gives the RVS row 1.007 to 1.022 times the full-swing row. The power bench, which integrates the supply current of the extracted driver and 16 extracted receivers with 30 fF of wire at 200 MHz, gives the RVS row 0.904 (tt) and 0.871 (ss) of the full-swing row. report_power therefore cannot judge the saving of a reduced-swing clock, and the power bench's figures are the ones that we quote. Replacing the booked C VDD^2 f of row3's net by C VDD (VDD - 0.40 V) f lowers the typical figure by about 4.7 uW, to about 0.97 of the full-swing row. We have not traced the rest of the difference to the bench. Note also that most of each row's figure is the receivers' leakage in the Liberty (5.37 uW each at typical), which holds the first receiver's high-phase contest, so the rows differ with their data patterns (row2's nand gates hold more stages in the same state).

## Open points

- The kit's Liberty in the timing runs is the ORFS platform's copy (revision 0.1.3), the one the flow optimised against. The kit under $PDK_ROOT carries revision 0.1.4.
- The slow corner is timed with the same SPEF as the typical one, because the platform's extraction rules have one corner.
- There is no fast corner, because bolift has no fast Liberty, so hold is judged at typical and slow only.
- Antennas and metal density of the block are not checked by signoff's routed check (its note says so), and we add no check of our own for them.
