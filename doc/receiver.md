# bo_dff_nclk, the reduced-swing receiver

bo_dff_nclk is a positive-edge D flip-flop whose clock pin reaches NMOS gates only, so it can sit on a clock net driven by bo_clkinv_rvs_4 or bo_clkbuf_rvs_8, whose low level rests between about 0.35 and 0.50 V. It belongs to the single-clock family of Yuan and Svensson ("New Single-Clock CMOS Latches and Flipflops with Improved Speed and Power Savings"), but it has no clocked PMOS and no inverter on CLK. A PMOS gate on the reduced-swing clock would be partly on through the whole low phase.

The schematic is cells/bo_dff_nclk/bo_dff_nclk.sch (28 devices, all sg13_lv, ng = 1). For comparison, sg13g2_dfrbp_1 has 34 devices.

## Ports

| port | direction | description |
|---|---|---|
| D | input | data, full swing |
| CLK | input | clock, low level 0.35 to 0.50 V, high level VDD |
| Q | output | static full-swing output |
| VDD | supply | 1.2 V |
| VSS | supply | ground |

## Operation

The cell has two active-low nodes, SB (set) and RB (reset). Each one can be pulled down at the rising edge through its own stack of two clocked NMOS devices and two data-side NMOS devices. The path of SB is MCSBF0 and MCSBF1 (gates on CLK), then MESB1 (gate D) and MESB2 (gate RB). The path of RB is its mirror image with DB and SB. Because D and DB are complementary, exactly one path is complete when CLK rises.

While CLK is low, the data side prepares the two nodes. With D = 0 the restore PMOS MRSB pulls SB high, and with D = 1 MRRB (gate DB) pulls RB high. At the rising edge with D = 1, SB falls, SBN rises and MSET pulls QN low, so Q goes high. With D = 0, RB falls and MRST pulls QN high, so Q goes low. QN is kept by a small latch (IQK and IQF), and Q is a static inverter of QN.

The node that fell stays low for the rest of the high phase. Its sense inverter output (SBN or RBN) turns on the hold device MHSB or MHRB, which ends on the same clocked stack, so the node is held with the full strength of the clock. A low SB also cuts the path of RB through MERB2, and a low RB cuts the path of SB through MESB2. If D changes during the high phase, the restore PMOS of the fallen node turns on but loses to the clocked hold, so Q does not move. After CLK falls the clocked stack conducts only a little, the restore PMOS wins, and the node recovers if the new data asks for it.

We found no way in this family to restore a node on the falling edge without a contest, because a clocked NMOS that turns off cannot pull anything up. The weak restore PMOS against the strong clocked hold is the contest we chose. It only happens while D differs from Q during the high phase.

## Devices

| group | devices | gate | W/L (um) |
|---|---|---|---|
| data inverter | MPDI, MNDI | D | 0.3/0.13 P, 0.2/0.13 N |
| clocked stacks | MCSBF0, MCSBF1 (SB), MCRBF0, MCRBF1 (RB) | CLK | 0.3/0.13 N |
| evaluate | MESB1 (D), MESB2 (RB), MERB1 (DB), MERB2 (SB) | data side | 0.5/0.13 N |
| hold | MHSB (SBN), MHRB (RBN) | own sense output | 0.15/0.13 N |
| restore | MRSB (D), MRRB (DB) | data | 0.15/0.3 P |
| keepers | MKSB (SBN), MKRB (RBN) | own sense output | 0.15/0.5 P |
| sense inverters | MPISB, MNISB (SB), MPIRB, MNIRB (RB) | SB, RB | 0.4/0.13 P, 0.15/0.13 N |
| set and reset | MSET (SBN), MRST (RB) | | 0.5/0.13 N, 0.5/0.13 P |
| QN latch | MPIQK, MNIQK (QN), MPIQF, MNIQF (QK) | | 0.15/0.13, and 0.15/0.5 for the feedback |
| output | MPOUT, MNOUT | QN | 0.6/0.13 P, 0.4/0.13 N |

The clocked devices are the four NMOS of the two stacks. The schematic test (tests/test_schematic.py) fails if CLK reaches any other terminal.

