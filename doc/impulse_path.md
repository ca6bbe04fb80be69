# Impulse path

This is the path from the delay units to the PA output stacks as it is built. Every node after the routers carries either a step, which moves once per pulse, or a window about three unit delays wide. The half cycle one unit delay wide exists only inside the PA stacks, as the overlap of a Y window of an even unit and the inverted X window of the odd unit after it. The design failure notes give the runs that led here.

## Stages

Take unit k, firing at t_k. Even units fall and odd units rise.

| Stage | Supply | Circuit | What it gives |
|---|---|---|---|
| router (`se_router`) | vddd[k] | tap inverter (0.4/0.15 µm, the unit's only load besides the next unit), two buffers, then an inverter beside a pass gate, each into one output inverter | a rising start step for every unit, at the same depth for even and odd units; the other output drives a matched dummy gate |
| step shifter (`se_shift`) | VDD | node d_k precharged high while its group line a_g is low, held by a weak keeper gated by s_k, pulled down once per pulse by a 2 µm NMOS on the start step; an inverter gives s_k | s_k rises and d_k falls once per pulse |
| precharge order (`se_order`) | VDD | OR of arm and the step s of the last unit of the group before, one stage per unit | group lines that rise together with arm and fall one group after another |
| window leg (`se_leg`) | VDD | NOR2 of d_k and s_(k+3), with the d device at the supply end, then two inverters | w_k high from d_k falling to s_(k+3) rising |
| amplitude gate (`se_amp`) | VDD | NAND2 of w_k and a static amplitude bit | low during the window when the bit is set |
| combiner (`se_pts`) | VDD | two NAND3 of three inputs (three stacks each, inputs rotated), a NOR2 with both PMOS orders, a buffer and an output inverter | out_n low during each window of its phase |
| PA drivers and stacks | VDD | one Y driver cell for every Y path and one X driver cell per odd phase (see the PA and matching network notes) | pull-down of the drain from t_k to t_(k+1) for every even unit k |

Units fall into six phases (k mod 6). The even phases 0, 2 and 4 have four Y combiners each, one per amplitude bit, and the odd phases 1, 3 and 5 one X combiner each, 15 in all. Every unit has one leg and four amplitude gates. An even unit's gates take the four bits of its carrier cycle (amp[4c+b] for unit 2c). An odd unit's bit 0 gate is its X gate, with its amplitude input tied high, and its other three gates are tied high too and go nowhere, so every leg output drives four switching gates. Phases with five units tie the sixth combiner input high.

Units 32 to 34 are full slices with shifters. Their steps close the windows of units 29 to 31, and a dummy leg on each of their d nodes, and on each of s_0 to s_2, gives every shifter the same load. The last pull-down is unit 30's, closed by X_1 of unit 31.

## Timing of one half cycle

Unit 6 (phase 0) opens its window when d_6 falls and closes it when s_9 rises, so Y_0,b is low at its combiner from about t_6 + L to t_9 + L, where L is the common latency from a unit's edge to its combiner output (866 ps at tt, 1007 ps at ss_hot and 726 ps at ff_cold for the Y windows, in one `signoff sim signoff/sonedge.toml combiner` run of commit 89268c5, schematic, which runs the chain on ideal unit supplies; the X windows come 3.6 to 8.1 ps later). The pull-down stacks of phase 0, bit b, conduct while their Y gate is high and their closing gate (the inverted X_1) is high, which is from t_6 + L + D_Y to t_7 + L + D_X, with D_Y and D_X the latencies of the two driver paths. Between t_7 and t_8 no stack conducts and the coils carry the drain back up, and at t_8 unit 8 (phase 2) starts the next pull-down. The carrier period is 2δ, set by the unit edges. A difference between the X and Y latencies changes the duty cycle, never fc.

## Why the leg is split from the amplitude

A leg that is a NAND3 of s_k, d_(k+3) and the amplitude bit couples into its closing node whenever it opens: the node between the d device and the rest of the stack falls with the output, and the gate follows through the channel. A closing node is held only by its shifter's weak keeper, so the kick moved that unit's own step, and with the amplitude device in the stack how many legs kicked depended on the amplitude table. The steps moved by 11 to 15 ps between amplitudes 0 and 15 (`combiner` bench, tt and ss_hot). The window is now formed once per unit, by a NOR2 whose d device sits at the supply end, where its channel never swings once the window is open, and is gated by the amplitude afterwards. Two inverters drive the four amplitude gates, because the NOR2 on its own was slowed by the Miller charge of however many gates switched, which again tied the window's start to the amplitude table.

## Window width under mismatch

Each window is bounded by the start steps of two different routers, and a router takes about 460 ps on vddd at ss_hot through small devices, so per-unit mismatch moves each start by 13 to 17 ps (standard deviation over units 6 to 17 in the `combiner` deck at ss_hot with the kit's mismatch models, three seeds). A window's width then varies by 20 to 28 ps, and the combiner adds its own spread. A window that is too narrow dies in the combiner, and one that is too wide merges with the next window of its phase, six unit delays later. The leg is sized so that the combiner outputs sit near 3δ (about 227 ps against 3δ of 235 ps in the nominal deck at ss_hot): the NOR2 opens the window when d_k falls, one shifter inverter before s_k closes it three units on, and the width of its NMOS on s sets how much of that inverter's delay the window keeps. The first sizings are in the design failure notes.

## Sequencing

Outside FIRE and the first RECHARGE step arm is low, every group line is low, every d_k sits precharged at VDD and every s_k is low. In FIRE arm rises, every group line follows one gate later, and the keepers hold the d nodes. The fire edge runs down the 35 units and every start step pulls its d node down once. In RECHARGE fire falls first and the return edge runs down the chain. The routers' start steps fall, but no d node is restored, so no window opens again. Half a cycle later arm falls. The group lines then fall in chain order, three units to a group: each waits until the group before has pulled the s of its last unit low. A window of unit k needs s_k and d_(k+3) high together, and d_(k+3) always lies in a later group than s_k, so no window opens during the precharge. When every d node was precharged at once, the legs saw their start and stop inputs move together, which at tt drew 16.7 pJ from VDD within 2 ns and put a 19 mV glitch on RFOUT in the `pulse` bench.

## Differences from the plan

- The windows are formed by static gates on VDD after a step shifter per unit, not by feedback combiners on a shared node.
- The amplitude bit gates a unit's window after the window is formed, instead of being the third input of the leg.
- Each combiner gives only its complement output, and every PA path starts there.
