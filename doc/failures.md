# Design failures

Each note gives what failed, why, and what was changed. Every figure is from the schematic. Where a note names no bench, it comes from a one-off run made while designing and not kept.

## δ-wide impulses do not survive in this kit

The first cut formed an impulse one unit delay wide at every unit (an impulse gate on a gated copy of VDD, a router, a combiner, a one-shot) and tried to carry it through the PA drivers. In this kit a unit delay is about one fan-out-of-4 delay (58 ps at tt, 75 to 85 ps at ss_hot), so every stage is about as slow as the impulse it passes. The impulses widened in the routers and combiners (100 ps at the gate, 150 ps at the combiner output at tt), the one-shots cut them back to 40 to 77 ps, and three PA driver designs then lost them before the output devices: widening tapers with a two-tap final gate (0.027 pJ at tt and nothing at ss_hot, `benches/pa.sp` of the first cut), a set-reset latch per bit (it never flipped at tt), and a short NOR merge with small output cells (0.0000 pJ at RFOUT in the first cut's `pulse` run at tt). The even and odd gates also needed different numbers of stages, so their paths drifted 40 ps apart at ss_hot.

The impulse path now carries only steps and windows three unit delays wide. Each router gives a start and a stop step on its own unit's supply, each window leg conducts from its unit's start step to the stop step three units later, and the δ-wide half cycle exists only inside the PA output stacks, as the overlap of a Y window with the inverted X window of the next phase. The impulse gates, gated supply headers, one-shots, merges and PA cells of the first cut have left the netlists.

## Slice bench driven from an ideal edge

The first slice bench drove its measured units almost straight from the bench's 50 ps fire edge, so their input edges were much sharper than inside the chain and δ read 15 % short: at tt and code 771 the three-slice bench gave 7.01 GHz where the chain ran 6.07 GHz at the same vddd. The slice deck now runs three lead-in slices at the same code, measures the pair after them (one falling and one rising unit delay) and loads them with a sixth slice and a dummy unit. In two one-off `pulse` runs at tt on the schematic, the chain's fc came within 0.34 % and 0.41 % of the slice deck's for the searched code (722).

## Router pass gate loads its own output

The plan's router gives both polarities from its second stage, with an inverter beside a pass gate. With only two stages, the near-minimum tap drove five leg gates through the pass gate, and the pass-gate output had edges of about 300 ps and stop-step skews up to 400 ps. A cross-coupled pair on the two outputs fought each flip and made the skew worse (50 to 180 ps), so it was removed. The router now has four stages on vddd: the tap, a buffer, the inverter and the pass gate side by side, each loaded only by one output inverter, and two identical output inverters. The two polarities still do not track each other: the pass gate loses strength faster than the inverter as vddd falls, and it passes rising and falling edges differently. Since each router output now drives only one step-shifter gate, the stages are small (buffer 0.8/0.35 µm, inverter 0.7/0.3 µm, pass gate 1.2/0.6 µm, outputs 1.2/0.5 µm). The `router` bench at tt gives start-step skews (even minus odd) of +6.8, -10.3 and -15.4 ps at vddd of 0.75, 0.85 and 1.1 V, and a one-off window deck gave -22 ps at ss_hot and +29 ps at ff_cold. This is open, and listed.

## Combiner restore is ratioed against legs on vddd

The combiner node is pulled down by legs whose gates swing only vddd and is restored by a PMOS on VDD. A restore weak enough for a leg to win at ff_cold is about 2.6 times weaker at ss_hot and cannot lift the node within the three-unit gap, and one strong enough at ss_hot ends the ff_cold windows at 0.41 of 3δ (first `combiner` bench, tt, ss_hot and ff_cold).

We then tried a restore that nothing fights: each phase's node was lifted only while the X window three phases on was out and the one five phases on was not, so the legs of the phase were already off. It failed at the first windows of the pulse, where the windows of neighbouring phases came out in pairs instead of one unit delay apart, the restore pulses came out shorter than the gates could follow, and nodes that were never restored held their windows open for the rest of the pulse. A four-phase version gave a restore pulse one unit delay wide, which died in the restore gate.

The first cut of this path then had a plain always-on PMOS restore (0.4 µm) against legs of 0.8/3/3 µm. In the `combiner` bench at tt it gave windows, but the node only reached about 0.5 V during some of them, so the windows were partial and no pulse reached RFOUT.

A third restore, lifted while the X window three phases on was out and the one four phases on was not, failed in a one-off run of the whole window path at tt (36 units on ideal supplies, with the PA and the network). The router outputs took 150 to 250 ps to swing into five leg gates at a vddd of 0.94 V, so a leg was fully on for only about 120 ps, and the node, with the amp devices and inner nodes of the idle legs hanging on it, fell only to 0.5 V. The restore signals also came a detect stage and an inverter after their own windows, which is later than the next leg of the phase. In this kit a shared node cannot be emptied and refilled inside 3δ, because its own latency is about δ.

The window path now uses no node twice in a pulse. Each unit's start step pulls down its own precharged node on VDD once per pulse (the step shifter, `se_shift`), and an inverter gives the rising step s_k. Each leg is a static NAND3 of s_k, the shifter node of unit k+3 and the amp bit, and each combiner is two NAND3 and a NOR2. Every node from the shifter on swings rail to rail with nothing to fight, and each router output drives one 2 µm gate. The unit's NMOS went from 0.5 to 0.8 µm at the same time, because the chain's falling delay was 19 % longer than its rising delay (75 against 63 ps at tt and a vddd of 0.94 V), which alternated the window widths. In a one-off window deck at tt (14 units at a vddd of 0.94 V), the unit delays are 61.9 and 62.9 ps and the combiner outputs are 104 to 106 % of 3δ wide with gaps of 98 %.

## PA drivers hand over late

The first drivers had four stages on every path. The path that closes the pull-ups (X of an even phase into 15 PMOS closing gates, about 200 µm of gate) was the slowest, about 200 ps at tt, so each pull-up was still on when the next pull-down opened: the stacks overlapped by 39 to 72 ps and the `pa` bench delivered 0.55 pJ at tt and 0.18 pJ at ss_hot. Skewed X chains removed the overlap but stretched the closing gates' off time to 307 ps at tt, so the closing devices reopened too late and the energy fell to 0.011 pJ. Holding a four-stage Y path back with a tiny second stage cut its window to 69 to 150 ps at ss_hot.

Every path now starts at the combiner's complement output and uses tapers whose stage count suits its load: three stages for the PMOS closing gates, four for the NMOS closing gates, five for the NMOS Y gates and four for the PMOS Y gates. With six balanced stages the PMOS Y path reached its gates 24 ps after the NMOS closing path, so every pull-up started 24 ps into its half cycle, the pull-downs won, and the drain sat near 0.1 V for most of the burst (one-off `pulse` run at tt, 0.083 pJ, envelope error 15.1 %). Its four stages now have a heavy second stage, and the `driver` bench at tt gives gaps of 1.3 ps after a pull-up and 8.1 ps after a pull-down. The gap after a pull-up was only 0.6 ps at ff_cold in an earlier one-off path bench, and the closing path into the PMOS gates kept only 144 ps of a 200 ps window at ss_hot.

## Drain climbs to the supply during the burst

The drain has no DC path except the PA. With PMOS stacks of 13.5 µm against NMOS stacks of 5.5 µm, the pull-ups won and the drain's mean rose from 0 V to about 1.0 V during the burst, so the later half cycles swung only a few hundred millivolts (`pa` bench at tt, drain mean 0.74 V over the middle of the burst). With 10 µm PMOS stacks the mean came to 0.58 V with the first hand-over timing and 0.32 V with the present one. C1's MIM was resized for the smaller drain capacitance.

## Sweep too slow with a 2 ps step

The first slice sweep took 44 s of CPU per code with a 2 ps print step over a 15 ns share phase. Precharging at the operating point, sharing for 4 ns (with four fingers on the coarse switches, so bit 4 settles in that time) and a 20 ps print step with trtol=1 bring it to about 3 s per code. fc moved by 0.1% against the 2 ps run, and the difference between neighbouring codes by under 0.2 MHz.

## alterparam takes one parameter a line

A sweep that set all ten code bits in one `alterparam` line changed only the first bit, so every code gave nearly the same vddd. Each bit now has its own line.

## Nets named like the benches' parameters

Inside the chain, every bank switch and C0 switch saw a floating node in place of the 1.1 V reference and VDD, so vddd settled near 0.37 V and the sleep bench read a power that was far too low. The benches define the parameters vdd, vrefh and vrefl, and ngspice replaced a node of the same name with a new node `{vrefh}` once the subcircuit sat two levels down (the three-slice sweep, one level down, was not affected). The supply and reference nets of every subcircuit are now named vpwr, refhi and reflo.

## Envelope drops after the peak

With the static window path the burst reaches RFOUT at 6.95 GHz, and its rising side follows the Gaussian table, but within about 200 ps after the peak the envelope falls to about half and then decays from a shoulder. The fit error is therefore 15 to 19 % at tt, against 10 %. In one-off runs of the whole window path on ideal unit supplies (the deck behind the combiner note above), the same netlist gave 5.5 % with δ at 80 ps (6.2 GHz) and 16.1 % with δ at 71.6 ps, so the fault grows as the half cycle shortens. Three attempts have not found the cause, each a one-off `pulse` run at tt on the schematic:

| Attempt | Energy (pJ) | Envelope error |
|---|---|---|
| PMOS Y driver cut from six to four stages, gap after a pull-down from 24 to 8 ps | 0.209 | 18.8 % |
| combiner output buffered, so every driver sees a sharp edge | 0.253 | 17.9 % |
| each pull-down paired with the pull-up after it in the amplitude table | 0.252 | 19.1 % |
| the paired table with the PMOS stacks cut from 10 to 8 µm | 0.180 | 20.3 % |

The buffered combiner is kept, and the table and the stacks are back as they were.

The cause was the combiner's input order. In a static NAND3 the input next to the output switches sooner than the one at the foot, because the inner nodes below it are already empty, and the NOR2's two PMOS have the same effect. Every window of a phase therefore came out with its own latency. On ideal unit supplies with all amplitudes at 15 (one-off run at tt, δ = 63 ps), the combiner outputs of the six slots of phase 0 started 686, 689, 695, 668, 676 and 682 ps after their units, and every phase showed the same pattern. The 27 ps jump at the fourth slot moves the carrier's phase by about 80 degrees for a whole window, and the envelope at RFOUT dropped from 230 to 69 mV and recovered, at the same place in every pulse whatever the table. A shorter δ makes the same jump a larger part of a half cycle, which is why the fault grew with fc.

Each NAND3 is now three stacks of 0.2 µm with the inputs rotated, so every leg takes each place once, and the NOR2 has both PMOS orders. The total gate load and pull-down strength are those of the old single stacks. In the same deck the slots then started within 1 ps of each other (683 to 684 ps), the flat table gave a flat envelope, and the Gaussian table gave a fit error of 4.4 % and 0.33 pJ (against 23 % and 0.20 pJ before). A first try with 0.3 µm stacks made the windows 0.6 to 0.8 of 3δ, lost the first window of phase 1, and nearly stopped the drain, because the extra inner nodes slowed the opening edge. The `combiner` bench now prints the latency of every slot of phase 0 and their spread.

## Power-down bench stopped in the power-up ramp

With the rotated combiner stacks, the `sleep` bench at tt stopped 7.7 ns into its power-up ramp with "timestep too small" at refhi, in the clean-clone CI run of that netlist. It used a 5 ns print step, which also bounds ngspice's largest time step, while the `pulse` and `wake` benches use 1 ns and passed the same ramp at every corner. With 1 ns the `sleep` bench at tt runs through and gives 0.193 µW (`signoff sim signoff/sonedge.toml sleep --corner tt`, 11.6 min).

## Sweep stopped on a failed operating point at ss_cold

The slice deck held every step shifter armed from the start, so each shifter node sat only in its keeper loop (node high, step low, keeper on) with nothing to set which way it went. At ss_cold the operating point of code 916 failed after gmin and source stepping and ngspice's transient operating point (`sweep` bench of the clean-clone run of 00e83b8), after 141 codes in about 62 minutes (about 26 s a code, against about 6 s at tt). The deck now drives arm low until 0.5 ns before the fire edge, as the sequencer does, so every shifter node is precharged. In a one-off run of codes 915, 916, 917 and 960 at ss_cold, each operating point converged in dynamic gmin stepping, and the four codes took 26 s in all.

## Whole-transmitter runs stepped over the chain's edges

The `pulse` bench put the chain 1.7 % below the slice deck for the same code (6.877 against 6.998 GHz at code 644, tt), while its RFOUT carrier ran at 6.939 GHz. The cause was the time step, not the circuit. The whole-transmitter decks print every nanosecond, and with only the kit's MOS models switching, ngspice took steps of up to 100 ps over the first units of the chain (three points in the 300 ps after the first edge). Unit delays 3 to 9 then read 76 to 82 ps, and the later ones, stepped at about 10 ps once the combiners and the PA switched, 71 to 72 ps. The network rang with too few points a cycle, which took energy out of the burst.

A sine on a 1 pF capacitor on its own node, switched on only over the firing window, gives ngspice a truncation error to hold, and so bounds the step there. We reran the pulse of the clean-clone run of 00e83b8 at tt to the end of its burst (one-off runs on the schematic):

| Time step over the burst | Unit delays after unit 1 (ps) | Chain fc, units 1 to 31 (GHz) | RFOUT fc (GHz) | Energy (pJ) | CPU to the end of the burst (s) |
|---|---|---|---|---|---|
| as before, up to 100 ps | 70.7 to 82.4 | 6.831 | 6.939 | 0.405 | 365 |
| pacer at 15 GHz, about 7 ps | 70.6 to 72.3 | 6.997 | 6.975 | 0.519 | 471 |
| pacer at 25 GHz, about 4 ps | 70.5 to 72.3 | 7.004 | 6.990 | 0.558 | 594 |
| the same, KLU solver | 70.5 to 72.3 | 7.004 | 6.990 | 0.558 | 405 |

The `pulse` and `wake` benches now pace their firing windows at 25 GHz and use KLU. The chain from unit 1 then agrees with the slice deck within 0.1 % (7.004 against 6.998 GHz). Unit 0 alone is faster (53.6 ps), because the fire line's driver gives it a sharper input edge than a unit gives, so the chain fc that the code search trims runs from unit 1, and the bench prints the whole chain's figure beside it.

## Router skew followed the corner

With four stages on vddd (tap, buffer, then an inverter beside a pass gate, then the outputs), the start steps of even and odd units drifted apart from -22 ps at ss_hot to +29 ps at ff_cold. Scaling every device by 1.6 moved the skew almost equally at every corner, and the spread between ss_hot and ff_cold stayed at 35 to 43 ps; much of it comes from the fixed tap, whose rise minus fall changes by 14 ps between those corners. Cross-coupled inverters on the outputs (0.4/0.2 µm) or on the split nodes fought every edge and made the skew worse at low vddd (+70 and +118 ps at ff_cold and 0.7 V). Driving the shifter's pull-down source from the stop output, so that each step depended on both router outputs, still left 19 to 48 ps at the shifter node. All of these were one-off router decks at tt, ss_hot and ff_cold on the schematic.

The router now has a small first buffer after the tap (0.52/0.235 µm) and a second buffer of 1.08/0.4 µm before the split, and even units start through the inverter side of the split and odd units through the pass gate. The first buffer's NMOS width sets how much of the tap's drift reaches the split, and the second buffer's PMOS width centres the skew. The `router` bench gives start-step skews of +1.4 to +2.6 ps at tt, +2.2 to +2.4 ps at ss_hot and -2.2 to -0.9 ps at ff_cold over the band (three vddd values at each corner, about 5.9 to 8.2 GHz). The stop steps drive only dummy gates and are 72 to 89 ps apart.

## Push-pull PA without a DC path at the drain

The first window path had NMOS pull-down stacks for the even phases and PMOS pull-up stacks for the odd phases, 30 combiners and 30 driver paths, and a weak park device that held the drain at ground between pulses. The drain had no DC path, so its mean while firing was set by the balance of the two kinds of stack, and it moved with the corner. In the clean-clone CI run of 8cd636e (schematic) the whole transmitter delivered 0.756 pJ at tt, 1.530 pJ at ff_cold, 0.071 pJ at ss_hot (envelope error 27.8 %) and 0.098 pJ at ss_cold (envelope error 30.9 %, RFOUT at 6.792 GHz), for 91.7 pJ drawn at tt. The `pa` bench with ideal windows gave 0.335 pJ at ss_hot. The three attempts that kept the push-pull stacks (larger drivers, a follower park, a network reoptimized over the MIM corners) showed that this PA could not reach 1.0 pJ at ss_hot within the energy budget. They did not show that the row is out of reach.

The PA now has NMOS pull-down stacks only, for the even phases, closed by the X windows of the odd phases. The drain is biased at 0.6 V from its own pin, VPA, through the network's two coils, which carry it back up after each pull-down. Half the combiners, legs and driver paths, the PMOS stacks, the park device and the park line went with the change.

## Power-up ramp stopped on a NaN at refhi

At ss_cold every mismatch sample of the `pulse` bench stopped in the power-up of one of its search pulses with "timestep too small" at refhi (`signoff sim signoff/sonedge.toml pulse --corner ss_cold --samples 3` on acf2ab5, at 11.0, 23.7 and 24.3 ns), while the nominal run passed. refhi is a bystander. It is the first node in the deck that no source holds, and ngspice names the first node that fails its convergence test, which is every node once the solution is NaN.

We followed sample 1 at its failing code (841) in a one-off deck from 0 ns, with a wrapper around the PSP model's evaluation that logged the node voltages of every Newton iteration. The step from 11.05 ns had grown to 0.98 ns, the print step, and Newton did not converge on it. Over 66 of its 100 iterations (itl4) the combiner, PA driver and sequencer nodes swung to tens and hundreds of volts, by iteration 72 they reached 1e12 V, and from then on the solution was NaN. The step was cut again and again down to 1.25e-21 s, but every retry started from the NaN, because the PSP models read the last iterate, so the run could not recover. Whether a run meets a 1 ns step at such a moment depends on the sample and the code, which is why the nominal runs passed and the second pulse of a code search could stop where its first ran through. The failing deck of sample 2 ran through with a maximum step of 0.6 ns, and also with rshunt=1e12, which changes the step history as well.

A second pacer now holds the step under about 150 ps from 0 to 40 ns, which covers the ramp, the reset release at 25 ns and the first charge of the banks. It is a 1 GHz sine on its own capacitor, like the one over the firing window, so it reaches the pulse, wake and sleep benches alike. In one-off runs to 80 and 100 ns, the failing codes of samples 1, 2 and 3 ran through with it, and the nominal ss_cold pulse took 110 s of CPU to 100 ns against 72 s without it. With the pacer, `signoff sim signoff/sonedge.toml pulse --samples 3` ran every search to its end at ss_cold (one to three whole pulses a run, 8 to 21 minutes) and at ss_hot (two or three, 15 to 24 minutes). At tt it moved no figure of the `pulse` bench beyond the drawn energy, 91.707 against 91.710 pJ, and cost about a minute a pulse.

## Windows lost at ss_hot

In the `pulse` bench at ss_hot the first window path delivered 0.071 pJ, a fifth of what the `pa` bench gave from ideal windows. A rerun of that pulse (8cd636e, schematic) with the combiner outputs, the stack gates and the shifter nodes of units 8 to 23 saved showed why. Each leg window was only 159 to 177 ps wide against 3δ of 213 ps, because the window opened at s_k, one shifter inverter (about 65 ps at ss_hot) after d_k, and closed at d_(k+3) itself. The combiner then shortened the narrowest ones further: the window of unit 14 on X_2 came out 129.5 ps wide, and those of units 15 and 17 on X_3 and X_5 did not come out at all. Without its X window a phase's pull-down was never closed, which is the long pull-down to -0.08 V at the burst's peak. The narrow windows sat at the peak of the burst because there every leg of a step carried amplitude 15 and kicked the closing nodes, whose keepers restore them slowly.

The path was changed in several steps, each checked in the `combiner` bench at tt and ss_hot and, for mismatch, in the same deck with the kit's mismatch models and three seeds (units 6 to 17, one-off runs):

| Leg | Window at the leg, nominal ss_hot | With mismatch | Result |
|---|---|---|---|
| NAND3 with the amplitude device at the top | | | steps still moved 14.7 ps with the amplitude of the unit three places back |
| NAND2 of s_k and d_(k+3), then an inverter, then one amplitude gate per bit | 159 ps in the `pulse` bench (74 % of 3δ) | 100 to 188 ps | windows of 100 to 160 ps died in the combiner at ss_hot with mismatch; RFOUT ran at 4 to 5 GHz with 0.65 pJ in two samples |
| the same, with the router's stages after the first buffer doubled | | router steps spread 18 to 26 ps instead of 13 to 17 | not kept |
| NOR2 of d_k and s_(k+3) | 273 ps | 211 to 330 ps | windows of one phase merged (up to 1226 ps at a combiner output) |
| NOR2 with a strong NMOS on s, larger combiner stacks (0.45 µm) and amplitude gates | 265 ps, 237 ps at the combiner output | 164 to 318 ps at the combiner outputs | every window present and none merged, but the NOR2 drove the four amplitude gates itself, and their Miller charge, which depends on how many bits are set, slows its output |
| the same NOR2 with two inverters after it (kept) | 252 ps, 227 ps at the combiner output | 162 to 308 ps at the combiner outputs | every window present, none merged |

The router's own spread of 13 to 17 ps per unit at ss_hot is the limit. Doubling its first buffer or its tap as well did not lower it measurably within what twelve units per seed can resolve, and a larger tap slows the unit itself.

## First window of a Y combiner late at ss_hot

With NMOS stacks on the coil-biased drain the whole transmitter delivered 0.780 pJ at ss_hot, against 1.137 pJ in the `pa` bench (`signoff sim signoff/sonedge.toml pulse` on 89268c5, schematic, code 782 after three search trials). RFOUT peaked at 0.293 V against 0.341 V. A rerun of the kept trial's pulse (one-off deck, same code, with the combiner, driver and stack-gate nodes of units 12, 13, 18 and 19 saved) showed that the pull-down of phase 0, bit 3 conducted for 46 ps at unit 12 and 78 ps at unit 18, with the units 65.8 ps apart at both. Both are bit-3 windows of amplitude 13, but unit 12's is the first window of that combiner in the burst. Measured from the amplitude gate's output, unit 12's window reached the NAND3 output 7.8 ps later and the stack gate 20.9 ps later than unit 18's (551.8 against 530.9 ps), and the driver's four inner stages were each 2 to 4 ps slower. The X windows of units 13 and 19, whose combiner has fired every six unit delays since the start of the burst, were 3 ps apart. So the first window of every bit and phase starts its pull-down late at ss_hot, while the later windows conduct a little longer than δ, because the X drivers lag the Y drivers by about 6 ps (`driver` bench). Which stored charge makes the first window slower has not been found yet, and the row is listed.

A retuned driver pair was tried in one-off `driver` runs: the X driver's second and third stages at 6/4 and 25/8 µm and its last PMOS at 64 µm, and the Y driver's second stage at 3/1.5 µm. It matched the X and Y latencies within 1.8 ps at every corner and passed the 200 ps window at ss_hot, but the weaker last PMOS widened the X windows at the gates to 115 to 131 %. In the whole transmitter at ss_hot the burst then nearly vanished (0.051 pJ, the drain between 0.45 and 0.71 V), because an X gate stayed low across the next window of its phase. It was not kept.

## Time step of about 1 ns after a burst at ss_cold

With the power-up paced, the nominal ss_cold pulse and its first mismatch sample still stopped with "timestep too small" at refhi, at 266.4 and 267.0 ns (`signoff sim signoff/sonedge.toml pulse` on 89268c5). That is in the quiet READY phase after the first trial's burst and before the code moves for the next trial, where nothing switches and ngspice had grown its step to the 1 ns print step. It is the same divergence as in the power-up ramp, and it can meet any run at ss_cold that takes a long step. Every whole-transmitter deck now bounds its largest step to 0.4 ns (`TMAX` in the transmitter bench). With it, `signoff sim signoff/sonedge.toml pulse --corner ss_cold --samples 2` ran the nominal pulse and both samples through every search trial, and the nominal one gave 1.044 pJ at RFOUT, 0.22 % from 7.0 GHz.
