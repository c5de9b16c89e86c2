"""VCO tuning bench"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from laoclockgen import measure, spice  # noqa: E402

BANDS = 16
SETTLE = 5e-9
WINDOW = 1.2e-9
SOURCE_RESISTANCE = 200
LOAD_FREQUENCY = 1e6
TIME_STEP = 3.75e-12
KICK_CURRENT = 15e-3
KICK_EDGE = 10e-12
KICK_WIDTH = 30e-12
TAPS = {"lo": 1 / 3, "mid": 1 / 2, "hi": 2 / 3}
EDGE_MARGIN = 0.25
MIN_PERIODS = 4
MIN_SWING = 0.1
PARALLEL_RUNS = 2
SETTLED_AT = 60e-9
STARTUP_BANDS = (0, 15)
STARTUP_POINTS = 401
STARTUP_SPAN = (3e9, 7e9)


class OscillationError(RuntimeError):
    pass


def control_points(vdd):
    """Control voltages of a band: the ends, and vdd/4 to 3 vdd/4 in steps of vdd/12.

    The steps put a point either side of each tap, so the taps share their neighbours.
    """
    points = {EDGE_MARGIN, round(vdd - EDGE_MARGIN, 6)}
    points.update(round(vdd * twelfths / 12, 6) for twelfths in range(3, 10))
    return sorted(points)


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(4)]


def includes(header=None):
    """Include lines of the corner's header, or of HEADER at another temperature, and the cells."""
    if header is None:
        return spice.includes()
    if not Path(header).is_file():
        raise spice.SimulationError(f"header {header} does not exist")
    return f".include {header}\n.include {spice.netlist()}\n"


def circuit(band, vctrl, loads, header=None):
    """The oscillator at one band, loaded as in the loop, with vctrl through the loop filter.

    LOADS holds the bias currents and the pump and tap buffer capacitance on vctrl, from
    bias_loads() with the same HEADER.
    """
    bits = "\n".join(
        f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(band_bits(band))
    )
    return f"""{includes(header)}
* supplies, control voltage and band code
vsup_vco vdd_vco 0 {{vdd}}
vsup_aux vdd_aux 0 {{vdd}}
vctl vctrl_source 0 {vctrl:.6f}
rctl vctrl_source vctrl {SOURCE_RESISTANCE}
{bits}

* oscillator and coil
xvco vdd_vco 0 outp outn vctrl b0 b1 b2 b3 ibias_vco vco
xcoil outp outn coil
* tank wiring to the driver and buffer, 60 um
cwoutp outp 0 12f
cwoutn outn 0 12f

* loads on the tank as in the loop
xbuf vdd_aux 0 outp outn clkp clkn ibias_buf outbuf
cclkp clkp 0 50f
cclkn clkn 0 50f
xdrv vdd_aux 0 outn clkps psdrv
xdrvb vdd_aux 0 outp clkpsb psdrv
* prescaler clock inputs as their capacitance
* The prescaler itself took 40 % of every time point and moved the frequency by 0.003 %.
cpsclk clkps 0 30f
cpsclkb clkpsb 0 10f

* loop filter, with the idle pump and tap buffer as their measured capacitance
xlf vctrl 0 loopfilter
cpumptap vctrl 0 {loads["pump_tap_f"]:.5g}

* bias currents as the bias block delivers them at this corner
* The bias block took three quarters of every time point while it only supplied these, so each
* mirror input is fed through a resistor from vdd that gives the bias block's current at the
* voltage the mirror sat at with the bias block in place.
{feed_resistors(loads, "vdd_aux", "ibias_vco", "ibias_buf")}* bias lines, 300 um
cwibias ibias_vco 0 60f
cwibbuf ibias_buf 0 60f
"""


