# Characterisation

The Liberty files in lib/ are written by our own characteriser, bolift/characterise/, which runs ngspice on the netlists that `signoff extract` writes. We drive every edge the way signoff's arc decks drive it, so the tables describe the same circuit, the same input waveform and the same state before the edge that signoff re-simulates. The corners come from the specification's limits file, and each corner gets one Liberty file.

    signoff extract signoff/bolift.toml bo_clkinv_rvs_4
    signoff extract signoff/bolift.toml bo_clkinv_fvs_4
    signoff extract signoff/bolift.toml bo_dff_nclk
    python3 -m bolift.characterise build/lib

The run folders of the workers are build/characterise/workerN. Each worker runs one ngspice process at a time with one thread, and there is one worker for each CPU that the process may use (`--workers` overrides it).

## Thresholds

| setting | value |
|---|---|
| delay thresholds | 50% of VDD, input and output, rise and fall, on every pin |
| slew thresholds | 60% and 90% of VDD |
| slew_derate_from_library | 0.5 |
| input waveform | a straight ramp from rail to rail |

The clock pin of bo_dff_nclk is driven from 0.50 V, the top of the low-level band, to VDD, as signoff's `levels` entry for the cell drives it, and a clock slew of 100 ps is a ramp of 167 ps from 0.50 V to VDD. Its delay threshold is 50% of VDD all the same, so a clock-to-Q delay, a setup or hold time and a pulse width are taken where CLK passes 0.6 V at the typical corner (0.54 V at the slow corner). That is the level at which the driver's output is timed, so the thresholds of the two arcs meet. Timed at the middle of the clock's swing (0.85 V typical), the clock-to-Q would be 28 to 48 ps shorter and the thresholds would no longer meet. D, Q and the inverters' pins use the full swing.

The table's straight ramp is not the RVS edge, though. The edge behind bo_clkinv_rvs_4 slows as it nears VDD, so its 60% to 90% slew describes that slow top, while the clocked NMOS turn on lower in the swing. The receiver therefore switches sooner than the table gives at the driver's output slew, so a path launched by bo_dff_nclk is shorter than the STA sum of driver delay and clock-to-Q, and a hold check on it is optimistic.

signoff's arcs check measures a pin that has reduced drive levels at the middle of its swing instead, so its CLK items disagree with our tables, and they stand in signoff/pending as a 'tool:' row. A one-point deck of our own takes their place. tests/cases/dff_clock_to_q_tt.sp drives CLK from 0.50 V to VDD at a slew of 0.3294 ns into 10 fF at the typical corner, and tests/test_characterise_clock.py holds its clock-to-Q from 0.6 V to the typical Liberty within 5% or 2 ps. The same deck timed from 0.85 V is 196 ps shorter and must disagree.

A reduced-swing output never gets near VSS, so the slew thresholds sit in the upper part of the swing. The characteriser fails if the highest low level that an RVS output starts a rise from, at any load up to its max_capacitance, lies less than 0.1 V under the lower slew threshold. With the derate of 0.5 a table slew is twice the 60% to 90% time, which puts it on the same 60%-span scale as the kit's 20% to 80% slews. A table slew of 100 ps therefore means an input ramp of 167 ps from rail to rail.

## Grid

Every delay, slew and energy table is 7 by 7.

