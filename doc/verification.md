# Verification

This page keeps how the figures of the README were made: the clean-clone sign-off runs, the whole transistor loop, the trim, the prescaler before and after layout, and the CPU time of each bench. Every figure names its record under `runs/`, written by `benches/record.py`.

## Sign-off runs

Record signoff_ci10 holds the clean-clone run of `.ci/run` at commit 51de6e7, the first with the logic's flow, the noise and spur benches, the bring-up at both rates, the charge pump fault and the prescaler's third drawing. It ended SIGNOFF PASS on `signoff/laoclockgen.toml` (48 of 48 row items, 3 of 3 faults) and on `signoff/prescaler.toml` (record signoff_ci10_prescaler), in 28.2 minutes on eight cores and 174.9 CPU-minutes under `time`. In the same clone, `signoff run --release` then ended SIGNOFF PASS on both configurations, with the same figures (records signoff_release, signoff_release_prescaler). The runs below came before it.

Record signoff_ci7 holds the clean-clone run of `.ci/run` at commit 394ff9d, which ended SIGNOFF OPEN on `signoff/laoclockgen.toml` with 42 of 48 row items met and the six open ones (jitter, reference spur, the three rows of the logic flow and the prescaler at 6.0 GHz at slow) in `signoff/pending`, and SIGNOFF PASS on `signoff/prescaler.toml` (record signoff_ci7_prescaler). All three planted faults were caught there. With the zero resistor at half its length the bandwidth after trim fell to 1.23 to 1.49 MHz over the three corners, with the band search keeping the farther neighbour the logic bench counted 22 failed checks, and with the two wells drawn as one n-well the prescaler's LVS failed. The settling run takes a largest time step of 25 ps, because at 50 ps it left a slow tail of its own at the fast corner (`doc/failures.md`). Halving the step again moved the fast corner's settled error and wander by less than 1 ps (records settling_fast_step25c, settling_fast_step12c).

## Pump gain under pulses

The model's bandwidth and phase margin use the pump's small-signal gain under short pulses. A detector and pump run at the corner, with vctrl held at the lock point and the divider edge moved from 60 ps ahead to 60 ps behind the reference, gives the charge per comparison as Q0 + I lag + E tanh(lag / tau), where I is the pump's DC current. The extra charge E at the start of a pulse is 1.8 to 2.5 fC over tau = 43 to 72 ps at the trimmed code (records model_typical, model_slow, model_fast), so near zero lag the pump delivers 1.15 (typical), 1.16 (slow) and 1.26 (fast) times its DC current. The model injects Q0 and the tanh term as each comparison ends, and K is set so that this gain gives 2.0 MHz at typical. From the DC current alone the bandwidth would read 1.77 / 1.60 MHz at typical (printed as bw_dc_mhz).

## Whole transistor loop

The whole transistor loop of `make loop` closes on a settled oscillator with a 200 ps step and runs until the wander limit is met.

| Corner | Cycles to the wander limit | Wander (ps) | Static phase error (ps) | Frequency error (ppm) | Pump code | CPU-minutes | Model within, of the step | Record |
|---|---|---|---|---|---|---|---|---|
| typical | 50 | 4.2 | -51.7 | 6.5 | 6 | 36 | 19.7 % | loop_typical, loop_typical_model |
| slow | 60 | 2.4 | -50.5 | 11.9 | 6 | 42 | 31.0 % | loop_slow, loop_slow_model |
| fast | 50 | 4.3 | -53.5 | 27.2 | 6 | 38 | 14.6 % | loop_fast, loop_fast_model |

The three runs ran side by side on commit 3459781, with K = 491.
No divider period was off N in any of them. The model's response is that of the present model from each record's own band, code and vctrl (`benches/loop_compare.py`). Its largest difference comes from the static phase error, which the model puts at -23 to -38 ps against about -51 ps on transistors. The design review lists that offset as open, and `signoff/pending` carries it under pump_lock_offset.

## Trim

The trimmed pump code and the bandwidth it gives, from the model bench:

| Corner | Band N = 32 / 31 | Kv at the lock point (MHz/V) | Code N = 32 / 31 | Icp (uA) | Gain under pulses | Codes over every band the search can pick | Record |
|---|---|---|---|---|---|---|---|
| typical | 6 / 9 | 162 / 140 | 6 / 6 | 182 | 1.15 | 5 to 8 | model_typical |
| slow | 8 / 11 | 190 / 163 | 7 / 7 | 161 | 1.16 | 5 to 8 | model_slow |
| fast | 2 / 5 | 156 / 153 | 6 / 6 | 216 | 1.26 | 5 to 7 | model_fast |