def loads_deck(vctrl, header=None):
    """Operating point of the bias block into the VCO and buffer, and AC of the idle pump and tap buffer."""
    return f"""VCO bench loads
{includes(header)}
vsup vdd 0 {{vdd}}

* bias with taps off, feeding the oscillator and buffer mirrors through sense sources
xbias vdd 0 vdd 0 0 vctrl ibias_cp ibias_vco_bias ibias_buf_bias bias
vsvco ibias_vco_bias ibias_vco 0
vsbuf ibias_buf_bias ibias_buf 0
xvco vdd 0 outp outn vctrl_vco 0 0 0 0 ibias_vco vco
xcoil outp outn coil
vvco vctrl_vco 0 {vctrl:.6f}
xbuf vdd 0 outp outn clkp clkn ibias_buf outbuf
cwibias ibias_vco 0 60f
cwibbuf ibias_buf 0 60f

* idle pump at code 6, outputs gated off
xcp vdd 0 0 vdd 0 vdd vctrl ibias_cp 0 vdd vdd 0 chargepump
cwicp ibias_cp 0 60f

* vctrl from a test source
vctl vctrl 0 dc {vctrl:.6f} ac 1

.control
op
print i(vsvco) i(vsbuf) v(ibias_vco) v(ibias_buf)
ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}
let pump_tap_f = -imag(i(vctl)) / (2 * pi * frequency)
print pump_tap_f
quit
.endc
.end
"""


def feed_resistors(loads, supply, vco_node, buffer_node, suffix=""):
    """Resistors from SUPPLY that feed the VCO and buffer mirror inputs the bias block's currents."""
    lines = []
    for name, node in (("vco", vco_node), ("buf", buffer_node)):
        resistance = (loads["vdd"] - loads[f"ibias_{name}_v"]) / loads[f"ibias_{name}_a"]
        lines.append(f"rib{name}{suffix} {supply} {node} {resistance:.6g}")
    return "\n".join(lines) + "\n"


