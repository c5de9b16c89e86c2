#!/usr/bin/env python3
"""Random-jitter estimate"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, noise, spice  # noqa: E402
import edges  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402
import vco  # noqa: E402

RATIO = 32
CARRIER_HZ = RATIO * loop.REFERENCE_HZ
PERIOD = 1 / CARRIER_HZ
BAND_LOW, BAND_HIGH = 10e3, 40e6
PARALLEL_RUNS = 2

# kicks of the ISF run: 20 on each tank node and 10 on the tail, in one transient
KICKS = (("p", 20), ("n", 20), ("t", 10))
KICK_CHARGE = 10e-15
KICK_HALF_WIDTH = 2e-12
# Kicks are a whole number of periods apart, so each node's kicks step evenly across the cycle.
# A kick leaves a slow tail of up to 0.3 mrad over some 3 ns, so each shift is read from 3.6 ns on.
KICK_SPACING = 24 * PERIOD
KICK_SETTLE = 3.6e-9
KICK_GUARD = 0.05e-9
FIRST_KICK = 10e-9
TIME_STEP = PERIOD / 200
VCTRL_SOURCE_OHMS = 50

# steady currents into outp and the tail, as a check of the kicks' DC
STEADY_CURRENT = 10e-6
STEADY_RUN = 8e-9
STEADY_FROM = 5e-9

# bias points and .noise sweeps
BIAS_POINTS = 12
SWEEP = "dec 5 1e4 1e8"
SWEEP_POINTS = 21
# two points, because ngspice makes no integrated-noise plot of one and the plots then shift
CARRIER_SWEEP = f"lin 2 {CARRIER_HZ:.6e} {1.001 * CARRIER_HZ:.6e}"
# one point at 1 MHz with each device's part, and how many of the largest parts are figures
SUMMARY_SWEEP = "dec 1 1e6 1e6 1"
CONTRIBUTORS = 5

NODE_NETS = {"p": "outp", "n": "outn", "t": "xvco.tail"}
LEFT_OUT = (
    "the reference source's own phase noise (a crystal or a clock tree outside the IP)",
    "the clocked stages inside the PFD's kit flip-flops and the prescaler's ratioed latches, whose decision "
    "has no static threshold to hold for .noise",
    "the prescaler's output stages and the counters' clock buffer, output register and div buffer, whose "
    "operating point at the threshold did not converge with the counters' latches held at DC; divider_ps "
    "holds the prescaler's clock driver alone",
    "supply and substrate noise",
    "the output buffer, which follows the loop",
    "the pump's switching transients and charge injection, whose noise is not in .noise at a bias point",
)


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# Lock point, trim and loop parameters at the corner
def lock_state(folder, vdd, pool):
    """Band, vctrl and Kv at N = 32 as the search would leave them, with the pump, filter and detector."""
    loads = vco.bias_loads(folder / "vco")
    mid = round(vdd / 2, 6)

    def tuning(band, controls, name):
        return vco.tuning(folder / "vco", band, controls, name, loads=loads)

    # band centres first, since the kick run waits for the lock point
    centres = [pool.submit(tuning, band, [mid], "mid") for band in range(model.BANDS)]
    centres = [float(job.result()[0]) for job in centres]
    band = model.search_band(centres, CARRIER_HZ)
    others = [value for value in model.curve_controls(vdd) if abs(value - mid) > 1e-6]
    curve = pool.submit(tuning, band, others, "curve")
    jobs = {
        "pump": pool.submit(model.pump, folder / "pump", vdd),
        "detector": pool.submit(model.detector, folder / "pfd", vdd),
        "taps": pool.submit(model.taps, folder / "taps", vdd),
        "filter": pool.submit(model.filter_and_node, folder / "filter", vdd),
    }
    table = {band: sorted([(mid, centres[band])] + list(zip(others, map(float, curve.result()))))}
    fit = model.curve_fit(table, band, RATIO)
    fit["kv_hz_per_v"] = noise.tuning_gain(fit["table_v"], fit["table_hz"], fit["vctrl"])
    log(f"the search ends on band {band}; lock at vctrl {fit['vctrl']:.4f} V, Kv {fit['kv_hz_per_v'] / 1e6:.1f} MHz/V")
    return loads, fit, jobs


def trimmed_loop(folder, vdd, fit, loads, jobs, pool):
    """Trim code from the measured taps, the pump's gain under pulses there, and the loop as the model has it."""
    capacitance = pool.submit(loop.varactor_capacitance, folder / "capacitance", fit, vdd, loads)
    results = {name: job.result() for name, job in jobs.items()}
    taps = results["taps"]["tap_v"]
    unclipped = loop.unclipped_trim_code(fit, RATIO, taps["lo"], taps["hi"])
    code = int(np.clip(unclipped, 0, 15))
    up, down = results["pump"]["icp"][code]
    overlap = results["detector"]["pfd_overlap_s"]
    pulses = pool.submit(model.pump_pulses, folder / "charge", vdd, code, fit["vctrl"],
                         results["detector"]["refbuf_delay_s"], (up, down), overlap).result()
    capacitance = capacitance.result()
    gain = 1 + pulses["pump_turn_on_s"] / pulses["pump_turn_on_tau_s"]
    filter_ = results["filter"]
    state = {
        "code": code, "code_unclipped": unclipped, "icp": (up + down) / 2, "pulse_gain": gain,
        "overlap": overlap, "resistance": filter_["filter_r_ohm"], "c1": filter_["filter_c1_f"],
        "c2": filter_["node_c_f"] + capacitance, "filter_c2": filter_["filter_c2_f"],
    }
    log(f"trim code {code} ({unclipped} before the clip), Icp {state['icp'] * 1e6:.1f} uA, gain under pulses "
        f"{gain:.3f}, overlap {overlap * 1e12:.0f} ps, R {state['resistance'] / 1e3:.2f} kohm, "
        f"C1 {state['c1'] * 1e12:.2f} pF, C2 with vctrl's own {state['c2'] * 1e12:.3f} pF")
    return state


