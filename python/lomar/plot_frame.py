# ------------------------------------------------------------------------------
# plot_frame.py -- settling error of the four LED frames
# ------------------------------------------------------------------------------

"""Settling error of each frame of the lomar-vga frame bench, on a log scale,
against the settling band and the wake-up limit.

    python3 -m lomar.plot_frame frame.txt frame.png --caption "run and version" """

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib import pyplot  # noqa: E402

from lomar import limits  # noqa: E402
from lomar.frame import BAND, LIMITS_FILE, BenchError, load_limits, measure, read_table  # noqa: E402

DPI     = 100
SIZE    = (10, 6.5)    # in
FLOOR   = 1e-3         # %, errors below are drawn on it
CEILING = 300.0        # %
COLOURS = {6: "tab:blue", 12: "tab:green", 18: "tab:orange", 24: "tab:red"}
WAKE    = "frame.wake_us"


def wake_limit(path=LIMITS_FILE):
    """Upper limit (us) of the wake-up row."""
    try:
        rows = [row for row in limits.spec_rows(path) if row.get("figure") == WAKE and not row.get("stretch", False)]
    except limits.LimitsError as error:
        raise BenchError(str(error)) from None
    if len(rows) != 1 or "max" not in rows[0]:
        raise BenchError(f"{path}: no single row with a max for {WAKE}")
    return float(rows[0]["max"])


def settling_error(table, frame):
    """Time from pd falling (us) and |vod - final| in % of |final|, over the
    powered part of the frame."""
    if frame.vod_final == 0:
        raise BenchError(f"{frame.setting} dB frame: the final output is exactly 0, so it has no band")
    time, vod = table["time"], table["vod"]
    span = (time >= frame.pd_fall) & (time <= frame.pd_rise)
    error = 100 * np.abs(vod[span] - frame.vod_final) / abs(frame.vod_final)
    return (time[span] - frame.pd_fall) * 1e6, np.clip(error, FLOOR, None)


def label(frame):
    gain = "no gain" if frame.gain_db is None else f"gain {frame.gain_db:.2f} dB"
    text = (f"code {frame.code} ({frame.setting} dB setting): {gain}, settled at {frame.settle_us:.2f} us, "
            f"valid at {frame.valid_us:.2f} us")
    return text if frame.ok else text + ", fails"


def plot(table, frames, wake_us, caption, out):
    """Draws the plot into out and returns the gain (dB) of each setting as
    its label gives it. A frame with no gain is left out."""
    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    labelled = {}
    reach = 0.0

    # frames
    for frame in frames:
        colour = COLOURS[frame.setting]
        times, errors = settling_error(table, frame)
        axis.semilogy(times, errors, color=colour, linewidth=1, label=label(frame))
        axis.axvline(frame.settle_us, color=colour, linestyle=":", linewidth=1)
        reach = max(reach, times[-1])
        if frame.gain_db is not None:
            labelled[frame.setting] = frame.gain_db

    # band and wake-up limit
    axis.axhspan(FLOOR, 100 * BAND, color="0.88", linewidth=0, label=f"within {BAND:.1%} of final")
    axis.axhline(100 * BAND, color="black", linewidth=0.8)
    axis.axvline(wake_us, color="black", linestyle="--", linewidth=1, label=f"wake-up limit, {wake_us:g} us")

    axis.set_xlim(0, reach)
    axis.set_ylim(FLOOR, CEILING)
    axis.set_title("Settling error of the four LED frames, |vod - final| in % of |final| "
                   "(dotted: last exit from the band)", fontsize=10)
    axis.set_xlabel("time from pd falling (us)")
    axis.set_ylabel("settling error (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, caption, fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI, format="png")
    pyplot.close(figure)
    return labelled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lomar.plot_frame",
                                     description="Settling plot of the lomar-vga frame bench.")
    parser.add_argument("table", type=Path, help="wrdata table of the frame bench")
    parser.add_argument("out", type=Path, help="PNG file to write")
    parser.add_argument("--caption", required=True, help="line naming the run and its version")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE,
                        help="limits file with the frame.gain_db_* and frame.wake_us rows")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        frames = measure(table, load_limits(args.limits))
        plot(table, frames, wake_limit(args.limits), args.caption, args.out)
    except BenchError as error:
        print(f"lomar.plot_frame: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
