# laoclockgen

laoclockgen is an integer-N LC clock synthesizer IP for the transmit side of a 10 Gb/s serial link on IHP SG13G2. From a 156.25 MHz reference it makes the 5.000 GHz (N = 32) or 4.84375 GHz (N = 31) half-rate clock of the serializer, from one 1.2 V supply (+-5 %) over -40 to 125 C. Its first divider is a 4/5 prescaler of ratioed-latch pseudo-NMOS flip-flops whose PMOS wells get forward body bias from clocked bias pairs, never above 0.4 V. The bias is applied only while the PMOS conduct: each well's rppd divider has an NMOS foot switch driven by the complement of the clock, and an always-on PMOS over its upper resistor deepens the bias at slow and eases it at fast, so the wells sit 0.2 to 0.35 V below vdd while clk is low and within 30 mV of vdd while it is high.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, in `blocks/`. A SystemVerilog controller in `rtl/` searches the VCO band, trims the pump current to the measured VCO gain and watches lock. A real-number SystemVerilog model in `model/` runs that controller unchanged around the blocks, with parameters measured from the transistor blocks at each corner in the same run. The prescaler is drawn from the kit's device generators by `layout/prescaler.py`, and every bench that holds it simulates its extracted netlist. The logic's OpenROAD flow, the jitter and spur estimates, the bring-up code and the datasheet are not built yet, and `signoff/pending` lists them.

## Block diagram

```
             +--------+ ref  +-----+ up,dn  +------------+  vctrl  +-----+  tank  +------+
ref_in ----->| refbuf |----->| pfd |------->| chargepump |----+--->| vco |<======>| coil |
             +--------+      +-----+        +------------+    |    +-----+        +------+
                 |              ^  | lockwin      ^ c0..c3 +------------+ |
            clk_logic           |  |              |        | loopfilter | +---> outbuf ---> clk_p, clk_n
                 |              | div             |        +------------+ |
 +---------+   +----------+   +-----------+   +--------+                  |
 | toggle  |<--| counters |<--| prescaler |<==| psdrv  |<=================+
 +---------+   +----------+   +-----------+   | x2     |  clk, clkb from
                                              +--------+  tankn, tankp
   | divhalf      ^ p0..p3, s0, s1              +------+  ibias_cp, ibias_vco, ibias_buf
   |              |                             | bias |  taps vdd/3, vdd/2, 2vdd/3 onto vctrl
   v              |                             +------+  while the loop is open (tap0, tap1)
 +---------------------------------------------+     ^ en
 | logic: registers, sequencer, band search,    |-----+
 | trim, lock detect, 13-bit counter            |---> b0..b3, c0..c3, p0..p3, s0, s1, loopen, tap0, tap1
 +---------------------------------------------+<--- rst_n, reg_addr, reg_wdata, reg_write (clk_logic)
                                                ---> reg_rdata, lock
```

## Results