def loads_figures(log_text, vdd):
    """Bias currents (A), mirror input voltages (V) and pump and tap capacitance (F) from a loads run."""
    names = {"i(vsvco)": "ibias_vco_a", "i(vsbuf)": "ibias_buf_a", "v(ibias_vco)": "ibias_vco_v",
             "v(ibias_buf)": "ibias_buf_v", "pump_tap_f": "pump_tap_f"}
    loads = {}
    for printed, name in names.items():
        match = re.search(rf"^{re.escape(printed)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
        if not match:
            raise spice.SimulationError(f"loads run gave no {printed}")
        loads[name] = float(match.group(1))
    if not 1e-6 < loads["ibias_vco_a"] < 1e-4 or not 1e-6 < loads["ibias_buf_a"] < 1e-4:
        raise spice.SimulationError(f"bias currents {loads['ibias_vco_a']:.3g} A and "
                                    f"{loads['ibias_buf_a']:.3g} A are not near 20 uA")
    if not 1e-14 < loads["pump_tap_f"] < 1e-11:
        raise spice.SimulationError(f"pump and tap capacitance {loads['pump_tap_f']:.3g} F is implausible")
    if not (0.2 < loads["ibias_vco_v"] < vdd - 0.2 and 0.2 < loads["ibias_buf_v"] < vdd - 0.2):
        raise spice.SimulationError(f"mirror inputs at {loads['ibias_vco_v']:.3g} V and "
                                    f"{loads['ibias_buf_v']:.3g} V are not inside the supply")
    loads["vdd"] = vdd
    return loads


def bias_loads(folder, vctrl=None, header=None):
    """Bias currents and the pump and tap capacitance on vctrl at this corner, at VCTRL (vdd/2).

    HEADER replaces the corner's header, for a run at another temperature.
    """
    vdd = spice.corner_parameter("vdd")
    vctrl = vdd / 2 if vctrl is None else vctrl
    return loads_figures(spice.run(loads_deck(vctrl, header), Path(folder), "loads"), vdd)


def deck(band, vctrl_values, name, loads, settle=SETTLE, header=None):
    """ngspice deck of the loaded tank at one band, one transient a control voltage.

    Each transient is written from SETTLE after the kick, for one WINDOW.
    """
    runs = []
    for index, vctrl in enumerate(vctrl_values):
        runs.append(
            f"alter vctl dc = {vctrl:.6f}\n"
            f"tran {TIME_STEP:.4g} {settle + WINDOW:.4g} {settle:.4g} {TIME_STEP:.4g}\n"
            f"wrdata {name}_{index:02d}.txt v(outp) v(outn) i(vsup_vco) v(vctrl)\n"
            "destroy all"
        )
    return f"""VCO tuning, band {band}
{circuit(band, vctrl_values[0], loads, header)}
* kick the tank
* A charge pulse starts the oscillation. An initial condition on the tank nodes did the same
* but left some points with a time step too small just after release.
ikick outn outp pulse(0 {KICK_CURRENT:g} 0 {KICK_EDGE:g} {KICK_EDGE:g} {KICK_WIDTH:g})
.options method=trap

.control
{chr(10).join(runs)}
quit
.endc
.end
"""


def startup_deck(band, vctrl, loads):
    """ngspice deck of the tank admittance at the balanced operating point."""
    return f"""VCO start-up, band {band}
{circuit(band, vctrl, loads)}
* differential test current
iacp 0 outp dc 0 ac 1
iacn outn 0 dc 0 ac 1

.control
op
let pair_gm = (@n.xvco.xmn1.nsg13_lv_nmos[gm] + @n.xvco.xmp1.nsg13_lv_pmos[gm]) / 2
print pair_gm
ac lin {STARTUP_POINTS} {STARTUP_SPAN[0]:.4g} {STARTUP_SPAN[1]:.4g}
let admittance = 1 / (v(outp) - v(outn))
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac resonance when susceptance=0
meas ac net_conductance find conductance at=resonance
quit
.endc
.end
"""


def startup_figures(log_text):
    """Loop gain and resonance (Hz) from the log of a start-up run.

    The pairs give a negative differential conductance of (gm_n + gm_p)/2. The net conductance
    at resonance is the tank loss less that, so the gain is pair_gm / (net + pair_gm).
    """
    values = spice.measures(log_text)
    missing = {"pair_gm", "resonance", "net_conductance"} - set(values)
    if missing:
        raise spice.SimulationError(f"start-up run gave no {', '.join(sorted(missing))}")
    loss = values["net_conductance"] + values["pair_gm"]
    if values["pair_gm"] <= 0 or loss <= 0 or values["resonance"] <= 0:
        raise spice.SimulationError(f"start-up run gave pair gm {values['pair_gm']:.3g} S "
                                    f"and loss {loss:.3g} S")
    return values["pair_gm"] / loss, values["resonance"]


def startup_gain(folder, band, vctrl, loads, name="startup"):
    """Small-signal loop gain of the pairs against every loss of the loaded tank, and its resonance."""
    folder = Path(folder) / f"band_{band:02d}"
    return startup_figures(spice.run(startup_deck(band, vctrl, loads), folder, name))


def harmonic_peak_to_peak(time, values, frequency, start, stop):
    """Peak-to-peak size of the component of VALUES at FREQUENCY (Hz), fitted from START to STOP.

    A least-squares fit takes a line and the component at half the frequency (the tank's own)
    along, so that a slow drift and the fundamental do not leak into the result.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("time and values must be equal one-dimensional arrays of finite numbers")
    if not frequency > 0 or not stop > start:
        raise ValueError("need a positive frequency and a span that is not empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 or (stop - start) * frequency < 1:
        raise ValueError("the span holds too few points or less than one period")
    time, values = time[inside], values[inside]
    offset = time - time[0]
    basis = [np.ones_like(offset), offset]
    for share in (1, 0.5):
        phase = 2 * np.pi * share * frequency * offset
        basis += [np.cos(phase), np.sin(phase)]
    weights = np.linalg.lstsq(np.stack(basis, axis=1), values, rcond=None)[0]
    return 2 * np.hypot(weights[2], weights[3])


def point_figures(path, vdd):
    """Frequency, differential swing, VCO supply power and vctrl ripple at twice the frequency."""
    time, columns = spice.read_wrdata(path, ["outp", "outn", "supply", "vctrl"])
    differential = columns["outp"] - columns["outn"]
    edges = measure.crossings(time, differential, 0.0, "rise")
    swing = measure.peak_to_peak(differential) / 2
    if edges.size < MIN_PERIODS + 1 or swing < MIN_SWING:
        raise OscillationError(f"{path} does not oscillate ({edges.size} edges, {swing:.3f} V swing)")
    inside = (time >= edges[0]) & (time <= edges[-1])
    power = -vdd * np.trapezoid(columns["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    frequency = measure.frequency(edges)
    ripple = harmonic_peak_to_peak(time, columns["vctrl"], 2 * frequency, edges[0], edges[-1])
    return frequency, swing, power, ripple


def sweep_band(folder, band, vctrl_values, name="tuning", loads=None, settle=SETTLE, header=None):
    """Run one band over VCTRL_VALUES; return arrays of frequency (Hz), swing (V), power (W) and ripple (V).

    LOADS comes from bias_loads() with the same HEADER; without it a loads run is made first.
    """
    vdd = spice.corner_parameter("vdd")
    if loads is None:
        loads = bias_loads(folder, header=header)
    folder = Path(folder) / f"band_{band:02d}"

    # clear what an earlier run left, so a skipped point cannot pass
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    spice.run(deck(band, vctrl_values, name, loads, settle, header), folder, name)
    figures = [point_figures(folder / f"{name}_{index:02d}.txt", vdd) for index in range(len(vctrl_values))]
    frequency, swing, power, ripple = (np.array(column) for column in zip(*figures))
    return {"frequency": frequency, "swing": swing, "power": power, "ripple": ripple}


def tuning(folder, band, vctrl_values, name="tuning", loads=None, header=None):
    """Settled oscillation frequency in Hz at each control voltage of one band."""
    return sweep_band(folder, band, vctrl_values, name, loads, header=header)["frequency"]


def settle_points(vdd):
    """Band and control voltage of the comparison points: both ends of the range and the middle."""
    return [(BANDS - 1, EDGE_MARGIN), (BANDS // 2, round(vdd / 2, 6)), (0, round(vdd - EDGE_MARGIN, 6))]


def settle_figures(cases):
    """Figures from (band, vctrl, bench Hz, settled Hz) cases: each error in % and the largest one."""
    figures = {}
    worst = None
    for band, vctrl, bench, settled in cases:
        if not (np.isfinite(bench) and np.isfinite(settled) and bench > 0 and settled > 0):
            raise ValueError(f"band {band} at {vctrl} V has no valid frequency")
        error = 100 * (bench - settled) / settled
        figures[f"settle_b{band:02d}_{vctrl * 1e3:.0f}mv_pct"] = error
        if worst is None or abs(error) > abs(worst):
            worst = error
    if worst is None:
        raise ValueError("no comparison points")
    figures["settle_error_pct"] = worst
    return figures


def settle_main(folder, vdd, loads):
    """Compare the bench's frequency with the one at SETTLED_AT after the kick."""
    cases = settle_points(vdd)

    def one_case(case):
        band, vctrl = case
        bench = sweep_band(folder, band, [vctrl], name=f"bench_{vctrl:.3f}", loads=loads)["frequency"][0]
        settled = sweep_band(folder, band, [vctrl], name=f"settled_{vctrl:.3f}", loads=loads,
                             settle=SETTLED_AT - WINDOW)["frequency"][0]
        print(f"band {band:2d}, vctrl {vctrl:.3f} V: {bench / 1e9:.5f} GHz at {SETTLE * 1e9:.1f} ns, "
              f"{settled / 1e9:.5f} GHz at {SETTLED_AT * 1e9:.0f} ns", file=sys.stderr)
        return band, vctrl, bench, settled

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(one_case, case) for case in cases]
        results = [job.result() for job in jobs]
    figures = settle_figures(results)
    for band, vctrl, bench, settled in results:
        figures[f"settle_b{band:02d}_{vctrl * 1e3:.0f}mv_ghz"] = settled / 1e9
    return figures


