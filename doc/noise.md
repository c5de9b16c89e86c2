# Random-jitter estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the random jitter of laoclockgen is an estimate. It combines the VCO's impulse sensitivity function (ISF), measured with small charge kicks in one transient, with .noise at fixed bias points of the VCO and of the pump at lock, adds the edge jitter of the reference path and of the prescaler's clock driver, and shapes each source with the trimmed loop. Every figure on this page is such an estimate, from the schematic at the typical corner, and comes from record noise_typical_refdiv unless another record is named.

The noise bench (`benches/jitter.py`, bench noise in `signoff/laoclockgen.toml`) runs at typical only, where the specification sets the row: at most 1.5 ps rms from 10 kHz to 40 MHz, with a stretch goal of 1.2 ps.

## Results

| Source | Jitter, 10 kHz to 40 MHz (ps rms) | Share of the total's square |
|---|---|---|
| Charge pump and its bias, at the overlap duty | 0.684 | 52 % |
| VCO, high-passed by the loop | 0.658 | 48 % |
| Loop filter resistor | 0.063 | 0.4 % |
| Reference path (refbuf) | 0.012 | 0.02 % |
| Divider (the prescaler's clock driver psdrv) | 0.012 | 0.02 % |
| Total, root sum of squares | 0.951 | |

| Figure | Value | Plan |
|---|---|---|
| Free-running VCO, L(1 MHz) | -96.2 dBc/Hz | at most -100 dBc/Hz |
| of which the tank's white noise through the rms ISF | -114.5 dBc/Hz | |
| of which low-frequency noise through the ISF at DC | -96.3 dBc/Hz | |
| of which the varactor control node through Kv | -126.0 dBc/Hz | |
| In-band sources at 100 kHz, closed loop | -100.0 dBc/Hz | in-band floor -105 dBc/Hz |
| Reference path at the PFD referred to the output, 100 kHz | -134.0 dBc/Hz | |
| Divider at the PFD referred to the output, 100 kHz | -136.1 dBc/Hz | |
| Loop bandwidth (open-loop unity gain) | 1.85 MHz | 2 MHz |
| Band, vctrl, Kv at the lock point | 6, 0.733 V, 149.2 MHz/V | |
| Trim code, pump current, gain under pulses | 6, 182.0 uA, 1.136 | |
| Detector overlap, pump duty | 334 ps, 5.2 % | |
| Bench CPU time | 636 s | |

The row and its stretch goal are met. The plan's split is not: the VCO takes 0.66 ps against its 0.6 ps and misses -100 dBc/Hz at 1 MHz by 3.8 dB, and the in-band sources take 0.68 ps against 0.6 ps with a floor 5 dB above the plan's. The total stays under the plan's 1.0 ps. The edges add 0.0002 ps to the total of record noise_typical. `doc/phase_noise.png` shows each source through the loop, their total and the free-running VCO.

![Phase noise by source](phase_noise.png)

## How the estimate is made

### Lock point and loop

The bench finds the lock point at N = 32 as calibration would: every band at mid vctrl, the band search of the model bench, that band's tuning curve at seven control voltages, vctrl at 5.000 GHz, and Kv there as the model reads it (the slopes of the curve's segments, interpolated between their centres). With the model bench's own functions it then measures the pump currents, the taps, the filter's R, C1 and C2, the capacitance on vctrl, the detector's overlap and the pump's gain under short pulses at the corner. The code comes from the trim's formula, code = clip(round(K / dcount) - 12, 0, 15), with the measured taps. The open loop is the model's, G = Icp Kv Z(s) / (N s) with half a reference period of sampling delay, where Icp is the trimmed pump's gain under pulses and C2 holds all of vctrl's capacitance.

### Impulse sensitivity of the VCO

Two copies of the oscillator, each with its coil, output buffer and both prescaler drivers as in the loop, run side by side in one transient (trap, 200 steps a period), so that their start-up drift and numerical error cancel. The second copy takes 50 triangular kicks of 10 fC: 20 into outp, 20 into outn and 10 into the tail node, 24 periods apart, so that each node's kicks step evenly across one cycle. The phase that each kick leaves is read from the zero crossings of the two copies between 3.6 ns after the kick and the next one, and the ISF is that shift per unit charge, against the kick's phase after the free copy's rising crossing.

| Node | rms ISF (rad/pC) | ISF at DC (rad/pC) | DC from a steady 10 uA (rad/pC) |
|---|---|---|---|
| outp | 0.353 | 0.060 | 0.064 |
| outn | 0.362 | 0.058 | |
| tail | 0.258 | 0.146 | 0.143 |

The last column checks the kicks: a steady current of either sign into the node shifts the frequency, in a run of its own, by the ISF at DC times the current over 2 pi.

### Noise of the VCO

At 12 phases of the free copy's last cycle before the first kick, outp, outn and the tail are held at their voltages and .noise reads the current noise into each, and into each pair's difference, which gives their cross-spectra. The bias block feeds the tail mirror in these runs, so its noise reaches the tail. The coil, whose two ends are both held, gets a .noise run of its own at 5 GHz. The noise is combined with the ISF as in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998, its sections on the upconversion of 1/f noise and on cyclostationary noise sources):

- the noise at the carrier, taken as white, through the rms ISF over the cycle with the bias points' weighting;
- the noise at each offset above that level (flicker, and the bias chain's noise, which the mirror's own poles filter off before the carrier) through the ISF at DC, each node weighted by the square root of its own noise over the cycle, with the nodes combined by the correlation of their averaged spectra;
- the voltage noise of the varactors' control node behind its filter, through Kv.

