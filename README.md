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

STATUS

## Results

All figures come from the CI run of 2026-12-22 (`make test` on a clean clone, 8 cores), on the schematic with estimated wire loads; nothing is drawn or extracted yet, and the model is not built. "Samples" are fixed-seed mismatch draws.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| max_gap | at most 40 MHz | 22.0 | 373.1 | 30.5 | 267.4 | sweep | missed: the slow corners top out at 7.13 and 7.23 GHz |
| coverage_8g (stretch) | at most 40 MHz | 22.7 | 873.1 | 30.5 | 767.4 | sweep | missed |
| fine_step_mean | 10 to 40 MHz | 34.0 (mean of 32 samples) | | | | fine | met |
| fine_step_positive | above 0 MHz | 19.4 (smallest of 32 samples) | | | | fine | met |
| pulse_energy | at least 1.0 pJ | 0.0000 | 0.0000 | 0.0000 | no figure | pulse | missed: the PA drivers lose the impulses |
| mask | at least 0.5 pJ | | | | | model | not built |
| energy_per_pulse | at most 100 pJ | 35.1 | | | | pulse | met |
| sleep_power | at most 1 µW | 0.092 | | | | sleep | met |
| wake_time | at most 100 ns | 50.5 | 50.6 | 50.3 | no figure | wake | missed at ss_cold: operating point fails |
| wake_fc_drift | at most 20 MHz | 7.1 | 6.6 | 5.1 | no figure | wake | missed at ss_cold: operating point fails |
| gaussian_pulse | at most 10 % | 288 | | | | pulse | missed: no pulse at RFOUT |
| pulse_corners | at most 1 % | 7.8 (worst of 3 samples) | 18.3 | 6.5 | no figure | pulse | missed: no carrier at RFOUT, so these zero crossings are of the residue |
| model_agreement | at most 1 % | | | | | model | not built |
| trim_residual (stretch) | at most 0.5 steps | | | | | model | not built |
| logic_bench | 0 failures | 0 | | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | | logic | met |
| flow rows | slack ≥ 0, no violation | | | | | flow | not built |

Other figures of the same run: the chain alone runs at 6.07 GHz at tt (31/(2(t31 − t0))) for the code that gives 7.01 GHz on the three-slice search bench, and 6.63 GHz at ss_hot and 5.67 GHz at ff_cold. VREFL takes in 20.1 µA on average over one 250 ns period at tt, with peaks of 2.7 mA (`pulse` bench, `vrefl_sink_avg_ua` and `vrefl_sink_peak_ma`). The first edge comes 50.5 ns after en at tt.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| VREFH | reference | 1.1 V from the host; benches feed it through 100 Ω |
| VREFL | reference | 0.6 V from the host; benches feed it through 100 Ω. It must sink current as well as source it, because banks precharged to 1.1 V return their charge to it after each pulse (figures in the results table) |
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
