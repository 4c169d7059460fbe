# ------------------------------------------------------------------------------
# tester.py -- gain, gain step and offset from tester step records
# ------------------------------------------------------------------------------

"""Gain, gain step and residual offset of lomar-vga devices from tester records.

At the start of each frame the tester auto-zeroes the amplifier with its inputs
at rest. It then applies a known differential step at the input, or injects one
through tm_step, and samples the differential output before and after the step.
Every such frame is one record.

The tm_step step is charge through C_T onto stage one's gates, which C_az
couples to the input. Its input-referred size is the step of the test taps
times the capacitor ratio,

    step = 2 vdda/15 x k_div x C_T/(C_az + C_gi)

where k_div is the loss of the divider's switch and C_gi the extracted wiring
between each gate and its own input, less that to the other input. The input
pair's gate capacitance loads the injected step and an input step alike, so it
drops out. C_T and C_az are built of one MIM unit, so their ratio holds at
every capacitor corner, and the constants below (Injected step) give 5.26 mV
per volt of vdda. Only C_gi, about 5% of C_az, does not follow the corner.

Record file
-----------
One CSV file holds the records of one device. Fields are separated by commas
and are never quoted. Every line ends with a newline, and no line is empty.
Comment lines (starting with #) may only stand above the device line, which
comes first and names the device. The column header line follows, and then one
line per record:

    device,LV0101
    record,code,step_mV,before_mV,after_mV
    1,10,10.0000,1.2939,83.7077
    2,00,10.0000,0.8422,21.2831

A tm_step record has tm_step in place of its step. Its step is taken from the
supply at which the device was tested, given on a supply line above it:

    device,LV0102
    vdda_V,1.800
    record,code,step_mV,before_mV,after_mV
    1,11,tm_step,-0.0050,169.2434

The columns are these, in this order, with the units written in the header:

    column     unit  content
    record     -     record number, a whole number from 1, once in the file
    code       -     gain code g[1:0], one of 00 (6 dB), 01 (12 dB), 10 (18 dB), 11 (24 dB)
    step_mV    mV    differential input step, greater than zero, or tm_step
    before_mV  mV    differential output before the step
    after_mV   mV    differential output after the step

A column header line may appear again further down, for example above records
that a retest appends. It applies to the records below it. So does a supply
line (vdda_V and the supply in volts, within the operating range of 1.62 to
1.98 V), which only tm_step records read.

Figures
-------
Every code needs at least one record. The records of a code are combined as
their mean output step over their mean input step, which weights each record
by its input step, so a small step with its coarser resolution counts for less.
That ratio is the gain, given in dB as 20 log10. The input-referred offset of a
code is the mean of its outputs before the step divided by the same gain, and it
has the sign of the output. A code whose mean output step is zero or negative
has no gain and no offset, and the device fails.

Each gain step is the gain of a code minus that of the code below it. The gain,
step and offset limits come from the specification rows of the limits file. The
offset limit is stated at the 24 dB setting, so the offset verdict uses code 11.
The worst offset of all four settings is shown beside it. Each worst figure is
the one of largest magnitude, the gain and step errors taken from nominal.

Errors
------
A record is rejected when it is truncated (too few fields, or a last line cut
off before its newline), duplicated (its record number appears on more than one
line, and then no copy is used), garbled (a field that is not a decimal number,
a record number that is not a whole number, a code that is not made of bits, or
too many fields), of unknown code (bits, but not one of the four codes), of zero
or negative step, or below a column header with a wrong unit or a wrong column.
A tm_step record is also rejected with no supply line above it, or below a
supply line that is garbled, of a wrong unit or outside the operating range.
A code with no usable record is an error at the end of the file. Every error
names the file and the line, and the record where there is one. The figures of
every good record are still reported.

The command exits with 0 only when every line of every file was read, and with
1 otherwise. Whether a device meets its limits is in its own result line, not
in the exit status.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lomar import limits

# ------------------------------------------------------------------------------
# Record format
# ------------------------------------------------------------------------------

CODES        = {"00": 6, "01": 12, "10": 18, "11": 24}
STEPS        = (("00", "01"), ("01", "10"), ("10", "11"))
OFFSET_CODE  = "11"
COLUMNS      = (("record", None), ("code", None), ("step", "mV"), ("before", "mV"), ("after", "mV"))
HEADER       = ",".join(name if unit is None else f"{name}_{unit}" for name, unit in COLUMNS)
NUMBER       = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WHOLE        = re.compile(r"\d+")
BITS         = re.compile(r"[01]+")
INJECTED     = "tm_step"
SUPPLY       = ("vdda", "V")
SUPPLY_RANGE = (1.62, 1.98)     # V
LIMITS_FILE  = limits.LIMITS_FILE
LimitsError  = limits.LimitsError


# ------------------------------------------------------------------------------
# Injected step
# ------------------------------------------------------------------------------
# C_T is one unit and C_az AZ_CAP_UNITS units of the same MIM square, so the
# ratio of the two holds at every capacitor corner. Re-derive these after a
# change of netlist/step_div.sp, netlist/az_switch.sp or the slice's layout.
# AZ_COUPLING_FF is the mean of the extracted gp-inp and gn-inn wiring of
# az_switch less the mean of gp-inn and gn-inp (signoff extract of az_switch).

MIM_CA_FF_UM2   = 2.0           # sw_cap_mim_ca, typical
MIM_DW_UM       = 0.15          # sw_cap_mim_dw, typical
CAP_UNIT_UM     = 6.9           # square unit of C_T and C_az
TEST_CAP_UNITS  = 1
AZ_CAP_UNITS    = 24
AZ_COUPLING_FF  = 125.50
TAP_STEP        = 2 / 15        # of vdda, differential plate step
DIVIDER_LOSS    = 0.9975        # 240 ohm switch above a 100 kohm string


def mim_ff(side):
    """Capacitance of a square MIM unit, area and edge terms of the kit's model."""
    return MIM_CA_FF_UM2 * (side + MIM_DW_UM) ** 2


