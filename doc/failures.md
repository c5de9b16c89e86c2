# Design failures

Each entry is a version that did not work, what caused it and what fixed it.

## VCO

**Start-up gain 1.8 at the slow corner.** The tail is in triode at 1.14 V, and the PMOS pair at 0.26 um carried 336 fF of gate capacitance a device against 114 fF for the NMOS. Fix: the PMOS at 0.13 um, larger pairs, and bank switches twice as wide, which gave 2.58 at vdd/2 (2.02 remains at band 15 and vctrl = 0.25 V).

**Flat tuning above vctrl = 0.8 V (Kv about 30 MHz/V) with the varactor bulk at vss.** Body effect raised the threshold as vctrl rose. Fix: the varactor bulk at vctrl, which needs an isolated p-well in layout.

**A larger varactor cut the band cover.** With 53 um the overlap at typical fell to 46 %, because the swing dropped and the low end saturated in inversion, and 80u/0.26u was worse than 41u/0.5u. Fix: 41u/0.5u kept.

**Bands 2 and 4 at almost the same frequency.** Bit 2 had 2 units instead of 4. Fix: an 11.4 um square plate.

**"Timestep too small" at the bank's off-state plates.** PMOS pull-ups forward-biased their drain junction when the plates swung above vdd. Fix: each bottom plate goes through 21 kohm of rppd to the inverse of its bit.

**"Timestep too small" after a large initial-condition kick** (0.3 to 0.4 V). Fix: the VCO bench kicks the tank with a 30 ps current pulse and drives vctrl through 100 ohm with C2 on it.

**The VCO bench took 940 s of CPU a corner.** The bias block takes about three quarters of each time point. Fix: nine shared control points and 2.7 ns transients, 380 to 460 s a corner.

**The oscillator drifted 0.5 % for 50 ns after it started** (band 11 at vctrl = 0.6 V, typical: 4.833 GHz at 2 ns, 4.859 GHz at 50 ns). As the swing built up, the tail's drain-gate capacitance pushed the 200:1 tail mirror's gate about 8 mV off, and the 20 uA diode pulled it back with a 12 ns time constant. Holding that gate fixed gave a flat frequency from 1.5 ns. A resistor between the diode and the tail gate made the drift slower. Fix: the 20 uA is copied up through a PMOS mirror into a ten-finger diode, so the gate recovers in about 1.5 ns, and the bench measures 5 ns after its kick, within 0.02 % of a 60 ns run at every corner (records vco_settle_typical, vco_settle_slow, vco_settle_fast).

**59 mV of ripple at twice the VCO frequency on vctrl.** The varactors draw a common-mode current at 2f, and with vctrl driven through the loop filter as in the loop it put 59 mV peak-to-peak on vctrl. Fix: the varactors' control node sits behind 1.35 kohm of rppd with 0.25 pF to vss inside the VCO, which leaves 2.2 to 3.6 mV on vctrl, and C2 fell to 0.28 pF so that vctrl still carries 1.28 pF.

**The band cover was an artefact of the unsettled bench.** Band 0 at typical covered 56 MHz once settled, against 97 MHz read at 1.5 ns, so the overlap was -9.5 % at typical and -46 % with fast transistors and high passives. Fix: the tail current doubled (4.9 mA at rest), which doubled the cover.

**The low end missed with slow transistors and low passives** (4.81 GHz against 4.728 GHz). The ss varactor lifts the whole range. Fix: the bank unit from 49 fF to 56 fF and the coil recentred at 0.978 nH. A 53 um varactor and AC-coupled varactor gates were tried first and both cut the cover, and the gate-bias node of the AC-coupled version also settled slowly.

**"Timestep too small" at the start of a far-temperature table (not fixed).** The model bench at ff, -40 C, 1.26 V with high passives stopped in its VCO table at 125 C with vdd held: band 3 at vctrl = 0.25 V stopped at 37.5 fs, the transient's first step, on the supply source's current, while the other six points of the band ran (record model_ff_wcs). Every stop was at the first transient of a band's deck: a copy that ran vctrl = 0.6 V first stopped there instead. Tried, in runs not recorded: a kick starting 10 ps after time 0, and 1 Tohm from every node to ground (rshunt), each of which moved the stop to another band at the same crossing (band 1, band 2); a transient step of 1 ps, which sets a first step of 10 fs and ran through at that crossing, but stopped band 0 of the fast corner's table at 125 C in the same way; and a retry of a stopped band with the smaller step, which signoff voids, since the bench's output then reports an ngspice error. In copies of a stopped point, a smaller tolerance, more iterations, gear integration, an op before the transient, gmin, noopiter and a series resistance or a capacitor on the supply stopped too (the last moved the trouble to the varactor's gate node), while other transient steps ran through. On band 3 the frequencies of both steps agreed within 0.13 ppm at all seven points. Not fixed: the bench keeps its step of 3.75 ps, with which the three corners and the other four crossings run, and the crossing stays under crossings_model in signoff/pending. The next step is a deck that settles the varactors' internal gate nodes before the kick.

## Bias and charge pump

**Amplifier output range.** A five-transistor amplifier with an NMOS pair cannot pull its output below vctrl - Vgs near the top of vctrl, and the PMOS-pair version cannot rise above vctrl + Vsg near the bottom. The pump's replica loops lost regulation at 0.25 V or 0.95 V, and level shifters only narrowed the gap. Fix: a symmetrical rail-to-rail amplifier with a current-mirror output.

**NMOS copies move with drain voltage.** An sg13_lv_nmos copy at L = 2 um changed 8 % between Vds of 0.36 V and 0.6 V, and 13 % over 0.1 to 1.0 V even at L = 4 um, so a plain DN mirror cannot hold the 5 % current target. Fix: a DN replica loop that holds a replica leg at vctrl, and an UP-to-DN replica loop.

**Oscillating bias loops.** After the rail-to-rail change, the reference loop and the tap buffer oscillated because the mirror poles sat near 20 MHz. Fix: the reference amplifier went back to a slow five-transistor stage with a 2.5 uA tail, the buffers got 3 pF of Miller compensation and L = 1 um PMOS mirrors, and the replica amplifiers run on 2 to 2.5 uA tails with 2 pF of Miller compensation.

