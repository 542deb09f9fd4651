# hg_dly2_1 schematic sizing

hg_dly2_1 is a chain of four inverters (A, n1, n2, n3, X). Stages 0 and 2 are minimum devices at L = 0.13 um and are the slow stages. Stage 0 drives the gate of stage 1, which is made large and long (0.74/1.07 um at L = 0.65 um) only to load n1. Stage 2 drives the output inverter, which is as wide as the generator allows (W_n + W_p = 1.81 um) at L = 0.13 um, so the output slew stays at the level of sg13g2_dlygate4sd3_1.

| device | net | W (um) | L (um) |
|---|---|---|---|
| XP0 | n1 | 0.30 | 0.13 |
| XN0 | n1 | 0.30 | 0.13 |
| XP1 | n2 | 1.07 | 0.65 |
| XN1 | n2 | 0.74 | 0.65 |
| XP2 | n3 | 0.30 | 0.13 |
| XN2 | n3 | 0.30 | 0.13 |
| XP3 | X | 1.07 | 0.13 |
| XN3 | X | 0.74 | 0.13 |

The sum of the four L values is 1.04 um, so the cell takes 9 sites like the kit cell. Every inverter has W_n + W_p of 1.81 um or less.

## Results

The bench is cells/hg_dly2_1/delay.sp. It drives A with a 161 ps full-swing ramp (96.6 ps from 20 % to 80 %) and loads X with 23.4 fF. Delays are taken between the 50 % points and slews between 20 % and 80 % of the supply. The cell delay is the mean of tplh and tphl. Both cells were run from their schematic netlists, with the diffusion areas that the kit's device subcircuits compute from W, and without wiring capacitance.

| cell | corner | tplh (ps) | tphl (ps) | delay (ps) | rise slew (ps) | fall slew (ps) |
|---|---|---|---|---|---|---|
| hg_dly2_1 | typ (tt, 1.20 V, 25 C) | 388.0 | 410.8 | 399.4 | 109.0 | 86.3 |
| sg13g2_dlygate4sd3_1 | typ | 442.3 | 455.4 | 448.9 | 111.2 | 97.8 |
| hg_dly2_1 | slow (ss, 1.08 V, 125 C) | 594.9 | 639.6 | 617.3 | 169.2 | 141.7 |
| sg13g2_dlygate4sd3_1 | slow | 677.6 | 706.4 | 692.0 | 175.5 | 158.4 |

The delay unit is 199.7 ps, half of the typical delay of hg_dly2_1. The output slews are 0.88 to 0.98 times those of the kit cell at both corners. The slow-to-typical delay ratio is 1.55 for hg_dly2_1 and 1.54 for the kit cell.

## Sweep

Each point was run once at typ. Unless listed otherwise, the weak stages are 0.30/0.30 um (W_n/W_p) and the strong stages 0.74/1.07 um. A point was kept only if its two edges were within 10 % of each other, because a delay cell with skewed edges distorts the pulse width. Among those, the point closest to 400 ps with the smallest sum of L was chosen (p22).

