# Sequencer

The sequencer (`se_sequencer`, in `rtl/se_sequencer.sv`) runs the transmitter through sleep, wake, charge sharing, firing and recharge. It is a small state machine on the sg13g2 standard cells, clocked by the host's 100 MHz `clk`. The host stops `clk` while `en` is low, and the sequencer needs no clock edge to go to sleep.

A pulse takes five clock cycles. We count them with a three-bit Johnson counter on a gated clock, and the clock gate passes `clk` to the state register only while a pulse is being made. In READY only the `en` and `trig` synchronisers are clocked.

## States

| State | Lines | Length |
|---|---|---|
| SLEEP | `pre_hi`/`pre_lo` closed to the reference that each code bit selects, `share` open, `arm` low, `fire` low | while `en` or `rst_n` is low |
| READY | as SLEEP, with `ready` high when no trig is pending | until a trig is pending |
| SHARE | precharge opened, `share` closed half a cycle later | 2 cycles |
| FIRE | `arm` high, `fire` rising half a cycle later | 1 cycle |
| RECHARGE | `share` opened, `fire` falling half a cycle later, then `arm` low and precharge closed at the start of the second cycle | 2 cycles, then READY |

The state register holds 000 in SLEEP and READY, 100 and 110 in SHARE, 111 in FIRE, and 011 and 001 in RECHARGE. Only one bit changes per step, which makes the decode for `arm` glitch-free. `arm` is high in 111 and 011, so it stays high while the return edge runs. Each step shifter holds its node low until its own start step has fallen, and only then does `arm` low open its precharge. With `arm` falling before `fire`, every precharge device fought its shifter's pull-down from the falling `arm` until the return edge arrived, about 5 ns; in the `pulse` runs at tt VDD gave 11.35 pJ from 276 to 280 ns with that order (clean-clone run of commit 00e83b8) and 0.34 pJ with this one. When every shifter node was then precharged at once as `arm` fell, each leg saw its start and stop inputs move together, which drew 16.7 pJ from VDD within 2 ns and put a 19 mV glitch on RFOUT. The shifters are now precharged three units at a time in chain order (`se_order` in the core): with that, VDD gives 4.91 pJ within 2 ns of `arm` falling and RFOUT moves by less than 0.1 mV (`pulse` bench at tt, clean-clone run of commit 7b724dd). SLEEP and READY share the code 000 and differ only in the synchronised `en`.

## Ports