# Impulse sensitivity from kicks
def kick_plan(spacing=KICK_SPACING):
    """(node, time) of every kick, each node's kicks stepping across one cycle."""
    plan = []
    for node, count in KICKS:
        for index in range(count):
            plan.append((node, FIRST_KICK + len(plan) * spacing + index / count * PERIOD))
    return plan


def kick_source(node, times):
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {KICK_CHARGE / KICK_HALF_WIDTH:.6e}",
                   f"{time + KICK_HALF_WIDTH:.6e} 0"]
    net = NODE_NETS[node]
    net = net.replace("xvco.", "xvco_kick.") if "." in net else f"{net}_kick"
    return f"ikick_{node} 0 {net} pwl({' '.join(points)})\n"


def tank_copy(name, fit, loads):
    """The oscillator at the lock point, loaded as in the loop; vctrl from a 50 ohm source."""
    return f"""vctl_{name} vsrc_{name} 0 {fit['vctrl']:.6f}
rctl_{name} vsrc_{name} vctrl_{name} {VCTRL_SOURCE_OHMS}
xvco_{name} vdd 0 outp_{name} outn_{name} vctrl_{name} b0 b1 b2 b3 ibias_vco_{name} vco
xcoil_{name} outp_{name} outn_{name} coil
cwp_{name} outp_{name} 0 12f
cwn_{name} outn_{name} 0 12f
xbuf_{name} vdd 0 outp_{name} outn_{name} clkp_{name} clkn_{name} ibias_buf_{name} outbuf
cclkp_{name} clkp_{name} 0 50f
cclkn_{name} clkn_{name} 0 50f
xdrv_{name} vdd 0 outn_{name} clkps_{name} psdrv
xdrvb_{name} vdd 0 outp_{name} clkpsb_{name} psdrv
cps_{name} clkps_{name} 0 30f
cpsb_{name} clkpsb_{name} 0 10f
{vco.feed_resistors(loads, "vdd", f"ibias_vco_{name}", f"ibias_buf_{name}", f"_{name}")}cwib_{name} ibias_vco_{name} 0 60f
cwibb_{name} ibias_buf_{name} 0 60f
istart_{name} outn_{name} outp_{name} pulse(0 1.5m 0 10p 10p 30p)
"""