The last column applies the trim's formula, before the clip, to Kv between the measured taps of each band the search can end on at N = 32 and 31 (with its neighbours), so it shows how far the code is from clipping. At the crossings it reads 6 to 9 (ss, -40 C, 1.26 V), 5 to 7 (ff, 125 C, 1.14 V), 6 to 8 (ss with low passives) and 5 to 7 (ff with high passives) (records model_ss_cold_high, model_ff_hot_low, model_ss_bcs, model_ff_wcs). At ss, -40 C, 1.14 V the model bench now passes the divider-delay fit, but the search ends on band 9 at N = 32, whose curve reaches only 4.9989 GHz, so the bench stops there (record model_ss_cold_low_extracted, listed under crossings_model).

## Prescaler before and after layout

The table below holds the second drawing, before the third attempt at the 6.0 GHz row. The third drawing, in the README, moved the inverter of x1 beside mp2c and took a rising mc late into flip-flop 3, which raised the highest frequency that keeps the modulus at slow to 6.1 GHz.

The figures below compare the schematic with 2 fF wire estimates on every latch and output node (before the bias divider got its PMOS) with the extracted layout. Each cell gives the range over 4.5 to 5.3 GHz.

| Figure at 4.5 to 5.3 GHz | Schematic with estimates, slow / typical / fast | Extracted, slow / typical / fast | Extracted, five crossings |
|---|---|---|---|
| Miscounts | 0 / 0 / 0 | 0 / 0 / 0 | 0 |
| Forward bias while conducting | 209 to 227 / 252 to 262 / 274 to 286 mV | 214 to 226 / 251 to 266 / 274 to 278 mV | 201 to 288 mV |
| Forward bias while holding | 21 to 25 / 20 to 25 / 20 to 26 mV | 15 to 23 / 17 to 18 / 18 to 19 mV | 13 to 23 mV |
| Peak forward bias | 281 to 288 / 312 to 316 / 333 mV | 290 to 301 / 316 to 321 / 329 to 330 mV | 286 to 347 mV |
| Highest frequency that divides at slow | 6.0 GHz or more | 5.7 GHz | |

The schematic figures are from records prescaler_slow_wired, prescaler_typical_wired and prescaler_fast_wired, and the extracted ones from records prescaler_slow_extracted, prescaler_typical_extracted, prescaler_fast_extracted, prescaler_slow_extracted_top and the five crossing records prescaler_ss_cold_low_extracted, prescaler_ss_cold_high_extracted, prescaler_ff_hot_low_extracted, prescaler_ss_bcs_extracted and prescaler_ff_wcs_extracted. The extracted prescaler misses the plan's 6.0 GHz at slow, and `signoff/pending` lists it. The two clock drivers draw 1.4 to 1.6 mW and the prescaler 1.17 mW at typical, 4.5 to 5.3 GHz.

## Make targets from a clean clone

Record readme_targets holds one run of each target from a fresh clone, with `build/` removed before each, and its exit code. Every built target exited 0 there except `make vco-plot`, which failed on relative paths to its header and cells and passed once they were absolute (record readme_targets_vco_plot). `make check` ran as the clean-clone run of record signoff_ci5, and `make loop` as records loop_typical, loop_slow and loop_fast. The targets still to build (bringup, budget, datasheet) exit with an error that points at `signoff/pending`. The prescaler targets came later and are not in record readme_targets.

## CPU time

The CPU figures are each bench's own cpu_s in the clean-clone run of record signoff_ci7. The whole `signoff run` of `signoff/laoclockgen.toml` took 91.9 CPU-minutes and its two faults 10.7 more (1.5 for the logic fault, 9.2 for the filter fault), and `signoff/prescaler.toml` 4.9 CPU-minutes with its fault, 107.5 in all against the 240 that CI on two cores allows. The run took 18.1 minutes on eight cores, and `time` gave 108.4 CPU-minutes of user and system time for the whole of `.ci/run`. A second clean-clone run on commit cddfeb2, after only the README, the failures and the records had changed, gave the same verdicts in 107.2 CPU-minutes and 16.2 minutes (records signoff_ci8, signoff_ci8_prescaler). Earlier clean-clone runs on the same benches took 128.0 (record signoff_ci6) and 167.7 CPU-minutes (record signoff_ci5), so you should expect the total to move by tens of minutes from one machine to another. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, high R and C) and fast (ff, 1.26 V, -40 C, low R and C). `benches/crossings.toml` adds the crossings ss at -40 C with both supplies, ff at 125 C and 1.14 V, and each process corner with the other extreme of the passives. Every deck reads the corner's models and the cells as `signoff` hands them over.