### Pump, filter and loop shaping

.noise of the pump and the bias block at the trimmed code, with vctrl held at the lock point, gives the current noise into vctrl with both sources steered onto it and with both steered away. The pump's noise is their mix at the overlap duty, the overlap times fref, because at lock both sources reach vctrl only during the detector's reset overlap. The current noise that UP and DN share through the bias cancels in that state. The loop filter's noise is its open-circuit voltage on vctrl with the rest of vctrl's capacitance beside it.

| Source | Transfer to the output phase |
|---|---|
| VCO | 1 / (1 + G) |
| Pump current | Z(s) 2 pi Kv / s / (1 + G) |
| Filter voltage | 2 pi Kv / s / (1 + G) |
| Phase at the detector's inputs | N G / (1 + G) |

### Reference path and divider

Every stage whose edge reaches the PFD's rising ref or div edge without retiming is held at its switching threshold: the stage's input sits on a clamp that a coarse and a fine .dc move until the output is at vdd/2 (the self-biased first stage of psdrv sits at its own threshold). .noise then gives the output's voltage noise from 10 kHz to 100 GHz, well past the node's pole, and an AC run gives the node's impedance. One transient of the reference path from its 50 ohm source and of the divider chain from a tank-like drive (0.4 V through 150 ohm a side, at 5 GHz, with the prescaler, counters at N = 32, toggle and PFD as loads) gives each output's slew at the crossing that the PFD uses. A held node turns slow current noise into voltage on its whole output resistance, while an edge integrates it only over its ramp, so below 1/(2 pi t_edge), with t_edge = vdd/slew, the noise is scaled by the square of the node's impedance at that frequency over its impedance at each offset. The edge jitter is sigma_v / slew. Sampled once a reference cycle, the noise below fref/2 keeps its spectrum and the rest folds into a white floor, so a white jitter sigma_t gives 2 (2 pi fref sigma_t)^2 / fref (single-sided, up to fref/2) at the PFD. The stages of each group add in power.

| Stage | Edge | sigma_v (mV rms) | Slew (V/ns) | sigma_t (fs rms) |
|---|---|---|---|---|
| refbuf, xsquare (refn) | fall | 0.744 | 22.2 | 33.5 |
| refbuf, xdrive (ref) | rise | 0.824 | 26.7 | 30.9 |
| psdrv, gain stage (mid) | fall | 1.011 | 23.6 | 42.8 |
| psdrv, second stage (sharp) | rise | 0.594 | 27.5 | 21.6 |
| psdrv, output (prescaler clock) | fall | 0.450 | 33.1 | 13.6 |

The prescaler's latches sample on the falling clock edge, so the driver's falling output and the edges before it count. The PFD acts on the rising edges of ref and div. The edges take about 140 CPU-seconds of the bench.

Each part is integrated from 10 kHz to 40 MHz, taking the spectrum as a power law between its points, and the parts are added as uncorrelated.

## What is left out

| Source | Why |
|---|---|
| Reference source | Its own phase noise is outside the IP. |
| The clocked stages inside the PFD's flip-flops and the prescaler's latches | Their decision has no static threshold to hold for .noise. |
| The prescaler's output stages, and the counters' clock buffer, output register and div buffer | Their operating point at the threshold did not converge with the counters' latches held at DC (see `doc/failures.md`). 100 fs rms of edge jitter at the detector, once a reference cycle, would add 0.023 ps (figure edge_100fs_ps). |
| Supply and substrate | Not modelled. |
| Output buffer | It follows the loop. |
| The pump's switching transients and charge injection | Not in .noise at a bias point. |

The bench prints these at the end of every run.

## Why the VCO and the pump miss their share

The VCO's phase noise near 1 MHz is set by its bias, not by its tank. The tail's 4.9 mA is mirrored from the bias block's 20 uA, 245 times larger, so the low-frequency current noise of the mirror's first devices reaches the tail with that gain, and the VCO's frequency moves by 23 kHz for each uA into its tail. The bench prints the largest devices' parts of the tail's current noise at 1 MHz, at the first bias point: 69 % comes from the VCO's own mirror front end (xmpdiode, xmcopy, xmbias) and 22 % from the bias block's reference and output devices (xmref, xmovco).

The pump's in-band noise comes from its UP replica. The replica's two fingers (xmru and xmrn2) set vgp for all UP legs, which carry nine times their current, so their noise reaches vctrl 81 times larger in power, and it does not cancel against DN. They give 79 % of the pump's current noise at 1 MHz with both sources on.

Two changes were each tried once in a copy of the tree and are not in the design. A low-pass of 23 kohm and 8 pF between the tail diode and the tail device's gate put the VCO at -101.0 dBc/Hz at 1 MHz and 0.29 ps (record noise_typical_tail_rc). An UP replica four times wider put the in-band level at -104.6 dBc/Hz and the pump at 0.33 ps (record noise_typical_up_replica_x4). `doc/failures.md` keeps what each would still need.

## Running it

```
make budget
make noise-plot
```

`make budget` (CORNER=typical by default) runs the noise bench through `signoff sim` into `build/budget` and prints the budget table: each source's jitter, the total and its margin to 1.5 ps, the VCO's level at 1 MHz, the in-band level and the sources left out. It exits non-zero when the bench fails or the estimate misses 1.5 ps. `make noise-plot` draws `doc/phase_noise.png` from that run's `noise.json`, titled with the record named by NOISE_RECORD (noise_typical by default). The bench takes about 11 CPU-minutes, most of it in the kick run.
