# PA and matching network

The PA pulls the drain down once per carrier period and lets the network's coils carry it back up. Every stack is two NMOS in series from the drain to VSS: the Y device at the drain, gated by the driven Y window of its phase and bit, and the X device at VSS, gated by the driven X window of the next phase, inverted. Unit k (even) opens its Y windows at t_k and unit k+1 opens X_(p+1) at t_(k+1), so a stack conducts for one unit delay. For the next unit delay no stack conducts and the coils lift the drain, until the next even unit pulls it down again. The drain sits at VPA (0.6 V) between pulses, fed through L1 and L2 from the VPA pad.

Each even phase (0, 2, 4) has 15 weight-1 stacks, and bit b of a carrier cycle's amplitude opens 2^b of them. Cycle c is the pull-down after unit 2c, so the 16 cycles run from unit 0 to unit 30, and the last one is closed by X1 from unit 31. The carrier period is two unit delays whatever the drivers do. A latency difference between the X and Y paths only moves the duty cycle away from one half.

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
| se_pa_n | Y 14/0.13 µm (ng 8) at the drain, X 14/0.13 µm (ng 8) at VSS | the width of the earlier trial with ideal gate waveforms, which gave 2.24 pJ at ss_hot into an ideal tuned 65 Ω load with 35 ps edges |

The Y device sits at the drain, so the node between the devices is already at VSS when a window opens. The 45 stacks put 363 fF on the drain when idle (AC at 7 GHz, tt), which is most of C1.

Bits 0 and 1 have dummy stacks (drain, source and X gate at VSS), so every Y path drives exactly four Y gates. There are five per phase, and over the Gaussian burst they take 54 of the 408 gate pulses, about 13 % of the PA's gate charge.

## Drivers

Every path starts at a combiner's complement output, and every combiner output drives exactly two driver inputs. Where a combiner feeds only one path, the second input is se_drive_dummy, which is the drivers' first stage with the gate of a Y driver's second stage as its load.

| Cell | Used for | Stages (PMOS/NMOS width, µm) | Load |
| --- | --- | --- | --- |
| se_drive_y | every Y path (two for bit 3, one for each other bit) | 2/1, 1.7/0.85, 6.67/3.33, 20/10, 46/23 | four Y gates |
| se_drive_x | X1, X3 and X5 | 2/1, 8/4, 28/14, 80/76 | the 15 X gates of the phase before |
| se_drive_dummy | the second input of each single-path combiner | 2/1 | a 1.7/0.85 gate |

The Y gate must rise when the window opens and the X gate must fall, so the Y path inverts and the X path does not. We keep the same first stage on both, so every combiner sees the same load, and give the Y path five stages against the X path's four. The Y path's light load would need only three stages, and three were 39 to 49 ps early at tt. A plain five-stage taper was still 23 ps early at tt and 31 ps early at ss_hot. The second Y stage is therefore a little smaller than the first, which puts the third stage at a fan-out of about 4 and adds the missing delay in one place without starving any stage. The stage-2 width sets the skew. With 1.6/0.8 µm the Y path was 1.0 ps late at tt and 5.0 ps late at ss_hot, with 1.75/0.875 µm it was 2.5 ps early at tt and on time at ss_hot, and 1.7/0.85 µm centres it.

The X driver's last NMOS sets the falling edge that ends every half cycle, so it is sized for 30 ps at ss_hot into 15 gates. Its PMOS only re-arms the stacks three unit delays later and is kept below the usual ratio. Its rising edge is 48 ps at ss_hot. By our estimate a 30 ps rising edge would need about 130 µm of PMOS and about 3 pJ more per burst at tt.

