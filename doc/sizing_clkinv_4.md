# Sizing of the 4x clock inverters

bo_clkinv_rvs_4 is an inverter whose pull-down runs through a series foot (MN2) gated by the output, so Y stops falling near one NMOS threshold. bo_clkinv_fvs_4 is its full-swing twin, with the same MP and MN1 and MN1's source on VSS. The widths below were picked from plain-device simulations with the kit's models, before any layout existed.

| device | bo_clkinv_rvs_4 | bo_clkinv_fvs_4 | gate |
|---|---|---|---|
| MP | 4.48 um, 4 fingers | 4.48 um, 4 fingers | A |
| MN1 | 2.96 um, four legs of 0.74 um | 2.96 um, 4 fingers | A |
| MN2 | 2.96 um, four legs of 0.74 um | none | Y |

Every device has L = 0.13 um. The RVS pull-down is split into four legs, each an MN1 over its own MN2 with the foot between them as one uncrossed diffusion column. Joining the feet of several legs would need a Metal1 strap across the Y column, and the cell has no height to spare for it. The twin's devices are exactly those of sg13g2_inv_4.

## Bench

The bench drives every candidate from one ideal 200 MHz source with 50 ps ramps (0 to 100%), so each low phase of Y lasts 2.5 ns. Every cell has its own supply and a grounded load capacitor of 0, 20, 65 or 130 fF. The rated load of a 4x clock inverter is 65 fF, half of the 130 fF spine row of the 8x. Figures are taken in the third cycle, when the circuit repeats itself.

| figure | definition |
|---|---|
| rise, fall | A at 50% of VDD to Y at 50% of VDD |
| to 0.50 V | A rising through 50% of VDD to Y falling through 0.50 V, the top of the low-level band |
| low level | Y at the instant A starts to fall, 2.5 ns after the low phase began |
| energy | charge from the cell's supply over one period, times VDD (the input source's charge is not included) |

The corners are tt at 1.2 V and 25 C and ss at 1.08 V and 125 C. The runs are the decks benches/sizing/clkinv_tt.cir and benches/sizing/clkinv_ss.cir, which share benches/sizing/clkinv_sizing.inc, started from the repository root with PDK_ROOT set by

    python3 benches/sizing/run.py

The driver runs both decks at once (one ngspice thread each, about 25 s of CPU in all) and writes every figure to build/sizing/results.md. All numbers in this note come from that run. The candidates in the bench are:

| name in the bench | MP | MN1 total | MN2 total |
|---|---|---|---|
| inv4 | sg13g2_inv_4 from the kit's netlist | | |
| fvs | 4.48 um | 2.96 um | none |
| rvs | 4.48 um | 2.96 um | 2.96 um |
| n2s | 4.48 um | 2.96 um | 1.48 um |
| n2l | 4.48 um | 2.96 um | 5.92 um |
| n1l | 4.48 um | 5.92 um | 2.96 um |
| ps | 2.24 um | 2.96 um | 2.96 um |

The kit's inverter and fvs agree to every printed digit, because the kit's netlist gives the same junction areas that the model computes for plain devices.

## MP

A bolift _4 cell must match the rise delay of sg13g2_inv_4 at the same load. The twin is a _4 cell too and shares MP, and with the kit's PMOS it matches exactly. The RVS cell then rises well ahead of the kit's inverter at both rating loads, because Y starts from the low level and only needs about 0.2 V to reach the 50% point.

| load | corner | sg13g2_inv_4 (ps) | fvs (ps) | rvs (ps) | ps, MP halved (ps) |
|---|---|---|---|---|---|
| 20 fF | tt | 33.8 | 33.8 | 27.8 | 39.0 |
| 20 fF | ss | 46.4 | 46.4 | 34.5 | 50.1 |
| 65 fF | tt | 65.4 | 65.4 | 37.7 | 58.9 |
| 65 fF | ss | 95.7 | 95.7 | 46.2 | 73.8 |
| 0 fF | tt | 16.8 | 16.8 | 20.9 | 27.0 |
| 0 fF | ss | 22.8 | 22.8 | 26.4 | 33.7 |

Rise delay at 50% of VDD with a 50 ps input ramp.

A halved MP would still beat the kit at 65 fF, but it falls behind at 20 fF at both corners, and the twin would lose its rating. We therefore keep MP at 4.48 um. Note that with no load the RVS cell is slower than the kit's inverter (by 4 ps at tt), because MN2's gate and the foot drains load Y. Clock nets never run that light, but the datasheet should show that end of the table.

## MN2

MN2's gate is Y itself, so near the 50% point the foot has little overdrive and the fall is slow. A wider MN2 speeds the fall and pulls the low level down, and it adds its own gate to the load on Y. At the rated load the trade looks like this:

