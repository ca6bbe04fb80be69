Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a case that fails in the plan as first written, with the fix that the plan or
the design took and the bench or test that covers it. A finding whose bench or test is not built
yet says so and stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A two-inverter delay unit is about 80 to 90 ps at ss_hot with vddd at 1.1 V, slower than the
       66.7 ps that 7.5 GHz needs.
     - high
     - One inverter per unit (``se_unit``), whose output drives only the next unit and the
       router's small tap inverter.
     - ``sweep`` bench of ``signoff/sonedge_slice.toml`` at every corner (``delta_top_ps``,
       ``fc_max_ghz``), tabulated in ``doc/delay_range.md``.
   * - Router load on vddd changes with the amplitude bits, so PA edges move with amplitude while
       the unit edges do not.
     - high
     - Routers carry no gating at all. Each router output drives one 2 µm gate of its unit's step
       shifter (``se_shift``), which moves the step onto VDD, so neither the code nor the
       amplitude changes a router's load.
     - ``combiner`` bench (change of the start step's delay between amp 0 and 15 in the
       neighbouring unit). The ``pulse`` bench prints the chain fc beside the RFOUT fc. The
       comparison of the Gaussian, all-1 and all-15 tables in the ``pulse`` bench is not built
       yet (``signoff/pending``).
   * - A 60 fF C0 sags 0.4 V under the unit and router charge; a large C0 at vrefh loses the low end
       of the window.
     - high
     - C0 of about 0.73 pF (``se_c0``), precharged to vrefh or vrefl by the range bit code[9].
     - ``sweep`` covers both ranges. The ``pulse`` bench prints every unit's supply droop over its
       own firing at every corner (``vddd_dip_max_mv``, 19.4 mV at tt).
   * - Three transmission gates add about 1 fF to each fine bit node, so the 7 to 8 fine step goes
       negative.
     - high
     - Fine-bank switch fingers follow each bit's weight; Cf is about 4.5 fF and C_Σ about 1.5 pF.
     - ``fine`` bench, 32 mismatch samples (``step_min_mhz``).
   * - Wake misses 100 ns: a trig sent with en is lost and the banks need precharge after sleep.
     - high
     - Banks stay precharged in sleep; en and trig are synchronised in parallel and a trig edge is
       held pending.
     - ``logic`` bench (trig with en, before en, around ready) and the ``wake`` bench at every
       corner.
   * - With the clock stopped, en low never reaches SLEEP, and a power-up without rst_n leaves a
       random state.
     - high
     - en low or rst_n low forces the SLEEP levels asynchronously, share opening before precharge
       closes.
     - ``logic`` bench and its reset test (``benches/logic/tb_se_sequencer_reset.sv``).
   * - A self-timed combiner cannot track δ: it fires twice at ff_cold or overlaps the PA devices at
       ss_hot.
     - high
     - No node is used twice in a pulse. Each unit's start step pulls its own precharged shifter
       node once, and the legs and combiners are static gates on VDD, so a window ends only when
       the shifter node of unit k+3 falls. The PA drivers set the break-before-make gap. This
       departs from the reviewed plan's feedback combiner (``doc/failures.md``), and the review of
       the window path below covers it.
     - ``combiner`` bench (windows on every one of the 30 outputs, window widths, and the overlap
       of pull-down and pull-up windows, at tt, ss_hot and ff_cold); ``driver`` and ``pa`` benches
       print the overlap of the pull-down and pull-up stacks.
   * - The sequencer draws about 19 pJ per pulse with a free-running FSM clock.
     - medium
     - The FSM clock is gated outside SHARE to RECHARGE.
     - ``pulse`` bench (``drawn_pj``). The sequencer shares VDD with the core, so its own share is
       not printed yet (``signoff/pending``).
   * - CI takes 1.5 to 2 times the planned CPU time.
     - medium
     - Block benches use short phases and save only measured nodes; the sweep runs only the codes
       whose fc can fall in 6.5 to 8.0 GHz, on a shorter deck, and the whole-transmitter benches
       start powered up instead of from an operating point.
     - ``doc/cpu_time.md``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Parking the PA drain at the end of a pulse is a fast step that radiates lines at 1.5 and
       3.5 GHz above the mask, which a pulse-only spectrum never shows.
     - high
     - The park device is weak (``se_pa_park``, 0.15/1 µm), so the drain settles slowly. The
       model's spectrum over a whole period is not built yet.
     - ``mask`` row, in ``signoff/pending`` until the model exists.
   * - A static impulse gate on vddd is about as slow as the unit delay, so a δ-wide impulse never
       reaches full swing at the router.
     - high
     - Confirmed on the schematic (see ``doc/failures.md``). The impulse gates are gone: routers
       give steps, and the δ-wide half cycle exists only inside the PA stacks.
     - ``router`` and ``combiner`` benches; ``pulse`` bench (``gaussian_pulse`` at tt).
   * - VREFL must sink about 4 pC per pulse, which a source-only host regulator cannot do.
     - medium
     - The port table in the README says that VREFL must sink current, with the figures of the
       ``pulse`` bench.
     - ``pulse`` bench prints ``vrefl_sink_avg_ua`` and ``vrefl_sink_peak_ma``.

