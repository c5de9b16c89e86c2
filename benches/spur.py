#!/usr/bin/env python3
"""Reference spur bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, spice, spur  # noqa: E402
from laoclockgen.shared_ngspice import SharedNgspice  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = loop.REFERENCE_HZ
REFERENCE_PERIOD = loop.REFERENCE_PERIOD
RATIO = 32
BANDS = model.BANDS
KV_STEP = 0.025

# Static phase error of the whole transistor loop, divider minus reference at the detector
# (records loop_typical, loop_slow, loop_fast)
WHOLE_LOOP_LAG = {"typical": -51.68e-12, "slow": -50.46e-12, "fast": -53.50e-12}

# Detector inputs, as in the model bench's pump charge run
START = 4e-9
DIVIDER_EDGE = 50e-12
DIVIDER_OHMS = 200
REFBUF_DELAY_GUESS = 100e-12
MAX_STEP = 20e-12
HOLD_OHMS = 50
RELEASED_OHMS = 1e12

# Zero-charge search, two cycles a lag of div behind ref
# The charge of a held pair moved by about 0.2 fC with the lags before it, so the search stops
# within 0.5 fC and the free run trims the rest.
SEARCH_CYCLES = 2
SEARCH_STEPS = 3
ZERO_CHARGE_TOLERANCE = 0.5e-15
LAG_STEP_MAX = 60e-12

# Ripple over four whole cycles, so that the logic clock's half rate cancels, taken every two cycles
STRETCH_CYCLES = 2
RIPPLE_CYCLES = 4
RIPPLE_CYCLES_MIN = 8
RIPPLE_CYCLES_MAX = 32
RIPPLE_TOLERANCE = 0.01

# Net charge left in the free zero-charge run, trimmed by the lag
RESIDUAL_TOLERANCE = 0.1e-15
TRIM_GAIN = 0.7

VECTORS = ["v(ref)", "v(div)", "v(vctrl)", "i(vhold)", "i(vfilter)"]
COLUMNS = ["ref", "div", "vctrl", "hold", "filter"]


def log(message):
    print(f"spur: {message}", file=sys.stderr, flush=True)


class BandCentres:
    """Each band's frequency at mid vctrl, simulated only when the search asks for it."""

    def __init__(self, run):
        self.run = run
        self.known = {}

    def __len__(self):
        return BANDS

    def __getitem__(self, band):
        if not 0 <= band < BANDS:
            raise IndexError(band)
        if band not in self.known:
            self.known[band] = self.run(band)
        return self.known[band]


# VCO at the lock point
def lock_point(folder, vdd, loads):
    """Band, lock vctrl and pump code that calibration would reach at N = 32, from the sample's VCO."""
    mid = round(vdd / 2, 6)
    low, high = round(vdd / 3, 6), round(2 * vdd / 3, 6)
    target = RATIO * REFERENCE_HZ

    def centre(band):
        frequency = float(vco.tuning(folder, band, [mid], f"mid_b{band:02d}", loads=loads)[0])
        log(f"band {band:2d} at mid vctrl: {frequency / 1e9:.5f} GHz")
        return frequency

    # band search as the logic does it, at mid vctrl
    centres = BandCentres(centre)
    band = model.search_band(centres, target)

    # taps for the trim, then the ends where the lock point lies beyond them
    curve = {mid: centres[band]}
    curve.update(zip((low, high), (float(value) for value in vco.tuning(folder, band, [low, high], "taps",
                                                                         loads=loads))))
    controls = sorted(curve)
    frequencies = [curve[value] for value in controls]
    ends = []
    if target < frequencies[0]:
        ends.append(vco.EDGE_MARGIN)
    if target > frequencies[-1]:
        ends.append(round(vdd - vco.EDGE_MARGIN, 6))
    if ends:
        curve.update(zip(ends, (float(value) for value in vco.tuning(folder, band, ends, "ends", loads=loads))))
        controls = sorted(curve)
        frequencies = [curve[value] for value in controls]
    vctrl, _ = model.lock_point(controls, frequencies, target)
    fit = {"band": band, "vctrl": vctrl, "table_v": controls, "table_hz": frequencies}
    code = loop.trim_code(fit, RATIO, vdd)
    log(f"band {band}, lock point {vctrl:.4f} V, pump code {code}; "
        + ", ".join(f"{frequency / 1e9:.5f} GHz at {value:.3f} V" for value, frequency in zip(controls, frequencies)))
    return fit, code


