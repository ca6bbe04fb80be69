# PA and matching network

The PA pulls the drain down once per carrier period and lets the network's coils carry it back up. Every stack is two NMOS in series from the drain to VSS: the Y device at the drain, gated by the driven Y window of its phase and bit, and the X device at VSS, gated by the driven X window of the next phase, inverted. Unit k (even) opens its Y windows at t_k and unit k+1 opens X_(p+1) at t_(k+1), so a stack conducts for one unit delay. For the next unit delay no stack conducts and the coils lift the drain, until the next even unit pulls it down again. The drain sits at VPA (0.6 V) between pulses, fed through L1 and L2 from the VPA pad.

Each even phase (0, 2, 4) has 15 stacks, and the bits of a carrier cycle's amplitude open 1, 2, 4 and 8 of them (bit 0 to bit 3). Cycle c is the pull-down after unit 2c, so the 16 cycles run from unit 0 to unit 30, and the last one is closed by X1 from unit 31. The carrier period is two unit delays whatever the drivers do. A latency difference between the X and Y paths only moves the duty cycle away from one half, and we keep it near zero (see the driver table), because a late X path adds energy only by stretching the duty cycle.

## Ports

| Port | Domain | Function |
| --- | --- | --- |
| x1, x3, x5 | VDD | complement X window of an odd phase (low for three unit delays) |
| yP_B | VDD | complement Y window of even phase P and bit B |
| drain | | PA output, joined to se_rf |
| vpwr, vss | | VDD and VSS of the macro |

The subcircuit line is `.subckt se_pa x1 x3 x5 y0_0 y0_1 y0_2 y0_3 y2_0 y2_1 y2_2 y2_3 y4_0 y4_1 y4_2 y4_3 drain vpwr vss`. The RF level is `.subckt se_rf drain rfout vpa vss`, where vpa is the VPA pad and the bias node of the drain. The bond wire and the VPA source belong to the benches and the top level, not to se_rf.

## Stacks

| Cell | Devices | Reason |
| --- | --- | --- |
| se_pa_n | Y 14/0.13 µm (ng 8) at the drain, X 20/0.13 µm (ng 10) at VSS | the X device sees the full gate drive, so its width buys more current at ss_hot than Y width, which also loads the drain |

The Y device sits at the drain, so the node between the devices is already at VSS when a window opens. The 45 stacks put about 360 fF on the drain when idle.

### Bit weights

The stacks are binary (1, 2, 4 and 8 for bits 0 to 3). The PA compresses: its strongest cycles are limited by VPA, so a code-8 cycle gives about 84 % of the drain current of a code-15 cycle at tt instead of 53 %, and the burst's envelope gets a flat top and a wide foot. Sub-binary weights (1, 1, 3 and 6) pulled the envelope back towards the table and gave 0.4 to 4 dB of margin below 6 GHz at tt and ff_cold, but with four fewer stacks a phase the `pa` bench delivered only 0.794 pJ at ss_hot, against the 1.0 pJ that every corner must carry. They also made codes 1 and 2 (and 5 and 6, 9 and 10, 13 and 14) open the same stacks. We keep the binary weights and list the spectrum below.

Every Y path drives four Y gates. Bit 3 has two paths of four stacks, bit 2 one path of four, bit 1 two stacks and two dummy stacks, and bit 0 one stack and three dummies (drain, source and X gate at VSS). Each X driver closes the 15 stacks of the phase before.

## Drivers

Every path starts at a combiner's complement output, and every combiner output drives exactly two driver inputs. Where a combiner feeds only one path, the second input is se_drive_dummy, which is the drivers' first stage with the gate of a Y driver's second stage as its load.

| Cell | Used for | Stages (PMOS/NMOS width, µm) | Load |
| --- | --- | --- | --- |
| se_drive_y | every Y path (two for bit 3, one for each other bit) | 2/1, 1.7/0.85, 6.67/3.33, 20/10, 46/23 | four Y gates |
| se_drive_x | X1, X3 and X5 | 2/1, 8/4, 28/14, 80/76 | the 11 X gates of the phase before |
| se_drive_dummy | the second input of each single-path combiner | 2/1 | a 1.7/0.85 gate |

The Y gate must rise when the window opens and the X gate must fall, so the Y path inverts and the X path does not. We keep the same first stage on both, so every combiner sees the same load, and give the Y path five stages against the X path's four. The second Y stage is a little smaller than the first, which puts the third stage at a fan-out of about 4 and holds the five-stage path to the latency of the four-stage one. The X driver's last NMOS sets the falling edge that ends every half cycle, so it is sized for about 30 ps at ss_hot. Its PMOS only re-arms the stacks three unit delays later and is kept below the usual ratio.

