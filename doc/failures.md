# Design failures

Each note gives what failed, why, and what was changed. Unless a note names a bench, figures come from one-off schematic runs of a six-unit segment (unit, gate, router, combiner and one-shot) at the corner's supply for 7 GHz, made while designing and not kept as benches.

## Impulse gate on the unit supply

The first gates formed P_k from E_k and E_(k+1) on vddd, first as a NOR (even units) and a NAND with an inverter (odd units), then with sharpening inverters in front. At tt with vddd near 0.95 V the gate output peaked at 0.1 to 0.8 V and the router channel never switched. The unit edges take about as long as δ, and every gate on vddd is about as slow as the unit, so the window in which both inputs are past threshold is much shorter than δ. Loading the unit with a capacitor to slow it against the gates made the pulses work but cut the top of the range to about 6 GHz at tt.

The gate now takes only its own unit's edge. Its input inverter stays on vddd, so it switches at half the unit swing, and the following stages run on a copy of VDD that a header (`se_vpl`) switches on only while the banks share. The gate makes a fixed-width impulse from the restored edge (three inverters of delay), and the router runs on the same supply. This also answers the second review's gate case.

## Impulses widen on their way to the PA

With the new gate, the impulse grew from about 100 ps at the gate to about 150 ps at the combiner output at tt (220 ps at ss_hot), because each stage restores its node more slowly than it pulls it. Impulses of neighbouring units then overlapped by about 50 ps, which would have made the PA pull-up and pull-down conduct together. Narrowing the gate impulse below about 80 ps made it vanish in the router instead.

A one-shot (`se_oneshot`) now sits between each combiner and the PA. It fires on the rising edge of the combiner impulse, whatever its width, and gives an impulse of about 53 ps at tt, 77 ps at ss_hot and 40 to 46 ps at ff_cold. The upstream impulses may stay wide as long as the same combiner's next impulse, four units later, does not merge with them. At ss_hot the one-shot impulse is still longer than δ at 7.5 GHz (67 ps), so this corner keeps an overlap; it is listed in `signoff/pending`.

## Even and odd paths do not track over corners

The even gate needs one more restoring inverter than the odd gate, because an even unit's edge falls. With the odd gate's restoring stage lengthened to 0.16 µm the two paths match within 6 ps at tt, but the odd path is 40 ps slower at ss_hot and 7 ps faster at ff_cold. The half periods at RFOUT then alternate, which raises the 2fc line and moves the zero crossings at the slow corner. This is open, and listed.

## Sweep too slow with a 2 ps step

The first slice sweep took 44 s of CPU per code with a 2 ps print step over a 15 ns share phase. Precharging at the operating point, sharing for 4 ns (with four fingers on the coarse switches, so bit 4 settles in that time) and a 20 ps print step with trtol=1 bring it to about 3 s per code. fc moved by 0.1% against the 2 ps run, and the difference between neighbouring codes by under 0.2 MHz.

## alterparam takes one parameter a line

A sweep that set all ten code bits in one `alterparam` line changed only the first bit, so every code gave nearly the same vddd. Each bit now has its own line.

## Nets named like the benches' parameters

Inside the chain, every bank switch and C0 switch saw a floating node in place of the 1.1 V reference and VDD, so vddd settled near 0.37 V and the sleep bench read a power that was far too low. The benches define the parameters vdd, vrefh and vrefl, and ngspice replaced a node of the same name with a new node `{vrefh}` once the subcircuit sat two levels down (the three-slice sweep, one level down, was not affected). The supply and reference nets of every subcircuit are now named vpwr, refhi and reflo.

## PA drivers lose the impulse

The first PA drivers were tapered chains from each input to weight-scaled output devices (1, 2, 4 and 8 slices). To keep a δ-wide impulse alive, every stage was skewed to widen it, and each slice's final gate cut it back by combining two taps two stages apart. In `benches/pa.sp` at tt only 0.027 pJ reached 50 Ω and a pull-down overlapped a pull-up for 16.5 ps; at ss_hot no impulse reached the output devices, and at ff_cold 1.94 pJ arrived but the overlap was 69 ps. The on-time was the small difference of two large delays, and a 0.1 % change of one skew ratio moved it from nothing to 65 ps.

A set-reset latch per bit and polarity came next: set by the start of its own impulses, reset by the start of any impulse of the other polarity, so only edges would travel through the tapers. The latch did not flip at tt. The ten legs of each latch loaded every input with five gates, the 50 ps input impulses then peaked near 0.9 V, and the bench's neighbouring impulses overlapped at their tails, so set and reset legs fought for most of each impulse.

The present drivers are the shortest path that we could make: a NOR per bit and polarity merges the two phases (and holds the devices off during park), and each weight-1 cell has a two-stage pull-down and a one-stage pull-up driver with smaller output devices. This still does not deliver 1 pJ at tt. The structural fix is to form the impulse only at the last stage, from edges that have already travelled through the tapers, for example by selecting each bit's static amplitude data with slow binary phase signals and gating the result with the 7 GHz parity square wave at the output driver. It is not built yet and is listed in `signoff/pending`.