| index | values |
|---|---|
| input slew (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load (pF) | 0.002, 0.008, 0.02, 0.04, 0.065, 0.13, 0.26 |

The slews are the index of sg13g2_inv_4, on the same scale. The loads reach four times the rated load of the 4x cells (65 fF), which is a grid point.

The Q pin of bo_dff_nclk drives data pins and short wires, so its tables use their own loads. Setup and hold use the 4 by 4 grid of the kit's CONSTRAINT_4x4 (sg13g2_dfrbp_1), with the D slew as index_1 and the CLK slew as index_2.

| index | values |
|---|---|
| Q load (pF) | 0.001, 0.004, 0.01, 0.02, 0.035, 0.06, 0.1 |
| D slew and CLK slew of setup and hold (ns) | 0.0186, 0.51636, 1.263, 2.5074 |

## State before an edge

Each measured edge follows an opposite edge of the input (a 50 ps table slew) centred at the pre-edge time T, and the measured ramp starts half a ramp after 2T. T is 2.5 ns, the low phase of a 200 MHz clock at 50% duty, unless the cell is too slow to settle in that time. signoff then lengthens T to 4 delays plus 5 slews of the cell's slowest arc at the first slew of the grid and the same load, and we do the same. The first slew is therefore characterised first, in rounds, until the pre-edge times that its tables imply stop moving (four rounds at most). Every other slew then uses those times.

For bo_clkinv_rvs_4 the pre-edge times come out as follows, with the level that Y starts its rise from at the first slew.

| load | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| 2 fF | 2.5 ns, 0.329 V | 2.5 ns, 0.309 V |
| 65 fF | 2.5 ns, 0.399 V | 3.35 ns, 0.377 V |
| 130 fF | 3.40 ns, 0.415 V | 6.33 ns, 0.376 V |
| 260 fF | 6.59 ns, 0.415 V | 12.29 ns, 0.375 V |

Note that the slow fall of the RVS cell stretches T at its rated load at the slow corner, so the rising arc there starts after a 3.35 ns low phase, not 2.5 ns. The full-swing twin settles at its high and low levels in any case, so T does not change its tables. tests/test_characterise.py holds our waveforms to a pre-edge deck that signoff wrote (tests/fixtures/signoff_arcs3_rvs_slow.sp).

## Flip-flop arcs

Every run of bo_dff_nclk first stores the opposite value. CLK rises at T and falls at 2T with 50 ps table slews, D turns to the new value at 3T, and the measured CLK rise starts half a ramp after 4T, as in signoff's decks. T is the pre-edge time of the first slew and the same load, found in rounds as for the inverters. It is 2.5 ns at light loads and grows to 8.9 ns at 100 fF (typical) and 13.8 ns (slow), because the Q slew is long there.

signoff also tries D turning while CLK is still high after the first edge. That history gave the same delays as ours to 0.4 ps at both corners on the schematic netlist, so the characteriser runs only the first one, and tests/test_characterise_flop.py holds our waveforms to a deck that signoff wrote (tests/fixtures/signoff_arcs1_dff_typ.sp).

## Setup and hold

A setup trial stores the opposite value as above, turns D at 3T plus the longer of the two ramps, and places the measured CLK rise a shift after D, from the middle of one ramp to the middle of the other. A hold trial turns D to the value to be captured at 3T, places the CLK rise at 4T plus the longer ramp, and turns D back a shift after it. The run ends a step and the longer ramp after the later edge. These are the times of signoff's constraint decks. The table holds the time from D passing 50% of VDD to CLK passing it (the other way round for hold), which differs from the shift by the part of the clock ramp between 0.6 V and its middle (11 ps at the fastest clock slew, 1.5 ns at the slowest, typical corner).

A trial passes when Q takes the captured value and crosses 50% no more than 10% later than in a far trial, where a whole step separates the two ramps, as in the delay arcs. The delay in a trial is taken from CLK passing 50% of VDD, as in the delay arcs. The restore devices of bo_dff_nclk are weak, so the delay keeps falling well past the point where the cell first captures. With CLK timed at the middle of its swing, at the fastest slews (typical corner), it was 16% over the far delay at a setup of 465 ps and still 5% over at 631 ps, which is why the far trial sits a step away.

Each search is one ngspice process. It runs the far trial, then 9 bisection steps with alterparam and reset between a failing shift, where one ramp ends as the other begins, and a passing shift 1.2 ns past the ramps. Every trial echoes its shift, Q's final level, whether it captured and its delay. The characteriser reads those lines back, fails on a missing, extra or garbled line, redoes the bisection and checks that each shift is the one it asks for, and fails when no trial, or every trial, passed. The table holds the passing end, which lies at most the range over 512 above the boundary (1.2 ps at the fastest slews, 18 ps at the slowest). Q carries 1 fF in every search.

signoff judges one grid point of each table: the cell must work at the value plus 5% and fail 30% short of it. tests/test_characterise_flop.py checks one setup and one hold point again with a plain transient of its own, 5 ps inside and 5 ps outside the table value.

## Pulse widths

CLK carries min_pulse_width for both phases, as sg13g2_dfrbp_1 does, over the CLK slews of the constraint grid. The rise_constraint is the high phase and the fall_constraint the low phase. Both ramps of a pulse have the table slew, and its width is taken between the two points where CLK passes 50% of VDD.

| phase | sequence | the capturing edge |
|---|---|---|
| high | CLK stores the opposite value at T and falls at 2T, D turns at 3T, the pulse's rise starts half a ramp after 4T | the rise that starts the pulse |
| low | CLK stores the opposite value at T, D turns at 2T while CLK is still high, the pulse's fall starts at 3T | the rise that ends the pulse |

The low phase is where the restore devices must undo the contest of the high phase before the next edge. Each phase is searched for both captured values at every slew, in one ngspice process per search, with the same far trial, push-out, 9 bisection steps and log checks as setup and hold. The far trial holds the far level for a step. The bisection runs from a pulse that turns back 1 ps after it leaves its level, which can never capture, to a full pulse 1.2 ns wider than its two ramps. A pulse too narrow for both of its ramps turns back where they meet, so the search also finds a boundary where the cell no longer needs the full swing. The table holds the wider of the two captured values, with no margin, at most the range over 512 above the boundary (2.5 ps at the fastest slew, 19 ps at the slowest).

| CLK slew (ns) | high, typical | low, typical | high, slow | low, slow |
|---|---|---|---|---|
| 0.0186 | 0.276 | 0.426 | 0.448 | 0.803 |
| 0.51636 | 1.090 | 0 (−0.242) | 1.428 | 0 (−0.067) |
| 1.263 | 1.978 | 0 (−1.093) | 2.595 | 0 (−1.045) |
| 2.5074 | 3.269 | 0 (−2.589) | 4.204 | 0 (−2.740) |

From a CLK slew of 0.516 ns on, the cell captures correctly after a low pulse that turns back before 50% of VDD (at 2.5 ns and the typical corner it needs CLK to fall only to 0.82 V), because it restores during the long ramps. The boundary, in brackets, then lies below zero, and the table holds 0, since STA cannot see a pulse that never crosses the threshold. The high phase at the slower slews is narrower than a full pulse as well (at 2.5 ns the rise may turn back at 0.87 V). Note that at the fastest slews the push-out decides both phases. After a high pulse of 190 ps (typical) the cell still captures a 1, but Q crosses 50% of VDD 821 ps after the edge, against 327 ps after a full pulse.

signoff drew its pulse-width points at the 18.6 ps slew in our run and passed them. tests/test_characterise_clock.py checks one high and one low point at that slew with plain transients, 5 ps either side of the table value.

## Other figures

| figure | definition |
|---|---|
| rise_capacitance, fall_capacitance | charge into A over the whole edge, divided by VDD, at an input slew of 0.3294 ns and the rated load |
| rise_power, fall_power | energy from VDD from the start of the input ramp to the end of the run, less VDD's leakage over that time, and for a rising output less C × VDD × (end level − start level) |
| leakage_power | DC power of all sources, the input's too, with A low and with A high |
| area | width times height of the cell's LEF |
| max_capacitance | bolift/characterise/max_capacitance.toml for reduced-swing outputs, the last load of the grid otherwise |
| CLK and D capacitance of bo_dff_nclk | charge into the pin over an edge at 0.3294 ns, divided by the pin's swing (0.70 V for CLK at 1.2 V), the mean of both stored values |
| Q internal_power of bo_dff_nclk | as rise_power and fall_power above, over the capturing CLK edge |
| CLK and D internal_power of bo_dff_nclk | energy from VDD less leakage over a CLK rise or fall that leaves Q as it is, and over a D rise or fall with CLK low, for each stored value (the `when` of each group) |
| leakage_power of bo_dff_nclk | DC power of all sources in each of the eight states of CLK, D and Q, with CLK low at 0.50 V; each state is set by a transient, and its node voltages become the .nodeset of the operating point |

The energy comes from the same runs as the delays, so it too is taken after the pre-edge time.

## Reading the tables

The RVS cell's rise delay turns negative at slow input slews and light loads (down to −0.19 ns at 2.5 ns and 2 fF, typical corner). Y starts its rise from the low level, about 0.2 V under the 50% point, and it gets there while a slow input is still above 50%. The fall_power of both cells is negative at fast input slews, because a rising A pushes charge back into VDD through the gate of MP and the wiring between A and VDD. The rise_power carries the same charge the other way, so the sum of the two is the energy of a cycle.

Setup and hold of bo_dff_nclk are long next to its clock-to-Q delay (542 ps against 327 ps at the fastest slews, typical corner), because its restore devices are weak. At slow clock slews setup turns negative and hold grows (−0.73 ns and 1.91 ns at a CLK slew of 2.5 ns and the fastest D slew, typical corner), because CLK passes 0.6 V a seventh of the way along its ramp, long before the cell samples. The state with CLK high and D opposite to Q draws 17.4 uA (typical, 20.85 uW at 1.2 V) for as long as it lasts, because the restore device of the node that fell at the last edge fights the clocked hold. The leakage tables show it as that state's leakage_power.

## Run time

A whole characterisation of the three cells at both corners runs 278 ngspice processes: 96 for the delay arcs (12 of them in the extra round that settles the pre-edge times at the first slew), 128 setup and hold searches, 32 pulse-width searches, 14 for the flip-flop's pin energies and 8 for leakage. With two workers on a machine shared with other jobs, two runs took 9.1 and 10.2 minutes and 18 to 20 minutes of CPU, of which the pulse-width searches take about 76 s at each corner. The run before the pulse widths and the 50% clock threshold, which then needed a third settling round, took 10.5 minutes and 18.0 minutes of CPU on that machine. On an idle machine that earlier version took 64 s on 8 cores, 224 s pinned to 2 cores with `taskset -c 0,1`, and 7 to 8 minutes of CPU. The inverters alone take under a minute of CPU.