def injected_step_mv(vdda):
    """Input-referred differential tm_step step at supply vdda in volts."""
    unit = mim_ff(CAP_UNIT_UM)
    coupling = AZ_CAP_UNITS * unit + AZ_COUPLING_FF
    return 1e3 * TAP_STEP * DIVIDER_LOSS * vdda * TEST_CAP_UNITS * unit / coupling


@dataclass
class Record:
    number: int
    code: str
    step: float
    before: float
    after: float
    line: int
    supply: float | None = None

    @property
    def injected(self):
        return self.supply is not None


@dataclass
class Device:
    name: str
    path: Path
    records: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    rejected: int = 0
    readable: bool = True

    def error(self, line, text, record=None):
        where = f"{self.path}:{line}" if line else f"{self.path}"
        label = f" record {record}:" if record is not None else ""
        self.errors.append((line, f"{where}:{label} {text}"))


@dataclass
class Limits:
    gain: dict
    step: dict
    offset: tuple
    stretch: tuple


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def header_problem(fields):
    """Why a column header line cannot be used, or None."""
    if len(fields) != len(COLUMNS):
        return f"column header has {len(fields)} columns, {HEADER} expected"
    for text, (name, unit) in zip(fields, COLUMNS):
        if unit is None:
            if text != name:
                return f"column {text or '(empty)'} where {name} is expected"
            continue
        given_name, _, given_unit = text.partition("_")
        if given_name != name:
            return f"column {text or '(empty)'} where {name}_{unit} is expected"
        if given_unit != unit:
            return f"column {text} has unit {given_unit or '(none)'}, {unit} expected"
    return None


def number_field(text, column):
    if not NUMBER.fullmatch(text):
        return None, f"garbled, {column} {text or '(empty)'} is not a number"
    return float(text), None


def parse_supply(fields):
    """Supply in volts from a supply line, or the reason it cannot be used."""
    name, unit = SUPPLY
    label = f"{name}_{unit}"
    if len(fields) != 2:
        return None, f"supply line has {len(fields)} fields, {label},VOLTS expected"
    given_name, _, given_unit = fields[0].partition("_")
    if given_name != name:
        return None, f"supply {fields[0]} where {label} is expected"
    if given_unit != unit:
        return None, f"supply {fields[0]} has unit {given_unit or '(none)'}, {unit} expected"
    value, problem = number_field(fields[1], label)
    if problem:
        return None, problem
    low, high = SUPPLY_RANGE
    if not low <= value <= high:
        return None, f"supply {value:g} V outside the operating range {low:g} to {high:g} V"
    return value, None


