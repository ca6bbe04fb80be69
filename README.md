# sonedge

sonedge is an impulse-radio UWB transmitter for 6.5 to 7.5 GHz on IHP SG13G2, built as a hard macro for an energy-harvesting sensor node. A fire edge runs down 32 single-inverter delay units and three end units. Each unit has its own supply node (vddd), which is set before every pulse by charge sharing between its capacitor C0 and a 5-bit coarse and a 4-bit fine bank of cap_cmim units precharged to 1.1 V or 0.6 V. The unit delay δ, and with it fc = 1/(2δ), is therefore set by a 10-bit code, with no buffer and no idle current.

In this kit a unit delay is about one fan-out-of-4 delay, so no node carries a δ-wide impulse. Each unit's router, on the unit's own supply, gives a rising start step for even and odd units alike, and a step shifter moves it onto VDD: the step pulls down a node d_k, precharged while the combiners are disarmed, once per pulse, and an inverter gives the rising step s_k. The window leg of unit k is a NOR2 of d_k and s_(k+3) with two inverters after it, so it is high for three unit delays. An even unit's leg feeds four amplitude gates, one per bit of its carrier cycle; an odd unit's leg feeds its X gate. Units fall into six phases (k mod 6), and 15 combiners OR the windows of one phase into a complement window: four per even phase (Y_p,b, one per amplitude bit) and one per odd phase (X_p). The PA has NMOS pull-down stacks only. A stack conducts while the driven Y window of its even phase and bit and the inverted X window of the next odd phase are both on, which is one unit delay, and the network's coils carry the drain back up to VPA for the next. The bits of a cycle's 4-bit amplitude open 1, 2, 4 and 8 stacks, which shapes the pulse, and an integrated matching network feeds 50 Ω. A SystemVerilog sequencer on the kit's standard cells runs sleep, wake, charge sharing, firing and recharge.

```
 trig,en,clk ─► sequencer ─► line drivers ─► pre_hi/lo[9:0] (true and complement), share, arm, fire
                   │ fire
                   ▼
 VREFH,VREFL ─► [slice 0]─►[slice 1]─► … ─►[slice 31]─►[slices 32..34]   slice = unit + router on vddd + C0 + banks
                 │start      │start                                        (end units close the last windows)
                 ▼           ▼
      step shifters on VDD: s_k rises and its node d_k falls once per pulse; precharged three units at a time
                 │
      window legs: NOR2(d_k, s_(k+3)), then amplitude gates  ──►  15 combiners: Y_p,b (p = 0, 2, 4) and X_p (p = 1, 3, 5)
                 │ complement windows, three unit delays wide
                 ▼
      Y and X drivers ─► NMOS stacks: Y_p,b · not X_(p+1), 1/2/4/8 per bit ─► drain ─► L1, L2 to VPA; MN ─► RFOUT, 50 Ω
```

This is still the schematic: nothing is drawn or extracted yet, and the model is not built. Every block exists as transistors, and the whole transmitter runs in ngspice with the sequencer as standard cells. Without mismatch a Gaussian-shaped burst leaves RFOUT within 0.22 % of 7.0 GHz at every corner, with 1.96, 2.76 and 1.04 pJ at tt, ff_cold and ss_cold but only 0.78 pJ at ss_hot, and mismatch still breaks the windows at the slow corners. `doc/impulse_path.md` describes the window path as built, `doc/pa_mn.md` the PA and its network, `doc/design_review.rst` the reviews, `doc/failures.md` the causes of what failed and what was tried, and `signoff/pending` lists every row and part that is open.

![RFOUT at tt](doc/pulse_tt.png)

![RFOUT at ss_hot](doc/pulse_ss_hot.png)

RFOUT at tt (code 643) and at ss_hot (code 782) in the `pulse` runs of the clean-clone run of `.ci/run` on commit 7b724dd (schematic), each with its best-fit Gaussian envelope, drawn by `python3 -m sonedge.plots` from the run's waves. The spectrum of the tt burst's 4 MHz train against the EC generic limit, from the same waves, is in `doc/spectrum_tt.png`: it is 5.2 dB over the limit at 3.80 GHz, and the bursts of the other corners are 7.0 to 8.0 dB over there (listed).

## Results

