# Delay range of the first cut

The unit delay δ sets fc = 1/(2δ). The table gives δ at the lowest vddd (code 0: range 0, every bank at 0.6 V) and at the top code (code 1023: every capacitor at 1.1 V), from the `sweep` bench of the CI run of 2026-12-22 (schematic, three slices loaded by their neighbours, vddd read just before the fire edge).

| Corner | vddd at code 0 (V) | δ at code 0 (ps) | vddd at code 1023 (V) | δ at code 1023 (ps) | fc range (GHz) |
|---|---|---|---|---|---|
| tt | 0.598 | 379.5 | 1.098 | 54.0 | 1.32 to 9.26 |
| ss_hot | 0.598 | 554.6 | 1.098 | 70.2 | 0.90 to 7.13 |
| ff_cold | 0.598 | 275.5 | 1.098 | 41.4 | 1.81 to 12.09 |
| ss_cold | 0.598 | above 750 (the edge had not reached the third unit 1.5 ns after firing) | 1.098 | 69.1 | 0.72 to 7.23 |

The plan asked for δ ≤ 62 ps at ss_hot with vddd at 1.1 V and δ ≥ 80 ps at ff_cold at the lowest vddd. The first holds neither at ss_hot (70.2 ps, 8.2 ps or 13 % too slow) nor at ss_cold (69.1 ps), so these corners top out at 7.13 and 7.23 GHz and miss max_gap. The second holds with a wide margin (275.5 ps, 3.4 times the target), so the low end of the window is far below the band at every corner. The plan's budget is therefore wrong at the fast end by about 13 % and very conservative at the slow end. The unit can be made faster against its load (a larger unit inverter, or less load from the gate's input inverter), and the window could start well above 0.6 V, which would also shrink the fine step.