| MN2 total | corner | fall (ps) | to 0.50 V (ps) | low level (V) | energy / fvs |
|---|---|---|---|---|---|
| 1.48 um | tt | 414.6 | 1017.8 | 0.436 | 0.692 |
| 2.96 um | tt | 229.9 | 534.7 | 0.400 | 0.745 |
| 5.92 um | tt | 140.9 | 296.9 | 0.370 | 0.816 |
| 1.48 um | ss | 777.2 | 1121.1 | 0.435 | 0.647 |
| 2.96 um | ss | 424.2 | 599.4 | 0.393 | 0.706 |
| 5.92 um | ss | 251.4 | 342.3 | 0.358 | 0.780 |

Rows n2s, rvs and n2l at 65 fF. sg13g2_inv_4 falls in 55.9 ps (tt) and 84.4 ps (ss).

At 20 fF the same rows give:

| MN2 total | corner | fall (ps) | to 0.50 V (ps) | low level (V) | energy / fvs |
|---|---|---|---|---|---|
| 1.48 um | tt | 157.7 | 391.1 | 0.389 | 0.833 |
| 2.96 um | tt | 93.5 | 209.4 | 0.360 | 0.922 |
| 5.92 um | tt | 64.4 | 121.7 | 0.336 | 1.072 |
| 1.48 um | ss | 287.9 | 414.2 | 0.379 | 0.787 |
| 2.96 um | ss | 164.5 | 227.3 | 0.346 | 0.874 |
| 5.92 um | ss | 106.7 | 138.5 | 0.318 | 1.016 |

sg13g2_inv_4 falls in 30.8 ps (tt) and 42.5 ps (ss).

We keep MN2 at 2.96 um. The narrow foot takes 1.1 ns of the 2.5 ns low phase at ss to bring Y under 0.50 V, and at 130 fF it ends the low phase at 0.486 V, only 14 mV under the band top. The wide foot halves the fall delay but gives away a quarter of the saving at the rated load and all of it at 20 fF. With 2.96 um the fall delay is 4.1 times the kit's at tt and 5.0 times at ss (65 fF), which stretches the high phase of a 200 MHz clock to 54% (tt) and 58% (ss) of the period. The rising edge is the active edge of bo_dff_nclk, so this costs duty cycle and hold margin, not clock-to-output delay. At 130 fF and ss the chosen foot ends the low phase at 0.433 V.

## MN1

MN1 stays at the kit inverter's NMOS width, so the twin differs from the RVS cell only by the foot. Doubling MN1 (row n1l) barely helps, because the foot limits the fall. At 65 fF and ss it shortens the fall from 424.2 ps to 406.4 ps, slows the rise from 46.2 ps to 49.8 ps, and raises the energy ratio from 0.706 to 0.737.

## Energy and the foot's own load

MN2's gate sits on Y and swings with it, so it is a load that only the RVS cell carries. The RVS cell draws more than its twin with no external load and saves energy only once the rest of Y's load outweighs that.

| load | fvs, tt (fJ) | rvs, tt (fJ) | ratio | fvs, ss (fJ) | rvs, ss (fJ) | ratio |
|---|---|---|---|---|---|---|
| 0 fF | 7.9 | 14.5 | 1.847 | 6.4 | 11.3 | 1.752 |
| 20 fF | 38.7 | 35.7 | 0.922 | 31.8 | 27.8 | 0.874 |
| 65 fF | 105.0 | 78.2 | 0.745 | 85.2 | 60.2 | 0.706 |
| 130 fF | 199.2 | 135.3 | 0.679 | 161.4 | 102.6 | 0.636 |

Energy per cycle from VDD, rows fvs and rvs.

The following figures are arithmetic on the table above and on the rows n2s and n2l at 0 fF. With no load, each extra micrometre of MN2 costs 1.90 fJ (tt) and 1.45 fJ (ss). Divided by VDD times the swing at 0 fF, that is about 1.8 fF per micrometre, so the drawn foot puts about 5 fF on Y (gate and its share of the foot nodes). A straight line through the 20 fF and 65 fF energies crosses the twin's line at 14.3 fF (tt) and 11.5 fF (ss) for the drawn cell, 8.8 fF and 6.9 fF for the narrow foot, and 25.7 fF and 21.2 fF for the wide one. The saving therefore needs an external load of roughly twice the foot's own, and the cell is rated and compared at 65 fF, where it saves 25% (tt) and 29% (ss).

As a hand calculation, the energy at 65 fF should be about C·VDD·(VDD − low level) plus the zero-load figure. That gives 101.5 fJ for fvs against 105.0 fJ simulated, and 76.9 fJ for rvs against 78.2 fJ (tt). The slope between 20 and 65 fF is 1.474 fJ/fF for fvs against VDD² = 1.44, and 0.946 fJ/fF for rvs against VDD·(VDD − low level) = 0.96 to 1.01 (tt).

## What was not run

These are plain devices without wiring or layout parasitics, at one input slew, at two corners and with no mismatch. The cells' own figures come from the extracted netlists and the characterisation benches. The resting level after 1 us and the level against clock frequency were not run here. The swing bench measures both on the extracted cell, and doc/cells/bo_clkinv_rvs_4.md gives them.
