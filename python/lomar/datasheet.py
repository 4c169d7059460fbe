# ------------------------------------------------------------------------------
# datasheet.py -- characteristics table and plots from sign-off runs
# ------------------------------------------------------------------------------

"""Writes doc/characteristics.rst, the README's copy of its table, and the
gain, noise, linearity and frame plots from the last sign-off runs.

    python3 -m lomar.datasheet --runs build/signoff --doc doc --readme README.md"""

import argparse
import csv
import fnmatch
import io
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib import pyplot, ticker  # noqa: E402
from PIL import Image  # noqa: E402

from lomar import frame, model, plot_frame  # noqa: E402

ROOT          = Path(__file__).resolve().parents[2]
CORNERS       = ("typical", "slow_cold", "fast_hot")
MODEL_CONFIG  = "lomar_vga"
HEADER        = ["row", "where", "value", "unit", "netlist"]
BEGIN         = "<!-- characteristics begin: written by python/lomar/datasheet.py -->"
END           = "<!-- characteristics end -->"
NOT_RUN       = "not run"
INCLUDE_DEPTH = 8
BENCH_LOGS    = ("run.log", "post.log", "command.log")
FRAME_TABLE   = Path("spec", "frame", "typical", "frame.txt")
GAIN_MATCH    = 1e-3    # dB, frame plot against values.csv

# signoff writes "layout" for an analog configuration and "configured" for a
# models one whose cells all come from their extracted layouts.
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted", "extracted": "extracted"}

# Benches whose figure does not come from a simulated netlist of the amplifier
BENCH_SOURCES = {"model": "model against {netlist}", "logic": "RTL", "flow": "routed layout"}

DPI     = 100
SIZE    = (10, 7)    # in
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MARKERS = {"typical": "o", "slow_cold": "s", "fast_hot": "^"}

NOISE_RANGE  = (1e3, 10e6)    # Hz
NOISE_TICKS  = (10, 20, 30, 40, 60, 100, 200, 300)    # nV/rtHz
SWEEP_REACH  = 2.5            # times the linearity staircase's end
SWEEP_POINTS = 201
OUTPUT_REACH = 650.0          # mV, plot limit

# A line 'name = number' as signoff reads it from a bench's logs, with the
# prefix that ngspice gives a vector of another plot
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
COMPLEX_ZERO = re.compile(r",-?0\.0*e\+00$")

WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?P<changes>(?: [\w.]+=\S+)*)(?: sample \d+)?"
                   r"(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples)?$")


class DatasheetError(Exception):
    """A run, configuration or record cannot be tabulated."""


# ------------------------------------------------------------------------------
# Configurations and their rows
# ------------------------------------------------------------------------------

@dataclass
class Row:
    config: str
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = CORNERS
    statistic: str = "worst"
    conditions: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def within(self, value):
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)


@dataclass
class Configuration:
    name: str
    path: Path
    rows: list


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from error


def gather(root, path, depth=0):
    """The tables of a configuration, its included files first."""
    if depth > INCLUDE_DEPTH:
        raise DatasheetError(f"{path}: includes nest deeper than {INCLUDE_DEPTH} files")
    table = read_toml(path)
    included = table.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += gather(root, root / name, depth + 1)
    return tables + [(path, table)]


def configuration(root, path):
    tables = gather(root, path)
    name = tables[-1][1].get("name", path.stem)
    corners = [corner.get("name") for _, table in tables for corner in table.get("corner", [])]
    if sorted(corners) != sorted(CORNERS):
        raise DatasheetError(f"{path}: the corners are {', '.join(map(str, corners))}, not {', '.join(CORNERS)}")

    rows = []
    for source, table in tables:
        for entry in table.get("spec", []):
            if not entry.get("name") or not entry.get("figure"):
                raise DatasheetError(f"{source}: a [[spec]] row has no name or no figure")
            named = tuple(entry.get("corners", CORNERS))
            if unknown := [corner for corner in named if corner not in CORNERS]:
                raise DatasheetError(f"{source}: row {entry['name']} names the corner {unknown[0]}, "
                                     f"which is not {', '.join(CORNERS)}")
            rows.append(Row(name, entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("about", ""), bool(entry.get("stretch", False)),
                            named, entry.get("statistic", "worst"), entry.get("at", {})))
    return Configuration(name, path, rows)