**Bias did not start.** With the slow reference amplifier, a start-up leg that fed the NMOS bias line left too weak a tail to pull the PMOS gate line down. Fix: the start-up leg pulls the PMOS gate line down directly.

**Shared steering switch acting as a cascode.** At vctrl = 0.95 V one shared DN switch had only 0.25 V of gate drive, and the legs' drain sat 70 mV away from the replica's, giving 2.5 % UP-DN mismatch at code 0. Fix: a steering pair on every leg with the replica's width per finger, which gives 0.25 % mismatch.

**Ripple of 14 mV and a drifting phase offset in lock.** The detector's complementary outputs cross at mid-supply, so both NMOS steering switches were nearly off at each crossing, and the DN source node fell 120 mV at every edge and kicked vctrl by about 12 mV. The PMOS switches were also twice the NMOS width, so their gate charge did not cancel (about -10 fC at turn-on). The net current, about 0.9 uA, moved with vctrl and while the dummy buffer and replica loops settled, which the settling run showed as 12.6 ps of wander. Fix: skewed switch drivers that keep one switch of each pair on through every transition, and PMOS switches halved to the NMOS width. Ripple fell to 5.1 mV and the net current to 0.2 uA, steady within about 5 nA, and the settling run's wander to 3.6 ps at typical.

**Replica loops rang in lock.** With 2 pF of Miller compensation, the pump's DN and UP replica loops rang near 15 MHz at the fast corner and near 8 MHz at the slow one, and the settling run showed it as a sustained phase oscillation of 5.5 ps (fast) and 8.1 ps (slow) peak-to-peak against the 5 ps row. Fix: 4 pF in both loops, which gave 2.5 ps at fast, 0.8 ps at slow and 2.7 ps at typical.

**Attempts on the ripple that did not work.** Skewed drivers alone (12.7 mV), a low-pass copy of vctrl for the replica amplifiers (13.8 mV, and a load on the filter near crossover), NMOS feed-through balance devices on vctrl (10.7 mV at 12 um, 16.5 mV at 24 um), halving both switch sets (4 mV, but UP-DN mismatch rose to 1.55 % at vctrl = 0.25 V), and cross-coupled NOR/NAND drivers (6.6 mV, with DN switching 30 ps after UP).

**Comparisons in .control.** In an ngspice .control block `<` and `>` are redirections ("ambiguous output redirect"). Fix: `lt` and `gt`.

**Pump current 4.6 % off at ff with high passives after the unit change.** With the DN replica at 20 uA (five reference fingers), the replica's copy had its drain on vctrl and lost 3 % over the vctrl range, and the NMOS copy ran 1.8 % above Iref. Fix: a PMOS cascode on the reference diode and on the replica copy, and the NMOS upper devices from 0.5 um to 1 um. The error is now 1.9 % there.

**The pump bench gave NaN at ss, -40 C, 1.26 V.** With the tap off, vctrl floats at DC and the transient's operating point failed. Fix: the transient starts at the mid tap; the static points are unchanged.

## Divider chain

**Kit devices need the x prefix.** Instances with an `m` or `r` prefix failed with "could not find a valid modelname", because the kit's devices are subcircuits.

**Well bias reached only 0.14 V.** A PMOS switch in the well's pull-down path saturated and limited the current. Fix: an NMOS switch at the bottom of the rppd divider.

**Miscounts at the slow corner with a sine clock (6 periods instead of 5).** The well lagged the clock by about half a period behind a weak clock inverter, and the b node rose before node a had shut its pull-up off. Fix: a weaker predischarge NMOS, a larger input PMOS, a larger output stage and a stronger clock inverter.

**A three-stage psdrv failed at the slow corner** with a small sine-like input. Fix: two stages of 8 um / 4 um devices, which give full swing.

**The counter never reloaded at the slow corner at N = 32.** The borrow into bit 3 ran from c0_b through an inverter, a nor3, an xor2 and a mux2, about 720 ps against a 755 ps counter period, so on the step from 8 to 7 bit 3 stayed high and the counter cycled 15 to 8 for ever. Only P = 8 steps from 8 to 7, so N = 8 and 31 passed. Fix: borrows from the register outputs through nand2 and nand3, and one o21ai next-state gate a bit in place of the reload multiplexers.

**Wider clocked devices in the counters garbled the sequence.** The extra clock load cut the prescaler output to a 0.93 V peak and a 210 ps high phase at the slow corner. Fix: the small clocked devices again, behind a local buf_4 clock.

**TSPC outputs drooped under the borrow gates.** A TSPC output is driven only in the short clock-high phase, and with NAND inputs on c0_b it reached 0.84 V and drooped to 0.75 V at 125 C. Fix: non-critical inputs from the output inverters and wider unclocked output devices. Keepers were tried and removed, because they slowed the writes.

**The reload decode was too slow.** A nand4 with inputs at 0.93 to 0.97 V took about 480 ps to fall, and the swallow reload through an and2 and a mux had 7 ps of margin, so N = 31 divided by 32. Fix: a nor2 and nor2 decode into nand2_2 from full-swing signals, and o21ai next-state gates for the swallow bits.

**The counter never reloaded (div every 64 periods).** A nor4_1 driving seven loads rose only to 0.7 V in 700 ps. Fix: two nor2_1 and an and2_2.

**The wells moved the same in both clock phases** (103 mV conducting, 104 mV holding). The divider's lower node swung slowly and delayed the well. Fix: a capacitive kick from the clock and a PMOS switch to vdd, which separate the phases partly.

**Operating point failed in 2 of 10 mismatch samples.** The latch states were undefined at DC. Fix: initial conditions on the prescaler and counter state nodes in the benches.

## Detector and output buffer

**PFD overlap too long.** With the outputs taken from the flip-flops' Q and a dlygate4sd1 in the reset, the overlap was 436 ps at typical and 605 ps at slow, because the dfrbp_1 reset-to-Q alone takes 260 to 366 ps. Fix: each output is a nand3 of Q, loopen and the delayed reset, so the delay line alone sets the overlap (229 to 458 ps over the corners).

