# Prescaler layout

import re
from pathlib import Path

import pya

GDS = globals().get("gds", "build/layout/prescaler.gds")
PNG = globals().get("png", "")
SCHEMATIC = Path(__file__).resolve().parent.parent / "blocks" / "prescaler.spice"

# Device sizes and nets as in the schematic (MOS: d g s b; rppd: ends and substrate; cmim: top and bottom plate)
DEVICES = [
    ("mp1a", "pmos", 1.2, 0.13, 1, "a1 x2 vdd well_master"),
    ("mn1a", "nmos", 0.75, 0.13, 1, "a1 clk vss vss"),
    ("mp1b", "pmos", 0.9, 0.13, 1, "b1 a1 vdd well_master"),
    ("mn1b", "nmos", 1.8, 0.13, 1, "b1 clk vss vss"),
    ("mp1q", "pmos", 2.4, 0.13, 2, "x1 clk vdd well_slave"),
    ("mn1q", "nmos", 3.0, 0.13, 2, "x1 b1 vss vss"),
    ("mp2a", "pmos", 1.2, 0.13, 1, "a2 x3 vdd well_master"),
    ("mp2c", "pmos", 1.2, 0.13, 1, "a2 nx1 vdd well_master"),
    ("mn2a", "nmos", 1.05, 0.13, 1, "a2 clk vss vss"),
    ("mp2b", "pmos", 0.9, 0.13, 1, "b2 a2 vdd well_master"),
    ("mn2b", "nmos", 1.8, 0.13, 1, "b2 clk vss vss"),
    ("mp2q", "pmos", 2.4, 0.13, 2, "x2 clk vdd well_slave"),
    ("mn2q", "nmos", 3.0, 0.13, 2, "x2 b2 vss vss"),
    ("mp3a", "pmos", 1.2, 0.13, 1, "a3 mc vdd well_master"),
    ("mp3d", "pmos", 1.2, 0.13, 1, "a3 mc_late vdd well_master"),
    ("mp3c", "pmos", 1.2, 0.13, 1, "a3 x1 vdd well_master"),
    ("mn3a", "nmos", 1.05, 0.13, 1, "a3 clk vss vss"),
    ("mp3b", "pmos", 0.9, 0.13, 1, "b3 a3 vdd well_master"),
    ("mn3b", "nmos", 1.8, 0.13, 1, "b3 clk vss vss"),
    ("mp3q", "pmos", 2.4, 0.13, 2, "x3 clk vdd well_slave"),
    ("mn3q", "nmos", 3.0, 0.13, 2, "x3 b3 vss vss"),
    ("mpn1", "pmos", 1.2, 0.13, 1, "nx1 x1 vdd well_master"),
    ("mnn1", "nmos", 0.6, 0.13, 1, "nx1 x1 vss vss"),
    ("mpo1", "pmos", 0.6, 0.13, 1, "o1 x2 vdd vdd"),
    ("mno1", "nmos", 0.3, 0.13, 1, "o1 x2 vss vss"),
    ("mpo2", "pmos", 2.4, 0.13, 2, "out o1 vdd vdd"),
    ("mno2", "nmos", 1.2, 0.13, 1, "out o1 vss vss"),
    ("mpd1", "pmos", 0.6, 0.13, 1, "mc_inv mc vdd vdd"),
    ("mnd1", "nmos", 0.5, 0.13, 1, "mc_inv mc vss vss"),
    ("mpd2", "pmos", 1.0, 0.13, 1, "mc_late mc_inv vdd vdd"),
    ("mnd2", "nmos", 0.3, 0.13, 1, "mc_late mc_inv vss vss"),
    ("mmtop", "pmos", 6.0, 0.13, 4, "topm vss vdd vdd"),
    ("rmup", "rppd", 1.0, 2.72, 1, "topm well_master vss"),
    ("rmdn", "rppd", 1.0, 10.0, 1, "well_master footm vss"),
    ("mmft", "nmos", 1.5, 0.13, 2, "footm clkb vss vss"),
    ("mmsw", "pmos", 5.0, 0.13, 4, "well_master clkb vdd vdd"),
    ("cmk", "cmim", 2.8, 2.8, 1, "clk well_master"),
    ("mstop", "pmos", 6.0, 0.13, 4, "tops vss vdd vdd"),
    ("rsup", "rppd", 1.0, 2.4, 1, "tops well_slave vss"),
    ("rsdn", "rppd", 1.0, 10.0, 1, "well_slave foots vss"),
    ("msft", "nmos", 1.5, 0.13, 2, "foots clkb vss vss"),
    ("mssw", "pmos", 5.0, 0.13, 4, "well_slave clkb vdd vdd"),
    ("csk", "cmim", 2.0, 2.0, 1, "clk well_slave"),
]

