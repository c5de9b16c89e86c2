"""Edge jitter of the reference path and the divider"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from laoclockgen import measure, noise, spice  # noqa: E402
import loop  # noqa: E402

# node noise from well below the band to well past every stage's pole
NOISE_SWEEP = "dec 10 1e4 1e11"
NOISE_POINTS = 71
COARSE_STEP = 20e-3
FINE_STEP = 0.5e-3

# tank-like drive of the divider, as in the prescaler bench
TANK_AMPLITUDE = 0.4
TANK_OHMS = 150
DIVIDER_START = 2e-9
DIVIDER_STEP = 2e-12


@dataclass
class Stage:
    name: str
    group: str
    clamp: str | None
    output: str
    edge: str

    def node(self, net, suffix):
        """NET of this stage's copy; every net but the supply's gets the copy's suffix."""
        first, _, rest = net.partition(".")
        return f"{first}{suffix}.{rest}" if rest else f"{net}{suffix}"


# Stages whose edge reaches the PFD's rising ref or div. The div edge is the counters' output
# register clocked by the prescaler output, so every stage from the prescaler's clock driver on
# reaches it without retiming. The prescaler's output stages and the counters' clock buffer, output
# register and div buffer are not here, because their operating point at the threshold failed to
# converge with the counters' latches and dynamic nodes held at DC.
STAGES = (
    Stage("refbuf_square", "reference", "refin", "xref.refn", "fall"),
    Stage("refbuf_drive", "reference", "xref.refn", "ref", "rise"),
    Stage("psdrv_gain", "driver", None, "xdrv.mid", "fall"),
    Stage("psdrv_square", "driver", "xdrv.mid", "xdrv.sharp", "rise"),
    Stage("psdrv_out", "driver", "xdrv.sharp", "clk", "fall"),
)
REFERENCE_STAGES = [stage for stage in STAGES if stage.group == "reference"]
DIVIDER_STAGES = [stage for stage in STAGES if stage.group != "reference"]


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# Circuits of each group, one copy a suffix
def reference_circuit(s=""):
    return f"""xref{s} vdd 0 refin{s} ref{s} clklogic{s} refbuf
xpfd{s} vdd 0 ref{s} low loopen up{s} upb{s} dn{s} dnb{s} lockwin{s} pfd
clockwin{s} lockwin{s} 0 5f
"""


def counters_load(s=""):
    """Counters at P = 8, S = 0 with the toggle, the PFD and the wires of the loop on div."""
    return f"""xcnt{s} vdd 0 pout{s} low low low high low low mc{s} div{s} counters
xtog{s} vdd 0 div{s} divhalf{s} toggle
xpfd{s} vdd 0 low div{s} loopen up{s} upb{s} dn{s} dnb{s} lockwin{s} pfd
clockwin{s} lockwin{s} 0 5f
cwpre{s} pout{s} 0 8f
cwdiv{s} div{s} 0 30f
"""


def divider_circuit(s=""):
    """The prescaler's clock drivers with their prescaler load, the tank nodes held at mid-rail."""
    return f"""xdrv{s} vdd 0 mid clk{s} psdrv
xdrvb{s} vdd 0 mid clkb{s} psdrv
xpre{s} vdd 0 clk{s} clkb{s} low pout{s} prescaler
cwpre{s} pout{s} 0 8f
"""


def levels(vdd):
    return f"""vsupply vdd 0 {vdd:g}
vhigh high 0 {vdd:g}
vlow low 0 0
vmid mid 0 {vdd / 2:g}
vloopen loopen 0 {vdd:g}
"""


