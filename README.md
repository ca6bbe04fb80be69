# sonedge

sonedge is an impulse-radio UWB transmitter for 6.5 to 7.5 GHz on IHP SG13G2, built as a hard macro for an energy-harvesting sensor node. A fire edge runs down 32 single-inverter delay units and four end units. Each unit has its own supply node (vddd), which is set before every pulse by charge sharing between its capacitor C0 and a 5-bit coarse and a 4-bit fine bank of cap_cmim units precharged to 1.1 V or 0.6 V. The unit delay δ, and with it fc = 1/(2δ), is therefore set by a 10-bit code, with no buffer and no idle current.

In this kit a unit delay is about one fan-out-of-4 delay, so no node carries a δ-wide impulse. Each unit's router, on the unit's own supply, gives a rising start step for even and odd units alike, and a step shifter moves it onto VDD: the step pulls down a node precharged while the combiners are disarmed, once per pulse, and an inverter gives the rising step s_k. A window leg of unit k is a static NAND3 of s_k, the shifter node of unit k+3 and the unit's amplitude bit, so it is low for three unit delays. Units fall into six phases (k mod 6), and each combiner ORs the six legs of one phase into a complement window. The even phases (α) pull the PA drain down and the odd phases (β) pull it up. Each half cycle exists only inside a PA output stack, as the overlap of a Y window (with its amplitude bit) and the inverted X window of the next phase, so the drain toggles once per unit delay. A 4-bit amplitude per unit selects 1, 2, 4 and 8 weight-1 stacks, which shapes the pulse, and an integrated matching network feeds 50 Ω. A SystemVerilog sequencer on the kit's standard cells runs sleep, wake, charge sharing, firing and recharge.

```
 trig,en,clk ─► sequencer ─► line drivers ─► pre_hi/lo[9:0] (true and complement), share, arm, fire, park
                   │ fire
                   ▼
 VREFH,VREFL ─► [slice 0]─►[slice 1]─► … ─►[slice 31]─►[slices 32..35]   slice = unit + router on vddd + C0 + banks
                 │start      │start                                        (end units close the last half cycle)
                 ▼           ▼
      step shifters on VDD: s_k rises and its node d_k falls once per pulse
                 │
      window legs: NAND3(s_k, d_(k+3), amp), six per combiner  ──►  30 combiners: X_p and Y_p,b, p = k mod 6
                 │ complement windows, three unit delays wide
                 ▼
      drivers (3 to 5 stages) ─► PA stacks: Y_p,b · not X_(p+1), NMOS for even p, PMOS for odd p ─► MN ─► RFOUT, 50 Ω
```

This is still a first cut on the schematic. Every block exists as transistors, and the whole transmitter runs in ngspice with the sequencer as standard cells. At tt a Gaussian-shaped burst reaches RFOUT at 6.94 GHz with an envelope error of 3.0 %, so gaussian_pulse is met, but it carries only 0.40 pJ against the 1.0 pJ of pulse_energy. Before the combiners were made symmetric the burst was clean at ff_cold, while at ss_hot and ss_cold almost nothing reached RFOUT; those corners have not been rerun by hand since. The design failures in doc/failures.md give the causes and what was tried, and `signoff/pending` lists every row and part that is open.

![RFOUT at tt](doc/pulse_tt.png)

RFOUT at tt from a `pulse` run on this tree (`signoff sim signoff/sonedge.toml pulse --corner tt --samples 0`, schematic, code 644), with its best-fit Gaussian envelope.

## Results