Every figure of the whole transmitter comes from the clean-clone run of `.ci/run` on commit 7b724dd on 2026-12-23 (empty HOME, 8 cores, 68.4 minutes), on the schematic with estimated wire loads; the verdicts were SIGNOFF OPEN for both configurations, with every failed item under its row in `signoff/pending`. "Samples" are the three fixed-seed mismatch draws of each corner.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|
| max_gap (sweep) | at most 40 MHz | 30.37 | 27.21 | 39.99 | 33.08 | open: judged on the drawn slice, which does not exist yet |
| coverage_8g (stretch) | at most 40 MHz | | | 39.99 (worst) | | met on the schematic |
| fine_step_mean (fine) | 10 to 40 MHz | 36.19 (mean of 32 samples) | | | | met |
| fine_step_positive (fine) | above 0 MHz | 15.09 (smallest of 32 samples) | | | | met |
| pulse_energy (pulse) | at least 1.0 pJ | 1.960 | 0.780 | 2.758 | 1.044 | missed at ss_hot |
| mask (model) | at least 0.5 pJ | | | | | not built |
| energy_per_pulse (pulse) | at most 100 pJ | 90.09 | | | | met |
| sleep_power (sleep) | at most 1 µW | 0.250 | | | | met |
| wake_time (wake) | at most 100 ns | 50.44 | 50.62 | 50.29 | 50.61 | met |
| wake_fc_drift (wake) | at most 20 MHz | 0.89 | 7.54 | 0.46 | 3.23 | met |
| gaussian_pulse (pulse) | at most 10 % | 5.42 | (6.69) | (6.64) | (5.31) | met |
| pulse_corners (pulse), nominal | at most 1 % | 0.21 | 0.03 | 0.07 | 0.22 | |
| pulse_corners (pulse), samples | at most 1 % | 0.03 to 0.26 | 11.6 to 19.0 | 0.50 to 1.16 | 9.0 to 20.2 | missed |
| model_agreement, trim_residual (model) | | | | | | not built |
| logic_bench, logic_reset (logic) | 0 | 0, 0 | | | | met |
| flow rows (flow) | slack ≥ 0, no violation | | | | | not built |

More figures of the same `pulse` runs, without mismatch:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| code, search trials | 643, 1 | 782, 3 | 503, 2 | 838, 2 |
| fc at RFOUT; chain from unit 1; slice deck (GHz) | 6.986; 7.011; 7.005 | 6.998; 6.934; 6.915 | 7.005; 7.047; 7.048 | 6.985; 6.928; 6.914 |
| envelope FWHM (ns) | 1.30 | 1.23 | 1.38 | 1.24 |
| drain pull-down and release, mean (ps) | 78.0, 65.5 | 69.2, 72.7 | 82.6, 60.3 | 69.0, 73.3 |
| their standard deviation over the burst (% of δ) | 2.0, 3.3 | 6.0, 3.8 | 3.9, 3.6 | 5.1, 3.2 |
| drain minimum and maximum (V) | 0.13, 1.07 | 0.23, 0.88 | 0.09, 1.20 | 0.18, 0.90 |
| VPA droop at the bias pin (mV) | 44.5 | 25.4 | 58.9 | 28.8 |
| smallest Y and X window at the stack gates (% of 3δ) | 108.8, 104.5 | 103.9, 99.5 | 108.4, 103.4 | 109.5, 103.7 |

The `pulse` bench finds its code inside the transmitter's own ngspice session. Slice decks give a table of fc against code near the target; then each trial is a whole pulse of one transient, 150 ns after the one before, and the next code comes from the table scaled by the ratio of 7.0 GHz to that pulse's fc at RFOUT, until RFOUT is within half a fine step. The kept trial's waves give every figure. At tt the energy drawn per pulse is 90.09 pJ: VDD 68.73 pJ, VREFH 7.80 pJ, VPA 13.53 pJ and VREFL 0.03 pJ, each counted only while it delivers. Of that, the pulse event (78 ns from trig to the end of RECHARGE) takes 87.16 pJ and the READY power over the rest of the 250 ns period the remainder; over the burst alone VDD delivers 52.48 pJ and VPA 13.53 pJ. When arm falls and the shifters are precharged group by group, VDD gives 4.91 pJ within 2 ns and RFOUT moves by less than 0.1 mV.

With mismatch the window path fails at the slow corners. The router's start steps spread by 13 to 17 ps a unit at ss_hot, so windows of one phase die or merge in the combiners and RFOUT runs at 5.6 to 6.4 GHz in those samples, with 0.34 to 0.58 pJ. At tt the samples give 1.10 to 1.46 pJ within 0.26 % of 7.0 GHz, but their envelope errors are 11 to 18 % and the standard deviation of the pull-down widths is 9.6 to 23 % of δ.

