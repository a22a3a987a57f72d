# bolift

bolift is a library of reduced-swing clock cells for IHP SG13G2, built on the kit's sg13_lv devices at 1.2 V. Its core is the RVS clock inverter. A second NMOS, gated by the output, sits in series with the pull-down, so the clock's low level stays near one NMOS threshold while its high level stays at VDD. The clock net then swings about two thirds of the supply, so the energy that the driver puts into the net falls to about two thirds of a full-swing net's. A reduced-swing clock may only drive NMOS gates, so the library pairs its drivers with a receiver flip-flop whose clock reaches NMOS gates only.

Every cell is drawn by our own generator with the kit's transistor PCells, and is checked against its xschem schematic, which is the source of truth.

## Cells

| cell | function | height | area | sg13g2 counterpart | state |
|---|---|---|---|---|---|
| bo_clkinv_rvs_4 | Y = !A, low level near one threshold | 3.78 um | 18.144 um2 (4.80 um wide) | sg13g2_inv_4, 10.89 um2 | characterised |
| bo_clkinv_fvs_4 | Y = !A, full swing, reference for the RVS cell | 3.78 um | 14.515 um2 (3.84 um wide) | sg13g2_inv_4, 10.89 um2 | characterised |
| bo_dff_nclk | Q = D on rising CLK, CLK reaches NMOS gates only | 3.78 um | 47.174 um2 (12.48 um wide) | sg13g2_dfrbp_1, 52.62 um2 | characterised |

The areas are the figures CELL.area_um2 of `signoff run signoff/bolift.toml` on the layouts of this commit. The RVS cell is wider than the kit's inverter because its pull-down has four legs of MN1 over MN2, and both cells start their NMOS higher than the kit's cells so that the rail tie's pSD keeps its distance from the gates (doc/sizing_clkinv_4.md gives the device sizes).

The remaining cells of releases 0.1 and 0.2 (bo_clkbuf_rvs_8, bo_tap_dh, bo_clkbuf_rvs_16, bo_clkbuf_fvs_8, bo_prvs_clkbuf_2b_8, bo_fill_dh, bo_decap_dh) are not built yet. Each of them stands in signoff/pending.

Each built cell has a datasheet in doc/cells/ with its timing and energy next to the kit's counterpart. At 200 MHz and its rated load of 65 fF, bo_clkinv_rvs_4 ends its low phase at 0.40 V. Its fall is slow because the series foot has little overdrive near the 50% point (258 ps at tt against 91 ps for sg13g2_inv_4), and its rise is faster than the kit's because it starts from the low level. Behind it, a 16-stage shift register of bo_dff_nclk with 30 fF of wire takes 0.87 to 0.90 of the energy per cycle that it takes behind bo_clkinv_fvs_4 at a data activity of 0.10 and 200 MHz, and 0.98 to 1.00 at an activity of 0.50, where the receivers' own energy dominates (the power_ratio figures of `signoff run signoff/bolift.toml` at both corners). The same row takes 0.31 to 0.39 of the energy of sg13g2_inv_4 with 16 sg13g2_dfrbpq_1 at an activity of 0.10 and 200 MHz, but 2.69 (tt) and 1.69 (ss) at an activity of 0.50 and 50 MHz (system_vs_kit), because the first receiver's restore device fights its clocked hold for the whole high phase after each data change.

bo_dff_nclk is the receiver. Its clock drives four NMOS gates in two stacks and nothing else, so a reduced-swing clock leaves no PMOS half on. doc/receiver.md describes it, with its low-phase current in each state, its noise margin and its open risks. The study runs behind that note are `python3 benches/receiver/run.py` and, for the repaired receiver chosen there for pipeline use, `python3 benches/receiver/compare.py`. That repaired receiver is not in the library yet (its first drawing fails setup at ss after extraction), so the library still ships the first one, whose high-phase contest and hold stand open in signoff/pending.

## Set-up

The build needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, xschem, KLayout with its Python module, ngspice, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME` and Python 3.11 with pytest. It also needs `signoff`, the sign-off command installed on the build machines. The project configures it in signoff/bolift.toml and never changes or wraps it.

Two commands do all the work from a fresh clone:

```
make            # build every cell: schematic netlist, layout, LEF, extraction, Liberty, Verilog
make test       # the routed block, unit tests, then signoff run signoff/bolift.toml
```

`make block` places and routes the spine block with OpenROAD-flow-scripts, times it at both corners and checks its clock nets and cells. doc/block.md describes the block and how to use bolift cells in OpenROAD-flow-scripts.

`make views` copies freshly built LEF, Liberty and Verilog into lef/, lib/ and verilog/, which are committed. signoff compares the committed views with the rebuilt ones on every run. `make datasheets` rewrites doc/cells/ from the committed Liberty and the bench figures of the last signoff run.

The Liberty files are characterised by our own ngspice-based characteriser (bolift/characterise/, described in doc/characterisation.md) on the netlists that `signoff extract` writes, at typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C). Delays are taken at 50% of VDD. Slews are taken between 60% and 90% of VDD, inside the reduced swing, with a slew_derate_from_library of 0.5.

## Sign-off

`signoff run signoff/bolift.toml` judges the library: the kit's DRC on every cell and on abutted pairs, LVS against the schematic, extraction, LEF against the layout, originality against the kit's cells, and later the Liberty, arcs and the specification rows. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints after the run.

## Layout

| path | contents |
|---|---|
| bolift/ | Python package: template, layout generators, LEF, Liberty and Verilog writers, characteriser, datasheets |
| cells/NAME/ | xschem schematic and symbol of each cell |
| benches/ | ngspice decks: the specification's benches, the sizing study, the review's probes |
| lef/, lib/, verilog/ | committed views |
| block/ | the spine block's description, netlist, SDC and flow configuration, and the flow hooks |
| signoff/ | bolift.toml, bolift.limits.toml (the specification), pending |
| doc/ | design notes, datasheets, design review |
| tests/ | unit tests; cases/ holds inputs we write, fixtures/ files from elsewhere, faults/ planted patches |