# Floorplan, rows from left to right. The top row holds the vdd and master wells, and an NMOS may
# start under a named PMOS of it. Each slave PMOS sits under the NMOS named, in the row below the NMOS.
# The flip-flops keep their a, b and x columns over one another, with x1's inverter beside mp2c; a
# PMOS in SPACE moves right by that much (um), so that it stays over its NMOS past a wider output NMOS.
# The mc delay has a small vdd well of its own beside flip-flop 3, so that mc and mc_late stay clear
# of the x1 and x2 tracks.
TOP_ROW = [
    ("vdd", "tap mstop mmtop mssw mmsw mpo2 mpo1".split()),
    ("well_master", "mp1a mp1b mpn1 mp2c mp2a mp2b mp3c mp3d mp3a mp3b tap".split()),
    ("vdd", "mpd2 mpd1 tap".split()),
]
NMOS_ROW = "msft mmft mno2 mno1 mn1a mn1b mn1q mnn1 mn2q mn2a mn2b mn3a mn3b mn3q mnd2 mnd1".split()
UNDER = {"mno2": "mpo2", "mno1": "mpo1", "mn1a": "mp1a", "mn3a": "mp3d", "mnd2": "mpd2", "mnd1": "mpd1"}
SPACE = {"mp2c": 0.51, "mp2b": 0.51}
SLAVE_ROW = {"mp1q": "mn1q", "mp2q": "mn2q", "mp3q": "mn3q"}

# Metal3 tracks, one a net, by level from the bottom of the channel over the NMOS (A) and under them (B).
# Level 3 carries only mc, which starts past the ends of x1 and x2, so that they run a level apart.
CHANNEL_A = {
    "footm": 0, "out": 0, "b1": 0, "b2": 0, "b3": 0, "mc_inv": 0,
    "foots": 1, "vss": 1, "o1": 1,
    "clkb": 2, "x1": 2, "mc_late": 2,
    "mc": 3,
    "x2": 4,
    "x3": 5,
    "a1": 6, "nx1": 6, "a3": 6,
    "a2": 7,
}
CHANNEL_B = {"clk": 0, "x1": 1, "x2": 1, "x3": 1, "well_slave": 2}

# NMOS terminals that reach both channels, and nets whose other NMOS terminals reach only channel B.
# A slave drain right under an NMOS drain of its net shares that NMOS's strap and needs no track.
BOTH = {("mn1q", "drain"), ("mn2q", "drain"), ("mn3q", "drain")}
BELOW = {"clk"}

# An NMOS whose last source column also rises to channel A, for the gates of the bias PMOS tied to vss
TIES = {"mmft"}

# Resistor chains over the vdd rail, from left to right with the net at each head, and the Metal3
# tracks over them (chain, level)
CHAINS = [
    ["footm", "rmdn", "well_master", "rmup", "topm"],
    ["foots", "rsdn", "well_slave", "rsup", "tops"],
]
CHAIN_TRACKS = {"well_master": (0, 0), "footm": (0, 1), "topm": (0, 2), "well_slave": (1, 0), "foots": (1, 1), "tops": (1, 2)}

# Metal4 lanes at the left edge from the chains down to the channels, and the MIMs in the corner under them.
# The first MIM's bottom plate rises on its lane; the others reach channel B.
LANES = ["well_master", "well_slave", "footm", "foots"]
MIMS = ["cmk", "csk"]

# Layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
LABELS = {"m1": (8, 25), "m3": (30, 25)}

