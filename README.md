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

This is still the schematic: nothing is drawn or extracted yet, and the model is not built. Every block exists as transistors, and the whole transmitter runs in ngspice with the sequencer as standard cells. Without mismatch a Gaussian-shaped burst leaves RFOUT at 7.0 GHz at every corner, with at least 1.0 pJ at tt and ff_cold, but only 0.78 pJ at ss_hot, and mismatch still breaks the windows at the slow corners. `doc/impulse_path.md` describes the window path as built, `doc/pa_mn.md` the PA and its network, `doc/design_review.rst` the reviews, `doc/failures.md` the causes of what failed and what was tried, and `signoff/pending` lists every row and part that is open.

![RFOUT at tt](doc/pulse_tt.png)

![RFOUT at ss_hot](doc/pulse_ss_hot.png)

PLOT_CAPTION

## Results

The tt figures come from single `signoff sim` runs of the benches on this tree on 2026-12-23, on the schematic with estimated wire loads. The other corners and the mismatch samples of the whole transmitter have not been run on this netlist outside CI; the clean-clone run of CI gives them. "Samples" are fixed-seed mismatch draws.

| Row | Limit | tt | Bench | Status |
|---|---|---|---|---|
| max_gap | at most 40 MHz | 30.4 | sweep | open: judged on the drawn slice, which does not exist yet |
| coverage_8g (stretch) | at most 40 MHz | 32.4 | sweep | |
| fine_step_mean | 10 to 40 MHz | 36.4 (mean of 32 samples) (a) | fine | met |
| fine_step_positive | above 0 MHz | 17.4 (smallest of 32 samples) (a) | fine | met |
| pulse_energy | at least 1.0 pJ | 0.756 | pulse | missed |
| mask | at least 0.5 pJ | | model | not built |
| energy_per_pulse | at most 100 pJ | 91.7 | pulse | met |
| sleep_power | at most 1 µW | 0.222 (a) | sleep | met |
| wake_time | at most 100 ns | 50.4 (50.6 at ss_cold) | wake | met |
| wake_fc_drift | at most 20 MHz | 1.8 (4.8 at ss_cold) | wake | met |
| gaussian_pulse | at most 10 % | 2.16 | pulse | met |
| pulse_corners | at most 1 % | 0.06 without mismatch | pulse | open: samples and corners not run outside CI |
| model_agreement | at most 1 % | | model | not built |
| trim_residual (stretch) | at most 0.5 steps | | model | not built |
| logic_bench | 0 failures | 0 | logic | met |
| logic_reset | 0 unknown outputs | 0 | logic | met |
| flow rows | slack ≥ 0, no violation | | flow | not built |

(a) From a run made before the router gained its fifth stage; the router's charge moves δ slightly, and the clean-clone run of CI has the figures of this netlist.

The `pulse` bench finds its code inside the transmitter's own ngspice session. A slice deck gives the starting code and the slope of fc against vddd; then each trial is a whole pulse, and the next code comes from that pulse's chain fc, until the chain is within half a fine step of 7.0 GHz. At tt the starting code, 643, was already within it: the slice deck gives 7.0045 GHz and the chain, from unit 1 to unit 31, 7.011 GHz (0.09 % apart). Unit 0 is driven by the fire line and is faster (53.5 ps), so the whole chain from unit 0 reads 7.068 GHz. RFOUT runs at 6.996 GHz, and the drain's half cycles in the strong part of the burst are 65 to 78 ps. The energy drawn per pulse is 89.2 pJ for the pulse event (78 ns from trig to the end of RECHARGE) plus 2.5 pJ of READY power over the rest of the 250 ns period. The 0.6 V reference must sink 24.1 µA on average and 2.22 mA at peak. The first edge comes 53.5 ns after trig.

Block benches (schematic, one `signoff sim` run per corner on this tree's blocks):

| Bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| router | start steps, even minus odd, over the band (ps) | +1.4 to +2.6 | +2.2 to +2.4 | -2.2 to -0.9 |
| driver | α and β latency difference, Y paths (ps) | 0.5 | 1.7 | 1.0 |
| driver | hand-over gaps after a pull-up and a pull-down (ps) | 4.2, 4.8 | 7.0, 9.5 | 1.6, 2.9 |
| pa | energy into 50 Ω from ideal windows (pJ) | 0.781 | 0.335 | 1.719 |
| pa | energy drawn from VDD by drivers and stacks (pJ) | 48.2 | 39.6 | 66.0 |
| mn_ac | 2fc rejection at 14 GHz (dB) | 30.5 | 25.6 | 21.8 |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| VREFH | reference | 1.1 V from the host; benches feed it through 100 Ω |
| VREFL | reference | 0.6 V from the host; benches feed it through 100 Ω. It carries no PA current, but it must sink current as well as source it, because banks precharged to 1.1 V return their charge to it after each pulse: VREFL_SINK |
| VPA | bias | 0.6 V for the PA drain, from the host through its own pad; every bench feeds it through a bond wire of 1 nH and 0.5 Ω. The macro decouples it on chip (se_bias). VPA_CURRENT |
| RFOUT | output | to the 50 Ω antenna through the matching network and pad |
| clk | input | 100 MHz from the host, stopped while en is low |
| rst_n | input | asynchronous reset, active low |
| en | input | wake when high, power-down when low |
| trig | input | a rising edge requests one pulse (4 MHz PRR nominal) |
| code[9:0] | input | range [9], coarse [8:4] and fine [3:0], static while en is high |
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