def isf_deck(fit, loads, vdd, plan):
    bits = "".join(f"vb{index} b{index} 0 {vdd * bit:g}\n" for index, bit in enumerate(loop.bits(fit["band"], 4)))
    kicks = "".join(kick_source(node, [time for other, time in plan if other == node])
                    for node, _ in KICKS)
    stop = plan[-1][1] + KICK_SPACING + 2 * PERIOD
    return f"""oscillator kicks for the impulse sensitivity
{spice.includes()}
vsupply vdd 0 {vdd:g}
{bits}
* two copies, one kicked, solved together so that their drift and numerical error cancel
{tank_copy("free", fit, loads)}
{tank_copy("kick", fit, loads)}
{kicks}
.options method=trap
.tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}
.control
run
let free = v(outp_free) - v(outn_free)
let kicked = v(outp_kick) - v(outn_kick)
wrdata isf.txt free kicked v(outp_free) v(outn_free) v(xvco_free.tail)
quit
.endc
.end
"""


def sensitivities(folder, fit, loads, vdd):
    """ISF of each kicked node (rad/C), the tank voltages at BIAS_POINTS phases and the free frequency."""
    plan = kick_plan()
    spice.run(isf_deck(fit, loads, vdd, plan), folder, "isf")
    stamps, waves = spice.read_wrdata(folder / "isf.txt", ["free", "kicked", "outp", "outn", "tail"])
    keep = np.concatenate((np.diff(stamps) > 0, [True]))
    stamps = stamps[keep]
    waves = {name: values[keep] for name, values in waves.items()}
    free = measure.crossings(stamps, waves["free"], 0.0, "rise")
    kicked = measure.crossings(stamps, waves["kicked"], 0.0, "rise")
    times = np.array([time for _, time in plan])
    phases, shifts = noise.kick_response(free, kicked, times, KICK_SETTLE, KICK_GUARD)
    nodes = np.array([node for node, _ in plan])
    result = {node: noise.Sensitivity(phases[nodes == node], shifts[nodes == node] / KICK_CHARGE)
              for node, _ in KICKS}
    frequency = measure.frequency(free[(free > FIRST_KICK / 2) & (free < FIRST_KICK)])

    # tank and tail at evenly spaced phases of the last cycle before the first kick
    start = free[free < FIRST_KICK][-2]
    instants = start + np.arange(BIAS_POINTS) / BIAS_POINTS / frequency
    bias = [{node: float(np.interp(instant, stamps, waves[name])) for node, name in
             (("p", "outp"), ("n", "outn"), ("t", "tail"))} for instant in instants]
    for node, sensitivity in result.items():
        log(f"ISF at node {node}: rms {sensitivity.rms() * 1e-12:.4f} rad/pC, "
            f"DC {sensitivity.dc() * 1e-12:+.4f} rad/pC over {sensitivity.phases.size} kicks")
    log(f"free-running at {frequency / 1e9:.5f} GHz in the ISF run")
    return result, bias, frequency