def parse_record(fields, line, supply=None):
    """A record from the fields of one line, or the reason it is rejected.

    supply is the supply in volts in force for a tm_step record, or None."""
    if len(fields) < len(COLUMNS):
        return None, f"truncated, {len(fields)} fields, {len(COLUMNS)} expected"
    if len(fields) > len(COLUMNS):
        return None, f"garbled, {len(fields)} fields, {len(COLUMNS)} expected"

    label, code, *values = fields
    if not WHOLE.fullmatch(label) or int(label) < 1:
        return None, f"garbled, record number {label or '(empty)'} is not a whole number from 1"
    if not BITS.fullmatch(code):
        return None, f"garbled, code {code or '(empty)'} is not made of bits"
    if code not in CODES:
        return None, f"unknown code {code}, one of {' '.join(CODES)} expected"

    columns = COLUMNS[2:]
    injected = values[0] == INJECTED
    if injected:
        values, columns = values[1:], columns[1:]
    numbers = []
    for text, (name, unit) in zip(values, columns):
        value, problem = number_field(text, f"{name}_{unit}")
        if problem and name == "step":
            problem += f" or {INJECTED}"
        if problem:
            return None, problem
        numbers.append(value)

    if not injected:
        step, before, after = numbers
        if step <= 0:
            return None, f"step {step:g} mV, a step greater than zero expected"
        return Record(int(label), code, step, before, after, line), None
    if supply is None:
        return None, f"{INJECTED} record with no supply line above it"
    before, after = numbers
    return Record(int(label), code, injected_step_mv(supply), before, after, line, supply), None


def split_lines(data):
    """Lines of the file with their numbers, and whether the last one was cut off."""
    pieces = data.split(b"\n")
    tail = pieces.pop()
    cut = bool(tail)
    if cut:
        pieces.append(tail)
    return list(enumerate(pieces, 1)), cut


def read_device(path):
    """The good records of one file, with an error for every line not used."""
    path = Path(path)
    device = Device(name=path.stem, path=path)
    try:
        data = path.read_bytes()
    except OSError as error:
        device.readable = False
        device.error(0, f"cannot read the file ({error.strerror})")
        return device

    lines, cut = split_lines(data)
    if not lines:
        device.error(0, "empty file")

    named = False
    header = None             # (line, problem) of the header in force
    supply = None             # (line, volts or None, problem) of the supply line in force
    numbers = {}              # record number -> lines
    for line, raw in lines:
        try:
            text = raw.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            device.error(line, "garbled, not text")
            device.rejected += 1
            continue
        fields = [part.strip() for part in text.split(",")]
        last_cut = cut and line == len(lines)
        if not text.strip():
            device.error(line, "empty line")
            continue

        # device line and comments above it
        if not named:
            if text.startswith("#"):
                continue
            named = True
            if fields[0] == "device":
                if len(fields) == 2 and fields[1] and not last_cut:
                    device.name = fields[1]
                else:
                    device.error(line, f"device line {text!r} is not 'device,NAME', "
                                       f"the file name {device.name} is used")
                continue
            device.error(line, f"no device line, the file name {device.name} is used")
        elif fields[0] == "device":
            device.error(line, "second device line")
            continue

        # column header
        if fields[0] == "record":
            problem = header_problem(fields)
            if last_cut:
                problem = "column header cut off before its end of line"
            if problem:
                device.error(line, problem)
            header = (line, problem)
            continue

        # supply line
        if fields[0].startswith(SUPPLY[0]):
            volts, problem = parse_supply(fields)
            if last_cut:
                problem = "supply line cut off before its end of line"
            if problem:
                device.error(line, problem)
            supply = (line, volts, problem)
            continue

        # record
        label = fields[0] or "(empty)"
        if WHOLE.fullmatch(fields[0]):
            numbers.setdefault(int(fields[0]), []).append(line)
        injected = len(fields) > 2 and fields[2] == INJECTED
        record, problem = parse_record(fields, line, supply[1] if supply else None)
        if header is None:
            problem = "no column header above it"
        elif header[1]:
            problem = f"not used, the column header on line {header[0]} is wrong"
        elif last_cut:
            problem = "truncated, the file ends before the end of the line"
        elif injected and supply and supply[2]:
            problem = f"not used, the supply line on line {supply[0]} is wrong"
        if problem:
            device.error(line, problem, label)
            device.rejected += 1
            continue
        device.records.append(record)

    if lines and not named:
        device.error(len(lines), f"no device line, the file name {device.name} is used")

    # duplicated record numbers
    for number, places in numbers.items():
        if len(places) > 1:
            text = ", ".join(str(place) for place in places)
            for place in places:
                device.error(place, f"duplicated on lines {text}, no copy is used", number)
            device.rejected += sum(record.number == number for record in device.records)
            device.records = [record for record in device.records if record.number != number]

    # codes without a usable record
    end = len(lines)
    for code, setting in CODES.items():
        if not any(record.code == code for record in device.records):
            device.error(end, f"no usable record of code {code} ({setting} dB) "
                              f"up to the end of the file")

    device.errors.sort(key=lambda error: error[0])
    return device


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_limits(path=LIMITS_FILE):
    """Gain, step and offset limits from the specification rows."""
    rows = limits.spec_rows(path)

    def bounds(figure, stretch=False):
        return limits.bounds(rows, figure, path, stretch)

    return Limits(
        gain={code: bounds(f"frame.gain_db_{setting}") for code, setting in CODES.items()},
        step={upper: bounds(f"frame.step_db_{CODES[upper]}") for _, upper in STEPS},
        offset=bounds("offset.offset_mv"),
        stretch=bounds("offset.offset_mv", stretch=True),
    )


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    code: str
    records: int
    gain_db: float | None
    offset_mv: float | None

    @property
    def nominal(self):
        return CODES[self.code]

    @property
    def error_db(self):
        return None if self.gain_db is None else self.gain_db - self.nominal


