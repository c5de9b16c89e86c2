# laoclockgen

laoclockgen is an integer-N LC clock synthesizer IP for the transmit side of a 10 Gb/s serial link on IHP SG13G2. From a 156.25 MHz reference it makes the 5.000 GHz (N = 32) or 4.84375 GHz (N = 31) half-rate clock of the serializer, from one 1.2 V supply (+-5 %) over -40 to 125 C. Lock holds only near the supply at which calibration ran, because the VCO pushes by about -0.92 GHz/V (record drift): a supply move after calibration can lose lock, and at typical a rise from 1.2 V to 1.26 V does. Write start again after a supply change, or set auto_relock. The first divider is a 4/5 prescaler of ratioed-latch pseudo-NMOS flip-flops whose PMOS wells get forward body bias from clocked bias pairs, never above 0.4 V. The bias is applied only while the PMOS conduct: each well's rppd divider has an NMOS foot switch driven by the complement of the clock, and an always-on PMOS over its upper resistor deepens the bias at slow and eases it at fast, so the wells sit 0.2 to 0.35 V below vdd while clk is low and within 30 mV of vdd while it is high.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, in `blocks/`. A SystemVerilog controller in `rtl/` searches the VCO band, trims the pump current to the measured VCO gain and watches lock, and it goes through the kit's stock OpenROAD flow with `flow/`. A real-number SystemVerilog model in `model/` runs that controller unchanged around the blocks, with parameters measured from the transistor blocks at each corner in the same run. The prescaler is drawn from the kit's device generators by `layout/prescaler.py`, and every bench that holds it simulates its extracted netlist. The C bring-up code in `sw/` drives the register port, and `doc/datasheet.md` gives every row at every corner.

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

