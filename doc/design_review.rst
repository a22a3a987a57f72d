Design review
=============

The plan was given to reviewers who had no part in it, together with the requirements, and they tried to break it with worked cases at the worst corner. Each case below held against the plan and changed it. The last column names the test or run that covers the fix. Where that test belongs to a part that is not built yet, the item stands in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With the series NMOS gate tied to VDD the output falls to 0 V. The upper band margin then grows to about +0.50 V and passes, so a fault entry naming it could never be caught. Only the lower margin fails (about -0.30 V).
     - high
     - The series-gate fault names spec:low_band_lo.
     - The series_gate_vdd fault entry in signoff run, caught by spec:low_band_lo at -0.306 V
   * - CI could not finish in 60 minutes on 2 cores. The receiver's constraint tables alone on a 7 by 7 grid need about 3,100 bisections at two corners.
     - high
     - Constraint grids of 4 by 4, searches and load sweeps inside one ngspice process, and a core-minute budget kept from measured run times, with a whole CI run pinned to 2 cores at each landing that adds a cell or a bench. The target is 45 minutes.
     - doc/ci_budget.md, the pinned 2-core run
   * - The RVS low level never settles. It droops from 0.41 V after 1 ns to 0.33 V after 6 ns and 0.14 V after 2 us (tt), so a rising arc depends on how long the output was low, by far more than the 5% or 2 ps that the arcs check allows.
     - high
     - Every figure that depends on the low level is taken after a 2.5 ns low phase (200 MHz). signoff's step_ns is set to the same time, and the characteriser starts each edge from the state that signoff's decks use. The resting level is reported on its own.
     - tests/test_characterise.py holds the pre-edge waveform to a deck that signoff wrote, and signoff's arcs check passes at both corners. signoff lengthens the pre-edge time past 2.5 ns where 4 delays plus 5 slews are longer (3.35 ns at 65 fF, slow corner), and the characteriser follows it. This stands in signoff/pending as a tool row, and the swing bench gives the level after exactly 2.5 ns
   * - Behind a lightly loaded 4x inverter the receiver sees a lower clock level than behind bo_clkbuf_rvs_8 with a spine row (about 46 mV higher), and at a large load the level leaves the band.
     - high
     - signoff drives bo_dff_nclk's clock low at the band top (0.50 V). The noise bench drives a real spine row. RVS outputs carry a max_capacitance at which the band still holds at the slow corner, and the swing bench also runs there.
     - signoff logic and arcs of bo_clkinv_rvs_4 with levels, the swing rows at 200 fF (the Liberty max_capacitance, 31 mV under the band top at the slow corner). The noise bench drives half a spine row from bo_clkinv_rvs_4 until bo_clkbuf_rvs_8 exists (pending)
   * - The power ratio does not follow at a light load. MN2's gate is a load that only the RVS cell carries, so the saving appears only when the rest of the load exceeds about twice that gate. A 16x at 20 fF plus one pin comes out at 1.02 against its own full-swing version.
     - high
     - The power bench runs at each cell's rated load against the full-swing twin and the kit's cell of the same drive. bo_clkbuf_rvs_16 is compared with sg13g2_buf_16.
     - spec rows power_ratio and power_vs_kit at 65 fF for bo_clkinv_rvs_4 with a 16-stage shift register of receivers (0.87 to 1.00 over both corners, 200 and 50 MHz and activities 0.10 and 0.50). The 8x and 16x cells are not built yet (pending)
   * - Every receiver's clocked NMOS sits at the same gate voltage as MN2 through the low phase and conducts in subthreshold. For 32 receivers this costs about 21 fJ a cycle at 200 MHz against a saving of about 53 fJ, which a bench with one receiver and a capacitor cannot see.
     - high
     - The power bench loads the driver with the extracted netlists of real receivers at 200 MHz and 50 MHz. The receiver keeps its clocked devices out of conducting paths, and idle_current bounds the rest at 120 nA.
     - power rows at both frequencies, idle_current (worst 106 nA, extracted, behind bo_clkinv_rvs_4 at 65 fF)
   * - Rail ties drawn with the kit's ntap1 and ptap1 PCells cannot be smaller than 0.78 by 0.78 um. Beside a kit cell in the flipped row below, Activ and pSD then come within Act.b and pSD.d of the neighbour, and against sg13g2_dfrbp_1 the shapes touch.
     - high
     - Rail ties are plain Activ, Cont, pSD and nSD strips drawn from the template. PCells are used for transistors only. library.abuts adds sg13g2_dfrbp_1 to the abutment check.
     - signoff abutment of bo_clkinv_rvs_4 and bo_clkinv_fvs_4 with sg13g2_dfrbp_1
   * - signoff's routed check needs a block that uses every row cell. The spine alone has no place for the 4x inverters, and later none for the 16x, the PRVS buffer or the full-swing 8x.
     - high
     - The RVS spine carries a sampler region with a short bo_dff_nclk chain behind each remaining driver, finished with tap, fill and decap. It is the routed block.
     - signoff routed (not built yet, pending)
   * - A single fault entry cannot name "noise_margin or idle_current" for the receiver's PMOS-gate fault. An inverter on CLK trips near 0.55 V, so the margin may not move.
     - medium
     - The entry names spec:idle_current behind a real driver. A noise_margin entry is added only once a run shows it failing. Until then it is a listed miss.
     - The receiver_pmos_clock fault entry on idle_current (1.27 to 1.60 uA on the patched, extracted cell in signoff's faults check). noise_margin does not fail under that fault (0.40 V at tt and 0.28 V at ss, both above 0.1 V), so it has no entry and stands as a listed miss below
   * - With CNT = 00 no leg discharges fdb and the PRVS output already swings fully, so a stuck POWERMODE would pass a check made at that code.
     - medium
     - prvs_full is measured at CNT = 11, the code with the highest low level.
     - The fault entry on prvs_full (not built yet, pending)
   * - A thin-oxide NMOS whose drain sits at VDD conducts 1.27 uA at a 0.40 V gate (tt, 1 um), so 32 receivers would cost about 96 fJ a cycle against a 58 fJ saving. A longer channel conducts more, because the model has a reverse short-channel effect.
     - high
     - The receiver keeps clocked devices out of conducting paths in the low phase by stacking and by data-side cut-offs, and its design note gives the low-phase current of every state. idle_current is measured behind a real driver, at most 120 nA. A thick-oxide clocked variant is kept as a later study.
     - idle_current (worst 106 nA at tt and 107 nA at ss on the extracted cell), the power rows with receivers, and doc/receiver.md with the low-phase current of each state

Cases from a second review
--------------------------

Two more cases were found by reading the plan and the specification. Both held for the plan. The parts that they bear on are not built yet, so each rule below is written into the specification's row text and each case stands in signoff/pending.

We ran the shortest simulation behind each case with plain devices at tt, 1.2 V, 25 C. In benches/review/clocked_leak.sp (``ngspice -b`` with the kit's .spiceinit) one sg13_lv_nmos of 1 um with its drain at VDD conducts 1.32 uA at a 0.40 V gate and 7.87 uA at 0.50 V, so a receiver whose discharge path is complete but for its clocked device leaks ten times the idle_current limit. In benches/review/low_droop.sp the RVS inverter's devices (MP 4.48 um, MN1 and MN2 2.96 um each) into 65 fF sit at 0.49 V 0.55 ns after the input rises and at 0.40 V at the end of the 2.45 ns high input, so the level is highest early in the phase.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The receiver benches set Q but not D. With CLK low, Q = 0 and D = 1, the only devices that can cut the discharge path are the clocked ones, so a receiver can leak far over idle_current in that state while the bench, with D = Q, passes. A false clock pulse with D = Q also leaves Q unchanged, so the noise bench cannot see an upset.
     - high
     - idle_current is measured in all four combinations of D and Q and the worst is judged. noise_margin is measured with D opposite to Q, for both values of Q. The power bench's receivers get toggling data.
     - idle_current in all four D and Q states, noise_margin with D opposite to Q for both Q (benches/noise.sp), and the power bench's toggling data
   * - The noise bench injects at the end of the low phase, but the low level falls through the phase, so the end is where it is lowest. The bench also runs only at the rated load, while at max_capacitance the level may legally sit at the band top of 0.50 V.
     - high
     - The noise bench runs at the rated load and at max_capacitance, injects 0.6 ns after the clock source falls and late in the phase, checks Q before the next rising edge, and reports the smallest margin.
     - noise_margin at 65 fF and 200 fF, early and late in the low phase (at least 0.60 V at ss, extracted)

Listed misses
-------------

These cases fail or are not judged, and each one is written down here rather than hidden. None of them fails CI.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - State
   * - The receiver_pmos_clock fault should also lower noise_margin.
     - It does not. On the patched schematic the smallest margin is 0.40 V at tt and 0.28 V at ss, above the 0.1 V limit, so spec:noise_margin gets no fault entry. The fault is caught by idle_current alone.
   * - A data glitch during the low phase arms the node that the next edge would discharge.
     - benches/noise.sp prints the current of a ninth receiver whose D glitches 0.5 to 1.0 ns into each low phase (idle_glitch figures, not judged). On the extracted cell at ss a 0.5 ns glitch leaves RB half restored and the receiver draws up to 1.76 uA. idle_current as specified holds D steady through the low phase, so this history is outside the row.
   * - idle_current at a 0.50 V clock low level, the band top.
     - One clocked stack conducts about 525 nA at tt at that level, 4.4 times the limit. Behind bo_clkinv_rvs_4 at its max_capacitance of 200 fF the receivers draw 309 to 364 nA (printed by the noise bench, not judged). The row is judged at the rated load, as specified.
   * - Data that changes during the high phase, as in a shift register.
     - With CLK high and D opposite to Q, the restore PMOS of the node that fell fights the clocked hold until CLK falls: 17378 nA at tt and 8804 nA at ss on the extracted cell (the clock_high bench; the typical Liberty books it as 20.85 uW of leakage in those states). The pipeline power bench measures 78.8 fJ a data change at tt and 200 MHz and 235 fJ at 50 MHz. clock_high_current and system_vs_kit now bound it and stand open in signoff/pending until the repaired receiver is drawn.
   * - The CLK tables' ramp is not the RVS edge, and the noise bench's early step at max_capacitance lands before the clock pin falls.
     - STA sums behind bo_clkinv_rvs_4 run long, so hold checks are optimistic. The early margin there is unmeasured.
   * - Clock to Q after extraction.
     - 316 ps (rise) and 344 ps (fall) at tt in the Liberty, against 176 and 208 ps on the schematic netlist, and setup grows from about 230 to 558 ps. The clocked stacks are sized by leakage. No row bounds these.

Cases from pipeline use of the receiver
---------------------------------------

Simulations of the receiver as a shift register fed from kit logic found the cases below, and a second review round read the changed plan against the requirements (findings 12 to 15 of that round, and 17, found by a later simulation). The receiver study in doc/receiver.md chose a repaired receiver for them. It is not in the library yet (its first drawing failed setup at ss after extraction, see doc/receiver.md), so several fixes below cover the present cell with a row that stands open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Hold at ss. The first receiver needs D held about 0.3 to 0.45 ns past its clock at ss (slow Liberty 0.36 ns at the fastest slews), longer than the kit flip-flops' clock to Q there, so a shift register fed from a kit-like source shifted wrongly at ss (also finding 17).
     - high
     - The armed receiver of the study: its hold on the schematic is at most 80 ps (tt) and 115 ps (ss), against 156 to 172 ps and 241 to 270 ps for the kit flip-flops. Not in the library yet.
     - wrong_bits in the pipeline power bench, each row fed by sg13g2_dfrbpq_1 (0 at both corners behind every driver, first receiver), and the hold table of the datasheet (bolift/margins.py, tests/test_margins.py), which shows the first receiver's margins negative at slow slews
   * - Contest. With CLK high and D opposite to Q the restore fights the clocked hold: 17.4 uA (tt) and 8.8 uA (ss), and a clock stopped high pays it for as long as it stays high.
     - high
     - Bounded, not removed (finding 12): the armed receiver's restore runs through a long PMOS on VSS, 3383 nA (tt) and 1619 nA (ss) on the schematic. The datasheet states that a gated clock must stop low and what a stop in the high phase costs.
     - clock_high_current, max 3900 nA derived from system_vs_kit at 50 MHz and activity 0.50 (benches/clock_high.py limit, tests/test_clock_high.py); open in signoff/pending for the first receiver
   * - Energies of a 16-stage shift register: the bolift row beats the kit row at low data activity and loses at 0.5, because each data change costs about 77 fJ against about 30 fJ.
     - high
     - The pipeline power bench and the row system_vs_kit. The armed receiver's energy per data change at 50 MHz is 70.1 fJ on the schematic, about 81 fJ being the break-even at tt.
     - system_vs_kit, open in signoff/pending at 50 MHz and activity 0.50 (2.69 at tt, 1.69 at ss); tests/test_pipeline.py compares the system ratio with a hand sum of Liberty energies
   * - The power bench changed D in the low phase only, so power_ratio and power_vs_kit never saw the contest, and "activity 0.5" was really 0.27 with data entering at stage 1 (finding 14).
     - medium
     - The receivers form a 16-stage shift register, preloaded so that the bolift and kit rows start alike, with fixed patterns of activity exactly 0.10 and 0.50 and D changing right after each rising edge. The bench counts the data changes in its window.
     - the activity row (0.9 to 1.1 of the stated activity, exactly 1.0 in the last run) and tests/test_pipeline.py
   * - report_power books the contest as leakage: 5.37 uW per bo_dff_nclk against 0.57 nW for sg13g2_dfrbp_1.
     - medium
     - None for the first receiver, whose Liberty is true to the cell: the contest is a steady current in the states with CLK high and D opposite to Q. The armed receiver lowers it about five times.
     - the leakage table of the datasheet, by state
   * - idle_current is 106 nA against its 120 nA limit at typical, little room for process and temperature.
     - medium
     - The armed receiver reads 96 nA (tt) and 94 nA (ss) on the schematic behind the same driver, not much more room. No fix yet.
     - idle_current (106.2 nA at tt, 105.0 nA at ss, extracted first receiver)
   * - CLK arcs were taken at the middle of the reduced swing while the driver's output is timed at 50% of VDD, so STA sums missed 28 to 48 ps and hold checks from kit flip-flops were optimistic (finding 13).
     - high
     - Every CLK arc of the characteriser is now taken at 50% of VDD, with CLK still driven low at 0.50 V. signoff's arcs check times a reduced-swing input at the middle of its swing, so its CLK items stand in signoff/pending as a tool row.
     - tests/test_characterise_clock.py with the one-point deck tests/cases/dff_clock_to_q_tt.sp at 0.6 V, and the tool row in signoff/pending
   * - CLK had no min_pulse_width, and the Verilog model had no timing checks.
     - medium
     - min_pulse_width for both CLK phases in the Liberty, the low one taken after a data change in the high phase so that it covers the restore, and $setuphold per D edge and $width per clock phase with a notifier in verilog/bolift.v.
     - tests/test_characterise_clock.py, tests/test_verilog.py and signoff's arcs check at the fastest slew
   * - The contest cannot be removed: with CLK on NMOS gates only, a node that fell in the high phase can only be restored by a pull-up that is already on before CLK falls, so a limit taken from a kit flip-flop could never be met (finding 12).
     - high
     - clock_high_current takes its limit from system_vs_kit, with the reason in the row's text, and the study bounds the contest from both sides.
     - the receiver study's table in doc/receiver.md
   * - The CI budget left out the pipeline benches, which could take the run past 60 minutes on 2 cores (finding 15).
     - medium
     - The power rows share two runs per corner (200 and 50 MHz), preload instead of shifting data in, and use three settling cycles. A whole CI run pinned to 2 cores is recorded in doc/ci_budget.md.
     - doc/ci_budget.md

Cases from the first routed block
---------------------------------

A probe of this flow with a 40-flop register of the row cells found the cases below, and the spine block (doc/block.md) fixes each. The block is built by ``make block`` before the unit tests, and signoff's routed check runs DRC and LVS on its GDS.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - On the ihp-sg13g2 platform ADDITIONAL_LIBS never reaches LIB_FILES, so the flow would time and repair without the bolift cells.
     - high
     - The bolift Liberty enters through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and CORNERS is slow and typ.
     - tests/test_block.py (test_flow_configuration), and every step's read_liberty in the flow's logs
   * - dont_touch set before the supplies are connected leaves those instances off VDD and VSS (ODB-0383), because global_connect skips them.
     - high
     - block/flow/keep.tcl connects VDD and VSS at the start of the floorplan step and sets dont_touch after that.
     - signoff's routed check, whose LVS matches every device of the block (2116), and a short openroad run in which an instance marked first stayed off VDD
   * - clock_tree_synthesis ignores dont_touch on nets, plans trees on the reduced-swing nets and stops with ODB-0370. Naming only those nets to skip, it builds a tree on the port net and stops at a driver's input. A kit buffer on a reduced-swing net would conduct through its PMOS in every low phase.
     - high
     - block/flow/cts.tcl names every net on a bolift receiver's clock pin and every net into their drivers with set_cts_config -skip_nets, so the clock is skipped whole (CTS-0042). The clock network is the netlist's.
     - the flow in ``make block``, and tests/test_routed.py, which fails the copy of the routed database with a kit buffer on a reduced-swing net and passes the built block
   * - The Liberty had no cell_footprint, so report_equiv_cells paired bo_clkinv_rvs_4 with bo_clkinv_fvs_4 and the resizer could exchange them.
     - high
     - Each cell is its own footprint (the platform sets MATCH_CELL_FOOTPRINT), every bolift cell is in DONT_USE_CELLS and marked dont_touch.
     - tests/test_views.py (report_equiv_cells -match_cell_footprint lists each bolift cell alone at both corners, and pairs the inverters once the footprints are stripped), and tests/test_routed.py with the copies whose driver became its twin or sg13g2_inv_4
   * - A bolift LEF read before the kit's gives ODB-0186 (unknown site CoreSite), because the kit defines the site in its cell LEF.
     - medium
     - Our LEF go in ADDITIONAL_LEFS, which ORFS reads after the kit's, with bo_dh_site.lef first among them once a double-height cell is used.
     - tests/test_block.py (test_flow_configuration, test_double_height_driver_brings_its_site) and doc/block.md
   * - The Verilog models listed inputs first, while the kit's list outputs first, so a netlist that connects by position got swapped pins.
     - medium
     - The models follow the kit's order under $PDK_ROOT: (Y, A) and (Q, CLK, D).
     - tests/test_views.py (test_ports_follow_the_kit_twin)
   * - With SYNTH_NETLIST_FILES every call of the flow's Makefile starts from the netlist again.
     - low
     - Our Makefile calls the flow once, with the target finish, only when the netlist, the hooks or a built view changed.
     - ``make block``
   * - OpenSTA sees a reduced-swing net at full swing, so report_power books C VDD^2 f for it and gives the RVS row 1.007 to 1.022 times the full-swing row, where the power bench measures 0.904 (tt) and 0.871 (ss) for the same row.
     - medium
     - None in the tool. doc/block.md states it, and the power bench's figures are the ones quoted.
     - tests/test_timing.py (test_driver_power_is_a_full_swing_sum) and the power rows

Listed misses of the routed block
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - State
   * - Hold between two receivers wired Q to D.
     - dont_touch on the receivers keeps the resizer from buffering the ports that meet a receiver (RSZ-0084 and RSZ-0085), and by the same rule we expect that it cannot add a hold buffer between two receivers (not tried). None needs one today (least hold slack 131 ps at typical), and the timing check fails if one does.
   * - The fast corner.
     - bolift has no fast Liberty, so the block is timed at typical and slow only.
   * - Antennas and metal density of the block.
     - Not checked by signoff's routed check, as its note says, and we add no check of our own.