Review of the impulse path
--------------------------

The first cut showed that δ-wide impulses die in this kit, and the plan was changed to steps and
windows three unit delays wide. That change was reviewed by one reviewer who had only the
specification and the plan, and two more faults were found by rerunning the first cut's benches.
The netlists follow the changed plan. Where a target is not met yet, the figure is in the
README's results and the row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With a plain two-inverter router, an even unit's rising step comes one stage after its
       edge and an odd unit's two stages after, so α half cycles grow to about 145 ps and β half
       cycles vanish.
     - high
     - ``se_router`` gives both polarities from one stage, an inverter beside a pass gate, after
       the tap and two buffers, and every start and stop comes from that stage.
     - ``router`` bench (even and odd start and stop steps after t_k, three vddd values, tt,
       ss_hot and ff_cold); ``pulse`` bench prints every drain half cycle.
   * - α stacks need Y true and β stacks need Y inverted; one extra inverter on one side makes
       half cycles of about 105 and 17 ps.
     - high
     - Every path starts at the combiner's complement output, so no combiner needs two matched
       outputs. The drivers take five to seven stages, set so that each path reaches its gates at
       the latency the hand-over needs; this departs from equal stage counts, and the review of the
       window path below covers it.
     - ``driver`` bench (latency of each path, both hand-over gaps, window widths).
   * - Unit 31's pull-up is closed by X_2, whose next leg would be an end unit with no legs, so
       the last half cycle lasts 3δ; routers 0 to 2 and 32 to 34 carry fewer leg gates.
     - high
     - Four end units (32 to 35) as full slices; unit 32 has an X_2 leg; the sixth leg slot of
       phases 2 to 5 and dummy legs on shifters 0 to 2 give every step five leg inputs.
     - ``pulse`` bench prints every drain half cycle and the last one.
   * - X legs had two devices and Y legs three, and a zero amp bit at the foot halved the start
       device's gate load.
     - medium
     - Every leg is the same static NAND3 (``se_leg``) of the step, the shifter node of unit k+3
       and the amp bit, which is tied high in X legs. The amp bit sits on VDD behind the shifter,
       so it changes no router load.
     - ``combiner`` bench at tt, ss_hot and ff_cold, amp 0 and 15 in adjacent units.
   * - With six phases of stacks on the drain, energy falls about as the square of drive current,
       so 1.6 pJ at typical gives under 1 pJ at ss_hot.
     - medium
     - Stacks sized against the drain budget of C1; the ``pa`` bench runs at ss_hot.
     - ``pa`` bench at tt, ss_hot and ff_cold; ``pulse_energy`` in ``signoff/pending`` with its
       figure until met.
   * - The three-slice bench drove its measured units almost from an ideal edge and read δ 15 %
       short (7.01 GHz against 6.07 GHz in the chain at the same vddd).
     - high
     - ``sonedge.decks.slice_deck`` drives the measured pair through three lead-in slices at the
       same code and loads it with a sixth slice and a dummy unit. Part of the remaining gap was
       the whole-transmitter run's time step (``doc/failures.md``); with it bounded over the burst,
       the chain from unit 1 ran 0.09 % above the slice deck at tt.
     - ``pulse`` bench prints ``chain_slice_error_pct``; ``sweep`` and ``fine`` use the same deck.
   * - A code search on a separate deck has its own mismatch draws, so pulse_corners can never
       hold with samples.
     - high
     - The ``pulse`` bench now searches inside the transmitter's own session: each trial is a whole
       pulse at one code, set with alterparam and reset, and the next code comes from that
       pulse's chain fc. A slice deck gives only the starting code and the slope.
     - ``pulse_corners`` with three samples at every corner; the bench prints each trial's code
       and chain fc.

Review of the window path as built
----------------------------------