### Width of the clocked stacks

The kit's model gives narrow devices a higher leakage per micron, so a 0.15 um stack leaks about as much as a 0.3 um one while carrying less current when CLK is high. We kept 0.3 um. The table is from the study run (below), two devices in series with the drain at VDD.

| W (um) | tt, gates 0.40 V | tt, gates 0.50 V | tt, on (uA) | ss, gates 0.40 V | ss, gates 0.50 V | ss, on (uA) |
|---|---|---|---|---|---|---|
| 0.15 | 60.0 nA | 551 nA | 48.1 | 54.3 nA | 381 nA | 25.2 |
| 0.20 | 47.0 nA | 432 nA | 46.9 | 49.2 nA | 340 nA | 24.1 |
| 0.30 | 58.4 nA | 541 nA | 61.0 | 70.4 nA | 480 nA | 31.9 |

A single 0.3 um device leaks 257 nA at tt and 277 nA at ss with its gate at 0.40 V, which is why every clocked path has two in series. Even four 0.15 um devices in series leak 234 nA at tt with the gates at 0.50 V, so no thin-oxide stack meets the idle_current limit at the top of the band.

## Held nodes

| node | held high by | held low by | threat while CLK is low |
|---|---|---|---|
| SB, RB | keeper MKSB, MKRB, and the restore PMOS when the data asks | the clocked stack through MHSB, MHRB (there is no unclocked pull-down) | the node's own clocked stack, 58 nA at 0.40 V and 541 nA at 0.50 V (tt, drain at VDD) |
| QN | IQF pull-up with IQK | IQF pull-down | no clocked device touches QN |
| DB, SBN, RBN, QK, Q | static gates | static gates | none |

In the study run a receiver stored 0 or 1, saw D turned over, and then had CLK parked for 2 us at 0.50 V or at VDD. Q held in all eight cases (both values, both levels, tt and ss).

## Low-phase current

With D equal to Q the discharge path is cut by data and the cell draws a few nA. With D opposite to Q the node that did not fall is high and the rest of its path is on, so one clocked stack carries the whole supply. No state completes both paths. The table is from the noise bench (benches/noise.sp) on the schematic netlists, run by `signoff sim` with `--schematic`. The receiver sits at the far end of half a spine row behind a real bo_clkinv_rvs_4, and the current is its mean supply current over the last 10% of a 2.5 ns low phase.

| corner | clock low level | D0 Q0 | D1 Q0 | D1 Q1 | D0 Q1 |
|---|---|---|---|---|---|
| tt, 65 fF (rated) | 0.402 V | 2.2 nA | 91.2 nA | 3.1 nA | 92.3 nA |
| ss, 65 fF (rated) | 0.395 V | 3.3 nA | 105.6 nA | 4.0 nA | 107.0 nA |
| tt, 200 fF (max_capacitance) | 0.464 V | 4.9 nA | 309 nA | 5.3 nA | 314 nA |
| ss, 200 fF (max_capacitance) | 0.471 V | 6.8 nA | 356 nA | 7.1 nA | 364 nA |

The idle_current row judges the rated load, where the worst state is 92.3 nA at tt and 107.0 nA at ss against a limit of 120 nA. The heavier load is reported only.

Behind a real driver the bench reads about 1.5 times the DC current of one stack at 0.40 V (58.4 nA at tt and 70.4 nA at ss in the study run), because the higher clock early in the phase still shows at its end. With an ideal clock that sits at its low level from the start of the phase, the study run reads 74 to 76 nA after 2.5 ns and 61 nA after 20 ns at tt.

| corner | CLK low | low phase | D0 Q0 | D1 Q0 | D1 Q1 | D0 Q1 |
|---|---|---|---|---|---|---|
| tt | 0.40 V | 2.5 ns | -17.5 nA | 74.1 nA | -7.9 nA | 75.6 nA |
| tt | 0.40 V | 20 ns | 0.2 nA | 61.0 nA | 0.2 nA | 61.0 nA |
| tt | 0.50 V | 20 ns | 0.2 nA | 525 nA | 0.2 nA | 525 nA |
| ss | 0.40 V | 2.5 ns | -16.6 nA | 85.4 nA | -7.7 nA | 94.5 nA |
| ss | 0.40 V | 20 ns | 0.9 nA | 74.2 nA | 0.8 nA | 73.8 nA |
| ss | 0.50 V | 20 ns | 1.1 nA | 463 nA | 0.9 nA | 463 nA |