# Rules and spacings, in um
VIA = 0.19
END = 0.05
PAD = 0.72
PITCH = 0.41
ROW_GAP = 0.3
TAP_GAP = 0.8
WELL_GAP = 1.8
TAP_WELL_GAP = 2.4

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("prescaler")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size=VIA):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(pya.Text(text, nm(x), nm(y)))


def pcell(kind, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    return cell


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def extent(cell, layer):
    return pya.Region(cell.begin_shapes_rec(index[layer])).bbox().to_dtype(layout.dbu)


def stack(x, y, toward):
    """Carry a terminal from its Via1 up to a Via3, on Metal2 and Metal3 pads of the least area that reach toward +1 or -1 in y."""
    start, stop = sorted((y - 0.145 * toward, y + (PAD - 0.145) * toward))
    for layer in ("m2", "m3"):
        rect(layer, x - 0.1, start, x + 0.1, stop)
    square("v2", x, y)
    square("v3", x, y)


def strap(layer, x, y1, y2, via=None):
    """Run a vertical strap from the via at y1 to the one at y2, with end caps, and drop the named via at y2."""
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < PAD:
        if y2 > y1:
            high = low + PAD
        else:
            low = high - PAD
    rect(layer, x - 0.1, low, x + 0.1, high)
    if via:
        square(via, x, y2)


class Mos:
    """A transistor PCell, with its terminals found on what the kit drew."""

    def __init__(self, name, kind, w, l, ng, nets):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source, self.body = nets.split()
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.active = extent(self.cell, "activ")
        self.columns = boxes(self.cell, "m1")
        self.fingers = boxes(self.cell, "poly")
        self.height = self.active.height()
        self.width = self.active.width()
        self.x = self.y = 0.0
        self.flip = False

    def gx(self, x):
        return self.x + x

    def gy(self, y):
        return self.y - y if self.flip else self.y + y

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.gx(x1), self.gy(y1), self.gx(x2), self.gy(y2))

    def left(self):
        return self.gx(self.active.left)

    def place(self, x, y, flip=False):
        """Put the active's left edge at x and its source end at y; a flipped device hangs down from y."""
        self.x, self.y, self.flip = x - self.active.left, y, flip
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DCplxTrans(1, 0, flip, self.x, self.y)))

    def draw(self, rail):
        """Contact the gate past the active's far end, put a Via1 on each drain and run each source to the rail at y = rail."""
        h = self.height
        first, last = self.fingers[0], self.fingers[-1]
        middle = (first.left + first.right) / 2
        self.rect("poly", min(first.left, middle - 0.15), h + 0.135, max(last.right, middle + 0.15), h + 0.435)
        self.rect("cont", middle - 0.08, h + 0.205, middle + 0.08, h + 0.365)
        anchor = self.columns[0].center().x
        self.rect("m1", anchor - VIA / 2 - END, h + 0.18, middle + 0.08 + END, h + 0.39)
        self.rect("v1", anchor - VIA / 2, h + 0.19, anchor + VIA / 2, h + 0.38)
        self.terminals = [(self.gate, self.gx(anchor), self.gy(h + 0.285), "gate")]
        # A short drain column needs a longer pad for Metal1 area; an NMOS pad may pass the active toward the rail.
        pads = [(column, self.drain, "drain") for column in self.columns[1::2]]
        if self.name in TIES:
            pads.append((self.columns[-1], self.source, "source"))
        for column, net, kind in pads:
            centre = column.center().x
            self.rect("m1", centre - 0.105, max(h - 0.55, -0.2 if self.kind == "nmos" else -0.07), centre + 0.105, h - 0.10)
            self.rect("v1", centre - VIA / 2, h - 0.34, centre + VIA / 2, h - 0.15)
            self.terminals.append((net, self.gx(centre), self.gy(h - 0.245), kind))
        for column in self.columns[0::2]:
            rect("m1", self.gx(column.left), self.gy(0), self.gx(column.right), rail)


class Tap:
    """A well or substrate tie."""

    def __init__(self, kind, width, length):
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u")
        self.active = extent(self.cell, "activ")
        self.width = self.active.width()
        self.height = self.active.height()

    def place(self, x, y):
        self.x, self.y = x - self.active.left, y - self.active.bottom
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))
        self.metal = extent(self.cell, "m1").moved(pya.DVector(self.x, self.y))


