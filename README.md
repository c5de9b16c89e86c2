# laoclockgen

laoclockgen is an integer-N LC clock synthesizer IP for the transmit side of a 10 Gb/s serial link on IHP SG13G2. From a 156.25 MHz reference it makes the 5.000 GHz (N = 32) or 4.84375 GHz (N = 31) half-rate clock of the serializer, from one 1.2 V supply (+-5 %) over -40 to 125 C. Its first divider is a 4/5 prescaler of ratioed-latch pseudo-NMOS flip-flops whose PMOS wells get forward body bias from clocked bias pairs, never above 0.4 V. The bias is meant only for the phase in which the PMOS conduct. In this first cut the wells still hold about 0.2 V through the rest of the cycle, and `signoff/pending` lists it.

Every block is a hand-written SPICE subcircuit on the kit's devices, in `blocks/`. This first cut closes the loop on transistors at the typical, slow and fast corners, in the two runs described under Benches. The SystemVerilog logic, the model, the noise and spur estimates and the layout are not built yet, and `signoff/pending` lists them.

## Block diagram

```
             +--------+ ref  +-----+ up,dn  +------------+  vctrl  +-----+  tank  +------+
ref_in ----->| refbuf |----->| pfd |------->| chargepump |----+--->| vco |<======>| coil |
             +--------+      +-----+        +------------+    |    +-----+        +------+
                 |              ^                ^         +------------+ |
            clklogic            | div            |ibias_cp | loopfilter | +---> outbuf ---> clk_p, clk_n
                                |                |         +------------+ |
 +---------+   +----------+   +-----------+   +--------+                  |
 | toggle  |<--| counters |<--| prescaler |<--| psdrv  |<-----------------+
 +---------+   +----------+   +-----------+   +--------+
  divhalf         mc --> prescaler (4/5)
                                   +------+  ibias_cp, ibias_vco, ibias_buf
                                   | bias |  taps vdd/3, vdd/2, 2vdd/3 onto vctrl while the loop is open
                                   +------+
```

## Results

Every figure is from the schematic, with every block that the bench names on the kit's transistors, and names the record under `runs/` that holds it. No figure comes from the model, which is not built yet. The whole of `signoff run` prints every row at every corner.

| Row of the specification | Limit | Figure | Corner | Record |
|---|---|---|---|---|
| Lowest VCO frequency | at most 4.80 GHz | 4.617 GHz | typical | vco_typical |
| Highest VCO frequency | at least 5.04 GHz | 5.453 GHz | typical | vco_typical |
| Band overlap, smallest of 15 transitions | at least 30 % | 67.5 % | typical | vco_typical |
| Prescaler miscounts at 5.3 GHz | 0 | 0 | typical | prescaler_typical |
| Greatest well forward bias | at most 400 mV | 274 mV | typical | prescaler_typical |
| Settling run, phase error at the first edge | at least 100 ps | 207.6 ps | typical | settling_typical_attempt3 |
| Settling run, wander over the last 20 cycles | at most 5 ps | 2.65 ps | typical | settling_typical_attempt3 |
| | | 0.77 ps | slow | settling_slow_attempt2 |
| | | 2.53 ps | fast | settling_fast_attempt2 |
| Settling run, VCO frequency error | at most 100 ppm | 5.9 ppm | typical | settling_typical_attempt3 |
| | | 5.4 ppm | slow | settling_slow_attempt2 |
| Cycles run, periods that miss N (N = 32 and 31) | 0 | 0 | typical, slow, fast | cycles_typical, cycles_slow, cycles_fast |
| Cycles run, corrections of the wrong sign | 0 | 0 | typical, slow, fast | cycles_typical, cycles_slow, cycles_fast |
| Total power in lock | at most 36 mW | 10.5 mW | typical | cycles_typical |
| Loop bandwidth, phase margin, lock time, model agreement | see signoff/pending | not built | | |
| Jitter and reference spur | see signoff/pending | not built | | |

Clean-clone runs of `.ci/run` at commits a497c7b (43 minutes on eight cores), 0d6b446 (40 minutes) and f14fb1a (35 minutes) gave the same table of figures row for row, and met every built row at all three corners: VCO 4.682 GHz lowest (slow) and 5.183 GHz highest (fast) with 57.5 % overlap (slow), prescaler well forward bias 337 mV at most (slow), wander 0.77 to 2.65 ps, VCO error 5.4 to 8.2 ppm, no miscount, no wrong sign, and power 10.46 mW at typical. The last line of each was SIGNOFF OPEN, with the twelve rows of the model, the noise and spur estimates and the logic open in `signoff/pending`.