The `driver` bench drives each path from a real combiner (se_pts), whose inputs come from real se_leg and se_amp cells fed by inverters of the step shifter's output size. It opens a 200 ps and a 214 ps leg window, and each path drives its real stacks with the drain held at VPA through 65 Ω and 400 fF. The latency runs from the combiner output's 50 % point to the gate's 50 % point. The window at the gates is given as a share of the combiner output's window, which is wider than the leg's. Figures are from one `signoff sim signoff/sonedge.toml driver --corner C` run per corner on this tree on 2026-12-23 (schematic):

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| Y latency (ps) | 191.9 | 266.6 | 129.3 | 260.4 |
| X latency (ps) | 193.3 | 265.1 | 130.4 | 258.9 |
| y_x_skew_ps | -1.36 | 1.56 | -1.12 | 1.56 |
| bit 0 minus bit 3 Y latency (ps) | -0.20 | -0.32 | -0.07 | -0.38 |
| window_y_pct, 200 ps leg window | 102.6 | 102.3 | 101.8 | 102.5 |
| window_x_pct, 200 ps leg window | 102.7 | 103.1 | 102.8 | 102.6 |
| window_y_214_pct, 214 ps leg window | 102.4 | 102.2 | 101.7 | 102.4 |
| window_x_214_pct, 214 ps leg window | 102.6 | 103.0 | 102.6 | 102.5 |
| combiner output window for the 200 ps leg window (ps) | 293.1 | 340.0 | 256.7 | 338.2 |
| Y gate rising edge, 20 to 80 % (ps) | 19.3 | 25.2 | 13.9 | 22.5 |
| Y gate falling edge (ps) | 18.0 | 23.9 | 12.9 | 22.0 |
| X gate falling edge (ps) | 22.4 | 29.7 | 16.0 | 27.2 |
| X gate rising edge (ps) | 37.1 | 48.3 | 26.8 | 43.8 |

Note that the combiner stretches a 200 ps leg window to 257 to 340 ps. The drivers keep that window, so the Y gate still falls before the X gate of the same stack rises again.

## Matching network

The drain sees an elliptic low-pass section, shunt C1 and a series L1 with C2 across it. L2 is a shunt coil from the section's output (mid) to the VPA node, so the drain's DC path runs through L1 and L2. C3 (shunt at mid) and C4 (series to the pad) then step the 65 Ω drain resistance to the 50 Ω load, and C5 is the pad itself. We optimized the values on a linear model of the network with Q = 10 coils, the idle stacks, the pad and the VPA feed, at the MIM's three corners (0.9, 1.0 and 1.1 of nominal). The aim was the lowest loss at 7 GHz with at most 2.5 dB ripple from 6 to 8 GHz, 31.5 dB at 14 GHz, as much rejection as possible below 3.8 GHz and at 10.6 GHz, and at most 1.8 nH of coil in all, which bounds the coils' DC drop.

| Element | Value | Realized as | Reason |
| --- | --- | --- | --- |
| C1 | 483 fF | stacks 363 fF, drain wire 20 fF, MIM 8.11 x 8.11 µm (100 fF) | the MIM makes the drain waveform rounder, which keeps it within 0.05 to 1.25 V at ff_cold |
| L1 | 0.900 nH, 3.96 Ω | se_coils | low-pass series element |
| C2 | 153 fF | MIM 10.03 x 10.03 µm | notch with L1 near 14 GHz |
| L2 | 0.894 nH, 3.93 Ω | se_coils | high-pass shunt, and the DC feed of the drain |
| C3 | 718 fF | MIM 21.83 x 21.83 µm | shunt at mid, the first half of the step |
| C4 | 901 fF | MIM 24.45 x 24.45 µm | series to the pad, blocks DC |
| C5 | 80 fF | pad (bondpad with its 80 fF estimate), no MIM | output shunt |

The coils are outside the core, like the pad.

### VPA feed

VPA reaches the bias node through a bond wire (1 nH, 0.5 Ω in every bench). se_bias holds a 19 pF MIM bypass straight at the node (five plates of 50 x 50 µm) and a 60 pF reservoir (16 plates) behind a 4.9 Ω rsil resistor (16 x 10 µm). The bypass is the RF return of L2. In the first cut, with the resistor in series with all of the decoupling, the bias node carried about ±30 mV at 7 GHz in the `pa` bench at tt. The reservoir and its resistor damp the bypass against the bond wire. By hand, with ideal elements, the node's impedance peaks at about 6.4 Ω near 740 MHz and is 1.1 Ω at 7 GHz, and the `pa` bench sees at most 0.5 mV of ring 3 to 10 ns after the burst.

