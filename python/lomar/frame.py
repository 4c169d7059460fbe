# ------------------------------------------------------------------------------
# frame.py -- gain and wake-up figures of the LED frame bench
# ------------------------------------------------------------------------------

"""Gain and wake-up figures of lomar-vga from the frame bench waveforms."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lomar import limits

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

COLUMNS        = ("time", "pd", "valid", "led_en", "g1", "g0", "vod", "vid")
LOGIC_COLUMNS  = ("pd", "valid", "led_en", "g1", "g0")
FRAME_COUNT    = 4
MIN_POWERED    = 5e-6       # s
FINAL_START    = 250e-9     # s before pd rises
FINAL_STOP     = 50e-9      # s before pd rises
BASELINE       = 20e-9      # s before led_en rises
BAND           = 0.005      # of |vod_final|
MIN_SWING      = 0.5        # V
MIN_INPUT_STEP = 1e-9       # V
GAIN_CODES     = {"00": 6, "01": 12, "10": 18, "11": 24}
SETTINGS       = (6, 12, 18, 24)
LIMITS_FILE    = limits.LIMITS_FILE


class BenchError(Exception):
    """The waveform table cannot be measured."""


@dataclass
class Pin:
    threshold: float
    rising: np.ndarray
    falling: np.ndarray


@dataclass
class Frame:
    code: str
    setting: int
    pd_fall: float
    pd_rise: float
    led: float
    valid: float
    vod_base: float
    vid_base: float
    vod_final: float
    vid_final: float
    settle: float
    gain_db: float | None
    faults: list = field(default_factory=list)

    @property
    def settle_us(self):
        return (self.settle - self.pd_fall) * 1e6

    @property
    def valid_us(self):
        return (self.valid - self.pd_fall) * 1e6

    @property
    def ok(self):
        return not self.faults


# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

def column_name(label):
    name = label.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")
    names = [column_name(label) for label in rows[0][1]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path}: missing column {', '.join(missing)}")

    values = []
    for number, fields in rows[1:]:
        try:
            row = [float(text) for text in fields]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: cannot parse the line")
        values.append(row)
    if len(values) < 2:
        raise BenchError(f"{path}: fewer than two samples")

    data = np.array(values)
    table = {name: data[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(table["time"]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return table


def load_limits(path=LIMITS_FILE):
    """Gain limits in dB for each setting, from the limits file."""
    try:
        rows = limits.spec_rows(path)
        return {setting: limits.bounds(rows, f"frame.gain_db_{setting}", path) for setting in SETTINGS}
    except limits.LimitsError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------

def edges(time, level, threshold):
    """Rising and falling crossings of threshold, interpolated."""
    high = level > threshold
    index = np.flatnonzero(high[1:] != high[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = level[index], level[index + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rising = high[index + 1]
    return crossing[rising], crossing[~rising]


def logic_pin(table, name):
    level = table[name]
    low, high = level.min(), level.max()

    # A stuck pin with a few millivolts of solver noise would give false
    # edges at its midpoint, so a small swing is rejected outright.
    if high - low < MIN_SWING:
        raise BenchError(f"logic column {name} never toggles")
    threshold = 0.5 * (low + high)
    return Pin(threshold, *edges(table["time"], level, threshold))


def window(time, value, start, stop):
    """Samples of value on [start, stop], ends interpolated."""
    if start < time[0] or stop > time[-1] or not start < stop:
        raise BenchError(f"window {start * 1e6:.4f} to {stop * 1e6:.4f} us outside the table")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return times, values


def window_mean(time, value, start, stop):
    """Time-weighted mean, trapezoid on the simulator's own grid."""
    times, values = window(time, value, start, stop)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)


def last_excursion(time, value, final, start, stop):
    """Last time in [start, stop] at which value is outside the band around final."""
    times, values = window(time, value, start, stop)
    excess = np.abs(values - final) - BAND * abs(final)
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return start

    last = outside[-1]
    if last == times.size - 1:
        return stop
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


def one_edge(times, start, stop, name):
    inside = times[(times > start) & (times < stop)]
    if inside.size != 1:
        raise BenchError(f"frame at {start * 1e6:.4f} us: {inside.size} rising edges of "
                         f"{name}, expected one")
    return inside[0]


# ------------------------------------------------------------------------------
# Frame measurement
# ------------------------------------------------------------------------------

def frame_spans(pd):
    spans = []
    for fall in pd.falling:
        later = pd.rising[pd.rising > fall]
        if later.size == 0:
            raise BenchError(f"pd falls at {fall * 1e6:.4f} us and never rises again")
        spans.append((fall, later[0]))

    if len(spans) != FRAME_COUNT:
        raise BenchError(f"{len(spans)} frames, expected {FRAME_COUNT}")
    for fall, rise in spans:
        if rise - fall < MIN_POWERED:
            raise BenchError(f"frame at {fall * 1e6:.4f} us is powered for only "
                             f"{(rise - fall) * 1e6:.4f} us")
    return spans


