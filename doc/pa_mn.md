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
| se_drive_y_alpha | Y of an even phase, rising at the NMOS Y gates | 7 at fan-out 1.6 | 8 NMOS Y gates (dummies pad bits 0 to 2) |
| se_drive_y_beta | Y of an odd phase, falling at the PMOS Y gates | 6, second stage at half size | 8 PMOS Y gates |
| se_drive_x_beta | X of an even phase, rising at the PMOS closing gates | 5, second stage at half size | 15 PMOS closing gates |
| se_drive_x_alpha | X of an odd phase, falling at the NMOS closing gates | 6 at fan-out 1.95 | 15 NMOS closing gates |

At the hand-over after a pull-down, the β Y path (which opens the pull-up) must lag the β X path (which closes the pull-down) by a small gap, and after a pull-up the α Y path must lag the α X path in the same way. The PMOS closing path has the heaviest load, and it needs five stages for edges near 30 ps at tt (three stages gave 44 to 56 ps). The other paths are held to its latency by extra stages at a low fan-out, with at most a half-size second stage, because a more starved stage shrinks the window at ss_hot (see below). Every final stage drives its gates at a fan-out of about 2, because the stack conducts only while both of its gates are well past threshold, and with 50 to 70 ps edges that left a weight-1 stack fully on for almost none of its half cycle at ss_hot.

The `driver` bench drives each path from a 200 ps window into its real stacks with the drain held at half the supply. Its figures (input 50 % to gate 50 %, 20 to 80 % edges at the gates, schematic, one `signoff sim signoff/sonedge.toml driver --corner C` run per corner on this tree on 2026-12-23) are:

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| α Y latency (ps) | 216.0 | 299.3 | 145.0 |
| β Y latency (ps) | 216.5 | 301.0 | 146.0 |
| α X latency (ps) | 211.8 | 292.3 | 143.4 |
| β X latency (ps) | 211.7 | 291.6 | 143.1 |
| gap after a pull-up (ps) | 4.2 | 7.0 | 1.6 |
| gap after a pull-down (ps) | 4.8 | 9.5 | 2.9 |
| narrowest window of 200 ps (ps) | 194.3 | 187.5 | 195.1 |
| slowest gate edge (ps) | 32.0 | 41.5 | 22.7 |

Inside the burst the Y gates are slowed further by the drain swinging against their overlap capacitance, which the bench's fixed drain leaves out. In the `pa` bench at ss_hot the gaps come to about 8 to 10 ps, and a stack conducts for 61 to 65 ps of each 71 ps half cycle between the 50 % points of its gates.

The earlier four-stage β Y path with a small second stage, and a trial that held every path back with a second stage at 0.4 of the taper, met the gaps at tt but cut the β Y window to 124 ps at ss_hot, because the starved stage's rising and falling edges drift apart with the corner.

## Stacks

| Cell | Devices | Reason |
| --- | --- | --- |
| se_pa_n | Y 5.5 µm (ng 4) at the drain, X 5.5 µm (ng 4) at VSS | the largest that keeps the drain inside the network's shunt capacitance; equal halves give the least series resistance per gate area |
| se_pa_p | Y 10 µm (ng 6) at the drain, X 10 µm (ng 6) at VDD | 1.8 times the NMOS, which keeps the drain's mean near mid-supply while firing |
| se_pa_park | 0.15/1 µm NMOS from the drain to VSS | weak on purpose, so the drain settles slowly after a pulse |

The Y device sits at the drain and the X device at the rail, so the node between them already sits at the rail when a window opens.

## Pulse energy

The `pa` bench feeds the drivers with the windows of the Gaussian table at exactly 7.0 GHz and prints the energy into 50 Ω and the energy drawn from VDD by the drivers, stacks and park (schematic, one `signoff sim signoff/sonedge.toml pa --corner C` run per corner on this tree on 2026-12-23):

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| energy into 50 Ω (pJ) | 0.781 | 0.335 | 1.719 |
| energy drawn from VDD (pJ) | 48.2 | 39.6 | 66.0 |
| RFOUT peak (V) | 0.292 | 0.202 | 0.422 |

This is short of the specification's 1.0 pJ at ss_hot. At ss_hot the PA behaves as a current source of only a few milliamps at the carrier, and with the earlier drivers an ideal tuned load of 25 to 200 Ω in place of the network gave no more than the network did, so the network is not the first limit. More current needs wider stacks, whose drain capacitance is already most of C1, so the network must be redesigned for a lower drain impedance at the same time.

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

## Attempts at the pulse energy

The specification's 1.0 pJ is missed at ss_hot in three recorded attempts. Each figure is from the `pa` bench on the schematic, whose windows are ideal and exactly 7.0 GHz, so it bounds what the whole transmitter can deliver.

| Attempt | tt (pJ) | ss_hot (pJ) | ff_cold (pJ) | Drawn at tt (pJ) | What limited it |
|---|---|---|---|---|---|
| 1. Stacks sized against C1, PMOS stacks 10 µm, drivers of three to five stages (2026-12-22) | 0.569 | 0.150 | 1.508 | 36.4 | gate edges of 50 to 70 ps at ss_hot against a 71 ps half cycle, so a series stack was fully on for almost none of it |
| 2. Drivers of five to seven stages at fan-out 1.6 to 2.5, equal latency on every path (kept) | 0.781 | 0.335 | 1.719 | 48.2 | the stacks' current; doubling the stacks detuned the network and gave 0.131 pJ at ss_hot |
| 3. A park of two weak followers that starts every burst near mid-supply, and a network reoptimized over the MIM corners (not kept) | 0.796 | 0.361 | 1.733 | 47.9 | the drive energy per picojoule delivered |

In attempt 3 the drain, which has no DC path while firing, started each burst where the two followers left it instead of at ground, where the old park left it and where it clipped (drain mean 0.30 V at ss_hot before, 0.55 V after). The new network met 30 dB at 14 GHz at every corner (31.6 dB at ss_hot and ff_cold) and kept 6 to 8 GHz within 1.3 dB, but rejected 3.5 GHz by only 11.8 to 14.5 dB. Per-bit Y drivers, scaled from the fourth stage on, came out 10 to 37 ps later than the eight-stack driver at ss_hot, which breaks the hand-over. A network without the high-pass gave 0.489 pJ at ss_hot but passed 3.5 GHz only 0.7 dB down, and 14 µm PMOS stacks gave 0.438 pJ at ss_hot for 53.6 pJ drawn but made the gap after a pull-up -3.3 ps at tt. Attempt 3 was not kept, because its followers conduct together whenever VDD exceeds the sum of their thresholds, and the `sleep` bench at tt then read 3.56 µW against the specification's 1 µW (`signoff sim signoff/sonedge.toml sleep --corner tt`, schematic).

At tt the drivers draw about 52 pJ per picojoule delivered, and at ss_hot about 110 pJ. With the network reoptimized for each stack size, the delivered power grows only about as the stack width, and so does the drive. Going from 0.36 to 1.0 pJ at ss_hot therefore needs about three times the stack width, which we estimate at about 88 pJ of drive without the dummy stacks and about 126 pJ as built, against about 55 pJ that the rest of the transmitter leaves within the specification's 100 pJ at tt. With this PA the row is out of reach. What could change that is a cheaper drive (tapers near fan-out 4, which the latency matching has so far ruled out, or per-bit Y drivers with matched latency) or fewer gates per half cycle, and either is a redesign of the PA paths.
