# PA and matching network

The PA is an inverter stage with its drain on the matching network. Every one of the 32 delay units starts one impulse: even units pull the drain down, odd units pull it up, so the drain toggles at fc = 1/(2δ). The amplitude code of a unit selects which of the 15 weight-1 cells take part in its half period.

## Ports

| port | domain | function |
| --- | --- | --- |
| dnP_B | VDD | α one-shot, phase P, bit B: an impulse turns on the pull-downs of the weight-2^B cells |
| upP_B | VDD | β one-shot, phase P, bit B: an impulse turns on the pull-ups of the weight-2^B cells |
| park | VDD | high outside firing: every output device is held off and a weak device discharges the drain |
| drain | | PA output, joined to se_rf |
| vpwr, vss | | supply (VDD and VSS of the macro) |

The RF level `se_rf` has the ports `drain rfout vss`, with RFOUT into 50 ohms.

## Cells

| cell | kind | contents |
| --- | --- | --- |
| se_pa_merge | leaf | NOR of the two phases of one bit and polarity, then a NOR with park that drives up to eight cells |
| se_pa_cell | leaf | one weight-1 cell: a two-stage pull-down driver, a one-stage pull-up driver, NMOS 2 um (ng 2) and PMOS 5 um (ng 2) |
| se_pa_park | leaf | parkb inverter and the weak drain hold device |
| se_mn | leaf | the five cap_cmim capacitors of the network |
| se_coils | leaf | L1 and L2 as ideal inductors with a series resistor for Q = 10 at 7 GHz |
| se_pa | level | eight merges, 15 cells, park, estimated wiring (the smaller bits carry dummy load so every merge sees eight cells) |
| se_rf | level | se_mn, se_coils, bondpad and the estimated pad capacitance |

## Drivers

An impulse of about δ does not survive a tapered chain in this kit. A balanced lv inverter at fan-out 1 has about 27 ps delay and 30 ps edges at tt, and a chain of six inverters at fan-out 1.5 passes a 70 ps impulse only at 0.93 V and loses a 55 ps one (a one-off schematic run of such a chain at tt, not kept as a bench). Three drivers were tried (see the design failures): widening chains with a two-tap final gate, a set-reset latch per bit, and the short merge-and-cell path that is in place now. None of them delivers the pulse energy at tt yet.

## Matching network

The drain sees an elliptic low-pass section (shunt C1, series L1 with C2 across it), the series Norton capacitor C3, which also blocks DC, then a shunt L2, a series C4 and the shunt C5 at the pad. The published 65 nm values of this topology (C1 870 fF, C2 1.1 pF, C3 150 fF, C4 71 fF, C5 410 fF, L1 420 pH, L2 820 pH) put the L1-C2 notch at 7.4 GHz, so they do not carry over to a 7 GHz carrier. We optimized the seven values for a 30 ohm source and a 50 ohm load, with Q = 10 coils, for the largest in-band gain with at most 2 dB ripple from 6 to 8 GHz, 30 dB at 14 GHz and at least 15 dB at 3.5 GHz. Asking for more rejection at 3.5 GHz costs in-band loss quickly: 20 dB there raises the passband loss from 2.6 dB to 4.6 dB and drops the real part of the drain load to 12 ohms.

| element | value | realized as | reason |
| --- | --- | --- | --- |
| C1 | 467 fF | PA drain about 183 fF, MIM 13.7 x 13.7 um | low-pass shunt, absorbs the PA drain |
| L1 | 1.194 nH, 5.25 ohm | se_coils | low-pass series element |
| C2 | 107 fF | MIM 8.4 x 8.4 um | notch with L1 at 14 GHz |
| C3 | 244 fF | MIM 12.7 x 12.7 um | DC block, high-pass slope below the band |
| L2 | 0.862 nH, 3.79 ohm | se_coils | shunt high-pass element |
| C4 | 875 fF | MIM 24.15 x 24.15 um | series step from 50 ohms |
| C5 | 301 fF | pad estimate 80 fF, MIM 12.1 x 12.1 um | output shunt |

### Response

Simulated with `benches/mn_ac.sp` (schematic, se_rf with the idle PA on the drain, 30 ohm port at the drain biased at VDD/2, 50 ohm load). Gains are relative to the peak between 5 and 9 GHz.

| figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| peak frequency (GHz) | 6.8 | 6.5 | 7.1 |
| transducer gain at the peak (dB) | -2.62 | -2.69 | -2.57 |
| 1.5 GHz (dB) | -35.5 | -34.0 | -37.2 |
| 3.5 GHz (dB) | -15.0 | -13.7 | -16.5 |
| 6.0 GHz (dB) | -1.00 | -0.44 | -1.89 |
| 6.5 GHz (dB) | -0.12 | 0.00 | -0.51 |
| 7.0 GHz (dB) | -0.05 | -0.25 | -0.01 |
| 7.5 GHz (dB) | -0.44 | -0.80 | -0.15 |
| 8.0 GHz (dB) | -1.01 | -1.44 | -0.59 |
| 14 GHz (dB) | -30.3 | -25.6 | -21.5 |
| drain load at 7 GHz (ohm) | 35.2 - j26.2 | 36.7 - j32.1 | 30.4 - j22.5 |

The passband holds within 2 dB at every corner. The 14 GHz notch moves with the MIM corner (plus or minus 10 %), so its rejection falls below 30 dB at ss_hot and ff_cold.

## PA results

The PA is simulated in the whole transmitter (`pulse` bench) and on its own with `benches/pa.sp` (schematic, Gaussian table at 7.0 GHz, full amplitude, 16 inputs each driven by a 0.5/1 um inverter from a 20 ps PWL, park released 2 ns before the first impulse and set 2 ns after the last). Figures of the present drivers are in the README's results table, with the runs that made them.