Each figure names the record under `runs/` that holds it and its source: the schematic (every block the bench names on the kit's transistors, with the drawn prescaler from its extracted layout), the model, the routed logic, or an estimate. Where a row is given at one corner, the worst of the three corners follows it. `doc/datasheet.md` lists every row at every corner with its margin.

| Row of the specification | Limit | Figure | Corner | Source | Record |
|---|---|---|---|---|---|
| Lowest VCO frequency | at most 4.80 GHz | 4.482 GHz (worst 4.567 GHz at slow) | typical | schematic | signoff_ci11 |
| Highest VCO frequency | at least 5.04 GHz | 5.411 GHz (worst 5.129 GHz at fast) | typical | schematic | signoff_ci11 |
| Highest VCO frequency for the third rate (added after the first release) | at least 5.20 GHz | unmet: 5.129 GHz at fast (5.411 at typical, 5.660 at slow) | fast | schematic | signoff_ci11 |
| Band overlap, smallest transition | at least 30 % | 80.1 % (worst 45.7 % at slow) | typical | schematic | signoff_ci11 |
| VCO pushing (added after the first release) | at most 150 MHz/V | unmet: about -0.92 GHz/V | every corner | schematic | drift |
| VCO phase noise at 1 MHz (added after the first release) | at most -110 dBc/Hz | unmet: -96.2 dBc/Hz | typical | estimate | signoff_ci11 |
| Prescaler miscounts, 4.5 to 5.3 GHz | 0 | 0 | every corner | extracted prescaler | signoff_ci11, signoff_ci11_prescaler |
| Prescaler miscounts at 5.3 GHz, 10 mismatch samples | 0 | 0 | typical | extracted prescaler | signoff_ci11 |
| Prescaler miscounts at 5.3 GHz, 10 mismatch samples (added after the first release) | 0 | unmet: 1, in sample 10 | slow | extracted prescaler | signoff_ci11 |
| Prescaler miscounts at 4.5 GHz, 10 mismatch samples (added after the first release) | 0 | 0 | fast | extracted prescaler | signoff_ci11 |
| Greatest well forward bias | at most 400 mV | 326 mV | fast | extracted prescaler | signoff_ci11 |
| Loop bandwidth after trim, worst of N = 32 and 31 | 1.5 to 2.5 MHz | 1.85 / 2.24 / 2.30 MHz | typical / slow / fast | model | signoff_ci11 |
| Phase margin after trim, lowest of N = 32 and 31 | at least 55 deg | 60.3 / 59.2 / 58.5 deg | typical / slow / fast | model | signoff_ci11 |
| Random jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps | 0.951 ps (pump 0.684, VCO 0.658, filter 0.063, reference and divider 0.012 each) | typical | estimate | signoff_ci11 |
| Reference spur, 10 mismatch samples, pump untrimmed | at most -40 dBc | -55.3 dBc worst, -60.7 dBc mean | slow | schematic | signoff_ci11 |
| Lock from enable, calibration included | at most 50 us | 35.3 / 35.4 / 36.0 us | typical / slow / fast | model | signoff_ci11 |
| Relock after a change of N, worst with stale codes | at most 50 us | 43.0 / 42.8 / 42.9 us | typical / slow / fast | model | signoff_ci11 |
| Calibration sweep (added after the first release): targets over +-0.7 % of each rate in 15 steps that fail or lock without the drift's room | 0 | 0 at N = 32 and 31, over the 15 steps alone (the row's refinement at each band switch, lock time and assertions are not built yet) | every corner | model | signoff_ci11 |
| Assertions of the model in the cold starts and changes of rate (added after the first release) | 0 | 0 | every corner | model | signoff_ci12 |
| Hold over temperature (added after the first release): lock losses and cycles with vctrl outside 0.25 V to vdd - 0.25 V over -40 to 125 C after calibration | 0 | 0, smallest vctrl headroom 128.6 / 19.1 / 108.1 mV | typical / slow / fast | model | signoff_ci11 |
| Total power in lock | at most 36 mW | 13.6 mW of transistors and 4.4 mW of logic | typical | schematic, routed logic | signoff_ci11 |
| Model against the settling run, largest difference | at most 20 % of the step | 11.3 / 17.0 / 4.8 % | typical / slow / fast | model and schematic | signoff_ci11 |
| Settling run, wander over the last 20 cycles | at most 5 ps | 3.31 / 1.45 / 1.49 ps | typical / slow / fast | schematic | signoff_ci11 |
| Settling run, VCO frequency error | at most 100 ppm | 28.2 / 11.8 / 12.5 ppm | typical / slow / fast | schematic | signoff_ci11 |
| Cycles run, periods that miss N = 32, and runs of the wrong sign | 0 | 0 | every corner | schematic | signoff_ci11 |
| Logic bench failures, and outputs unknown after reset | 0 | 0 | one run, every corner's parameters | model | signoff_ci11 |
| Logic routing and antenna violations | 0 | 0 | slow and fast in one run | routed logic | signoff_ci11 |
| Logic setup slack, 5 % derate | at least 0 | 0.255 ns (1.703 ns at fast) | slow | routed logic | signoff_ci11 |
| Logic hold slack, 5 % derate | at least 0 | 0.094 ns (0.303 ns at slow) | fast | routed logic | signoff_ci11 |
| Stretch: bandwidth within 15 % after trim | 1.7 to 2.3 MHz | 1.85 to 2.30 MHz | every corner | model | signoff_ci11 |
| Stretch: jitter | at most 1.2 ps | 0.951 ps | typical | estimate | signoff_ci11 |