def configurations(root):
    """Every sign-off configuration of the project, in name order."""
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{root / 'signoff'}: no sign-off configuration")
    return [configuration(root, path) for path in paths]


def read_pending(path):
    """Keys of the open items, NAME:CHECK or NAME:CHECK:ITEM."""
    if not path.is_file():
        raise DatasheetError(f"{path}: the list of open items is missing")
    keys = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def is_pending(keys, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(row.config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2]):
            return True
    return False


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Value:
    corner: str
    value: float
    netlist: str
    where: str


def read_version(runs):
    path = runs / "version.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the runs cannot be named (make signoff writes it)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise DatasheetError(f"{path}: needs one line naming the commit and date of the runs, has {len(lines)}")
    return lines[0]


def read_values(path, config):
    """Values of each row of one configuration, keyed by row name."""
    rows = {row.name: row for row in config.rows}
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so configuration {config.name} has no run")
    values = {name: [] for name in rows}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path}:1: the header is {header}, not {','.join(HEADER)}")
        for record in reader:
            place = f"{path}:{reader.line_num}"
            if len(record) != len(HEADER):
                raise DatasheetError(f"{place}: {len(record)} fields, not {len(HEADER)}")
            name, where, text, unit, netlist = record
            row = rows.get(name)
            if row is None:
                raise DatasheetError(f"{place}: row {name!r} is in no limits file of {config.name}")
            try:
                number = float(text)
            except ValueError:
                raise DatasheetError(f"{place}: value {text!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{place}: value {text!r} is not finite")
            match = WHERE.match(where)
            if not match:
                raise DatasheetError(f"{place}: cannot read where {where!r}")
            if match["corner"] not in CORNERS:
                raise DatasheetError(f"{place}: corner {match['corner']!r} is not {', '.join(CORNERS)}")
            if (match["statistic"] or "worst") != row.statistic:
                raise DatasheetError(f"{place}: where {where!r} does not give the row's statistic {row.statistic}")
            if unit != row.unit:
                raise DatasheetError(f"{place}: unit {unit!r}, the limits file says {row.unit!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{place}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
            values[name].append(Value(match["corner"], number, netlist, where))

    # A 3-sigma row gives its lower and upper bound at each point
    for name, found in values.items():
        if rows[name].statistic != "3sigma":
            continue
        for where in {value.where for value in found}:
            count = sum(value.where == where for value in found)
            if count != 2:
                raise DatasheetError(f"{path}: row {name} has {count} values at {where!r}, not a lower and an upper bound")
    return values


# ------------------------------------------------------------------------------
# Figures at the corners a row is not judged at
# ------------------------------------------------------------------------------

def judged_points(config, values):
    """{bench: {point: netlist}} of the nominal runs that gave a judged row a
    value. signoff voids a failed run without marking its folder, so only
    these runs are read for other figures."""
    rows = {row.name: row for row in config.rows}
    points = {}
    for name, found in values.items():
        if rows[name].statistic != "worst":
            continue
        for value in found:
            if " sample " not in f"{value.where} ":
                points.setdefault(rows[name].bench, {})[value.where] = value.netlist
    return points


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def logged_figures(folder):
    """Figures printed in the logs of one bench run, {lower-case name: [(text,
    place)]}. A name in a later log replaces the same name in an earlier one,
    as a post script's figures do."""
    found = {}
    for log in BENCH_LOGS:
        path = folder / log
        if not path.is_file():
            continue
        figures = {}
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if match := FIGURE.match(line):
                figures.setdefault(match[1].lower(), []).append((match[2], f"{path}:{number}"))
        found |= figures
    return found


def logged_value(text, place, quantity):
    try:
        number = float(COMPLEX_ZERO.sub("", text))
    except ValueError:
        raise DatasheetError(f"{place}: {quantity} reads {text!r}, not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{place}: {quantity} reads {text!r}, not a finite number")
    return number


def other_corners(folder, row, values, points):
    """Values of the row's figure at the corners it is not judged at, from
    the logs of the bench's runs under folder (one configuration's runs)."""
    if row.statistic != "worst" or set(row.corners) == set(CORNERS):
        return []
    if row.conditions:
        changes = sorted({WHERE.match(value.where)["changes"] for value in values})
    else:
        changes = [""]
    quantity = row.figure.rpartition(".")[2].lower()
    ran = points.get(row.bench, {})
    found = []
    for corner in CORNERS:
        if corner in row.corners:
            continue
        for change in changes:
            point = corner + change
            if point not in ran:
                continue
            run = folder / "spec" / row.bench / folder_name(point)
            lines = logged_figures(run).get(quantity)
            if not lines:
                raise DatasheetError(f"{run}: no line '{quantity} = number' in {', '.join(BENCH_LOGS)}, "
                                     f"though the run gave other rows their values")
            numbers = [logged_value(text, place, quantity) for text, place in lines]
            found += [Value(corner, number, ran[point], point) for number in dict.fromkeys(numbers)]
    return found


# ------------------------------------------------------------------------------
# Characteristics
# ------------------------------------------------------------------------------

@dataclass
class Characteristic:
    row: Row
    low: float = None
    high: float = None
    typical: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    source: str = ""
    status: str = ""

    @property
    def run(self):
        return self.low is not None


def number_text(value):
    """Three significant digits, never an exponent."""
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def gain_text(value):
    """Gains and steps to 0.01 dB, the resolution their rows need. Small
    figures in dB (errors against a nominal) keep three digits."""
    return f"{value:.2f}" if abs(value) >= 1 else number_text(value)


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    else:
        return "none"
    if set(row.corners) != set(CORNERS):
        text += f" at {', '.join(row.corners)}"
    return text


def source_text(row, values):
    if not values:
        return "-"
    netlists = " and ".join(dict.fromkeys(NETLISTS[value.netlist] for value in values))
    return BENCH_SOURCES.get(row.bench, "{netlist}").format(netlist=netlists)


def status_text(row, values, absent, pending):
    """The verdict over the corners the row is judged at, and every corner of
    the three at which its figure was not run."""
    missing = [corner for corner in row.corners if corner in absent]
    if not values:
        if pending:
            return "pending"
        return NOT_RUN if len(absent) == len(CORNERS) else f"{NOT_RUN} at {', '.join(absent)}"
    if not all(row.within(value.value) for value in values):
        word = "stretch missed" if row.stretch else "missed"
    elif row.minimum is None and row.maximum is None:
        word = "measured"
    else:
        word = "met"
    verdict = word
    if absent:
        gap = f"{NOT_RUN} at {', '.join(absent)}"
        word = gap if missing and word in ("met", "measured") else f"{word}, {gap}"
    if pending and verdict != "met":
        word += ", pending"
    return word


def characterise(row, values, pending_keys, other=()):
    """values are those of the corners the row is judged at, other those of
    the remaining corners."""
    found = Characteristic(row)
    every = [*values, *other]
    found.missing = [corner for corner in row.corners if not any(value.corner == corner for value in values)]
    absent = [corner for corner in CORNERS if not any(value.corner == corner for value in every)]
    found.source = source_text(row, every)
    found.status = status_text(row, values, absent, is_pending(pending_keys, row))
    if every:
        numbers = [value.value for value in every]
        found.low, found.high = min(numbers), max(numbers)
        found.typical = sorted(value.value for value in every if value.corner == "typical")
    return found


def parameter_text(row):
    text = (row.about or row.name).strip()
    return text[0].upper() + text[1:]


def cells(item):
    """Parameter, min, typical, max, limit, unit, source and status, as text."""
    text = gain_text if item.row.unit == "dB" else number_text
    if not item.run:
        low = typical = high = NOT_RUN
    else:
        low, high = text(item.low), text(item.high)
        if not item.typical:
            typical = NOT_RUN
        elif len(item.typical) == 1:
            typical = text(item.typical[0])
        else:
            typical = f"{text(item.typical[0])} to {text(item.typical[-1])}"
    return [parameter_text(item.row), low, typical, high, limit_text(item.row), item.row.unit or "-",
            item.source, item.status]


COLUMNS = ["Parameter", "Min", "Typical", "Max", "Limit", "Unit", "Source", "Status"]


@dataclass
class Sheet:
    version: str
    configs: list
    values: dict
    items: list

    @property
    def names(self):
        return [config.name for config in self.configs]


def characteristics(root, runs):
    """Every row of every configuration, with the version of the runs."""
    version = read_version(runs)
    pending_keys = read_pending(root / "signoff" / "pending")
    configs = configurations(root)
    values, items = {}, []
    for config in configs:
        found = read_values(runs / config.name / "spec" / "values.csv", config)
        points = judged_points(config, found)
        for row in config.rows:
            other = other_corners(runs / config.name, row, found[row.name], points)
            items.append(characterise(row, found[row.name], pending_keys, other))
        values[config.name] = found
    return Sheet(version, configs, values, items)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def runs_sentence(version, names):
    listed = " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]
    return (f"The figures come from the sign-off runs of the configurations {listed}, "
            f"made on {version}.")


INTRO = ("Every row of the specification is listed below, the project's own rows after "
         "those of the limits files. Min, typical and max are taken over the three corners "
         "(typical, slow_cold and fast_hot), whether or not the row's limit applies at all "
         "of them, and for a 3-sigma row over the lower and upper bounds of its samples at "
         "each corner. A limit that applies at fewer corners names them, and the status "
         "judges those corners alone. A figure at a corner where its row is not judged is "
         "read from the log of the bench's run there, and a corner at which the bench did "
         "not run is named in the status.")


def wrap(text):
    return textwrap.fill(text, width=79, break_long_words=False, break_on_hyphens=False)


def rst_escape(text):
    """Markup characters escaped. A cell of punctuation alone (a dash, a %)
    would read as a bullet or a title rule, so it starts with a backslash."""
    text = re.sub(r"([\\*`|_])", r"\\\1", text)
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def render_rst(sheet):
    lines = [".. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.",
             "", wrap(runs_sentence(sheet.version, sheet.names)), "", wrap(INTRO), "",
             ".. list-table::", "   :header-rows: 1", ""]
    for index, column in enumerate(COLUMNS):
        lines.append(f"   {'*' if index == 0 else ' '} - {column}")
    for item in sheet.items:
        for index, cell in enumerate(cells(item)):
            lines.append(f"   {'*' if index == 0 else ' '} - {rst_escape(cell)}")
    return "\n".join(lines) + "\n"


def render_markdown(sheet):
    lines = [wrap(runs_sentence(sheet.version, sheet.names)), "", wrap(INTRO), "",
             "| " + " | ".join(column.lower() for column in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for item in sheet.items:
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells(item)) + " |")
    return "\n".join(lines) + "\n"


def replace_block(text, block, name="README.md"):
    """text with everything between the two marker lines replaced by block."""
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1:
        raise DatasheetError(f"{name}: needs exactly one line {BEGIN} and one line {END}, "
                             f"has {len(begins)} and {len(ends)}")
    if ends[0] < begins[0]:
        raise DatasheetError(f"{name}: the end marker comes before the begin marker")
    return "".join(lines[:begins[0] + 1]) + "\n" + block + "\n" + "".join(lines[ends[0]:])


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def model_records(runs):
    records = {}
    for corner in CORNERS:
        path = runs / MODEL_CONFIG / "spec" / "model" / corner / "parameters.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing, so the model has no parameters at {corner}")
        try:
            record = model.load(path)
        except model.ParameterError as error:
            raise DatasheetError(f"{path}: {error}") from error
        named = record["corner"].get("name")
        if named and named != corner:
            raise DatasheetError(f"{path}: the record is of corner {named!r}, not {corner}")
        records[corner] = (path, record)
    return records