# ISF at DC against a steady current
def steady_deck(fit, loads, vdd):
    bits = "".join(f"vb{index} b{index} 0 {vdd * bit:g}\n" for index, bit in enumerate(loop.bits(fit["band"], 4)))
    copies = ""
    for node in ("p", "t"):
        for sign, name in ((1, "plus"), (-1, "minus")):
            copy = f"{node}{name}"
            net = NODE_NETS[node].replace("xvco.", f"xvco_{copy}.") if node == "t" else f"{NODE_NETS[node]}_{copy}"
            copies += tank_copy(copy, fit, loads) + f"isteady_{copy} 0 {net} dc {sign * STEADY_CURRENT:g}\n"
    names = [f"{node}{name}" for node in ("p", "t") for name in ("plus", "minus")]
    vectors = " ".join(f"v(outp_{name}) - v(outn_{name})" for name in names)
    return f"""oscillator frequency with a steady current into the tank and the tail
{spice.includes()}
vsupply vdd 0 {vdd:g}
{bits}{copies}
.options method=trap
.tran {TIME_STEP:.4e} {STEADY_RUN:.4e} 0 {TIME_STEP:.4e}
.control
run
wrdata steady.txt {vectors}
quit
.endc
.end
""", names


def steady_sensitivity(folder, fit, loads, vdd):
    """ISF at DC (rad/C) of nodes p and t from the frequency shift of a steady current of either sign."""
    deck, names = steady_deck(fit, loads, vdd)
    spice.run(deck, folder, "steady")
    stamps, waves = spice.read_wrdata(folder / "steady.txt", names)
    keep = np.concatenate((np.diff(stamps) > 0, [True]))
    frequency = {}
    for name in names:
        edges = measure.crossings(stamps[keep], waves[name][keep], 0.0, "rise")
        frequency[name] = measure.frequency(edges[edges > STEADY_FROM])
    return {node: 2 * np.pi * (frequency[f"{node}plus"] - frequency[f"{node}minus"]) / (2 * STEADY_CURRENT)
            for node in ("p", "t")}


