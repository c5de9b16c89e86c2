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
       ladder, Iref = (vdd/2)/Rref, Icp = 8 uA x (12 + code), now 0.5 Iref x (12 + code) after finding 14.
     - pump bench (tap voltages, Icp against code and vctrl); the
       loop_bandwidth and phase_margin rows (model bench, every corner).
   * - 2
     - One window enable gated counters on both edges, so both counts were
       equal and the trim quantisation was twice its budget.
     - serious
     - One 13-bit counter on the rising edge of the toggle output.
     - Logic bench counter case (a window of known frequency, count within
       one); divider bench at
       N = 8 checks the toggle on transistors.
   * - 3
     - The taps charged C1 through a high-value divider, so each tap move
       took 8.7 us and lock from enable passed 50 us.
     - serious
     - Unity-gain tap buffer in the bias block drives vctrl.
     - pump bench prints tap_settle_us into the loop filter; the
       lock_from_enable rows (model bench, every corner).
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
     - Logic bench cases with targets above band 0 and below band 15
       (cal_fail, no lock) and with stale codes.
   * - 7
     - The well bias aimed at vdd - 0.4 V, and switching transients would
       pass 400 mV.
     - serious
     - Forward bias of 0.25 to 0.3 V while the PMOS conduct, held at or
       below 0.35 V by the divider's ratio and the PMOS over its upper
       resistor, with no clamp device (a diode-connected PMOS clamp took
       only 10 to 20 mV off the peak).
     - The prescaler_well_bias row (at most 400 mV) and the project row
       prescaler_well_peak (at most 350 mV) at every corner on the
       extracted layout, 300 to 330 mV, and 286 to 347 mV at the crossings
       (records prescaler_fast_extracted, prescaler_ff_wcs_extracted).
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

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The VCO bench measured an oscillator still drifting 0.5 % with a
       12 ns time constant, so band tables and presets read half a step low.
     - serious
     - The tail mirror's gate is driven by a 385 uA diode through a PMOS
       copy, and the bench measures 5 ns after its kick.
     - vco_settle bench against a 60 ns run, within 0.02 % at typical,
       slow and fast (records vco_settle_typical, vco_settle_slow,
       vco_settle_fast); the vco rows with the settled frequencies.
   * - 11
     - vctrl carried 58 mV of the tank's second harmonic, which the VCO
       bench did not see.
     - serious
     - The VCO bench drives vctrl through the loop filter block. The
       varactors sit behind 1.35 kohm and 0.25 pF inside the VCO, and C2 is
       0.28 pF so that vctrl carries 1.28 pF (0.71 pF and 1.71 pF since
       finding 22).
     - vco bench figure vctrl_ripple_mv (2.2 to 3.6 mV); the model bench
       measures the capacitance on vctrl.
   * - 12
     - The prescaler's wells stay forward biased while their PMOS hold.
     - serious
     - An NMOS switch at the foot of each well divider, driven with the
       hold switch from clkb, the complement of clk from a second driver on
       the other tank node. An always-on PMOS over each upper resistor
       deepens the bias at slow and eases it at fast.
     - The project rows prescaler_well_holding (at most 30 mV) and
       prescaler_well_conducting (at least 200 mV) at every corner on the
       extracted layout: 18.4 to 26.1 mV holding and 215 to 285 mV
       conducting, and at the crossings 14.9 to 26.4 mV and 202 to 290 mV
       (records prescaler_slow_extracted_attempt3,
       prescaler_typical_extracted_attempt3,
       prescaler_fast_extracted_attempt3 and the five crossing records
       prescaler_*_extracted_attempt3).
   * - 13
     - The latches have no room for their wiring.
     - serious
     - Wire estimates of 2 fF on every latch and output node, a third
       driver stage for a square clock, wider clocked loads, then the
       extracted layout in every bench that holds the prescaler.
     - Before layout the prescaler divided at 6.0 GHz at slow with the
       estimates (record prescaler_slow_wired). The first drawing divided
       up to 5.7 GHz at slow (record prescaler_slow_extracted_top). The
       compact drawing, with the x1 inverter beside mp2c and mp3d against
       the mc race at fast, divides at 4.5 to 5.3 GHz at every corner and
       crossing and holds the modulus up to 6.1 GHz at slow, which meets
       the project row prescaler_top_speed (records
       prescaler_slow_extracted_attempt3,
       prescaler_slow_extracted_top_attempt3).
   * - 14
     - The trim centred the bandwidth low and its code range missed the
       fast corner's lowest band.
     - serious
     - Pump unit 0.5 Iref (Icp 121 to 273 uA at typical), K scaled by N and
       by the trim window. K was 420 for 2.0 MHz at typical from the pump's
       DC current, and was 368 once the model took the pump's larger gain
       under short pulses (1.15 at typical, 1.31 at fast). It is 491 with
       the filter of finding 22.
     - loop_bandwidth rows at every corner (model bench, 1.84 to
       2.39 MHz in records model_typical, model_slow and model_fast);
       logic bench cases for the fast corner's lowest band with a count one
       low and for a 2048-cycle trim window; pump_current and pump_mismatch
       rows.
   * - 15
     - The last neighbour compare could pick the farther band.
     - serious
     - The last compare uses windows twice as long (512 cycles).
     - Logic bench cases with targets 0.3 and 0.5 step from a band, and the
       planted fault logic_far_neighbour; the drift run (record drift),
       which misses and is listed.
   * - 16
     - A loop pinned just beyond its band declared lock.
     - serious
     - 256 quiet reference cycles before lock, and a loss of lock within
       two windows of the declaration counts as a failed attempt.
     - Logic bench case with a target just beyond the band's reach;
       relock_after_n_change rows with stale codes (41.3 to 41.6 us).
   * - 17
     - The model's VCO table held only the taps, so Kv at the lock point
       read about 11 % high.
     - serious
     - Seven control voltages in the bands the search can reach at the
       corner, mid alone in the others, flat beyond the pump's compliance.
     - model bench, which prints the band table it gave the model;
       loop_bandwidth rows.
   * - 18
     - The cycles run did not start in lock, so one of its runs corrected
       the wrong way on a good circuit.
     - serious
     - One open loop held until the oscillator runs at N times the
       reference within 30 ppm, then a lead and a lag run closed 50 ps
       either side of it and judged against each other, in one unbroken
       transient each.
     - lock_sign rows, the phase error printed at every cycle, and the
       project row cycles_close_error (0.6 ps at typical, record
       cycles_typical).
   * - 19
     - The whole run did not fit a machine of two cores.
     - serious
     - The zero-offset and N = 31 cycles runs went, the divider bench
       keeps N = 8 and 31, and every bench prints cpu_s. The lag run goes on
       in a forked copy of the open loop's process instead of running it
       again. The settling run takes 140 cycles, KLU solves the whole-loop
       and settling decks, and the block measurements, pfd, pump and
       prescaler runs are shorter.
     - The CPU figures in the README. The whole run took 167.7
       CPU-minutes, faults included (record signoff_ci5), against 240.03
       in record signoff_ci4.
   * - 20
     - ``make loop`` never settled, because the oscillator's warm-up acted
       as a frequency step.
     - serious
     - The loop closes only once the open-loop oscillator has settled at
       N times the reference, and the run goes on until the wander limit
       is met.
     - Records loop_typical, loop_slow and loop_fast, settled after 50, 60
       and 50 reference cycles, with the model compared in
       loop_typical_model, loop_slow_model and loop_fast_model.
   * - 21
     - A 2048-cycle trim window clipped the code.
     - minor
     - K is scaled by the trim window too.
     - Logic bench case with a 2048-cycle trim window.

