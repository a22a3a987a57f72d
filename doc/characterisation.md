# Characterisation

The Liberty files in lib/ are written by our own characteriser, bolift/characterise/, which runs ngspice on the netlists that `signoff extract` writes. We drive every edge the way signoff's arc decks drive it, so the tables describe the same circuit, the same input waveform and the same state before the edge that signoff re-simulates. The corners come from the specification's limits file, and each corner gets one Liberty file.

    signoff extract signoff/bolift.toml bo_clkinv_rvs_4
    signoff extract signoff/bolift.toml bo_clkinv_fvs_4
    python3 -m bolift.characterise build/lib

The run folders of the workers are build/characterise/workerN. Each worker runs one ngspice process at a time with one thread, and there is one worker for each CPU that the process may use (`--workers` overrides it).

## Thresholds

| setting | value |
|---|---|
| delay thresholds | 50% of VDD, input and output, rise and fall |
| slew thresholds | 60% and 90% of VDD |
| slew_derate_from_library | 0.5 |
| input waveform | a straight ramp from rail to rail |

A reduced-swing output never gets near VSS, so the slew thresholds sit in the upper part of the swing. The characteriser fails if the highest low level that an RVS output starts a rise from, at any load up to its max_capacitance, lies less than 0.1 V under the lower slew threshold. With the derate of 0.5 a table slew is twice the 60% to 90% time, which puts it on the same 60%-span scale as the kit's 20% to 80% slews. A table slew of 100 ps therefore means an input ramp of 167 ps from rail to rail.

## Grid

Every delay, slew and energy table is 7 by 7.

| index | values |
|---|---|
| input slew (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load (pF) | 0.002, 0.008, 0.02, 0.04, 0.065, 0.13, 0.26 |

The slews are the index of sg13g2_inv_4, on the same scale. The loads reach four times the rated load of the 4x cells (65 fF), which is a grid point.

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

## Other figures

| figure | definition |
|---|---|
| rise_capacitance, fall_capacitance | charge into A over the whole edge, divided by VDD, at an input slew of 0.3294 ns and the rated load |
| rise_power, fall_power | energy from VDD from the start of the input ramp to the end of the run, less VDD's leakage over that time, and for a rising output less C × VDD × (end level − start level) |
| leakage_power | DC power of all sources, the input's too, with A low and with A high |
| area | width times height of the cell's LEF |
| max_capacitance | bolift/characterise/max_capacitance.toml for reduced-swing outputs, the last load of the grid otherwise |

The energy comes from the same runs as the delays, so it too is taken after the pre-edge time.

## Reading the tables

The RVS cell's rise delay turns negative at slow input slews and light loads (down to −0.19 ns at 2.5 ns and 2 fF, typical corner). Y starts its rise from the low level, about 0.2 V under the 50% point, and it gets there while a slow input is still above 50%. The fall_power of both cells is negative at fast input slews, because a rising A pushes charge back into VDD through the gate of MP and the wiring between A and VDD. The rise_power carries the same charge the other way, so the sum of the two is the energy of a cycle.

## Run time

A whole characterisation of both cells at both corners (8 ngspice processes at the first slew in each of two rounds, then 48 more and 4 for leakage) takes about 15 s on 8 cores and 25 s pinned to 2 cores with `taskset -c 0,1`, and about 50 s of CPU in either case.