# Noise of the oscillator at its bias points
def spectrum_runs(outputs, source="vdummy"):
    """Control lines that write the noise PSD of each output over SWEEP and at the carrier."""
    lines = []
    for name, output in outputs.items():
        for suffix, sweep in (("", SWEEP), ("_carrier", CARRIER_SWEEP)):
            lines += [f"noise {output} {source} {sweep}", "setplot noise1",
                      f"wrdata {name}{suffix}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines)


def read_spectrum(path, points):
    frequency, waves = spice.read_wrdata(path, ["density"])
    if frequency.size != points or not np.all(np.isfinite(waves["density"])):
        raise spice.SimulationError(f"{path} holds {frequency.size} points, not {points}")
    return frequency, waves["density"] ** 2


NODE_OUTPUTS = {"p": "v(sense_p)", "n": "v(sense_n)", "t": "v(sense_t)",
                "pn": "v(sense_p, sense_n)", "pt": "v(sense_p, sense_t)", "nt": "v(sense_n, sense_t)"}


def bias_point_deck(fit, vdd, voltages, summary=False):
    bits = "".join(f"vb{index} b{index} 0 {vdd * bit:g}\n" for index, bit in enumerate(loop.bits(fit["band"], 4)))
    clamps = "".join(f"vclamp_{node} {NODE_NETS[node]} 0 {voltages[node]:.6f}\n"
                     f"hsense_{node} sense_{node} 0 vclamp_{node} 1\n" for node in NODE_NETS)
    outputs = dict(NODE_OUTPUTS, control="v(xvco.vvar)")
    devices = (f"noise v(sense_t) vdummy {SUMMARY_SWEEP}\nsetplot noise1\nprint all > tail_devices.txt"
               if summary else "")
    return f"""oscillator noise at a bias point
{spice.includes()}
vsupply vdd 0 {vdd:g}
{bits}vctl vctrl 0 {fit['vctrl']:.6f}
* the bias block feeds the tail mirror, so its noise reaches the tail
xbias vdd 0 vdd 0 0 vbias ibias_cp ibias_vco ibias_buf bias
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u ng=1
xvco vdd 0 outp outn vctrl b0 b1 b2 b3 ibias_vco vco
cwp outp 0 12f
cwn outn 0 12f
xbuf vdd 0 outp outn clkp clkn ibias_buf outbuf
cclkp clkp 0 50f
cclkn clkn 0 50f
xdrv vdd 0 outn clkps psdrv
xdrvb vdd 0 outp clkpsb psdrv
cps clkps 0 30f
cpsb clkpsb 0 10f
cwib ibias_vco 0 60f
cwibb ibias_buf 0 60f
* tank and tail held at the cycle's voltages; each sense source reads the current into its clamp.
* The coil is left out here, because with both ends held its own noise is taken in a run of its own.
{clamps}vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
.control
op
{spectrum_runs(outputs)}
{devices}
quit
.endc
.end
"""


def node_spectra(folder):
    """Cross-spectral matrices at the offsets and at the carrier, and the control node's PSD, of one run."""
    sweep, carrier, control = {}, {}, None
    for name in NODE_OUTPUTS:
        frequency, sweep[name] = read_spectrum(folder / f"{name}.txt", SWEEP_POINTS)
        _, carrier[name] = read_spectrum(folder / f"{name}_carrier.txt", 2)
    _, control = read_spectrum(folder / "control.txt", SWEEP_POINTS)
    pairs = {key: value for key, value in sweep.items() if len(key) == 2}
    singles = {key: value for key, value in sweep.items() if len(key) == 1}
    spectra = noise.cross_spectra(singles, pairs)
    white = noise.cross_spectra({key: carrier[key][:1] for key in singles},
                                {key: carrier[key][:1] for key in pairs})[0]
    return frequency, spectra, white, control


def coil_deck():
    clamps = "".join(f"vclamp_{node} {net} 0 0.6\nhsense_{node} sense_{node} 0 vclamp_{node} 1\n"
                     for node, net in (("p", "cp"), ("n", "cn")))
    outputs = {"p": "v(sense_p)", "n": "v(sense_n)", "pn": "v(sense_p, sense_n)"}
    runs = []
    for name, output in outputs.items():
        runs += [f"noise {output} vdummy {CARRIER_SWEEP}", "setplot noise1",
                 f"wrdata coil_{name}.txt onoise_spectrum", "destroy all"]
    newline = "\n"
    return f"""coil noise at the carrier
{spice.includes()}
xcoil cp cn coil
{clamps}vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
.control
op
{newline.join(runs)}
quit
.endc
.end
"""


def coil_noise(folder):
    """Cross-spectral matrix of the coil's noise into the tank nodes at the carrier (tail row zero)."""
    spice.run(coil_deck(), folder, "coil")
    values = {name: read_spectrum(folder / f"coil_{name}.txt", 2)[1] for name in ("p", "n", "pn")}
    matrix = np.zeros((3, 3))
    matrix[0, 0], matrix[1, 1] = values["p"][0], values["n"][0]
    matrix[0, 1] = matrix[1, 0] = (values["p"][0] + values["n"][0] - values["pn"][0]) / 2
    log(f"coil noise at the carrier {matrix[0, 0]:.3e} A^2/Hz into each tank node")
    return matrix


def vco_noise(folder, fit, vdd, bias, sensitivity, coil, pool):
    """Free-running phase noise of the oscillator (rad^2/Hz) at the sweep's offsets, by part."""
    def one(index):
        point = folder / f"bias_{index:02d}"
        spice.run(bias_point_deck(fit, vdd, bias[index], summary=index == 0), point, "noise")
        return node_spectra(point)

    results = list(pool.map(one, range(len(bias))))
    shares = noise.device_shares((folder / "bias_00" / "tail_devices.txt").read_text())
    log("tail noise at 1 MHz at the cycle's first bias point, largest parts: "
        + ", ".join(f"{name} {share:.1f} %" for name, share in shares[:CONTRIBUTORS]))
    frequency = results[0][0]
    spectra = np.stack([result[1] for result in results])
    white = np.stack([result[2] for result in results]) + coil
    control = np.mean([result[3] for result in results], axis=0)
    phases = np.arange(len(bias)) / len(bias)
    white_part, low_part = noise.vco_phase_noise(frequency, sensitivity, phases, white, spectra)
    control_part = noise.control_phase_noise(frequency, fit["kv_hz_per_v"], control)
    return frequency, {"tank": white_part, "upconverted": low_part, "control": control_part}, shares[:CONTRIBUTORS]


# Pump and filter
def pump_deck(vdd, code, vctrl):
    codes = "".join(f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1):g}\n" for bit in range(4))
    states = []
    for state, on in (("on", 1), ("off", 0)):
        states += [f"alter vup dc = {vdd * on:g}", f"alter vupb dc = {vdd * (1 - on):g}",
                   f"alter vdn dc = {vdd * on:g}", f"alter vdnb dc = {vdd * (1 - on):g}",
                   f"noise v(sense) vdummy {SWEEP}", "setplot noise1",
                   f"wrdata pump_{state}.txt onoise_spectrum", "destroy all"]
    states += [f"alter vup dc = {vdd:g}", "alter vupb dc = 0", f"alter vdn dc = {vdd:g}", "alter vdnb dc = 0",
               f"noise v(sense) vdummy {SUMMARY_SWEEP}", "setplot noise1", "print all > pump_devices.txt"]
    newline = "\n"
    return f"""pump output noise at lock
{spice.includes()}
vsupply vdd 0 {vdd:g}
ven en 0 {vdd:g}
vtap0 tap0 0 0
vtap1 tap1 0 0
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1
{codes}vup up 0 0
vupb upb 0 {vdd:g}
vdn dn 0 0
vdnb dnb 0 {vdd:g}
xpump vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
* vctrl held at the lock point; the sense source reads the current noise into it
vhold vctrl 0 {vctrl:.6f}
hsense sense 0 vhold 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
.control
{newline.join(states)}
quit
.endc
.end
"""


