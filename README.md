# laoclockgen

laoclockgen is an integer-N LC clock synthesizer IP for the transmit side of a 10 Gb/s serial link on IHP SG13G2. From a 156.25 MHz reference it makes the 5.000 GHz (N = 32) or 4.84375 GHz (N = 31) half-rate clock of the serializer, from one 1.2 V supply (+-5 %) over -40 to 125 C. Its first divider is a 4/5 prescaler of ratioed-latch pseudo-NMOS flip-flops whose PMOS wells get dynamic forward body bias while they conduct, clamped below 0.4 V.

Every block is a hand-written SPICE subcircuit on the kit's devices, in `blocks/`. This first cut closes the loop on transistors at the typical corner. The SystemVerilog logic, the model, the noise and spur estimates and the layout are not built yet, and `signoff/pending` lists them.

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

RESULTS_TABLE

Only a line of `signoff run` that ends in SIGNOFF PASS is signed off. Until then the last line reads SIGNOFF OPEN, and every row that is not met stands in `signoff/pending` with its reason.

## Getting started

The machine needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command, which judges every row of the specification from the benches here. Two commands set up and check the project:

```
make setup
make check
```

`make setup` installs the Python packages of `requirements.txt`. `make check` runs the tests, prints `signoff/pending` and runs `signoff run signoff/laoclockgen.toml` on every corner, which takes about half an hour on eight cores.

The main job runs the whole loop on transistors from a preset band and control voltage with a 200 ps phase step, and records its figures under `runs/`:

```
make loop CORNER=typical
```

It takes hours of one core for each corner, so start it in the background.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| vco | every band at nine control voltages, tank loaded by outbuf and psdrv | fmin_ghz, fmax_ghz, overlap_pct, Kv at mid and at each tap of every band |
| prescaler | psdrv, prescaler and counters at N = 31 from a sine at fin_ghz | miscounts, well_forward_mv, well bias while conducting and holding |
| divider | the whole divider at N = 8 (through the toggle), 31 and 32 at 5.3 GHz | count_error |
| outbuf | a tank-like sine into outbuf, 50 fF a side | swing_mv, duty_cycle |
| pump | bias, pump and filter, static | Icp, UP-DN mismatch, taps, tap settling |
| lock | refbuf, pfd, pump, bias and filter at a fixed phase offset | vctrl ripple and drift |
| settling | transistor refbuf, pfd, pump, filter and bias, with the VCO and dividers as one phase integrator tabled from the transistor VCO at the corner | start_error_ps, wander_ps, vco_ppm |
| cycles | every block on transistors for ten reference cycles from lock, with the reference 50 ps ahead and behind, at N = 32 and N = 31 | count_error at clk_p - clk_n, wrong_sign, power_mw, swing_mv |
| loop | every block on transistors from a 200 ps phase step (`make loop`) | the settling figures and count_error |

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 125 C, high R and C) and fast (ff, 1.26 V, -40 C, low R and C). Every deck reads the corner's models and the cells as `signoff` hands them over.

## Documents

- `doc/design_review.rst` keeps the review of the plan and the run that covers each finding.
- `doc/failures.md` keeps each design failure with its cause and fix.
- `doc/vco_tuning.png` shows the tuning curves at typical, and `doc/settling.png` the settling run's lock transient.