# Check the table against the schematic
found = {}
for line in SCHEMATIC.read_text().splitlines():
    words = line.split("$")[0].split()
    if words and words[0].lower().startswith("x"):
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", " ".join(words)))
        nets = " ".join([word for word in words[1:] if "=" not in word][:-1])
        found[words[0][1:].lower()] = (float(values.get("w", 0)), float(values.get("l", 0)), int(float(values.get("ng", 1))), nets)
drawn = {name: (w, l, ng, nets) for name, kind, w, l, ng, nets in DEVICES}
if wrong := sorted(set(found) ^ set(drawn)) + sorted(name for name in set(found) & set(drawn) if found[name] != drawn[name]):
    raise RuntimeError(f"the device table differs from {SCHEMATIC.name} in {', '.join(wrong)}")
devices = {name: Mos(name, kind, w, l, ng, nets) for name, kind, w, l, ng, nets in DEVICES if kind in ("nmos", "pmos")}
passives = {name: (kind, w, l, nets.split()) for name, kind, w, l, ng, nets in DEVICES if kind not in ("nmos", "pmos")}
rows = [*NMOS_ROW, *SLAVE_ROW, *(name for net, row in TOP_ROW for name in row)]
if unplaced := set(devices) - set(rows):
    raise RuntimeError(f"no row holds {', '.join(sorted(unplaced))}")
print(f"prescaler: {len(devices)} transistors and {len(passives)} passives as in {SCHEMATIC.name}")

# Stack the rows in y from the tallest fingers
slave_height = max(devices[name].height for name in SLAVE_ROW)
nmos_height = max(devices[name].height for name in NMOS_ROW)
top_height = max(devices[name].height for net, row in TOP_ROW for name in row if name in devices)
rail_b = (0.0, 0.6)
slave_y = rail_b[1] + 0.35
slave_well_top = slave_y + max(slave_height + 0.31, 1.24)
ptap_y = max(slave_well_top + 0.3, slave_y + slave_height + 0.3 + 0.31 + 0.03)
track_b = {net: max(slave_y + slave_height + 0.74, ptap_y + 0.39) + PITCH * level for net, level in CHANNEL_B.items()}
vss_rail = (ptap_y + 0.09, ptap_y + 0.69)
nmos_y = ptap_y + 0.78 + 0.42
track_a = {net: nmos_y + nmos_height + 0.6 + PITCH * level for net, level in CHANNEL_A.items()}
pmos_top = max(track_a.values()) + 0.1 + 0.21 + 0.43 + top_height + 0.05
rail_a = (pmos_top + 0.25, pmos_top + 0.85)
chain_y = [rail_a[1] + 0.4, rail_a[1] + 2.3]
track_chain = {net: chain_y[chain] + 0.45 + 0.5 * level for net, (chain, level) in CHAIN_TRACKS.items()}
lane_x = {net: 0.4 + PITCH * n for n, net in enumerate(LANES)}

# Place the top row, each well in turn, its PMOS hanging from the rail side with their gates toward channel A
wells, taps, cursor, previous = [], [], 0.6, None
for net, row in TOP_ROW:
    if previous:
        cursor += 0.62 + (TAP_WELL_GAP if "tap" in (previous, row[0]) else WELL_GAP)
    left = cursor
    for previous, name in zip([None] + row, row):
        if previous:
            cursor += TAP_GAP if "tap" in (previous, name) else ROW_GAP
        cursor += SPACE.get(name, 0.0)
        if name == "tap":
            item = Tap("ntap1", 1.0, 1.0)
            item.place(cursor, pmos_top - item.height)
            taps.append((net, item))
        else:
            item = devices[name]
            item.place(cursor, pmos_top - top_height + item.height, flip=True)
        cursor += item.width
    wells.append((net, (left - 0.31, min(pmos_top - top_height - 0.31, pmos_top - 1.24), cursor + 0.31, pmos_top + 0.31)))
    previous = row[-1]

