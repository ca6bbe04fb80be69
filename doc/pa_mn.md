# PA and matching network

The PA forms each carrier half cycle inside its output stacks. A pull-down stack is two NMOS in series from the drain to VSS, one gated by the Y window of its phase and bit and one by the inverted X window of the next phase. Unit k (even) opens its Y windows at t_k and unit k+1 opens X of the next phase at t_(k+1), so the stack conducts for one unit delay. The same edge at t_(k+1) opens the pull-up stacks of unit k+1, two PMOS in series from VDD to the drain. No gate of the PA ever carries a pulse shorter than three unit delays.

Each phase has 15 weight-1 stacks: bit b of a unit's amplitude code opens 2^b of them. The X window of each phase closes all 15 stacks of the phase before it.

## Ports

| Port | Domain | Function |
| --- | --- | --- |
| xP | VDD | complement of the X window of phase P (low for three unit delays) |
| yP_B | VDD | complement of the Y window of phase P, bit B |
| park | VDD | high outside firing: a weak device holds the drain at rest |
| drain | | PA output, joined to se_rf |
| vpwr, vss | | supply (VDD and VSS of the macro) |

The RF level `se_rf` has the ports `drain rfout vss`, with RFOUT into 50 ohms.

## Drivers

Every path starts at a combiner's complement output and ends at the stack gates, so the combiners all see one driver input of 1.0/0.5 µm. The paths differ in their last load and in the edge they must deliver, so their stage counts differ:

| Cell | Path | Stages | Load |
| --- | --- | --- | --- |
| se_drive_y_alpha | Y of an even phase, rising at the NMOS Y gates | 5 | 8 NMOS Y gates (dummies pad bits 0 to 2) |
| se_drive_y_beta | Y of an odd phase, falling at the PMOS Y gates | 4 (a heavy second stage) | 8 PMOS Y gates |
| se_drive_x_beta | X of an even phase, rising at the PMOS closing gates | 3 | 15 PMOS closing gates |
| se_drive_x_alpha | X of an odd phase, falling at the NMOS closing gates | 4 | 15 NMOS closing gates |

At the hand-over after a pull-down, the β Y path (which opens the pull-up) must lag the β X path (which closes the pull-down) by a small gap, and after a pull-up the α Y path must lag the α X path in the same way. The `driver` bench drives each path from a 200 ps window into its real stacks with the drain held at half the supply. Its latencies at tt (input 50 % to gate 50 %, schematic, run on this tree on 2026-12-22) are 187.7 ps for α Y, 186.5 ps for β Y, 186.4 ps for α X and 178.4 ps for β X, so the gap after a pull-up is 1.3 ps and the gap after a pull-down 8.1 ps.

The β Y path had six balanced stages before and reached its gates 24 ps after the β X path, so every pull-up started late and the drain sat low (see the design failures). An earlier one-off path bench, with the six-stage β Y path, gave gaps after a pull-up of 9.7 ps at ss_hot and 0.6 ps at ff_cold, and showed that the α X path keeps only 144 ps of a 200 ps window at ss_hot, because its three stages run at a fan-out near 4.6. The corners have not been rerun since.

## Stacks

| Cell | Devices | Reason |
| --- | --- | --- |
| se_pa_n | Y 5.5 µm (ng 4) at the drain, X 5.5 µm (ng 4) at VSS | the largest that keeps the drain inside the network's shunt capacitance; equal halves give the least series resistance per gate area |
| se_pa_p | Y 10 µm (ng 6) at the drain, X 10 µm (ng 6) at VDD | 1.8 times the NMOS, which keeps the drain's mean near mid-supply while firing |
| se_pa_park | 0.15/1 µm NMOS from the drain to VSS | weak on purpose, so the drain settles slowly after a pulse |

The Y device sits at the drain and the X device at the rail, so the node between them already sits at the rail when a window opens.

## Matching network

The drain sees an elliptic low-pass section (shunt C1, series L1 with C2 across it), the series Norton capacitor C3, which also blocks DC, then a shunt L2, a series C4 and the shunt C5 at the pad. The published 65 nm values of this topology put the L1-C2 notch at 7.4 GHz, so they do not carry over to a 7 GHz carrier. We optimized the seven values for a 30 ohm source and a 50 ohm load, with Q = 10 coils, for the largest in-band gain with at most 2 dB ripple from 6 to 8 GHz, 30 dB at 14 GHz and at least 15 dB at 3.5 GHz.

| Element | Value | Realized as | Reason |
| --- | --- | --- | --- |
| C1 | 467 fF | PA drain about 375 fF, MIM 7.9 x 7.9 µm | low-pass shunt, absorbs the PA drain |
| L1 | 1.194 nH, 5.25 ohm | se_coils | low-pass series element |
| C2 | 107 fF | MIM 8.4 x 8.4 µm | notch with L1 at 14 GHz |
| C3 | 244 fF | MIM 12.7 x 12.7 µm | DC block, high-pass slope below the band |
| L2 | 0.862 nH, 3.79 ohm | se_coils | shunt high-pass element |
| C4 | 875 fF | MIM 24.15 x 24.15 µm | series step from 50 ohms |
| C5 | 301 fF | pad estimate 80 fF, MIM 12.1 x 12.1 µm | output shunt |

The drain has no DC path except the PA itself, so its mean while firing is set by the balance of the pull-up and pull-down stacks. With PMOS stacks of 13.5 µm the pull-ups won and the drain climbed to about 1.0 V during the burst (see the design failures).