def pump_noise(folder, vdd, code, vctrl, overlap):
    """Current noise (A^2/Hz) into vctrl, both sources on for the overlap of each reference cycle."""
    spice.run(pump_deck(vdd, code, vctrl), folder, "pump")
    shares = noise.device_shares((folder / "pump_devices.txt").read_text())
    log("pump noise at 1 MHz with both sources on, largest parts: "
        + ", ".join(f"{name} {share:.1f} %" for name, share in shares[:CONTRIBUTORS]))
    frequency, on = read_spectrum(folder / "pump_on.txt", SWEEP_POINTS)
    _, off = read_spectrum(folder / "pump_off.txt", SWEEP_POINTS)
    duty = overlap * loop.REFERENCE_HZ
    log(f"pump current noise at 1 MHz: {np.interp(1e6, frequency, on):.3e} A^2/Hz on, "
        f"{np.interp(1e6, frequency, off):.3e} off, duty {duty:.4f}")
    return frequency, noise.duty_scaled(on, off, duty), duty, shares[:CONTRIBUTORS]


def filter_deck(extra):
    return f"""loop filter noise on vctrl
{spice.includes()}
xlf vctrl 0 loopfilter
* the rest of vctrl's capacitance, and a noiseless path to ground for the operating point
cvctrl vctrl 0 {extra:.6e}
gleak vctrl 0 vctrl 0 1e-12
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
.control
op
noise v(vctrl) vdummy {SWEEP}
setplot noise1
wrdata filter.txt onoise_spectrum
quit
.endc
.end
"""


def filter_noise(folder, extra):
    """Open-circuit noise voltage (V^2/Hz) of the loop filter on vctrl, with vctrl's other capacitance."""
    if not extra > 0:
        raise measure.MeasurementError(f"vctrl's capacitance beyond the filter's C2 is {extra:.3g} F")
    spice.run(filter_deck(extra), folder, "filter")
    return read_spectrum(folder / "filter.txt", SWEEP_POINTS)