A negative value is charge flowing back into VDD while the nodes settle after the falling edge.

### Data glitches

If D changes and changes back during the same low phase, the restore PMOS of the node that fell pulls it up, and that node's path is then complete. The state with D equal to Q then leaks through one stack too. We drive one more receiver in the noise bench with the idle data plus a glitch from 0.5 to 1.0 ns into every low phase. Its current is reported as idle_glitch_*_na and is not judged, because the specification names the four states and not their history.

| corner | D0 Q0 | D1 Q0 | D1 Q1 | D0 Q1 |
|---|---|---|---|---|
| tt, schematic | 112.7 nA | 113.4 nA | 114.5 nA | 114.4 nA |
| ss, schematic | 125.7 nA | 129.3 nA | 130.0 nA | 129.4 nA |

At ss a glitch therefore takes the receiver over 120 nA in every state. With an ideal clock at 0.40 V the study run gives 104 to 105 nA at tt and 125 to 130 nA at ss for the same glitch.

## Timing

The figures are from the study run with an ideal clock (60 ps ramps) and Q into 5 fF. Clock to Q runs from CLK at VDD/2 to Q at VDD/2. Setup and hold are referred to CLK at VDD/2 and D at VDD/2, found in nine bisection steps (about 3 ps), with Q checked 1.5 ns after the edge.

| item | tt, CLK low 0.40 V | tt, 0.50 V | ss, 0.40 V | ss, 0.50 V |
|---|---|---|---|---|
| clock to Q rise, 2.5 ns low phase | 231 ps | 234 ps | 351 ps | 355 ps |
| clock to Q fall, 2.5 ns low phase | 257 ps | 257 ps | 398 ps | 399 ps |
| setup, D rising | 139 ps | 138 ps | 257 ps | 260 ps |
| setup, D falling | 93 ps | 92 ps | 172 ps | 175 ps |
| hold after capturing 1 | 114 ps | 115 ps | 171 ps | 171 ps |
| hold after capturing 0 | 94 ps | 95 ps | 146 ps | 146 ps |
| CLK pin capacitance | 1.54 to 1.82 fF | 1.57 to 1.91 fF | 1.46 to 1.65 fF | 1.50 to 1.76 fF |

The pin capacitance is the CLK charge over the rising ramp and 0.24 ns after it, over the swing, and it depends on the stored state. The noise bench counts each receiver's pin as 1.8 fF. The longest hold (171 ps at ss) is well under the shortest clock to Q (351 ps at ss), so two of these cells in a row are safe. The characterised Liberty tables, not these figures, are what timing analysis uses.

## Noise margin

The noise bench couples an aggressor step through 20% of the clock net's capacitance onto the far end of the row, 0.6 ns after the clock source falls (early) and 0.5 ns before it rises (late), with D opposite to Q for both values of Q. It raises the step in seven bisection steps inside one ngspice run and reads Q where the clock source starts to rise. The figure is the largest clock peak above the level just before the step at which Q held. The search stops at a kick of 0.75 VDD, so a case that holds there reports the peak of that kick and the true margin is larger. Below the top the figure is the passing end of the search, so every figure is a lower bound for its own step.

At 200 fF the early step comes before the far clock pin has fallen, because our Liberty gives bo_clkinv_rvs_4 a fall delay of about 0.63 ns (tt) and 1.19 ns (ss) into that load, not counting the wire. A bump there only delays the fall, so at max_capacitance the bench does not measure the margin soon after the fall, which is smaller.

| case | tt, 65 fF | ss, 65 fF | tt, 200 fF | ss, 200 fF |
|---|---|---|---|---|
| Q = 0, early | 0.666 V (top) | 0.646 V (top) | 0.421 V | 0.753 V (top) |
| Q = 1, early | 0.673 V (top) | 0.651 V (top) | 0.448 V | 0.651 V |
| Q = 0, late | 0.699 V (top) | 0.676 V (top) | 0.596 V | 0.536 V |
| Q = 1, late | 0.701 V (top) | 0.680 V (top) | 0.656 V | 0.604 V |