The window path departs from the plan's feedback combiners (``doc/impulse_path.md``), so it was
reviewed once more by one reviewer who had only the specification, the plan and that document. The
review worked by reading, with delays from the kit's standard-cell Liberty tables and currents from
its model files; nothing was simulated. Each finding below was checked against the netlists, and
where a bench already measures the case its figure is given.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In RECHARGE arm fell half a cycle before fire, so every shifter's precharge device fought its
       pull-down, which the start step still held on, until the return edge arrived. The reviewer
       put it at 11 to 20 pJ per pulse; the VDD energy over those 6 ns was 13.9 pJ at tt in the
       clean-clone run of 00e83b8.
     - high
     - arm now stays high through the first RECHARGE step, so fire falls first and each shifter
       is released by its own falling start step before the precharge opens. A PMOS gated by the
       start step, as proposed, cannot turn off: the step swings only to vddd (0.65 V at ff_cold)
       against a 1.32 V VDD.
     - ``logic`` bench (fire falls half a cycle before arm); ``pulse`` bench at tt, where VDD
       gave 0.34 pJ over those 4 ns. When arm then fell, every shifter node was precharged at once
       and the legs raced, which drew 16.7 pJ within 2 ns. The shifters are now precharged three
       units at a time in chain order (``se_order``), and the ``combiner`` bench counts no window
       after arm falls at tt, ss_hot and ff_cold.
   * - The X drivers carry 15 closing gates and the Y drivers only 2^b stacks, so X is the slowest
       path and a pull-down opens 37 to 124 ps before the pull-up before it closes.
     - high
     - With the push-pull PA every Y driver saw eight stack gates (the rest dummy stacks) and the
       drivers were retuned to equal latency. The NMOS-only PA that replaced it has one Y driver
       cell on four stack gates for every path and an X driver on 15 closing gates matched to it
       (next section, first finding).
     - ``driver`` bench at the four corners (next section).
   * - The leg window runs from s_k, one shifter inverter after d_k, to d_(k+3) itself, so it is
       3δ less one inverter delay, and the stacks of the leg and the combiner change its width
       by amounts that do not track δ.
     - high
     - The leg is now a NOR2 of d_k and s_(k+3), so the window opens one shifter inverter
       earlier, and its NMOS on s sets how much of that inverter the window keeps. The combiner
       outputs are 95.5 to 99.9 % of 3δ at tt, ss_hot and ff_cold (``combiner`` bench). Router
       mismatch still spreads the widths by 20 to 28 ps at ss_hot (design failure notes).
     - ``combiner`` bench, window widths at tt, ss_hot and ff_cold.
   * - The chain is about 1 mm long and a combiner's six legs span most of it; unmatched routes
       would skew the latency along the chain by about 1.5 ps a unit and move RFOUT's fc by about
       2 % from the chain's.
     - high
     - Open until the chain is drawn: the estimated wire loads are the same for every unit. The
       routes from the shifters to the combiners must be length-matched.
     - ``pulse`` bench (chain fc beside RFOUT fc); listed in ``signoff/pending``.
   * - Per-edge mismatch in the routers and shifters at ff_cold scatters energy into a floor and
       lines at fc ± fc/3 that the mask can see, and the model carries only unit-delay draws.
     - medium
     - Open: the model and its spectrum are not built.
     - ``mask`` row, in ``signoff/pending``.
   * - Even and odd start steps come from a PMOS-driven rise and a pass-gate fall, whose ratio
       shifts by 18 % between ss_hot and ff_cold, about 9 ps against 3 ps.
     - medium
     - The router now has two buffers before its split, sized so that the start steps of even and
       odd units stay within 2.7 ps over the band at tt, ss_hot and ff_cold. The stop steps, which
       now drive only dummy gates, are 72 to 89 ps apart.
     - ``router`` bench at tt, ss_hot and ff_cold.
   * - park holds the drain at VSS, so unit 0's pull-down moves nothing, and the pulse ends high
       after unit 31, which gives park a second step in RECHARGE.
     - low
     - The park device is gone: the coils hold the drain at VPA between pulses.
     - ``pulse`` bench, drain half cycles.

Review of the NMOS output stacks on a coil-biased drain
-------------------------------------------------------