**Lock window on plain Q.** Q of either flip-flop stays high for 0.7 to 1 ns in lock, and a sampler clocked by a delayed ref misses a leading div. Fix: the OR of both Q gated by the reset arms a flip-flop whose delayed output samples it, so either sign is caught.

**PFD operating point failed at ss and -40 C.** Gmin and source stepping both failed. Fix: the PFD bench ramps its supply from 0 V over 1 ns and starts the clocks at 4 ns, so the flip-flops pair ref and div edges correctly.

**Output buffer tail in triode.** With the gate bias at 0.62 vdd and a 20 um pair, the tail node sat at 76 mV and carried 1.6 mA. Fix: gate bias at 0.75 vdd, a 40 um pair and a 540 um tail.

**Stray figures from .control measures.** A .meas in a .control block prints "name = value", which the sign-off reads as a figure. Fix: each such measure is sent to /dev/null and only the figures are echoed.

## Closed loop

**The divider fit refused a correct divider at the slow corner.** The settling run's short divider run counted 33, 32, 32, 32, because the first period still holds the clock driver's start. Fix: the first period is not judged.

**One VCO period too many in a count at the slow corner.** The cycles run counted 32 VCO periods in one N = 31 divider period, because a VCO edge at clk_p - clk_n fell within a picosecond of the div edge and slipped across it. The divider itself was right. Fix: the count moves the VCO edges by the mean delay, taken as a phase so that it does not wrap, to sit midway between div edges (measure.counts_between).

**The cycles run could not start exactly in lock.** After the start, the VCO's frequency drifts by about 0.4 % over 50 ns while its tail and tank common mode settle, and vctrl takes a charge kick from the varactors as the amplitude builds. A lead of 50 ps then read as a lag within ten cycles, and vctrl fell in every run. Fix: vctrl is trimmed twice on the open transistor loop, and the lead and lag runs are judged against a third run with no offset, which drifts the same way.

**The settling run was too slow for CI.** With a 5 GHz d_osc driving a d_fdiv, 30 reference cycles took 232 s of CPU time, which put a settling run near an hour. Two causes: ngspice drops the transient truncation tolerance to 1 for the whole circuit when XSPICE devices are present, and the 5 GHz events forced time points between the divider edges. Fix: `set xtrtol=7` in the run's .spiceinit and one d_osc tabled at f_vco / N, so only divider edges are events. The same 30 cycles then took 95 s.

**ngspice snapshots brought the loop back wrong at 125 C.** The first cycles run and `make loop` went on from one ngspice run to the next with snsave and snload. At typical a resumed window matched an unbroken run to 0.1 ppm, but at the slow corner the VCO came back 0.57 % fast and drew 8 % less supply current, and at fast 0.33 % fast, so the open loop chased the jumps and never settled in 12 windows (record loop_slow_attempt1). Fix: each whole-loop transient runs in one ngspice that stops, takes new source values and goes on. At first that was a process in pipe mode, and the lag run repeated the shared open loop in a process of its own, which cost 4 to 8 reference cycles of CPU at each corner. Now ngspice runs as a library inside the bench, and the bench forks after the open loop, so the lead and lag runs go on from one copied state (the typical run gave the same open-loop frequencies to 0.1 ppm as the pipe version).

**A reference that stopped after the loop closed.** With ngspice as a library, the first closed stretch of the cycles run and of `make loop` at slow kept the reference high, so only DN pulses came and vctrl ran to the rail. ngSpice_Command cuts a command of about 1024 characters short without a message, and the alter of the reference's PWL had grown to 1030 once a stretch held five or more reference cycles. Fix: the PWL times are written in ns with six decimals and padded to fewer ramps, which keeps the longest alter near 700 characters, and the session refuses any command over 1000 characters.

**The settling run's behavioural oscillator moved its own phase.** The XSPICE d_osc integrates its frequency with the value at the end of each time step, so a vctrl that jumps with every pump pulse and relaxes over large steps leaves a phase error of its own. At slow the settled phase error of the settling run was +23 ps with a largest time step of 100 ps and +8 ps with 400 ps. Fix: the oscillator's phase, less that of fref, is integrated on a capacitor from a B-source of the tabled frequency, so the solver's truncation control keeps it, and div is a tanh of the sine of the whole phase with 50 ps edges. With 100 ps steps the settled error is then +12 ps, with a rare single-cycle step of up to 4 ps where the div edge falls between coarse points. 400 ps steps gave such steps every few cycles, so the largest step stays at 100 ps.

**The model disagreed with the transistor loop at slow** (24.7 % of the step against 20 %, record settling_slow_attempt3; 24.3 % in record signoff_ci). Three causes were found, each in a run of its own at slow.
- The settling run's d_osc left a phase error of its own (see above), which set most of the static offset of +23 ps.
- The pump delivers more charge per picosecond of lag under short pulses than its DC current gives: a detector and pump run with vctrl held, and the divider edge moved by -60 to +60 ps, gave 158 uA per ps near zero lag at code 4 against 136 uA at DC. Fitted as Q0 + I lag + E tanh(lag / tau), the extra charge E is 1.5 to 2.3 fC over 40 to 90 ps at every corner, and the net charge Q0 at zero lag is -1.2 to +1.7 fC (records model_typical, model_slow, model_fast and the settling records below).
- After the large pulses of the step, the charge at zero lag stays 0.5 to 0.7 fC higher for about ten reference cycles (run at slow, code 4, vctrl held, after lags of 200 to 50 ps). The model does not carry this memory.

Fix: the oscillator became a phase integrator, and the model takes Q0, E and tau from one detector and pump run at the corner, injecting the charge beyond the DC currents as each comparison ends. With both, the model stays within 19.1 % of the step at slow and 10.7 % at fast, and within 17.3 % at typical, where it had been 11.5 % with the d_osc (records settling_slow_attempt4, settling_fast_attempt4, settling_typical_attempt5, all with K = 420). The transistor run still rings back about 20 ps more than the model 20 to 40 cycles after the step, and at slow and typical its phase error moves by 10 to 30 ps again 110 to 140 cycles after the step, which the model does not show.