Each figure names the record under `runs/` that holds it and says whether it comes from the schematic (every block the bench names on the kit's transistors) or from the model. The whole of `signoff run` prints every row at every corner. Where a row is given at one corner, the worst of the three corners follows it.

| Row of the specification | Limit | Figure | Corner | Source | Record |
|---|---|---|---|---|---|
| Lowest VCO frequency | at most 4.80 GHz | 4.482 GHz (worst 4.567 GHz at slow) | typical | schematic | signoff_ci7 |
| Highest VCO frequency | at least 5.04 GHz | 5.411 GHz (worst 5.129 GHz at fast) | typical | schematic | signoff_ci7 |
| Band overlap, smallest transition | at least 30 % | 80.1 % (worst 45.7 % at slow) | typical | schematic | signoff_ci7 |
| Prescaler miscounts, 4.5 to 5.3 GHz | 0 | 0, and 0 at the five crossings | every corner | extracted prescaler | signoff_ci7, signoff_ci7_prescaler, prescaler_*_extracted |
| Prescaler miscounts at 5.3 GHz, 10 mismatch samples | 0 | 0 | typical | extracted prescaler | signoff_ci7 |
| Greatest well forward bias | at most 400 mV | 330 mV (347 mV at ff with high passives) | fast | extracted prescaler | prescaler_fast_extracted, prescaler_ff_wcs_extracted |
| Loop bandwidth after trim, N = 32 / 31 | 1.5 to 2.5 MHz | 1.85 / 2.23 MHz | typical | model | signoff_ci7 |
| | | 2.13 / 1.92 MHz | slow | model | signoff_ci7 |
| | | 2.30 / 2.23 MHz | fast | model | signoff_ci7 |
| Phase margin after trim, lowest of N = 32 and 31 | at least 55 deg | 60.1 / 59.6 / 58.5 deg | typical / slow / fast | model | signoff_ci7 |
| Lock from enable, calibration included | at most 50 us | 34.9 / 34.3 / 34.9 us | typical / slow / fast | model | signoff_ci7 |
| Relock after a change of N, worst with stale codes | at most 50 us | 41.9 / 41.3 / 41.8 us | typical / slow / fast | model | signoff_ci7 |
| Model against the settling run, largest difference | at most 20 % of the step | 11.3 / 14.7 / 4.8 % | typical / slow / fast | model and schematic | signoff_ci7 |
| Settling run, phase error at the first edge | at least 100 ps | 200.1 ps least | typical | schematic | signoff_ci7 |
| Settling run, wander over the last 20 cycles | at most 5 ps | 3.31 / 1.65 / 1.49 ps | typical / slow / fast | schematic | signoff_ci7 |
| Settling run, VCO frequency error | at most 100 ppm | 28.2 / 13.5 / 12.5 ppm | typical / slow / fast | schematic | signoff_ci7 |
| Cycles run, periods that miss N = 32 | 0 | 0 | every corner | schematic | signoff_ci7 |
| Cycles run, lead and lag runs of the wrong sign | 0 | 0 | every corner | schematic | signoff_ci7 |
| Total power in lock | at most 36 mW | 13.6 mW | typical | schematic | signoff_ci7 |
| Logic bench failures | 0 | 0 | one run, every corner's parameters | model | signoff_ci7 |
| Outputs unknown after reset in Icarus | 0 | 0 | one run | logic | signoff_ci7 |
| Stretch: bandwidth within 15 % after trim | 1.7 to 2.3 MHz | 1.85 to 2.30 MHz | every corner | model | signoff_ci7 |
| Jitter, reference spur, logic flow | see `signoff/pending` | not built | | | |

Record signoff_ci7 holds the clean-clone run of `.ci/run` at commit 394ff9d, which ended SIGNOFF OPEN on `signoff/laoclockgen.toml` with 42 of 48 row items met and the six open ones (jitter, reference spur, the three rows of the logic flow and the prescaler at 6.0 GHz at slow) in `signoff/pending`, and SIGNOFF PASS on `signoff/prescaler.toml` (record signoff_ci7_prescaler). All three planted faults were caught there. With the zero resistor at half its length the bandwidth after trim fell to 1.23 to 1.49 MHz over the three corners, with the band search keeping the farther neighbour the logic bench counted 22 failed checks, and with the two wells drawn as one n-well the prescaler's LVS failed. The settling run takes a largest time step of 25 ps, because at 50 ps it left a slow tail of its own at the fast corner (`doc/failures.md`). Halving the step again moved the fast corner's settled error and wander by less than 1 ps (records settling_fast_step25c, settling_fast_step12c).

The model's bandwidth and phase margin use the pump's small-signal gain under short pulses. A detector and pump run at the corner, with vctrl held at the lock point and the divider edge moved from 60 ps ahead to 60 ps behind the reference, gives the charge per comparison as Q0 + I lag + E tanh(lag / tau), where I is the pump's DC current. The extra charge E at the start of a pulse is 1.8 to 2.5 fC over tau = 43 to 72 ps at the trimmed code (records model_typical, model_slow, model_fast), so near zero lag the pump delivers 1.15 (typical), 1.16 (slow) and 1.26 (fast) times its DC current. The model injects Q0 and the tanh term as each comparison ends, and K is set so that this gain gives 2.0 MHz at typical. From the DC current alone the bandwidth would read 1.77 / 1.60 MHz at typical (printed as bw_dc_mhz).

The whole transistor loop of `make loop` closes on a settled oscillator with a 200 ps step and runs until the wander limit is met.

| Corner | Cycles to the wander limit | Wander (ps) | Static phase error (ps) | Frequency error (ppm) | Pump code | CPU-minutes | Model within, of the step | Record |
|---|---|---|---|---|---|---|---|---|
| typical | 50 | 4.2 | -51.7 | 6.5 | 6 | 36 | 19.7 % | loop_typical, loop_typical_model |
| slow | 60 | 2.4 | -50.5 | 11.9 | 6 | 42 | 31.0 % | loop_slow, loop_slow_model |
| fast | 50 | 4.3 | -53.5 | 27.2 | 6 | 38 | 14.6 % | loop_fast, loop_fast_model |

The three runs ran side by side on commit 3459781, with K = 491.
No divider period was off N in any of them. The model's response is that of the present model from each record's own band, code and vctrl (`benches/loop_compare.py`). Its largest difference comes from the static phase error, which the model puts at -23 to -38 ps against about -51 ps on transistors. The design review lists that offset as open, and `signoff/pending` carries it under pump_lock_offset.

The trimmed pump code and the bandwidth it gives, from the model bench:

| Corner | Band N = 32 / 31 | Kv at the lock point (MHz/V) | Code N = 32 / 31 | Icp (uA) | Gain under pulses | Codes over every band the search can pick | Record |
|---|---|---|---|---|---|---|---|
| typical | 6 / 9 | 162 / 140 | 6 / 6 | 182 | 1.15 | 5 to 8 | model_typical |
| slow | 8 / 11 | 190 / 163 | 7 / 7 | 161 | 1.16 | 5 to 8 | model_slow |
| fast | 2 / 5 | 156 / 153 | 6 / 6 | 216 | 1.26 | 5 to 7 | model_fast |

The last column applies the trim's formula, before the clip, to Kv between the measured taps of each band the search can end on at N = 32 and 31 (with its neighbours), so it shows how far the code is from clipping. At the crossings it reads 6 to 9 (ss, -40 C, 1.26 V), 5 to 7 (ff, 125 C, 1.14 V), 6 to 8 (ss with low passives) and 5 to 7 (ff with high passives) (records model_ss_cold_high, model_ff_hot_low, model_ss_bcs, model_ff_wcs). At ss, -40 C, 1.14 V the model bench now passes the divider-delay fit, but the search ends on band 9 at N = 32, whose curve reaches only 4.9989 GHz, so the bench stops there (record model_ss_cold_low_extracted, listed under crossings_model).

The project adds rows of its own.

| Project row | Limit | Figure | Corner | Record |
|---|---|---|---|---|
| VCO range with 1.5 % to spare | at most 4.728 GHz, at least 5.1156 GHz | 4.712 GHz at ss with low passives, 5.139 GHz at fast | worst of every corner and crossing | vco_ss_bcs, vco_fast |
| Divider count at N = 8 and 31 from 5.3 GHz | 0 | 0 | every corner, and three crossings | signoff_ci7, divider_ss_cold_low_extracted, divider_ss_cold_high_extracted, divider_ss_bcs_extracted |
| Output swing at clk_p, clk_n into 50 fF | at least 250 mV | 435 mV (407 mV least) | typical | outbuf_typical, signoff_ci7 |
| Output duty cycle | 45 to 55 % | 50.0 % | typical | outbuf_typical |
| Output swing in the loop (cycles run) | at least 250 mV | 426 mV least | slow | signoff_ci7 |
| Phase error at the cycle the loop closes against 50 ps | at most 10 ps | 0.7 / 0.8 / 0.5 ps | typical / slow / fast | signoff_ci7 |
| Pump UP-DN mismatch | at most 2 % | 0.29 % (1.46 % fast, 125 C, 1.14 V) | typical | pump_typical, pump_ff_hot_low |
| Pump current against 0.5 Iref x (12 + code) | within 5 % | 1.19 % (2.46 % fast, 125 C, 1.14 V) | typical | pump_typical, pump_ff_hot_low |
| PFD pulses while the loop is open, lock window | 0, quiet in lock, set at 2 ns | 0, 0, 1 | typical | pfd_typical |
| Trim code before the clip, every band the search can pick | 0 to 15 | 5 to 8 | every corner | signoff_ci7 |

## Prescaler layout

![Prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by `layout/prescaler.py`, which places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, ntap1, ptap1) and draws the wires and vias at coordinates chosen for this block. From the bottom up, it holds the vdd rail, the slave-well PMOS under their output NMOS, the vss rail on a substrate tie, the NMOS row, a channel of Metal3 tracks, the vdd and master wells, the top vdd rail and the two bias dividers. The MIMs sit in the lower left corner. The three n-wells (well_master, well_slave and vdd) are drawn apart, each with its own tie, and every port and probed net is labelled on metal in the top cell. `make prescaler-gds` writes `build/layout/prescaler.gds`, `make prescaler-lvs` runs the kit's DRC, LVS and the capacitance extraction through `signoff`, and `make prescaler-plot` draws the plot above.

| Figure | Value |
|---|---|
| Area | 520 um2 (30.7 x 16.9 um) |
| Wiring capacitance | 71.9 fF in all, of which x1 5.0, x2 5.1, x3 3.9 and clk 9.2 fF |
| DRC | no violation in the kit's KLayout deck |
| LVS | 38 devices and 6 ports match |

The figures below compare the schematic with 2 fF wire estimates on every latch and output node (before the bias divider got its PMOS) with the extracted layout. Each cell gives the range over 4.5 to 5.3 GHz.

| Figure at 4.5 to 5.3 GHz | Schematic with estimates, slow / typical / fast | Extracted, slow / typical / fast | Extracted, five crossings |
|---|---|---|---|
| Miscounts | 0 / 0 / 0 | 0 / 0 / 0 | 0 |
| Forward bias while conducting | 209 to 227 / 252 to 262 / 274 to 286 mV | 214 to 226 / 251 to 266 / 274 to 278 mV | 201 to 288 mV |
| Forward bias while holding | 21 to 25 / 20 to 25 / 20 to 26 mV | 15 to 23 / 17 to 18 / 18 to 19 mV | 13 to 23 mV |
| Peak forward bias | 281 to 288 / 312 to 316 / 333 mV | 290 to 301 / 316 to 321 / 329 to 330 mV | 286 to 347 mV |
| Highest frequency that divides at slow | 6.0 GHz or more | 5.7 GHz | |

The schematic figures are from records prescaler_slow_wired, prescaler_typical_wired and prescaler_fast_wired, and the extracted ones from records prescaler_slow_extracted, prescaler_typical_extracted, prescaler_fast_extracted, prescaler_slow_extracted_top and the five crossing records prescaler_ss_cold_low_extracted, prescaler_ss_cold_high_extracted, prescaler_ff_hot_low_extracted, prescaler_ss_bcs_extracted and prescaler_ff_wcs_extracted. The extracted prescaler misses the plan's 6.0 GHz at slow, and `signoff/pending` lists it. The two clock drivers draw 1.4 to 1.6 mW and the prescaler 1.17 mW at typical, 4.5 to 5.3 GHz.

## Registers

The register port is sampled on the rising edge of clk_logic, which leaves the IP as a port, and every register resets to 0.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 start (a write of 1 starts the sequence, reads 0), 2 auto_relock, 3 manual |
| 1 | RATE | 0 rate (0: N = 32, 10 Gb/s; 1: N = 31, 9.6875 Gb/s) |
| 2 | STATUS (read only) | 0 lock, 1 loss_of_lock (held until the next start), 2 cal_done, 3 cal_fail, 4 busy |
| 3 | BAND | [3:0] band for a manual start; reads the band in use |
| 4 | PUMP | [3:0] pump code for a manual start; reads the code in use |
| 5 | WINDOWS | 0 band search windows of 512 reference cycles (else 256), 1 trim windows of 2048 (else 1024) |
| 6, 7 | KVCOUNT | count difference of the last trim, low and high byte (read only) |

## Start-up sequence

Set enable and write start. The logic then runs the steps below, and lock rises once the loop has held 256 reference cycles without a lock-window hit. A higher band code switches in more bank capacitance, so the band search keeps a bit when the count is at or above the target.

| Step | What the logic drives | Time |
|---|---|---|
| Bias and VCO start | en | 1.0 us |
| vctrl to the mid tap, divider at N = 8 | tap = mid, loopen low | 2.4 us |
| Band search, one compare per bit | b3 to b0, counts of divhalf in 256-cycle windows | 4 windows |
| Neighbour compare | the nearer of two bands in 512-cycle windows | 2 windows |
| Trim | tap = lo, then hi, 0.8 us each and a 1024-cycle window at each; code = clip(round(K / dcount) - 12, 0, 15) | about 15 us |
| Close the loop | N of the rate, tap off, loopen high | |
| Lock wait | 256 quiet reference cycles, 8 us timeout with one retry | about 2 us |

The whole sequence takes 34 to 35 us at every corner in the model. K is 491 for N = 32 and a 1024-cycle window, scaled by N/32 and by the window, and sets 2.01 MHz at typical from the measured pump under pulses, filter and Kv. The typical lock point trims to code 6, so Kv can move 30 % either way before the code clips. Band and code are kept for each rate. A write to RATE while enabled presets the stored band and code of the new rate and keeps the loop closed, which relocks in 1.7 us. A rate never calibrated is calibrated first, and stale codes cost the 8 us timeout and a whole sequence, about 41.3 to 41.9 us. cal_fail is set when an end band leaves the target more than half a measured step away, when the trim code clips, or when the second attempt does not lock. With auto_relock set, a loss of lock (four lock-window hits in 64 reference cycles, or a 256-cycle window of divhalf more than one count from 128) restarts the sequence.

## Getting started

The machine needs ngspice 45 and its library libngspice, with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator 5 and Yosys with read_slang, Python 3 with pip, and `signoff`, the project's sign-off command, which judges every row of the specification from the benches here. Only a run whose last line is SIGNOFF PASS is signed off. Until then the last line reads SIGNOFF OPEN, and every row that is not met stands in `signoff/pending` with its reason. Two commands set up and check the project:

```
make setup
make check
```

`make setup` installs the Python packages of `requirements.txt`. `make check` runs the tests, prints `signoff/pending`, draws the prescaler and runs `signoff run` on `signoff/laoclockgen.toml` (every row, every corner) and on `signoff/prescaler.toml` (the drawn prescaler's DRC, LVS and its row on the extracted netlist). The prescaler's drawing and extraction need KLayout, Magic and netgen, which `signoff` calls.

The main job runs the whole loop on transistors. It holds vctrl open-loop until the oscillator runs at N times the reference, closes the loop with a 200 ps phase step, prints a line every ten reference cycles, and stops once the wander over the last 20 cycles is at most 5 ps (200 cycles at most). It records its figures under `runs/`:

```
make loop CORNER=typical
```

A reference cycle of the whole loop takes about 40 CPU-seconds, and a run 36 to 42 CPU-minutes (records loop_typical, loop_slow, loop_fast), so start it in the background. ngspice runs as a library inside the bench (`libngspice.so.0`), so that a transient can stop, take new source values and go on in one process.

Other targets: `make rtl-check` (lint, synthesis and the reset test), `make logic` (the logic bench), `make model CORNER=slow` (the model bench at one corner), `make model-verilator` (the model built by Verilator), `make drift` (vctrl over temperature and supply at a fixed band) `make crossings BENCH=vco` (one bench at every crossing of the corners), and `make prescaler-gds`, `make prescaler-lvs` and `make prescaler-plot` (the prescaler's layout, its checks and extraction, and its plot).

Record readme_targets holds one run of each target from a fresh clone, with `build/` removed before each, and its exit code. Every built target exited 0 there except `make vco-plot`, which failed on relative paths to its header and cells and passed once they were absolute (record readme_targets_vco_plot). `make check` ran as the clean-clone run of record signoff_ci5, and `make loop` as records loop_typical, loop_slow and loop_fast. The targets still to build (bringup, budget, datasheet) exit with an error that points at `signoff/pending`. The prescaler targets came later and are not in record readme_targets.

## Benches

| Bench | What it runs | Figures | CPU a corner |
|---|---|---|---|
| vco | every band at nine control voltages through the loop filter, the settled oscillator 5 ns after its kick | fmin_ghz, fmax_ghz, overlap_pct, Kv of each band, start-up gain, ripple on vctrl | 173 to 183 s |
| prescaler | two psdrv, the extracted prescaler and the counters at N = 31 from a sine at fin_ghz, 40 points an input period | miscounts, modulus_errors, well_forward_mv, well bias while conducting and holding, driver and prescaler power | 26 to 32 s a run, 20 runs in all, and 9 more in `signoff/prescaler.toml` |
| divider | the whole divider at N = 8 (through the toggle) and 31 at 5.3 GHz | count_error | 20 to 42 s a ratio |
| outbuf | a tank-like sine into outbuf at 5 and 4.84 GHz, 50 fF a side | swing_mv, duty_pct | 26 to 27 s |
| pump | bias, pump and filter, static, and a tap move | Icp, UP-DN mismatch, taps, tap settling | 17 to 25 s a case, four cases |
| pfd | refbuf and pfd, gating and lock window | overlap, gated_pulses, lockwin | 54 to 55 s |
| model | every block measured at the corner, the pump's charge under pulses included, then the model: cold start at N = 32 and 31, change of N both ways with stored and stale codes | lock_us, relock_us, bw_mhz, pm_deg, trimmed codes, the code before the clip over every band the search can pick | 159 to 167 s |
| settling | transistor refbuf, pfd, pump, filter and bias for 140 reference cycles at a largest step of 25 ps, with the VCO and dividers as one phase integrated on a capacitor from the transistor VCO's table, then the model's response to the same first error | start_error_ps, wander_ps, vco_ppm, model_error_pct | 447 to 459 s |
| cycles | every block on transistors: one open loop held at N times the reference, then a lead and a lag run of ten cycles closed 50 ps either side of it, the lag run in a forked copy of the open loop's process | count_error, wrong_sign, close_error_ps, power_mw, swing_mv | 623 to 700 s |
| logic | the logic around the model on the typical, slow and fast parameter sets, and the reset test | failures, reset_unknowns | 64 s, one run |
| loop | every block on transistors from a 200 ps phase step (`make loop`) | the settling figures and count_error | 36 to 42 CPU-minutes for 50 to 60 cycles, the open loop included |

The CPU figures are each bench's own cpu_s in the clean-clone run of record signoff_ci7. The whole `signoff run` of `signoff/laoclockgen.toml` took 91.9 CPU-minutes and its two faults 10.7 more (1.5 for the logic fault, 9.2 for the filter fault), and `signoff/prescaler.toml` 4.9 CPU-minutes with its fault, 107.5 in all against the 240 that CI on two cores allows. The run took 18.1 minutes on eight cores, and `time` gave 108.4 CPU-minutes of user and system time for the whole of `.ci/run`. A second clean-clone run on commit cddfeb2, after only the README, the failures and the records had changed, gave the same verdicts in 107.2 CPU-minutes and 16.2 minutes (records signoff_ci8, signoff_ci8_prescaler). Earlier clean-clone runs on the same benches took 128.0 (record signoff_ci6) and 167.7 CPU-minutes (record signoff_ci5), so you should expect the total to move by tens of minutes from one machine to another. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, high R and C) and fast (ff, 1.26 V, -40 C, low R and C). `benches/crossings.toml` adds the crossings ss at -40 C with both supplies, ff at 125 C and 1.14 V, and each process corner with the other extreme of the passives. Every deck reads the corner's models and the cells as `signoff` hands them over.

## Documents

- `doc/design_review.rst` keeps the review of the plan and of the first cut, and the run that covers each finding.
- `doc/failures.md` keeps each design failure with its cause and fix.
- `doc/vco_tuning.png` shows the tuning curves at typical from `benches/vco.py --plot`, made by `make vco-plot` in record readme_targets_vco_plot.
- `doc/settling.png` shows the lock transient of the settling run at typical beside the model's response, from `benches/plot_settling.py`, made by `make settling-plot` in record readme_targets (140 cycles at a 25 ps step).
