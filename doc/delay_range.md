# Delay range

The unit delay δ sets fc = 1/(2δ). The table gives δ at the lowest vddd (code 0: range 0, every bank at 0.6 V) and at the top code (code 1023: every capacitor at 1.1 V). The figures come from the `sweep` bench of `signoff run signoff/sonedge_slice.toml` on this tree on 2026-12-22, on the schematic: six slices at one code, the measured pair driven through three lead-in slices and loaded by a sixth, so δ is the chain's steady state (one rising and one falling unit delay, vddd read just before the fire edge).

| Corner | vddd at code 0 (V) | δ at code 0 (ps) | vddd at code 1023 (V) | δ at code 1023 (ps) | fc range (GHz) |
|---|---|---|---|---|---|
| tt | 0.598 | 398.4 | 1.098 | 42.6 | 1.26 to 11.73 |
| ss_hot | 0.598 | 575.4 | 1.098 | 53.6 | 0.87 to 9.32 |
| ff_cold | 0.598 | 293.3 | 1.098 | 33.9 | 1.70 to 14.76 |
| ss_cold | no figure: the sweep's band pass stopped on a failed operating point before the delay-range codes ran | | | | |

The plan asks for δ ≤ 62 ps at ss_hot with vddd at 1.1 V, which holds with 8.4 ps (14 %) to spare, and for δ ≥ 80 ps at ff_cold at the lowest vddd, which holds 3.7 times over. The first cut read 70.2 ps at ss_hot from an edge that had not settled; the steady-state deck and the lighter router (each output now drives one 2 µm shifter gate) bring it under the target. The slow end is far below the band at every corner, so the window could start well above 0.6 V, which would also shrink the fine step.

Rise and fall delay are within 3 % at a vddd of 0.94 V at tt (61.9 and 62.9 ps, one-off window deck), after the unit's NMOS went from 0.5 to 0.8 µm. They drift apart as vddd falls: at the 7.0 GHz code of the `pulse` bench at tt (code 644) the chain alternates 67.5 and 76 ps, 12 % apart, so the budget of 3 % holds only near the top of the window.