**The settling run at typical had not settled in 160 cycles.** Cutting the settling run from 220 to 160 reference cycles saved about 4 CPU-minutes a corner, and slow and fast still met the wander limit (0.6 and 1.8 ps). At typical with K = 368 the transistor run held -35 ps for about 100 cycles and then moved to -19 ps in its last 20, so the wander read 15.1 ps and the frequency error 118 ppm (record settling_typical_attempt6). The same late move, by 10 to 30 ps some 110 to 150 cycles after the step, shows at every corner, and comes later where the pump code is lower, which points at a slowly settling node in the pump or its bias. Fix: the settling run holds 220 cycles again. The node is not found yet.

**The settling run's largest time step made its own slow tail.** With a largest step of 100 ps the transistor settling run at typical turned at -46 ps, sat near -35 ps from cycle 40 to 140 with C1 still discharging by about 0.04 mV a cycle, and only then moved to -3 ps by cycle 176 (record signoff_ci2). The net charge that C1 and vctrl took in each cycle scattered by about 1 fC from cycle to cycle at the same phase error. A copy of that deck with every node saved showed no pump or bias node moving by more than 1 mV over those cycles. The same deck with a largest step of 50 ps turned at -27 ps, where the model turns at -29 ps. A grid of forced time points every 25 ps around each reference edge, with 100 ps between, still turned at -36 ps, which points at the long steps between the pulses. These three probes ran outside the bench at typical, on the deck of record signoff_ci2, and were not kept. Fix: the settling run takes 50 ps. It was within 3 ps of its end by cycle 120 at every corner, and the model stays within 9.3 / 8.7 / 11.0 % of the step (typical / slow / fast), against 17.8 / 17.0 / 10.2 % before (records settling_typical_step50, settling_slow_step50, settling_fast_step50). A cycle costs about 4.5 CPU-seconds against 3.5, because the coarse steps were often rejected. The run now holds 140 reference cycles instead of 220. The late move that the note above puts down to the pump or its bias was this error, at least in the settling run. At fast the run still settles at -30 ps, where the model settles at -9 ps. With KLU in the settling deck as well (record signoff_ci4), the fast run held near -30 ps from cycle 80 to 110 and then moved to -21 ps by cycle 124, the pattern that the 100 ps step gave at typical, so the wander over the last 20 cycles reads 1.8 ps at 140 cycles but 8.1 ps at 130. The same run at fast with a 25 ps step fell smoothly from -47 ps at cycle 40 to -14.4 ps at cycle 136, with no hold, ended at -14.8 ps, and put the model within 5.5 % of the step (record settling_fast_step25), so 50 ps is still too coarse at fast. Not fixed: 25 ps at every corner would add about 4 CPU-minutes a corner to a run that is at its budget.

**The settling run at fast missed its wander limit once the trim was centred.** With the new loop filter and code 6, the 50 ps run at fast held near -30 ps from cycle 60 to 95 and then moved to -9 ps, so the wander over the last 20 cycles read 9.3 ps against 5 (record settling_fast_centred). Fix: the settling run takes a largest step of 25 ps. At fast it then read 1.4 ps of wander and a settled error of -10.7 ps, and at 12.5 ps 1.6 ps and -9.8 ps, so halving the step moves both by less than 1 ps (records settling_fast_step25c, settling_fast_step12c). At typical and slow it read 2.6 and 1.7 ps (records settling_typical_step25c, settling_slow_step25c). A corner took 666 to 738 CPU-seconds at 25 ps against 623 to 642 at 50 ps in the same session.

**A 5 ps step in the cycles run.** To save CPU time, the cycles run was tried with a largest step of 5 ps against 4 ps. At typical every figure stayed within 0.3 % (record cycles_typical_step5). At slow, though, the lag run's phase error moved away from zero, from -50.8 to -53.6 ps, where the 4 ps run had moved from -49.2 to -42.6 ps (records cycles_slow_step5, cycles_slow). The run keeps 4 ps.

**Operating points lost at ss, -40 C, 1.26 V.** The settling bench at this crossing failed twice before its transistor run: first the pump-charge deck, then the first-edge deck, each with the time step collapsing on the reference input at the operating point (record settling_ss_cold_high_attempt2). Fix: both decks take the settling run's 1 Tohm shunts and gmin of 1e-11 S.

**A turn-on fit at the edge of its range.** At ss with low passives the charge against the lag showed no saturation within 60 ps either side, so the fitted tau sat at the top of its 5 ps to 1 ns grid (E 17.2 fC over 1 ns, a gain of about 1.12). The model then carries the extra gain as nearly linear, and its response stayed within 11.5 % of the settling run there (record settling_ss_bcs).

**The logic bench failed 11 checks on the measured parameter sets.** With the model bench's own parameter files in place of the typed interim sets, the model's assertion that vctrl stays within 0.25 V to vdd - 0.25 V in lock fired in the stale-code relock and loss-of-lock cases at every corner. In each, a shift of the VCO table moved vctrl out of range while lock was still high, in the cycles before the lock detector could see the disturbance (its window is 64 reference cycles). Fix: the assertion fires once vctrl has been outside its range with lock high for 64 reference cycles, so a lock held outside the range is still caught (record logic_typical).

**The bandwidth after trim read low.** The model's loop figures took the pump's DC current, so with the gain under pulses the loop ran 15 % wider at typical and slow and 31 % wider at fast, 2.66 MHz at fast and N = 31 against the 2.5 MHz row. Fix: bw_mhz and pm_deg use the small-signal gain I (1 + E / (I tau)), and K went from 420 to 368 for 2.05 MHz at typical. The figures from the DC current are printed beside them (bw_dc_mhz, pm_dc_deg). The codes now sit at 1 and 2 at every corner, so a count difference above 32 clips the code at 0 where it clipped above 36 before. Tried since, in the model bench only: the zero resistor at 12.4 kohm with C1 and C2 raised by 4/3 and K = 491, which keeps R x Icp and the time constants at a code near 6. The trim then ended on codes 6 and 7, the bandwidth stayed within 1.80 to 2.29 MHz with at least 58.9 deg, and the code would clip only above 42 counts (records trim_headroom_typical, trim_headroom_slow, trim_headroom_fast). At typical the settling and cycles runs on transistors met their rows with it (records trim_headroom_settling_typical, trim_headroom_cycles_typical). It is taken now, and the model bench holds the trim code before the clip inside 0 to 15 over every band the search can pick (project rows trim_code_low and trim_code_high).

