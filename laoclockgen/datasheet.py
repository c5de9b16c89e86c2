"""Datasheet generator"""

import argparse
import importlib.util
import json
import math
import re
import subprocess
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = ("laoclockgen", "prescaler")
OUTPUT = "doc/datasheet.md"
COMMAND = "make datasheet"
GENERATOR = "laoclockgen/datasheet.py"

# Source of a row's figure, by the row's bench. Every bench that holds the prescaler simulates its
# extracted layout, and every other block from its schematic.
SOURCES = {
    "vco": "schematic",
    "vco_settle": "schematic",
    "drift": "schematic",
    "outbuf": "schematic",
    "pump": "schematic",
    "pfd": "schematic",
    "lock": "schematic",
    "spur": "schematic",
    "prescaler": "extracted",
    "divider": "extracted",
    "settling": "extracted",
    "cycles": "extracted",
    "loop": "extracted",
    "model": "model",
    "logic": "model",
    "noise": "estimate",
    "flow": "routed layout",
}

SOURCE_MEANINGS = {
    "schematic": "every block that the bench holds is simulated on the kit's transistors from its hand-written "
                 "SPICE netlist, with estimated wire loads",
    "extracted": "the prescaler is simulated from the capacitance-extracted netlist of its drawn layout, and every "
                 "other block that the bench holds from its schematic",
    "model": "the real-number SystemVerilog model runs the logic unchanged, with parameters measured from the "
             "transistor blocks at the same corner in the same run",
    "estimate": "random jitter and phase noise are estimates from .noise and the VCO's impulse sensitivity "
                "function, because ngspice has no periodic noise analysis and its devices are silent in transient",
    "routed layout": "the logic after synthesis, placement and routing in the kit's stock OpenROAD flow",
}

# Ports of the IP. SPICE gives no direction, so the analog ports carry theirs here; None takes the
# direction that the logic declares.
PORTS = {
    "vdd": ("supply", "1.2 V +-5 %"),
    "vss": ("supply", "Ground"),
    "ref_in": ("input", "156.25 MHz CMOS reference"),
    "clk_p": ("output", "CML clock to the serializer, 50 fF a side"),
    "clk_n": ("output", "Complement of clk_p"),
    "clk_logic": ("output", "Logic clock at 78.125 MHz (ref_in halved). The register port is synchronous to it."),
    "rst_n": (None, "Asynchronous reset of the logic, released synchronously"),
    "reg_addr": (None, "Register address, sampled on the rising edge of clk_logic"),
    "reg_wdata": (None, "Register write data"),
    "reg_write": (None, "Register write strobe"),
    "reg_rdata": (None, "Data of the register at reg_addr"),
    "lock": (None, "Lock status, the same as STATUS bit 0"),
}

# The analog top names the logic clock without its underscore
ANALOG_NAMES = {"clklogic": "clk_logic"}

# The lock times of the results hold with the short windows only
LONG_WINDOWS = ("The lock times in the results hold with WINDOWS at its reset value 0. The long windows lengthen "
                "the search and the trim, and with both set, lock from enable and a relock at a rate not yet "
                "calibrated take longer than the specification's 50 us.")

FIELDS = {
    "enable": "Powers the bias and the VCO and allows a start. Clearing it opens the loop and stops the bias and "
              "the VCO. It is not a power-down: the prescaler, its two drivers and the counters keep drawing supply "
              "current.",
    "start": "A write of 1 starts the sequence (band search, trim, lock).",
    "auto_relock": "A loss of lock restarts the sequence.",
    "manual": "A start closes the loop on band_manual and pump_manual, without search or trim.",
    "rate": "0 selects N = 32 (5.000 GHz, 10 Gb/s), 1 selects N = 31 (4.84375 GHz, 9.6875 Gb/s).",
    "lock": "The loop has held 256 reference cycles without a lock-window hit.",
    "loss_of_lock": "Lock was lost. Held until the next start.",
    "cal_done": "Band search and trim have finished.",
    "cal_fail": "An end band left the target more than half a step away, the trim code clipped, or the second "
                "attempt did not lock.",
    "busy": "The sequence is running.",
    "band_manual": "Band for a manual start.",
    "band": "Band in use.",
    "pump_manual": "Pump code for a manual start.",
    "code": "Pump code in use.",
    "band_long": "Band search windows of 512 reference cycles (256 when clear). " + LONG_WINDOWS,
    "trim_long": "Trim windows of 2048 reference cycles (1024 when clear). " + LONG_WINDOWS,
    "kvcount_lo": "Count difference of the last trim, low byte.",
    "kvcount_hi": "Count difference of the last trim, high byte.",
}