Block benches (schematic, one `signoff sim signoff/sonedge.toml BENCH` run of the four corners per bench on commit 89268c5's circuits, with the driver bench as in this tree; the router and combiner benches run the chain on ideal unit supplies, the driver and pa benches real drivers and stacks, the pa bench the real network fed from VPA through the bond wire):

| Bench | Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| router | start steps, even minus odd, over the band (ps) | +1.4 to +2.6 | +2.2 to +2.4 | -3.7 to -0.9 | -2.3 to +0.1 |
| combiner | Y and X windows at the combiner outputs (% of 3δ) | 97.1, 96.5 | 97.1, 96.6 | 99.9, 95.5 | operating point fails |
| combiner | X window after Y window (ps) | 3.8 | 3.6 | 8.1 | |
| combiner | Y latency from the unit's edge (ps) | 866 | 1007 | 726 | |
| driver | Y latency, 214 ps window (ps) | 190.0 | 262.7 | 128.3 | 256.7 |
| driver | Y minus X latency, 200 / 214 ps window (ps) | -5.4 / -5.4 | lost / -5.8 | -3.9 / -3.9 | -9.6 / -3.1 |
| driver | X window kept at the gates, 200 / 214 ps (%) | 101.5 / 102.5 | lost / 82.7 | 103.7 / 103.5 | 75.8 / 93.8 |
| pa | energy into 50 Ω from ideal windows (pJ) | 2.073 | 1.137 | 3.036 | 1.352 |
| pa | energy from VDD and from VPA (pJ) | 43.1, 11.5 | 36.2, 7.3 | 55.7, 15.9 | 36.6, 8.0 |
| pa | drain minimum and maximum (V) | 0.12, 1.04 | 0.17, 0.93 | 0.09, 1.12 | 0.14, 0.95 |
| pa | bias droop and coils' drop (mV) | 42, 52 | 29, 34 | 54, 71 | 31, 33 |
| pa | full-amplitude train's margin to the EC limit below 6.0 and above 8.5 GHz (dB) | -2.8, 6.2 | 0.7, 12.1 | -5.4, -0.2 | 0.3, 9.6 |
| mn_ac | insertion loss at 7 GHz, 2fc rejection (dB) | 2.23, 36.0 | 2.30, 31.2 | 2.22, 36.7 | 2.30, 31.3 |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V at the macro's pins, held there while the burst draws its current. The macro has no VDD decoupling of its own, and every figure here comes from benches that drive VDD from an ideal source, so the host must decouple VDD at the macro |
| VREFH | reference | 1.1 V from the host; benches feed it through 100 Ω |
| VREFL | reference | 0.6 V from the host; benches feed it through 100 Ω. It carries no PA current, but it must sink current as well as source it, because banks precharged to 1.1 V return their charge to it after each pulse: in the tt run above it sank 23.5 µA on average and 2.21 mA at peak (`vrefl_sink_avg_ua`, `vrefl_sink_peak_ma` of the `pulse` bench) |
| VPA | bias | 0.6 V for the PA drain, from the host through its own pad; every bench feeds it through a bond wire of 1 nH and 0.5 Ω. The macro decouples it on chip (se_bias). In the tt run above it gave 81.5 µA on average over the 250 ns period and 19.5 mA at peak (`vpa_avg_ua`, `vpa_peak_ma`), and 0.007 µW in power-down |
| RFOUT | output | to the 50 Ω antenna through the matching network and pad |
| clk | input | 100 MHz from the host, stopped while en is low |
| rst_n | input | asynchronous reset, active low |
| en | input | wake when high, power-down when low |
| trig | input | a rising edge requests one pulse (4 MHz PRR nominal) |
| code[9:0] | input | range [9], coarse [8:4] and fine [3:0], static while en is high. A code holds fc only near the temperature at which it was found (at ss and 1.14 V, 7.0 GHz takes code 782 at 85 °C and 838 at -40 °C in the `pulse` runs above), so the host must find the code again as the temperature changes |
| amp[63:0] | input | 4 bits per carrier cycle (amp[4c+b] is bit b of cycle c, the pull-down of unit 2c), static while en is high |
| ready | output | a trig will be accepted |

In the netlists VDD, VREFH and VREFL are the nets vpwr, refhi and reflo, because ngspice replaced nets named like the benches' parameters vdd, vrefh and vrefl inside nested subcircuits.

## Commands

```
make pulse     # one pulse at typical; waveform.png and spectrum.png under build/plots
make test      # unit tests, then signoff run on each configuration in signoff/
```

Both commands install the Python packages they import (numpy, scipy, matplotlib, pytest) and build the sequencer netlist first. `make pulse` writes its plots whether or not the rows are met. `make blocks` runs the block benches at typical.

`make test` needs the `signoff` command, which is the project's sign-off tool and is installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. There are two configurations: `signoff/sonedge.toml` judges the whole transmitter on the schematic, and `signoff/sonedge_slice.toml` judges the delay slice (the code sweep now, DRC, LVS and extraction once it is drawn). `.ci/run` installs what the project uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file (hand-written SPICE); circuits/levels/ holds the slice, chain, PA, RF, core and top, with estimated wire loads |
| rtl/, synth/ | the sequencer and its synthesis to the kit's standard cells |
| benches/ | the benches that signoff runs, and the sequencer's Icarus benches |
| sonedge/ | measurement code, deck writers and plots (Python) |
| scripts/ | the generator of the repetitive netlists (banks, levels, PA) and of the PA, driver and combiner benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, delay range, CPU times, block notes and design failures |
| tests/ | unit tests of the measurement code |