## Prescaler wells

**Holding-phase forward bias near 200 mV.** The lower rppd of each well's bias pair stays connected while the PMOS hold, so the hold switch (about 0.7 kohm) fights the 3.7 kohm leg, and the well sits at 200 to 230 mV of forward bias in both phases (230 to 260 mV while conducting). Fix: an NMOS foot switch under each lower leg that conducts only while clk is low, with its gate on the complement of the clock (next entries).

**A lower leg switched from clkb put the well half a period late.** At 5.3 GHz the clock is nearly a sine with about 60 ps edges and clkb lags it by about 30 ps, and the coupling kick was absorbed by the hold switch that was still on. The phases came out reversed (59 mV while conducting, 101 mV while holding). Tried: a PMOS gated straight from clk, no hold switch, one well per flip-flop with a coupling capacitor. That version had the right phases at typical and at the cold crossing (225 mV conducting, -17 mV holding) but miscounted at the slow corner at 5.3 GHz, because the added clock load cut the clock swing to 0.17 to 0.94 V. Reverted. Tried next, with the foot switch: the inverse of clk from an inverter inside the prescaler, which lagged clk by about 40 ps at typical and again gave the phases reversed (64 mV conducting, 104 mV holding at slow), and the inverted node between the driver's two stages, which leads clk but swings only 0.2 to 1.0 V, so the foot switch left the well short of its level (108 mV conducting at typical). Fix: clkb comes from a second driver on the other tank node, so the two clocks are complementary and the switches turn with the clock edge. In a copy of the prescaler bench outside signoff this gave 169 to 246 mV conducting and 2 to 8 mV holding at 5.3 GHz over the three corners at once, and balances the tank's load.

**Wire loads on the latch nodes break division at the slow corner.** Adding 2 to 3 fF (10 to 15 um) on x1 to x3 made the first cut miscount at slow, 5.3 GHz (23 to 26 miscounts). The ratioed latches have no margin for it. Looked at: each node group alone in a copy of the bench showed that the x nodes break it. Each x rises through its clocked PMOS load only while clk is below vdd - |Vtp|, and with a near-sine clock that window closed before x reached the next stage's threshold. Making the flip-flops 1.5 or 2 times wider, or the driver's output stage wider, did not help alone, because the clock swing fell with the load. Fix: the driver gets a third stage, so the clock is square, and with the flip-flops 1.5 times wider and clocked loads of 2.4 um the prescaler divides at 6.0 GHz at slow with 2 fF on every latch and output node (record prescaler_slow_wired). With 3 fF it still miscounts there, so a compact layout matters.

**The mc path raced at fast, 4.5 GHz.** With the faster flip-flops the prescaler took a period of 5 where mc had already fallen, three times in the run, because the swallow counter's mc fell 0.95 VCO periods after the prescaler's output edge, at the early end of the window in which the third flip-flop samples it. At the slow corner the same path takes 2.1 periods at 5.3 GHz and still divides at 5.7 GHz. Fix: the first inverter of the output buffer is halved (0.6 and 0.3 um), which loads x2 less and moves the output edge a few picoseconds later; the run then divides at every corner (records prescaler_fast_wired, prescaler_slow_wired). The margin at the early end is small, so the crossings of the extracted prescaler hold the case.

**Mismatch breaks division at the slow corner.** `signoff sim` at slow drew the ten mismatch samples of the prescaler bench at that corner, where `signoff run` draws them at typical, and 4 of the 10 miscounted at 5.3 GHz, by 13 to 27 periods (record prescaler_slow_step40). The third sample gave the same 27 miscounts with 50 points an input period, in a copy of its deck run outside the bench, so the time step is not the cause. The prescaler_mismatch row is met as signoff judges it, at typical. It is the same lack of margin in the ratioed latches as with the wire loads above. Fixed with the repair for the wire loads: at slow, 5.3 GHz, all ten samples divide with the wire estimates, and the holding bias spreads from 20 to 39 mV over them (record prescaler_slow_mismatch_wired).

**The whole transistor loop had not settled in 120 reference cycles.** `make loop` at typical started from the preset band and a trimmed vctrl with the 200 ps step, closed the loop after two cycles, and ran 120 more. The VCO's start-up drift of about 0.4 % over its first 50 ns acted as a frequency step of about 20 MHz, so the phase error ran out to -455 ps and was closing at about 6 ps a cycle, at -118 ps, when the run ended. Fix: the loop stays open, with vctrl trimmed through a hold, until the VCO runs at N times the reference within 30 ppm in two windows that agree, and the run goes on until the wander limit is met (records loop_typical, loop_slow and loop_fast settled after 60, 70 and 50 cycles).

## Prescaler layout

**Latch nodes carried 13 fF in the first floorplan.** With the three wells side by side in one PMOS row, x1 and x2 ran 17 to 21 um and the gate and drain straps crossed the whole channel, so x1 carried 13.2 fF, x2 13.5 fF and clk 16.7 fF, and the extracted prescaler miscounted at typical. Removing only x1's wire capacitance from that netlist made it divide. Fix: the slave-well PMOS sit in their own row under their output NMOS and share its drain strap, the inverters sit next to the first flip-flop, and the long latch tracks are set apart by hand, which brought x1 to about 5 fF.

