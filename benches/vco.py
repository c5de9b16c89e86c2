"""VCO tuning bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from laoclockgen import measure, spice  # noqa: E402

BANDS = 16
SETTLE = 1.5e-9
WINDOW = 1.2e-9
TIME_STEP = 3.75e-12
KICK_CURRENT = 15e-3
KICK_EDGE = 10e-12
KICK_WIDTH = 30e-12
TAPS = {"lo": 1 / 3, "mid": 1 / 2, "hi": 2 / 3}
EDGE_MARGIN = 0.25
MIN_PERIODS = 4
MIN_SWING = 0.1
PARALLEL_RUNS = 2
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


def circuit(band, vctrl):
    """The oscillator at one band, loaded as in the loop, with vctrl from a source."""
    bits = "\n".join(
        f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(band_bits(band))
    )
    return f"""{spice.includes()}
* supplies, control voltage and band code
vsup_vco vdd_vco 0 {{vdd}}
vsup_aux vdd_aux 0 {{vdd}}
vctl vctrl_source 0 {vctrl:.6f}
rctl vctrl_source vctrl 100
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
xdrv vdd_aux 0 outp clkps psdrv
* prescaler on the driver, dividing by 4
xps vdd_aux 0 clkps mc_low prescaler_out prescaler
vmc mc_low 0 0
cps prescaler_out 0 10f
.ic v(xps.x1)=0 v(xps.x2)=0 v(xps.x3)={{vdd}}

* bias with taps off, pump input as a diode
xbias vdd_aux 0 vdd_aux 0 0 vctrl ibias_cp ibias_vco ibias_buf bias
xcpin ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u
* bias lines, 300 um
cwibias ibias_vco 0 60f

* loop filter capacitance that returns the varactor current
cctl vctrl 0 1.28p

* give every node a path to ground
* Without it the operating point of the bias block sometimes hit a singular matrix at high vctrl.
.options rshunt=1e12
"""


def deck(band, vctrl_values, name):
    """ngspice deck of the loaded tank at one band, one transient a control voltage."""
    runs = []
    for index, vctrl in enumerate(vctrl_values):
        runs.append(
            f"alter vctl dc = {vctrl:.6f}\n"
            f"tran {TIME_STEP:.4g} {SETTLE + WINDOW:.4g} {SETTLE:.4g} {TIME_STEP:.4g}\n"
            f"wrdata {name}_{index:02d}.txt v(outp) v(outn) i(vsup_vco)\n"
            "destroy all"
        )
    return f"""VCO tuning, band {band}
{circuit(band, vctrl_values[0])}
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


def startup_deck(band, vctrl):
    """ngspice deck of the tank admittance at the balanced operating point."""
    return f"""VCO start-up, band {band}
{circuit(band, vctrl)}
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


def startup_gain(folder, band, vctrl, name="startup"):
    """Small-signal loop gain of the pairs against every loss of the loaded tank, and its resonance."""
    folder = Path(folder) / f"band_{band:02d}"
    return startup_figures(spice.run(startup_deck(band, vctrl), folder, name))


def point_figures(path, vdd):
    """Frequency, differential swing and VCO supply power of one transient."""
    time, columns = spice.read_wrdata(path, ["outp", "outn", "supply"])
    differential = columns["outp"] - columns["outn"]
    edges = measure.crossings(time, differential, 0.0, "rise")
    swing = measure.peak_to_peak(differential) / 2
    if edges.size < MIN_PERIODS + 1 or swing < MIN_SWING:
        raise OscillationError(f"{path} does not oscillate ({edges.size} edges, {swing:.3f} V swing)")
    inside = (time >= edges[0]) & (time <= edges[-1])
    power = -vdd * np.trapezoid(columns["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return measure.frequency(edges), swing, power


def sweep_band(folder, band, vctrl_values, name="tuning"):
    """Run one band over VCTRL_VALUES; return frequency (Hz), swing (V) and power (W) arrays."""
    vdd = spice.corner_parameter("vdd")
    folder = Path(folder) / f"band_{band:02d}"

    # clear what an earlier run left, so a skipped point cannot pass
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    spice.run(deck(band, vctrl_values, name), folder, name)
    figures = [point_figures(folder / f"{name}_{index:02d}.txt", vdd) for index in range(len(vctrl_values))]
    frequency, swing, power = (np.array(column) for column in zip(*figures))
    return {"frequency": frequency, "swing": swing, "power": power}


def tuning(folder, band, vctrl_values, name="tuning"):
    """Oscillation frequency in Hz at each control voltage of one band."""
    return sweep_band(folder, band, vctrl_values, name)["frequency"]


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument(
        "--plot", type=Path,
        help="also write the tuning curves to this PNG; outside signoff, set SIGNOFF_HEADER, "
        "SIGNOFF_NETLIST and SIGNOFF_VDD to the files and supply of a signoff sim run")
    parser.add_argument("--bands", type=int, nargs="*", default=list(range(BANDS)))
    options = parser.parse_args()

    vdd = spice.corner_parameter("vdd")
    points = control_points(vdd)
    mid = points.index(round(vdd / 2, 6))
    folder = spice.work_folder("vco")
    bands = sorted(set(options.bands))
    print(f"vco bench: {len(bands)} bands at {len(points)} control voltages", file=sys.stderr)

    # run the bands, two at a time
    def one_band(band):
        result = sweep_band(folder, band, points)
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
            gain, resonance = startup_gain(folder, band, vctrl, name=f"startup_{vctrl:.3f}")
            print(f"band {band:2d}, vctrl {vctrl:.3f} V: start-up gain {gain:.2f} at "
                  f"{resonance / 1e9:.3f} GHz", file=sys.stderr)
            return gain

        cases = [(band, vctrl) for band in STARTUP_BANDS for vctrl in (points[0], points[mid])]
        figures["startup_gain"] = min(pool.map(one_startup, cases))
    except (spice.SimulationError, OscillationError, measure.MeasurementError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)

    # print the figures
    reference = 8 if 8 in results else bands[0]
    figures["vco_power_mw"] = results[reference]["power"][mid] * 1e3
    figures["diff_swing_v"] = results[reference]["swing"][mid]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith(("_ghz", "_v")) else f"{name} = {value:.2f}")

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