The clean-clone run of `.ci/run` in record signoff_ci11 (commit 36b8121) ended SIGNOFF OPEN on `signoff/laoclockgen.toml`: every row of the first release and every project row was met, and the four rows added after it that fail (third-rate high end, pushing, phase noise and the prescaler's mismatch at slow, 5.3 GHz) are on `signoff/pending`. `signoff/prescaler.toml` ended SIGNOFF PASS (record signoff_ci11_prescaler). The four planted faults were caught: a charge pump leg drawn with three fingers where four were asked, the loop filter's zero resistor at half its length, a band search keeping the farther neighbour and the prescaler's two wells drawn as one n-well (LVS). The first release ended SIGNOFF PASS on both configurations, also under `signoff run --release` (records signoff_ci10, signoff_release, signoff_release_prescaler). The logic's power is the flow's report at typical with its default switching activity; the slack of the count's crossing into clk_logic is reported apart, 1.645 ns at slow and 2.290 ns at fast. The bring-up's lock times are in `doc/bringup.md`.

The random jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise bench combines the VCO's impulse sensitivity from charge kicks with .noise at its bias points and of the pump at lock, shaped by the trimmed loop (`doc/noise.md`). The reference spur holds the detector, pump, bias and filter on transistors with each sample's mismatch at the lock point and at the whole loop's static phase error (`doc/spur.md`). Rows that stay unmet, and the plan's budgets that the design misses, stand in `signoff/pending` with their best figures. Inside the operating range but off the corners, the calibration sweep ends 7 of its 30 targets at ss, -40 C, 1.14 V and 2 at ss, -40 C, 1.26 V in cal_fail with the loop open (records sweep_ss_cold_low, sweep_ss_cold_high), and the model bench does not run at ff, -40 C, 1.26 V with high passives (record model_ff_wcs); both stand there too. `doc/verification.md` describes the clean-clone runs, the whole transistor loop, the trim and the prescaler before and after layout.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5 %. Lock holds only near the supply at which calibration ran, because the VCO pushes by about -0.92 GHz/V (record drift): a supply move after calibration can lose lock, and at typical a rise from 1.2 V to 1.26 V does. Write start again after a supply change, or set auto_relock. |
| ref_in | input | 156.25 MHz CMOS reference |
| clk_p, clk_n | output | CML clock to the serializer, 50 fF a side |
| clk_logic | output | 78.125 MHz logic clock (ref_in halved), to which the register port is synchronous |
| rst_n | input | Asynchronous reset of the logic, released synchronously |
| reg_addr[3:0], reg_wdata[7:0], reg_write | input | Register write port, sampled on the rising edge of clk_logic. Launch it from clk_logic with at most 40 % of the period as input delay |
| reg_rdata[7:0] | output | Data of the register at reg_addr |
| lock | output | Lock status, the same as STATUS bit 0 |

## Registers

The register port is sampled on the rising edge of clk_logic, which leaves the IP as a port, and every register resets to 0. BAND and PUMP read back the codes in use: those found by calibration or stored for the rate, and the written values while a manual start holds the loop. The band pins reset to band 8, the middle of the range, so BAND reads 8 after reset.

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
| Reach compare | the slower neighbour at the hi tap, then the faster at the lo tap, 0.8 us and a 512-cycle window each | 2 windows |
| Trim | tap = lo, then hi, 0.8 us each and a 1024-cycle window at each; code = clip(round(K / dcount) - 12, 0, 15) | about 15 us |
| Reach check | the kept band's reach from the trim's counts | |
| Close the loop | N of the rate, tap off, loopen high | |
| Lock wait | 256 quiet reference cycles, 8 us timeout with one retry (manual mode: cal_fail at the timeout) | about 2 us |

The neighbour compare judges reach, not distance at mid, because a band's tuning curve can end short of the target. The search ends on band B, the slowest band whose count at mid is at or above the target, and both B and B + 1 were counted at mid on the way. B + 1 is then counted at the hi tap and B at the lo tap. The reach of each band past its tap is taken as a share of its count difference from mid to that tap (10/32 above the hi tap and 24/32 below the lo tap, from the tuning curves of records model_typical, model_slow, model_fast and model_ss_cold_low_extracted), and its margin is that reach past the target less a room for the temperature drift (12 MHz above the lock point and 22 MHz below it, from the VCO's tables at the far temperatures). The faster band B is kept only where its margin is at least twice the slower one's, because its count error is twice as large. After the trim the kept band's reach is checked again on the trim's own counts.