**DRC slips of the generated devices.** The first drawings broke Metal1 area on the Via1 pads of 0.4 um drains (M1.d), Metal2 area on short straps (M2.d), pSD spacing between a slave PMOS and the ptap strip once the fingers grew (pSD.b), pSD notches between PMOS 0.5 um apart, Metal1 space from a drain pad to the vdd rail (M1.b), and TopMetal1 width on the 2 um MIM's top plate, which the PCell draws 1.26 um wide (TM1.a). Fix: pads and straps are drawn to the minimum areas, the ptap is placed from the PMOS implant as well as from the well edge, PMOS gaps are 0.3 um so the implants merge, drain pads stop 0.07 um past the active, and the script widens the MIM's top plate. With the bias PMOS added to the vdd well, fingers of 2.0 and 2.5 um made that well taller than 3 um, so the kit's deck generated a buried n-layer inside it that met the tie's nBuLay in a strip under 1 um (NBL.a). Fix: the hold switches and the bias PMOS take four fingers, at most 1.5 um each. KLayout's `convert_cell_to_static` also left the instances on the kit's PCells, so the GDS had sixteen extra top cells; the instances are pointed at the static copies and the layout is cleaned up.

**The extracted wells overshot 350 mV at fast.** On the first extraction of the repaired prescaler, with each well biased by an rppd divider alone, the peak forward bias read 365 mV at fast, 4.5 GHz, and 393 mV with fast transistors and high passives, while the conducting bias read 203 mV with slow transistors and low passives, because the foot switch's share of the lower leg moves the level by some 25 % between those corners and the coupling capacitor adds a transient on top. A diode-connected PMOS clamp on each well took only 10 to 20 mV off the peak, and smaller coupling capacitors traded the peak for holding bias at slow. Fix: an always-on PMOS in series with each upper resistor. It is weaker at slow and stronger at fast, so it deepens the bias where the foot switch makes it shallow. In a copy of the extracted netlist with the new sizes, the peak read 274 to 311 mV and the conducting bias 200 to 265 mV over the corners and crossings at 4.5 and 5.3 GHz.

**The extracted prescaler tops out at 5.7 GHz at slow.** Before layout, with 2 fF on every latch and output node, the prescaler divided at 6.0 GHz at slow (record prescaler_slow_wired). Extracted, x1 and x2 carry 5.0 and 5.1 fF and clk 9.2 fF, and the prescaler divides up to 5.7 GHz there and misses the modulus at 5.8 GHz (record prescaler_slow_extracted_top). Tried on the estimated wiring of an earlier extraction, in copies of the bench outside signoff: clocked loads of 3.2 um with pull-downs of 3.0 or 4.0 um, the b stages 1.33 times wider, and the driver's last stage 1.5 times wider with or without a wider middle stage. None divided at 6.0 GHz, because each added clock load as fast as it added drive. Tried next: a tighter floorplan, with a second vdd well for the output buffer, the master tie inside the first flip-flop, empty track levels between the long latch tracks and nx1 on Metal5, which brought x1 to 3.4 fF, x2 to 3.3 fF and x3 to 2.4 fF. With it the prescaler kept the modulus at 6.0 GHz at slow, but at fast, 4.5 GHz, it took a period of 5 three times where mc had fallen, the race of the mc path above at its early end; a weaker output driver or a weaker first output inverter did not move it. These were `signoff sim` runs on a copy of the drawing that was not kept. Not fixed: the drawing in use holds the 5.3 GHz rows at every corner and crossing with 0.4 GHz to spare at slow, and `signoff/pending` lists the 6.0 GHz row.

## Sign-off runs

**CI failed on the commit that shared the post scripts' main().** Two clean-clone runs of .ci/run before it ended SIGNOFF OPEN with every built row met; the CI run of that commit ended SIGNOFF FAIL with the spec check failed, after 2229 s. Only the last lines of its output were kept, and they do not name the row. Looked at since: the post scripts on the waves of the earlier clean-clone run (same figures), the memory log (no process was killed), and the benches' time-outs against the earlier run's durations (cycles 32 minutes of 40, settling 28 of 40). Found on the way: the command benches start several ngspice runs in one folder, and each rewrote .spiceinit in place before starting, so a run starting just then could read it empty, without the kit's models, and fail. 1200 runs started four at a time did not show it, so it is not known to be the cause. Fix: .spiceinit is left alone when it already holds the same lines, and is otherwise written beside it and swapped in whole; the settling and cycles runs get 60 minutes.

**make noise-plot stopped on a fresh clone.** It plotted the last `make budget` run and had no rule to make one, so from a fresh clone it failed at once (record readme_targets_17). Fix: the noise bench's output is a file target that runs `make budget`, and `make noise-plot` depends on it (record readme_targets_17_noise_plot).

## Bring-up

**The bring-up program kept running the old C code.** After a change to `sw/bringup.c`, make compiled a new object and ran Verilator again, but the program printed the old lines. Verilator's generated makefile links an object given on its command line without listing it as a prerequisite, so it saw the program as up to date. Fix: the bring-up target removes the program before it calls Verilator, which then relinks it from objects that are still current.

## Logic

**Lock rose again one cycle after a loss seen only in the count.** When a 256-cycle window of divhalf read more than one count away from 128 while lockwin stayed low, the sequencer went back to waiting for lock, but the lock detector cleared its quiet flag only on the next cycle. The sequencer read the old flag in that cycle and declared lock 12.8 ns after it fell, with no new quiet time. A loss from lockwin hits never showed it, because each hit had already cleared the flag. It was found by the logic bench's count_loss case, which holds the pump and lockwin low and moves the VCO by 1.7 counts a window. Fix: the sequencer takes the quiet flag only once detect_clear has fallen, and the case requires lock to stay low for 64 logic cycles after such a loss.