# (block, bench, figure) of each power figure that a bench prints
POWER = (
    ("VCO", "vco", "vco_power_mw"),
    ("Output buffer", "outbuf", "outbuf_power_mw"),
    ("Prescaler", "prescaler", "prescaler_power_mw"),
    ("Prescaler drivers (two psdrv)", "prescaler", "driver_power_mw"),
    ("Reference buffer", "pfd", "refbuf_power_mw"),
    ("PFD", "pfd", "pfd_power_mw"),
    ("Logic", "flow", "power_mw"),
    ("Every analog block on transistors, in lock", "cycles", "power_mw"),
)

# The prescaler's power counts over the specification's division range only
PRESCALER_RANGE_GHZ = (4.5, 5.3)

PLOTS = (
    ("vco_tuning.png", "VCO tuning curves at typical"),
    ("settling.png", "Lock transient of the settling run at typical, beside the model's response"),
    ("phase_noise.png", "Phase noise by source (estimate)"),
    ("prescaler_layout.png", "Prescaler layout"),
)

# Calibration holds the band and the pump code, so the supply it ran at matters
SUPPLY_MOVE = ("Lock holds only near the supply at which calibration ran, because the VCO pushes by about "
               "-0.92 GHz/V (record drift): a supply move after calibration can lose lock, and at typical a rise "
               "from 1.2 V to 1.26 V does. Write start again after a supply change, or set auto_relock.")

PASSIVES = {"typ": "typical", "wcs": "worst case (high R, high C)", "bcs": "best case (low R, low C)"}

NOT_MEASURED = "not measured in this run"


class DatasheetError(Exception):
    pass


def record_module():
    spec = importlib.util.spec_from_file_location("record", ROOT / "benches" / "record.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def number(value):
    """VALUE to five significant digits, without float noise."""
    if value == 0:
        return "0"
    return f"{float(f'{value:.10g}'):.5g}"


def with_unit(value, unit):
    return f"{value} {unit}" if unit else value


# Runs

def tree_commit(root):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "blocks", "benches", "rtl", "model", "layout", "signoff"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def whole_report(root, name):
    """The run in build/signoff/NAME as a record, or None where there is no report of a whole run."""
    out = Path(root) / "build" / "signoff" / name
    path = out / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    if report["verdict"] == "PARTIAL":
        print(f"datasheet: {path} is of a partial run, so it is not used")
        return None
    print(f"datasheet: reading {path}")
    try:
        record = record_module().record_report(out)
    except SystemExit as error:
        raise DatasheetError(str(error))
    record["commit"] = tree_commit(root)
    record["finished"] = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"label": f"build/signoff/{name}/report.json", "record": record}


def newest_record(root, name):
    """The newest record under runs/ of `signoff run signoff/NAME.toml`, or None."""
    command = f"signoff run signoff/{name}.toml"
    found = []
    for path in sorted((Path(root) / "runs").glob("*.json")):
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path} is not JSON: {error}")
        if isinstance(data, dict) and data.get("command") == command:
            found.append((str(data.get("finished", "")), path.stem, data))
    if not found:
        return None
    _, stem, data = max(found, key=lambda item: item[:2])
    print(f"datasheet: reading record {stem}")
    return {"label": f"record {stem}", "name": stem, "record": data}