Findings of the review of the logic, model and corners
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With K = 368 every corner trimmed to code 1 or 2, so a count
       difference above 32 clipped the code at 0 and set cal_fail on a good
       part.
     - serious
     - The zero resistor at 12.4 kohm, C1 at 25.7 pF and vctrl at 1.71 pF
       (C1 and C2 raised by 4/3, so R x Icp and the time constants hold at a
       code near 6), and K = 491.
     - Project rows trim_code_low and trim_code_high on the model bench,
       which takes Kv between the measured taps in every band the search
       can pick at N = 32 and 31 and applies the trim's formula before the
       clip, at every corner and crossing.
   * - 23
     - Three of five slips planted in the logic passed the logic bench.
     - serious
     - Every trim's code is checked against clip(round(K / kvcount) - 12, 0,
       15), with K = 491 scaled by N and by the window, and kvcount against
       the counts that the case's table feeds, within two. After each change
       of N with stored codes, band and code must equal those of that rate's
       calibration. With the pump held and lockwin low, a VCO moved by 0.6
       counts a window must keep lock and one moved by 1.7 counts must lose
       it. That case found lock declared again one cycle after such a loss,
       which the sequencer no longer does.
     - Logic bench cases trim_rounding, relock_codes_differ and count_loss,
       and the trim_code, trim_counts and stored_codes checks on every case
       that trims. The three slips are patches under ``tests/cases``, and
       ``tests/test_logic_slips.py`` shows each caught by its check.
   * - 24
     - The whole loop settles 45 ps away from the settling run.
     - serious
     - Not done yet. The cause is to be isolated by a run of its own.
     - Listed in ``signoff/pending`` (pump_lock_offset). The spur bench
       takes the whole loop's net charge a cycle into its ripple (record
       spur_slow).
   * - 25
     - Halving the settling run's 50 ps step moved the fast corner's
       settled error from -21.4 to -14.8 ps.
     - moderate
     - The settling run takes a largest step of 25 ps. At fast, halving it
       to 12.5 ps moved the settled error from -10.7 to -9.8 ps and the
       wander from 1.4 to 1.6 ps.
     - Records settling_fast_step25c and settling_fast_step12c, with the
       loop filter of finding 22.
   * - 26
     - A temperature move after calibration can take vctrl out of range,
       and the VCO follows the supply.
     - serious
     - Not done yet. A lock point nearer mid, Kv held over a wider vctrl
       range and a VCO current that does not follow vdd.
     - ``make drift``, listed in ``signoff/pending``
       (drift_after_calibration).
   * - 27
     - ``make model-verilator`` failed on a clean clone, because its build
       folder's parent did not exist.
     - minor
     - Every target makes its own folders.
     - Each target of the README run once from a clean clone, with its exit
       code (record readme_targets). ``make vco-plot`` failed there on
       relative include paths and passed once they were absolute (record
       readme_targets_vco_plot).
   * - 28
     - The prescaler holds two ideal ammeters, which LVS cannot match.
     - serious
     - The ammeters and the stand-in capacitors are gone from the
       schematic; the bench gives the drivers and the prescaler their own
       supplies and prints their power, and the wells are judged by their
       voltage.
     - The prescaler's LVS in ``signoff/prescaler.toml`` (38 devices and 6
       ports match).
   * - 29
     - The parts still to build do not fit the CPU budget.
     - serious
     - The earlier cuts (the cycles run's lead and lag from one open loop,
       the settling run's cycles, the model bench's measurements) left room,
       and the Verilator builds compile at -O1. With the flow, noise and
       spur benches, the bring-up and the fourth fault, the benches' own
       figures add up to 172.9 CPU-minutes for both configurations, faults
       included, and ``time`` gave 174.9 for the whole ``.ci/run``.
     - The CPU figures of the README, from the clean-clone run of record
       signoff_ci10.
   * - 30
     - The README is a run log as much as a user guide.
     - minor
     - The README keeps the design, results, ports, registers and getting
       started, and the verification narrative is in
       ``doc/verification.md``.
     - The README (21 kB, most of it the tables of results, registers and
       benches) and ``doc/verification.md``.