# Noise at the switching threshold
def threshold_deck(stage, vdd):
    """The stage's group with its input on a clamp, swept coarse then fine, and .noise where the
    output crosses mid-rail."""
    level = vdd / 2
    if stage.group == "reference":
        circuit = reference_circuit() + ("" if stage.clamp == "refin" else "vrefin refin 0 0\n")
    else:
        circuit = divider_circuit()
    search = "op\n"
    if stage.clamp:
        circuit += f"vclamp {stage.clamp} 0 0\n"
        search = f"""dc vclamp 0 {vdd:g} {COARSE_STEP:g}
meas dc coarse when v({stage.output})={level:g} cross=1
let low = coarse - {2 * COARSE_STEP:g}
let high = coarse + {2 * COARSE_STEP:g}
dc vclamp $&low $&high {FINE_STEP:g}
meas dc trip when v({stage.output})={level:g} cross=1
alter vclamp dc = $&trip
op
"""
    return f"""{stage.name} held at its switching threshold
{spice.includes()}
{levels(vdd)}{circuit}vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
iprobe 0 {stage.output} dc 0 ac 1
.control
{search}let threshold_output = v({stage.output})
print threshold_output
noise v({stage.output}) vdummy {NOISE_SWEEP}
setplot previous
wrdata node_noise.txt onoise_spectrum
ac {NOISE_SWEEP}
wrdata node_impedance.txt mag(v({stage.output}))
quit
.endc
.end
"""


def threshold_noise(folder, stage, vdd):
    """Voltage noise PSD (V^2/Hz) and impedance (ohm) of the stage's output held at mid-rail,
    as (frequency, psd, impedance)."""
    text = spice.run(threshold_deck(stage, vdd), folder, "threshold")
    output = spice.measures(text).get("threshold_output")
    if output is None:
        raise spice.SimulationError(f"{stage.name}: the threshold run printed no output voltage")

    # a self-biased stage sits at its own threshold, which need not be mid-rail
    tolerance = 0.02 if stage.clamp else 0.15
    if abs(output - vdd / 2) > tolerance * vdd:
        raise measure.MeasurementError(f"{stage.name}: the output sits at {output:.3f} V at the threshold, "
                                       f"not near {vdd / 2:.3f} V")
    frequency, waves = spice.read_wrdata(Path(folder) / "node_noise.txt", ["density"])
    if frequency.size != NOISE_POINTS or not np.all(np.isfinite(waves["density"])):
        raise spice.SimulationError(f"{stage.name}: the node noise holds {frequency.size} points, "
                                    f"not {NOISE_POINTS}")
    psd = waves["density"] ** 2
    _, waves = spice.read_wrdata(Path(folder) / "node_impedance.txt", ["impedance"])
    impedance = waves["impedance"]
    if impedance.size != NOISE_POINTS:
        raise spice.SimulationError(f"{stage.name}: the node impedance holds {impedance.size} points")

    # the sweep must reach past the node's pole
    total = noise.integrate_powerlaw(frequency, psd, frequency[0], frequency[-1])
    if not total > 0 or psd[-1] * frequency[-1] > 0.05 * total:
        raise measure.MeasurementError(f"{stage.name}: the node noise has not fallen off by "
                                       f"{frequency[-1]:g} Hz")
    return frequency, psd, impedance


# Slews from the chains at lock
def slew_deck(vdd):
    """The reference path from its 50 ohm source and the divider from a tank-like drive, in one run."""
    carrier = 32 * loop.REFERENCE_HZ
    stop = DIVIDER_START + loop.REFERENCE_PERIOD + 0.5e-9
    nodes = sorted({stage.node(stage.output, "_r") if stage.group == "reference" else stage.output
                    for stage in STAGES})
    return f"""reference path and divider edges at lock
{spice.includes()}
{levels(vdd)}{loop.reference_source('refin_r', loop.REFERENCE_START, vdd)}{reference_circuit('_r')}
vinp srcp 0 sin({vdd / 2:g} {TANK_AMPLITUDE:g} {carrier:.6e})
vinn srcn 0 sin({vdd / 2:g} {-TANK_AMPLITUDE:g} {carrier:.6e})
rsrcp srcp tankp {TANK_OHMS}
rsrcn srcn tankn {TANK_OHMS}
cbufp tankp 0 20f
cbufn tankn 0 20f
xdrv vdd 0 tankn clk psdrv
xdrvb vdd 0 tankp clkb psdrv
xpre vdd 0 clk clkb mc pout prescaler
{counters_load()}
* start state of the prescaler bench, program count at 1 so that it reloads on the first edge
.ic v(xpre.x1)=0 v(xpre.x2)=0 v(xpre.x3)={vdd:g}
.ic v(xcnt.c0_b)=0 v(xcnt.c1_b)={vdd:g} v(xcnt.c2_b)={vdd:g} v(xcnt.c3_b)={vdd:g}
.ic v(xcnt.w0_b)={vdd:g} v(xcnt.w1_b)={vdd:g} v(xcnt.dv_b)={vdd:g}
.options method=trap
.tran {DIVIDER_STEP:g} {stop:.6e} 0 {DIVIDER_STEP:g}
.control
run
wrdata edges.txt {' '.join(f"v({node})" for node in nodes)}
quit
.endc
.end
""", nodes