The project adds rows of its own.

| Project row | Limit | Figure | Corner | Record |
|---|---|---|---|---|
| Divider count at N = 8, 31 and 32 from 5.3 GHz | 0 | 0 at N = 31 | typical | divider_typical |
| Output swing at clk_p, clk_n into 50 fF | at least 250 mV | 435 mV | typical | outbuf_typical |
| Output swing in the loop (cycles run) | at least 250 mV | 454 mV | typical | cycles_typical |
| Output duty cycle | 45 to 55 % | 50.0 % | typical | outbuf_typical |
| Pump UP-DN mismatch | at most 2 % | 0.27 % | typical | pump_typical |
| Pump current against 0.4 Iref x (12 + code) | within 5 % | 2.9 % | typical | pump_typical |
| PFD pulses while the loop is open, lock window | 0, quiet in lock, set at 2 ns | 0, 0, 1 | typical | pfd_typical |

The settling run's earlier attempts are kept beside the last (settling_typical_attempt1 with the first-cut pump gave 12.6 ps of wander, and attempt2 gave 3.6 ps), and `doc/failures.md` says what changed. The whole transistor loop of `make loop` (record loop_typical, 120 reference cycles from a 200 ps step at N = 32, 124 minutes of one core) held every divider period at 32 VCO periods, but it had not settled by its end. The VCO's start-up drift of about 0.4 % in its first 50 ns acts on the loop as a frequency step, so the phase error ran out to -455 ps at cycle 50 and was coming back at about 6 ps a cycle, at -118 ps by cycle 120. Its wander and frequency figures are therefore not lock figures, and `signoff/pending` lists the longer run.

Only a line of `signoff run` that ends in SIGNOFF PASS is signed off. Until then the last line reads SIGNOFF OPEN, and every row that is not met stands in `signoff/pending` with its reason.

## Getting started

The machine needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command, which judges every row of the specification from the benches here. Two commands set up and check the project:

```
make setup
make check
```

`make setup` installs the Python packages of `requirements.txt`. `make check` runs the tests, prints `signoff/pending` and runs `signoff run signoff/laoclockgen.toml` on every corner, which took 43 minutes on eight cores.

The main job runs the whole loop on transistors from a preset band and control voltage with a 200 ps phase step, and records its figures under `runs/`:

```
make loop CORNER=typical
```

It took 124 minutes of one core for 120 reference cycles at typical, so start it in the background.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| vco | every band at nine control voltages, tank loaded by outbuf and psdrv | fmin_ghz, fmax_ghz, overlap_pct, Kv at mid and at each tap of every band |
| prescaler | psdrv, prescaler and counters at N = 31 from a sine at fin_ghz | miscounts, well_forward_mv, well bias while conducting and holding |
| divider | the whole divider at N = 8 (through the toggle), 31 and 32 at 5.3 GHz | count_error |
| outbuf | a tank-like sine into outbuf at 5 and 4.84 GHz, 50 fF a side | swing_mv, duty_pct |
| pump | bias, pump and filter, static | Icp, UP-DN mismatch, taps, tap settling |
| lock | refbuf, pfd, pump, bias and filter at a fixed phase offset | vctrl ripple and drift |
| settling | transistor refbuf, pfd, pump, filter and bias, with the VCO and dividers as one phase integrator tabled from the transistor VCO at the corner | start_error_ps, wander_ps, vco_ppm |
| cycles | every block on transistors for ten reference cycles from lock, with the reference 50 ps ahead and behind, at N = 32 and N = 31 | count_error at clk_p - clk_n, wrong_sign, power_mw, swing_mv |
| loop | every block on transistors from a 200 ps phase step (`make loop`) | the settling figures and count_error |

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, high R and C) and fast (ff, 1.26 V, -40 C, low R and C). Every deck reads the corner's models and the cells as `signoff` hands them over.

## Documents

- `doc/design_review.rst` keeps the review of the plan and the run that covers each finding.
- `doc/failures.md` keeps each design failure with its cause and fix.
- `doc/vco_tuning.png` shows the tuning curves at typical from `benches/vco.py --plot`, made before the prescaler was added as the driver's load in the VCO bench, which moves every band up by about 0.3 %. `make vco-plot` makes it again.
- `doc/settling.png` shows the lock transient of the settling run at typical (record settling_typical_attempt3), from `benches/plot_settling.py`.