The `driver` bench drives each path from a real combiner (se_pts), whose inputs come from real se_leg and se_amp cells. Their d and s inputs come from two real step shifters, whose start steps rise to 0.906, 0.985 and 0.845 V (the unit supply of the 7.0 GHz code at tt, ss_hot and ss_cold, ff_cold) with 50 ps edges, 200 ps and 214 ps apart, as in the chain. Each path drives its real stacks with the drain held at VPA through 50 Ω and 400 fF. The latency runs from the combiner output's 50 % point to the gate's 50 % point. The bench measures the latencies, the windows and the 20 to 80 % gate edges of both windows. Figures of one `signoff sim signoff/sonedge.toml driver` run of the four corners on the final netlist (commit 89268c5's circuits with this bench, schematic, about 1.5 minutes of CPU a corner):

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| Y latency, 200 / 214 ps window (ps) | 190.0 / 190.0 | lost / 262.7 | 128.3 / 128.3 | 255.2 / 256.7 |
| X latency (ps) | 195.4 / 195.4 | lost / 268.4 | 132.2 / 132.2 | 264.8 / 259.8 |
| y_x_skew_ps | -5.4 / -5.4 | lost / -5.8 | -3.9 / -3.9 | -9.6 / -3.1 |
| bit 0 minus bit 3 Y latency (ps) | -0.1 | -0.1 (214) | 0.0 | -0.3 |
| combiner output window (ps) | 174.9 / 190.8 | 155.9 / 178.0 | 179.5 / 194.4 | 167.3 / 186.4 |
| window_y_pct | 103.3 / 103.5 | lost / 97.8 | 102.4 / 102.3 | 98.9 / 101.4 |
| window_x_pct | 101.5 / 102.5 | lost / 82.7 | 103.7 / 103.5 | 75.8 / 93.8 |
| Y gate rising and falling edge (ps) | 19.7, 18.0 | 25.2, 24.0 (214) | 14.1, 12.9 | 22.6, 22.0 |
| X gate falling edge, which ends a half cycle (ps) | 25.4 | 36.7 (214) | 18.2 | 37.9 / 31.5 |
| X gate rising edge, which re-arms the stacks (ps) | 46.5 | 60.2 (214) | 33.1 | 53.7 |

At ss_hot the 200 ps window (three unit delays at 7.5 GHz) comes out of the combiner 156 ps wide and does not reach the X gates; the Y path keeps 138 ps of it. The X driver's second stage (8/4 µm) loads the shared first stage almost five times as much as the Y driver's second stage (1.7/0.85 µm) does, and in a one-off run with a stronger third stage (40/10 µm) the second stage's output fell only to 0.26 V on the narrow window, so the window dies early in the X driver. In the whole transmitter at 7.0 GHz the windows are 3δ and reach both gates (`pulse` bench, gate windows). The X path lags the Y path by 3.1 to 9.6 ps, against 3 ps, and its falling edge is over 30 ps at the slow corners; both are listed. A retuned pair that matched the paths within 1.8 ps widened the X windows and lost the burst at ss_hot (design failure notes). The skew between the paths is larger here than in the one-off runs below, because the combiner's output edge at the driver input is now slower. The driver sizes were set in one-off runs of the same bench with the window path of commit 0fb3722:

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| Y latency (ps) | 192.0 | 266.7 | 129.4 | 260.4 |
| X latency (ps) | 193.8 | 265.3 | 130.8 | 259.2 |
| y_x_skew_ps | -1.77 | 1.36 | -1.36 | 1.21 |
| bit 0 minus bit 3 Y latency (ps) | -0.12 | -0.19 | -0.05 | -0.23 |
| window_y_pct, 200 ps leg window | 103.3 | 102.3 | 102.2 | 103.0 |
| window_x_pct, 200 ps leg window | 103.1 | 101.7 | 103.3 | 101.8 |
| combiner output window (ps) | 224.3 | 236.6 | 214.5 | 238.4 |
| Y gate rising edge, 20 to 80 % (ps) | 19.9 | 25.9 | 14.3 | 23.1 |
| Y gate falling edge (ps) | 17.8 | 23.6 | 12.8 | 21.6 |
| X gate falling edge (ps) | 22.7 | 30.1 | 16.2 | 27.5 |
| X gate rising edge (ps) | 38.7 | 50.3 | 27.7 | 45.5 |


## Matching network

The drain sees an elliptic low-pass section, shunt C1 and a series L1 with C2 across it. L2 is a shunt coil from the section's output (mid) to the VPA node, so the drain's DC path runs through L1 and L2. C3 (shunt at mid) and C4 (series to the pad) step the drain resistance to the 50 Ω load, C5 is the pad itself, and L3 is a shunt coil from the pad to VSS.

| Element | Value | Realized as | Reason |
| --- | --- | --- | --- |
| C1 | 626 fF | stacks 266 fF, drain wire 20 fF, MIM 15.00 x 15.00 µm (340 fF) | low-pass shunt, and with L1 the second half of the step down to the drain |
| L1 | 0.40 nH, 1.76 Ω | se_coils | low-pass series element |
| C2 | 345 fF | MIM 15.11 x 15.11 µm | notch with L1 at 13.5 GHz, for 2fc and the band above 10.6 GHz |
| L2 | 0.44 nH, 1.94 Ω | se_coils | high-pass shunt, and the DC feed of the drain |
| C3 | 1.70 pF | MIM 33.61 x 33.61 µm | shunt at mid |
| C4 | 1.05 pF | MIM 26.40 x 26.40 µm | series to the pad, blocks DC |
| C5 | 80 fF | pad (bondpad with its 80 fF estimate), no MIM | output shunt |
| L3 | 0.70 nH, 3.08 Ω | se_coils | high-pass shunt at the pad |

The coils are outside the core, like the pad. Their series resistance gives Q = 10 at 7 GHz. L1 and L2 are half the size of the first cut's, so the drain's DC path has 3.7 Ω instead of 7.9 Ω, and the coils' drop at the burst's peak fell from 91 to 42 mV at tt.

We chose the values on a linear model of the network (the idle PA's admittance from AC runs, the MIM model's area and perimeter terms at each corner, the VPA feed), with the drain current of a `pa` run taken as a source. The drain current is the drain voltage's spectrum times the drain admittance of the network it ran with, so the model gives the spectrum at RFOUT for another network as long as the PA behaves about the same. The search held the insertion loss from a design drain resistance of about 50 Ω under 2.4 dB at every corner, the ripple from 6 to 8 GHz under 2.5 dB and 2fc about 31 dB down, and maximized the smallest mask margin at tt and ff_cold. Every candidate was then run in the `pa` bench.

### Why a third coil

With two coils, the only element that shorts low frequencies at mid is L2, and its cold end is the VPA node. The burst draws 8 to 15 mA from VPA for about 2 ns. That current flows through L2's resistance and into VPA's decoupling against the 1 nH bond wire, so mid carries a pulse of 50 to 100 mV with most of its content below 1 GHz, and only the series capacitors stand between it and RFOUT. The first cut was 14.6 dB (tt) and 16.2 dB (ff_cold) over the limit at 0.46 GHz. In the linear model even a lossless L2 on an ideal VPA left 0.46 GHz 3.7 dB over, because jωL2 alone then sets the voltage at mid.

The best two-coil network we found (shunt C3 705 fF and series C4 438 fF at mid, L1 1.05 nH, L2 0.81 nH, no C1 MIM, binary stacks) lost 2.8 dB at 7 GHz from 65 Ω and was still over the limit: -7.9 dB (tt) and -9.5 dB (ff_cold) at 0.46 GHz and -5.6 and -8.4 dB at 3.77 GHz, with 1.251 and 1.531 pJ into 50 Ω (one-off `pa` runs, schematic, 2026-12-23). A smaller series capacitor lowers the 0.46 GHz lobe only by raising the resistance at mid, which narrows the band and adds loss faster than it helps. A shunt coil at the pad shorts what is left at low frequencies to VSS and adds a third high-pass order below the band, which the lobes at 2.4 and 3.77 GHz need too. It also gives the pad a DC path to VSS, which suits ESD. No DC flows in it.

### VPA feed

VPA reaches the bias node through a bond wire (1 nH, 0.5 Ω in every bench). se_bias holds a 19 pF MIM bypass straight at the node (five plates of 50 x 50 µm) and a 60 pF reservoir (16 plates) behind a 4.9 Ω rsil resistor (16 x 10 µm). The bypass is the RF return of L2, and the reservoir and its resistor damp the bypass against the bond wire. The feed is unchanged from the first cut, and the `pa` bench sees at most 0.45 mV of ring 3 to 10 ns after the burst.

The `mn_ac` bench drives the drain from a 50 Ω source at VPA's DC level, with the idle PA on the drain, the VPA feed in place and 50 Ω at RFOUT. Gains are transducer gains against the source's available power. Figures are from one `signoff sim signoff/sonedge.toml mn_ac` run of the four corners on commit 89268c5 on 2026-12-23 (schematic, 2 to 3 s of CPU each):

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| insertion_loss_7g_db | 2.23 | 2.30 | 2.22 | 2.30 |
| passband_ripple_db, 6.0 to 8.0 GHz | 0.62 | 0.43 | 0.85 | 0.44 |
| rejection_2fc_db, 14 GHz against 7 GHz | 36.0 | 31.2 | 36.7 | 31.3 |
| gain_6g0_db | -2.8 | -2.7 | -3.0 | -2.7 |
| gain_3g77_db | -9.4 | -8.2 | -10.6 | -8.1 |
| gain_3g5_db | -12.3 | -10.9 | -13.4 | -10.7 |
| gain_1g0_db | -41.0 | -39.0 | -43.4 | -41.1 |
| gain_10g6_db (also the highest from 10.6 to 19.1 GHz) | -11.8 | -15.4 | -8.5 | -15.3 |
| drain load at 7 GHz (Ω) | 37.7 - j3.5 | 38.1 - j6.8 | 35.8 - j0.7 | 38.2 - j6.7 |

## Pulse energy

The `pa` bench runs se_pa and se_rf with the windows of the GAUSSIAN16 burst at exactly 7.0 GHz. The windows come through inverter stand-ins for the combiner outputs on their own supply, VPA is fed through the bond wire, and RFOUT has 50 Ω. Energies count only the instants at which a source delivers, and what it absorbs is printed apart. The bias droop is the largest dip below the starting level from the first window to 3 ns after the burst, the ring is peak to peak from 3 to 10 ns after the burst, and the coils' drop is the mean of bias minus drain over cycles 6 to 9. The half-cycle widths are the times the drain spends below VPA in cycles 4 to 11. The deck writes RFOUT, the drain and VPA to waves.txt, and `benches/pa_spectrum.py` then prints the smallest margin of the 4 MHz train to the EC generic limit at or below 6.0 GHz (margin_low_db) and above 8.5 GHz (margin_high_db), with the frequency of each, over the whole 13.5 ns record. It fails if the waves are missing or cannot be read. Figures are from one `signoff sim signoff/sonedge.toml pa` run of the four corners on commit 89268c5 on 2026-12-23 (schematic, 30 to 41 s of CPU each, plus about 2 s for the spectrum):

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| energy_pj into 50 Ω | 2.073 | 1.137 | 3.036 | 1.352 |
| vdd_delivered_pj (drivers and stacks) | 43.1 | 36.2 | 55.7 | 36.6 |
| vpa_delivered_pj | 11.54 | 7.32 | 15.91 | 7.97 |
| vpa_absorbed_pj | 1.06 | 0.54 | 1.80 | 0.92 |
| rfout_peak_v | 0.431 | 0.341 | 0.497 | 0.368 |
| drain_min_v | 0.123 | 0.174 | 0.089 | 0.142 |
| drain_max_v | 1.041 | 0.929 | 1.120 | 0.951 |
| bias_droop_mv | 42.4 | 29.1 | 53.6 | 30.5 |
| bias_ring_mv | 0.05 | 0.006 | 0.62 | 0.11 |
| coil_drop_mv | 52.2 | 34.5 | 71.1 | 32.9 |
| margin_low_db | -2.77 at 3.780 GHz | 0.73 at 3.800 GHz | -5.43 at 3.780 GHz | 0.25 at 3.788 GHz |
| margin_high_db | 6.22 at 10.728 GHz | 12.10 at 14.204 GHz | -0.17 at 10.716 GHz | 9.61 at 14.120 GHz |

The energy at ss_hot is short of the 1.3 pJ aimed at, with 0.137 pJ over the specification's 1.0 pJ. The bias droop and the coils' drop together come to 63 to 125 mV, against the plan's 30 mV.

## Spectrum

With binary stacks the 4 MHz train of the full-amplitude burst is not 3 dB under the EC generic limit outside 6.0 to 8.5 GHz: at tt the worst margin is -2.8 dB at 3.78 GHz, and at ff_cold -5.4 dB at 3.78 GHz and -0.2 dB at 10.72 GHz (`pa` bench above). Those lobes are the burst's own sidelobes near half the carrier frequency from it, which come from the cycle-to-cycle steps of a compressed envelope. The sub-binary weights of the attempts below lowered them, at the cost of the energy at ss_hot. The burst-by-band margins of that network with weights 1, 1, 3 and 6 were at least 4.0 dB at tt and 0.5 dB at ff_cold outside the band.

## Attempts

Every figure here is from a one-off run on the schematic on 2026-12-23, with the `pa` bench unless noted.

### Spectrum at ff_cold

| Attempt | Worst margins below 6 GHz and above 8.5 GHz, tt / ff_cold (dB) | Energy tt / ss_hot / ff_cold (pJ) | What limited it |
| --- | --- | --- | --- |
| 1. Two coils, best network (above), binary stacks | -7.9 at 0.46 / -9.5 at 0.46 | 1.251 / not run / 1.531 | VPA's low-frequency content at mid, and 2.8 dB loss |
| 2. Three coils with the third at an inner node (series C3 1.15 pF, shunt 0.37 nH, series 3.0 pF, L1 0.35 nH, L2 0.29 nH), binary stacks | 1.6 at 6.00 / -2.2 at 13.9 | 1.397 / 0.716 / 2.061 | 3.1 to 3.3 dB loss and 2fc only 27 dB down at ff_cold in the linear model |
| 3. Pad coil network (L1 0.43 nH, L2 0.36 nH, L3 0.64 nH), binary stacks of 14/14 µm | -1.7 at 6.00 / -3.5 at 3.77 and 6.00 | 1.678 / 0.902 / 2.442 | the compressed envelope of binary weights |
| 4. Weights 2, 3, 6, 12 in half stacks (Y 7 µm, X 10 µm), strictly monotonic, pad coil network re-optimized for them | 2.7 at 3.77 / -0.4 at 3.77 | 1.588 / 0.839 / 2.399 | sidelobes near 3.77 and 10.7 GHz |
| 5. Weights 3, 3, 8, 17 in third stacks (Y 4.67 µm, X 6.67 µm), pad coil network of an earlier pass (L1 0.46 nH, L2 0.44 nH, L3 0.69 nH) | 4.4 at 3.76 / 1.3 at 3.76 | 1.336 / 0.632 / 2.161 | 0.63 pJ at ss_hot |

Attempt 5 came closest at ff_cold, but its weaker stacks lost a quarter of the energy at ss_hot, where the envelope is less compressed and the lower weights narrow it. With weights 3, 4, 8, 17 (strictly monotonic) behind the same network the margins at ff_cold were -1.2 dB at 3.77 GHz and -0.1 dB at 10.71 GHz.

### Energy at ss_hot

| Attempt | ss_hot (pJ) | Other corners | What limited it |
| --- | --- | --- | --- |
| 1. Design drain resistance of 65 and 80 Ω instead of 47 Ω (weights 2, 3, 6, 12, pad coil network re-optimized for each) | 0.877 and 0.908, against 0.839 | ff_cold drain up to 1.255 and 1.328 V, and ff_cold margins down to -0.8 and -1.6 dB | the drain limit at ff_cold and a more compressed envelope |
| 2. X device 20 µm with the X driver resized (stages 1.2 and 1.4 times, last stage 100/120 µm) and the Y second stage at 1.3/0.65 µm to keep the skew at -2.0 ps (tt) and +2.8 ps (ss_hot), binary stacks, into a lossless tank at 65 Ω | 1.93 at the load, against 1.74 with 14 µm | VDD 47.8 pJ at tt, against 40.6 pJ | 11 % more energy for 7 pJ more drive |
| 3. Binary 14/14 µm stacks into a lossless tank of 30, 45, 65 and 90 Ω | 1.37, 1.62, 1.74 and 1.77 at the load | tt 2.99 to 3.17 pJ | the stacks' current at ss_hot |

Attempt 3 bounds what this PA can give. At ss_hot it delivers at most about 1.8 pJ into an ideal load, so 1.3 pJ at RFOUT needs a network that loses less than about 1.4 dB, and 1.1 pJ one that loses less than about 2.1 dB. With Q = 10 coils and the selectivity that the mask needs, the network loses 2.2 dB, so the energy at ss_hot can rise only with stronger stacks. In attempt 2, 10 % more at ss_hot cost 7 pJ more drive at tt, and at that rate the 60 % still missing would cost far more than the PA's share of the budget. Note also that a late X path adds energy only through the duty cycle: the same 20 µm X device with the X driver left as it was, so that X came late, gave 2.24 pJ instead of 1.93 pJ at ss_hot into the ideal tank.