The SPICE netlist `build/logic/se_sequencer.spice` has one subcircuit, `.subckt se_sequencer`, with its pins in the order below. Buses are expanded LSB first (the default of Yosys's `write_spice`, without `-big_endian`) and spelled `name.index`, for example `code.0`.

| SPICE pins | Name | Direction | Function |
|---|---|---|---|
| 1 | `clk` | in | host clock, 100 MHz, stopped while `en` is low |
| 2 | `rst_n` | in | asynchronous reset, active low |
| 3 | `en` | in | high to wake, low to sleep |
| 4 | `trig` | in | a rising edge requests one pulse |
| 5 to 14 | `code.0` to `code.9` | in | delay code, static while `en` is high. Bit 9 is the range bit of C0 |
| 15 to 24 | `pre_hi.0` to `pre_hi.9` | out | bit `i` closes its bank's switch to the 1.1 V reference when `code[i]` is 1 |
| 25 to 34 | `pre_lo.0` to `pre_lo.9` | out | bit `i` closes its bank's switch to the 0.6 V reference when `code[i]` is 0 |
| 35 | `share` | out | closes every bank onto its unit's supply |
| 36 | `arm` | out | enables the window combiners |
| 37 | `fire` | out | the edge that runs down the delay chain |
| 38 | `ready` | out | high when awake with no trig pending. A trig sent then is not merged with an earlier one |
| 39 | `VDD` | supply | |
| 40 | `VSS` | supply | |

The Verilog netlist `build/logic/se_sequencer.v` has the same ports as the RTL and no supply pins.

## Timing

All steps of a pulse are tied to the clock edge P0 on which the state register enters SHARE.

| Time from P0 | clk edge | Event |
|---|---|---|
| 0 ns | rising | precharge lines open |
| 5 ns | falling | `share` closes |
| 20 ns | rising | `arm` high |
| 25 ns | falling | `fire` rises |
| 30 ns | rising | `share` opens |
| 35 ns | falling | `fire` falls, and its return edge runs |
| 40 ns | rising | `arm` low, precharge lines close |
| 50 ns | rising | READY, state register clock stopped |

`en` passes two flops. A `trig` passes two flops and an edge detector, in parallel with `en`. Both paths end on the second rising `clk` edge after `en`, and P0 is the edge after that. `fire` therefore rises 45 ns after the first rising `clk` edge that follows `en`. When the host restarts `clk` together with `en`, that edge comes 0 to 10 ns after `en`, and `en` to `fire` is 45 to 55 ns against the 100 ns limit. A trig sent in READY opens the precharge lines 20 to 30 ns later.

| Figure | Value | Run |
|---|---|---|
| `en` to `fire`, trig sent with `en`, 10 phases of `en` against `clk` | 45.50 to 54.50 ns | `bash benches/logic/run.sh`, RTL and gates |
| `en` to `fire`, first `clk` edge 5 ns after `en`, tt, 1.2 V, 27 C | 50.30 ns | `se_sequencer_smoke.sp` in plain ngspice |

Back-to-back pulses start 60 ns apart, and the precharge lines stay closed for at least 20 ns between them (RECHARGE's second cycle and one READY cycle).

## Trig handling

`trig` is sampled by `clk`. It must stay high, and then low, for more than one clock period (the benches use 12 ns). While `en` is low the trig flops are held clear and nothing is latched. They are released by `en` itself rather than by the synchronised `en`. A trig sent with `en`, or a few ns before the synchronised `en` rises, is then already on its way. A trig that rose before `en` counts when it is still high at the first rising `clk` edge.

A synchronised trig edge is held as pending until the state machine leaves READY. A trig whose edge arrives during SHARE, FIRE or RECHARGE sets the pending flag again, and the second pulse follows right after RECHARGE. The flag is one bit, and further trigs that arrive before that second pulse starts are merged into it. `ready` is low while a trig is pending.

## Sleep and reset

`en` low or `rst_n` low clears the synchronisers at once. The cleared `en` synchroniser then clears the state register and the two half-cycle flops. No clock edge is involved, and the host may stop `clk` on the same edge. Power-up with `rst_n` high and all nodes unknown reaches the SLEEP levels as soon as `en` is low. The release of `en` and `rst_n` reaches the state register only through the `en` synchroniser.

## Interlocks

The line drivers are kit cells in the RTL, which keeps synthesis from simplifying the interlocks away:

- `precharge_block` is the OR of the two state bits that cover SHARE to RECHARGE and of `share` itself. The precharge lines therefore close only after `share` is low, whatever order the reset reaches the flops in.
- `pre_hi[i]` is a NOR of `precharge_block`, the inverted `code[i]` and `pre_lo[i]`. `pre_lo[i]` is a NOR of `precharge_block`, `code[i]` and `pre_hi[i]`. A line rises only after the other line of its bit is low, which also holds when `code` changes during SLEEP.
- `share` is an AND of the SHARE state bit, the half-cycle flop and a NOR tree over all 20 precharge lines. It closes only after all precharge lines are low.

These feedback paths are deliberate combinational loops through kit cells. They have one stable state for each state of the flops and `code`.

## Synthesis

`make logic` runs `synth/se_sequencer.ys` with Yosys, mapping to the typical Liberty file (1.2 V, 25 C). Before that, `synth/kit_stubs.py` writes `build/logic/sg13g2_stubs.v`, a blackbox module for each cell of the kit's SPICE netlist with the pins in `.subckt` order. `write_spice` takes each instance's pin order from these stubs. The supply pins are joined to the top level's `VDD` and `VSS` with `add -global_input`.

| Cell | Count | Use |
|---|---|---|
| `sg13g2_dfrbpq_1` | 12 | synchronisers, pending, `ready`, state, half-cycle flops |
| `sg13g2_lgcp_1` | 1 | clock gate of the state register |
| `sg13g2_nor3_1` | 21 | precharge drivers, one decode |
| `sg13g2_inv_1` | 16 | code inverters, clock inverters, request logic |
| `sg13g2_nor4_1`, `sg13g2_and4_1` | 5, 2 | precharge-low tree and `share` |
| other logic | 9 | request and clock-enable logic, `arm`, reset AND, precharge gate |
| `sg13g2_tiehi` | 1 | constant input of the first `en` flop |

This comes to 67 cells and 1070 µm² of cell area, 588 µm² of it in flip-flops (`stat` in `build/logic/synth.log`). All outputs come from X1 cells, and no simulation so far has put a line load on them.

## Verification

`make logic-check` runs `bash benches/logic/run.sh`, which builds both Icarus benches against the RTL and prints `failures` and `unknown_outputs`. `make logic-gates-check` builds the netlists first and runs the same benches on `build/logic/se_sequencer.v` (`run.sh gates`). With `SIGNOFF_DIR` set the benches run in that folder, otherwise in a new folder under `/tmp`.

`tb_se_sequencer.sv` checks the following:

- one pulse for a trig sent with `en`, 5 ns before `en`, and 5 ns before and after `ready` rises, at 10 phases of `en` against `clk`, with the exact latency from the first `clk` edge and `en` to `fire` within 100 ns
- one pulse and 20 to 30 ns from trig to SHARE for trigs at 10 phases in READY, with six state-register clocks per pulse and none in READY
- a trig early and late in each of the five pulse cycles gives a second pulse, a third trig before that pulse starts is merged, and `ready` falls while a trig is pending
- the length of each step of each pulse, and at least 20 ns of precharge between pulses
- `en` dropped together with `clk` on a rising and on a falling edge while waking, in READY and in each pulse cycle, then SLEEP levels 1 ns later with no further `clk` edge, and no pulse at the next wake
- `rst_n` dropped during FIRE with `clk` running
- at each simulation delta, `pre_hi` and `pre_lo` of a bit are not both high, and no precharge line is high together with `share`
- the interlocks under `force`: `share` forced high opens all precharge lines, a line forced high opens the other line of its bit, and a precharge line forced high during SHARE opens `share`
- `fire` rises only while `arm` is high and falls only while `arm` is low, and no output is unknown after reset

`tb_se_sequencer_reset.sv` powers up with `rst_n` high and all other inputs unknown, then lowers `en`. It repeats this with `en` high and `rst_n` low, releases the reset, makes one pulse and puts the sequencer to sleep. It counts the output bits that are unknown at each of these points.

| Run | `failures` | `unknown_outputs` | Checks | Pulses |
|---|---|---|---|---|
| `bash benches/logic/run.sh` (RTL) | 0 | 0 | 1640 | 84 |
| `bash benches/logic/run.sh gates` | 0 | 0 | 1640 | 84 |

The kit's cell Verilog cannot be read by Icarus as it is. Its specify blocks use `ifnone` with edge-sensitive paths, which Icarus 13 rejects, and its timing checks are what drive the cells' `delayed_*` nets. `benches/logic/cell_models.py` therefore writes a copy without the specify blocks, with each `delayed_X` tied to its pin `X`. Both the RTL and the gate-level runs use this copy, since the RTL instantiates kit cells too. All cells have zero delay in it, so these runs check function and the order of events, not timing.

### ngspice smoke test

`benches/logic/se_sequencer_smoke.sp` runs the SPICE netlist for 150 ns at tt, 1.2 V and 27 C. `clk` has 50 ps edges behind 100 Ω and starts 5 ns after `en`, `trig` rises 2 ns after `en`, and `code` is 1011001010. The deck includes only `build/logic/se_sequencer.spice`, and the models and kit cells come from the simulation setup. It was run in plain ngspice with the kit's model libraries and `sg13g2_stdcell.spice` added to a scratch copy.

| Figure | Value | Expected |
|---|---|---|
| `en_to_fire_ns` | 50.30 | 50 |
| `open_to_share_ns` | 4.70 | 5 |
| `share_closed_ns` | 24.98 | 25 |
| `share_to_close_ns` | 10.36 | 10 |
| `arm_to_fire_ns` | 4.89 | 5 |
| `fire_width_ns` | 10.00 | 10 |
| `arm_low_to_fire_ns` (fire falls before arm) | -5.14 | -5 |
| `sleep_pre_hi1_v`, `sleep_pre_lo0_v` | 1.20 | `vdd` |
| `sleep_pre_lo1_v`, `sleep_share_v` | 0.00 | 0 |
| `ready_v`, `ready_pre_hi1_v` | 1.20 | `vdd` |
| `ready_pre_lo1_v`, `ready_share_v` | 0.00 | 0 |

The figures are from a run of the present netlist on 2026-12-23, which took 54 s of CPU time on one thread.

## Limits

- Dropping `en` during FIRE lowers `arm` and `fire` together, so the return edge is not held back until `arm` is low.
- No static timing analysis has been run. The paths have at least half a clock cycle (5 ns), and the ngspice run shows about 0.3 ns from `clk` to `fire`.
- Only the tt corner has been simulated in ngspice.