def local_slope(vctrl, frequency, at):
    """Slope of FREQUENCY against VCTRL at AT, from the nearest point either side."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise ValueError("control voltages and frequencies must be equal one-dimensional arrays")
    if not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(frequency)):
        raise ValueError("a control voltage or frequency is not finite")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltages repeat")
    below = np.nonzero(vctrl < at - 1e-9)[0]
    above = np.nonzero(vctrl > at + 1e-9)[0]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"no point either side of {at} V")
    low, high = below[-1], above[0]
    return (frequency[high] - frequency[low]) / (vctrl[high] - vctrl[low])


def band_overlaps(ranges, centres):
    """Overlap of each adjacent band pair as a share of the step between their centres, in %.

    RANGES holds (lowest, highest) frequency of each band in band order, CENTRES the frequency
    of each band at mid control voltage. The bands may rise or fall with the code.
    """
    ranges = np.asarray(ranges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or ranges.shape[0] != centres.size or centres.size < 2:
        raise ValueError("need a (lowest, highest) range and a centre for each of two or more bands")
    if not np.all(np.isfinite(ranges)) or not np.all(np.isfinite(centres)):
        raise ValueError("a band range or centre is not finite")
    if np.any(ranges[:, 1] <= ranges[:, 0]):
        raise ValueError("a band range is empty or reversed")
    steps = np.abs(np.diff(centres))
    if np.any(steps == 0):
        raise ValueError("two adjacent bands have the same centre")
    low = np.maximum(ranges[:-1, 0], ranges[1:, 0])
    high = np.minimum(ranges[:-1, 1], ranges[1:, 1])
    return 100 * (high - low) / steps


def tuning_figures(vctrl, frequency, vdd, bands):
    """Bench figures from FREQUENCY (Hz), one row a band in BANDS, one column a point of VCTRL."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 2 or frequency.shape != (len(bands), vctrl.size):
        raise ValueError("need one row of frequencies a band and one column a control voltage")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("a frequency is missing, not finite or not positive")
    if sorted(bands) != list(bands) or len(set(bands)) != len(bands):
        raise ValueError("bands must be given once each, in rising order")
    mid = vdd / 2
    if not vctrl.min() < mid < vctrl.max():
        raise ValueError("the control voltages do not span vdd/2")

    # ends of the range
    figures = {"fmin_ghz": frequency.min() / 1e9, "fmax_ghz": frequency.max() / 1e9}

    # overlap of neighbouring codes
    if len(bands) > 1:
        if any(high - low != 1 for low, high in zip(bands, bands[1:])):
            raise ValueError("overlap needs consecutive bands")
        order = np.argsort(vctrl)
        centres = [np.interp(mid, vctrl[order], row[order]) for row in frequency]
        ranges = np.stack([frequency.min(axis=1), frequency.max(axis=1)], axis=1)
        figures["overlap_pct"] = float(band_overlaps(ranges, centres).min())

    # gain at the taps
    for row, band in zip(frequency, bands):
        for label, share in TAPS.items():
            figures[f"kv_{label}_b{band:02d}"] = local_slope(vctrl, row, share * vdd) / 1e6
    return figures