# Place the NMOS row over its substrate tie, tops aligned
cursor = 0.6
for name in NMOS_ROW:
    if name in UNDER:
        cursor = max(cursor, devices[UNDER[name]].left())
    devices[name].place(cursor, nmos_y + nmos_height - devices[name].height)
    cursor += devices[name].width + ROW_GAP
nmos_right = cursor - ROW_GAP
Tap("ptap1", round(nmos_right - 0.6, 3), 0.78).place(0.6, ptap_y)

# Place the slave row, its tie first, tops aligned
first = devices[next(iter(SLAVE_ROW.values()))]
tap = Tap("ntap1", 1.0, 1.0)
taps.append(("well_slave", tap))
tap.place(first.left() - TAP_GAP - tap.width, slave_y)
cursor = tap.x + tap.width
for name, partner in SLAVE_ROW.items():
    cursor = max(cursor + ROW_GAP, devices[partner].left())
    devices[name].place(cursor, slave_y + slave_height - devices[name].height)
    cursor += devices[name].width
top_right = max(box[2] for net, box in wells) - 0.31
slave_well = (tap.x - 0.31, slave_y - 0.31, cursor + 0.31, slave_well_top)
wells.append(("well_slave", slave_well))
for net, box in wells:
    rect("nwell", *box)
print(f"prescaler: rows placed, NMOS to x = {nmos_right:.2f} um, top row to x = {top_right:.2f} um")

# Draw the rails, and join the two vdd rails on Metal4 at the right edge
right = max(nmos_right, max(box[2] for net, box in wells)) + 0.4
rect("m1", 0.6, vss_rail[0], nmos_right, vss_rail[1])
rect("m1", slave_well[0], rail_b[0], right + 0.3, rail_b[1])
rect("m1", 0.6, rail_a[0], right + 0.3, rail_a[1])
for y in (sum(rail_b) / 2, sum(rail_a) / 2):
    square("v1", right, y)
    stack(right, y, 1)
strap("m4", right, sum(rail_b) / 2, sum(rail_a) / 2)
label("m1", "vss", 1.0, sum(vss_rail) / 2)
label("m1", "vdd", 1.0, sum(rail_a) / 2)

# Contact the devices and run their sources to the rails
for name in NMOS_ROW:
    devices[name].draw(vss_rail[1] - 0.1)
for name in SLAVE_ROW:
    devices[name].draw(rail_b[1] - 0.1)
for net, row in TOP_ROW:
    for name in row:
        if name in devices:
            devices[name].draw(rail_a[0] + 0.1)

# Tie the vdd wells to their rail, and carry the master and slave ties up on Metal4
points_a, points_b, points_chain = {}, {}, {}
for net, tap in taps:
    if net == "vdd":
        rect("m1", tap.metal.left, tap.metal.top - 0.1, tap.metal.right, rail_a[0] + 0.1)
ties = {net: tap for net, tap in taps if net != "vdd"}
for net, target, points in (("well_master", track_chain, points_chain), ("well_slave", track_b, points_b)):
    x, y = ties[net].metal.center().x, ties[net].metal.center().y
    square("v1", x, y)
    stack(x, y, 1)
    strap("m4", x, y, target[net], "v3")
    points.setdefault(net, []).append(x)

# Run the NMOS terminals on Metal2, up to channel A and down to channel B or a slave drain where asked
slave_drains = {(net, round(x, 3)): y for name in SLAVE_ROW for net, x, y, kind in devices[name].terminals if kind == "drain"}
shared = set()
for name in NMOS_ROW:
    for net, x, y, kind in devices[name].terminals:
        ends = [y]
        if net in CHANNEL_A and (net not in BELOW or (name, kind) in BOTH):
            ends.append(track_a[net])
            square("v2", x, track_a[net])
            points_a.setdefault(net, []).append(x)
        if (name, kind) in BOTH or net in BELOW or net not in CHANNEL_A:
            if (net, round(x, 3)) in slave_drains:
                # Land the slave strap on the foot of the drain column, so no Metal2 runs over the device
                device = devices[name]
                foot = device.gy(0.245)
                device.rect("m1", x - device.x - 0.105, 0.10, x - device.x + 0.105, 0.55)
                square("v1", x, foot)
                strap("m2", x, slave_drains[net, round(x, 3)], foot)
                shared.add((net, round(x, 3)))
            else:
                ends.append(track_b[net])
                square("v2", x, track_b[net])
                points_b.setdefault(net, []).append(x)
        strap("m2", x, min(ends), max(ends))