def node_slew(stamps, values, level, edge, start):
    """Median slope magnitude (V/s) of VALUES where they cross LEVEL on EDGE after START."""
    keep = np.concatenate((np.diff(stamps) > 0, [True]))
    stamps, values = np.asarray(stamps)[keep], np.asarray(values)[keep]
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1]] if edge == "rise" else change[~above[change + 1]]
    change = change[stamps[change] > start]
    if change.size == 0:
        raise measure.MeasurementError(f"no {edge} edge crosses {level:g} V after {start * 1e9:.2f} ns")
    slopes = np.abs(values[change + 1] - values[change]) / (stamps[change + 1] - stamps[change])
    return float(np.median(slopes))


def slews(folder, vdd):
    """Slew (V/s) at each stage's output crossing, from one transient of both chains."""
    deck, nodes = slew_deck(vdd)
    spice.run(deck, folder, "edges")
    stamps, waves = spice.read_wrdata(Path(folder) / "edges.txt", nodes)
    result = {}
    for stage in STAGES:
        start = loop.REFERENCE_START + loop.REFERENCE_PERIOD / 2 if stage.group == "reference" else DIVIDER_START
        output = stage.node(stage.output, "_r") if stage.group == "reference" else stage.output
        result[stage.name] = node_slew(stamps, waves[output], vdd / 2, stage.edge, start)
    return result


# Jitter and phase noise at the PFD
def edge_noise(folder, vdd, offsets, pool):
    """Phase noise (rad^2/Hz) at the PFD of the reference path and of the divider at OFFSETS,
    and each stage's jitter (s rms), slew (V/s) and noise voltage (V rms)."""
    slew_job = pool.submit(slews, folder / "slews", vdd)
    jobs = {stage.name: pool.submit(threshold_noise, folder / stage.name, stage, vdd) for stage in STAGES}
    slew = slew_job.result()
    spectra = {name: job.result() for name, job in jobs.items()}
    parts = {"reference": np.zeros_like(offsets), "divider": np.zeros_like(offsets)}
    stages = {}
    for stage in STAGES:
        frequency, held, impedance = spectra[stage.name]

        # the edge's window is its rail-to-rail ramp time at the measured slew
        psd = noise.windowed_noise(frequency, held, impedance, vdd / slew[stage.name])
        phase, sigma_t = noise.edge_phase_noise(frequency, psd, slew[stage.name], loop.REFERENCE_HZ, offsets)
        group = "reference" if stage.group == "reference" else "divider"
        parts[group] = parts[group] + phase
        sigma_v = math.sqrt(noise.integrate_powerlaw(frequency, psd, frequency[0], frequency[-1]))
        stages[stage.name] = {"sigma_t": sigma_t, "slew": slew[stage.name], "sigma_v": sigma_v}
        log(f"{stage.name}: {sigma_v * 1e3:.3f} mV rms at the threshold over {slew[stage.name] / 1e9:.2f} V/ns "
            f"({stage.edge}), {sigma_t * 1e15:.1f} fs rms")
    return parts, stages