The whole sequence takes 35.3, 35.4 and 36.0 us at typical, slow and fast in the model, the later of N = 32 and 31 (records model_typical, model_slow, model_fast). K is 491 for N = 32 and a 1024-cycle window, scaled by N/32 and by the window, and sets 2.01 MHz at typical from the measured pump under pulses, filter and Kv. The typical lock point trims to code 6, so Kv can move 30 % either way before the code clips. Band and code are kept for each rate. A write to RATE while enabled presets the stored band and code of the new rate and keeps the loop closed, which relocks in about 2 us. A rate never calibrated is calibrated first, and stale codes cost the 8 us timeout and a whole sequence, 43.0, 42.8 and 42.9 us in the same records. These times hold with WINDOWS at its reset value 0. The long windows lengthen the search and the trim, and with both set, lock from enable and a relock at a rate not yet calibrated take longer than the specification's 50 us.

cal_fail is set, with the loop open and vctrl held at the mid tap, when neither neighbour reaches the target with the drift's room (at the compare, or at the reach check after the trim), when the trim code clips, when the second attempt does not lock, when a manual start does not lock within 8 us, and at the third loss with auto_relock set. A loss of lock is four lock-window hits in 64 reference cycles, or a 256-cycle window of divhalf more than one count from 128. With auto_relock set, a loss restarts the sequence, at most twice. Without it, lock stays low and loss_of_lock stays set until the next start.

## Prescaler layout

![Prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by `layout/prescaler.py`, which places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, ntap1, ptap1) and draws the wires and vias at coordinates chosen for this block. From the bottom up, it holds the vdd rail, the slave-well PMOS under their output NMOS, the vss rail on a substrate tie, the NMOS row, a channel of Metal3 tracks, the vdd and master wells, the top vdd rail and the two bias dividers. The MIMs sit in the lower left corner. The four n-wells (vdd, well_master, a small vdd well for the mc delay beside flip-flop 3, and well_slave) are drawn apart, each with its own tie, and every port and probed net is labelled on metal in the top cell. The inverter of x1 sits in the master well beside mp2c, the device it drives, because the wiring of its output set the top speed at the slow corner. `make prescaler-gds` writes `build/layout/prescaler.gds`, `make prescaler-lvs` runs the kit's DRC, LVS and the capacitance extraction through `signoff`, and `make prescaler-plot` draws the plot above.

| Figure | Value |
|---|---|
| Area | 645 um2 (39.1 x 16.5 um) |
| Wiring capacitance | 78.4 fF in all, of which x1 4.8, x2 4.6, x3 3.9, nx1 2.3 and clk 9.0 fF |
| DRC | no violation in the kit's KLayout deck |
| LVS | 43 devices and 6 ports match |
| Forward bias while conducting, 4.5 to 5.3 GHz | 215 to 285 mV over the corners, 202 to 290 mV over the five crossings |
| Forward bias while holding | 18 to 26 mV, and 15 to 26 mV over the crossings |
| Peak forward bias | 299 to 326 mV, and 290 to 346 mV over the crossings |
| Highest frequency that keeps the modulus at slow | 6.1 GHz (20 periods off at 6.2 GHz) |

The figures are from the extracted layout in records prescaler_slow_extracted_attempt3, prescaler_typical_extracted_attempt3, prescaler_fast_extracted_attempt3, prescaler_slow_extracted_top_attempt3 and the five crossing records named prescaler_*_extracted_attempt3, and the area and LVS from record signoff_ci11_prescaler. A rising mc reaches flip-flop 3 through mp3d, two inverters late, so that it cannot act at the clock edge that decides the modulus at the fast corner, and a falling mc acts through mp3a at once. The margins to the well rows are thin at the crossings: 201.8 mV conducting at ss with low passives and 346.3 mV peak at ss, -40 C, 1.26 V.

## Getting started

