# ------------------------------------------------------------------------------
# droop.py -- droop record: transistors beside the model
# ------------------------------------------------------------------------------

"""Writes the droop record of the datasheet from one droop bench run and one
model bench run at the same corner.

    python3 -m lomar.droop RUN_LOG PARAMETERS VERSION OUT"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

from lomar import model

HOLDS = ("1ms", "10ms")
PRINTED = [f"gate_one_mv_{hold}" for hold in HOLDS] + [f"gate_two_mv_{hold}" for hold in HOLDS] \
        + ["offset_mv_az"] + [f"offset_mv_{hold}" for hold in HOLDS] \
        + ["gain_db_az"] + [f"gain_db_{hold}" for hold in HOLDS]


class RecordError(Exception):
    """A run lacks a figure the record needs."""


def printed(path):
    """name = value lines of an ngspice log, each name once."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            if match.group(1) in values:
                raise RecordError(f"{path}: {match.group(1)} is printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise RecordError(f"{path}: not printed: {', '.join(missing)}")
    return values


def rows(transistors, record):
    """(hold, gate droop by transistors, by the model, output offset) a hold."""
    figures = model.figures(record)
    return [(hold, transistors[f"gate_one_mv_{hold}"], figures[f"droop_mv_{hold}"],
             transistors[f"offset_mv_{hold}"] - transistors["offset_mv_az"],
             transistors[f"gain_db_{hold}"] - transistors["gain_db_az"]) for hold in HOLDS]


def text(table, version, corner):
    runs = (f"The droop runs were made on {version} at {corner}, schematic for the bias and "
            "divider and extracted for the slice's leaves. The transistor figures come from "
            "the droop bench, the model's from the model bench at the same corner.")
    lines = [
        ".. Written by python/lomar/droop.py (make droop). Do not edit.",
        "",
        textwrap.fill(runs, width=79),
        "",
        "The table gives stage one's gate common-mode droop and the changes in",
        "input-referred offset and gain against the auto-zero frame.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - hold after auto-zero",
        "     - gate droop, transistors (mV)",
        "     - gate droop, model (mV)",
        "     - offset change (mV)",
        "     - gain change (dB)",
    ]
    for hold, gate, predicted, offset, gain in table:
        lines += [f"   * - {hold[:-2]} ms", f"     - {gate:.3f}", f"     - {predicted:.3f}",
                  f"     - {offset:+.4f}", f"     - {gain:+.4f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Droop record from a droop run and a model run.")
    parser.add_argument("run_log")
    parser.add_argument("parameters")
    parser.add_argument("version")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        record = model.load(args.parameters)
        table = rows(printed(args.run_log), record)
        version = Path(args.version).read_text().strip()
    except (RecordError, model.ParameterError, OSError, ValueError) as error:
        print(f"droop: {error}", file=sys.stderr)
        return 1
    if not version:
        print(f"droop: {args.version} is empty", file=sys.stderr)
        return 1
    Path(args.out).write_text(text(table, version, record["corner"].get("name") or "its corner"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