def check_record(run):
    """Refuse a record that lacks what the tables need."""
    record, label = run["record"], run["label"]
    for key in ("verdict", "commit", "finished"):
        if not isinstance(record.get(key), str):
            raise DatasheetError(f"{label} has no {key}")
    rows = record.get("rows")
    if not isinstance(rows, list) or not rows:
        raise DatasheetError(f"{label} keeps no rows by corner; write it again with `benches/record.py report`")
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str) or "." not in str(row.get("figure")):
            raise DatasheetError(f"{label} holds a row without a name or figure")
        if row.get("status") not in ("pass", "fail", "stretch"):
            raise DatasheetError(f"{label}: row {row['name']} has the status {row.get('status')!r}")
        if row.get("min") is None and row.get("max") is None:
            raise DatasheetError(f"{label}: row {row['name']} has no limit")
        for point in row.get("values", []):
            if not isinstance(point.get("where"), str) or not isinstance(point.get("value"), (int, float)) \
                    or not math.isfinite(point["value"]):
                raise DatasheetError(f"{label}: row {row['name']} holds a value that is not a number")
    if not isinstance(record.get("printed_by_run", {}), dict):
        raise DatasheetError(f"{label} holds no printed figures by run")


def load_runs(root):
    runs = {}
    for name in CONFIGURATIONS:
        run = whole_report(root, name) or newest_record(root, name)
        if run is None:
            raise DatasheetError(f"there is no whole report in build/signoff/{name} and no record of "
                                 f"`signoff run signoff/{name}.toml` under runs/")
        check_record(run)
        runs[name] = run
    return runs


# Rows

def own_pending(root):
    """[(key, reason)] of the rows of signoff/pending under the project's own keys, those without a colon."""
    path = Path(root) / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}, line {line_number}: {key} has no reason")
        if ":" not in key:
            rows.append((key, reason.strip()))
    return rows


def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: the bench {bench} has no source in {GENERATOR}")
    return SOURCES[bench]


def margin(value, low=None, high=None):
    """How far VALUE lies inside its limits, negative outside; a two-sided row counts its nearer limit."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise DatasheetError("a row needs a limit")
    return min(distances)


def worst(points, low=None, high=None):
    """The point of least margin, the first of equal ones."""
    if not points:
        raise DatasheetError("no point to choose from")
    return min(points, key=lambda point: margin(point["value"], low, high))


def corner_of(where):
    return where.split(" ")[0]


def by_corner(row, corner_names):
    """{corner: points} in the configuration's corner order."""
    groups = {}
    for point in row.get("values", []):
        groups.setdefault(corner_of(point["where"]), []).append(point)
    order = [name for name in corner_names if name in groups] + [name for name in groups if name not in corner_names]
    return {name: groups[name] for name in order}


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return with_unit(f"{number(low)} to {number(high)}", unit)
    if high is not None:
        return with_unit(f"at most {number(high)}", unit)
    return with_unit(f"at least {number(low)}", unit)


def row_status(row):
    """met, unmet or open (on signoff/pending) for the row as a whole, or not measured for a stretch row."""
    if row["status"] == "pass":
        return "met"
    if row["status"] == "fail":
        return "open" if row.get("pending") else "unmet"
    if not row.get("values"):
        return "not measured"
    low, high = row.get("min"), row.get("max")
    return "met" if margin(worst(row["values"], low, high)["value"], low, high) >= 0 else "unmet"


def point_status(row, value):
    if row["status"] == "pass" or margin(value, row.get("min"), row.get("max")) >= 0:
        return "met"
    if row["status"] == "fail" and row.get("pending"):
        return "open"
    return "unmet"


def row_lines(row, corner_names):
    """Table lines of ROW, one for each corner, the worst point of each corner shown."""
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    title = ("Stretch: " if row.get("stretch") else "") + f"{row.get('about', row['name'])} (`{row['name']}`)"
    stretch = " (stretch)" if row.get("stretch") else ""
    groups = by_corner(row, corner_names)
    if not groups:
        corners = ", ".join(row.get("corners", [])) or "every corner"
        return [f"| {title} | {corners} | {limit_text(row)} | {NOT_MEASURED} | | {row_status(row)}{stretch} "
                f"| {source(row)} |"]
    overall = worst(row["values"], low, high)
    worsts = {corner: worst(points, low, high) for corner, points in groups.items()}
    unequal = len({margin(point["value"], low, high) for point in worsts.values()}) > 1
    lines = []
    for index, (corner, points) in enumerate(groups.items()):
        point = worsts[corner]
        place = corner
        rest = point["where"][len(corner):].strip()
        if rest:
            place += f", {rest}" + (f" (worst of {len(points)})" if len(points) > 1 else "")
        elif len(points) > 1:
            place += f" (worst of {len(points)})"
        if unequal and point is overall:
            place = f"**{place}**"
        value = point["value"]
        figure, distance = with_unit(number(value), unit), with_unit(number(margin(value, low, high)), unit)
        lines.append(f"| {title if index == 0 else ''} | {place} | {limit_text(row)} | {figure} | {distance} "
                     f"| {point_status(row, value)}{stretch} | {source(row)} |")
    return lines