@dataclass
class Summary:
    device: Device
    settings: dict
    steps: dict
    worst_gain: tuple | None
    worst_step: tuple | None
    worst_offset: tuple | None
    offset_mv: float | None
    verdicts: dict

    @property
    def result(self):
        figures = [self.verdicts[name] for name in ("gain", "step", "offset")]
        for verdict in ("fail", "incomplete"):
            if verdict in figures:
                return verdict
        return "pass"


def settings(records):
    """Gain and offset of each code that has records."""
    result = {}
    for code in CODES:
        chosen = [record for record in records if record.code == code]
        if not chosen:
            continue
        step = np.array([record.step for record in chosen])
        before = np.array([record.before for record in chosen])
        after = np.array([record.after for record in chosen])
        ratio = np.sum(after - before) / np.sum(step)
        if ratio > 0:
            result[code] = Setting(code, len(chosen), 20 * math.log10(ratio),
                                   float(np.mean(before)) / ratio)
        else:
            result[code] = Setting(code, len(chosen), None, None)
    return result


def worst(values):
    """Key and value of largest magnitude, the first of equals."""
    if not values:
        return None
    return max(values.items(), key=lambda item: abs(item[1]))


def verdict(figures, count, bounds):
    """Fail on a figure outside its bounds or not measurable, incomplete on one missing."""
    for key, value in figures.items():
        if value is None or not bounds[key][0] <= value <= bounds[key][1]:
            return "fail"
    return "pass" if len(figures) == count else "incomplete"


def summarize(device, limits):
    found = settings(device.records)
    gains = {code: found[code].gain_db for code in found if found[code].gain_db is not None}
    steps = {upper: gains[upper] - gains[lower] for lower, upper in STEPS
             if lower in gains and upper in gains}
    offsets = {code: found[code].offset_mv for code in gains}
    offset = offsets.get(OFFSET_CODE)

    # verdicts
    top = {OFFSET_CODE: found[OFFSET_CODE].offset_mv} if OFFSET_CODE in found else {}
    offset_verdict = verdict(top, 1, {OFFSET_CODE: limits.offset})
    stretch = verdict(top, 1, {OFFSET_CODE: limits.stretch})
    stretch = {"pass": "met", "fail": "not met"}.get(stretch, stretch)
    verdicts = {
        "gain":    verdict({code: found[code].gain_db for code in found}, len(CODES), limits.gain),
        "step":    verdict(steps, len(STEPS), limits.step),
        "offset":  offset_verdict,
        "stretch": stretch,
    }

    return Summary(
        device=device,
        settings=found,
        steps=steps,
        worst_gain=worst({code: gains[code] - CODES[code] for code in gains}),
        worst_step=worst({upper: steps[upper] - (CODES[upper] - CODES[lower])
                          for lower, upper in STEPS if upper in steps}),
        worst_offset=worst(offsets),
        offset_mv=offset,
        verdicts=verdicts,
    )


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def signed(value, digits=3):
    return "-" if value is None else f"{value:+.{digits}f}"