Findings of the review of the built specification
-------------------------------------------------

The first release was read again as built, with short runs in copies. Findings
31 to 35, 46, 49, 51 and 52 are fixed in the calibration logic, the model, the
bring-up code and the Makefile. The others stay open, each under a row of
``signoff/pending``, until the VCO's bias, the prescaler's wells and offset, and
the integration views are built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - At ss, -40 C, 1.14 V the neighbour compare keeps band 9, nearer at
       mid but ending at 4.9989 GHz, and the trim closes the loop on it.
     - serious
     - The faster neighbour is counted at the lo tap and the slower at the
       hi tap, and the band with the larger reach past the target is kept.
       The reach test is repeated with the trim's tap counts.
     - Logic bench cases on that crossing's VCO table at 0, +-100, 200 and
       400 ppm (locks on band 8 from -400 to +200 ppm, a clean cal_fail at
       +400 ppm, record search_ss_cold_low_reach), and the model bench at
       the crossing, which locks on band 8 (record model_ss_cold_low).
   * - 32
     - A loop pinned beyond its band is declared locked again and again, and
       manual mode and auto_relock never time out.
     - serious
     - The lock wait times out in every mode and sets cal_fail in manual
       mode. auto_relock restarts at most twice. Without it a loss leaves
       lock low until the next start.
     - Logic bench cases for manual mode, auto_relock and a loss without it,
       on a band that cannot reach.
   * - 33
     - The asynchronous count reaches the logic of 79 clk_logic flip-flops.
     - serious
     - The count is loaded into a holding register in the last read cycle,
       and only that register reaches the logic.
     - Fan-in check on the synthesized netlist in the RTL tests, with a
       planted copy that it must catch, and the logic bench.
   * - 34
     - The bring-up code checks lock once, 10 us after it, and every failure
       looks alike.
     - moderate
     - It polls lock and loss_of_lock for 100 us, returns a code for each
       failure and clears enable after one.
     - Bring-up at both rates, and a run on a VCO table that cannot reach
       the target, which must return the cal_fail code.
   * - 35
     - The parameter sets of the logic bench and the bring-up were made
       before the prescaler was redrawn, and nothing notices.
     - moderate
     - Each set carries the hash of the blocks and benches that made it, and
       the logic bench and the bring-up stop when it differs.
     - Provenance tests on a changed copy, and the sets made again from the
       model bench.
   * - 36
     - The VCO's phase noise, -96.2 dBc/Hz at 1 MHz, is its bias chain's.
     - serious
     - Open. The tail's gate is to be filtered and its mirror ratio cut.
     - Locked row vco_phase_noise, in ``signoff/pending``.
   * - 37
     - The VCO pushes by -0.92 GHz/V, and the estimates leave the supply
       out.
     - serious
     - Open. A VCO current that does not follow vdd, and a supply model in
       the noise and spur benches.
     - Locked row vco_pushing, in ``signoff/pending``.
   * - 38
     - The pump's noise is scaled by the duty where slow noise scales by its
       square.
     - moderate
     - Open. The windowed density is to be summed over the window's
       harmonics.
     - Noise bench, in ``signoff/pending`` (noise_pump_window).
   * - 39
     - The spur bench cancels an unexplained charge with a bench current.
     - serious
     - Open until finding 45 names the cause.
     - Spur bench, in ``signoff/pending`` (spur_aim).
   * - 40
     - The noise bench's lock point is not the trimmed loop's, and two of its
       checks cannot fail.
     - minor
     - Open.
     - Noise bench, in ``signoff/pending`` (noise_lock_point).
   * - 41
     - The extracted wells carry no junction to the substrate.
     - serious
     - Open. Each well's junction is to be added from its drawn area and
       edge.
     - Prescaler rows on that netlist, in ``signoff/pending``
       (prescaler_well_junction).
   * - 42
     - Mismatch on the extracted prescaler runs only where its margins are
       wide.
     - serious
     - Open. Ten samples at slow, 5.3 GHz and at fast, 4.5 GHz.
     - Locked rows prescaler_mismatch_slow_top and
       prescaler_mismatch_fast_bottom, which run in CI now.
   * - 43
     - The layout fault is not a designer's slip.
     - minor
     - Open. A one-line slip, the well gap set to zero.
     - Layout fault of the prescaler's configuration, in ``signoff/pending``
       (fault_layout_slip).
   * - 44
     - The plan promised a well clamp that the design does not have.
     - minor
     - The plan says that the divider ratio holds the peak.
     - Prescaler bench, well_forward_mv at every corner.
   * - 45
     - The whole loop ends about 45 ps from zero, and the cause is unknown.
     - serious
     - Open. A run that saves the pump's charge each cycle, then half-swaps.
     - ``signoff/pending`` (pump_lock_offset).
   * - 46
     - ``make loop``, ``make model`` and ``make crossings`` stop on a fresh
       clone because the prescaler's GDS is missing.
     - serious
     - Every target that simulates the prescaler depends on
       ``prescaler-gds``.
     - Every README target run from a fresh clone by
       ``benches/targets.py``, with its exit code recorded (records
       readme_targets_17 and readme_targets_17_noise_plot). Each exits 0 or
       is stopped once its ``signoff sim`` has started, the GDS built where
       it simulates the prescaler, except ``make vco-plot``, which stops on
       the pushing row not built yet and is listed in ``signoff/pending``
       (readme_target_vco_plot). ``make noise-plot`` failed in the first of
       those runs and now runs the budget first.
   * - 47
     - The datasheet says every row is met and leaves out the limits inside
       the operating range.
     - serious
     - The datasheet lists the rows of ``signoff/pending`` under the
       project's own keys. Labels from the records are still open.
     - Datasheet tests of that section; ``signoff/pending``
       (datasheet_limitations).
   * - 48
     - No view carries the IP's ports.
     - serious
     - Open. A SystemVerilog view of the whole IP and a top SPICE netlist.
     - ``signoff/pending`` (integration_views).
   * - 49
     - The band resets to 0, lockwin is sampled every other reference cycle,
       the count clock is the 5 GHz target's, and the slack row mixes two
       kinds of path.
     - minor
     - Band resets to 8, lockwin is seen every reference cycle, the count
       clock is the fastest band's, and the flow reports synchronous and
       crossing slack apart. BAND and PUMP read back the codes in use, as
       the README says.
     - Logic bench, RTL tests and the flow bench's figures.
   * - 50
     - A fixed tail current needs headroom that 1.14 V does not give, and a
       pushing row at the mid tap hides part of the pushing.
     - serious
     - Open. The row holds vctrl fixed, and the swing is held against vdd.
     - Locked row vco_pushing, in ``signoff/pending``.
   * - 51
     - A reach judged at the taps alone would fail good parts at slow, where
       bands overlap by 0 to 7 % of a step between the taps.
     - serious
     - The reach is estimated beyond the taps from the counts at mid and at
       the tap, and cal_fail is set only where no band reaches the target
       with the drift's room.
     - Locked row calibration_sweep, 0 at every corner (record
       signoff_ci11); at ss, -40 C the sweep ends 7 and 2 targets in
       cal_fail, listed in ``signoff/pending``
       (calibration_sweep_cold_crossings).
   * - 52
     - The rates' own targets lock near mid at slow while parts with bands a
       little higher lose lock on a move to -40 C.
     - serious
     - A calibration sweep of the reference over +-0.7 % in 15 steps, with a
       temperature ramp at every target.
     - Locked rows calibration_sweep and hold_over_temperature, 0 at every
       corner, with 19.1 mV of vctrl headroom at slow at the least (record
       signoff_ci11).
   * - 53
     - The phase-noise row was budgeted against Leeson, not against the
       bench's own tank.
     - moderate
     - Open. The bench prints each source's share after the filter.
     - Locked row vco_phase_noise, in ``signoff/pending``.
   * - 54
     - A tail filter with a start-up bypass alone lets every band switch move
       the count.
     - moderate
     - Open. The bypass stays closed through the calibration.
     - Model bench codes with the filtered VCO, with finding 36.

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
     - ``make drift`` (record drift). vctrl leaves the range over
       temperature at slow and fast and over supply at every corner, which
       is listed in ``signoff/pending`` (drift_after_calibration).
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
     - The logic clock is brought out as a port and the register port is
       sampled on it; the flow constrains it to that clock.
     - clk_logic is an output of the IP and the register port is sampled
       on its rising edge (``rtl/laoclockgen_registers.sv``); its input
       constraint comes with the flow, listed in ``signoff/pending``.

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
       (tap_settle_us). The logic waits 0.8 us after each tap move.
     - pump bench prints tap_settle_us (0.63 us at slow); lock_from_enable
       rows (model, 34.0 to 34.7 us).
   * - B
     - After the VCO starts, its frequency drifts by about 0.4 % over
       50 ns while the tail and tank common mode settle, so a ten-cycle run
       cannot start exactly in lock.
     - minor
     - Removed at its cause with finding 10. The cycles run starts both of
       its runs from one open loop held at N times the reference.
     - vco_settle bench; cycles bench, close_error_ps.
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

Found in the documents
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - F
     - README and datasheet implied lock over any supply move after
       calibration, a power-down by enable, and the lock times with the
       long windows.
     - moderate
     - Each document states the limit.
     - ``signoff/pending`` (drift_after_calibration).