def results_table(rows, corner_names):
    lines = ["| Row | Corner | Limit | Figure | Margin | Status | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.extend(row_lines(row, corner_names))
    return lines


def status_counts(rows):
    """A sentence that counts the rows by status, stretch rows apart."""
    counts = {}
    for row in rows:
        if not row.get("stretch"):
            counts[row_status(row)] = counts.get(row_status(row), 0) + 1
    total = sum(counts.values())
    if total == 0:
        return "Every row here is a stretch row."
    if total == 1:
        return f"The row is {next(iter(counts))}."
    parts = [f"{counts[status]} {'is' if counts[status] == 1 else 'are'} {status}"
             for status in ("met", "open", "unmet") if counts.get(status)]
    text = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    return f"Of these {total} rows, {text}."


# Ports

def spice_ports(path, subcircuit):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            return words[2:]
    raise DatasheetError(f"{path} has no subcircuit {subcircuit}")


def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


PORT_ITEM = re.compile(r"^(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(\[[^\]]+\]\s*)?(\w+)$")


def sv_ports(path, module):
    """[(name, direction, width)] of the ANSI port list of MODULE."""
    text = strip_comments(Path(path).read_text())
    header = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not header:
        raise DatasheetError(f"{path} has no module {module} with a port list")
    ports, direction, width = [], None, ""
    for item in header.group(1).split(","):
        match = PORT_ITEM.match(" ".join(item.split()))
        if not match:
            raise DatasheetError(f"{path}: the port {item.strip()!r} of {module} is not parsed")
        if match.group(1):
            direction, width = match.group(1), (match.group(2) or "").replace(" ", "")
        elif direction is None:
            raise DatasheetError(f"{path}: the port {match.group(3)} of {module} has no direction")
        ports.append((match.group(3), direction, width))
    return ports


def ip_ports(pll_path, logic_path):
    """Ports of the IP with direction, width and description, and the nets that join the analog part and the logic."""
    analog = [ANALOG_NAMES.get(name, name) for name in spice_ports(pll_path, "pll")]
    logic = {name: (direction, width) for name, direction, width in sv_ports(logic_path, "laoclockgen_logic")}
    shared = [name for name in analog if name in logic]
    for name in list(analog) + list(logic):
        if name not in PORTS and name not in shared:
            raise DatasheetError(f"port {name} has no description in {GENERATOR}")
    ports = []
    for name, (direction, text) in PORTS.items():
        if name not in analog and name not in logic:
            raise DatasheetError(f"port {name} is in neither {pll_path} nor {logic_path}")
        if direction is None:
            if name not in logic:
                raise DatasheetError(f"port {name} has no direction")
            direction = logic[name][0]
        ports.append((name, direction, logic[name][1] if name in logic else "", text))
    internal = [name for name in shared if name not in PORTS]
    driven = [name for name in internal if logic[name][0] == "output"]
    returned = [name for name in internal if logic[name][0] == "input"]
    return ports, driven, returned


# Registers

def declared_widths(text, path):
    widths = {name: width for name, _, width in sv_ports(path, "laoclockgen_registers")}
    for match in re.finditer(r"^\s*logic\s*(\[[^\]]+\])?\s*([\w\s,]+);", text, re.M):
        for name in match.group(2).split(","):
            widths[name.strip()] = (match.group(1) or "").replace(" ", "")
    return {name: bit_width(width) for name, width in widths.items()}


def bit_width(width):
    if not width:
        return 1
    match = re.fullmatch(r"\[(\d+):(\d+)\]", width)
    if not match:
        raise DatasheetError(f"width {width} is not parsed")
    return abs(int(match.group(1)) - int(match.group(2))) + 1


def case_entries(body):
    """{label: statement} of a case body."""
    parts = re.split(r"\b(ADDR_\w+|default)\s*:", body)
    return {parts[index]: parts[index + 1] for index in range(1, len(parts) - 1, 2)}


def register_map(path):
    """{address: (name, [(low, high, written, read)])} from the register block's write and read cases."""
    text = strip_comments(Path(path).read_text())
    widths = declared_widths(text, path)
    addresses = {match.group(1): int(match.group(2)) for match in
                 re.finditer(r"localparam\s+logic\s*\[[^\]]+\]\s*ADDR_(\w+)\s*=\s*\d+'d(\d+)\s*;", text)}
    cases = re.findall(r"case\s*\(\s*reg_addr\s*\)(.*?)endcase", text, re.S)
    if not addresses or len(cases) != 2:
        raise DatasheetError(f"{path}: the addresses and the write and read cases are not found")
    written_cases, read_cases = case_entries(cases[0]), case_entries(cases[1])

    registers = {}
    for name, address in addresses.items():
        written = [None] * 8
        for target, high, low in re.findall(r"(\{[^}]*\}|\w+)\s*<=\s*reg_wdata\[(\d+)(?::(\d+))?\]",
                                            written_cases.get(f"ADDR_{name}", "")):
            bit = int(low or high)
            for field in reversed([word.strip() for word in target.strip("{}").split(",")]):
                if field not in widths:
                    raise DatasheetError(f"{path}: {field}, written at ADDR_{name}, has no declared width")
                for offset in range(widths[field]):
                    written[bit] = (field, offset)
                    bit += 1
            if bit != int(high) + 1:
                raise DatasheetError(f"{path}: the write of {target} to ADDR_{name} does not fill its bits")
        read = [None] * 8
        statement = read_cases.get(f"ADDR_{name}")
        match = re.search(r"reg_rdata\s*=\s*([^;]+);", statement or "")
        if not match:
            raise DatasheetError(f"{path}: ADDR_{name} has no read data")
        bit = 0
        for element in reversed([word.strip() for word in match.group(1).strip().strip("{}").split(",")]):
            constant = re.fullmatch(r"(\d+)'[bdh]\w+", element)
            if constant:
                bit += int(constant.group(1))
                continue
            if element not in widths:
                raise DatasheetError(f"{path}: {element} in the read data of ADDR_{name} has no declared width")
            for offset in range(widths[element]):
                read[bit] = (element, offset)
                bit += 1
        if bit != 8:
            raise DatasheetError(f"{path}: the read data of ADDR_{name} holds {bit} bits, not 8")
        registers[address] = (name, fields(written, read))
    return dict(sorted(registers.items()))


def fields(written, read):
    """[(low, high, written field, read field)] over the bits that either side uses."""
    segments = []
    for bit in range(8):
        key = (written[bit][0] if written[bit] else None, read[bit][0] if read[bit] else None)
        if key == (None, None):
            continue
        if segments and segments[-1][2:] == key and segments[-1][1] == bit - 1:
            segments[-1] = (segments[-1][0], bit) + key
        else:
            segments.append((bit, bit) + key)
    return segments


def field_text(segment):
    low, high, written, read = segment
    bits = str(low) if low == high else f"[{high}:{low}]"
    if written == read:
        return f"{bits} {written}"
    if written and read:
        return f"{bits} {written}, reads {read}"
    if written:
        return f"{bits} {written} (reads 0)"
    return f"{bits} {read}"


def register_lines(registers):
    used = set()
    lines = ["| Address | Register | Access | Bits |", "|---|---|---|---|"]
    for address, (name, segments) in registers.items():
        writes = any(segment[2] for segment in segments)
        reads = any(segment[3] for segment in segments)
        access = "read and write" if writes and reads else ("read only" if reads else "write only")
        lines.append(f"| {address} | {name} | {access} | {', '.join(field_text(segment) for segment in segments)} |")
        used.update(name for segment in segments for name in segment[2:] if name)
    missing = sorted(used - set(FIELDS))
    if missing:
        raise DatasheetError(f"register fields without a meaning in {GENERATOR}: {', '.join(missing)}")
    unused = sorted(set(FIELDS) - used)
    if unused:
        raise DatasheetError(f"fields in {GENERATOR} that no register holds: {', '.join(unused)}")
    lines += ["", "| Field | Meaning |", "|---|---|"]
    lines += [f"| {name} | {FIELDS[name]} |" for name in FIELDS]
    return lines


# Power

def corner_runs(runs, corner):
    """Figures of the runs at CORNER itself, the prescaler's only within its division range."""
    found = []
    for run, figures in runs.items():
        match = re.fullmatch(rf"{re.escape(corner)}(?:_fin_ghz_([0-9.]+))?", run)
        if not match:
            continue
        if match.group(1) and not PRESCALER_RANGE_GHZ[0] <= float(match.group(1)) <= PRESCALER_RANGE_GHZ[1]:
            continue
        found.append(figures)
    return found


def power_cell(printed, bench, figure, corner):
    values = [figures[figure] for figures in corner_runs(printed.get(bench, {}), corner)
              if isinstance(figures.get(figure), (int, float))]
    if not values:
        return NOT_MEASURED
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def power_lines(printed, corner_names):
    lines = ["| Block | Bench | Source | " + " | ".join(f"{name} (mW)" for name in corner_names) + " |",
             "|---|---|---|" + "---|" * len(corner_names)]
    for block, bench, figure in POWER:
        cells = [power_cell(printed, bench, figure, corner) for corner in corner_names]
        lines.append(f"| {block} | {bench}.{figure} | {SOURCES[bench]} | " + " | ".join(cells) + " |")
    return lines


# Plots

def plot_target(makefile, name):
    """The make target whose recipe writes doc/NAME, or None."""
    target = None
    for line in Path(makefile).read_text().splitlines():
        match = re.match(r"^([\w.-]+)\s*:(?!=)", line)
        if match:
            target = match.group(1)
        elif line.startswith("\t") and f"doc/{name}" in line and target:
            return target
    return None


def plot_record(root, name):
    """The newest record under runs/ of a run that wrote or drew doc/NAME, or None."""
    found = []
    for path in sorted((Path(root) / "runs").glob("*.json")):
        text = path.read_text()
        if f"wrote doc/{name}" in text or f"drew doc/{name}" in text:
            try:
                found.append((str(json.loads(text).get("finished", "")), path.stem))
            except (json.JSONDecodeError, AttributeError):
                raise DatasheetError(f"{path} is not a record")
    return max(found)[1] if found else None


def plot_lines(root):
    lines, records = [], []
    for name, caption in PLOTS:
        target = plot_target(Path(root) / "Makefile", name)
        record = plot_record(root, name)
        drawn = f"`make {target}`" if target else "no make target of this tree"
        if not (Path(root) / "doc" / name).is_file():
            lines += [f"{caption}: not drawn yet (doc/{name} does not exist).", ""]
            continue
        run = f" in the run of record {record}" if record else ". No record under runs/ holds the run that drew it"
        lines += [f"![{caption}]({name})", "", f"{caption}, drawn by {drawn}{run}.", ""]
        if record:
            records.append(record)
    return lines, records


# Document

def run_text(run):
    record = run["record"]
    return (f"{run['label']} (`{record.get('command', 'signoff run')}`, verdict {record['verdict']}, "
            f"commit {record['commit']}, finished {record['finished']})")


def corner_lines(corners):
    lines = ["| Corner | Process | vdd | Temperature | Resistors and capacitors | Coil Q |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = PASSIVES.get(corner.get("res"), corner.get("res"))
        coil = corner.get("params", {}).get("coil_q", "")
        lines.append(f"| {corner['name']} | {corner.get('process')} | {number(corner['vdd'])} V | "
                     f"{number(corner['temp'])} C | {passives} | {coil} |")
    return lines


DIAGRAM = r"""```
ref_in --> refbuf --> pfd --> chargepump --+-- vctrl --> vco, coil --+--> outbuf --> clk_p, clk_n
             |         ^                   |                         |
             |         |           loopfilter, bias                  v
             |         +------- div ------ counters <-- prescaler <-- psdrv x2
             |                                |
             v                                v
         clk_logic                          toggle
             |                                | divhalf
             v                                v
  logic: registers, sequencer, band search, trim, lock detect
         reg_addr, reg_wdata, reg_write, rst_n in; reg_rdata, lock out
```"""


def render(root, runs):
    main, prescaler = runs["laoclockgen"], runs["prescaler"]
    record = main["record"]
    corner_names = [corner["name"] for corner in record.get("corners", [])]
    ports, driven, returned = ip_ports(Path(root) / "blocks" / "pll.spice", Path(root) / "rtl" / "laoclockgen_logic.sv")
    registers = register_map(Path(root) / "rtl" / "laoclockgen_registers.sv")
    plots, plot_records = plot_lines(root)
    stand_ins = [f"signoff/{name}.toml" for name, run in runs.items() if "name" in run]
    plot_names = list(dict.fromkeys(plot_records))
    names = ("records " + ", ".join(plot_names[:-1]) + " and " + plot_names[-1] if len(plot_names) > 1
             else f"record {plot_names[0]}" if plot_names else "no record")

    lines = [
        f"<!-- Generated by `{COMMAND}` ({GENERATOR}) from {main['label']} and {prescaler['label']}. "
        f"Do not edit it by hand: run `{COMMAND}` again. -->",
        "# laoclockgen datasheet",
        "",
        f"This datasheet is generated by `{COMMAND}`, which runs {GENERATOR}, from {run_text(main)} and "
        f"{run_text(prescaler)}. "
        + (f"There is no report of a whole `signoff run` of {' or '.join(stand_ins)} in build/signoff, so "
           + ("the newest sign-off records under runs/ stand in for them. " if len(stand_ins) > 1
              else "the newest sign-off record under runs/ stands in for it. ") if stand_ins else "")
        + f"The plots come from {names}.",
        "",
        "## Description",
        "",
        "laoclockgen is an integer-N LC clock synthesizer on IHP SG13G2 for the transmit side of a 10 Gb/s serial "
        "link. From a 156.25 MHz reference it makes the 5.000 GHz (N = 32) or 4.84375 GHz (N = 31) half-rate "
        "clock of the serializer, from one 1.2 V supply over -40 to 125 C. The VCO is a complementary "
        "cross-coupled LC oscillator with 16 bands. Its first divider is a 4/5 prescaler of ratioed-latch "
        "pseudo-NMOS flip-flops, whose PMOS wells are forward biased by clocked bias pairs only while those "
        "devices conduct, never above 0.4 V. TSPC counters complete N = 4P + S. A tristate PFD, a "
        "current-steering charge pump and a passive second-order loop filter close the loop. A SystemVerilog "
        "controller at 78.125 MHz picks the VCO band, trims the pump current to the measured VCO gain and "
        "watches lock.",
        "",
        "The README holds the block diagram with every net. In short:",
        "",
        DIAGRAM,
        "",
        "## Operating conditions",
        "",
        "Every row below is judged at these corners unless it names fewer.",
        "",
        *corner_lines(record.get("corners", [])),
        "",
        SUPPLY_MOVE,
        "",
        "## Ports",
        "",
        "The ports are read from blocks/pll.spice and rtl/laoclockgen_logic.sv.",
        "",
        "| Port | Direction | Width | Description |",
        "|---|---|---|---|",
        *[f"| {name} | {direction} | {width or 1} | {text} |" for name, direction, width, text in ports],
        "",
        f"Inside the IP the logic drives {', '.join(driven)} into the analog part, which returns "
        f"{', '.join(returned)} to it.",
        "",
        "## Registers",
        "",
        "The register port is sampled on the rising edge of clk_logic, and every register resets to 0. The map is "
        "read from rtl/laoclockgen_registers.sv.",
        "",
        *register_lines(registers),
        "",
        "To start the IP, set enable and write start in CTRL. The logic then brings up the bias and the VCO, "
        "searches the band, trims the pump code and closes the loop, and lock rises in STATUS. A write to RATE "
        "while enabled relocks at the other N with the band and code stored for that rate, and a rate never "
        "calibrated is calibrated first.",
        "",
        "## Results",
        "",
        f"Every figure in this section is from {main['label']}, and the rows of the drawn prescaler on its own "
        f"are from {prescaler['label']}. Each row gives its worst point at each corner, and the worst corner is "
        "in bold where the corners differ. The margin is the distance to the nearer limit and is negative where the limit is missed. The "
        "source follows from the row's bench:",
        "",
        *[f"- {name}: {text}." for name, text in SOURCE_MEANINGS.items()],
        "",
    ]

    sections = (
        ("Rows of the specification", main, lambda row: row.get("file", "").endswith(".limits.toml")),
        ("Project rows", main, lambda row: not row.get("file", "").endswith(".limits.toml")),
        ("Drawn prescaler on its own", prescaler, lambda row: True),
    )
    for title, run, keep in sections:
        rows = [row for row in run["record"]["rows"] if keep(row)]
        if not rows:
            continue
        lines += [f"### {title}", "",
                  f"{status_counts(rows)} The figures are from {run['label']}.", "",
                  *results_table(rows, [corner["name"] for corner in run["record"].get("corners", [])]), ""]

    flagged = [row for run in runs.values() for row in run["record"]["rows"] if row_status(row) != "met"]
    if flagged:
        lines += ["### Rows that are not met", "",
                  "A row on signoff/pending is open. It is still run and printed, and no release is made while it "
                  "stands.", ""]
        for row in flagged:
            if row.get("pending"):
                lines.append(f"- `{row['name']}`, open: {row['pending']}")
            elif row.get("stretch"):
                detail = row.get("text", "").partition(": ")[2] or row.get("text", "")
                lines.append(f"- `{row['name']}`, stretch row, {row_status(row)}: {detail}")
            else:
                lines.append(f"- `{row['name']}`, unmet and not on signoff/pending: {row.get('text', '')}")
        lines.append("")

    own = own_pending(root)
    if own:
        lines += ["### Limitations and parts not built yet", "",
                  "Each item stands in signoff/pending under a key of the project's own: a limit found inside the "
                  "operating range or beside a row, a budget of the plan that the design misses, or a part that is "
                  "not built yet.", ""]
        lines += [f"- `{key}`: {reason}" for key, reason in own]
        lines.append("")

    layout = prescaler["record"].get("checks", {})
    layout_items = [(group, item) for group in ("drc", "lvs", "pex")
                    for item in (layout.get(group) or {}).get("items") or []]
    if layout_items:
        lines += ["### Prescaler layout checks", "", f"From {prescaler['label']}.", "",
                  "| Check | Item | Status | Result |", "|---|---|---|---|"]
        lines += [f"| {group} | {item.get('name')} | {item.get('status')} | {item.get('text')} |"
                  for group, item in layout_items]
        figures = prescaler["record"].get("figures", {})
        area, wiring = figures.get("prescaler.area_um2"), figures.get("prescaler.wiring_fF")
        notes = [note for group in ("drc", "lvs", "pex") for note in (layout.get(group) or {}).get("notes") or []]
        lines.append("")
        if area is not None and wiring is not None:
            lines += [f"The drawn prescaler covers {number(area)} um2 and carries {number(wiring)} fF of extracted "
                      "wiring capacitance.", ""]
        if notes:
            lines += ["What these checks leave out, as `signoff` notes it: " + "; ".join(notes) + ".", ""]

    lines += ["## Power", "",
              f"Each figure is the supply power that a bench prints, from {main['label']}. The prescaler and its "
              f"drivers are given over {number(PRESCALER_RANGE_GHZ[0])} to {number(PRESCALER_RANGE_GHZ[1])} GHz, "
              "the range of its division row. Where a run prints a figure more than once, the last is kept, so the "
              "output buffer's figure is that of the bench's second rate (4.84375 GHz). The last line is the whole "
              "analog part on transistors in lock (cycles run), which holds the blocks above but not the logic.", "",
              *power_lines(record.get("printed_by_run", {}), corner_names), "",
              "## Plots", "", *plots]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from the last signoff run or the newest records")
    parser.add_argument("--root", default=str(ROOT), help="the project tree (default: this one)")
    parser.add_argument("--output", default=OUTPUT, help=f"path under the root (default: {OUTPUT})")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root).resolve()
    try:
        text = render(root, load_runs(root))
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    target = root / arguments.output
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"datasheet: wrote {target.relative_to(root)}")


if __name__ == "__main__":
    main()