The figures come from runs on this tree on 2026-12-22, on the schematic with estimated wire loads; nothing is drawn or extracted yet, and the model is not built. The tt pulse figures are from a `signoff sim` run with the present symmetric combiners. The pulse figures at ss_hot, ff_cold and ss_cold and the wake and sleep figures are from the `.ci/run` of commit 9ab2b62 on a clean clone, which had the earlier combiners (NAND3 and NOR2 with one input order), so the pulse and wake figures in those columns are older than the netlist. The sweep and fine figures do not involve the combiners; they are from `signoff run signoff/sonedge_slice.toml` and `signoff sim` runs, which that clean-clone run reproduced. "Samples" are fixed-seed mismatch draws, and a figure in brackets is printed at a corner where the row is not judged.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| max_gap | at most 40 MHz | 32.1 | 26.6 | 39.4 | no figure | sweep | open: not drawn; at ss_cold the sweep stopped on a failed operating point |
| coverage_8g (stretch) | at most 40 MHz | 32.1 | 28.2 | 41.9 | no figure | sweep | missed at ff_cold |
| fine_step_mean | 10 to 40 MHz | 47.9 (mean of 32 samples) | | | | fine | missed |
| fine_step_positive | above 0 MHz | 27.7 (smallest of 32 samples) | | | | fine | met |
| pulse_energy | at least 1.0 pJ | 0.405 | 0.0003 (c) | 0.643 (c) | 0.0009 (c) | pulse | missed |
| mask | at least 0.5 pJ | | | | | model | not built |
| energy_per_pulse | at most 100 pJ | 85.9 | | | | pulse | met |
| sleep_power | at most 1 µW | 0.195 | | | | sleep | met |
| wake_time | at most 100 ns | 50.5 | 50.6 | 50.3 | 50.6 | wake | met |
| wake_fc_drift | at most 20 MHz | 1.1 | 6.9 | 1.9 | 4.0 | wake | met |
| gaussian_pulse | at most 10 % | 3.0 | (31.8) (c) | (6.1) (c) | (28.0) (c) | pulse | met at tt, the corner it is judged at |
| pulse_corners | at most 1 % | 0.87 without mismatch; 1.4 to 4.7 in the samples (c) | 4.7; 12.5 and 13.3 in two samples, no carrier in the third (c) | 0.17 without mismatch (c) | 6.8 without mismatch (c) | pulse | missed |
| model_agreement | at most 1 % | | | | | model | not built |
| trim_residual (stretch) | at most 0.5 steps | | | | | model | not built |
| logic_bench | 0 failures | 0 (b) | | | | logic | met |
| logic_reset | 0 unknown outputs | 0 (b) | | | | logic | met |
| flow rows | slack ≥ 0, no violation | | | | | flow | not built |

(b) From the CI run of the previous commit; the sequencer has not changed since.
(c) With the earlier combiners, from the clean-clone run of 9ab2b62.

Other figures of the `pulse` run at tt: the searched code is 644, where the slice deck gives 6.998 GHz and the chain 6.877 GHz (1.7 % below), with even and odd unit delays of 72.0 and 73.5 ps. The energy drawn per pulse is 83.4 pJ for the pulse event (78 ns from trig to the end of RECHARGE) plus 2.5 pJ of READY power over the rest of the 250 ns period. The drain's half cycles alternate between about 110 and 30 ps near the peak of the burst, which is the main loss of pulse energy still open. The first edge comes 53.5 ns after trig.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| VREFH | reference | 1.1 V from the host; benches feed it through 100 Ω |
| VREFL | reference | 0.6 V from the host; benches feed it through 100 Ω. It must sink current as well as source it, because banks precharged to 1.1 V return their charge to it after each pulse. The `pulse` bench prints `vrefl_sink_avg_ua` and `vrefl_sink_peak_ma` (22 µA on average and 2.3 mA at peak at tt in a one-off run before the window path changed) |
| RFOUT | output | to the 50 Ω antenna through the matching network and pad |
| clk | input | 100 MHz from the host, stopped while en is low |
| rst_n | input | asynchronous reset, active low |
| en | input | wake when high, power-down when low |
| trig | input | a rising edge requests one pulse (4 MHz PRR nominal) |
| code[9:0] | input | range [9], coarse [8:4] and fine [3:0], static while en is high |
| amp[127:0] | input | 4 bits per unit (amp[4k+b] is bit b of unit k), static while en is high |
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