**The band search ends on a band that cannot reach 5 GHz at ss, -40 C, 1.14 V.** At mid, band 8 sits 6.6 counts above the target and band 9 6.0 counts below it in a 512-cycle window, so the neighbour compare keeps band 9. Its curve rises only 28.6 MHz above mid, under half a step, and stops 1.1 MHz short of 5.000 GHz, while band 8 reaches the target at 0.40 V, inside the trim taps. The tuning curves are concave (Kv falls towards the top of the range), and the compare at mid cannot see how far a band reaches. On that VCO table, with the slow set's pump, filter and detector, the logic in the model failed its calibration, locked only after a retry at 74 us, or declared lock with vctrl past the range, as the table moved by 100 to 400 ppm (record search_ss_cold_low). Tried in copies of the logic, not kept: a compare that counts the distance of the band below the target 1.25 or 1.5 times. The first still ended on band 9 at the end of its range with the table 400 ppm higher. The second moved the fast corner's N = 32 lock point to the other side of mid and further from it, and put the trim_rounding case's lock point outside the taps. Fix: the neighbour compare judges reach, with the slower band counted at the hi tap and the faster at the lo tap, and the reach is checked again on the trim's counts (the next two entries). On the same table at 0 and +-100, 200 and 400 ppm the logic now locks with vctrl inside 0.25 V to vdd - 0.25 V or ends in cal_fail with the loop open (record search_ss_cold_low_reach), and the model bench at that crossing locks on band 8 (record model_ss_cold_low).

**The reach compare failed good parts with the plan's drift rooms.** The first version of the reach compare kept 33 MHz of room below the lock point and 12 MHz above it at every corner. The typical set's own N = 31 target then ended in cal_fail, as did four sweep targets at slow and the stale relocks at slow and fast, although the logic without the reach compare locked each of them with 60 to 206 mV of vctrl to spare after the temperature move. The VCO's tables at the far temperatures ask at most 21 MHz of room below the lock point (slow to -40 C, fast to 125 C) and 11 MHz above it (typical to -40 C), and never both at one corner. Fix: rooms of 22 MHz below and 12 MHz above.

**A reach share taken from the flattest curve refused a part with room.** With the reach above the hi tap at 7/32 of the count difference from mid to the hi tap, the least share on the cold crossing's curves, the check after the trim refused band 11 for N = 31 at +0.2 % of the slow corner's sweep, where that band held the target at 0.698 V with 19.3 MHz of reach above it against the 12 MHz room (record sweep_slow_share7). Fix: 10/32, inside the 0.23 to 0.57 that the recorded curves give, with which the sweep at typical, slow and fast has no failure (records sweep_typical_share10, sweep_slow_share10, sweep_fast_share10). At ss, -40 C, 1.14 V seven of the 30 sweep targets still end in cal_fail with the loop open, against nine with 7/32 (records sweep_ss_cold_low_share10, sweep_ss_cold_low_share7).

**A trim count one low clipped the code at the slow corner.** The logic bench's lowest_band_count_low case sets band 15's gain so that its trim count is one below the lowest expected. On a slow set made during this work from an earlier model run (not kept), it read 17 where the table gave 17.4, K / 17 asked code 17, and the trim clipped at 15 and set cal_fail, so the case was listed as a miss. On the sets made from the recorded model runs (records model_typical, model_slow, model_fast) it reads 18 at slow and the code lands on 15, the top of its range, so the case passes with no code to spare, and it is off the list again. Not fixed: the code range, or K, needs a count or two of room at the lowest band at slow.

## Random-jitter estimate