These are the schematic netlists under `signoff sim --schematic`. The smallest figure is 0.421 V at tt and 0.536 V at ss, against a limit of 0.1 V. A coupled bump turns the driver's MN2 hard on, so the driver pulls it down again quickly. This is why the margins are far larger than the gap between the low level and the NMOS threshold, and a synthetic pulse held on the clock would not show it.

## After extraction

The same bench on the extracted netlists of the current layouts (`signoff sim` without `--schematic`) gives a worst idle current of 106.2 nA at tt and 105.0 nA at ss, and every noise case holds at the top of the search, so the margin for the bench's steps is at least 0.628 V at tt and 0.602 V at ss, both from the early step at the rated load. The glitched receiver at ss is much worse than on the schematic. A 0.5 ns glitch only half restores the node that fell (RB sits near 0.53 V for the rest of the phase), so its sense inverter conducts, and the bench reports 1764 nA in D0 Q0 and 531 nA in D1 Q1. These figures follow the layout and must be run again whenever it changes.

## Running the studies

The study decks are benches/receiver/receiver_tt.cir and benches/receiver/receiver_ss.cir, which share benches/receiver/receiver.inc and take the cell from build/schematic/bo_dff_nclk.spice. From the repository root, with PDK_ROOT set,

    python3 benches/receiver/run.py

runs both corners at once (one ngspice thread each, about a minute and a half of CPU per corner) and writes every table to build/receiver/results.md. The noise bench runs with the rest of the specification in signoff, and on its own with `signoff sim CONFIG noise` (add `--schematic` for the schematic netlists).

## Open risks

| risk | status |
|---|---|
| idle current at other temperatures | at the typical process and 85 C the noise bench reads 133.9 nA in the worst state (`signoff sim signoff/bolift.toml noise --corner typ_1p20V_25C --at temp=85`), over the 120 nA limit, while the two specified corners pass (106.2 nA at tt and 25 C, 105.0 nA at ss and 125 C). The specification judges the two corners only |
| idle current at a 0.50 V low level | One stack leaks 525 nA at tt and 463 nA at ss with an ideal clock at 0.50 V (study run, 20 ns phase), about 4.4 times the 120 nA limit. Behind a real driver at max_capacitance (0.46 to 0.47 V) it is 309 to 364 nA. The row holds only at the rated load. A thick-oxide clocked variant, or a driver whose level ends the phase near 0.40 V, would help |
| data glitch during the low phase | 126 to 130 nA at ss on the schematic and up to 1764 nA at ss after extraction, where a short glitch leaves a node half restored (noise bench, reported only). A stronger restore PMOS would finish the restore but would lose the high-phase contest less clearly, and this is not studied yet |
| margin at the rated load | every case holds at the top of the search, so the noise bench gives a lower bound there |
| clock to Q | 231 to 257 ps at tt on the schematic into 5 fF, and 316 ps (rise) and 344 ps (fall) at the fastest clock slew into 1 fF in the typical Liberty of the extracted cell. The clocked stack is sized by leakage, and its on current (61 uA at tt) sets the fall of SB |
| contest in the high phase | when D turns opposite to Q during the high phase, the restore PMOS fights the clocked hold until CLK falls. The clock_high bench measures 17378 nA at tt and 8804 nA at ss on the extracted cell (the typical Liberty books it as 20.85 uW of leakage in those states, which is the same current at 1.2 V). The pipeline power bench, whose D changes right after every rising edge, measures 78.8 fJ for each data change at tt and 200 MHz and 235 fJ at 50 MHz, against 31 fJ for sg13g2_dfrbpq_1, so system_vs_kit misses at 50 MHz. The study below chooses a repair |
| pipeline use | see the study below: the first receiver's hold at ss is longer than a kit flip-flop's clock to Q, and its contest costs more than a kit flip-flop's data energy at 50 MHz. The repaired receiver is not in the library yet |
| noise bench load | the row carries eight real receivers and the rest of the load as wire, not all sixteen of half a spine row, to keep the bench near a minute of CPU per corner |
| variation | no Monte Carlo, and no corner other than tt and ss at 125 C |

