# Reference spur

The reference spur comes from the charge that the pump moves within each reference cycle and takes back before the next. In lock the net charge per cycle is zero, but the pulses that make it up leave a ripple on vctrl. Its fundamental V1 at the reference frequency modulates the VCO, and the sidebands at fref either side of the carrier stand at 20 log10(Kv V1 / (2 fref)) against it. The specification holds this at most -40 dBc at the slow corner with the pump's mismatch untrimmed, and the architecture aims at -60 dBc there.

## The bench

`benches/spur.py` is the command bench `spur` in `signoff/laoclockgen.toml`. The row reference_spur runs it ten times at the slow corner, each with a mismatch sample that signoff draws through the corner's header. The bench sets no seed of its own. The refbuf, pfd, chargepump, bias and loopfilter cells run on the kit's transistors, and the VCO runs with its coil, output buffer and prescaler drivers as in the VCO bench. The arithmetic (the Fourier sum, the spur, the zero-charge search and the worse of two cases) is in `laoclockgen/spur.py`, with its tests in `tests/test_spur.py`.

The bench runs these steps, each on the sample's devices:

1. The band search of the logic at mid vctrl, as the model bench makes it (`model.search_band`), then the chosen band at the trim taps vdd/3 and 2 vdd/3. The lock point for N = 32 is interpolated on that curve, and the pump code is the one that the trim takes from the two taps, with no trim of the pump's mismatch.
2. Kv from two transients 25 mV either side of the lock point, and the oscillating VCO's capacitance on vctrl, which stands in for the VCO in the detector run.
3. One ngspice session of the detector, pump, bias and filter at that code. The reference comes through 50 ohm with 100 ps edges and refbuf, and the divider edge through 200 ohm with 50 ps edges and 30 fF, as in the model bench's pump charge run. The lag of div behind ref at the detector's inputs is set before each cycle by the divider's pulse delay and measured in every cycle.
4. With vctrl and the top of C1 held at the lock value through 50 ohm, pairs of cycles at lags of 0 ps and at the whole loop's static phase error, then at the secant's estimate, until a pair's net charge is within 0.5 fC of zero (at most three more pairs). Each point is the mean of two cycles, because the logic clock's flip-flop in refbuf makes the charge alternate by about 0.35 fC from one cycle to the next.
5. The hold is let go and the zero-charge case runs two cycles at a time. The current in the filter's return gives the net charge per cycle, and the lag is trimmed until that is within 0.1 fC, because a charge left over forms a sawtooth of its own on C2.
6. The whole-loop case: the lag is the whole transistor loop's static phase error (-50.46 ps at slow, record loop_slow), and a bench current source on vctrl takes away the net charge that the held run measured there. It stands for the load that the whole loop balances and that is not found yet (finding 24 of the design review).
7. In each case V1 is the Fourier sum over the last four whole cycles, with a straight line through the cycle means taken off so that a drift of vctrl does not read as ripple. A case ends once V1 is within 1 % of the V1 of the four cycles before, after 8 cycles at least and 32 at most.

The worse of the two spurs is printed as spur_dbc.