# Run the PMOS terminals on Metal4: the slave row up to channel B, the top row down to channel A and its well switches up to the chains
for device in devices.values():
    if device.kind != "pmos":
        continue
    for net, x, y, kind in device.terminals:
        if (net, round(x, 3)) in shared and not device.flip:
            continue
        stack(x, y, 1 if device.flip else -1)
        if not device.flip:
            target, points = track_b[net], points_b
        elif kind == "drain" and net in track_chain:
            target, points = track_chain[net], points_chain
        else:
            target, points = track_a[net], points_a
        strap("m4", x, y, target, "v3")
        points.setdefault(net, []).append(x)

# Place the resistor chains over the vdd rail, bodies along x, and join the heads at each junction
turned = pya.DCplxTrans(1, 90, False, 0, 0)
chain_right = []
for row, chain in enumerate(CHAINS):
    cells = []
    for position in range(1, len(chain), 2):
        kind, w, l, nets = passives[chain[position]]
        if set(nets[:2]) != {chain[position - 1], chain[position + 1]}:
            raise RuntimeError(f"the chain puts {chain[position]} between {chain[position - 1]} and {chain[position + 1]}")
        cells.append(pcell("rppd", w=f"{w}u", l=f"{l}u", b=0))
    length = sum((turned * cell.dbbox()).width() for cell in cells) + 0.4 * (len(cells) - 1)
    x = 0.6 if row == 0 else chain_right[0] + 1.0 - length
    heads = []
    for cell in cells:
        box = turned * cell.dbbox()
        trans = pya.DCplxTrans(1, 90, False, x - box.left, chain_y[row] - box.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        metal = sorted((trans * box for box in boxes(cell, "m1")), key=lambda box: box.left)
        heads += [metal[0], metal[-1]]
        x += box.width() + 0.4
    chain_right.append(x - 0.4)
    ends = [(chain[0], heads[0], heads[0].center().x), (chain[-1], heads[-1], heads[-1].center().x)]
    for position, (head, after) in enumerate(zip(heads[1:-1:2], heads[2::2])):
        rect("m1", head.left, head.bottom, after.right, head.top)
        ends.append((chain[2 * position + 2], head, (head.right + after.left) / 2))
    for net, head, x in ends:
        if net == "vdd":
            rect("m1", head.left, rail_a[1] - 0.1, head.right, head.bottom + 0.1)
            continue
        if track_chain[net] + 0.15 > head.top:
            # Reach a track above the head on Metal1
            rect("m1", head.left, head.top - 0.1, head.right, track_chain[net] + 0.15)
        square("v1", x, track_chain[net])
        rect("m2", x - 0.1, track_chain[net] - PAD / 2, x + 0.1, track_chain[net] + PAD / 2)
        square("v2", x, track_chain[net])
        points_chain.setdefault(net, []).append(x)

# Place the MIMs in the corner beside the slave row, and widen a top plate under TM1.a
x = lane_x[passives[MIMS[0]][3][1]] - 0.3
plates = []
for name in MIMS:
    kind, w, l, (plus, minus) = passives[name]
    cell = pcell("cmim", w=f"{w}u", l=f"{l}u")
    trans = pya.DTrans(x - extent(cell, "m5").left, 0.3 - extent(cell, "m5").bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    plate, metal = trans * extent(cell, "m5"), trans * extent(cell, "tm1")
    grow = max(0.0, (1.64 - metal.width()) / 2)
    rect("tm1", metal.left - grow, metal.bottom - grow, metal.right + grow, metal.top + grow)
    plates.append((plate, metal, minus))
    x = plate.right + 0.6

# Carry the first bottom plate up its lane and the others to channel B
for number, (plate, metal, net) in enumerate(plates):
    px = plate.left + 0.3
    if number == 0:
        square("v4", px, plate.top - 0.3)
        strap("m4", px, plate.top - 0.3, track_chain[net], "v3")
        points_chain.setdefault(net, []).append(px)
    else:
        py = min(max(track_b[net], plate.bottom + 0.3), plate.top - 0.3)
        square("v4", px, py)
        strap("m4", px, py, track_b[net], "v3")
        points_b.setdefault(net, []).append(px)

# Join the top plates on TopMetal1 and land it past the last plate, then drop to the clock in channel B
first = plates[0][1]
island_x, island_y = x + 0.1, first.center().y
rect("m5", island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)
square("tv1", island_x, island_y, 0.42)
square("v4", island_x, island_y)
rect("tm1", first.left, island_y - 0.82, island_x + 0.63, island_y + 0.82)
strap("m4", island_x, island_y, track_b["clk"], "v3")
points_b["clk"].append(island_x)

# Run the lanes from the chains down to their channels
for net in LANES:
    x = lane_x[net]
    if net in CHANNEL_A:
        strap("m4", x, track_chain[net], track_a[net], "v3")
        points_a[net].append(x)
    elif net in CHANNEL_B:
        strap("m4", x, track_chain[net], track_b[net], "v3")
        points_b[net].append(x)
    else:
        continue
    square("v3", x, track_chain[net])
    points_chain.setdefault(net, []).append(x)


# Draw the Metal3 tracks, growing a short one to the least area the rules allow
def draw_tracks(points, heights):
    levels = {}
    for net, xs in points.items():
        levels.setdefault(round(heights[net], 3), []).append([min(xs) - 0.145, max(xs) + 0.145, net])
    for y, spans in levels.items():
        spans.sort()
        for n, span in enumerate(spans):
            short = PAD - (span[1] - span[0])
            if short > 0:
                before = span[0] - spans[n - 1][1] - 0.21 if n else short
                after = spans[n + 1][0] - span[1] - 0.21 if n + 1 < len(spans) else short
                grow = min(max(after, 0.0), max(short / 2, short - before))
                span[0] -= short - grow
                span[1] += grow
        for span, following in zip(spans, spans[1:]):
            if following[0] - span[1] < 0.21 - 1e-6:
                raise RuntimeError(f"the tracks of {span[2]} and {following[2]} at y = {y:.3f} um are {following[0] - span[1]:.3f} um apart: give one another level")
        for x1, x2, net in spans:
            rect("m3", x1, y - 0.1, x2, y + 0.1)
            tracks.setdefault(net, (x1, x2, y))


tracks = {}
draw_tracks(points_a, track_a)
draw_tracks(points_b, track_b)
draw_tracks(points_chain, track_chain)
print(f"prescaler: {len(points_a)} nets on channel A, {len(points_b)} on channel B, {len(points_chain)} over the chains")

# Label the ports and the probed nets on their tracks
for net in ("clk", "clkb", "mc", "out", "x1", "x2", "x3", "well_master", "well_slave"):
    x1, x2, y = tracks[net]
    label("m3", net, (x1 + x2) / 2, y)

# Write the GDS with plain cells named for their sizes
static = {}
for instance in list(top.each_inst()):
    proxy = instance.cell
    if proxy.cell_index() not in static:
        params = proxy.pcell_parameters_by_name()
        sizes = "_".join(f"{key}{params[key]}" for key in ("w", "l", "ng") if key in params)
        static[proxy.cell_index()] = layout.convert_cell_to_static(proxy.cell_index())
        layout.rename_cell(static[proxy.cell_index()], f"{proxy.basic_name()}_{sizes}".replace(".", "p").replace("u", ""))
    instance.cell_index = static[proxy.cell_index()]
layout.cleanup()
Path(GDS).parent.mkdir(parents=True, exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)
box = top.dbbox()
print(f"prescaler: {box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2, written to {GDS}")

# Plot the layout with the marker and pin layers hidden
if PNG:
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(pya.Technology.technology_by_name("sg13g2").eff_path("sg13g2.lyp"))))
    hidden = {(14, 0), (31, 2), (40, 0), (51, 0), (52, 0), (63, 0), (8, 2), (10, 2), (111, 0), (128, 0)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) not in hidden
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(PNG, 1600, int(1600 * box.height() / box.width()) + 40)
    print(f"prescaler: plot written to {PNG}")