## The receiver as a pipeline stage

In a synchronous design D comes from another flip-flop's Q right after the rising edge, so the receiver must take data from kit logic with no delay cells and must not fight its own hold for the rest of the high phase. The first receiver does neither well. Its slow Liberty asks for a hold of 0.36 ns at the fastest slews, longer than the 0.24 to 0.27 ns clock to Q of sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 there, and its restore PMOS draws 17.4 uA at tt whenever CLK is high and D differs from Q.

The contest cannot simply be removed. With CLK on NMOS gates only, a node that the clocked stack pulled down in the high phase can only be restored by a pull-up that is already on before CLK falls, because a clocked NMOS that turns off pulls nothing up. Some contest is therefore the price of a static receiver that captures pipeline data. It must be weak enough that the clocked row still beats the kit's clocking (system_vs_kit), and strong enough to restore the node within the low phase at the slow corner.

### Candidates

We compared three receivers on the schematic at both corners. The table is from `python3 benches/receiver/compare.py` (benches/receiver/candidates.py holds the device tables). Clock to Q, setup, hold, the shortest low phase and the energy per data change use an ideal clock from 0.50 V to VDD with 100 ps ramps, timed at 50% of VDD, Q into 5 fF, with eight bisection steps. The energy per data change is the supply energy of a receiver whose D turns 0.3 ns after every rising edge, less that of one with still D, over six cycles. The clock-high current, the idle currents and the noise margin are the project's own clock_high and noise benches run by `signoff sim --schematic` with each candidate as the receiver.

| candidate | what changes |
|---|---|
| stacked | the first receiver: four-high evaluate path (two clocked devices, D, and the other node), restore PMOS 0.15/0.3 um on the data |
| weak | the same with the restore PMOS lengthened to 0.15/1.5 um |
| armed | a three-high path whose third device is gated by a NOR of the inverted data and the other side's sense output, so the path locks as soon as the other sense inverter flips. The restore is a 0.15/0.13 um PMOS on the data under a 0.15/1.5 um PMOS whose gate sits on VSS, so the long device bounds the contest and its inverted channel hands its charge to the node when the data turns in the low phase |

| figure | stacked tt | stacked ss | weak tt | weak ss | armed tt | armed ss |
|---|---|---|---|---|---|---|
| energy per data change, 200 MHz (fJ) | 70.1 | 38.9 | 36.0 | 23.5 | 34.7 | 23.1 |
| energy per data change, 50 MHz (fJ) | 231.4 | 114.1 | 75.0 | 42.2 | 70.1 | 40.1 |
| current with CLK high for 1 us, D0Q0 / D1Q0 / D1Q1 / D0Q1 (nA) | 0 / 17378 / 0 / 17378 | 1 / 8804 / 1 / 8804 | 0 / 3797 / 0 / 3797 | 1 / 1836 / 1836 / 1 | 0 / 3383 / 0 / 3383 | 1 / 1619 / 1 / 1618 |
| shortest low phase, capturing 1 / 0 (ps) | 131 / 119 | 223 / 200 | 764 / 649 | 1525 / 1271 | 603 / 453 | 1191 / 880 |
| idle current at 65 fF, D0Q0 / D1Q0 / D1Q1 / D0Q1 (nA) | 2 / 91 / 3 / 92 | 3 / 106 / 4 / 107 | 2 / 100 / 3 / 107 | 4 / 527 / 4 / 190 | 3 / 46 / 3 / 96 | 5 / 94 / 5 / 75 |
| idle current at 200 fF, same states (nA) | 5 / 309 / 5 / 314 | 7 / 356 / 7 / 364 | 5 / 357 / 6 / 353 | 8 / 4366 / 8 / 4612 | 5 / 327 / 6 / 331 | 9 / 5848 / 9 / 650 |
| clock to Q, rise / fall (ps) | 247 / 280 | 370 / 423 | 247 / 280 | 371 / 424 | 237 / 228 | 370 / 341 |
| setup, capturing 1 / 0 (ps) | 138 / 83 | 247 / 159 | 794 / 597 | 1581 / 1220 | 433 / 258 | 903 / 575 |
| hold, capturing 1 / 0 (ps) | 136 / 122 | 192 / 171 | 101 / 80 | over range / 136 | 59 / 80 | 80 / 115 |
| noise margin, smallest (V) | 0.421 | 0.536 | 0.596 | 0.000 | 0.498 | 0.395 |