def gain_code(table, pins, start, stop):
    bits = ""
    for name in ("g1", "g0"):
        pin = pins[name]
        for times in (pin.rising, pin.falling):
            if np.any((times >= start) & (times <= stop)):
                raise BenchError(f"{name} changes inside the final window at "
                                 f"{start * 1e6:.4f} us")
        bits += "1" if window_mean(table["time"], table[name], start, stop) > pin.threshold else "0"
    return bits


def measure_frame(table, pins, fall, rise, limits):
    time, vod, vid = table["time"], table["vod"], table["vid"]
    final_start, final_stop = rise - FINAL_START, rise - FINAL_STOP
    code = gain_code(table, pins, final_start, final_stop)
    setting = GAIN_CODES[code]

    # edges inside the frame
    led = one_edge(pins["led_en"].rising, fall, rise, "led_en")
    valid = one_edge(pins["valid"].rising, fall, rise, "valid")
    if led - BASELINE < fall or led >= final_start:
        raise BenchError(f"frame at {fall * 1e6:.4f} us: led_en rises at "
                         f"{(led - fall) * 1e6:.4f} us, too close to the frame's ends")

    # windows
    vod_base = window_mean(time, vod, led - BASELINE, led)
    vid_base = window_mean(time, vid, led - BASELINE, led)
    vod_final = window_mean(time, vod, final_start, final_stop)
    vid_final = window_mean(time, vid, final_start, final_stop)
    settle = last_excursion(time, vod, vod_final, led, final_start)

    # gain
    input_step = vid_final - vid_base
    if abs(input_step) < MIN_INPUT_STEP:
        raise BenchError(f"frame at {fall * 1e6:.4f} us: no input step at the LED pulse")
    output_step = vod_final - vod_base
    ratio = output_step / input_step
    faults = []
    gain_db = None
    if ratio > 0:
        gain_db = 20 * math.log10(ratio)
        low, high = limits[setting]
        if not low <= gain_db <= high:
            faults.append(f"gain {gain_db:.4f} dB outside {low} to {high} dB")
    else:
        faults.append(f"output step {output_step * 1e3:.4f} mV against input step "
                      f"{input_step * 1e3:.4f} mV, no gain")

    # settling before valid
    if settle >= valid:
        faults.append(f"outside the {BAND:.1%} band until {(settle - fall) * 1e6:.4f} us, "
                      f"valid rises at {(valid - fall) * 1e6:.4f} us")
    return Frame(code, setting, fall, rise, led, valid, vod_base, vid_base,
                 vod_final, vid_final, settle, gain_db, faults)


def measure(table, limits):
    """Frames of the bench in order of gain setting."""
    pins = {name: logic_pin(table, name) for name in LOGIC_COLUMNS}
    frames = [measure_frame(table, pins, fall, rise, limits)
              for fall, rise in frame_spans(pins["pd"])]

    codes = [frame.code for frame in frames]
    if sorted(codes) != sorted(GAIN_CODES):
        raise BenchError(f"gain codes {' '.join(codes)}, expected each of "
                         f"{' '.join(GAIN_CODES)} once")
    return sorted(frames, key=lambda frame: frame.setting)


def figures(frames):
    by_setting = {frame.setting: frame for frame in frames}
    result = {
        "frames_ok": sum(frame.ok for frame in frames),
        "wake_us":   max(frame.settle_us for frame in frames),
        "valid_margin_us": min(frame.valid_us - frame.settle_us for frame in frames),
    }

    # gains and steps
    for setting in SETTINGS:
        if by_setting[setting].gain_db is not None:
            result[f"gain_db_{setting}"] = by_setting[setting].gain_db
    for lower, upper in zip(SETTINGS, SETTINGS[1:]):
        if f"gain_db_{lower}" in result and f"gain_db_{upper}" in result:
            result[f"step_db_{upper}"] = result[f"gain_db_{upper}"] - result[f"gain_db_{lower}"]

    # per-frame diagnostics
    for frame in frames:
        result[f"settle_us_{frame.setting}"] = frame.settle_us
        result[f"valid_us_{frame.setting}"] = frame.valid_us
        result[f"vod_final_mv_{frame.setting}"] = frame.vod_final * 1e3
        result[f"frame_ok_{frame.setting}"] = int(frame.ok)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lomar.frame",
                                     description="Figures of the lomar-vga frame bench.")
    parser.add_argument("table", type=Path, help="wrdata table of the frame bench")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE,
                        help="limits file with the frame.gain_db_* rows")
    args = parser.parse_args(argv)
    print(f"lomar.frame: interpreter {sys.executable}", file=sys.stderr)

    try:
        frames = measure(read_table(args.table), load_limits(args.limits))
    except BenchError as error:
        print(f"lomar.frame: {error}", file=sys.stderr)
        return 1

    for frame in frames:
        for fault in frame.faults:
            print(f"lomar.frame: {frame.setting} dB frame: {fault}", file=sys.stderr)
    for name, value in figures(frames).items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
