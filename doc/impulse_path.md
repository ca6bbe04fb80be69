# Impulse path

This is the path from the delay units to the PA output stacks as it is built. It keeps the plan's principle (every node carries a step or a window three unit delays wide, and the δ-wide half cycle exists only inside the PA stacks as the overlap of a Y window and the inverted X window of the next phase), but it forms the windows differently from the plan's feedback combiners. The notes in `doc/failures.md` give the runs that led here.

## Why the feedback combiner was dropped

In the plan each combiner node is pulled low by its legs, whose gates swing only vddd (0.65 V at ff_cold at 7.0 GHz), and is restored by feedback on VDD. Every restore that we tried either fought the legs (a restore weak enough for a leg to win at ff_cold could not lift the node within the three-unit gap at ss_hot) or came too late, because in this kit the node's own latency is about one unit delay and a shared node cannot be emptied and refilled inside 3δ. So the present path uses no node twice in a pulse, and every node after the router swings rail to rail on VDD with nothing to fight.

## Stages

Take unit k, firing at t_k. Even units fall and odd units rise.

| Stage | Supply | Circuit | What it gives |
|---|---|---|---|
| router (`se_router`) | vddd[k] | tap inverter (0.4/0.15 µm, the unit's only load besides the next unit), buffer, then an inverter beside a pass gate of equal delay, each into one output inverter | a rising start step for every unit, from the output of matching polarity, at the same depth for even and odd units; the other output is the stop polarity and drives a matched dummy gate |
| step shifter (`se_shift`) | VDD | node d_k precharged high by a PMOS while arm is low, held by a weak keeper gated by s_k, pulled down once per pulse by a 2 µm NMOS on the start step; inverter 2.4/1.0 µm gives s_k | s_k rises and d_k falls about one shifter delay after the start step, once per pulse |
| window leg (`se_leg`) | VDD | static NAND3 of s_k, d_(k+3) and the unit's amp bit (tied to VDD in X legs); the amp bit is a static host level at the foot | g low from s_k rising to d_(k+3) falling, three unit delays |
| combiner (`se_pts`) | VDD | two NAND3 of three legs each (every NAND3 is three stacks with the inputs rotated, so every leg sees the same latency), a NOR2 with both PMOS orders, a buffer and an output inverter | out_n low during each window of its phase, one combiner for X_p and one for each Y_p,b, 30 in all |
| PA driver (`se_drive_*`) | VDD | one tapered inverter chain per combiner output, same first stage everywhere; five to seven stages, so that every path reaches its gates with the same latency and edges of about a third of a half cycle | Y_p,b of even p high on NMOS Y gates, of odd p low on PMOS Y gates; X_(p+1) low on NMOS closing gates, high on PMOS closing gates, during the window |
| PA stacks (`se_pa_n`, `se_pa_p`) | VDD | two devices in series, Y device at the drain; 2^b weight-1 stacks for bit b | pull-down of even phases from t_k to t_(k+1), pull-up of odd phases likewise |

Units fall into six phases (k mod 6), each with five or six legs per combiner. Unit 32 carries an X_2 leg (s_32 and d_35), which closes unit 31's pull-up. Units 33 to 35 fill the sixth leg slot of phases 3 to 5 with their amp input tied low, and five dummy legs hang on each of d_0 to d_2, so every s_k and every d_k drives five leg inputs. The four end units are full slices, so their delay is the chain's.

## Timing of one half cycle

Unit 6 (phase 0) opens its legs when s_6 rises and closes them when d_9 falls, so X_0 and Y_0,b are low at their combiners from about t_6 + L to t_9 + L, where L is the common latency from a unit's edge to its combiner output (683 to 684 ps at tt in a one-off run of the window path on ideal unit supplies, schematic, with the earlier four-stage router, described in `doc/failures.md`). The pull-down stack of phase 0, bit b, conducts while its Y gate is high and its closing gate (the inverted X_1) is high, which is from t_6 + L + D_Y to t_7 + L + D_X, with D_Y and D_X the latencies of the two driver paths. At t_7 + L the same unit edge, through X_1, closes phase 0's pull-downs and opens phase 1's pull-ups (through Y_1,b), so the drain toggles once per unit delay, and fc follows the unit edges. The latencies of the α and β driver paths set the duty cycle and the break-before-make gap, never fc.

## Sequencing

arm is low outside FIRE and the first RECHARGE step, so every d_k sits precharged at VDD, every s_k is low, and every leg output is high. In FIRE arm rises, the precharge opens and the keepers hold the d nodes. The fire edge runs down the 36 units and every start step pulls its d node down once. In RECHARGE fire falls first and the return edge runs down the chain; the routers' start steps fall, no s_k rises again, so no leg conducts and the return edge is silent. Half a cycle later arm falls and every d_k is precharged at once. park holds the drain at ground through a weak NMOS whenever arm is low.

## Differences from the plan

- The windows are formed by static gates on VDD after a step shifter per unit, not by feedback combiners with three-device legs on the combiner node.
- The amp bit is the third input of a static NAND3, at the foot of its NMOS stack. It sits on VDD behind the shifter, so it changes no router load.
- Each combiner gives only its complement output, and every PA path starts there. The drivers have five to seven stages, set by polarity and load so that their latencies match, instead of equal stage counts with matched true and complement outputs.