def print_figures(figures):
    for name, value in figures.items():
        precise = name.endswith(("_ghz", "_v")) or name.startswith("settle_")
        print(f"{name} = {value:.4f}" if precise else f"{name} = {value:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument(
        "--plot", type=Path,
        help="also write the tuning curves to this PNG; outside signoff, set SIGNOFF_HEADER, "
        "SIGNOFF_NETLIST and SIGNOFF_VDD to the files and supply of a signoff sim run")
    parser.add_argument("--bands", type=int, nargs="*", default=list(range(BANDS)))
    parser.add_argument("--settle", action="store_true",
                        help=f"compare the bench's frequency with a run of {SETTLED_AT * 1e9:.0f} ns instead")
    options = parser.parse_args()

    vdd = spice.corner_parameter("vdd")
    points = control_points(vdd)
    mid = points.index(round(vdd / 2, 6))
    folder = spice.work_folder("vco")
    bands = sorted(set(options.bands))
    print(f"vco bench: {len(bands)} bands at {len(points)} control voltages", file=sys.stderr)

    # measure the bias currents and the pump load once
    try:
        loads = bias_loads(folder)
    except spice.SimulationError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    print(f"bias {loads['ibias_vco_a'] * 1e6:.2f} uA to the VCO, {loads['ibias_buf_a'] * 1e6:.2f} uA "
          f"to the buffer, {loads['pump_tap_f'] * 1e15:.0f} fF of pump and tap buffer on vctrl",
          file=sys.stderr)

    # compare with a settled oscillator on request
    if options.settle:
        try:
            figures = settle_main(folder, vdd, loads)
        except (spice.SimulationError, OscillationError, measure.MeasurementError, ValueError) as error:
            print(f"vco settle comparison failed: {error}", file=sys.stderr)
            return 1
        figures["cpu_s"] = spice.cpu_seconds()
        print_figures(figures)
        return 0

    # run the bands, two at a time
    def one_band(band):
        result = sweep_band(folder, band, points, loads=loads)
        print(f"band {band:2d}: {result['frequency'].min() / 1e9:.4f} to "
              f"{result['frequency'].max() / 1e9:.4f} GHz", file=sys.stderr)
        return result

    pool = ThreadPoolExecutor(PARALLEL_RUNS)
    try:
        results = dict(zip(bands, pool.map(one_band, bands)))
        frequency = np.array([results[band]["frequency"] for band in bands])
        figures = tuning_figures(points, frequency, vdd, bands)

        # check start-up at the ends of the bank, at the lowest and the mid control voltage
        def one_startup(case):
            band, vctrl = case
            gain, resonance = startup_gain(folder, band, vctrl, loads, name=f"startup_{vctrl:.3f}")
            print(f"band {band:2d}, vctrl {vctrl:.3f} V: start-up gain {gain:.2f} at "
                  f"{resonance / 1e9:.3f} GHz", file=sys.stderr)
            return gain, band, vctrl

        cases = [(band, vctrl) for band in STARTUP_BANDS for vctrl in (points[0], points[mid])]
        gain, band, vctrl = min(pool.map(one_startup, cases))
        figures.update(startup_gain=gain, startup_band=band, startup_vctrl_v=vctrl)
    except (spice.SimulationError, OscillationError, measure.MeasurementError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)

    # print the figures
    reference = 8 if 8 in results else bands[0]
    figures["vco_power_mw"] = results[reference]["power"][mid] * 1e3
    figures["diff_swing_v"] = results[reference]["swing"][mid]
    figures["vctrl_ripple_mv"] = max(results[band]["ripple"].max() for band in bands) * 1e3
    figures["vctrl_load_ff"] = loads["pump_tap_f"] * 1e15
    figures["cpu_s"] = spice.cpu_seconds()

    # rows and summary first, the gain of each band after them
    first = {name: value for name, value in figures.items() if not name.startswith("kv_")}
    print_figures({**first, **figures})

    # draw the curves on request
    if options.plot:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
        for row, band in enumerate(bands):
            axes.plot(points, frequency[row] / 1e9, marker=".", linewidth=1, label=f"{band}")
        axes.set_xlabel("vctrl (V)")
        axes.set_ylabel("frequency (GHz)")
        axes.set_title(f"VCO bands, {os.environ.get('SIGNOFF_CORNER', 'corner')} corner")
        axes.grid(alpha=0.3)
        axes.legend(ncol=2, fontsize=6, title="band", title_fontsize=7, loc="center left",
                    bbox_to_anchor=(1.01, 0.5))
        figure.tight_layout()
        figure.savefig(options.plot)
        print(f"wrote {options.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