The `mn_ac` bench drives the drain from a 65 Ω source at VPA's DC level, with the idle PA on the drain, the VPA feed in place and 50 Ω at RFOUT. Gains are transducer gains against the source's available power. Figures are from one `signoff sim signoff/sonedge.toml mn_ac --corner C` run per corner on this tree on 2026-12-23 (schematic):

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| insertion_loss_7g_db | 2.19 | 2.25 | 2.23 | 2.24 |
| passband_ripple_db, 6.0 to 8.0 GHz | 0.63 | 1.32 | 0.30 | 1.31 |
| rejection_2fc_db, 14 GHz against 7 GHz | 37.1 | 31.6 | 37.7 | 31.6 |
| gain_10g6_db | -15.4 | -18.3 | -12.7 | -18.2 |
| gain_above_10g6_db (highest from 10.6 to 19.1 GHz) | -15.4 | -18.3 | -12.7 | -18.2 |
| gain_3g5_db | -5.7 | -5.3 | -6.1 | -5.2 |
| gain_1g0_db | -21.6 | -20.0 | -23.6 | -21.5 |
| drain load at 7 GHz (Ω) | 41.5 - j21.9 | 45.9 - j19.9 | 38.2 - j25.2 | 46.1 - j19.9 |

## Pulse energy

The `pa` bench runs se_pa and se_rf with the windows of the GAUSSIAN16 burst at exactly 7.0 GHz. The windows come through inverter stand-ins for the combiner outputs on their own supply, VPA is fed through the bond wire, and RFOUT has 50 Ω. Energies count only the instants at which a source delivers, and what it absorbs is printed apart. The bias droop is the largest dip below the starting level from the first window to 3 ns after the burst, the ring is peak to peak from 3 to 10 ns after the burst, and the coils' drop is the mean of bias minus drain over cycles 6 to 9. The half-cycle widths are the times the drain spends below VPA in cycles 4 to 11. Figures are from one `signoff sim signoff/sonedge.toml pa --corner C` run per corner on this tree on 2026-12-23 (schematic):

| Figure | tt | ss_hot | ff_cold | ss_cold |
| --- | --- | --- | --- | --- |
| energy_pj into 50 Ω | 1.437 | 0.823 | 1.950 | 1.001 |
| vdd_delivered_pj (drivers and stacks) | 40.3 | 33.8 | 52.1 | 34.3 |
| vdd_absorbed_pj | 0.0005 | 0.0005 | 0.0006 | 0.0005 |
| vpa_delivered_pj | 9.38 | 5.72 | 13.27 | 6.28 |
| vpa_absorbed_pj | 0.87 | 0.41 | 1.57 | 0.71 |
| rfout_peak_v | 0.365 | 0.291 | 0.416 | 0.320 |
| drain_min_v | 0.124 | 0.158 | 0.055 | 0.126 |
| drain_max_v | 1.042 | 0.915 | 1.169 | 0.938 |
| bias_droop_mv | 32.8 | 22.2 | 41.5 | 23.5 |
| bias_ring_mv | 0.04 | 0.003 | 0.50 | 0.07 |
| coil_drop_mv | 91.3 | 60.5 | 129.0 | 60.4 |
| bias_total_mv (droop plus drop) | 124.1 | 82.8 | 170.5 | 83.9 |
| half-cycle widths below VPA (ps) | 70.3 to 89.0 | 64.8 to 81.5 | 70.0 to 93.8 | 64.2 to 80.5 |

The energy at ss_hot is short of 1.3 pJ, and the droop plus drop is far above 30 mV. Both come mostly from the coils' series resistance. The drain draws 8 to 16 mA of DC at the peak of the burst, and 7.9 Ω of coil resistance drops 60 to 130 mV of the 0.6 V before the drain sees it. In a one-off copy of the tt run with 0.01 Ω in place of both coil resistors and a 1 pH bond wire (Y second stage at 1.75/0.875 µm), the burst delivered 2.97 pJ instead of 1.455 pJ, with a droop of 13.5 mV and a drop of 14.8 mV.

