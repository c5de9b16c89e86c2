Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and then fixed. A second reading of the plan
added five cases, none of them simulated at the time. Each failing case is
kept below with its fix and the run that covers it. A run that is still to
come is named as such, and its part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A constant-gm reference moved the trim tap spacing from 0.64x to
       1.69x of typical, so the pump code clipped at both extreme corners.
     - fatal
     - Ratio-metric reference: taps at vdd/3, vdd/2 and 2vdd/3 of an rppd
       ladder, Iref = (vdd/2)/Rref, Icp = 8 uA x (12 + code).
     - pump bench (tap voltages, Icp against code and vctrl); the
       loop_bandwidth and phase_margin rows once the model exists (to come).
   * - 2
     - One window enable gated counters on both edges, so both counts were
       equal and the trim quantisation was twice its budget.
     - serious
     - One 13-bit counter on the rising edge of the toggle output.
     - Logic bench counter case (to come with the logic); divider bench at
       N = 8 checks the toggle on transistors.
   * - 3
     - The taps charged C1 through a high-value divider, so each tap move
       took 8.7 us and lock from enable passed 50 us.
     - serious
     - Unity-gain tap buffer in the bias block drives vctrl.
     - pump bench prints tap_settle_us into the loop filter; the
       lock_from_enable row once the model exists (to come).
   * - 4
     - A target between bands locked outside taps at mid +-0.15 V, where Kv
       was 24 to 34 % below the measured average.
     - serious
     - Taps at mid +-0.2 V and at least two band steps a band.
     - vco bench prints Kv at mid and at both taps for every band.
   * - 5
     - 1.6 steps a band at typical left 28 to 33 % overlap at the slow
       corner against the 30 % row.
     - serious
     - At least two steps a band at typical.
     - vco_band_overlap row at every corner, over every band transition.
   * - 6
     - A target beyond band 0 or 15 passed calibration, and the sequencer had
       no timeout.
     - serious
     - cal_fail from the measured end step, an 8 us lock timeout with one
       retry.
     - Logic bench cases (to come with the logic).
   * - 7
     - The well bias aimed at vdd - 0.4 V, and switching transients would
       pass 400 mV.
     - serious
     - Static forward bias 0.25 to 0.3 V and a clamp at 0.35 V.
     - prescaler_well_bias row at every corner (schematic until the layout
       is drawn).
   * - 8
     - The whole transistor loop takes about 46 minutes a corner, over the
       30 minutes that CI allows.
     - minor
     - Two runs in CI: settling with a behavioural oscillator and dividers
       fitted at the corner, and ten reference cycles on transistors.
     - settling and cycles benches at every corner; ``make loop`` records
       the whole loop under runs/.
   * - 9
     - A tail copied from a constant-gm reference pushed the CML buffer
       0.4 V into triode at 1.14 V.
     - minor
     - Tail from the ratio-metric reference, rppd loads near 130 ohm,
       AC-coupled input with its own gate bias.
     - outbuf bench, project rows output_swing and output_duty at every
       corner.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At N = 31 a late MC turns a divide-by-5 into a divide-by-4, so the
       loop locks at 5 GHz and every row still passes. N = 8 never ran on
       transistors.
     - serious
     - Run the divider on transistors at N = 8, 31 and 32.
     - divider bench, project row divider_count at every corner with
       ratio 8, 31 and 32 at 5.3 GHz; cycles bench runs N = 32 and N = 31
       and adds both to count_error.
   * - 2
     - One shared well per flip-flop is forward biased while its holding
       latch's PMOS are off, and a well stuck at vdd or at a constant level
       also passes the 400 mV row.
     - serious
     - Two wells, one for the latch stages and one for the clocked output
       loads, each with its own clocked bias pair. In the ratioed flip-flop
       every PMOS conducts while the clock is low, so both are biased in
       that phase. They still hold about 200 mV while holding, which is
       listed in signoff/pending.
     - prescaler bench prints the bias in the conducting and in the holding
       phase of each well and the well current.
   * - 3
     - Calibrated cold and warmed to 125 C in lock, the varactor threshold
       alone moves vctrl by about 0.12 V, past the 0.3 step left for drift.
     - serious
     - Measure the vctrl needed at a fixed band over temperature and supply,
       and size the band coverage for it.
     - Not built yet: the drift run is listed in signoff/pending.
   * - 4
     - No figure looks at clk_p and clk_n, so a dead output buffer passes.
     - serious
     - Count VCO periods at clk_p - clk_n and bound the swing.
     - cycles bench counts at clk_p - clk_n into 50 fF and wire per side and
       prints swing_mv, bounded by the project row cycles_output_swing.
   * - 5
     - The register port is sampled on an internal 78.125 MHz clock that
       the host cannot see.
     - serious
     - To come with the logic: the logic clock is brought out as a port and
       the register port is constrained to it.
     - Not built yet: listed in signoff/pending with the logic.

Found while building the first cut
----------------------------------

These cases came up in the block benches and the loop runs. They are not
findings of the review, but each changes what the plan assumed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A
     - The plan budgets a tap move as six time constants of R x C1 in
       0.39 us, but R x C1 alone is 0.32 us at typical and 0.39 us at slow,
       so six of them take about 2.3 us. Only vctrl, driven by the tap
       buffer, settles in about 0.3 to 0.6 us.
     - serious
     - The lock-time budget must take the tap settling from the pump bench
       (tap_settle_us). To come with the model.
     - pump bench prints tap_settle_us; lock_from_enable row once the model
       exists.
   * - B
     - After the VCO starts, its frequency drifts by about 0.4 % over
       50 ns while the tail and tank common mode settle, so a ten-cycle run
       cannot start exactly in lock.
     - minor
     - The cycles run judges the lead and the lag run against a run with no
       offset, which drifts the same way.
     - cycles bench, lead_vco_ppm and lag_vco_ppm.
   * - C
     - The prescaler's wells stay forward biased by about 200 mV while their
       PMOS hold, so the bias is not yet applied only while they conduct.
     - serious
     - Listed in signoff/pending; the conducting and holding figures are
       printed at every corner.
     - prescaler bench, well_conducting_mv and well_holding_mv.
   * - D
     - The ratioed latches have no margin for wire on their state nodes:
       2 to 3 fF on x1 to x3 make the prescaler miscount at the slow corner
       at 5.3 GHz. The extracted layout will add that much.
     - serious
     - Listed in signoff/pending; a faster latch is needed before layout.
     - prescaler bench at slow, 5.3 GHz.
   * - E
     - The VCO's varactor needs its bulk at vctrl, because with the bulk at
       vss Kv fell to about 30 MHz/V above 0.8 V. The layout needs an
       isolated p-well for it.
     - minor
     - Bulk at vctrl in the schematic; the isolation goes into the layout.
     - vco bench, Kv at the hi tap of every band.