The push-pull PA of the first window path could not deliver 1 pJ at the slow corners, so the plan
moved to NMOS pull-down stacks only, with the drain biased at 0.6 V through the network's coils from
a pin of its own, VPA. The change was reviewed by one reviewer who had the specification, the locked
limits and the plan; the review worked by reading, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y paths of bits 0 to 3 drive 1, 2, 4 and 8 stacks. Padding every path to eight stacks puts
       36 % of the gate charge on dummies, and per-bit drivers came out 10 to 37 ps late at
       ss_hot, so the coils' drop and the bias droop take 1.2 pJ down to about 0.85 pJ at ss_hot.
     - high
     - One Y driver cell (``se_drive_y``) drives four stack gates on every path: bit 3 is two
       paths from its combiner, bit 1 carries two dummy stacks and bit 0 three, and every
       combiner output drives two driver inputs (``se_drive_dummy`` where the bit has one path).
       The X driver (``se_drive_x``) into 15 closing gates is matched to it.
     - ``driver`` bench at tt, ss_hot, ff_cold and ss_cold: the bit paths of one phase are within 0.3 ps of each other, but X lags Y by 5.4, 5.8, 3.9 and 9.6 ps (3.1 ps for the 214 ps window at ss_cold), against 3 ps, and the 200 ps window is lost at the X gates at ss_hot (``driver-x-path`` in ``signoff/pending``). ``pa`` bench at the four
       corners: 2.073, 1.137, 3.036 and 1.352 pJ into 50 Ω at tt, ss_hot, ff_cold and ss_cold, the drain between 0.09 and 1.12 V, the bias node's droop 29 to 54 mV (``pa-energy-margin`` and ``bias-droop`` in ``signoff/pending``). ``pulse_energy`` at every corner: 1.960, 0.780, 2.758 and 1.044 pJ at tt, ss_hot, ff_cold and ss_cold in the clean-clone run of ``.ci/run`` on 7b724dd, so the row is missed at ss_hot, where the first window of each Y combiner reaches its stacks 17 to 20 ps late (design failure notes; ``pulse_energy`` in ``signoff/pending``).
   * - The burst draws 12 to 20 pC from the bias node, whose decap rings with the bond wire at
       about 680 MHz, and the ring reaches RFOUT at about -85 dBm in 1 MHz below 1.6 GHz.
     - medium
     - The bias node (``se_bias``) is decoupled by MIM behind a damping resistance near the square
       root of L/C of its feed. Every bench feeds VPA through the bond wire.
     - ``pa`` bench prints the ring 3 to 10 ns after the burst: 0.05, 0.006, 0.62 and 0.11 mV peak to peak at tt, ss_hot, ff_cold and ss_cold. The ``pa`` bench also
       prints the train's mask margins below 6.0 GHz and above 8.5 GHz: below 6.0 GHz -2.77, 0.73, -5.43 and 0.25 dB, above 8.5 GHz 6.22, 12.10, -0.17 and 9.61 dB, for the full-amplitude burst at tt, ss_hot, ff_cold and ss_cold (``full-amplitude-spectrum`` in ``signoff/pending``). The ``mask``
       row waits for the model (``signoff/pending``).
   * - With the PA on VREFL, the burst pulls VREFL down and the next SHARE samples it about 10 mV
       low, which moves back-to-back pulses by 80 to 170 MHz at ff_cold.
     - medium
     - The PA drain is biased from its own pin, VPA; VREFL carries no PA current.
     - ``wake`` bench at every corner (wake_fc_drift); ``pulse`` bench prints VPA's average and
       peak current: 81.5 µA on average over the period and 19.5 mA at peak at tt, with a droop of 25 to 59 mV at the bias pin over the four corners (same run); VREFL delivers 0.03 pJ a pulse and sinks 23.5 µA on average, and the wake rows are met at every corner (wake_fc_drift 0.46 to 7.54 MHz).
   * - The benches' CPU budget does not fit: the budgets add up to about 250 CPU minutes, and the
       measured figures to 330 to 400.
     - medium
     - The wake bench simulates only what its rows see (no combiners, drivers, PA or network); the
       pulse bench runs its search trials as pulses of one transient instead of whole runs;
       the power-up is paced so that no sample crashes.
     - Clean-clone run of ``.ci/run``: 68.4 minutes on 8 cores for 7b724dd, SIGNOFF OPEN for both configurations, with no sample crashed after the step bound of 0.4 ns; the time is over the 60 minutes of 8cd636e (``cpu-time`` in ``signoff/pending``, ``doc/cpu_time.md``).
   * - Energy drawn netted each source over the period, so a source that delivers and absorbs is
       credited with what it absorbs.
     - low
     - Each source counts only the instants at which it delivers (``sonedge.measure.energy_flow``).
     - ``tests/test_measure.py`` (a source carrying one period of a sine delivers and absorbs
       1/π of its peak power times the period each way); the ``pulse`` bench prints each source's
       delivered and absorbed energy: at tt VDD delivered 65.80 pJ and absorbed 0.35 pJ over the pulse event, VREFH 7.79 and 0.17 pJ, VREFL 0.03 and 3.56 pJ, VPA 13.53 and 1.31 pJ, so the 90.09 pJ drawn per period counts none of the 5.4 pJ absorbed (same run).
