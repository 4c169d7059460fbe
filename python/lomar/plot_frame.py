# ------------------------------------------------------------------------------
# plot_frame.py -- output waveforms of the four LED frames
# ------------------------------------------------------------------------------

"""Plot of vod in each frame of the lomar-vga frame bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot  # noqa: E402

from lomar.frame import BAND, LIMITS_FILE, BenchError, load_limits, measure, read_table  # noqa: E402

DPI  = 100
SIZE = (10, 7)    # in


def draw_frame(axis, table, frame):
    time, vod = table["time"], table["vod"]
    span = (time >= frame.pd_fall) & (time <= frame.pd_rise)
    since_fall = (time[span] - frame.pd_fall) * 1e6
    final = frame.vod_final * 1e3
    band = BAND * abs(final)

    axis.plot(since_fall, vod[span] * 1e3, color="tab:blue", linewidth=1, label="vod")
    axis.axhspan(final - band, final + band, color="tab:green", alpha=0.3, label=f"{BAND:.1%} band")
    axis.axhline(final, color="tab:green", linewidth=0.8, label="final")
    axis.axvline((frame.led - frame.pd_fall) * 1e6, color="tab:orange", linestyle="--", label="led_en")
    axis.axvline(frame.valid_us, color="tab:red", linestyle="--", label="valid")
    axis.axvline(frame.settle_us, color="tab:gray", linestyle=":", label="settled")

    gain = "no gain" if frame.gain_db is None else f"{frame.gain_db:.2f} dB"
    status = "ok" if frame.ok else "fail"
    axis.set_title(f"code {frame.code} ({frame.setting} dB setting): gain {gain}, {status}",
                   fontsize=10)
    axis.set_xlabel("time from pd release (us)")
    axis.set_ylabel("vod (mV)")
    axis.grid(True, linewidth=0.3)


def plot(table, frames, out):
    figure, axes = pyplot.subplots(2, 2, figsize=SIZE, dpi=DPI)
    for axis, frame in zip(axes.flat, frames):
        draw_frame(axis, table, frame)
    axes.flat[0].legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lomar.plot_frame",
                                     description="Plot of the lomar-vga frame bench.")
    parser.add_argument("table", type=Path, help="wrdata table of the frame bench")
    parser.add_argument("out", type=Path, help="PNG file to write")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE,
                        help="limits file with the frame.gain_db_* rows")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        frames = measure(table, load_limits(args.limits))
    except BenchError as error:
        print(f"lomar.plot_frame: {error}", file=sys.stderr)
        return 1
    plot(table, frames, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