| Figure | Meaning |
|---|---|
| spur_dbc | The worse of spur_zero_charge_dbc and spur_whole_loop_dbc (the row's figure) |
| ripple_v1_uv, ripple_pp_mv | V1 and the largest peak-to-peak of a cycle on vctrl, in the worse case |
| kv_mhz_per_v | Kv at the lock point |
| zero_charge_v1_uv, whole_loop_v1_uv | V1 in each case |
| zero_charge_lag_ps | Lag of zero net charge with vctrl free, after the trim |
| zero_charge_held_lag_ps | The same from the held search |
| whole_loop_lag_ps, whole_loop_charge_fc, balance_current_na | The whole-loop case's lag, its net charge per cycle held and the bench current |
| zero_charge_residual_fc, whole_loop_residual_fc | Net charge per cycle into the filter in the last two cycles of each case |
| half_rate_spur_dbc | The logic clock's tone at fref / 2, which no row judges |
| band, pump_code, lock_vctrl_v, vco_c_pf | The lock point and the VCO's capacitance on vctrl |
| cpu_s | CPU time of the bench and of its ngspice runs |

To run the row's ten samples, use:

```
signoff sim signoff/laoclockgen.toml spur --corner slow --samples 10 -j 1 --out build/sim_spur
```

With `--samples 2` it takes about four minutes, and `--samples 0` runs the corner without mismatch. `--corner typical` or `fast` runs the bench at that corner with the whole loop's error of records loop_typical and loop_fast. At the crossings there is no whole-loop record, so the bench stops there.

## Results

Record spur_slow holds the ten samples at the slow corner, on the schematics. Every sample meets the specification's -40 dBc. The worst is -55.3 dBc, the best -72.2 dBc and the mean of the ten figures -60.7 dBc, and six samples miss the architecture's aim of -60 dBc. In every sample the whole-loop case is the worse one, by 14 to 32 dB.

| Sample | spur_dbc | Zero charge (dBc) | whole_loop_v1_uv | zero_charge_v1_uv | Kv (MHz/V) | lock_vctrl_v | zero_charge_lag_ps | whole_loop_charge_fc |
|---|---|---|---|---|---|---|---|---|
| 1 | -61.7 | -81.3 | 1339 | 141 | 191.4 | 0.493 | -6.4 | -7.5 |
| 2 | -57.6 | -78.2 | 2312 | 216 | 179.1 | 0.568 | +19.5 | -12.5 |
| 3 | -59.7 | -79.7 | 1762 | 175 | 184.2 | 0.539 | +6.6 | -9.7 |
| 4 | -72.2 | -86.4 | 398 | 77 | 193.6 | 0.424 | -37.5 | -2.1 |
| 5 | -59.9 | -83.9 | 1648 | 105 | 191.0 | 0.473 | +4.0 | -9.1 |
| 6 | -61.4 | -78.5 | 1405 | 197 | 188.8 | 0.502 | -6.5 | -7.6 |
| 7 | -58.9 | -78.5 | 1884 | 198 | 188.3 | 0.514 | +9.9 | -10.3 |
| 8 | -55.3 | -87.1 | 2975 | 76 | 180.6 | 0.560 | +41.9 | -16.1 |
| 9 | -59.1 | -81.2 | 1910 | 150 | 182.5 | 0.544 | +10.0 | -10.3 |
| 10 | -60.9 | -89.5 | 1480 | 55 | 191.4 | 0.471 | -0.4 | -8.2 |

Every sample's search ended on band 8 and pump code 6. With the charge moved and taken back alone, the spur stays at -78 to -90 dBc, inside the aim. The row is set by the whole loop's net charge. The mismatch moves the lag of zero charge from -37 to +42 ps, about 0.17 fC a picosecond, while the whole-loop case keeps the recorded -50.46 ps, so the net charge there spreads from 2.1 to 16.1 fC a cycle and the spur with it. Without mismatch the zero-charge lag is +14.3 ps, the net charge at -50.6 ps is 11.0 fC a cycle (1.72 uA) and the spur is -58.5 dBc (record spur_slow_nominal). The logic clock's tone at fref / 2 stays at -99 to -114 dBc.

Without mismatch the bench gives -59.4 dBc at typical and -60.6 dBc at fast, again from the whole-loop case (records spur_typical_nominal, spur_fast_nominal). At fast the tone at fref / 2 reaches -78.6 dBc, above the zero-charge spur of -101.2 dBc there.

A sample took 104 to 177 CPU-seconds and the ten 1360 s. About 22 s of a sample go to the VCO runs and about 2.5 s to each reference cycle of the detector run. The whole-loop case needs 14 to 18 cycles before V1 stops moving, because after the hold is let go V1 keeps rising by 4 to 7 % over some ten cycles while the pump settles under the sawtooth on vctrl.

## What the figure leaves out

- The whole loop's static phase error comes from the whole-loop records, made at pump code 6 without mismatch, so it is the same lag for every sample, and the bench current stands for a load whose cause is not found. If that load were a fixed current, every sample would lock where it takes the same net charge, and the spread above would shrink towards the -58.5 dBc of the part without mismatch.
- V1 is taken on vctrl. Inside the VCO, vctrl reaches the varactors through 1.35 kohm, with 0.25 pF and the varactors behind it, a pole near 180 MHz, so the varactors see about 2.7 dB less at 156.25 MHz. The VCO stands on vctrl as a capacitor of its measured capacitance, although that resistor makes its load at fref lighter, which would raise V1 on vctrl by about 1.4 dB. Both are hand estimates from the block's values and were not simulated, and together they leave the figure about 1.3 dB on the high side.
- The detector run takes a largest time step of 20 ps. Without mismatch, 10 ps moved the spur from -58.45 to -58.56 dBc, V1 by -1.2 % in the whole-loop case and +4.8 % in the zero-charge case, and the zero-charge lag by 1.1 ps (records spur_slow_nominal, spur_slow_step10). The bench `spur_step` repeats that run outside CI.