## Spectrum

We computed the 4 MHz train's PSD from RFOUT over the whole record (0.5 to 13.5 ns) of the `pa` runs above, with `sonedge.mask`. The smallest margins to the EC generic limit are:

| Band | tt | ff_cold |
| --- | --- | --- |
| below 1.6 GHz | -14.6 dB at 0.46 GHz | -16.2 dB at 0.46 GHz |
| 1.6 to 2.7 GHz | -3.9 dB at 2.70 GHz | -6.8 dB at 2.70 GHz |
| 2.7 to 3.4 GHz | 4.2 dB | 1.0 dB |
| 3.4 to 3.8 GHz | -9.3 dB at 3.77 GHz | -12.6 dB at 3.76 GHz |
| 3.8 to 6.0 GHz | -0.5 dB at 6.00 GHz | -3.3 dB at 4.23 GHz |
| 6.0 to 8.5 GHz (in band) | 2.5 dB | 1.0 dB |
| 8.5 to 10.6 GHz | 19.3 dB | 14.8 dB |
| above 10.6 GHz | 9.7 dB at 10.73 GHz | 4.8 dB at 10.72 GHz |

Above 10.6 GHz the margin is now at least 3 dB at both corners. Below 6 GHz it is not. The lobe near 460 MHz is the burst's DC current, which flows through L2's resistance and the VPA feed and reaches RFOUT through C4. In the same one-off run with lossless coils and a stiff VPA it fell by about 10 dB and was still 4.7 dB over the limit. The lobes from 2.7 to 6 GHz stayed in that run too. They are sidelobes of the burst itself, and a single high-pass section with a flat 6 to 8 GHz passband cannot take them down by the 10 to 16 dB needed.

## Attempts at the pulse energy at ss_hot

Every figure is from the `pa` bench on the schematic (one-off runs on 2026-12-23). The drivers are as above, except that the Y second stage was 1.6/0.8 µm in attempt 1 and 1.75/0.875 µm in the others, and the X last NMOS was 70 µm in attempts 1 to 4. With the network as built and that 1.75/0.875 µm stage the burst gave 0.849 pJ, and it gives 0.823 pJ with the centred 1.7/0.85 µm stage.

| Attempt | ss_hot (pJ) | tt (pJ) | ff_cold drain (V) | What limited it |
| --- | --- | --- | --- | --- |
| 1. Coils of 1.64 and 2.20 nH, 3.1 dB loss, reservoir and resistor without a bypass | not run | 0.837 | not run | the coils' loss and a 180 mV drop at tt |
| 2. Coils of 0.97 and 0.71 nH, no C1 MIM, bypass added | 0.890 | 1.454 | 0.035 to 1.297 | drain out of range at ff_cold |
| 3. Stacks of 18 µm with the network of attempt 2 | 0.950 | 1.492 | 0.020 to 1.296 | drive 42.8 pJ and VPA 11.5 pJ at tt, drain out of range |
| 4. C1 MIM of 150 to 250 fF, at 50 or 72 Ω | 0.756 to 0.834 | not run | 0.07 to 1.14 | less swing at ss_hot |
| 5. Coils held to 1.5 nH in all, 60 Ω, C1 MIM 100 fF | 0.871 | 1.515 | 0.058 to 1.215 | only 2.6 dB under the limit above 10.6 GHz at ff_cold |

At ss_hot the drain already swings from 0.16 to 0.91 V, close to what 0.6 V less the coils' drop allows, so wider stacks add little. By hand, a sinusoidal swing of 0.6 V into 65 Ω carries about 2.2 pJ over this burst, and 2.2 dB of loss leaves about 1.3 pJ before the coils' drop is counted. Reaching 1.3 pJ at ss_hot therefore needs coils better than Q = 10 on the DC path, a lower-loss network or a higher VPA.