The machine needs ngspice 45 and its library libngspice, with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator 5, Yosys with read_slang, OpenROAD with its stock flow under `$FLOW_HOME`, KLayout, Magic and netgen, Python 3 with pip, and `signoff`, the project's sign-off command, which judges every row of the specification from the benches here. Only a run whose last line is SIGNOFF PASS is signed off. Until then the last line reads SIGNOFF OPEN, and every row that is not met stands in `signoff/pending` with its reason. Two commands set up and check the project:

```
make setup
make check
```

`make setup` installs the Python packages of `requirements.txt`. `make check` runs the tests, prints `signoff/pending`, runs the bring-up code at both rates, draws the prescaler and runs `signoff run` on `signoff/laoclockgen.toml` (every row, every corner) and on `signoff/prescaler.toml` (the drawn prescaler's DRC, LVS and its row on the extracted netlist). CI runs `.ci/run`, which installs what is missing and calls `make check`.

The main job runs the whole loop on transistors. It holds vctrl open-loop until the oscillator runs at N times the reference, closes the loop with a 200 ps phase step, prints a line every ten reference cycles, and stops once the wander over the last 20 cycles is at most 5 ps (200 cycles at most). It records its figures under `runs/`:

```
make loop CORNER=typical
```

A run takes 36 to 42 CPU-minutes (records loop_typical, loop_slow, loop_fast), so start it in the background. `JOBS=N` on the command line of any target that runs `signoff sim` sets its cores; without it the tool takes its own default.

| Target | What it does |
|---|---|
| `make bringup RATE=9p6875`, `make bringup RATE=10` | The C bring-up code against the model under Verilator: start, calibration, lock, and changes of N (`doc/bringup.md`) |
| `make bringup-fail` | The bring-up code on a VCO table that no band can bring to the target; passes only on the cal_fail exit code |
| `make budget CORNER=typical` | The noise bench at one corner and the jitter of each source, the total and the margin to 1.5 ps |
| `make datasheet` | `doc/datasheet.md` from the last whole `signoff run`, or from the newest sign-off records under `runs/` |
| `make flow` | The logic through the stock OpenROAD flow, with its violations, slack and power |
| `make rtl-check`, `make logic` | Lint, synthesis and the reset test; the self-checking logic bench |
| `make model CORNER=slow`, `make model-verilator` | The model bench at one corner; the model built by Verilator |
| `make drift`, `make crossings BENCH=vco` | vctrl over temperature and supply at a fixed band; one bench at every crossing of the corners |
| `make prescaler-gds`, `make prescaler-lvs`, `make prescaler-plot` | The prescaler's layout, its DRC, LVS and extraction, and its plot |
| `make vco-plot`, `make settling-plot`, `make noise-plot` | The tuning curves, the lock transient and the phase noise by source |

## Benches

| Bench | What it runs | Figures | CPU a corner |
|---|---|---|---|
| vco | every band at nine control voltages through the loop filter, the settled oscillator 5 ns after its kick | fmin_ghz, fmax_ghz, overlap_pct, Kv of each band, start-up gain, ripple on vctrl | 200 to 208 s |
| prescaler | two psdrv, the extracted prescaler and the counters at N = 31 from a sine at fin_ghz, 40 points an input period | miscounts, modulus_errors, well_forward_mv, well bias while conducting and holding, driver and prescaler power | 27 to 38 s a run, 40 runs in all (30 of them mismatch samples), and 9 more in `signoff/prescaler.toml` |
| divider | the whole divider at N = 8 (through the toggle) and 31 at 5.3 GHz | count_error | 19 to 38 s a ratio |
| outbuf | a tank-like sine into outbuf at 5 and 4.84 GHz, 50 fF a side | swing_mv, duty_pct | 24 to 25 s |
| pump | bias, pump and filter, static, and a tap move | Icp, UP-DN mismatch, taps, tap settling | 16 to 22 s a case, four cases |
| pfd | refbuf and pfd, gating and lock window | overlap, gated_pulses, lockwin | 60 to 62 s |
| model | every block measured at the corner, the pump's charge under pulses included, then the model: cold start at N = 32 and 31, change of N both ways with stored and stale codes | lock_us, relock_us, bw_mhz, pm_deg, trimmed codes, the code before the clip over every band the search can pick | 195 to 200 s |
| settling | transistor refbuf, pfd, pump, filter and bias for 140 reference cycles at a largest step of 25 ps, with the VCO and dividers as one phase integrated on a capacitor from the transistor VCO's table, then the model's response to the same first error | start_error_ps, wander_ps, vco_ppm, model_error_pct | 466 to 485 s |
| cycles | every block on transistors: one open loop held at N times the reference, then a lead and a lag run of ten cycles closed 50 ps either side of it | count_error, wrong_sign, close_error_ps, power_mw, swing_mv | 612 to 739 s |
| noise | the lock point and trim at N = 32, the VCO's sensitivity from 50 charge kicks in one transient, .noise of the VCO at 12 points of its cycle, of the pump at lock, of the filter and of the reference and clock-driver stages at their thresholds, shaped by the trimmed loop | jitter_ps by source, L(1 MHz), in-band level | 641 s, typical only |
| spur | the lock point and Kv at N = 32 on the VCO, then refbuf, pfd, pump, bias and filter at zero net charge and at the whole loop's static phase error, each with the sample's mismatch | spur_dbc, V1 of each case, Kv | 106 to 164 s a sample, 10 samples at slow |
| logic | the logic around the model on the typical, slow and fast parameter sets: start-up, trim and search cases, the cold crossing's VCO table at 0, +-100, 200 and 400 ppm, lock timeouts in manual and auto_relock mode on a band that cannot reach, a loss without auto_relock, RATE writes in the search and the trim, enable dropped in the trim, start written twice, lockwin hits on either edge, and the reset test | failures, listed_misses, listed_passes, reset_unknowns | 97 s, one run |
| flow | the stock OpenROAD flow on `rtl/` for ihp-sg13g2 from an empty folder, slow and fast Liberty corners with a 5 % derate | violations, setup_slack_ns, hold_slack_ns, crossing_slack_ns, power_mw, cells, area_um2 | 619 s, one run |
| loop | every block on transistors from a 200 ps phase step (`make loop`) | the settling figures and count_error | 36 to 42 CPU-minutes for 50 to 60 cycles, outside CI |

The CPU figures are each bench's own cpu_s in the clean-clone run of record signoff_ci11. The whole `signoff run` of `signoff/laoclockgen.toml` took 155.8 CPU-minutes and its three faults 18.4 more (16.1 for the filter fault, 1.3 for the logic fault, 1.0 for the pump fault), and `signoff/prescaler.toml` 5.5 CPU-minutes with its fault, 179.7 in all against the 240 that CI on two cores allows. The run took 27.8 minutes on eight cores, and `time` gave 181.9 CPU-minutes of user and system time for the whole of `.ci/run`, the tests and the bring-up build included. The total moves by tens of minutes from one machine to another (`doc/verification.md`). The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, high R and C) and fast (ff, 1.26 V, -40 C, low R and C). `benches/crossings.toml` adds the crossings ss at -40 C with both supplies, ff at 125 C and 1.14 V, and each process corner with the other extreme of the passives. Every deck reads the corner's models and the cells as `signoff` hands them over.

## Documents

- `doc/datasheet.md` is the datasheet, generated by `make datasheet`.
- `doc/verification.md` describes the clean-clone runs, the whole transistor loop, the trim and the prescaler before and after layout.
- `doc/noise.md`, `doc/spur.md` and `doc/bringup.md` describe the jitter estimate, the spur bench and the bring-up code.
- `doc/design_review.rst` keeps the review of the plan and of each cut, and the run that covers each finding.
- `doc/failures.md` keeps each design failure with its cause and fix.
- `doc/vco_tuning.png` (tuning curves at typical, record readme_targets_vco_plot), `doc/settling.png` (lock transient of the settling run beside the model, record readme_targets), `doc/phase_noise.png` (phase noise by source, record noise_typical_refdiv) and `doc/prescaler_layout.png` (the drawn prescaler).