def vco_gain(folder, fit, loads):
    """Kv from two runs at KV_STEP either side of the lock point."""
    controls = [fit["vctrl"] - KV_STEP, fit["vctrl"] + KV_STEP]
    below, above = (float(value) for value in vco.tuning(folder, fit["band"], controls, "gain", loads=loads))
    gain = (above - below) / (2 * KV_STEP)
    if not gain > 0:
        raise measure.MeasurementError(f"the VCO does not rise with vctrl at the lock point: "
                                       f"{below / 1e9:.5f} GHz below and {above / 1e9:.5f} GHz above")
    log(f"Kv {gain / 1e6:.1f} MHz/V at {fit['vctrl']:.4f} V")
    return gain


# Detector, pump and filter in one session
class DetectorRun:
    """refbuf, detector, pump, bias and filter at the lock point, one reference cycle a stretch.

    While the search runs, vctrl and the top of C1 are held at the lock value through HOLD_OHMS,
    and the hold's current is the pump's charge. Then the hold is let go and vctrl rides on the
    filter. The divider's edge is moved before each stretch by its pulse delay, while it is low.
    """

    def __init__(self, folder, vdd, vctrl, code, vco_capacitance, cycles_max, max_step=MAX_STEP):
        self.folder = Path(folder)
        self.max_step = max_step
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.duration = START + (cycles_max + 1) * REFERENCE_PERIOD
        self.high = REFERENCE_PERIOD / 2 - DIVIDER_EDGE
        self.cycles = 0
        self.lag_offset = 0.0
        self.stamps = None
        self.waves = None
        codes = "".join(f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1):g}\n" for bit in range(4))

        # The kit draws mismatch in instance order from the sample's seed, so the bias comes first
        # here as in the VCO bench's loads run, and the two see the same bias block.
        text = f"""spur detector and pump
{spice.includes()}
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
xrefbuf vdd 0 refin ref clklogic refbuf
xpfd vdd 0 ref div loopen up upb dn dnb lockwin pfd
xpump vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
xlf vctrl filter_vss loopfilter

* supply and controls
vsupply vdd 0 {vdd:g}
ven en 0 {vdd:g}
vtap0 tap0 0 0
vtap1 tap1 0 0
vloopen loopen 0 {vdd:g}
{codes}
* loads: the VCO and buffer bias inputs, the logic clock and lock window, and the VCO on vctrl
rvcobias ibias_vco 0 25k
rbufbias ibias_buf 0 25k
cclklogic clklogic 0 5f
clockwin lockwin 0 5f
cvco vctrl filter_vss {vco_capacitance:.5g}

* return of the filter and the VCO's capacitance, whose current is the charge they take
vfilter filter_vss 0 0

* reference through 50 ohm with 100 ps edges, divider edge through 200 ohm with 50 ps edges
{loop.reference_source('refin', START, vdd)}vdiv divsrc 0 pulse(0 {vdd:g} {self.delay(0.0):.6e} {DIVIDER_EDGE:g} {DIVIDER_EDGE:g} {self.high:.6e} {REFERENCE_PERIOD:.6e})
rdiv divsrc div {DIVIDER_OHMS}
cdiv div 0 30f

* bench current on vctrl, standing for the load that the whole loop balances
ibench 0 vctrl dc 0

* bench hold of vctrl and C1 during the search
vhold hold 0 {vctrl:.6f}
rhold_vctrl hold vctrl {HOLD_OHMS}
rhold_c1 hold xlf.c1top {HOLD_OHMS}
.ic v(vctrl)={vctrl:.6f} v(xlf.c1top)={vctrl:.6f}
.options method=trap klu
* The operating point failed at slow with mismatch, and with the sparse solver; KLU, shunts of
* 1 Tohm and a gmin of 1e-11 S let it through, as in the model bench's pump charge run.
.options rshunt=1e12 gmin=1e-11
.end
"""
        (self.folder / "circuit.cir").write_text(text)
        self.session = SharedNgspice(self.folder, self.folder / "ngspice.log")
        self.send("source", [f"source {(self.folder / 'circuit.cir').resolve()}", f"save {' '.join(VECTORS)}"])

    def delay(self, lag):
        """Pulse delay of the divider source for a lag of LAG at the detector's inputs."""
        return START + loop.REFERENCE_EDGE / 2 + REFBUF_DELAY_GUESS + lag - self.lag_offset - DIVIDER_EDGE / 2

    def boundary(self, cycle):
        """End of CYCLE's window, three quarters of a period after its reference edge, when div is low."""
        return START + (cycle + 0.75) * REFERENCE_PERIOD

    def send(self, name, commands):
        text = self.session.send(commands)
        problem = loop.segment_problem(text)
        if problem:
            raise spice.SimulationError(f"ngspice failed in {self.folder} at {name} ({problem}); "
                                        f"see {self.folder / 'ngspice.log'}")
        return text

    def run(self, cycles, lag, current=0.0, held=True):
        """Go on for CYCLES reference cycles with div LAG behind ref and CURRENT into vctrl."""
        stop_at = self.boundary(self.cycles + cycles - 1)
        if stop_at >= self.duration:
            raise spice.SimulationError(f"the session holds {self.duration:.4e} s, not {stop_at:.4e} s")
        commands = [f"alter @vdiv[pulse] = [ 0 {self.vdd:g} {self.delay(lag):.6e} {DIVIDER_EDGE:g} "
                    f"{DIVIDER_EDGE:g} {self.high:.6e} {REFERENCE_PERIOD:.6e} ]",
                    f"alter ibench dc = {current:.6e}"]
        if not held:
            commands += [f"alter rhold_vctrl r = {RELEASED_OHMS:g}", f"alter rhold_c1 r = {RELEASED_OHMS:g}"]
        # A stop at 'time = X' hung ngspice inside a detector pulse at a 10 ps step, and one at
        # 'time > X' stays true, so each stretch deletes the stop before it.
        stops = [line.split()[0] for line in self.send("status", ["status"]).splitlines()
                 if "stop when" in line and line.split()[0].isdigit()]
        if stops:
            commands.append(f"delete {' '.join(stops)}")
        go = f"tran 2p {self.duration:.6e} 0 {self.max_step:g}" if self.cycles == 0 else "resume"
        self.send(f"cycle {self.cycles}", commands + [f"stop when time > {stop_at:.6e}", go])
        path = (self.folder / "waves.txt").resolve()
        self.send("wrdata", [f"wrdata {path} {' '.join(VECTORS)}"])
        stamps, waves = spice.read_wrdata(path, COLUMNS)

        # each stop writes its last point twice
        keep = np.concatenate((np.diff(stamps) > 0, [True]))
        self.stamps, self.waves = stamps[keep], {name: values[keep] for name, values in waves.items()}
        if not stop_at <= self.stamps[-1] <= stop_at + self.max_step:
            raise spice.SimulationError(f"the session ended at {self.stamps[-1]:.4e} s, not {stop_at:.4e} s")
        first = self.cycles
        self.cycles += cycles

        # the lag the detector saw, against the one asked for, sets the next delay
        lags = [self.lag(cycle) for cycle in range(first, self.cycles)]
        self.lag_offset += lags[-1] - lag
        return lags

    def window(self, cycle):
        start = self.boundary(cycle - 1)
        inside = (self.stamps >= start) & (self.stamps <= self.boundary(cycle))
        return start, inside

    def lag(self, cycle):
        """div minus ref at the detector's inputs in CYCLE."""
        _, inside = self.window(cycle)
        level = self.vdd / 2
        references = measure.crossings(self.stamps[inside], self.waves["ref"][inside], level, "rise")
        dividers = measure.crossings(self.stamps[inside], self.waves["div"][inside], level, "rise")
        if references.size != 1 or dividers.size != 1:
            raise measure.MeasurementError(f"cycle {cycle} holds {references.size} reference and "
                                           f"{dividers.size} divider edges, not one of each")
        return float(dividers[0] - references[0])

    def charge(self, cycle, column="hold"):
        """Net charge in CYCLE through the hold (the pump's, while held) or into the filter."""
        start, _ = self.window(cycle)
        current = self.waves[column]
        total = np.concatenate(([0.0], np.cumsum(np.diff(self.stamps) * (current[1:] + current[:-1]) / 2)))
        return float(np.interp(self.boundary(cycle), self.stamps, total) - np.interp(start, self.stamps, total))

    def ripple(self, last, cycles):
        """V1 at fref and at fref / 2, the largest peak-to-peak of a cycle and the drift of vctrl over
        CYCLES, an even number, ending at LAST."""
        first = last - cycles + 1
        start, _ = self.window(first)
        amplitude = spur.fundamental(self.stamps, self.waves["vctrl"], REFERENCE_HZ, start, cycles)
        half = spur.fundamental(self.stamps, self.waves["vctrl"], REFERENCE_HZ / 2, start, cycles // 2)
        swings, means = [], []
        for cycle in range(first, last + 1):
            _, inside = self.window(cycle)
            values = self.waves["vctrl"][inside]
            swings.append(measure.peak_to_peak(values))
            means.append(loop.time_mean(self.stamps[inside], values))
        drift = np.polyfit(np.arange(cycles) * REFERENCE_PERIOD, means, 1)[0]
        return amplitude, half, max(swings), float(drift)

    def quit(self):
        self.session.close()


def zero_charge(run, whole_loop_lag):
    """Lag of zero net charge found with vctrl held, the charge's slope there, and the lag and charge
    a cycle at WHOLE_LOOP_LAG.

    Every point is the mean of two cycles, because the logic clock's flip-flop in refbuf makes the
    charge alternate by about 0.35 fC from one cycle to the next.
    """
    points = []

    def pair(lag):
        lags = run.run(SEARCH_CYCLES, lag)
        measured = float(np.mean(lags))
        charge = float(np.mean([run.charge(cycle) for cycle in range(run.cycles - SEARCH_CYCLES, run.cycles)]))
        log(f"held at lag {measured * 1e12:+.2f} ps: {charge * 1e15:+.3f} fC a cycle")
        points.append((measured, charge))
        return measured, charge

    # The operating point can leave one detector flip-flop set, which pumps for the whole first
    # cycle, so that cycle only settles the detector.
    run.run(1, 0.0)
    pair(0.0)
    whole = pair(whole_loop_lag)

    # step to the estimate until a charge is near zero
    for _ in range(SEARCH_STEPS):
        if min(abs(charge) for _, charge in points) <= ZERO_CHARGE_TOLERANCE:
            break
        estimate, _, _ = spur.zero_charge_lag(*zip(*points))
        lags = np.array([point[0] for point in points])
        nearest = lags[np.argmin(np.abs(lags - estimate))]
        pair(float(np.clip(estimate, nearest - LAG_STEP_MAX, nearest + LAG_STEP_MAX)))
    else:
        if min(abs(charge) for _, charge in points) > ZERO_CHARGE_TOLERANCE:
            raise measure.MeasurementError(f"no lag within {ZERO_CHARGE_TOLERANCE * 1e15:.2f} fC of zero charge "
                                           f"after {SEARCH_STEPS} steps")
    lag, slope, _ = spur.zero_charge_lag(*zip(*points))
    return lag, slope, whole


def ripple_case(run, name, lag, current, slope=None):
    """vctrl free at LAG with CURRENT into it, until V1 over four cycles stops moving.

    With SLOPE, the charge a second of lag, the net charge the filter takes each cycle is trimmed
    to zero by the lag, as a locked loop would, because a charge left over forms a sawtooth of its
    own on C2, of V1 = q / (pi C2), about 18 uV for 0.1 fC. Where the bench current takes the net
    charge away, a few per cent left over only tilts vctrl, which the Fourier sum takes off. V1
    is compared with the V1 of the four cycles before, so that two overlapping windows cannot pass.
    """
    history = []
    for cycles in range(STRETCH_CYCLES, RIPPLE_CYCLES_MAX + 1, STRETCH_CYCLES):
        lags = run.run(STRETCH_CYCLES, lag, current, held=False)
        residual = float(np.mean([run.charge(cycle, "filter") for cycle in range(run.cycles - STRETCH_CYCLES,
                                                                                  run.cycles)]))
        trimmed = slope is None or abs(residual) <= RESIDUAL_TOLERANCE
        line = (f"{name}, {cycles} cycles: {residual * 1e15:+.3f} fC a cycle into the filter, "
                f"lag {np.mean(lags) * 1e12:+.2f} ps, bench current {current * 1e9:+.1f} nA")
        if cycles >= RIPPLE_CYCLES:
            amplitude, half, swing, drift = run.ripple(run.cycles - 1, RIPPLE_CYCLES)
            history.append(amplitude)
            line += f", V1 {amplitude * 1e6:.2f} uV, peak to peak {swing * 1e3:.3f} mV"
        log(f"{line}, cpu {spice.cpu_seconds():.0f} s")
        if cycles >= RIPPLE_CYCLES_MIN and trimmed and spur.settled(history, RIPPLE_TOLERANCE,
                                                                     RIPPLE_CYCLES // STRETCH_CYCLES):
            break

        # trim the net charge for the next stretch
        if not trimmed:
            lag -= TRIM_GAIN * residual / slope
    else:
        raise measure.MeasurementError(f"{name}: V1 still moved by more than {RIPPLE_TOLERANCE:.0%}, or the "
                                       f"net charge by more than {RESIDUAL_TOLERANCE * 1e15:.2f} fC, after "
                                       f"{RIPPLE_CYCLES_MAX} cycles: {np.round(np.array(history) * 1e6, 2).tolist()} uV")
    return {"v1": amplitude, "half": half, "swing": swing, "drift": drift, "lag": float(np.mean(lags)),
            "residual": residual, "cycles": cycles}


def spur_bench(folder, vdd, corner, max_step=MAX_STEP):
    if corner not in WHOLE_LOOP_LAG:
        raise spice.SimulationError(f"no whole-loop record gives the static phase error at the {corner} corner")
    whole_loop_lag = WHOLE_LOOP_LAG[corner]
    loads = vco.bias_loads(folder / "vco")
    fit, code = lock_point(folder / "vco", vdd, loads)

    # Kv beside the detector run, which needs the VCO's capacitance on vctrl first
    pool = ThreadPoolExecutor(1)
    try:
        gain = pool.submit(vco_gain, folder / "vco", fit, loads)
        capacitance = loop.varactor_capacitance(folder / "capacitance", fit, vdd, loads)
        cycles_max = 1 + SEARCH_CYCLES * (2 + SEARCH_STEPS) + 2 * RIPPLE_CYCLES_MAX
        run = DetectorRun(folder / "detector", vdd, fit["vctrl"], code, capacitance, cycles_max, max_step)
        try:
            lag, slope, (whole_lag, whole_charge) = zero_charge(run, whole_loop_lag)
            current = spur.balancing_current(whole_charge, REFERENCE_PERIOD)
            log(f"zero charge at {lag * 1e12:+.2f} ps with {slope * 1e3:.3f} fC/ps; {whole_charge * 1e15:+.3f} fC "
                f"a cycle at {whole_lag * 1e12:+.2f} ps, balanced by {current * 1e9:+.1f} nA")
            search_cycles = run.cycles
            cases = {"zero_charge": ripple_case(run, "zero charge", lag, 0.0, slope),
                     "whole_loop": ripple_case(run, "whole loop", whole_lag, current)}
        finally:
            run.quit()
        kv = gain.result()
    finally:
        pool.shutdown(cancel_futures=True)

    spurs = {name: spur.spur_dbc(kv, case["v1"], REFERENCE_HZ) for name, case in cases.items()}
    worse, value = spur.worse_spur(spurs)

    # the logic clock's tone at fref / 2, which no row judges
    halves = {name: spur.spur_dbc(kv, case["half"], REFERENCE_HZ / 2) for name, case in cases.items()}
    half_worse, half_value = spur.worse_spur(halves)
    figures = {
        "spur_dbc": value,
        "ripple_v1_uv": cases[worse]["v1"] * 1e6,
        "ripple_pp_mv": cases[worse]["swing"] * 1e3,
        "kv_mhz_per_v": kv / 1e6,
        "cpu_s": spice.cpu_seconds(),
        "spur_zero_charge_dbc": spurs["zero_charge"],
        "spur_whole_loop_dbc": spurs["whole_loop"],
        "zero_charge_v1_uv": cases["zero_charge"]["v1"] * 1e6,
        "whole_loop_v1_uv": cases["whole_loop"]["v1"] * 1e6,
        "zero_charge_pp_mv": cases["zero_charge"]["swing"] * 1e3,
        "whole_loop_pp_mv": cases["whole_loop"]["swing"] * 1e3,
        "zero_charge_lag_ps": cases["zero_charge"]["lag"] * 1e12,
        "zero_charge_held_lag_ps": lag * 1e12,
        "charge_slope_fc_per_ps": slope * 1e3,
        "whole_loop_lag_ps": cases["whole_loop"]["lag"] * 1e12,
        "whole_loop_charge_fc": whole_charge * 1e15,
        "balance_current_na": current * 1e9,
        "zero_charge_residual_fc": cases["zero_charge"]["residual"] * 1e15,
        "whole_loop_residual_fc": cases["whole_loop"]["residual"] * 1e15,
        "zero_charge_drift_mv_per_us": cases["zero_charge"]["drift"] * 1e-3,
        "whole_loop_drift_mv_per_us": cases["whole_loop"]["drift"] * 1e-3,
        "half_rate_spur_dbc": half_value,
        "half_rate_v1_uv": cases[half_worse]["half"] * 1e6,
        "lock_vctrl_v": fit["vctrl"],
        "vco_c_pf": capacitance * 1e12,
        "band": fit["band"],
        "pump_code": code,
        "search_cycles": search_cycles,
        "zero_charge_cycles": cases["zero_charge"]["cycles"],
        "whole_loop_cycles": cases["whole_loop"]["cycles"],
        "worse_case": 0 if worse == "zero_charge" else 1,
    }
    return figures


def main():
    parser = argparse.ArgumentParser(description="reference spur bench")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help=f"largest time step of the detector run in seconds (default {MAX_STEP:g})")
    arguments = parser.parse_args()
    vdd = spice.corner_parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = spice.work_folder("spur")
    figures = spur_bench(folder, vdd, corner, arguments.max_step)
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, vco.OscillationError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
