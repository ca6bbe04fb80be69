Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a case that fails in the plan as first written, with the fix that the plan or
the design took and the bench or test that covers it. Later findings on the design itself follow
the first table.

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
     - One inverter per unit (``se_unit``), sized for δ ≤ 62 ps at ss_hot and 1.1 V.
     - ``sweep`` bench at every corner (``delta_top_ps``, ``fc_max_ghz``), tabulated in
       ``doc/delay_range.md``.
   * - Router load on vddd changes with the amplitude bits, so PA edges move with amplitude while
       the unit edges do not.
     - high
     - All four router channels fire on every pulse. The routers and impulse gates now run on a
       gated copy of VDD (``se_vpl``), so vddd carries only the unit itself.
     - ``pulse`` bench prints ``chain_fc_ghz`` and ``rf_fc_ghz``. The comparison of the Gaussian,
       all-1 and all-15 tables is not built yet and is listed in ``signoff/pending``.
   * - A 60 fF C0 sags 0.4 V under the unit and router charge; a large C0 at vrefh loses the low end
       of the window.
     - high
     - C0 of about 0.73 pF (``se_c0``), precharged to vrefh or vrefl by the range bit code[9].
     - ``sweep`` covers both ranges. The printed vddd dip at ss_hot and ff_cold is not built yet
       (``signoff/pending``).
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
     - The combiner output follows its input. The PA is driven by a one-shot (``se_oneshot``) that
       fires once on each rising combiner edge, whatever the impulse width.
     - ``pulse`` bench at every corner. Counting one-shot impulses per combiner impulse is not built
       yet (``signoff/pending``).
   * - The sequencer draws about 19 pJ per pulse with a free-running FSM clock.
     - medium
     - The FSM clock is gated outside SHARE to RECHARGE.
     - ``pulse`` bench (``drawn_pj``). The sequencer shares VDD with the core, so its own share is
       not printed yet (``signoff/pending``).
   * - CI takes 1.5 to 2 times the planned CPU time.
     - medium
     - Block benches use short phases and save only measured nodes; the sweep runs every fine code
       only near the band.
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
     - The park device discharges the drain slowly (``se_pa_park``). The model's spectrum over a
       whole period is not built yet.
     - ``pa`` block bench prints the park slopes; the ``mask`` row is in ``signoff/pending``.
   * - A static impulse gate on vddd is about as slow as the unit delay, so a δ-wide impulse never
       reaches full swing at the router.
     - high
     - Confirmed on the schematic (see ``doc/failures.md``). The gate now restores the unit edge
       onto the gated VDD supply and makes a fixed-width impulse from it, and a second one-shot at
       each PA input sets the final width. The impulses now reach the one-shots at every corner,
       but the PA drivers still lose them, so the case stays open further down the path.
     - ``pulse`` bench (``gaussian_pulse`` at tt, ``pulse_corners`` at every corner), both listed
       in ``signoff/pending``.
   * - VREFL must sink about 4 pC per pulse, which a source-only host regulator cannot do.
     - medium
     - The port table in the README says that VREFL must sink current, with the figures of the
       ``pulse`` bench.
     - ``pulse`` bench prints ``vrefl_sink_avg_ua`` and ``vrefl_sink_peak_ma``.

The changes to the impulse path made while building the first cut (a single-input gate on the
gated VDD supply, routers on that supply, one-shots at the PA inputs and the present PA drivers)
have not been through such a review yet; this is listed in ``signoff/pending``.