def plain(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def span(low, high, unit):
    return f"{low:g} to {high:g} {unit}"


def relative_span(limits, nominal, unit):
    spans = {(limits[key][0] - nominal[key], limits[key][1] - nominal[key]) for key in limits}
    if len(spans) != 1:
        return "per setting"
    low, high = spans.pop()
    return span(round(low, 6), round(high, 6), unit)


def report(summary, limits):
    device = summary.device
    lines = [
        f"device {device.name}  ({device.path})",
        f"records: {len(device.records)} used, {device.rejected} rejected",
    ]

    # injected steps, one line a supply
    supplies = sorted({record.supply for record in device.records if record.injected})
    for volts in supplies:
        count = sum(record.supply == volts for record in device.records)
        plural = "s" if count > 1 else ""
        lines.append(f"tm_step: {count} record{plural} at vdda {volts:.3f} V, "
                     f"step {injected_step_mv(volts):.4f} mV")

    lines += [
        "",
        "code  setting  records      gain     error      step    offset",
        "           dB                 dB        dB        dB        mV",
    ]

    # settings
    for code, setting in CODES.items():
        found = summary.settings.get(code) or Setting(code, 0, None, None)
        gain = "none" if found.records and found.gain_db is None else plain(found.gain_db)
        lines.append(f"{code}    {setting:7d}  {found.records:7d}  {gain:>8}  "
                     f"{signed(found.error_db):>8}  {plain(summary.steps.get(code)):>8}  "
                     f"{signed(found.offset_mv):>8}")

    for code, found in summary.settings.items():
        if found.gain_db is None:
            lines.append(f"code {code}: mean output step not above zero, no gain")

    # worst figures against the limits
    step_nominal = {upper: CODES[upper] - CODES[lower] for lower, upper in STEPS}
    lower_of = {upper: lower for lower, upper in STEPS}
    gain_at, gain_error = summary.worst_gain or ("-", None)
    step_at, step_error = summary.worst_step or ("-", None)
    offset_at, offset_worst = summary.worst_offset or ("-", None)
    if step_at in lower_of:
        step_at = f"{lower_of[step_at]} to {step_at}"
    rows = [
        ("gain error", gain_error, "dB", gain_at,
         relative_span(limits.gain, CODES, "dB"), summary.verdicts["gain"]),
        ("step error", step_error, "dB", step_at,
         relative_span(limits.step, step_nominal, "dB"), summary.verdicts["step"]),
        ("offset, worst", offset_worst, "mV", offset_at, "", ""),
        (f"offset at {CODES[OFFSET_CODE]} dB", summary.offset_mv, "mV", OFFSET_CODE,
         span(*limits.offset, "mV"), summary.verdicts["offset"]),
        ("offset stretch", summary.offset_mv, "mV", OFFSET_CODE,
         span(*limits.stretch, "mV"), summary.verdicts["stretch"]),
    ]
    lines += ["", "figure              value  unit  at        limit             verdict"]
    for name, value, unit, where, limit, judged in rows:
        lines.append(f"{name:<15} {signed(value):>9}  {unit:<4}  {where:<8}  {limit:<16}  "
                     f"{judged}".rstrip())
    errors = len(device.errors)
    plural = "s" if errors > 1 else ""
    lines.append(f"result: {summary.result}" + (f" ({errors} read error{plural})" if errors else ""))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lomar.tester",
                                     description="Gain and offset of lomar-vga devices "
                                                 "from tester step records.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE",
                        help="CSV step records of one device")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE,
                        help="limits file with the gain, step and offset rows")
    args = parser.parse_args(argv)

    try:
        limits = load_limits(args.limits)
    except LimitsError as error:
        print(f"lomar.tester: {error}", file=sys.stderr)
        return 1

    status = 0
    reports = []
    for path in args.files:
        device = read_device(path)
        for _, text in device.errors:
            print(f"lomar.tester: {text}", file=sys.stderr)
        if device.errors:
            status = 1
        if device.readable:
            reports.append(report(summarize(device, limits), limits))
    if reports:
        print("\n\n".join(reports))
    return status


if __name__ == "__main__":
    sys.exit(main())
