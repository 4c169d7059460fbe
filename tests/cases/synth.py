# ------------------------------------------------------------------------------
# synth.py -- synthetic frame bench tables with known answers
# ------------------------------------------------------------------------------

"""Synthetic frame bench waveforms on a non-uniform time grid."""

import math
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

HIGH      = 1.8         # V
EDGE      = 200e-12     # s
WAKE_TAU  = 30e-9       # s
COLLAPSE  = 10e-9       # s
GAP       = 2e-6        # s, pd high between frames
BAND      = 0.005
CODES     = {6: "00", 12: "01", 18: "10", 24: "11"}
COLUMNS   = ("time", "pd", "valid", "led_en", "g1", "g0", "vod", "vid")


@dataclass
class Frame:
    """One LED frame, times from pd release."""

    setting: int = 6
    gain_db: float | None = None
    tau: float = 0.2e-6
    led: float = 1.0e-6
    valid: float = 2.5e-6
    length: float = 8e-6
    vod_base: float = 3e-3
    vid_base: float = 0.5e-3
    vid_step: float = 5e-3
    polarity: int = 1
    tail: float = 0.0
    tail_tau: float = 1e-6
    ramp: float = 0.0

    @property
    def output_step(self):
        gain_db = self.setting if self.gain_db is None else self.gain_db
        return self.polarity * 10 ** (gain_db / 20) * self.vid_step

    def vod(self, since_fall):
        x = np.clip(since_fall - self.led, 0, None)
        settle = 1 - np.exp(-x / self.tau)
        tail = self.tail * (np.exp(-x / self.tail_tau) - np.exp(-x / self.tau))
        wake = self.vod_base * (1 - np.exp(-since_fall / WAKE_TAU))
        return wake + self.output_step * (settle + tail) + self.ramp * x

    def vid(self, since_fall):
        ramp = np.clip((since_fall - self.led) / EDGE, 0, 1)
        return self.vid_base + self.vid_step * ramp


def standard():
    """Four nominal frames in bench order 6, 12, 18, 24 dB."""
    return [Frame(setting=setting) for setting in (6, 12, 18, 24)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def settle_us(frame):
    """Settling of a plain exponential frame, from pd release."""
    step = frame.output_step
    final = frame.vod_base + step
    return (frame.led + frame.tau * math.log(abs(step) / (BAND * abs(final)))) * 1e6


def tail_settle_us(frame):
    """Settling of a frame whose overshoot tail dominates the band crossing."""
    step = frame.output_step
    final = frame.vod_base + step
    crossing = frame.tail_tau * math.log(frame.tail * abs(step) / (BAND * abs(final)))
    return (frame.led + crossing) * 1e6


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def time_grid(events, stop, seed):
    """Random steps of 1 to 10 ns, refined around every event."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(1e-9, 10e-9, size=int(stop / 4e-9)))
    offsets = np.concatenate(([-EDGE / 2, 0.0], EDGE / 2 * 2.0 ** np.arange(10)))
    fine = (np.asarray(events)[:, None] + offsets).ravel()
    grid = np.unique(np.concatenate(([0.0], coarse[coarse < stop], fine, [stop])))
    return grid[(grid >= 0) & (grid <= stop)]


def logic(time, initial, toggles):
    """Logic pin with 200 ps edges centred on each toggle time."""
    points, levels = [0.0], [initial]
    for when, level in toggles:
        points += [when - EDGE / 2, when + EDGE / 2]
        levels += [levels[-1], level]
    return np.interp(time, points, levels)


def starts_of(frames):
    """pd release times of the frames, in s."""
    return GAP + np.cumsum([0.0] + [frame.length + GAP for frame in frames[:-1]])


def bench(frames, seed=7):
    """Table of the frame bench, as read back from its wrdata file."""
    starts = starts_of(frames)
    stop = starts[-1] + frames[-1].length + GAP
    events = []
    for start, frame in zip(starts, frames):
        events += [start, start + frame.led, start + frame.valid, start + frame.length]
    time = time_grid(events, stop, seed)

    # logic pins
    pd, valid, led_en, g1, g0 = [], [], [], [], []
    for start, frame in zip(starts, frames):
        rise = start + frame.length
        code = CODES[frame.setting]
        pd += [(start, 0.0), (rise, HIGH)]
        valid += [(start + frame.valid, HIGH), (rise, 0.0)]
        led_en += [(start + frame.led, HIGH), (rise, 0.0)]
        g1.append((start - GAP / 2, HIGH * int(code[0])))
        g0.append((start - GAP / 2, HIGH * int(code[1])))
    table = {
        "time":   time,
        "pd":     logic(time, HIGH, pd),
        "valid":  logic(time, 0.0, valid),
        "led_en": logic(time, 0.0, led_en),
        "g1":     logic(time, g1[0][1], g1),
        "g0":     logic(time, g0[0][1], g0),
        "vod":    np.zeros_like(time),
        "vid":    np.zeros_like(time),
    }

    # amplifier, collapsing to zero once pd rises
    for start, frame in zip(starts, frames):
        since_fall = time - start
        powered = (since_fall >= 0) & (since_fall < frame.length)
        after = (since_fall >= frame.length) & (since_fall < frame.length + GAP)
        table["vod"][powered] = frame.vod(since_fall[powered])
        table["vid"][powered] = frame.vid(since_fall[powered])
        end = frame.vod(np.array([frame.length]))[0]
        table["vod"][after] = end * np.exp(-(since_fall[after] - frame.length) / COLLAPSE)
    return table


def write(path, table, columns=COLUMNS):
    """Table in ngspice wrdata form, eight-digit mantissas under a header of names."""
    lines = ["".join(f" {name:<15}" for name in columns)]
    for row in zip(*(table[name] for name in columns)):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