**The VCO's phase noise comes from its bias chain.** The noise bench puts the free-running VCO at -96.2 dBc/Hz at 1 MHz against the plan's -100, and its part of the jitter at 0.66 ps against 0.6 ps (record noise_typical). The tank's own white noise gives only -114.5 dBc/Hz there. The rest is low-frequency current noise in the tail, which moves the frequency by 23 kHz per uA: the tail's 4.9 mA is mirrored 245 times from 20 uA, and at 1 MHz 69 % of the tail's noise comes from the VCO's own mirror front end (xmbias, xmcopy, xmpdiode) and 22 % from the bias block (the bench's device summary). Tried in a copy of the tree: 23 kohm of rppd and 8 pF of cap_cmim between the tail diode and the tail device's gate, a pole near 0.86 MHz, which put the VCO at -101.0 dBc/Hz and 0.29 ps (record noise_typical_tail_rc). With it the band search ended on band 5 instead of 6, because the gate no longer follows the swing within the VCO bench's 6 ns, so the bench's frequency table would need a longer settle with such a filter. Not fixed here: a filter pole below the loop bandwidth, or a mirror with a smaller gain from a larger reference current, is the design change; the filter also lengthens the bias start by a few of its time constants.

**The pump's in-band noise comes from its UP replica.** In-band the pump and filter sit at -100.0 dBc/Hz at 100 kHz against the plan's floor of -105, and the pump takes 0.68 ps against the 0.6 ps of the in-band share (record noise_typical). The UP replica's two fingers (xmru, xmrn2) set vgp for UP legs that carry nine times their current, so their noise reaches vctrl 81 times larger in power and does not cancel against DN; they give 79 % of the pump's current noise at 1 MHz (the bench's device summary). Tried in a copy of the tree: the UP replica four times wider (eight fingers each), which put the in-band level at -104.6 dBc/Hz and the pump at 0.33 ps, for about 60 uA more current (record noise_typical_up_replica_x4). Not fixed here; the replica loop's stability with the wider devices was not checked.

**The first kick run read each shift before the oscillator had settled.** With kicks 16 periods apart and each shift read from 2 ns after its kick, the kicked copy's phase was still creeping by up to 0.3 mrad some 3 ns later, and part of each kick's shift landed on the next one. Fix: kicks 24 periods apart, read from 3.6 ns on. The tank nodes' rms ISF rose by 6 and 9 %, the tail's ISF at DC moved by less than 1 % and the jitter by 0.002 ps (records noise_typical_spacing16, noise_typical). The source of the slow creep is not found. The kicks' DC now agrees within 5 % with the frequency shift of a steady current of 10 uA into outp and into the tail, which the bench runs as its own check.

**The counters would not hold a DC operating point at a stage's threshold.** For the edge-jitter estimate each stage that sets the div edge was to be held at its switching threshold with its input on a clamp. With the prescaler's output node, the counters' clock buffer or the output register's nodes clamped, every .dc and .op of the counters failed (transient op, timestep too small) at typical, with the other registers' latches and dynamic nodes left to find a DC state. The reference path and the prescaler's clock driver converged. Not fixed: those stages stay out of the estimate and the noise bench lists them. A deck that clamps every register's stored nodes at their values at the div edge, or holds the stage inside a copy of the cell that drops the other registers, would be the next try.

## Reference spur

**The whole loop's net charge sets the spur, and six of ten samples miss the -60 dBc aim.** At the slow corner the charge that the pump moves and takes back within a cycle gives -78 to -90 dBc over ten mismatch samples, but at the whole loop's static phase error of -50.46 ps the pump delivers 2.1 to 16.1 fC of net DN charge a cycle, which the bench current takes away as the unknown load of finding 24 would. Its sawtooth on vctrl gives -55.3 to -72.2 dBc, and -58.5 dBc without mismatch (records spur_slow, spur_slow_nominal). The specification's -40 dBc is met in every sample. Not fixed: the cause of the whole loop's offset is still to be found, and with it removed the spur would fall to the zero-charge figures.

**The held charge depended on the lags before it.** In the spur bench's search, with vctrl held, a pair of cycles at one lag gave a charge up to 0.2 fC away from the line through its neighbours, so a search that stepped until the charge was within 0.2 fC could not finish, and two points 0.2 ps apart gave charges that fell with the lag (typical corner, two of ten samples, runs not recorded). It is the memory of the pump after its pulses change that the closed-loop notes describe. Fix: the held search stops within 0.5 fC, and once vctrl is free the lag is trimmed on the filter's return current until the net charge is within 0.1 fC.

**A stop at 'time = X' hung ngspice.** With a largest step of 10 ps the spur bench's session never returned from a stretch whose stop fell after the first detector pulse, in the shared library and in batch alike, while the same transient without the stop ran through. Fix: the stretch stops at 'time > X' and deletes the stop of the stretch before, which stays true.

## Prescaler top speed, third attempt

**The x1 inverter set the top speed at slow.** Copies of the extracted netlist with the wiring of one net scaled at a time, run at slow outside signoff and not kept, showed that nx1 mattered most: its wiring cut from 3.5 fF to 1.0 fF raised the top frequency from 5.7 to 6.0 GHz alone, while half the wiring of x1, x2 or a2 gave about 0.1 GHz each on top of that. The inverter sat at the end of the vdd well, 6 um from mp2c, which it drives. Wider inverter devices or a narrower mp2c did not help, since they load x1 or weaken the a2 pull-up. Fix: the inverter's PMOS sits in the master well beside mp2c, its body on that well, the flip-flops keep their a, b and x columns over one another, and x1 and x2 run a track level apart. Extracted, nx1 carries 2.3 fF, x1 4.8 fF, x2 4.6 fF and clk 9.0 fF, and the modulus holds up to 6.1 GHz at slow (records prescaler_slow_extracted_attempt3, prescaler_slow_extracted_top_attempt3).

**The mc race at fast came back with the compact drawing.** With the faster x2 the counters raised mc about 10 ps after the falling clock edge that samples it at 4.5 GHz, in the copies above, and in a copy with the second attempt's wiring it raced there three times. Fix: the pull-up mp3d, in parallel with mp3a, holds a3 up until a copy of mc two inverters late has risen, so only a rising mc is delayed, by about 60 ps at fast and 120 ps at slow in those copies. Every corner and crossing then divides at 4.5 to 5.3 GHz (records prescaler_fast_extracted_attempt3 and the other attempt3 records).

**A long-channel delay on mc tracked the corners badly.** The first fix took mc into flip-flop 3 through two inverters whose first pull-down was 0.3/0.8 um. It cleared the race at fast, but it delayed the rise of mc by about 100 ps at fast and 400 ps at slow, so at slow, 5.8 GHz, mc missed the edge that samples it and 4 periods were off the modulus, although 6.0 GHz passed (record prescaler_slow_extracted_attempt3a). Fix: minimum-length devices, and the delay on the rising edge alone (mp3d).

**More PMOS in the master well moved its bias.** With the inverters of the late copy in the master well as well as mpn1 and mp3d, 3.2 um of PMOS more than before, the well's conducting bias fell to 195 mV with slow transistors and low passives at 5.3 GHz, in copies outside signoff. Deepened until it read 203 mV there (upper resistor 2.65 um, always-on PMOS 5.4 um), the holding bias came to 28.4 mV at the same crossing and the peak to 348 mV with slow transistors cold at 1.26 V. Fix: the inverters of the late copy sit in a vdd well of their own beside flip-flop 3, and only mpn1 and mp3d join the master well, whose upper resistor is 2.72 um. The slave well's upper resistor is 2.4 um, to keep its peak below 350 mV with fast transistors and high passives. The worst figures over the corners and crossings are 201.8 mV conducting and 26.4 mV holding (record prescaler_ss_bcs_extracted_attempt3) and a 346.3 mV peak (record prescaler_ss_cold_high_extracted_attempt3).

**Two small output stages put mc past its setup at slow.** Tried in place of mp3d, to leave the master well as it was: two more inverters of 0.6/0.3 um in the output buffer, to delay the counters and so mc. With their wiring they put the output edge 420 to 440 ps after the clock edge at slow, so a falling mc came after the setup of flip-flop 3: one period off the modulus at 6.0 GHz and one divider period off 31 at 5.7 GHz (record prescaler_slow_extracted_attempt3b). Wider stages of 1.8/0.9 um held every prescaler row (record prescaler_slow_extracted_attempt3c) but failed the divider bench, in the next note.

**A later output edge failed the divider bench at slow.** The four-stage buffer put the output edge 95 ps later at slow, which moved the toggle edge of the divider's start-up period from 0.916 to 1.012 ns, past the 1 ns start that divider_post leaves out. At ratio 8 the first toggle period then counted 17 (record divider_slow_extracted_attempt3c). Fix: the buffer is back to its two stages and mp3d clears the race inside the prescaler, so the toggle edge falls at 0.918 ns (record divider_slow_extracted_attempt3). Note that the post counts toggle periods from the first toggle edge after 1 ns whatever divider period it ends, so any later start could fail this row again; the bench was not changed here.