Lengthening the restore alone bounds the contest but breaks the weak candidate at ss. Its restore does not finish inside a 2.5 ns low phase behind a real driver, so the noise bench reads a wrong state with no disturbance at all (margin 0) and the hold search fails over its whole range. The armed candidate keeps the contest at the same bound, restores about 0.3 ns sooner at ss, and has the shortest hold and clock to Q of the three. We chose it.

The schematic figures are not the cell's figures. The first receiver's layout puts about 4 fF of wire on each of SB and RB. In a run of the study harness (not committed) with 2.5 fF of wire on each, the first receiver's hold and clock to Q at ss grew by about half, so the armed receiver's layout must keep those nodes short. The same harness with 0.7 to 1.5 fF on the armed receiver's inner nodes moved its hold at ss (capturing 0) from 115 to 143 ps, still under the kit flip-flops' clock to Q.

### Choice and its cost

| item | armed receiver on the schematic | bound |
|---|---|---|
| clock-high current | 3383 nA (tt), 1619 nA (ss) | 3900 nA, from system_vs_kit at 50 MHz and activity 0.50 |
| energy per data change at 50 MHz | 70.1 fJ (tt) | about 81 fJ keeps system_vs_kit at or under 1.0 at tt with today's row energies |
| hold against the kit's clock to Q | up to 80 ps (tt) and 115 ps (ss), against 156 to 172 ps (tt) and 241 to 270 ps (ss) for sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 at the fastest slews in the kit's Liberty | shorter |
| own clock to Q over own hold | at least 148 ps (tt) and 226 ps (ss) | 100 ps |
| setup | up to 0.43 ns (tt) and 0.90 ns (ss), 18% of a 200 MHz cycle at ss | |
| shortest low phase | up to 0.60 ns (tt) and 1.19 ns (ss) | the 2.5 ns low phase of a 200 MHz clock |

The restore stays slow at ss, so the receiver behind a driver loaded to its max_capacitance of 200 fF leaves the low phase with the restore unfinished at ss (the 5848 nA idle figure above), and its min_pulse_width low will be about 1.2 ns there. The cell has 36 devices against 28 in the first receiver, so it will be larger than the first receiver and than sg13g2_dfrbpq_1.