def corner_values(values, corner):
    return [value.value for value in values if value.corner == corner]


def linearity_spans(row, values):
    """Output span (V) of the linearity bench at each corner, from its row."""
    spans = {}
    for corner in CORNERS:
        found = corner_values(values, corner)
        if len(found) != 1:
            raise DatasheetError(f"row {row.name} has {len(found)} values at {corner}, not one, "
                                 "so the model has no span of the linearity bench there")
        if not found[0] > 0:
            raise DatasheetError(f"row {row.name} gives no positive span at {corner}: {found[0]}")
        spans[corner] = found[0] * 1e-3
    return spans


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_gain(records, gains, out):
    settings = [model.NOMINAL_DB[code] for code in model.CODES]
    positions = np.arange(len(model.CODES))
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)

    # limits and nominal
    for position, setting in zip(positions, settings):
        row, _ = gains[setting]
        for axis, offset in ((top, 0.0), (bottom, setting)):
            axis.fill_between([position - 0.3, position + 0.3], row.minimum - offset, row.maximum - offset,
                              color="0.85", linewidth=0)
            axis.plot([position - 0.3, position + 0.3], [setting - offset] * 2, color="black", linewidth=1)

    # model lines, frame bench markers
    for corner, (path, record) in records.items():
        try:
            modelled = np.array([model.decibels(model.gain(record, code)) for code in model.CODES])
        except (model.ParameterError, ValueError, ZeroDivisionError) as error:
            raise DatasheetError(f"{path}: no model gain ({error})") from error
        for axis, offset in ((top, 0.0), (bottom, np.array(settings))):
            axis.plot(positions, modelled - offset, color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        points = [(position, value, setting) for position, setting in zip(positions, settings)
                  for value in corner_values(gains[setting][1], corner)]
        if not points:
            top.plot([], [], linestyle="none", label=f"{corner}, transistors not run")
            continue
        x, y, nominal = map(np.array, zip(*points))
        for axis, offset in ((top, 0.0), (bottom, nominal)):
            axis.plot(x, y - offset, linestyle="none", marker=MARKERS[corner], markersize=6,
                      markerfacecolor="none", color=COLOURS[corner], label=f"{corner}, transistors")

    top.set_title("Gain against gain code: model (lines), transistors' frame bench (markers), "
                  "nominal (black) and row limits (grey)", fontsize=10)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("gain - nominal (dB)")
    bottom.set_xticks(positions, [f"{code} ({setting} dB)" for code, setting in zip(model.CODES, settings)])
    bottom.set_xlabel("gain code g1 g0")
    bottom.set_ylim(-1.8, 1.8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=8, loc="upper left", ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, format="png")
    pyplot.close(figure)


def plot_noise(records, limit, out):
    frequencies = np.logspace(math.log10(NOISE_RANGE[0]), math.log10(NOISE_RANGE[1]), 161)
    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner, (path, record) in records.items():
        try:
            density = np.array([model.noise_density(record, frequency) for frequency in frequencies])
            sampled = model.sampled_noise(record)
        except model.ParameterError as error:
            raise DatasheetError(f"{path}: {error}") from error
        points = sorted((float(frequency), value) for frequency, value in record["noise"].items())
        axis.loglog(frequencies, density * 1e9, color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, model (sampled noise {sampled * 1e6:.1f} uV rms, not included)")
        axis.loglog([point[0] for point in points], [point[1] * 1e9 for point in points], linestyle="none",
                    marker=MARKERS[corner], markerfacecolor="none", color=COLOURS[corner],
                    label=f"{corner}, .noise points")
    if limit is not None:
        axis.plot([70e3, 140e3], [limit, limit], color="black", linewidth=2,
                  label=f"noise row limit, {number_text(limit)} nV/rtHz at 100 kHz")
    axis.set_xlim(*NOISE_RANGE)
    axis.set_yticks(NOISE_TICKS)
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_title("Model input noise density at 24 dB, from .noise of the amplifying phase, "
                   "without the sampled noise", fontsize=10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise density (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, format="png")
    pyplot.close(figure)


def departure(record, span):
    """Output (mV) and departure from the end-point line of the staircase
    whose ends lie span (V) apart (% of the span), over the sweep."""
    step = model.input_full_scale(record, span)
    inputs = np.linspace(-SWEEP_REACH, SWEEP_REACH, SWEEP_POINTS) * step
    outputs = model.transfer(record, inputs)
    ends = model.transfer(record, [-step, step])
    span = ends[1] - ends[0]
    line = ends[0] + (inputs + step) / (2 * step) * span
    return outputs * 1e3, 100 * (outputs - line) / abs(span)


def plot_linearity(records, nonlinearity, spans, limit, out):
    figure, (whole, inner) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI)
    for corner, (path, record) in records.items():
        half = spans[corner] * 1e3 / 2
        try:
            output, departures = departure(record, spans[corner])
            figure_pct = 100 * model.nonlinearity(record, spans[corner])
        except model.ParameterError as error:
            raise DatasheetError(f"{path}: {error}") from error
        for axis in (whole, inner):
            axis.plot(output, departures, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, model ({figure_pct:.3f}% over {2 * half:.1f} mV)")
            for edge in (-half, half):
                axis.axvline(edge, color=COLOURS[corner], linestyle=":", linewidth=0.8)
        measured = corner_values(nonlinearity, corner)
        if not measured:
            inner.plot([], [], linestyle="none", label=f"{corner}, transistors not run")
        for value in measured:
            inner.plot([-half, half], [value, value], color=COLOURS[corner], linestyle="--", linewidth=0.8,
                       marker=MARKERS[corner], markevery=[0, 1], markerfacecolor="none",
                       label=f"{corner}, transistors ({value:.3f}%)")
            inner.plot([-half, half], [-value, -value], color=COLOURS[corner], linestyle="--", linewidth=0.8,
                       marker=MARKERS[corner], markevery=[0, 1], markerfacecolor="none")

    for axis in (whole, inner):
        axis.set_ylabel("departure (% of span)")
        axis.grid(True, linewidth=0.3)
    if limit is not None:
        for level in (-limit, limit):
            inner.axhline(level, color="black", linewidth=0.8)
    whole.set_xlim(-OUTPUT_REACH, OUTPUT_REACH)
    reach = 1.1e3 * max(spans.values()) / 2
    inner.set_xlim(-reach, reach)
    bound = 1.3 * max([limit or 0.0] + [value.value for value in nonlinearity])
    inner.set_ylim(-bound, bound)
    whole.set_title("Model transfer at 24 dB: departure from the end-point line over the linearity "
                    "bench's span at each corner (dotted), in % of the span", fontsize=10)
    inner.set_title("Within the span: transistors' largest departure (linearity bench) dashed, "
                    "row limit in black", fontsize=10)
    inner.set_xlabel("differential output (mV)")
    whole.legend(fontsize=8, loc="upper right")
    inner.legend(fontsize=8, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, format="png")
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------------------

AGREEMENT_INTRO = ("The model's figures at each corner come from the parameter records of the "
                   "model bench in the same sign-off runs. The transistors' gains are those of "
                   "the frame bench, a step through the whole frame, and the row model_gain "
                   "compares the model with the model bench's own AC run of the transistors at "
                   "24 dB. The transistors' offset is the larger bound of mean and three sigma of "
                   "30 seeds, the model's is mean plus three sigma of its 10 seeds. The model's "
                   "nonlinearity is taken over the span that the linearity bench reached at the "
                   "same corner. The sampled noise is what is frozen when az2 falls, stage two's "
                   "kT/C and stage one's output noise held on C2, both referred to the input. A "
                   "dash marks a figure that only the model gives.")

# figure, unit, the model's figure, the transistors' row or record figure
AGREEMENT = [(f"gain at {setting} dB", "dB", f"gain_db_{setting}", f"row:gain_{setting}db")
             for setting in model.NOMINAL_DB.values()] + [
    ("gain at 24 dB, AC", "dB", "gain_db_24", "record:transistor_gain_db_24"),
    ("residual offset", "mV", "offset_mv", "row:offset"),
    ("input noise at 100 kHz", "nV/rtHz", "vn_nv", "row:noise"),
    ("nonlinearity at 24 dB", "%", "nonlin_pct", "row:linearity"),
    ("sampled noise, input-referred", "uV", "sampled_uv", None),
    ("stage two's kT/C in it", "uV", "sampled_ktc_uv", None),
    ("stage one's noise on C2 in it", "uV", "sampled_stage_one_uv", None),
    ("noise with the sampled part, rms", "uV", "noise_uv", None),
    ("gate droop in 1 ms", "mV", "droop_mv_1ms", None),
]


def transistor_figure(source, values, figures, corner):
    if source is None:
        return None
    kind, name = source.split(":")
    if kind == "record":
        return figures[name]
    found = [value.value for value in values.get(name, []) if value.corner == corner]
    if not found:
        return None
    return max(abs(value) for value in found) if len(found) > 1 else found[0]


def agreement_text(value, unit):
    """Gains to 1 mdB, so that the model's distance from the frames shows."""
    return f"{value:.3f}" if unit == "dB" else number_text(value)


def render_agreement(sheet, records):
    values = sheet.values[MODEL_CONFIG]
    spans = figure_rows(sheet)[3]
    lines = [".. Written by python/lomar/datasheet.py from the sign-off runs; do not edit.",
             "", wrap(runs_sentence(sheet.version, [MODEL_CONFIG])), "", wrap(AGREEMENT_INTRO), "",
             ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - unit"]
    for corner in CORNERS:
        lines += [f"     - {corner}, model", f"     - {corner}, transistors"]
    try:
        figures = {corner: model.figures(records[corner][1], spans[corner]) for corner in CORNERS}
    except model.ParameterError as error:
        raise DatasheetError(f"model figures: {error}") from error
    for title, unit, name, source in AGREEMENT:
        lines += [f"   * - {title}", f"     - {rst_escape(unit)}"]
        for corner in CORNERS:
            measured = transistor_figure(source, values, figures[corner], corner)
            lines += [f"     - {agreement_text(figures[corner][name], unit)}",
                      f"     - {agreement_text(measured, unit) if measured is not None else rst_escape('-')}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def model_row(sheet, figure):
    """The first row of the model's configuration on figure, and its values."""
    config = next((config for config in sheet.configs if config.name == MODEL_CONFIG), None)
    if config is None:
        raise DatasheetError(f"there is no configuration {MODEL_CONFIG}")
    for row in config.rows:
        if row.figure == figure:
            return row, sheet.values[MODEL_CONFIG][row.name]
    raise DatasheetError(f"{config.path}: no row has the figure {figure}")


def gain_rows(sheet):
    gains = {}
    for setting in model.NOMINAL_DB.values():
        row, found = model_row(sheet, f"frame.gain_db_{setting}")
        if row.minimum is None or row.maximum is None:
            raise DatasheetError(f"row {row.name} needs both limits for the gain plots")
        gains[setting] = (row, found)
    return gains


def figure_rows(sheet):
    """Rows and values of the model's configuration that the plots mark."""
    return (gain_rows(sheet), model_row(sheet, "noise.vn_nv")[0], model_row(sheet, "linearity.nonlin_pct"),
            linearity_spans(*model_row(sheet, "linearity.span_mv")))


def pack(drawn):
    """PNG bytes of a drawn plot. Lines and text need no more than a 256-colour
    palette, which keeps each file near a third of its RGBA size."""
    packed = io.BytesIO()
    drawn.seek(0)
    Image.open(drawn).convert("RGB").quantize(colors=256).save(packed, format="PNG", optimize=True)
    return packed.getvalue()


def picture(draw, *args):
    drawn = io.BytesIO()
    draw(*args, drawn)
    return pack(drawn)


def frame_picture(runs, sheet):
    """PNG bytes of the frame plot of the sign-off run at typical, and the
    gains that it labels. Each gain must be the one that values.csv gives at
    typical, so that the plot and the table are of the same run."""
    path = runs / MODEL_CONFIG / FRAME_TABLE
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the frame plot has no run")
    gains = gain_rows(sheet)
    wake, _ = model_row(sheet, plot_frame.WAKE)
    if wake.maximum is None:
        raise DatasheetError(f"row {wake.name} has no max, so the frame plot has no wake-up mark")

    expected = {}
    for setting, (row, found) in gains.items():
        typical = [value for value in found if value.corner == "typical"]
        if len(typical) != 1:
            raise DatasheetError(f"row {row.name} has {len(typical)} values at typical, not one, "
                                 "so the frame plot cannot be checked against it")
        expected[setting] = (row, typical[0])
    netlists = " and ".join(dict.fromkeys(NETLISTS[value.netlist] for _, value in expected.values()))
    caption = f"Frame bench at typical ({netlists}), sign-off run of {MODEL_CONFIG} made on {sheet.version}"

    limits = {setting: (row.minimum, row.maximum) for setting, (row, _) in gains.items()}
    drawn = io.BytesIO()
    try:
        table = frame.read_table(path)
        labelled = plot_frame.plot(table, frame.measure(table, limits), wake.maximum, caption, drawn)
    except frame.BenchError as error:
        raise DatasheetError(f"{path}: {error}") from error

    for setting, (row, value) in expected.items():
        if setting not in labelled:
            raise DatasheetError(f"{path}: the {setting} dB frame has no gain, while row {row.name} "
                                 f"gives {value.value:.4f} dB at typical")
        if abs(labelled[setting] - value.value) > GAIN_MATCH:
            raise DatasheetError(f"{path}: the {setting} dB frame gives {labelled[setting]:.4f} dB and row "
                                 f"{row.name} {value.value:.4f} dB at typical, so they are not of the same run")
    return pack(drawn), labelled


def plots(runs, sheet):
    """PNG bytes of the four plots, by file name."""
    records = model_records(runs)
    gains, noise_row, (linearity_row, nonlinearity), spans = figure_rows(sheet)
    return {"gain_code.png": picture(plot_gain, records, gains),
            "noise.png": picture(plot_noise, records, noise_row.maximum),
            "linearity.png": picture(plot_linearity, records, nonlinearity, spans, linearity_row.maximum),
            "frame.png": frame_picture(runs, sheet)[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lomar.datasheet", description="Characteristics table and plots "
                                     "of lomar-vga from the sign-off runs.")
    parser.add_argument("--runs", type=Path, required=True, help="folder of the sign-off runs and version.txt")
    parser.add_argument("--doc", type=Path, required=True, help="folder for characteristics.rst and the plots")
    parser.add_argument("--readme", type=Path, required=True, help="README.md with the two marker lines")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with signoff/")
    args = parser.parse_args(argv)

    # Everything is read and drawn before the first file is written
    try:
        sheet = characteristics(args.root, args.runs)
        if not args.readme.is_file():
            raise DatasheetError(f"{args.readme}: missing")
        readme = replace_block(args.readme.read_text(), render_markdown(sheet), str(args.readme))
        files = {"characteristics.rst": render_rst(sheet).encode(),
                 "model_agreement.rst": render_agreement(sheet, model_records(args.runs)).encode()}
        files |= plots(args.runs, sheet)
    except DatasheetError as error:
        print(f"lomar.datasheet: {error}", file=sys.stderr)
        return 1

    args.doc.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (args.doc / name).write_bytes(content)
    args.readme.write_text(readme)
    for path in [*(args.doc / name for name in files), args.readme]:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