| point | L0, L1, L2, L3 (um) | other widths | sum L | tplh (ps) | tphl (ps) | delay (ps) |
|---|---|---|---|---|---|---|
| p01 | 0.13, 0.18, 0.13, 0.13 | | 0.57 | 232.7 | 269.1 | 250.9 |
| p02 | 0.13, 0.50, 0.29, 0.13 | stage 1 0.30/0.30 | 1.05 | 377.8 | 380.2 | 379.0 |
| p03 | 0.13, 0.13, 0.18, 0.13 | | 0.57 | 219.3 | 288.8 | 254.1 |
| p04 | 0.18, 0.13, 0.13, 0.13 | | 0.57 | 214.2 | 282.9 | 248.5 |
| p05 | 0.13, 0.40, 0.13, 0.13 | | 0.79 | 302.2 | 330.6 | 316.4 |
| p06 | 0.13, 0.66, 0.13, 0.13 | | 1.05 | 391.6 | 414.2 | 402.9 |
| p07 | 0.13, 0.50, 0.29, 0.13 | | 1.05 | 359.8 | 450.7 | 405.2 |
| p08 | 0.29, 0.50, 0.13, 0.13 | | 1.05 | 354.0 | 493.8 | 423.9 |
| p09 | 0.39, 0.40, 0.13, 0.13 | | 1.05 | 335.0 | 507.4 | 421.2 |
| p10 | 0.30, 0.40, 0.13, 0.13 | | 0.96 | 318.9 | 450.3 | 384.6 |
| p11 | 0.25, 0.35, 0.13, 0.13 | | 0.86 | 294.2 | 396.8 | 345.5 |
| p12 | 0.39, 0.40, 0.13, 0.13 | stage 1 0.74/0.60 | 1.05 | 337.3 | 420.4 | 378.8 |
| p13 | 0.39, 0.40, 0.13, 0.13 | stage 0 0.30/0.50, stage 2 0.30/0.45 | 1.05 | 347.0 | 396.3 | 371.7 |
| p14 | 0.20, 0.52, 0.13, 0.13 | | 0.98 | 346.7 | 436.4 | 391.5 |
| p15 | 0.13, 0.60, 0.13, 0.13 | | 0.99 | 370.2 | 394.2 | 382.2 |
| p16 | 0.16, 0.60, 0.13, 0.13 | | 1.02 | 371.0 | 432.7 | 401.8 |
| p17 | 0.16, 0.60, 0.13, 0.13 | stage 0 0.30/0.36 | 1.02 | 371.8 | 405.2 | 388.5 |
| p18 | 0.13, 0.62, 0.15, 0.13 | | 1.03 | 378.4 | 415.8 | 397.1 |
| p19 | 0.13, 0.50, 0.13, 0.20 | | 0.96 | 397.7 | 383.7 | 390.7 |
| p20 | 0.13, 0.55, 0.13, 0.16 | stage 3 0.69/1.12 | 0.97 | 377.8 | 391.5 | 384.6 |
| p21 | 0.13, 0.50, 0.13, 0.18 | stage 3 0.69/1.12 | 0.94 | 376.7 | 381.9 | 379.3 |
| p22 | 0.13, 0.65, 0.13, 0.13 | | 1.04 | 388.0 | 410.8 | 399.4 |
| p23 | 0.13, 0.63, 0.13, 0.13 | | 1.02 | 380.9 | 404.1 | 392.5 |

No point within 8 sites (sum L of 0.57 um or less) came above 255 ps, so the cell needs 9 sites. p16 reaches 401.8 ps at a sum L of 1.02 um, but its edges differ by 17 %. A longer output channel (p19 to p21) saves L but raises the rise slew, and p19 exceeds 1.5 times the kit cell's rise slew (168.3 against 166.8 ps).

Two further runs checked the device parasitics. Removing ad, as, pd and ps from the kit cell's netlist left its figures unchanged, and adding the kit's values (ad = W x 0.34 um, pd = 2 (W + 0.34 um)) to hg_dly2_1 left its figures unchanged too. The device subcircuits compute the same values from W when none are given.

## Commands

Every figure in this file came from ngspice-45 through the runner, which writes its folder under build/sim/CELL/CORNER.

```
python tools/schematic_delay.py hg_dly2_1 --corner typ
python tools/schematic_delay.py hg_dly2_1 --corner slow
python tools/schematic_delay.py sg13g2_dlygate4sd3_1 --corner typ
python tools/schematic_delay.py sg13g2_dlygate4sd3_1 --corner slow
python tools/schematic_delay.py hg_dly2_1 --netlist TRIAL.spice
/tmp/venvtest/bin/python -m pytest -q tests/test_schematic_delay.py
```

The sweep points were written as trial netlists outside the repository and run with the fifth command. Only the typical and slow corners and the one bench point (96.6 ps, 23.4 fF) were run. The cell has not been laid out or extracted.