The armed receiver is not in the library yet. A first drawing of it (36 devices in one row of 38 sites, 18.24 um wide, clean in the kit's DRC and LVS, with MESB, MERB, MSET and MRST narrowed to 0.3 um so that the channel could be wired, and D carried on Metal3) was extracted and tried with the harness of the study at both corners. Its long channel wires put 5.9 fF on SBN, 5.2 fF on RBN, 3.0 fF on RB and 2.4 fF on SB, and the restore then no longer finishes in time at ss. With CLK low at the band top (0.50 V) the extracted cell needs a setup of 1.9 ns to capture a 1 at ss and more than 2.3 ns to capture a 0, against 0.9 ns and 0.6 ns on the schematic, so the characteriser's capture after a 2.5 ns low step fails at ss and the cell cannot replace the first receiver. The restore current at ss (about 1.6 uA) also competes with the clocked stack's leakage at the band top (about 0.5 uA). In a run of the study harness on the extracted netlist (not committed), doubling both sense inverters did not help, while shortening the long restore devices from 1.5 to 1.2 um brought the setup at ss to 1.6 ns (capturing 1) and 2.0 ns (capturing 0) at the price of a larger contest. The next drawing must keep SB, RB, SBN and RBN short before anything else, and the contest bound and the restore at ss then have to be traded again. Until then the library ships the first receiver, and system_vs_kit and clock_high_current stand open in signoff/pending with its figures.

### Second drawing

A second drawing keeps the restored nodes short. Each sense inverter sits beside its node, with the keeper between them on a shared VDD column, the NOR gates sit beside the half whose sense output feeds them, and CLK is wired as a net with one pad for each clocked pair, so the two halves no longer have to meet at one GatPoly bar. The channel planner keeps SB and RB off the tracks and lanes next to SBN, RBN, D and DB. Sizes were traded again on the schematic with the study harness before it was drawn: clocked devices of 0.2 um (the stack leaks less at the band top and adds less to SB and RB), MSET and MRST of 0.15 um (MRST's gate is on RB), restore switches of 0.3 um and long devices of 0.2/2.0 um at the same contest. In the drawing both keepers became 0.15/0.64 um to make room for MHSB under MKSB, and MNIQF 0.15/0.8 um so that the narrow MRST turns QN over in time at ss. The cell is 40 sites wide, and signoff's drc and lvs checks passed on it in the run that drew it.

| extracted wiring | first drawing | second drawing |
|---|---|---|
| SB, RB | 2.39, 3.00 fF | 1.41, 1.56 fF |
| SBN, RBN | 5.85, 5.19 fF | 4.16, 2.77 fF |

The study harness gives the extracted second drawing these figures (capturing 1 and 0, CLK low at 0.45 V at tt and at 0.50 V at ss):

| figure | tt | ss |
|---|---|---|
| setup | 634, 563 ps | 1244, 1132 ps |
| hold | 80, 143 ps | 136, 248 ps |
| shortest low phase after a high-phase data change | 695, 649 ps | 1387, 1318 ps |
| clock to Q | 417, 399 ps | 716, 692 ps |
| clock-high current | 3371 nA | |

Its hold at ss stays under the 0.33 ns clock to Q of the kit's flip-flops there, and its shortest low phase fits the 2.1 ns that bo_clkinv_rvs_4 leaves of a 200 MHz period at ss. Its clock to Q is twice the kit's.

The noise bench, run with `signoff sim` on the extracted second drawing, still fails at ss. Its idle_current reads 5070 nA (D1Q0) and 4705 nA (D0Q1) against 120 nA, and noise_margin reads 0 V at max_capacitance in both states with Q at 1, while at tt the bench passes (79 nA, 0.554 V) and the schematic passes at ss (64 and 82 nA, 0.53 V). Behind the real driver CLK stays above 0.5 V for about 0.8 ns of the low phase, so RB reaches VDD only at the end of the 2.5 ns low phase and the sense inverter and NOR gate still conduct in the bench's window. In probes of that bench with the wiring scaled, halving the wire capacitance of SB, RB, SBN and RBN gave 146 and 206 nA, removing it gave 58 and 84 nA, and long devices of 1.8 um gave 1786 and 2857 nA. The restore at ss is therefore too slow for the bench's idle window with any wiring that can be drawn, and the contest bound and the restore have to be traded again, or the restore made to act differently, before the armed receiver can enter the library.

Some trades of the sizing runs did not work. Putting the arm and hold devices above the clocked pair lengthens the shortest low phase at ss from 1.25 to 1.53 ns, because SB then carries their drains. Clocked devices of 0.18 or 0.25 um length no longer capture at ss with CLK from 0.50 V. Wider long devices at the same contest (0.3/3.0 or 0.4/4.0 um) shorten the setup a lot, because their channel charge moves onto SB or RB when D changes in the low phase, but they leave the shortest low phase unchanged, since after a high-phase data change that charge is already gone.

A first try at characterising the second drawing stopped twice. At ss its setup lies above the top of the characteriser's search range (1.23 ns at the fastest slews), so the range was widened to 2 ns on that try. The next run then aborted in ngspice ("timestep too small" on QN) in a min_pulse_width search for the CLK high phase at tt with a 2.5 ns clock slew, at a 3.99 ns pulse that takes CLK only to 0.93 V and leaves the latch near its midpoint. That run was not finished and no tolerance was changed. The second drawing stays on its own branch, the library ships the first receiver, and system_vs_kit and clock_high_current stand open in signoff/pending with its figures.