# Loop shaping and integration
def offsets_grid():
    return np.geomspace(BAND_LOW, BAND_HIGH, 20 * 4 + 13)


def closed_loop(state, fit, frequency, vco_parts, pump_psd, filter_psd, edge_psd):
    """Output phase noise (rad^2/Hz) of each source through the trimmed loop, on the integration grid.
    EDGE_PSD maps the reference path and the divider to their phase noise at the PFD on that grid."""
    grid = offsets_grid()
    shaped = noise.Loop(state["icp"] * state["pulse_gain"], fit["kv_hz_per_v"], RATIO, state["resistance"],
                        state["c1"], state["c2"], delay=loop.REFERENCE_PERIOD / 2)

    def on_grid(values):
        return noise.interpolate_loglog(frequency, values, grid)

    free = sum(on_grid(values) for values in vco_parts.values())
    parts = {
        "vco": free * np.abs(shaped.vco(grid)) ** 2,
        "pump": on_grid(pump_psd) * np.abs(shaped.pump(grid)) ** 2,
        "filter": on_grid(filter_psd) * np.abs(shaped.control(grid)) ** 2,
    }
    for name, values in edge_psd.items():
        parts[name] = values * np.abs(shaped.in_band(grid)) ** 2
    return grid, shaped, free, parts


def figures_from(grid, shaped, free, parts, vco_parts, frequency, edge_psd, stages):
    jitter = {name: noise.jitter_seconds(grid, psd, CARRIER_HZ, BAND_LOW, BAND_HIGH) * 1e12
              for name, psd in parts.items()}
    figures = {"jitter_ps": noise.root_sum_square(jitter.values())}
    figures.update({f"{name}_ps": value for name, value in jitter.items()})
    figures["vco_pn_1mhz_dbc"] = float(noise.ssb_dbc(noise.interpolate_loglog(grid, free, [1e6]))[0])
    for name, values in vco_parts.items():
        figures[f"vco_{name}_1mhz_dbc"] = float(noise.ssb_dbc(noise.interpolate_loglog(frequency, values, [1e6]))[0])
    in_band = parts["pump"] + parts["filter"] + parts["reference"] + parts["divider"]
    figures["in_band_100khz_dbc"] = float(noise.ssb_dbc(noise.interpolate_loglog(grid, in_band, [1e5]))[0])
    total = sum(parts.values())
    figures["total_1mhz_dbc"] = float(noise.ssb_dbc(noise.interpolate_loglog(grid, total, [1e6]))[0])

    # what 100 fs rms of edge jitter at the detector, once a reference cycle, would add
    edge = (2 * np.pi * loop.REFERENCE_HZ * 100e-15) ** 2 * 2 / loop.REFERENCE_HZ
    hundred = np.full_like(grid, edge) * np.abs(shaped.in_band(grid)) ** 2
    figures["edge_100fs_ps"] = noise.jitter_seconds(grid, hundred, CARRIER_HZ, BAND_LOW, BAND_HIGH) * 1e12
    figures["bw_mhz"] = shaped.bandwidth() / 1e6

    # edge noise at the PFD referred to the output, in band, and each stage's jitter
    for name, values in edge_psd.items():
        level = noise.interpolate_loglog(grid, values * RATIO ** 2, [1e5])
        figures[f"{name}_pn_100khz_dbc"] = float(noise.ssb_dbc(level)[0])
    for name, stage in stages.items():
        figures[f"edge_{name}_fs"] = stage["sigma_t"] * 1e15
        figures[f"edge_{name}_mv"] = stage["sigma_v"] * 1e3
        figures[f"edge_{name}_v_per_ns"] = stage["slew"] * 1e-9
    return figures


def main():
    vdd = spice.corner_parameter("vdd")
    folder = spice.work_folder("noise")
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    log(f"random-jitter estimate at {corner}, N = {RATIO}; ngspice has no periodic noise analysis and its "
        "devices are silent in transient, so every figure below is an estimate")
    pool = ThreadPoolExecutor(PARALLEL_RUNS)
    try:
        loads, fit, jobs = lock_state(folder, vdd, pool)

        # the kick run is the longest, so everything else shares the second process
        isf_job = pool.submit(sensitivities, folder / "isf", fit, loads, vdd)
        coil_job = pool.submit(coil_noise, folder / "coil")
        steady_job = pool.submit(steady_sensitivity, folder / "steady", fit, loads, vdd)
        state = trimmed_loop(folder, vdd, fit, loads, jobs, pool)
        pump_job = pool.submit(pump_noise, folder / "pump_noise", vdd, state["code"], fit["vctrl"], state["overlap"])
        filter_job = pool.submit(filter_noise, folder / "filter_noise", state["c2"] - state["filter_c2"])
        edge_psd, stages = edges.edge_noise(folder / "edges", vdd, offsets_grid(), pool)
        pump_frequency, pump_psd, duty, pump_shares = pump_job.result()
        filter_frequency, filter_psd = filter_job.result()
        sensitivity, bias, free_hz = isf_job.result()
        frequency, vco_parts, tail_shares = vco_noise(folder / "vco_noise", fit, vdd, bias, sensitivity,
                                                      coil_job.result(), pool)
        steady = steady_job.result()
    finally:
        pool.shutdown(cancel_futures=True)

    if not (np.allclose(pump_frequency, frequency) and np.allclose(filter_frequency, frequency)):
        raise measure.MeasurementError("the pump, filter and oscillator noise sweeps differ in frequency")
    grid, shaped, free, parts = closed_loop(state, fit, frequency, vco_parts, pump_psd, filter_psd, edge_psd)
    figures = figures_from(grid, shaped, free, parts, vco_parts, frequency, edge_psd, stages)
    figures.update({
        "band": fit["band"], "vctrl_v": fit["vctrl"], "kv_mhz_per_v": fit["kv_hz_per_v"] / 1e6,
        "trim_code": state["code"], "icp_ua": state["icp"] * 1e6, "pulse_gain": state["pulse_gain"],
        "overlap_ps": state["overlap"] * 1e12, "pump_duty_pct": 100 * duty, "free_running_ghz": free_hz / 1e9,
    })
    for node, values in sensitivity.items():
        figures[f"isf_{node}_rms_rad_per_pc"] = values.rms() * 1e-12
        figures[f"isf_{node}_dc_rad_per_pc"] = values.dc() * 1e-12
    # the kicks' DC beside a steady current's frequency shift, as a check of the kick run
    for node, value in steady.items():
        figures[f"isf_{node}_dc_steady_rad_per_pc"] = value * 1e-12
    # largest noise contributors, by instance
    for prefix, shares in (("pump", pump_shares), ("tail", tail_shares)):
        for name, share in shares:
            figures[f"{prefix}_share_{name.replace('.', '_')}_pct"] = share
    figures["cpu_s"] = spice.cpu_seconds()

    # spectra for the plot
    (folder / "noise.json").write_text(json.dumps({
        "corner": corner, "offset_hz": grid.tolist(),
        "closed_loop_dbc": {name: noise.ssb_dbc(psd).tolist() for name, psd in parts.items()},
        "total_dbc": noise.ssb_dbc(sum(parts.values())).tolist(),
        "free_running_vco_dbc": noise.ssb_dbc(free).tolist(),
        "isf_rad_per_c": {node: {"phase": values.phases.tolist(), "value": values.values.tolist()}
                          for node, values in sensitivity.items()},
        "bias_points_v": bias,
        "figures": figures,
    }, indent=1))

    print("noise: every figure below is an estimate from .noise and the impulse sensitivity function "
          "(ngspice has no periodic noise analysis and its devices are silent in transient)", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    for item in LEFT_OUT:
        print(f"noise: left out: {item}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, vco.OscillationError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
